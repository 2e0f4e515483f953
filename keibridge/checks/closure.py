import argparse
import json
import math
import sys
from collections.abc import Mapping
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

from keibridge import tech as kit_tables
from keibridge.checks import gds
from keibridge.checks.gds import read_gds

RING_KEYS = {"name", "layers", "inner", "hole"}
DECLARATION_KEYS = {"cell", "rings"}
GRID_TOLERANCE = 1e-6
DISTANCE_BLOCK = 256
DEFAULT_KIT = "sky130"
TAP_NAMES = {"ptap": "p-tap", "ntap": "n-tap"}
CLOSURE_RECIPE = "closure"

# The kit's tap width rule is diff/tap.1 (difftap.1_c, 0.15 um) for HV taps as well.
# diff/tap.14 (diff_width_hv, 0.29 um) covers HV diffusion only, never a tap.
TAP_WIDTH_RULE = "tap_width"

# Used only where the sky130 table names a marker but lacks its layer. The numbers are
# those of sky130A.lyp (poly.res 66/13, urpm 79/20).
KIT_TABLE_FALLBACK = {"sky130": {"poly_rs": (66, 13), "urpm": (79, 20)}}


class ClosureError(Exception):
    pass


class UsageError(Exception):
    pass


@dataclass(frozen=True)
class Ring:
    name: str
    layers: tuple[tuple[int, int], ...]
    inner: tuple[float, float, float, float]
    hole: tuple[float, float, float, float]  # the ring's inner edge

    def material_name(self):
        return " AND ".join(f"{layer}/{datatype}" for layer, datatype in self.layers)


@dataclass(frozen=True)
class Declarations:
    cell: str
    rings: tuple[Ring, ...]


@dataclass(frozen=True)
class RingResult:
    name: str
    closed: bool  # true only when the ring passes every test
    narrowest: float | None
    message: str

    def line(self):
        return f"ring {self.name}: {self.message}"


@dataclass(frozen=True)
class Device:
    kind: str  # "gate" or "resistor"
    polygon: db.Polygon
    name: str


@dataclass(frozen=True)
class DeviceResult:
    name: str
    closed: bool
    narrowest: None
    message: str

    def line(self):
        return f"device {self.name}: {self.message}"


# DECLARATIONS

def declarations_path(gds_path):
    gds_path = Path(gds_path)
    stem = gds_path
    if stem.suffix == ".gz":
        stem = stem.with_suffix("")
    return stem.with_suffix(".rings.json")


def load_declarations(path):
    path = Path(path)
    if not path.is_file():
        raise ClosureError(f"{path}: no ring declarations file")
    try:
        data = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ClosureError(f"{path}: unreadable ring declarations ({error})") from error
    return parse_declarations(data, str(path))


def parse_declarations(data, source="declarations"):
    if not isinstance(data, Mapping):
        raise ClosureError(f"{source}: expected an object with 'cell' and 'rings'")
    unknown = set(data) - DECLARATION_KEYS
    if unknown:
        raise ClosureError(f"{source}: unknown keys {sorted(unknown)}")

    cell = data.get("cell")
    if not isinstance(cell, str) or not cell:
        raise ClosureError(f"{source}: 'cell' must be a non-empty string")

    entries = data.get("rings")
    if not isinstance(entries, list):
        raise ClosureError(f"{source}: 'rings' must be a list")
    if not entries:
        raise ClosureError(f"{source}: no rings declared for cell {cell}")

    # rings
    rings = []
    for position, entry in enumerate(entries):
        rings.append(parse_ring(entry, f"{source}: ring {position}"))

    names = [ring.name for ring in rings]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ClosureError(f"{source}: ring names declared twice {repeated}")
    return Declarations(cell, tuple(rings))


def parse_ring(entry, where):
    if not isinstance(entry, Mapping):
        raise ClosureError(f"{where}: expected an object")
    unknown = set(entry) - RING_KEYS
    if unknown:
        raise ClosureError(f"{where}: unknown keys {sorted(unknown)}")

    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise ClosureError(f"{where}: 'name' must be a non-empty string")
    where = f"{where} ({name})"

    layers = entry.get("layers")
    if not isinstance(layers, list) or not layers:
        raise ClosureError(f"{where}: 'layers' must be a non-empty list of [layer, datatype]")
    pairs = []
    for pair in layers:
        if (
            not isinstance(pair, list)
            or len(pair) != 2
            or not all(is_integer(number) and 0 <= number <= 65535 for number in pair)
        ):
            raise ClosureError(f"{where}: bad layer {pair!r}, expected [layer, datatype]")
        pairs.append((pair[0], pair[1]))

    inner = parse_box(entry, "inner", where)
    hole = parse_box(entry, "hole", where)
    return Ring(name, tuple(pairs), inner, hole)


def parse_box(entry, key, where):
    corners = entry.get(key)
    if (
        not isinstance(corners, list)
        or len(corners) != 4
        or not all(is_number(number) for number in corners)
    ):
        raise ClosureError(f"{where}: '{key}' must be [x0, y0, x1, y1] in um")
    x0, y0, x1, y1 = (float(number) for number in corners)
    if not (x0 < x1 and y0 < y1):
        raise ClosureError(f"{where}: '{key}' box {corners} has no area")
    return (x0, y0, x1, y1)


def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_number(value):
    return (
        isinstance(value, (int, float))
        and not isinstance(value, bool)
        and math.isfinite(value)
    )


# KIT

def kit_table(kit):
    if isinstance(kit, kit_tables.Tech):
        return kit
    try:
        return kit_tables.load(kit)
    except (ValueError, TypeError) as error:
        raise ClosureError(f"kit {kit}: {error}") from error


@dataclass(frozen=True)
class TapMaterial:
    kind: str
    keys: tuple[str, ...]  # table keys ANDed
    layers: tuple[tuple[int, int], ...]
    removed_keys: tuple[str, ...]  # table keys taken away
    removed: tuple[tuple[int, int], ...]
    in_nwell: bool
    qualifiers: str  # the ANDed keys other than the tap layer, for messages

    def name(self):
        return " AND ".join(self.keys)


@dataclass(frozen=True)
class KitLayers:
    tap: tuple[int, int]
    diff: tuple[int, int]
    poly: tuple[int, int]
    nwell: tuple[int, int]
    taps: dict
    tap_width: float
    resistor_markers: tuple[tuple[int, int], ...]

    def needed(self, in_nwell):
        return next(kind for kind, tap in self.taps.items() if tap.in_nwell == in_nwell)


def kit_layers(tech):
    try:
        recipe = tech.recipe(CLOSURE_RECIPE)
        tap = tech.layer("tap")
        taps = {kind: tap_material(tech, recipe, kind, tap) for kind in TAP_NAMES}
        if taps["ptap"].in_nwell == taps["ntap"].in_nwell:
            raise ClosureError(f"kit {tech.kit}: closure recipe puts p-tap and n-tap on the same side of n-well")
        markers = recipe.get("resistor_markers")
        if not isinstance(markers, list) or not all(isinstance(name, str) and name for name in markers):
            raise ClosureError(f"kit {tech.kit}: closure recipe must list its resistor_markers (an empty list for none)")
        return KitLayers(
            tap=tap,
            diff=tech.layer("diff"),
            poly=tech.layer("poly"),
            nwell=tech.layer("nwell"),
            taps=taps,
            tap_width=tech.rule(TAP_WIDTH_RULE),
            resistor_markers=tuple(resistor_marker(tech, name) for name in markers),
        )
    except KeyError as error:
        raise ClosureError(f"kit {tech.kit}: {error.args[0]}") from error


def tap_material(tech, recipe, kind, tap):
    entry = recipe.get(kind)
    if (
        not isinstance(entry, Mapping)
        or set(entry) != {"and", "not", "in_nwell"}
        or not isinstance(entry["and"], list)
        or not entry["and"]
        or not isinstance(entry["not"], list)
        or not isinstance(entry["in_nwell"], bool)
    ):
        raise ClosureError(f"kit {tech.kit}: closure recipe of {kind} must give 'and', 'not' and 'in_nwell'")
    keys = tuple(entry["and"])
    removed_keys = tuple(entry["not"])
    layers = tuple(tech.layer(key) for key in keys)
    if tap not in layers:
        raise ClosureError(f"kit {tech.kit}: closure recipe of {kind} does not AND the tap layer")
    qualifiers = " AND ".join(key for key, layer in zip(keys, layers) if layer != tap)
    if not qualifiers:
        raise ClosureError(f"kit {tech.kit}: closure recipe of {kind} is the bare tap layer")
    removed = tuple(tech.layer(key) for key in removed_keys)
    return TapMaterial(kind, keys, layers, removed_keys, removed, entry["in_nwell"], qualifiers)


def resistor_marker(tech, name):
    try:
        return tech.layer(name)
    except KeyError:
        fallback = KIT_TABLE_FALLBACK.get(tech.kit, {})
        if name not in fallback:
            raise
        return fallback[name]


# LAYOUT

def read_layout(gds_path):
    return read_gds(gds_path, ClosureError)


def flat_layer(layout, cell, layer):
    # Shapes that meet only at a corner are not joined.
    return gds.flat_layer(layout, cell, layer, corners_join=False)


def material(layout, cell, layers):
    result = None
    for layer in layers:
        part = flat_layer(layout, cell, layer)
        result = part if result is None else result & part
    return result.merged(True, 0)


def inner_box(ring, dbu):
    x0, y0, x1, y1 = ring.inner
    return db.Box(
        to_grid(x0, dbu, math.floor),
        to_grid(y0, dbu, math.floor),
        to_grid(x1, dbu, math.ceil),
        to_grid(y1, dbu, math.ceil),
    )


def hole_box(ring, dbu):
    return db.Box(*(round(value / dbu) for value in ring.hole))


def corners(box, dbu):
    return f"{box.left * dbu:.3f},{box.bottom * dbu:.3f} to {box.right * dbu:.3f},{box.top * dbu:.3f}"


def to_grid(value, dbu, rounding):
    # Off-grid boxes round outwards, so the ring must enclose at least the declared box.
    scaled = value / dbu
    nearest = round(scaled)
    if abs(scaled - nearest) < GRID_TOLERANCE:
        return nearest
    return rounding(scaled)


def covers(polygon, shape):
    return (db.Region(shape) - db.Region(polygon)).is_empty()


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def hole(polygon, index=0):
    return db.Polygon(list(polygon.each_point_hole(index)))


def holes(polygon):
    return [hole(polygon, index) for index in range(polygon.holes())]


def convex_hull(polygon):
    points = sorted({(point.x, point.y) for point in polygon.each_point_hull()})

    def half(sequence):
        chain = []
        for point in sequence:
            while len(chain) >= 2 and cross(chain[-2], chain[-1], point) <= 0:
                chain.pop()
            chain.append(point)
        return chain[:-1]

    outline = half(points) + half(reversed(points))
    return db.Polygon([db.Point(x, y) for x, y in outline])


def cross(origin, first, second):
    return (first[0] - origin[0]) * (second[1] - origin[1]) - (first[1] - origin[1]) * (second[0] - origin[0])


def turn(first, second, third):
    along = (second[0] - first[0], second[1] - first[1])
    onward = (third[0] - second[0], third[1] - second[1])
    return math.atan2(along[0] * onward[1] - along[1] * onward[0], along[0] * onward[0] + along[1] * onward[1])


def on_outline(point, outline):
    for index, start in enumerate(outline):
        end = outline[(index + 1) % len(outline)]
        if (
            cross(start, end, point) == 0
            and min(start[0], end[0]) <= point[0] <= max(start[0], end[0])
            and min(start[1], end[1]) <= point[1] <= max(start[1], end[1])
        ):
            return True
    return False


def pockets(polygon):
    # Each stretch of outline between two points on the convex hull bounds a pocket,
    # closed by the hull edge across its mouth. The tap reaches round a pocket when the
    # heading along that stretch sweeps half a circle or more, so that it walls the pocket
    # from opposite sides (a U or a gapped ring, not an L).
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = sum(cross((0, 0), points[index - 1], points[index]) for index in range(len(points)))
    if area < 0:
        points.reverse()
    outline = [(point.x, point.y) for point in convex_hull(polygon).each_point_hull()]
    marks = [index for index, point in enumerate(points) if on_outline(point, outline)]

    found = []
    for first, last in zip(marks, marks[1:] + [marks[0] + len(points)]):
        if last - first < 2:
            continue
        chain = [points[index % len(points)] for index in range(first, last + 1)]
        headings = [0.0]
        for index in range(1, len(chain) - 1):
            headings.append(headings[-1] + turn(*chain[index - 1:index + 2]))
        if max(headings) - min(headings) >= math.pi - 1e-9:
            found.append(db.Polygon([db.Point(x, y) for x, y in chain]))
    return found


def where(box, dbu):
    return f"{box.left * dbu:.3f},{box.bottom * dbu:.3f}"


# NARROWEST WIDTH

def narrowest_width(loop):
    return narrowest_cut(loop)[0]


def narrowest_cut(loop):
    # Every cut that opens the loop runs from the outer edge to the hole edge,
    # so the narrowest width is the shortest distance between the two outlines.
    outer = numpy.array([(point.x, point.y) for point in loop.each_point_hull()], dtype=float)
    inner = numpy.array([(point.x, point.y) for point in loop.each_point_hole(0)], dtype=float)
    return min(points_to_outline(outer, inner), points_to_outline(inner, outer), key=lambda cut: cut[0])


def points_to_outline(points, outline):
    start = outline
    along = numpy.roll(outline, -1, axis=0) - start
    length = numpy.maximum((along**2).sum(axis=1), 1e-12)

    shortest = (math.inf, None)
    for first in range(0, len(points), DISTANCE_BLOCK):
        block = points[first:first + DISTANCE_BLOCK]
        offset = block[:, None, :] - start[None, :, :]
        fraction = numpy.clip((offset * along[None]).sum(axis=2) / length[None], 0.0, 1.0)
        nearest = start[None] + fraction[..., None] * along[None]
        distance = numpy.sqrt(((block[:, None, :] - nearest) ** 2).sum(axis=2))
        point, segment = numpy.unravel_index(int(distance.argmin()), distance.shape)
        if distance[point, segment] < shortest[0]:
            middle = (block[point] + nearest[point, segment]) / 2
            shortest = (float(distance[point, segment]), (float(middle[0]), float(middle[1])))
    return shortest


# TAP PIECES FOUND IN THE LAYOUT

@dataclass
class Piece:
    polygon: db.Polygon
    name: str
    kind: str | None = None  # "ptap" or "ntap" once one implant covers the whole piece
    narrowest: float | None = None
    failure: str | None = None
    declared: bool = False
    claimed: bool = False

    @property
    def loop(self):
        return self.polygon.holes() > 0

    @property
    def region(self):
        return db.Region(self.polygon)

    def surrounds(self, shape):
        return any(covers(opening, shape) for opening in holes(self.polygon))


@dataclass
class Survey:
    dbu: float
    devices: list
    nwell: db.Region
    layers: KitLayers
    pieces: list = field(default_factory=list)

    @property
    def loops(self):
        return [piece for piece in self.pieces if piece.loop]


def survey(layout, cell, layers):
    dbu = layout.dbu
    tap = flat_layer(layout, cell, layers.tap)
    nwell = flat_layer(layout, cell, layers.nwell).merged()
    found = Survey(dbu, find_devices(layout, cell, layers), nwell, layers)

    # Where taps and device diffusion share one layer, a shape under a gate is the
    # device's own diffusion and never a tap.
    if layers.tap == layers.diff:
        gates = db.Region()
        for device in found.devices:
            if device.kind == "gate":
                gates.insert(device.polygon)
        tap = tap.not_interacting(gates)

    for polygon in sorted(tap.each(), key=lambda shape: (shape.bbox().bottom, shape.bbox().left)):
        found.pieces.append(Piece(polygon, f"tap@{where(polygon.bbox(), dbu)}"))

    materials = {kind: tap_region(layout, cell, material) for kind, material in layers.taps.items()}
    minimum = round(layers.tap_width / dbu)
    for piece in found.loops:
        judge_loop(piece, layers.taps, materials, nwell, minimum, dbu)
    for piece in found.pieces:
        if not piece.loop:
            judge_open_piece(piece, found)
    return found


def find_devices(layout, cell, layers):
    poly = flat_layer(layout, cell, layers.poly)
    gates = (poly & flat_layer(layout, cell, layers.diff)).merged(True, 0)
    markers = db.Region()
    for layer in layers.resistor_markers:
        markers += flat_layer(layout, cell, layer)
    resistors = (poly & markers).merged(True, 0)

    devices = [
        Device(kind, polygon, f"{kind}@{centre(polygon, layout.dbu)}")
        for kind, shapes in (("gate", gates), ("resistor", resistors))
        for polygon in shapes.each()
    ]
    return sorted(devices, key=lambda device: (device.polygon.bbox().bottom, device.polygon.bbox().left, device.kind))


def tap_region(layout, cell, tap):
    # (ANDed layers, the ANDed layers less the removed ones)
    whole = material(layout, cell, tap.layers)
    kept = whole
    for layer in tap.removed:
        kept = kept - flat_layer(layout, cell, layer)
    return whole, kept.merged(True, 0)


def judge_loop(piece, taps, materials, nwell, minimum, dbu):
    region = piece.region
    under = [kind for kind, (_, kept) in materials.items() if (region - kept).is_empty()]
    if len(under) == 1:
        piece.kind = under[0]
        piece.name = f"{piece.kind}@{where(piece.polygon.bbox(), dbu)}"

    # tap material over the whole loop
    if len(under) > 1:
        piece.failure = f"FAIL (tap loop under both {taps['ptap'].qualifiers} and {taps['ntap'].qualifiers})"
        return
    if not under:
        spoiled = []
        for kind, (whole, _) in materials.items():
            if (region - whole).is_empty() and taps[kind].removed:
                spoiled.append(f"{taps[kind].name()} with {' or '.join(taps[kind].removed_keys)} is no {TAP_NAMES[kind]}")
        if spoiled:
            piece.failure = f"WRONG TAP ({', '.join(spoiled)})"
            return
        covered = {kind: (region & kept).area() for kind, (_, kept) in materials.items()}
        kind = max(covered, key=covered.get)
        if covered[kind] == 0:
            piece.failure = f"OPEN (no {taps['ptap'].qualifiers} or {taps['ntap'].qualifiers} over the tap loop)"
        else:
            qualifiers = taps[kind].qualifiers
            piece.failure = f"OPEN (tap AND {qualifiers} has a gap: {qualifiers} does not cover the whole tap loop)"
        return

    count = piece.polygon.holes()
    if count > 1:
        piece.failure = f"FAIL (the loop has {count} holes, one expected)"
        return

    # tap type against the well
    tap = taps[piece.kind]
    other = TAP_NAMES[next(kind for kind in taps if kind != piece.kind)]
    wanted = TAP_NAMES[piece.kind]
    if not tap.in_nwell and not (region & nwell).is_empty():
        piece.failure = f"WRONG TAP ({wanted} ring, tap AND {tap.qualifiers}, lies in n-well, which needs an {other} ring)"
        return
    if tap.in_nwell and not (region - nwell).is_empty():
        piece.failure = (
            f"WRONG TAP ({wanted} ring, tap AND {tap.qualifiers}, lies outside n-well, where a {other} ring is needed)"
        )
        return

    # width against the kit rule
    width, (x, y) = narrowest_cut(piece.polygon)
    piece.narrowest = width * dbu
    if width < minimum - GRID_TOLERANCE:
        piece.failure = (
            f"NARROW (narrowest width {width * dbu:.3f} um at {x * dbu:.3f},{y * dbu:.3f}, "
            f"below the kit's minimum tap width {minimum * dbu:.3f} um)"
        )


def judge_open_piece(piece, found):
    # A piece without a hole is a device tap only where it sits in a ring's hole
    # and reaches round nothing.
    wrapped = pockets(piece.polygon)
    for device in found.devices:
        if any(not (db.Region(pocket) & db.Region(device.polygon)).is_empty() for pocket in wrapped):
            piece.failure = f"OPEN (tap reaches round {device.name} but does not close into a loop)"
            return
    if wrapped:
        place = centre(wrapped[0], found.dbu)
        piece.failure = f"OPEN (tap reaches round an empty area at {place} but does not close into a loop)"
        return
    if not any(loop.surrounds(piece.polygon) for loop in found.loops):
        piece.failure = "OPEN (tap outside every tap loop does not close into a loop)"


def centre(polygon, dbu):
    box = polygon.bbox()
    return f"{box.center().x * dbu:.3f},{box.center().y * dbu:.3f}"


# DECLARED RINGS

def check_declared(layout, cell, ring, found):
    tap_layer = found.layers.tap
    box = inner_box(ring, layout.dbu)
    merged = material(layout, cell, ring.layers)

    # Pieces are shapes whose extent reaches the inner box; shapes wholly inside it
    # belong to the guarded devices.
    pieces = [
        polygon
        for polygon in merged.each()
        if polygon.bbox().touches(box) and not polygon.bbox().inside(box)
    ]
    if not pieces:
        return failed(ring, f"MISSING (no {ring.material_name()} at or around the inner box)"), None

    # The tap pieces of a broken declared ring are reported under its name alone.
    def broken(message):
        if tap_layer in ring.layers:
            claim(found, pieces)
        return failed(ring, message), None

    # loops around the inner box
    around = [polygon for polygon in pieces if covers(hull(polygon), box)]
    if not around:
        return broken("OPEN (no loop around the inner box)")
    if len(around) > 1:
        return broken(f"FAIL ({len(around)} loops around the inner box, one expected)")

    loop = around[0]
    count = loop.holes()
    if count == 0:
        return broken("OPEN (no hole around the inner box)")
    if count > 1:
        return broken(f"FAIL (the loop has {count} holes, one expected)")
    if not covers(hole(loop), box):
        return broken("FAIL (the hole does not contain the whole inner box)")

    # the loop found in the layout
    piece = None
    if tap_layer in ring.layers:
        piece = next((piece for piece in found.pieces if covers(piece.polygon, loop)), None)
        if piece is None or not piece.loop:
            return broken("FAIL (its tap is part of a larger tap shape, not a ring of its own)")

    # A loop whose hole lies elsewhere is some other ring. It is left to be reported as
    # undeclared, and the declared ring is missing.
    declared = hole_box(ring, layout.dbu)
    opening = hole(loop).bbox()
    if opening != declared:
        message = (
            f"MISSING (no {ring.material_name()} loop with its hole at {corners(declared, layout.dbu)}, "
            f"the loop around the inner box has its hole at {corners(opening, layout.dbu)})"
        )
        return failed(ring, message), None

    if piece is not None:
        piece.name = ring.name
        piece.declared = True
        if piece.failure:
            return RingResult(ring.name, False, piece.narrowest, piece.failure), piece

        # declared layers against the kit's material for the tap found
        tap = found.layers.taps[piece.kind]
        if set(ring.layers) != set(tap.layers):
            expected = " AND ".join(f"{layer}/{datatype}" for layer, datatype in tap.layers)
            message = (
                f"FAIL (declared as {ring.material_name()}, but the kit's {TAP_NAMES[piece.kind]} "
                f"material is {expected} ({tap.name()}))"
            )
            return failed(ring, message), piece

    # devices inside the declared box
    if not any(not (db.Region(device.polygon) & db.Region(box)).is_empty() for device in found.devices):
        message = "FAIL (no device, poly over diff or resistor poly, in the declared inner box)"
        return failed(ring, message), piece
    opening = hole(loop)
    for device in found.devices:
        if covers(opening, device.polygon) and not covers(db.Polygon(box), device.polygon):
            message = f"FAIL (its loop also holds {device.name}, outside the declared inner box)"
            return failed(ring, message), piece

    width = narrowest_width(loop) * layout.dbu
    return RingResult(ring.name, True, width, f"closed, narrowest width {width:.3f} um"), piece


def claim(found, pieces):
    region = db.Region()
    for polygon in pieces:
        region.insert(polygon)
    for piece in found.pieces:
        if not (piece.region & region).is_empty():
            piece.claimed = True


def failed(ring, message):
    return RingResult(ring.name, False, None, message)


# DEVICES

def check_devices(found):
    failures = {}
    for device in found.devices:
        message = device_failure(device, found)
        if message:
            failures.setdefault(message, []).append(device)

    results = []
    for message, devices in failures.items():
        if len(devices) > 1:
            kinds = {device.kind for device in devices}
            noun = f"{kinds.pop()}s" if len(kinds) == 1 else "devices"
            message = f"{message[:-1]}, {len(devices)} {noun})"
        results.append(DeviceResult(devices[0].name, False, None, message))
    return results


def device_failure(device, found):
    shape = db.Region(device.polygon)
    if (shape & found.nwell).is_empty():
        needed = found.layers.needed(False)
    elif (shape - found.nwell).is_empty():
        needed = found.layers.needed(True)
    else:
        return f"FAIL ({device.kind} straddles the n-well edge)"
    wanted = TAP_NAMES[needed]

    holders = [loop for loop in found.loops if loop.surrounds(device.polygon)]
    own = [loop for loop in holders if loop.kind == needed]
    if not own:
        well = "n-well" if found.layers.taps[needed].in_nwell else "p-substrate"
        others = [loop.name for loop in holders if loop.kind is not None]
        inside = f", inside only {', '.join(others)} of the wrong type for its {well}" if others else ""
        return f"OUTSIDE (in no closed {wanted} ring{inside})"
    if len(own) > 1:
        return f"FAIL (inside {len(own)} {wanted} rings {', '.join(loop.name for loop in own)}, one expected)"
    if own[0].failure:
        return f"UNGUARDED (its {wanted} ring {own[0].name} fails)"
    return None


# CHECK

def check(gds_path, declarations, kit=DEFAULT_KIT):
    if isinstance(declarations, (str, Path)):
        declarations = load_declarations(declarations)
    elif isinstance(declarations, Mapping):
        declarations = parse_declarations(declarations)
    elif not isinstance(declarations, Declarations):
        raise ClosureError(f"declarations of type {type(declarations).__name__} not understood")
    layers = kit_layers(kit_table(kit))

    layout = read_layout(gds_path)
    cell = layout.cell(declarations.cell)
    if cell is None:
        raise ClosureError(f"{gds_path}: top cell {declarations.cell} not in the layout")
    found = survey(layout, cell, layers)

    # declared rings
    results = []
    backing = {}
    for ring in declarations.rings:
        result, piece = check_declared(layout, cell, ring, found)
        results.append(result)
        if piece is not None:
            backing.setdefault(id(piece), (piece, []))[1].append(len(results) - 1)

    # one loop behind two declared rings
    for piece, positions in backing.values():
        if len(positions) < 2:
            continue
        piece.declared = True
        names = [results[position].name for position in positions]
        for position in positions:
            others = ", ".join(name for name in names if name != results[position].name)
            results[position] = RingResult(
                results[position].name, False, None, f"FAIL (its loop is also declared as ring {others})"
            )

    # tap pieces the declarations leave out
    for piece in found.pieces:
        if piece.declared or piece.claimed:
            continue
        if piece.failure:
            results.append(RingResult(piece.name, False, piece.narrowest, piece.failure))
        elif piece.loop:
            message = f"closed, narrowest width {piece.narrowest:.3f} um (not declared)"
            results.append(RingResult(piece.name, True, piece.narrowest, message))

    return results + check_devices(found)


def narrowest(results):
    closed = [result for result in results if result.closed and result.narrowest is not None]
    if not closed:
        return None
    return min(closed, key=lambda result: result.narrowest)


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="python3 -m keibridge.checks.closure", add_help=False)
    parser.add_argument("--kit", default=DEFAULT_KIT)
    parser.add_argument("layouts", nargs="*", metavar="GDS")
    try:
        options = parser.parse_args(argv)
        if not options.layouts:
            raise UsageError("no layout given")
        tech = kit_table(options.kit)
        kit_layers(tech)
    except (UsageError, ClosureError) as error:
        print(f"usage: python3 -m keibridge.checks.closure [--kit KIT] GDS [GDS ...] ({error})", file=sys.stderr)
        print(f"ERROR {error}")
        print("CLOSURE FAIL")
        return 2

    passed = True
    closed = []
    for name in options.layouts:
        gds_path = Path(name)
        try:
            declarations = load_declarations(declarations_path(gds_path))
            results = check(gds_path, declarations, tech)
        except ClosureError as error:
            print(f"layout {gds_path}: ERROR {error}")
            passed = False
            continue

        print(f"layout {gds_path}: cell {declarations.cell}")
        for result in results:
            print(result.line())
            if result.closed:
                closed.append((declarations.cell, result))
            else:
                passed = False

    # summary
    if passed:
        cell, result = min(closed, key=lambda pair: pair[1].narrowest)
        print(f"narrowest ring: {result.name} {result.narrowest:.3f} um (cell {cell})")

    print("CLOSURE PASS" if passed else "CLOSURE FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

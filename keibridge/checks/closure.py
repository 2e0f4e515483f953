import gzip
import json
import math
import sys
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"
RING_KEYS = {"name", "layers", "inner"}
DECLARATION_KEYS = {"cell", "rings"}
GRID_TOLERANCE = 1e-6
DISTANCE_BLOCK = 256


class ClosureError(Exception):
    pass


@dataclass(frozen=True)
class Ring:
    name: str
    layers: tuple[tuple[int, int], ...]
    inner: tuple[float, float, float, float]

    def material_name(self):
        return " AND ".join(f"{layer}/{datatype}" for layer, datatype in self.layers)


@dataclass(frozen=True)
class Declarations:
    cell: str
    rings: tuple[Ring, ...]


@dataclass(frozen=True)
class RingResult:
    name: str
    closed: bool
    narrowest: float | None
    message: str

    def line(self):
        return f"ring {self.name}: {self.message}"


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

    inner = entry.get("inner")
    if (
        not isinstance(inner, list)
        or len(inner) != 4
        or not all(is_number(number) for number in inner)
    ):
        raise ClosureError(f"{where}: 'inner' must be [x0, y0, x1, y1] in um")
    x0, y0, x1, y1 = (float(number) for number in inner)
    if not (x0 < x1 and y0 < y1):
        raise ClosureError(f"{where}: 'inner' box {inner} has no area")
    return Ring(name, tuple(pairs), (x0, y0, x1, y1))


def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def is_number(value):
    return (
        isinstance(value, (int, float))
        and not isinstance(value, bool)
        and math.isfinite(value)
    )


# LAYOUT

def read_layout(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise ClosureError(f"{gds_path}: no such GDS file")

    # stream header
    try:
        with open(gds_path, "rb") as stream:
            head = stream.read(len(GDS_HEADER))
        if head.startswith(GZIP_MAGIC):
            with gzip.open(gds_path, "rb") as stream:
                head = stream.read(len(GDS_HEADER))
    except (OSError, EOFError) as error:
        raise ClosureError(f"{gds_path}: unreadable GDS ({error})") from error
    if head != GDS_HEADER:
        raise ClosureError(f"{gds_path}: not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise ClosureError(f"{gds_path}: unreadable GDS ({error})") from error
    return layout


def material(layout, cell, layers):
    # flattened material
    result = None
    for layer, datatype in layers:
        part = db.Region()
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            if info.layer == layer and info.datatype == datatype:
                part += db.Region(layout.begin_shapes(cell.cell_index(), index))
        result = part if result is None else result & part

    # Shapes that meet only at a corner are not joined.
    return result.merged(True, 0)


def inner_box(ring, dbu):
    x0, y0, x1, y1 = ring.inner
    return db.Box(
        to_grid(x0, dbu, math.floor),
        to_grid(y0, dbu, math.floor),
        to_grid(x1, dbu, math.ceil),
        to_grid(y1, dbu, math.ceil),
    )


def to_grid(value, dbu, rounding):
    # Off-grid boxes round outwards, so the ring must enclose at least the declared box.
    scaled = value / dbu
    nearest = round(scaled)
    if abs(scaled - nearest) < GRID_TOLERANCE:
        return nearest
    return rounding(scaled)


def covers(polygon, box):
    return (db.Region(box) - db.Region(polygon)).is_empty()


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def hole(polygon):
    return db.Polygon(list(polygon.each_point_hole(0)))


# NARROWEST WIDTH

def narrowest_width(loop):
    # Every cut that opens the loop runs from the outer edge to the hole edge,
    # so the narrowest width is the shortest distance between the two outlines.
    hull = numpy.array([(point.x, point.y) for point in loop.each_point_hull()], dtype=float)
    hole = numpy.array([(point.x, point.y) for point in loop.each_point_hole(0)], dtype=float)
    return min(points_to_outline(hull, hole), points_to_outline(hole, hull))


def points_to_outline(points, outline):
    start = outline
    along = numpy.roll(outline, -1, axis=0) - start
    length = numpy.maximum((along**2).sum(axis=1), 1e-12)

    shortest = math.inf
    for first in range(0, len(points), DISTANCE_BLOCK):
        block = points[first:first + DISTANCE_BLOCK]
        offset = block[:, None, :] - start[None, :, :]
        fraction = numpy.clip((offset * along[None]).sum(axis=2) / length[None], 0.0, 1.0)
        nearest = start[None] + fraction[..., None] * along[None]
        distance = numpy.sqrt(((block[:, None, :] - nearest) ** 2).sum(axis=2))
        shortest = min(shortest, float(distance.min()))
    return shortest


# CHECK

def check(gds_path, declarations):
    if isinstance(declarations, (str, Path)):
        declarations = load_declarations(declarations)
    elif isinstance(declarations, Mapping):
        declarations = parse_declarations(declarations)
    elif not isinstance(declarations, Declarations):
        raise ClosureError(f"declarations of type {type(declarations).__name__} not understood")

    layout = read_layout(gds_path)
    cell = layout.cell(declarations.cell)
    if cell is None:
        raise ClosureError(f"{gds_path}: top cell {declarations.cell} not in the layout")
    return [check_ring(layout, cell, ring) for ring in declarations.rings]


def check_ring(layout, cell, ring):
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
        return failed(ring, f"MISSING (no {ring.material_name()} at or around the inner box)")

    # loops around the inner box
    around = [polygon for polygon in pieces if covers(hull(polygon), box)]
    if not around:
        return failed(ring, "OPEN (no loop around the inner box)")
    if len(around) > 1:
        return failed(ring, f"FAIL ({len(around)} loops around the inner box, one expected)")

    loop = around[0]
    holes = loop.holes()
    if holes == 0:
        return failed(ring, "OPEN (no hole around the inner box)")
    if holes > 1:
        return failed(ring, f"FAIL (the loop has {holes} holes, one expected)")
    if not covers(hole(loop), box):
        return failed(ring, "FAIL (the hole does not contain the whole inner box)")

    width = narrowest_width(loop) * layout.dbu
    return RingResult(ring.name, True, width, f"closed, narrowest width {width:.3f} um")


def failed(ring, message):
    return RingResult(ring.name, False, None, message)


def narrowest(results):
    closed = [result for result in results if result.closed]
    if not closed:
        return None
    return min(closed, key=lambda result: result.narrowest)


# COMMAND LINE

def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if not argv:
        print("usage: python3 -m keibridge.checks.closure GDS [GDS ...]", file=sys.stderr)
        print("CLOSURE FAIL")
        return 2

    passed = True
    closed = []
    for name in argv:
        gds_path = Path(name)
        try:
            declarations = load_declarations(declarations_path(gds_path))
            results = check(gds_path, declarations)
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

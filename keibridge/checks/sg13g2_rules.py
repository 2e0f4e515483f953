import argparse
import json
import math
import os
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy

from keibridge.checks import gds
from keibridge.checks.gds import read_gds


KIT = "ihp-sg13g2"
TECH_FOLDER = Path("libs.tech/klayout/tech")
LAYER_PROPERTIES = TECH_FOLDER / "sg13g2.lyp"
STREAM_MAP = TECH_FOLDER / "sg13g2.map"
RULE_VALUES = TECH_FOLDER / "drc/rule_decks/sg13g2_tech_default.json"

# Front-end layers by their sg13g2.lyp names, metals by their sg13g2.map names
FRONT_END = {
    "activ": "Activ.drawing",
    "psd": "pSD.drawing",
    "nsd_block": "nSD.block",
    "nwell": "NWell.drawing",
    "pwell_block": "PWell.block",
    "digisub": "DigiSub.drawing",
    "cont": "Cont.drawing",
    "ind": "IND.drawing",
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")

# The farthest-point search stops when no cell can hold a point more than DISTANCE_TOLERANCE
# (database units) farther from the ties than the best point found.
DISTANCE_TOLERANCE = 0.5
SEARCH_BUDGET = 4_000_000  # cell centres per layout before the result is called undecided
BLOCK = 500_000  # point-segment pairs per numpy block


class RuleError(Exception):
    pass


class UsageError(Exception):
    pass


@dataclass(frozen=True)
class SpacingRule:
    name: str
    metal: str
    key: str  # the kit's JSON key, with _w (width) and _cr (parallel run) beside it
    exempt: str | None = None  # layer where the rule is not checked


# The kit runs TM2.bR only among its recommended rules and leaves IND areas out of it.
SPACING_RULES = (
    SpacingRule("M1.e", "Metal1", "M1_e"),
    SpacingRule("M1.f", "Metal1", "M1_f"),
    *(
        SpacingRule(f"M{number}.{suffix}", f"Metal{number}", f"Mn_{suffix}")
        for number in range(2, 6)
        for suffix in ("e", "f")
    ),
    SpacingRule("TM2.bR", "TopMetal2", "TM2_bR", exempt="ind"),
)


@dataclass(frozen=True)
class Kit:
    layers: dict  # front-end key or metal name -> (layer, datatype)
    rules: dict  # JSON key -> value in um


@dataclass(frozen=True)
class Result:
    rule: str
    status: str  # "PASS", "FAIL" or "N/A"
    margin: float | None = None
    place: tuple[float, float] | None = None
    detail: str = ""

    @property
    def failed(self):
        return self.status == "FAIL"

    def line(self):
        if self.margin is None:
            return f"{self.rule} {self.status} ({self.detail})"
        x, y = self.place
        return f"{self.rule} {self.status} margin {self.margin:+.3f} um at {x:.3f},{y:.3f} ({self.detail})"


# KIT FILES

def parse_layer_properties(text, source="sg13g2.lyp"):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise RuleError(f"{source}: unreadable layer properties ({error})") from error

    layers = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source_text = (entry.findtext("source") or "").strip()
        if not name or not source_text:
            continue
        pair = source_text.split("@")[0].split("/")
        if len(pair) != 2 or not all(part.strip().isdigit() for part in pair):
            continue
        number = (int(pair[0]), int(pair[1]))
        if layers.setdefault(name, number) != number:
            raise RuleError(f"{source}: {name} given as both {layers[name]} and {number}")
    if not layers:
        raise RuleError(f"{source}: no layers found")
    return layers


def parse_stream_map(text, source="sg13g2.map"):
    # A metal's drawing layer is the row whose purposes include NET.
    layers = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4 or not fields[2].isdigit() or not fields[3].isdigit():
            raise RuleError(f"{source}: line {number} not understood: {line.strip()}")
        name, purposes = fields[0], fields[1].split(",")
        if "NET" not in purposes:
            continue
        pair = (int(fields[2]), int(fields[3]))
        if layers.setdefault(name, pair) != pair:
            raise RuleError(f"{source}: {name} drawn on both {layers[name]} and {pair}")
    if not layers:
        raise RuleError(f"{source}: no drawing layers found")
    return layers


def kit_root(pdk_root):
    if pdk_root is None:
        raise RuleError("PDK_ROOT is not set and no --pdk-root was given")
    return Path(pdk_root) / KIT


def read_kit_file(root, relative):
    path = root / relative
    try:
        return path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise RuleError(f"kit file {path} unreadable ({error})") from error


def load_kit(pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
    root = kit_root(pdk_root)
    properties = parse_layer_properties(read_kit_file(root, LAYER_PROPERTIES), str(root / LAYER_PROPERTIES))
    stream = parse_stream_map(read_kit_file(root, STREAM_MAP), str(root / STREAM_MAP))

    layers = {}
    for key, name in FRONT_END.items():
        if name not in properties:
            raise RuleError(f"{root / LAYER_PROPERTIES}: no layer {name}")
        layers[key] = properties[name]
    for name in METALS:
        if name not in stream:
            raise RuleError(f"{root / STREAM_MAP}: no drawing layer for {name}")
        layers[name] = stream[name]

    # rule values
    path = root / RULE_VALUES
    try:
        table = json.loads(read_kit_file(root, RULE_VALUES))["drc_rules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RuleError(f"{path}: no drc_rules table ({error})") from error
    keys = ["LU_b"] + [f"{rule.key}{part}" for rule in SPACING_RULES for part in ("", "_w", "_cr")]
    rules = {}
    for key in keys:
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise RuleError(f"{path}: rule value {key} missing or not a positive number ({value!r})")
        rules[key] = float(value)
    return Kit(layers, rules)


# LAYOUT

def read_layout(gds_path):
    layout = read_gds(gds_path, RuleError)
    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{gds_path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{gds_path}: {len(tops)} top cells ({names}), one expected")
    return layout, tops[0]


def flat_layer(layout, cell, layer):
    return gds.flat_layer(layout, cell, layer)


def to_database(value, dbu, what):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise RuleError(f"{what} {value} um is not a whole number of database units ({dbu} um)")
    return round(steps)


def segments(shapes):
    edges = shapes if isinstance(shapes, db.Edges) else shapes.edges()
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for edge in edges.each()]
    return numpy.array(rows, dtype=float).reshape(-1, 4)


def vertices(region):
    points = []
    for polygon in region.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for index in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(index)]
    return numpy.array(points, dtype=float).reshape(-1, 2)


# LU.b

def substrate(layout, cell, kit):
    # Derivations of the kit's ihp-sg13g2.drc (pwell, nactiv, nact_fet, pactiv, ptap), which
    # rule LU.b in rule_decks/feol/7_2_latchup.drc uses: N+ area is nact_fet, a tie is ptap.
    layer = {key: flat_layer(layout, cell, kit.layers[key]) for key in FRONT_END}
    metal1 = flat_layer(layout, cell, kit.layers["Metal1"])
    gap = round(0.001 / layout.dbu)
    digisub_edge = layer["digisub"] - layer["digisub"].sized(-gap)

    pwell = db.Region(cell.bbox()) - layer["pwell_block"] - layer["nwell"] - digisub_edge
    nplus = (layer["activ"] - (layer["psd"] + layer["nsd_block"])) & pwell
    ties = layer["activ"] & layer["psd"] & pwell
    contacted = ties.overlapping(layer["cont"] & metal1)
    return nplus, ties, contacted


def distances(points, targets):
    # distance from each point to the nearest segment, and that nearest point
    result = numpy.empty(len(points))
    nearest_points = numpy.empty((len(points), 2))
    start = targets[:, :2]
    along = targets[:, 2:] - start
    length = numpy.maximum((along**2).sum(axis=1), 1e-12)
    step = max(1, BLOCK // max(1, len(targets)))
    for first in range(0, len(points), step):
        block = points[first:first + step]
        offset = block[:, None, :] - start[None]
        fraction = numpy.clip((offset * along[None]).sum(axis=2) / length[None], 0.0, 1.0)
        nearest = start[None] + fraction[..., None] * along[None]
        squared = ((block[:, None, :] - nearest) ** 2).sum(axis=2)
        closest = squared.argmin(axis=1)
        rows = numpy.arange(len(block))
        result[first:first + step] = numpy.sqrt(squared[rows, closest])
        nearest_points[first:first + step] = nearest[rows, closest]
    return result, nearest_points


def inside(points, outline):
    # even-odd ray test; points on the outline may fall either way
    result = numpy.zeros(len(points), dtype=bool)
    x1, y1, x2, y2 = outline.T
    step = max(1, BLOCK // max(1, len(outline)))
    for first in range(0, len(points), step):
        px = points[first:first + step, 0:1]
        py = points[first:first + step, 1:2]
        straddles = (y1[None] > py) != (y2[None] > py)
        with numpy.errstate(divide="ignore", invalid="ignore"):
            crossing = x1[None] + (py - y1[None]) * (x2 - x1)[None] / (y2 - y1)[None]
        hits = straddles & (px < crossing)
        result[first:first + step] = hits.sum(axis=1) % 2 == 1
    return result


def boxes_touch_outline(centres, half, outline):
    result = numpy.zeros(len(centres), dtype=bool)
    x1, y1, x2, y2 = (column[None] for column in outline.T)
    step = max(1, BLOCK // max(1, len(outline)))
    for first in range(0, len(centres), step):
        cx = centres[first:first + step, 0:1]
        cy = centres[first:first + step, 1:2]
        h = half[first:first + step, None]
        overlap = (
            (numpy.minimum(x1, x2) <= cx + h) & (numpy.maximum(x1, x2) >= cx - h)
            & (numpy.minimum(y1, y2) <= cy + h) & (numpy.maximum(y1, y2) >= cy - h)
        )

        # corners of the box on both sides of the segment's line
        sides = [
            (x2 - x1) * (cy + dy * h - y1) - (y2 - y1) * (cx + dx * h - x1)
            for dx, dy in ((-1, -1), (-1, 1), (1, -1), (1, 1))
        ]
        above = numpy.all([side > 0 for side in sides], axis=0)
        below = numpy.all([side < 0 for side in sides], axis=0)
        result[first:first + step] = (overlap & ~above & ~below).any(axis=1)
    return result


def farthest_point(area, ties):
    # Branch and bound over square cells. The distance to the ties changes by at most the
    # distance moved, so a cell can hold nothing farther than its centre's distance plus
    # its half diagonal.
    targets = segments(ties)
    outline = segments(area)
    corners = vertices(area)
    reach, _ = distances(corners, targets)
    best = int(reach.argmax())
    best_distance, best_point = float(reach[best]), corners[best]

    centres, halves = [], []
    for polygon in area.each():
        box = polygon.bbox()
        centres.append(((box.left + box.right) / 2, (box.bottom + box.top) / 2))
        halves.append(max(box.width(), box.height()) / 2)
    centres = numpy.array(centres, dtype=float).reshape(-1, 2)
    halves = numpy.array(halves, dtype=float)

    spent = len(corners)
    while len(centres):
        spent += len(centres)
        if spent > SEARCH_BUDGET:
            raise RuleError(f"farthest-point search passed {SEARCH_BUDGET} cells without settling")

        # a point of the area in or near each cell
        within = inside(centres, outline)
        centre_reach, _ = distances(centres, targets)
        candidates = centres.copy()
        reach = numpy.where(within, centre_reach, -1.0)
        if not within.all():
            _, candidates[~within] = distances(centres[~within], outline)
            reach[~within], _ = distances(candidates[~within], targets)
        top = int(reach.argmax())
        if reach[top] > best_distance:
            best_distance, best_point = float(reach[top]), candidates[top]

        # cells that may still hold a farther point
        open_cells = centre_reach + halves * math.sqrt(2) > best_distance + DISTANCE_TOLERANCE
        keep = open_cells & within
        edge_cells = open_cells & ~within
        keep[edge_cells] = boxes_touch_outline(centres[edge_cells], halves[edge_cells], outline)
        centres, halves = centres[keep], halves[keep] / 2
        centres = numpy.concatenate(
            [centres + numpy.stack([dx * halves, dy * halves], axis=1) for dx in (-1, 1) for dy in (-1, 1)]
        )
        halves = numpy.tile(halves, 4)
    return best_distance, (float(best_point[0]), float(best_point[1]))


def check_latchup(nplus, ties, limit, dbu, name, tie_name):
    if nplus.is_empty():
        return Result(name, "N/A", detail="no N+ Activ outside NWell")
    if ties.is_empty():
        box = nplus.bbox()
        return Result(name, "FAIL", detail=f"N+ Activ at {box.left * dbu:.3f},{box.bottom * dbu:.3f} "
                                           f"with no {tie_name} in the layout")

    distance, (x, y) = farthest_point(nplus - ties, ties)
    distance *= dbu

    # The true farthest point may lie up to DISTANCE_TOLERANCE beyond the one found, so a
    # point found closer than that to the limit is undecided and fails.
    detail = f"farthest N+ point {distance:.3f} um from the nearest {tie_name}, limit {limit:.3f} um"
    if distance > limit + 1e-9:
        status = "FAIL"
    elif distance + DISTANCE_TOLERANCE * dbu > limit + 1e-9:
        status = "FAIL"
        detail += f", undecided within the search resolution of {DISTANCE_TOLERANCE * dbu:.4f} um"
    else:
        status = "PASS"
    return Result(name, status, limit - distance, (x * dbu, y * dbu), detail)


# WIDE-LINE SPACING

def manhattan(edges):
    return bool(numpy.all((edges[:, 0] == edges[:, 2]) | (edges[:, 1] == edges[:, 3])))


def sides(edges):
    # Edges run with the inside on their right. Each row: axis across (0 for a vertical
    # edge, whose position is x), position, low and high end along, outward sign.
    vertical = edges[:, 0] == edges[:, 2]
    position = numpy.where(vertical, edges[:, 0], edges[:, 1])
    low = numpy.where(vertical, numpy.minimum(edges[:, 1], edges[:, 3]), numpy.minimum(edges[:, 0], edges[:, 2]))
    high = numpy.where(vertical, numpy.maximum(edges[:, 1], edges[:, 3]), numpy.maximum(edges[:, 0], edges[:, 2]))
    outward = numpy.where(vertical, -numpy.sign(edges[:, 3] - edges[:, 1]), numpy.sign(edges[:, 2] - edges[:, 0]))
    return numpy.stack([numpy.where(vertical, 0, 1), position, low, high, outward], axis=1)


def rectangles(region):
    rows = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            rows.append((box.left, box.bottom, box.right, box.top))
    return numpy.array(rows, dtype=float).reshape(-1, 4)


def facing_pairs(wide, metal, run):
    # pairs of a wide edge and a metal edge facing it, with the overlap longer than the run
    pairs = []
    for axis in (0, 1):
        for sign in (-1, 1):
            near = wide[(wide[:, 0] == axis) & (wide[:, 4] == sign)]
            far = metal[(metal[:, 0] == axis) & (metal[:, 4] == -sign)]
            if not len(near) or not len(far):
                continue
            step = max(1, BLOCK // len(far))
            for first in range(0, len(near), step):
                block = near[first:first + step]
                gap = (far[None, :, 1] - block[:, None, 1]) * sign
                low = numpy.maximum(block[:, None, 2], far[None, :, 2])
                high = numpy.minimum(block[:, None, 3], far[None, :, 3])
                rows, columns = numpy.nonzero((gap > 0) & (high - low > run))
                for row, column in zip(rows, columns):
                    pairs.append((
                        float(gap[row, column]), axis, float(block[row, 1]), float(far[column, 1]),
                        float(low[row, column]), float(high[row, column]),
                    ))
    return sorted(pairs, key=lambda pair: (pair[0], pair[1], min(pair[2], pair[3]), pair[4]))


def open_runs(pair, blocks):
    # Parts of the overlap where no metal lies between the two edges
    _, axis, near, far, low, high = pair
    across_low, across_high = min(near, far), max(near, far)
    if axis == 0:
        along_low, along_high, shield_low, shield_high = blocks[:, 1], blocks[:, 3], blocks[:, 0], blocks[:, 2]
    else:
        along_low, along_high, shield_low, shield_high = blocks[:, 0], blocks[:, 2], blocks[:, 1], blocks[:, 3]
    between = (shield_low < across_high) & (shield_high > across_low) & (along_low < high) & (along_high > low)
    shadows = sorted(zip(numpy.maximum(along_low[between], low), numpy.minimum(along_high[between], high)))

    runs = []
    start = low
    for shadow_low, shadow_high in shadows:
        if shadow_low > start:
            runs.append((start, shadow_low))
        start = max(start, shadow_high)
    if high > start:
        runs.append((start, high))
    return runs


def check_spacing(layout, cell, kit, rule):
    dbu = layout.dbu
    limit = kit.rules[rule.key]
    width = kit.rules[f"{rule.key}_w"]
    run = kit.rules[f"{rule.key}_cr"]
    half = to_database(width / 2, dbu, f"{rule.name} half width")
    run_steps = to_database(run, dbu, f"{rule.name} parallel run")
    limit_steps = to_database(limit, dbu, f"{rule.name} space")

    # wide parts by opening, as the kit's deck derives them
    metal = flat_layer(layout, cell, kit.layers[rule.metal])
    base = metal
    if rule.exempt:
        base = metal - flat_layer(layout, cell, kit.layers[rule.exempt])
    wide = base.sized(-half).sized(half) & base
    if wide.is_empty():
        return Result(rule.name, "N/A", detail=f"no {rule.metal} wider than {width:.3f} um")

    metal_edges = segments(metal)
    if not manhattan(metal_edges):
        raise RuleError(f"{rule.metal} has edges at an angle, which the {rule.name} measurement does not handle")
    wide_edges = segments(wide.edges() & metal.edges())
    blocks = rectangles(metal)

    # nearest facing pair with an unshielded run beyond the limit
    for pair in facing_pairs(sides(wide_edges), sides(metal_edges), run_steps):
        runs = [piece for piece in open_runs(pair, blocks) if piece[1] - piece[0] > run_steps]
        if not runs:
            continue
        gap, axis, near, far, _, _ = pair
        along_low, along_high = runs[0]
        along, across = (along_low + along_high) / 2, (near + far) / 2
        x, y = (across, along) if axis == 0 else (along, across)
        status = "FAIL" if gap < limit_steps else "PASS"
        detail = (
            f"space {gap * dbu:.3f} um, limit {limit:.3f} um, beside {rule.metal} wider than {width:.3f} um "
            f"over a run of {(along_high - along_low) * dbu:.3f} um"
        )
        return Result(rule.name, status, (gap - limit_steps) * dbu, (x * dbu, y * dbu), detail)

    return Result(rule.name, "N/A", detail=f"no {rule.metal} faces a line wider than {width:.3f} um "
                                           f"over a run above {run:.3f} um")


# CHECK

def check(gds_path, kit):
    layout, cell = read_layout(gds_path)
    nplus, ties, contacted = substrate(layout, cell, kit)
    limit = kit.rules["LU_b"]

    # The kit counts every pSD Activ outside NWell as a tie; we also measure to contacted ties
    results = [
        check_latchup(nplus, ties, limit, layout.dbu, "LU.b", "substrate tie (pSD Activ outside NWell)"),
        check_latchup(nplus, contacted, limit, layout.dbu, "LU.b(contacted)", "substrate tie with Cont under Metal1"),
    ]
    results += [check_spacing(layout, cell, kit, rule) for rule in SPACING_RULES]
    return cell.name, results


# COMMAND LINE

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="python3 -m keibridge.checks.sg13g2_rules", add_help=False)
    parser.add_argument("--pdk-root", default=None)
    parser.add_argument("layouts", nargs="*", metavar="GDS")
    try:
        options = parser.parse_args(argv)
        if not options.layouts:
            raise UsageError("no layout given")
    except UsageError as error:
        print(f"usage: python3 -m keibridge.checks.sg13g2_rules [--pdk-root DIR] GDS [GDS ...] ({error})",
              file=sys.stderr)
        print(f"ERROR {error}")
        print("RULES FAIL")
        return 2

    passed = True
    try:
        kit = load_kit(options.pdk_root)
        for name in options.layouts:
            try:
                cell, results = check(name, kit)
            except RuleError as error:
                print(f"layout {name}: ERROR {error}")
                passed = False
                continue
            print(f"layout {name}: cell {cell}")
            for result in results:
                print(f"{Path(name).name} {result.line()}")
                passed = passed and not result.failed
    except RuleError as error:
        print(f"ERROR {error}")
        passed = False
    except Exception as error:
        traceback.print_exc()
        print(f"ERROR {type(error).__name__}: {error}")
        passed = False

    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

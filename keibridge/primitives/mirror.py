from dataclasses import dataclass
from itertools import groupby

import gdstk

from keibridge.devices.mos import Drawn
from keibridge.devices.row import DUMMY, Row, bus_height, bus_pitch, draw_bus, draw_row, row_netlist
from keibridge.devices.shapes import Box, rect, require_on_grid, snap_down, snap_up
from keibridge.primitives.guardring import enclose, subckt, write_cell

PORTS = ("DR", "DO", "G", "GC", "S", "B")
BRANCH_NETS = {"R": ("XR", "DR"), "O": ("XO", "DO")}


@dataclass(frozen=True)
class CascodeMirror:
    name: str
    device: str
    w: float
    l: float
    cascode_l: float
    ratio: int  # output to reference, by finger count
    tap: str
    ring_width: float = 0.5


def unit_order(spec):
    """Units of two fingers; the reference sits in the middle of the output units."""
    if spec.ratio < 1:
        raise ValueError("the ratio is a whole number of at least 1")
    reference = 1 if spec.ratio % 2 == 0 else 2
    half = spec.ratio * reference // 2
    return "O" * half + "R" * reference + "O" * half


def mirror_row(spec):
    gates = [DUMMY]
    columns = ["S", "S"]
    for unit in unit_order(spec):
        gates += ["G", "G"]
        columns += [BRANCH_NETS[unit][0], "S"]
    gates.append(DUMMY)
    columns.append("S")
    return Row(spec.device, spec.w, spec.l, ((tuple(gates), tuple(columns)),),
               {"G": "bottom"}, {"S": "bottom", "XR": "top", "XO": "top"})


def cascode_row(spec):
    """One island for each run of units of one branch, because the branches' sources differ."""
    islands = []
    for unit, run in groupby(unit_order(spec)):
        count = len(list(run))
        source, drain = BRANCH_NETS[unit]
        gates = [DUMMY] + ["GC", "GC"] * count + [DUMMY]
        columns = [source, source] + [drain, source] * count + [source]
        islands.append((tuple(gates), tuple(columns)))
    return Row(spec.device, spec.w, spec.cascode_l, tuple(islands),
               {"GC": "top"}, {"XR": "bottom", "XO": "bottom", "DR": "top", "DO": "top"})


def _extent_x(placed):
    xs = [column_x for column_x, _, _ in placed.columns]
    return min(xs), max(xs)


def _jumper(cell, tech, drawn, x, low_bus, high_bus):
    """A first-metal strap between two second-metal buses, landing on each with a via."""
    via1, metal1 = tech.key("via1"), tech.key("metal1")
    via = tech.rule("via1_width")
    reach = tech.rule("metal1_enclose_via1_end")
    width = snap_up(via + 2 * tech.rule("metal1_enclose_via1"), 2 * tech.grid)
    landings = []
    for bus in (low_bus, high_bus):
        bottom = bus.y0 + snap_down((bus.height - via) / 2, tech.grid)
        landings.append(bottom)
        drawn.add(via1, rect(cell, tech, via1, Box(x - via / 2, bottom, x + via / 2, bottom + via)))
    low = landings[0] - reach
    high = landings[1] + via + reach
    drawn.add(metal1, rect(cell, tech, metal1, Box(x - width / 2, low, x + width / 2, high)))


def build_mirror(tech, spec):
    """Mirror row below, cascode row above; each row keeps its own pair of buses for the
    middle nodes so that no first metal of one row reaches the other's, and first-metal straps
    at the two ends join them."""
    recipe = tech.recipe(spec.device)
    require_on_grid("cascode_l", spec.cascode_l, tech.grid)
    if spec.cascode_l < recipe["min_length"] - 1e-9:
        raise ValueError(f"cascode_l = {spec.cascode_l} um is below the kit's minimum of {recipe['min_length']} um")
    cell = gdstk.Cell(spec.name)
    lower_row = mirror_row(spec)
    upper_row = cascode_row(spec)
    trial = draw_row(gdstk.Cell("trial"), tech, upper_row)
    lower_trial = draw_row(gdstk.Cell("trial"), tech, lower_row)
    upper_x0, upper_x1 = _extent_x(trial)
    lower_x0, lower_x1 = _extent_x(lower_trial)
    grid = tech.grid
    shift = round(((lower_x0 + lower_x1) - (upper_x0 + upper_x1)) / 2 / grid) * grid

    lower = draw_row(cell, tech, lower_row)
    height = bus_height(tech)
    pitch = bus_pitch(tech)
    # The rows' middle-node buses stand apart by the first-metal spacing plus the columns' via landings.
    overhang = max(0.0, tech.rule("metal1_enclose_via1_end") - (height - tech.rule("via1_width")) / 2)
    gap = snap_up(max(tech.rule("metal2_space"), tech.rule("metal1_space") + 2 * overhang), grid)
    tracks = [lower.top, lower.top + pitch]
    tracks += [tracks[1] + height + gap, tracks[1] + height + gap + pitch]
    upper_y = snap_up(tracks[3] + height - trial.bottom, grid)
    upper = draw_row(cell, tech, upper_row, shift, upper_y)

    drawn = Drawn()
    drawn.merge(lower.drawn)
    drawn.merge(upper.drawn)
    lower_xr = draw_bus(cell, tech, drawn, lower.columns, "XR", tracks[0])
    lower_xo = draw_bus(cell, tech, drawn, lower.columns, "XO", tracks[1])
    upper_xo = draw_bus(cell, tech, drawn, upper.columns, "XO", tracks[2])
    upper_xr = draw_bus(cell, tech, drawn, upper.columns, "XR", tracks[3])
    draw_bus(cell, tech, drawn, lower.columns, "S", lower.bottom - height)
    draw_bus(cell, tech, drawn, upper.columns, "DR", upper.top)
    draw_bus(cell, tech, drawn, upper.columns, "DO", upper.top + pitch)

    # MIDDLE NODES, strapped beyond the columns at either end
    metal2 = tech.key("metal2")
    metal_edge = max(box.x1 for _, _, box in lower.columns + upper.columns)
    metal_start = min(box.x0 for _, _, box in lower.columns + upper.columns)
    via = tech.rule("via1_width")
    offset = tech.rule("metal1_space") + snap_up(via + 2 * tech.rule("metal2_enclose_via1_end"), grid) / 2
    right = snap_up(metal_edge + offset, grid)
    left = -snap_up(-(metal_start - offset), grid)
    for low_bus, high_bus, x in ((lower_xr, upper_xr, right), (lower_xo, upper_xo, left)):
        for bus in (low_bus, high_bus):
            end = tech.rule("metal2_enclose_via1_end") + via / 2
            stretched = bus.union(Box(x - end, bus.y0, x + end, bus.y1))
            drawn.add(metal2, rect(cell, tech, metal2, stretched))
        _jumper(cell, tech, drawn, x, low_bus, high_bus)
    for internal in ("XR", "XO"):
        drawn.ports.pop(internal)
    return cell, enclose(cell, tech, spec.name, drawn, spec.tap, spec.ring_width)


def mirror_netlist(tech, spec):
    lines = row_netlist(tech, mirror_row(spec), "B", "M") + row_netlist(tech, cascode_row(spec), "B", "C")
    return subckt(spec.name, PORTS, lines)


def write_mirror(tech, spec, gds_path, spice_path):
    cell, rings = build_mirror(tech, spec)
    write_cell(cell, tech, rings, mirror_netlist(tech, spec), gds_path, spice_path)

from dataclasses import dataclass

import gdstk

from keibridge.devices.row import DUMMY, Row, bus_height, bus_pitch, draw_bus, draw_row, row_netlist
from keibridge.primitives.guardring import enclose, subckt, write_cell

PORTS = ("DA", "DB", "GA", "GB", "S", "B")


@dataclass(frozen=True)
class DiffPair:
    name: str
    device: str
    w: float
    l: float
    fingers: int  # of each device
    tap: str
    ring_width: float = 0.5


def pair_row(spec):
    """ABBA units of two fingers that share a drain, one dummy at each end."""
    if spec.fingers < 4 or spec.fingers % 4:
        raise ValueError("a common-centroid pair needs a multiple of 4 fingers on each side")
    units = "ABBA" * (spec.fingers // 4)
    gates = [DUMMY]
    columns = ["S", "S"]
    for unit in units:
        gates += [f"G{unit}", f"G{unit}"]
        columns += [f"D{unit}", "S"]
    gates.append(DUMMY)
    columns.append("S")
    return Row(spec.device, spec.w, spec.l, ((tuple(gates), tuple(columns)),),
               {"GA": "top", "GB": "bottom"}, {"S": "bottom", "DA": "top", "DB": "top"})


def build_pair(tech, spec):
    cell = gdstk.Cell(spec.name)
    row = pair_row(spec)
    placed = draw_row(cell, tech, row)
    draw_bus(cell, tech, placed.drawn, placed.columns, "DA", placed.top)
    draw_bus(cell, tech, placed.drawn, placed.columns, "DB", placed.top + bus_pitch(tech))
    draw_bus(cell, tech, placed.drawn, placed.columns, "S", placed.bottom - bus_height(tech))
    return cell, enclose(cell, tech, spec.name, placed.drawn, spec.tap, spec.ring_width)


def pair_netlist(tech, spec):
    return subckt(spec.name, PORTS, row_netlist(tech, pair_row(spec), "B", "M"))


def write_pair(tech, spec, gds_path, spice_path):
    cell, rings = build_pair(tech, spec)
    write_cell(cell, tech, rings, pair_netlist(tech, spec), gds_path, spice_path)

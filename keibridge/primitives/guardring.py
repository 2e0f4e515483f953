import json
from dataclasses import dataclass

import gdstk

from keibridge.devices.mos import Drawn, MosSize
from keibridge.devices.row import draw_mos, mos_netlist
from keibridge.devices.shapes import Box, check_cell, cut_positions, label, rect, require_on_grid, snap_down, snap_up

TAPS = ("ptap", "ntap")


@dataclass(frozen=True)
class RingCell:
    name: str
    device: MosSize
    tap: str
    width: float


def ring_clearance(tech, tap):
    """Distance from the ring's tap to each layer of the devices it guards."""
    return {layer: tech.rule(rule) for layer, rule in tech.recipe(tap)["clearances"].items()}


def inner_box(tech, drawn, tap):
    box = None
    for layer, clearance in ring_clearance(tech, tap).items():
        extent = drawn.extent(layer)
        if extent is None:
            continue
        grown = extent.grown(clearance)
        box = grown if box is None else box.union(grown)
    if box is None:
        raise ValueError("nothing to guard")
    grid = tech.grid
    return Box(-snap_up(-box.x0, grid), -snap_up(-box.y0, grid), snap_up(box.x1, grid), snap_up(box.y1, grid))


def frame(inner, width):
    outer = inner.grown(width)
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def _side_cuts(cell, tech, layer, inner, width, size, space, end):
    """Cuts along the ring's centre line: full rows on top and bottom, columns between them."""
    grid = tech.grid
    outer = inner.grown(width)
    half = size / 2

    # An odd ring width puts the centre line half a grid step off, so each cut sits on the step below or left of it.
    bottom, top = (snap_down(centre - half, grid) for centre in (inner.y0 - width / 2, inner.y1 + width / 2))
    left, right = (snap_down(centre - half, grid) for centre in (inner.x0 - width / 2, inner.x1 + width / 2))
    cuts = []
    for y0 in (bottom, top):
        for x in cut_positions(outer.x0 + end, outer.x1 - end, size, space, grid):
            cuts.append(Box(x - half, y0, x + half, y0 + size))
    for x0 in (left, right):
        for y in cut_positions(bottom + size + space, top - space, size, space, grid):
            cuts.append(Box(x0, y - half, x0 + size, y + half))
    for cut in cuts:
        rect(cell, tech, layer, cut)
    return cuts


def draw_ring(cell, tech, tap, inner, width):
    """Closed tap ring of the given width around `inner`, strapped in the first metal (and the local
    interconnect where the kit has one)."""
    if tap not in TAPS:
        raise ValueError(f"unknown tap {tap!r}")
    recipe = tech.recipe(tap)
    tap_layer, contact, local, metal1_cut, metal1 = (
        tech.key(role) for role in ("tap", "contact", "local", "metal1_cut", "metal1"))
    contact_size = tech.rule("contact_width")
    minimum = contact_size + 2 * tech.rule("diff_enclose_contact_end")
    minimum = max(minimum, tech.rule("metal1_cut_width") + 2 * tech.rule("metal1_enclose_cut"))
    require_on_grid("ring width", width, tech.grid)
    if width < minimum - 1e-9:
        raise ValueError(f"ring width = {width} um is below the {minimum:.3f} um that its contacts need")
    drawn = Drawn()
    outer = inner.grown(width)

    # TAP, IMPLANT AND WELL
    for box in frame(inner, width):
        rect(cell, tech, tap_layer, box)
        drawn.add(tap_layer, box)
    if "implant" in recipe:
        implant, rule = recipe["implant"]
        enclosure = tech.rule(rule)
        for box in frame(inner.grown(-enclosure), width + 2 * enclosure):
            rect(cell, tech, implant, box)
    marker_layer, rule = recipe["marker"]
    marker = outer.grown(tech.rule(rule))
    if "well" in recipe:
        well_layer, rule = recipe["well"]
        well = outer.grown(tech.rule(rule))
        rect(cell, tech, well_layer, well)
        marker = marker.union(well)
    rect(cell, tech, marker_layer, marker)
    drawn.add(marker_layer, marker)

    # CONTACTS AND STRAPS
    end = tech.rule("tap_enclose_contact_end")
    _side_cuts(cell, tech, contact, inner, width, contact_size, tech.rule("contact_space"), end)
    if local:
        _side_cuts(cell, tech, metal1_cut, inner, width, tech.rule("metal1_cut_width"), tech.rule("metal1_cut_space"),
                   end)
    for box in frame(inner, width):
        if local:
            rect(cell, tech, local, box)
        rect(cell, tech, metal1, box)
        drawn.add(metal1, box)
    drawn.ports["B"] = (metal1, frame(inner, width)[0])
    return drawn


def tap_material(tech, tap):
    """Layers whose overlap is the tap of a ring."""
    return tech.recipe(tap)["material"]


def declaration(tech, name, tap, guarded, hole):
    return {
        "name": name,
        "layers": [list(tech.layer(layer)) for layer in tap_material(tech, tap)],
        "inner": [round(value, 4) for value in guarded.as_list()],
        "hole": [round(value, 4) for value in hole.as_list()],
    }


def enclose(cell, tech, name, device, tap, width):
    """Ring the devices already drawn in `cell`, label every port and return the ring declarations."""
    inner = inner_box(tech, device, tap)
    ring = draw_ring(cell, tech, tap, inner, width)
    guarded = device.extent(tech.key("diff")).union(device.extent(tech.key("poly")))
    ports = dict(device.ports)
    ports.update(ring.ports)
    for port, (metal, box) in ports.items():
        x, y = box.center
        label(cell, tech, metal, port, x, y)
    return {"cell": name, "rings": [declaration(tech, "body", tap, guarded, inner)]}


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends"]) + "\n"


def write_cell(cell, tech, rings, netlist, gds_path, spice_path):
    # A vertex off the grid is refused here rather than rounded by gdstk to the 1 nm database unit.
    check_cell(cell, tech.grid)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(gds_path)
    gds_path.with_suffix(".rings.json").write_text(json.dumps(rings, indent=1) + "\n")
    spice_path.write_text(netlist)


def build_ring_cell(tech, spec):
    cell = gdstk.Cell(spec.name)
    device = draw_mos(cell, tech, spec.device)
    return cell, enclose(cell, tech, spec.name, device, spec.tap, spec.width)


def ring_cell_netlist(tech, spec):
    return subckt(spec.name, ("D", "G", "S", "B"), mos_netlist(tech, spec.device, "D", "G", "S", "B"))


def write_ring_cell(tech, spec, gds_path, spice_path):
    cell, rings = build_ring_cell(tech, spec)
    write_cell(cell, tech, rings, ring_cell_netlist(tech, spec), gds_path, spice_path)


@dataclass(frozen=True)
class SpacingPair:
    """Two ring cells side by side, their wells at the kit's HV n-well spacing."""
    name: str
    ring: RingCell


def build_spacing_pair(tech, spec):
    cell = gdstk.Cell(spec.name)
    rings = []
    x = 0.0
    for suffix in ("1", "2"):
        part = gdstk.Cell(f"{spec.name}_{suffix}")
        device = draw_mos(part, tech, spec.ring.device)
        declared = enclose(part, tech, spec.name, device, spec.ring.tap, spec.ring.width)["rings"][0]
        (x0, _), (x1, _) = part.bounding_box()
        for polygon in part.polygons:
            cell.add(polygon.copy().translate(x - x0, 0))
        for text in part.labels:
            ox, oy = text.origin
            cell.add(gdstk.Label(text.text + suffix, (ox + x - x0, oy), layer=text.layer, texttype=text.texttype))
        for key in ("inner", "hole"):
            left, bottom, right, top = declared[key]
            declared[key] = [round(left + x - x0, 4), bottom, round(right + x - x0, 4), top]
        declared["name"] = f"body{suffix}"
        rings.append(declared)
        x += x1 - x0 + tech.rule("nwell_space_hv")
    return cell, {"cell": spec.name, "rings": rings}


def spacing_pair_netlist(tech, spec):
    lines = []
    for suffix in ("1", "2"):
        lines += mos_netlist(tech, spec.ring.device, f"D{suffix}", f"G{suffix}", f"S{suffix}", f"B{suffix}",
                             prefix=f"M{suffix}_")
    return subckt(spec.name, ("D1", "G1", "S1", "B1", "D2", "G2", "S2", "B2"), lines)


def write_spacing_pair(tech, spec, gds_path, spice_path):
    cell, rings = build_spacing_pair(tech, spec)
    write_cell(cell, tech, rings, spacing_pair_netlist(tech, spec), gds_path, spice_path)

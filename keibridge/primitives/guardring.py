import json
from dataclasses import dataclass

import gdstk

from keibridge.devices.mos import (HV_MARKER_ENCLOSURE, IMPLANT_ENCLOSURE, SELECT_IMPLANTS, Drawn, MosSize, draw_mos,
                                  mos_netlist)
from keibridge.devices.shapes import Box, cut_positions, label, rect, snap_up

TAPS = ("ptap", "ntap")


@dataclass(frozen=True)
class RingCell:
    name: str
    device: MosSize
    tap: str
    width: float


def ring_clearance(tech, tap):
    """Distance from the ring's tap to each layer of the devices it guards."""
    diff = "ndiff_ptap_space_hv" if tap == "ptap" else "diff_tap_space_hv"
    return {
        "diff": tech.rule(diff),
        "poly": tech.rule("poly_tap_space"),
        "licon": tech.rule("licon_space"),
        "npc": tech.rule("licon_npc_space"),
        "li": tech.rule("li_space"),
        "mcon": tech.rule("mcon_space"),
        "met1": tech.rule("met1_space"),
        "nsdm": IMPLANT_ENCLOSURE,
        "psdm": IMPLANT_ENCLOSURE,
        "hvntm": HV_MARKER_ENCLOSURE,
    }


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
    cuts = []
    for centre_y in (inner.y0 - width / 2, inner.y1 + width / 2):
        for x in cut_positions(outer.x0 + end, outer.x1 - end, size, space, grid):
            cuts.append(Box(x - half, centre_y - half, x + half, centre_y + half))
    low = inner.y0 - width / 2 + half + space
    high = inner.y1 + width / 2 - half - space
    for centre_x in (inner.x0 - width / 2, inner.x1 + width / 2):
        for y in cut_positions(low, high, size, space, grid):
            cuts.append(Box(centre_x - half, y - half, centre_x + half, y + half))
    for cut in cuts:
        rect(cell, tech, layer, cut)
    return cuts


def draw_ring(cell, tech, tap, inner, width):
    """Closed tap ring of the given width around `inner`, strapped in li and met1."""
    if tap not in TAPS:
        raise ValueError(f"unknown tap {tap!r}")
    layers = tech.recipe(tap)["layers"]
    licon = tech.rule("licon_width")
    minimum = licon + 2 * tech.rule("diff_enclose_licon_end")
    minimum = max(minimum, tech.rule("mcon_width") + 2 * tech.rule("met1_enclose_mcon"))
    if width < minimum - 1e-9:
        raise ValueError(f"ring width {width} is below {minimum:.3f}")
    drawn = Drawn()
    outer = inner.grown(width)

    # TAP, IMPLANT AND WELL
    for box in frame(inner, width):
        rect(cell, tech, "tap", box)
        drawn.add("tap", box)
    for box in frame(inner.grown(-IMPLANT_ENCLOSURE), width + 2 * IMPLANT_ENCLOSURE):
        rect(cell, tech, tap_implant(tech, tap), box)
    if "nwell" in layers:
        well = outer.grown(tech.rule("nwell_enclose_ntap_hv"))
        rect(cell, tech, "nwell", well)
        marker = well
    else:
        marker = outer.grown(HV_MARKER_ENCLOSURE)
    rect(cell, tech, "hvi", marker)
    drawn.add("hvi", marker)

    # CONTACTS AND STRAPS
    end = tech.rule("tap_enclose_licon_end")
    _side_cuts(cell, tech, "licon", inner, width, licon, tech.rule("licon_space"), end)
    _side_cuts(cell, tech, "mcon", inner, width, tech.rule("mcon_width"), tech.rule("mcon_space"), end)
    for box in frame(inner, width):
        rect(cell, tech, "li", box)
        rect(cell, tech, "met1", box)
        drawn.add("met1", box)
    drawn.ports["B"] = ("met1", frame(inner, width)[0])
    return drawn


def tap_implant(tech, tap):
    (implant,) = SELECT_IMPLANTS.intersection(tech.recipe(tap)["layers"])
    return implant


def declaration(tech, name, tap, guarded):
    return {
        "name": name,
        "layers": [list(tech.layer("tap")), list(tech.layer(tap_implant(tech, tap)))],
        "inner": [round(value, 4) for value in guarded.as_list()],
    }


def build_ring_cell(tech, spec):
    """The drawn cell and its ring declarations; the declared box is the device's diffusion and gates."""
    cell = gdstk.Cell(spec.name)
    device = draw_mos(cell, tech, spec.device)
    inner = inner_box(tech, device, spec.tap)
    ring = draw_ring(cell, tech, spec.tap, inner, spec.width)
    guarded = device.extent("diff").union(device.extent("poly"))
    ports = dict(device.ports)
    ports.update(ring.ports)
    for port, (metal, box) in ports.items():
        x, y = box.center
        label(cell, tech, metal, port, x, y)
    rings = {"cell": spec.name, "rings": [declaration(tech, "body", spec.tap, guarded)]}
    return cell, rings


def ring_cell_netlist(tech, spec):
    lines = [f".subckt {spec.name} D G S B"]
    lines += mos_netlist(tech, spec.device, "D", "G", "S", "B")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def write_ring_cell(tech, spec, gds_path, spice_path):
    cell, rings = build_ring_cell(tech, spec)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(gds_path)
    rings_path = gds_path.with_suffix(".rings.json")
    rings_path.write_text(json.dumps(rings, indent=1) + "\n")
    spice_path.write_text(ring_cell_netlist(tech, spec))

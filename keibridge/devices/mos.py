from dataclasses import dataclass, field

from keibridge.devices.shapes import Box, cut_array, rect, snap_up

# Magic's GDS output grows the select implant 0.125 um and the HV marker and
# HV N tip implant 0.185 um past the diffusion; we draw the same margins.
IMPLANT_ENCLOSURE = 0.125
HV_MARKER_ENCLOSURE = 0.185
SELECT_IMPLANTS = {"nsdm", "psdm"}
TIP_IMPLANTS = {"hvntm"}


@dataclass
class Drawn:
    """Shapes one generator placed, by layer, for spacing and enclosure by the level above."""
    boxes: dict = field(default_factory=dict)
    ports: dict = field(default_factory=dict)

    def add(self, layer, box):
        self.boxes.setdefault(layer, []).append(box)
        return box

    def extent(self, layer):
        boxes = self.boxes.get(layer, [])
        if not boxes:
            return None
        result = boxes[0]
        for box in boxes[1:]:
            result = result.union(box)
        return result

    def merge(self, other):
        for layer, boxes in other.boxes.items():
            self.boxes.setdefault(layer, []).extend(boxes)
        self.ports.update(other.ports)


@dataclass(frozen=True)
class MosSize:
    device: str
    w: float
    l: float
    fingers: int = 1


def _place(cell, tech, drawn, layer, box):
    rect(cell, tech, layer, box)
    return drawn.add(layer, box)


def column_pitch(tech, l):
    return l + tech.rule("licon_width") + 2 * tech.rule("licon_gate_space")


def draw_mos(cell, tech, size, x=0.0, y=0.0):
    """Multi-finger HV MOS with its diffusion's lower-left contact column at (x, y).

    Columns alternate source and drain from the left; sources join in met1 below
    the diffusion, drains in met2 above the gate strap, gates in a poly strap
    contacted in li with a met1 pad over the first source column.
    """
    recipe = tech.recipe(size.device)
    if size.l < recipe["min_length"] - 1e-9 or size.w < recipe["min_width"] - 1e-9:
        raise ValueError(f"{size.device} W={size.w} L={size.l} is below the kit's minimum")
    if size.fingers < 1:
        raise ValueError("a MOS needs at least one finger")
    w = size.w
    l = size.l
    drawn = Drawn()
    grid = tech.grid

    licon = tech.rule("licon_width")
    half_licon = licon / 2
    gate_space = tech.rule("licon_gate_space")
    end_enclosure = tech.rule("diff_enclose_licon_end")
    pitch = column_pitch(tech, l)
    columns = [x + index * pitch for index in range(size.fingers + 1)]

    # DIFFUSION AND GATES
    diff_end = max(end_enclosure, tech.rule("diff_extension") - licon - gate_space)
    diff = _place(cell, tech, drawn, "diff",
                  Box(columns[0] - half_licon - diff_end, y, columns[-1] + half_licon + diff_end, y + w))
    contact_licon_y = y + max(tech.rule("poly_licon_diff_space"), tech.rule("poly_licon_pdiff_space")) + w
    strap = Box(columns[0] - half_licon - tech.rule("poly_enclose_licon_end"),
                contact_licon_y - tech.rule("poly_enclose_licon"),
                columns[-1] - pitch + half_licon + gate_space + l,
                contact_licon_y + licon + tech.rule("poly_enclose_licon"))
    for index in range(size.fingers):
        left = columns[index] + half_licon + gate_space
        _place(cell, tech, drawn, "poly", Box(left, y - tech.rule("poly_endcap"), left + l, strap.y0))
    _place(cell, tech, drawn, "poly", strap)

    # IMPLANTS
    layers = recipe["layers"]
    for implant in SELECT_IMPLANTS.intersection(layers):
        _place(cell, tech, drawn, implant, diff.grown(IMPLANT_ENCLOSURE))
    for marker in TIP_IMPLANTS.intersection(layers):
        _place(cell, tech, drawn, marker, diff.grown(HV_MARKER_ENCLOSURE))

    # SOURCE AND DRAIN CONTACTS
    contact_zone = (y + end_enclosure, y + w - end_enclosure)
    metal_width = max(tech.rule("mcon_width") + 2 * tech.rule("met1_enclose_mcon"),
                      tech.rule("via_width") + 2 * tech.rule("met1_enclose_via"))
    metal_width = snap_up(metal_width, 2 * grid)
    column_metal = []
    for column in columns:
        zone = Box(column - half_licon, contact_zone[0], column + half_licon, contact_zone[1])
        licons = cut_array(cell, tech, "licon", zone, licon, tech.rule("licon_space"))
        drawn.add("licon", licons)
        mcons = cut_array(cell, tech, "mcon", zone, tech.rule("mcon_width"), tech.rule("mcon_space"))
        drawn.add("mcon", mcons)
        reach = tech.rule("li_enclose_licon_end")
        _place(cell, tech, drawn, "li", Box(column - half_licon, min(licons.y0, mcons.y0) - reach,
                                           column + half_licon, max(licons.y1, mcons.y1) + reach))
        end = tech.rule("met1_enclose_mcon_end")
        column_metal.append(Box(column - metal_width / 2, mcons.y0 - end, column + metal_width / 2, mcons.y1 + end))

    # GATE CONTACTS
    row = Box(strap.x0 + tech.rule("poly_enclose_licon_end"), contact_licon_y,
              strap.x1 - tech.rule("poly_enclose_licon_end"), contact_licon_y + licon)
    gate_licons = cut_array(cell, tech, "licon", row, licon, tech.rule("licon_space"))
    drawn.add("licon", gate_licons)
    npc_margin = max(0.1, tech.rule("npc_width") / 2 - half_licon)  # Magic grows NPC 0.1 um around poly contacts
    _place(cell, tech, drawn, "npc", gate_licons.grown(npc_margin))
    mcon = tech.rule("mcon_width")
    gate_mcon = _place(cell, tech, drawn, "mcon",
                       Box(columns[0] - mcon / 2, gate_licons.y0, columns[0] + mcon / 2, gate_licons.y0 + mcon))
    _place(cell, tech, drawn, "li", gate_licons.grown(tech.rule("li_enclose_licon_end"), 0).union(gate_mcon))
    pad_margin = tech.rule("met1_enclose_mcon_end")
    gate_pad = gate_mcon.grown(pad_margin)
    while gate_pad.width * gate_pad.height < tech.rule("met1_area"):
        gate_pad = gate_pad.grown(grid)
    _place(cell, tech, drawn, "met1", gate_pad)
    drawn.ports["G"] = ("met1", gate_pad)

    # SOURCE BUS
    sources = columns[0::2]
    drains = columns[1::2]
    bus_top = min(box.y0 for box in column_metal) - tech.rule("met1_space")
    bus_height = max(0.3, tech.rule("met1_width"))
    source_bus = Box(sources[0] - metal_width / 2, bus_top - bus_height, sources[-1] + metal_width / 2, bus_top)
    while source_bus.width * source_bus.height < tech.rule("met1_area"):
        source_bus = Box(source_bus.x0 - grid, source_bus.y0, source_bus.x1 + grid, source_bus.y1)
    _place(cell, tech, drawn, "met1", source_bus)
    for column, metal in zip(columns[0::2], column_metal[0::2]):
        _place(cell, tech, drawn, "met1", Box(metal.x0, source_bus.y0, metal.x1, metal.y1))
    drawn.ports["S"] = ("met1", source_bus)

    # DRAIN BUS
    via = tech.rule("via_width")
    via_y = snap_up(gate_pad.y1 + tech.rule("met1_space"), grid)
    via_row = Box(drains[0] - via / 2, via_y, drains[-1] + via / 2, via_y + via)
    m2_end = tech.rule("met2_enclose_via_end")
    drain_bus = via_row.grown(m2_end)
    while drain_bus.width * drain_bus.height < tech.rule("met2_area"):
        drain_bus = Box(drain_bus.x0 - grid, drain_bus.y0, drain_bus.x1 + grid, drain_bus.y1)
    _place(cell, tech, drawn, "met2", drain_bus)
    for column, metal in zip(columns[1::2], column_metal[1::2]):
        _place(cell, tech, drawn, "via", Box(column - via / 2, via_y, column + via / 2, via_y + via))
        _place(cell, tech, drawn, "met1",
               Box(metal.x0, metal.y0, metal.x1, via_y + via + tech.rule("met1_enclose_via_end")))
    drawn.ports["D"] = ("met2", drain_bus)
    return drawn


def mos_netlist(tech, size, drain, gate, source, body, prefix="M"):
    """One instance line for each finger; fingers alternate source and drain like the drawing."""
    model = tech.recipe(size.device)["model"]
    lines = []
    for index in range(size.fingers):
        left, right = (source, drain) if index % 2 == 0 else (drain, source)
        lines.append(f"X{prefix}{index + 1} {right} {gate} {left} {body} {model} W={size.w:g} L={size.l:g}")
    return lines

from dataclasses import dataclass

from keibridge.devices.mos import (HV_MARKER_ENCLOSURE, IMPLANT_ENCLOSURE, SELECT_IMPLANTS, TIP_IMPLANTS, Drawn,
                                   column_pitch)
from keibridge.devices.shapes import Box, cut_array, rect, require_on_grid, snap_down, snap_up

DUMMY = "dummy"


@dataclass(frozen=True)
class Row:
    """Fingers of one device type in a line, on one or more diffusion islands.

    Each island is (gates, columns): the gate net of each finger (DUMMY for a
    dummy) and the net of each source/drain column, one column more than
    fingers. `gate_sides` and `column_sides` put each gate strap and each
    column's bus on the "top" or "bottom" side. A gate strap runs over every
    island, so fingers of one gate may sit on several islands.
    """
    device: str
    w: float
    l: float
    islands: tuple
    gate_sides: dict
    column_sides: dict

    @property
    def gates(self):
        return tuple(gate for gates, _ in self.islands for gate in gates)

    @property
    def columns(self):
        return tuple(net for _, columns in self.islands for net in columns)


@dataclass
class DrawnRow:
    drawn: Drawn
    columns: list  # (x, net, metal box) for each column
    top: float  # lowest y at which a bus may lie above the row
    bottom: float  # highest y at which a bus may lie below it


def _check(tech, row):
    recipe = tech.recipe(row.device)
    for name, value, least in (("W", row.w, recipe["min_width"]), ("L", row.l, recipe["min_length"])):
        require_on_grid(f"{row.device} {name}", value, tech.grid)
        if value < least - 1e-9:
            raise ValueError(f"{row.device} {name} = {value} um is below the kit's minimum of {least} um")
    for gates, columns in row.islands:
        if len(columns) != len(gates) + 1:
            raise ValueError("an island needs one column more than it has fingers")
        for index, gate in enumerate(gates):
            left, right = columns[index], columns[index + 1]
            if gate == DUMMY and left != right:
                raise ValueError(f"dummy finger {index} sits between {left} and {right}; a dummy must be shorted")
            if gate == DUMMY and 0 < index < len(gates) - 1:
                raise ValueError("dummies stand at the ends of an island")
    for gate in set(row.gates) - {DUMMY}:
        if row.gate_sides.get(gate) not in ("top", "bottom"):
            raise ValueError(f"gate {gate} has no side")
    for net in set(row.columns):
        if row.column_sides.get(net) not in ("top", "bottom"):
            raise ValueError(f"column net {net} has no side")
    if row.l < tech.rule("licon_width") + 2 * tech.rule("poly_enclose_licon_end") and DUMMY in row.gates:
        raise ValueError("a dummy finger this short cannot hold its own poly contact")
    return recipe


def _column_loads(row, finger_columns, count):
    """Active fingers that each column feeds."""
    loads = [0] * count
    for gate, (left, right) in zip(row.gates, finger_columns):
        if gate != DUMMY:
            loads[left] += 1
            loads[right] += 1
    return loads


def _place(cell, tech, drawn, layer, box):
    rect(cell, tech, layer, box)
    return drawn.add(layer, box)


def _mirror(box, y_axis, flip):
    if not flip:
        return box
    return Box(box.x0, 2 * y_axis - box.y1, box.x1, 2 * y_axis - box.y0)


def draw_row(cell, tech, row, x=0.0, y=0.0):
    """Draw the fingers, contacts, gate straps, gate pads and dummy ties of a row.

    Buses are left to the caller (see `draw_bus`); each column's met1 covers its
    contacts only.
    """
    recipe = _check(tech, row)
    grid = tech.grid
    drawn = Drawn()
    w = row.w
    l = row.l
    licon = tech.rule("licon_width")
    half_licon = licon / 2
    gate_space = tech.rule("licon_gate_space")
    end_enclosure = tech.rule("diff_enclose_licon_end")
    pitch = column_pitch(tech, l)
    diff_end = max(end_enclosure, tech.rule("diff_extension") - licon - gate_space)
    island_gap = snap_up(2 * (half_licon + diff_end) + tech.rule("diff_space_hv"), grid)

    # PLACEMENT
    xs = []
    finger_left = []
    finger_columns = []
    island_spans = []
    cursor = x
    for gates, columns in row.islands:
        first = len(xs)
        for index in range(len(columns)):
            xs.append(cursor + index * pitch)
        for index in range(len(gates)):
            finger_left.append(xs[first + index] + half_licon + gate_space)
            finger_columns.append((first + index, first + index + 1))
        island_spans.append((first, len(xs) - 1))
        cursor = xs[-1] + island_gap
    gates = row.gates
    nets = row.columns

    # DIFFUSION AND IMPLANTS
    # One implant over all islands, because the gaps between islands are narrower than implant spacing.
    layers = recipe["layers"]
    for first, last in island_spans:
        _place(cell, tech, drawn, "diff", Box(xs[first] - half_licon - diff_end, y, xs[last] + half_licon + diff_end, y + w))
    whole = drawn.extent("diff")
    for implant in SELECT_IMPLANTS.intersection(layers):
        _place(cell, tech, drawn, implant, whole.grown(IMPLANT_ENCLOSURE))
    for marker in TIP_IMPLANTS.intersection(layers):
        _place(cell, tech, drawn, marker, whole.grown(HV_MARKER_ENCLOSURE))

    # SOURCE AND DRAIN CONTACTS
    metal_width = max(tech.rule("mcon_width") + 2 * tech.rule("met1_enclose_mcon"),
                      tech.rule("via_width") + 2 * tech.rule("met1_enclose_via"))
    metal_width = snap_up(metal_width, 2 * grid)
    reach = tech.rule("li_enclose_licon_end")
    # Contacts follow the current: a column that feeds one finger, where other columns of its net
    # feed two, gets every other contact, so each finger sees the same source drop. A column that
    # feeds only a dummy gets one, because Magic's extraction merges it with the neighbouring column.
    column_li = []
    columns = []
    loads = _column_loads(row, finger_columns, len(xs))
    for column_x, net, load in zip(xs, nets, loads):
        zone = Box(column_x - half_licon, y + end_enclosure, column_x + half_licon, y + w - end_enclosure)
        licon_space = tech.rule("licon_space")
        licon_zone = zone
        if load == 1 and max(other for other, name in zip(loads, nets) if name == net) == 2:
            licon_space = 2 * licon_space + licon
        elif load == 0:
            middle = snap_up((zone.y0 + zone.y1) / 2 - half_licon, grid)
            licon_zone = Box(zone.x0, middle, zone.x1, middle + licon)
        licons = drawn.add("licon", cut_array(cell, tech, "licon", licon_zone, licon, licon_space))
        mcons = drawn.add("mcon", cut_array(cell, tech, "mcon", zone, tech.rule("mcon_width"), tech.rule("mcon_space")))
        column_li.append(Box(column_x - half_licon, min(licons.y0, mcons.y0) - reach,
                             column_x + half_licon, max(licons.y1, mcons.y1) + reach))
        end = tech.rule("met1_enclose_mcon_end")
        metal = _place(cell, tech, drawn, "met1",
                       Box(column_x - metal_width / 2, mcons.y0 - end, column_x + metal_width / 2, mcons.y1 + end))
        columns.append((column_x, net, metal))

    # GATE STRAPS, above or below the diffusion
    # The strap clears the end caps of the other side's fingers by the poly spacing.
    strap_offset = max(tech.rule("poly_licon_diff_space"), tech.rule("poly_licon_pdiff_space"),
                       tech.rule("poly_endcap") + tech.rule("poly_space") + tech.rule("poly_enclose_licon"))
    strap_offset = snap_up(strap_offset, grid)
    poly_enclosure = tech.rule("poly_enclose_licon")
    poly_end = tech.rule("poly_enclose_licon_end")
    npc_margin = max(0.1, tech.rule("npc_width") / 2 - half_licon)  # Magic grows NPC 0.1 um around poly contacts
    mcon = tech.rule("mcon_width")
    pad_margin = tech.rule("met1_enclose_mcon_end")
    axis = y + w / 2
    reach_out = {"top": y + w, "bottom": y + w}  # farthest point on each side, as seen from the top
    finger_ends = [{"top": y + w + tech.rule("poly_endcap"), "bottom": y - tech.rule("poly_endcap")}
                   for _ in gates]
    licon_low = y + w + strap_offset
    strap_spans = {"top": [], "bottom": []}

    for gate in sorted(set(gates) - {DUMMY}):
        side = row.gate_sides[gate]
        flip = side == "bottom"
        fingers = [index for index, name in enumerate(gates) if name == gate]
        candidates = [index for index, net in enumerate(nets) if row.column_sides[net] != side]
        if not candidates:
            raise ValueError(f"gate {gate} has no column free of buses on its side for its pad")
        middle = (finger_left[fingers[0]] + finger_left[fingers[-1]] + l) / 2
        pad_column = min(candidates, key=lambda index: (abs(xs[index] - middle), index))
        strap = Box(min(finger_left[fingers[0]], xs[pad_column] - half_licon - poly_end), licon_low - poly_enclosure,
                    max(finger_left[fingers[-1]] + l, xs[pad_column] + half_licon + poly_end),
                    licon_low + licon + poly_enclosure)
        _place(cell, tech, drawn, "poly", _mirror(strap, axis, flip))
        strap_spans[side].append((strap.x0, strap.x1))
        for index in fingers:
            finger_ends[index][side] = strap.y1 if not flip else 2 * axis - strap.y1
        licon_row = Box(strap.x0 + poly_end, licon_low, strap.x1 - poly_end, licon_low + licon)
        licons = drawn.add("licon", cut_array(cell, tech, "licon", _mirror(licon_row, axis, flip), licon,
                                              tech.rule("licon_space")))
        _place(cell, tech, drawn, "npc", licons.grown(npc_margin))
        gate_mcon = _place(cell, tech, drawn, "mcon", _mirror(
            Box(xs[pad_column] - mcon / 2, licon_low, xs[pad_column] + mcon / 2, licon_low + mcon), axis, flip))
        _place(cell, tech, drawn, "li", licons.grown(reach, 0).union(gate_mcon))
        pad = gate_mcon.grown(pad_margin)
        while pad.width * pad.height < tech.rule("met1_area"):
            pad = pad.grown(grid)
        _place(cell, tech, drawn, "met1", pad)
        drawn.ports[gate] = ("met1", pad)
        reach_out[side] = max(reach_out[side], pad.y1 if not flip else 2 * axis - pad.y0)

    # DUMMY TIES, away from the end column's bus unless a gate strap passes there
    clearance = tech.rule("poly_space") + l
    for index, gate in enumerate(gates):
        if gate != DUMMY:
            continue
        left, right = finger_columns[index]
        outer = left if any(left == first for first, _ in island_spans) else right
        centre = finger_left[index] + l / 2
        away = "bottom" if row.column_sides[nets[outer]] == "top" else "top"
        free = [side for side in (away, "top" if away == "bottom" else "bottom")
                if all(x1 + clearance <= centre or x0 - clearance >= centre for x0, x1 in strap_spans[side])]
        if not free:
            raise ValueError(f"dummy finger {index} is covered by gate straps on both sides")
        side = free[0]
        flip = side == "bottom"
        # An odd L puts the finger's centre half a grid step off, so the contact sits on the step left of it.
        contact_x = snap_down(centre - half_licon, grid)
        contact = Box(contact_x, licon_low, contact_x + licon, licon_low + licon)
        _place(cell, tech, drawn, "poly", _mirror(
            Box(finger_left[index], y + w, finger_left[index] + l, contact.y1 + poly_enclosure), axis, flip))
        finger_ends[index][side] = y + w if not flip else y
        _place(cell, tech, drawn, "licon", _mirror(contact, axis, flip))
        _place(cell, tech, drawn, "npc", _mirror(contact.grown(npc_margin), axis, flip))
        tie = Box(min(xs[outer] - half_licon, contact.x0) - reach, contact.y0,
                  max(xs[outer] + half_licon, contact.x1) + reach, contact.y1)
        _place(cell, tech, drawn, "li", _mirror(tie, axis, flip))
        column = column_li[outer]
        reach_in = Box(column.x0, snap_down(axis, grid), column.x1, contact.y1)
        column_li[outer] = column.union(_mirror(reach_in, axis, flip))

    # FINGERS
    for index, ends in enumerate(finger_ends):
        _place(cell, tech, drawn, "poly", Box(finger_left[index], ends["bottom"], finger_left[index] + l, ends["top"]))
    for box in column_li:
        _place(cell, tech, drawn, "li", box)

    margin = tech.rule("met1_space")
    top = snap_up(reach_out["top"] + margin, grid)
    bottom = -snap_up(-(2 * axis - reach_out["bottom"] - margin), grid)
    return DrawnRow(drawn, columns, top, bottom)


def bus_height(tech):
    return snap_up(tech.rule("via_width") + 2 * tech.rule("met2_enclose_via"), tech.grid)


def bus_pitch(tech):
    return bus_height(tech) + tech.rule("met2_space")


def draw_bus(cell, tech, drawn, columns, net, y0):
    """A met2 bar from y0 up, joined by a via to every column of `net`, whose met1 is stretched to it."""
    grid = tech.grid
    via = tech.rule("via_width")
    height = bus_height(tech)
    via_y = y0 + snap_down((height - via) / 2, grid)
    reach = tech.rule("met1_enclose_via_end")
    xs = []
    for index, (column_x, column_net, metal) in enumerate(columns):
        if column_net != net:
            continue
        xs.append(column_x)
        _place(cell, tech, drawn, "via", Box(column_x - via / 2, via_y, column_x + via / 2, via_y + via))
        stretched = metal.union(Box(metal.x0, via_y - reach, metal.x1, via_y + via + reach))
        _place(cell, tech, drawn, "met1", stretched)
    if not xs:
        raise ValueError(f"no column of {net}")
    end = tech.rule("met2_enclose_via_end")
    bus = Box(min(xs) - via / 2 - end, y0, max(xs) + via / 2 + end, y0 + height)
    while bus.width * bus.height < tech.rule("met2_area"):
        bus = Box(bus.x0 - grid, bus.y0, bus.x1 + grid, bus.y1)
    _place(cell, tech, drawn, "met2", bus)
    drawn.ports[net] = ("met2", bus)
    return bus


def mos_row(size):
    """A plain multi-finger MOS: columns alternate source and drain, one gate strap on top."""
    if size.fingers < 1:
        raise ValueError("a MOS needs at least one finger")
    columns = tuple("S" if index % 2 == 0 else "D" for index in range(size.fingers + 1))
    return Row(size.device, size.w, size.l, ((("G",) * size.fingers, columns),),
               {"G": "top"}, {"S": "bottom", "D": "top"})


def draw_mos(cell, tech, size, x=0.0, y=0.0):
    """Sources join in a bus below the diffusion, drains above the gate strap."""
    placed = draw_row(cell, tech, mos_row(size), x, y)
    draw_bus(cell, tech, placed.drawn, placed.columns, "D", placed.top)
    draw_bus(cell, tech, placed.drawn, placed.columns, "S", placed.bottom - bus_height(tech))
    return placed.drawn


def mos_netlist(tech, size, drain, gate, source, body, prefix="M"):
    nets = {"D": drain, "G": gate, "S": source}
    lines = row_netlist(tech, mos_row(size), body, prefix)
    return [" ".join(nets.get(field, field) for field in line.split()) for line in lines]


def row_netlist(tech, row, body, prefix):
    """One instance for each finger, dummies with every terminal on their end column's net."""
    model = tech.recipe(row.device)["model"]
    lines = []
    count = 0
    for gates, columns in row.islands:
        for index, gate in enumerate(gates):
            left, right = columns[index], columns[index + 1]
            count += 1
            if gate == DUMMY:
                gate = left
            lines.append(f"X{prefix}{count} {left} {gate} {right} {body} {model} W={row.w:g} L={row.l:g}")
    return lines

from dataclasses import dataclass

from keibridge.devices.mos import Drawn, column_pitch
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
    if row.l < tech.rule("contact_width") + 2 * tech.rule("poly_enclose_contact_end") and DUMMY in row.gates:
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


def _gap(first, second):
    dx = max(first.x0 - second.x1, second.x0 - first.x1, 0.0)
    dy = max(first.y0 - second.y1, second.y0 - first.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _metal1_tie(cell, tech, drawn, columns, outer, contact_box, index):
    """Join a dummy's poly contact to its end column in the first metal, for a kit without a local interconnect.

    The bar takes the contact's end enclosure above and below, so it stays narrower than a wide
    line, and it stops at the contact's far edge, to keep clear of the next column.
    """
    metal1 = tech.key("metal1")
    column_x, net, column = columns[outer]
    side = tech.rule("metal1_enclose_cut")
    end = tech.rule("metal1_enclose_cut_end")
    bar = Box(min(column.x0, contact_box.x0 - side), contact_box.y0 - end,
              max(column.x1, contact_box.x1 + side), contact_box.y1 + end)
    if bar.height < tech.rule("metal1_width"):
        bar = bar.grown(0, snap_up((tech.rule("metal1_width") - bar.height) / 2, tech.grid))
    reach = column.union(Box(column.x0, bar.y0, column.x1, bar.y1))

    # Metal1 of the row's other nets
    # The wide-line spacing is kept from every shape, wide or not, so no width needs measuring here.
    space = max(tech.rule("metal1_space"), tech.rule("metal1_wide_space"))
    others = [box for _, other_net, box in columns if other_net != net]
    others += [box for layer, box in drawn.ports.values() if layer == metal1]
    for other in others:
        if _gap(bar, other) < space - 1e-9 or _gap(reach, other) < space - 1e-9:
            raise ValueError(f"the tie of dummy finger {index} comes within {space} um of other Metal1")

    _place(cell, tech, drawn, metal1, bar)
    _place(cell, tech, drawn, metal1, reach)
    columns[outer] = (column_x, net, reach)
    return bar


def _place(cell, tech, drawn, layer, box):
    rect(cell, tech, layer, box)
    return drawn.add(layer, box)


def _mirror(box, y_axis, flip):
    if not flip:
        return box
    return Box(box.x0, 2 * y_axis - box.y1, box.x1, 2 * y_axis - box.y0)


def draw_row(cell, tech, row, x=0.0, y=0.0):
    """Draw the fingers, contacts, gate straps, gate pads and dummy ties of a row.

    Buses are left to the caller (see `draw_bus`); each column's first metal covers its
    contacts only.
    """
    recipe = _check(tech, row)
    grid = tech.grid
    drawn = Drawn()
    w = row.w
    l = row.l
    diff, poly, contact, metal1 = (tech.key(role) for role in ("diff", "poly", "contact", "metal1"))
    local, metal1_cut, contact_implant = (tech.key(role) for role in ("local", "metal1_cut", "poly_contact_implant"))
    contact_size = tech.rule("contact_width")
    half_contact = contact_size / 2
    gate_space = tech.rule("contact_gate_space")
    end_enclosure = tech.rule("diff_enclose_contact_end")
    pitch = column_pitch(tech, l)
    diff_end = max(end_enclosure, tech.rule("diff_extension") - contact_size - gate_space)
    island_gap = snap_up(2 * (half_contact + diff_end) + tech.rule("diff_space"), grid)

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
            finger_left.append(xs[first + index] + half_contact + gate_space)
            finger_columns.append((first + index, first + index + 1))
        island_spans.append((first, len(xs) - 1))
        cursor = xs[-1] + island_gap
    gates = row.gates
    nets = row.columns

    # DIFFUSION AND IMPLANTS
    # One implant over all islands, because the gaps between islands are narrower than implant spacing.
    for first, last in island_spans:
        _place(cell, tech, drawn, diff, Box(xs[first] - half_contact - diff_end, y, xs[last] + half_contact + diff_end, y + w))
    whole = drawn.extent(diff)
    for mark, enclosure in recipe["marks"]:
        _place(cell, tech, drawn, mark, whole.grown(tech.rule(enclosure)))

    # SOURCE AND DRAIN CONTACTS
    metal_width = max(tech.rule("metal1_cut_width") + 2 * tech.rule("metal1_enclose_cut"),
                      tech.rule("via1_width") + 2 * tech.rule("metal1_enclose_via1"), tech.rule("metal1_width"))
    metal_width = snap_up(metal_width, 2 * grid)
    reach = tech.rule("local_enclose_contact_end") if local else 0.0
    # Contacts follow the current: a column that feeds one finger, where other columns of its net
    # feed two, gets every other contact, so each finger sees the same source drop. A column that
    # feeds only a dummy gets one, because Magic's extraction merges it with the neighbouring column.
    column_local = []
    columns = []
    loads = _column_loads(row, finger_columns, len(xs))
    for column_x, net, load in zip(xs, nets, loads):
        zone = Box(column_x - half_contact, y + end_enclosure, column_x + half_contact, y + w - end_enclosure)
        contact_space = tech.rule("contact_space")
        contact_zone = zone
        if load == 1 and max(other for other, name in zip(loads, nets) if name == net) == 2:
            contact_space = 2 * contact_space + contact_size
        elif load == 0:
            middle = snap_up((zone.y0 + zone.y1) / 2 - half_contact, grid)
            contact_zone = Box(zone.x0, middle, zone.x1, middle + contact_size)
        contacts = drawn.add(contact, cut_array(cell, tech, contact, contact_zone, contact_size, contact_space))
        landing = contacts
        if local:
            landing = drawn.add(metal1_cut, cut_array(cell, tech, metal1_cut, zone, tech.rule("metal1_cut_width"),
                                                      tech.rule("metal1_cut_space")))
            column_local.append(Box(column_x - half_contact, min(contacts.y0, landing.y0) - reach,
                                    column_x + half_contact, max(contacts.y1, landing.y1) + reach))
        end = tech.rule("metal1_enclose_cut_end")
        metal = _place(cell, tech, drawn, metal1,
                       Box(column_x - metal_width / 2, landing.y0 - end, column_x + metal_width / 2, landing.y1 + end))
        columns.append((column_x, net, metal))

    # GATE STRAPS, above or below the diffusion
    # The strap clears the end caps of the other side's fingers by the poly spacing.
    strap_offset = max(tech.rule("poly_contact_diff_space"), tech.rule("poly_contact_pdiff_space"),
                       tech.rule("poly_endcap") + tech.rule("poly_space") + tech.rule("poly_enclose_contact"))
    strap_offset = snap_up(strap_offset, grid)
    poly_enclosure = tech.rule("poly_enclose_contact")
    poly_end = tech.rule("poly_enclose_contact_end")
    if contact_implant:
        # Magic grows NPC 0.1 um around poly contacts.
        contact_implant_margin = max(0.1, tech.rule("poly_contact_implant_width") / 2 - half_contact)
    cut = tech.rule("metal1_cut_width")
    pad_margin = tech.rule("metal1_enclose_cut_end")
    axis = y + w / 2
    reach_out = {"top": y + w, "bottom": y + w}  # farthest point on each side, as seen from the top
    finger_ends = [{"top": y + w + tech.rule("poly_endcap"), "bottom": y - tech.rule("poly_endcap")}
                   for _ in gates]
    contact_low = y + w + strap_offset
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
        strap = Box(min(finger_left[fingers[0]], xs[pad_column] - half_contact - poly_end), contact_low - poly_enclosure,
                    max(finger_left[fingers[-1]] + l, xs[pad_column] + half_contact + poly_end),
                    contact_low + contact_size + poly_enclosure)
        _place(cell, tech, drawn, poly, _mirror(strap, axis, flip))
        strap_spans[side].append((strap.x0, strap.x1))
        for index in fingers:
            finger_ends[index][side] = strap.y1 if not flip else 2 * axis - strap.y1
        if local:
            contact_row = Box(strap.x0 + poly_end, contact_low, strap.x1 - poly_end, contact_low + contact_size)
        else:
            # First metal along the strap would cross the columns that run to their buses on this
            # side, so without a local interconnect the strap is contacted under its pad only.
            contact_row = Box(xs[pad_column] - half_contact, contact_low, xs[pad_column] + half_contact,
                              contact_low + contact_size)
        contacts = drawn.add(contact, cut_array(cell, tech, contact, _mirror(contact_row, axis, flip), contact_size,
                                                tech.rule("contact_space")))
        if contact_implant:
            _place(cell, tech, drawn, contact_implant, contacts.grown(contact_implant_margin))
        landing = contacts
        if local:
            landing = _place(cell, tech, drawn, metal1_cut, _mirror(
                Box(xs[pad_column] - cut / 2, contact_low, xs[pad_column] + cut / 2, contact_low + cut), axis, flip))
            _place(cell, tech, drawn, local, contacts.grown(reach, 0).union(landing))
        pad = landing.grown(pad_margin)
        while pad.width * pad.height < tech.rule("metal1_area"):
            pad = pad.grown(grid)
        _place(cell, tech, drawn, metal1, pad)
        drawn.ports[gate] = (metal1, pad)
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
                if all(x1 + clearance <= centre + 1e-9 or x0 - clearance >= centre - 1e-9
                       for x0, x1 in strap_spans[side])]
        if not free:
            raise ValueError(f"dummy finger {index} is covered by gate straps on both sides")
        side = free[0]
        flip = side == "bottom"
        # An odd L puts the finger's centre half a grid step off, so the contact sits on the step left of it.
        contact_x = snap_down(centre - half_contact, grid)
        tie_contact = Box(contact_x, contact_low, contact_x + contact_size, contact_low + contact_size)
        _place(cell, tech, drawn, poly, _mirror(
            Box(finger_left[index], y + w, finger_left[index] + l, tie_contact.y1 + poly_enclosure), axis, flip))
        finger_ends[index][side] = y + w if not flip else y
        _place(cell, tech, drawn, contact, _mirror(tie_contact, axis, flip))
        if contact_implant:
            _place(cell, tech, drawn, contact_implant, _mirror(tie_contact.grown(contact_implant_margin), axis, flip))
        if local:
            tie = Box(min(xs[outer] - half_contact, tie_contact.x0) - reach, tie_contact.y0,
                      max(xs[outer] + half_contact, tie_contact.x1) + reach, tie_contact.y1)
            _place(cell, tech, drawn, local, _mirror(tie, axis, flip))
            column = column_local[outer]
            reach_in = Box(column.x0, snap_down(axis, grid), column.x1, tie_contact.y1)
            column_local[outer] = column.union(_mirror(reach_in, axis, flip))
        else:
            tie = _metal1_tie(cell, tech, drawn, columns, outer, _mirror(tie_contact, axis, flip), index)
            reach_out[side] = max(reach_out[side], tie.y1 if not flip else 2 * axis - tie.y0)

    # FINGERS
    for index, ends in enumerate(finger_ends):
        _place(cell, tech, drawn, poly, Box(finger_left[index], ends["bottom"], finger_left[index] + l, ends["top"]))
    for box in column_local:
        _place(cell, tech, drawn, local, box)

    margin = tech.rule("metal1_space")
    top = snap_up(reach_out["top"] + margin, grid)
    bottom = -snap_up(-(2 * axis - reach_out["bottom"] - margin), grid)
    return DrawnRow(drawn, columns, top, bottom)


def bus_height(tech):
    return snap_up(max(tech.rule("via1_width") + 2 * tech.rule("metal2_enclose_via1"), tech.rule("metal2_width")),
                   tech.grid)


def bus_pitch(tech):
    return bus_height(tech) + tech.rule("metal2_space")


def draw_bus(cell, tech, drawn, columns, net, y0):
    """A second-metal bar from y0 up, joined by a via to every column of `net`, whose first metal is stretched to it."""
    grid = tech.grid
    via1, metal1, metal2 = (tech.key(role) for role in ("via1", "metal1", "metal2"))
    via = tech.rule("via1_width")
    height = bus_height(tech)
    via_y = y0 + snap_down((height - via) / 2, grid)
    reach = tech.rule("metal1_enclose_via1_end")
    xs = []
    for index, (column_x, column_net, metal) in enumerate(columns):
        if column_net != net:
            continue
        xs.append(column_x)
        _place(cell, tech, drawn, via1, Box(column_x - via / 2, via_y, column_x + via / 2, via_y + via))
        stretched = metal.union(Box(metal.x0, via_y - reach, metal.x1, via_y + via + reach))
        _place(cell, tech, drawn, metal1, stretched)
    if not xs:
        raise ValueError(f"no column of {net}")
    end = tech.rule("metal2_enclose_via1_end")
    bus = Box(min(xs) - via / 2 - end, y0, max(xs) + via / 2 + end, y0 + height)
    while bus.width * bus.height < tech.rule("metal2_area"):
        bus = Box(bus.x0 - grid, bus.y0, bus.x1 + grid, bus.y1)
    _place(cell, tech, drawn, metal2, bus)
    drawn.ports[net] = (metal2, bus)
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
    recipe = tech.recipe(row.device)
    model, unit = recipe["model"], recipe["size_suffix"]
    lines = []
    count = 0
    for gates, columns in row.islands:
        for index, gate in enumerate(gates):
            left, right = columns[index], columns[index + 1]
            count += 1
            if gate == DUMMY:
                gate = left
            lines.append(f"X{prefix}{count} {left} {gate} {right} {body} {model} W={row.w:g}{unit} L={row.l:g}{unit}")
    return lines

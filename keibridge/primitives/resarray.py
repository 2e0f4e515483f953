import re
from dataclasses import dataclass

import gdstk

from keibridge.devices.mos import Drawn
from keibridge.devices.resistor import (ResistorSize, check_size, draw_markers, draw_unit, instance_parameters,
                                       pad_grows, recipe, tap_space, unit_space)
from keibridge.devices.row import bus_height
from keibridge.devices.shapes import Box, cut_array, label, rect, snap_down, snap_up
from keibridge.primitives.guardring import declaration, draw_ring, frame, inner_box, subckt, write_cell

ORDERS = ("interdigitated", "common_centroid", "mirrored")
DUMMY = None
NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")


@dataclass(frozen=True)
class ResArray:
    name: str
    w: float
    l: float
    resistors: tuple  # (name, unit count) pairs
    order: str = "interdigitated"
    dummies: int = 1  # at each end
    ring_width: float = 0.5
    tap: str = "ptap"
    ratios: tuple = ()  # (numerator, denominator) pairs that the bench prints


def _count(value, what, least):
    if not isinstance(value, int) or isinstance(value, bool):
        raise TypeError(f"{what} must be a whole number, not {value!r}")
    if value < least:
        raise ValueError(f"{what} = {value} is below {least}")


def check_spec(tech, spec):
    if spec.tap != "ptap":
        raise ValueError(f"{spec.name}: a resistor array sits on the substrate and takes a ptap ring, not {spec.tap!r}")
    if spec.order not in ORDERS:
        raise ValueError(f"{spec.name}: order {spec.order!r} is not one of {', '.join(ORDERS)}")
    _count(spec.dummies, f"{spec.name}: dummies", 0)
    if not spec.resistors:
        raise ValueError(f"{spec.name}: no resistors")
    seen = set()
    for entry in spec.resistors:
        if len(entry) != 2:
            raise ValueError(f"{spec.name}: {entry!r} is not a (name, unit count) pair")
        name, count = entry
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise ValueError(f"{spec.name}: resistor name {name!r} must be letters and digits and start with a letter")
        if name.upper() in seen:
            raise ValueError(f"{spec.name}: resistor {name} is listed twice")
        seen.add(name.upper())
        _count(count, f"{spec.name}: units of {name}", 1)
    for pair in spec.ratios:
        unknown = [name for name in pair if name.upper() not in seen]
        if len(pair) != 2 or unknown:
            raise ValueError(f"{spec.name}: ratio {pair!r} must name two of the array's resistors")
    centred = spec.resistors
    if spec.order == "mirrored":
        if len(spec.resistors) < 2:
            raise ValueError(f"{spec.name}: a mirrored row needs a first and a last resistor to interleave")
        (first, first_count), *centred, (last, last_count) = spec.resistors
        if first_count != last_count:
            raise ValueError(f"{spec.name}: a mirrored row needs equal unit counts in its first and last resistors, "
                             f"here {first} {first_count} and {last} {last_count}")
    odd = [name for name, count in centred if count % 2]
    if spec.order in ("common_centroid", "mirrored") and len(odd) > 1:
        raise ValueError(f"{spec.name}: a common-centroid row takes at most one resistor with an odd unit count, "
                         f"here {', '.join(odd)}")
    try:
        return check_size(tech, ResistorSize(spec.w, spec.l))
    except ValueError as error:
        raise ValueError(f"{spec.name}: {error}") from None


# ORDER

def spread(counts):
    """Each unit takes its place in an even spacing of its own resistor's units over the whole row; the row
    lists those places in order, ties in the order the resistors are given."""
    total = sum(count for _, count in counts)
    places = []
    for rank, (name, count) in enumerate(counts):
        places += [((index + 0.5) * total / count, rank, name) for index in range(count)]
    return [name for *_, name in sorted(places)]


def centroid(counts):
    """Mirrored halves of an even spread, with the one odd unit between them."""
    half = spread([(name, count // 2) for name, count in counts if count >= 2])
    centre = [name for name, count in counts if count % 2]
    return half + centre + half[::-1]


def mirrored(counts):
    """The first and last resistors alternate on either side of the others, which sit at the centre in
    common-centroid order. The right side is the left side mirrored with the first and last resistors
    exchanged, so each of the two is the other's mirror image (the two feedback resistors about the gain
    resistor of an instrumentation amplifier)."""
    (first, count), *centred, (last, _) = counts
    left = [first if index % 2 == 0 else last for index in range(count)]
    right = [last if name == first else first for name in reversed(left)]
    return left + centroid(centred) + right


def unit_order(spec):
    """Resistor of each place along the row, DUMMY at both ends.

    Links of one resistor come out equal only where its units recur at a fixed step, which
    interdigitated resistors of equal counts do. Unequal counts, the mirrored halves of a
    common-centroid row and the centre of a mirrored row give some links a longer span.
    """
    counts = list(spec.resistors)
    if spec.order == "interdigitated":
        middle = spread(counts)
    elif spec.order == "common_centroid":
        middle = centroid(counts)
    else:
        middle = mirrored(counts)
    return [DUMMY] * spec.dummies + middle + [DUMMY] * spec.dummies


def chains(order):
    """Places of each resistor's units from left to right, the order they are joined in."""
    found = {}
    for index, name in enumerate(order):
        if name is not DUMMY:
            found.setdefault(name, []).append(index)
    return found


def links(places):
    """Pairs of places joined at the top or bottom heads; the first unit runs upward."""
    joined = []
    for index in range(len(places) - 1):
        joined.append(("top" if index % 2 == 0 else "bottom", places[index], places[index + 1]))
    return joined


def free_ends(places):
    """Side of the head that carries NAME_1 and of the one that carries NAME_2."""
    return "bottom", "top" if len(places) % 2 else "bottom"


def ports(spec):
    return tuple(port for name, _ in spec.resistors for port in (f"{name}_1", f"{name}_2")) + ("B",)


# NETLIST

def resarray_netlist(tech, spec):
    """One kit resistor for each unit, in series in the order the layout joins them, and the dummies where
    the kit's LVS keeps a device whose terminals are all on one net."""
    model = check_spec(tech, spec)
    order = unit_order(spec)
    found = chains(order)
    sizes = instance_parameters(tech, ResistorSize(spec.w, spec.l))
    lines = []
    for name, _ in spec.resistors:
        places = found[name]
        nodes = [f"{name}_1"] + [f"{name}_n{index}" for index in range(1, len(places))] + [f"{name}_2"]
        for index in range(len(places)):
            lines.append(f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} B {model} {sizes}")
    if recipe(tech).get("shorted_dummies", True):
        for number in range(1, order.count(DUMMY) + 1):
            lines.append(f"XDUMMY{number} B B B {model} {sizes}")
    return subckt(spec.name, ports(spec), lines)


# LAYOUT

# SKY130's KLayout deck asks 0.28 um beside met2 wider than 3 um in both directions. A port stub or
# track stays no wider than the kit's wide-metal width, so neighbours keep the ordinary met2 spacing.
STUB_WIDTH = 3.0


def wide_metal2(tech):
    try:
        return tech.rule("metal2_wide_width")
    except KeyError:
        return STUB_WIDTH


def _via_inset(tech):
    """Extra first metal that a via at the edge of a track needs where the first metal's enclosure is larger."""
    return max(0.0, tech.rule("metal1_enclose_via1") - tech.rule("metal2_enclose_via1"))


def track_span(tech, count):
    """Head length that `count` link tracks take."""
    return count * bus_height(tech) + (count - 1) * tech.rule("metal2_space") + 2 * _via_inset(tech)


def _bands(tech, head, count, side):
    """met2 tracks over a head's met1, one for each resistor, counted from the body outward.

    The tracks share the head's height, because their resistance is in series with the units.
    """
    grid = tech.grid
    least = bus_height(tech)
    space = tech.rule("metal2_space")
    inset = _via_inset(tech)
    if inset:
        head = head.grown(0.0, -inset)
    if count * least + (count - 1) * space > head.height + 1e-9:
        most = int((head.height + space) // (least + space) + 1e-9)
        raise ValueError(f"{count} resistors need {count} link tracks over each head, which holds {most}")
    height = min(snap_down((head.height - (count - 1) * space) / count, grid), wide_metal2(tech))
    offset = snap_down((head.height - count * height - (count - 1) * space) / 2, grid)
    bands = []
    for index in range(count):
        step = offset + index * (height + space)
        if side == "top":
            bands.append(Box(head.x0, head.y0 + step, head.x1, head.y0 + step + height))
        else:
            bands.append(Box(head.x0, head.y1 - step - height, head.x1, head.y1 - step))
    return bands


def _vias(cell, tech, drawn, zone):
    via1 = tech.key("via1")
    return drawn.add(via1, cut_array(cell, tech, via1, zone, tech.rule("via1_width"), tech.rule("via1_space")))


def _metal2(cell, tech, drawn, box):
    metal2 = tech.key("metal2")
    return drawn.add(metal2, rect(cell, tech, metal2, box))


def landing_length(tech):
    """met1 beyond a head that holds a port's vias clear of the tracks over the head."""
    return (tech.rule("metal2_space") + tech.rule("metal2_enclose_via1") + tech.rule("via1_width")
            + tech.rule("metal1_enclose_via1"))


def _landing(cell, tech, drawn, head, side):
    """Vias on the met1 beyond a head and the start of a met2 stub that leaves the row outward."""
    grid = tech.grid
    reach = tech.rule("metal1_enclose_via1_end")
    enclosure = tech.rule("metal2_enclose_via1")
    via = tech.rule("via1_width")
    width = min(head.width, wide_metal2(tech))
    x0 = head.x0 + snap_down((head.width - width) / 2, grid)
    start = tech.rule("metal2_space")
    if side == "bottom":
        stub = Box(x0, head.y0 - landing_length(tech), x0 + width, head.y0 - start)
        zone = Box(x0 + reach, stub.y1 - enclosure - via, x0 + width - reach, stub.y1 - enclosure)
    else:
        stub = Box(x0, head.y1 + start, x0 + width, head.y1 + landing_length(tech))
        zone = Box(x0 + reach, stub.y0 + enclosure, x0 + width - reach, stub.y0 + enclosure + via)
    _vias(cell, tech, drawn, zone)
    return _metal2(cell, tech, drawn, stub)


@dataclass
class DrawnArray:
    drawn: Drawn
    order: list
    units: list  # DrawnUnit of each place
    links: dict  # resistor: [(side, left place, right place, met2 box)]
    ends: dict  # port: met2 stub, to be run on outward


def draw_array(cell, tech, spec):
    """Units, head links and the start of each port's stub, without the ring."""
    check_spec(tech, spec)
    order = unit_order(spec)
    size = ResistorSize(spec.w, spec.l)
    pitch = spec.w + unit_space(tech)
    names = [name for name, _ in spec.resistors]
    pad = track_span(tech, len(names)) if pad_grows(tech) else 0.0
    drawn = Drawn()

    # UNITS
    units = []
    for index in range(len(order)):
        unit = draw_unit(cell, tech, size, index * pitch, pad=pad)
        drawn.merge(unit.drawn)
        units.append(unit)
    draw_markers(cell, tech, drawn, drawn.extent(tech.key("poly")))

    # Every head gets the met1 that a port lands on, so the units stay alike.
    length = landing_length(tech)
    metal1 = tech.key("metal1")
    for unit in units:
        bottom, top = unit.heads["bottom"], unit.heads["top"]
        drawn.add(metal1, rect(cell, tech, metal1, Box(bottom.x0, bottom.y0 - length, bottom.x1, bottom.y0)))
        drawn.add(metal1, rect(cell, tech, metal1, Box(top.x0, top.y1, top.x1, top.y1 + length)))

    # LINKS
    # Each resistor has a track of its own over every head, so links of different resistors cross
    # in met2 over met1 and never meet.
    bands = {side: _bands(tech, units[0].heads[side], len(names), side) for side in ("bottom", "top")}
    reach = tech.rule("metal1_enclose_via1_end")
    enclosure = tech.rule("metal2_enclose_via1")
    end_reach = tech.rule("metal2_enclose_via1_end")
    joined = {}
    ends = {}
    for track, name in enumerate(names):
        places = chains(order)[name]
        joined[name] = []
        for side, left, right in links(places):
            band = bands[side][track]
            vias = []
            for place in (left, right):
                head = units[place].heads[side]
                zone = Box(head.x0 + reach, band.y0 + enclosure, head.x1 - reach, band.y1 - enclosure)
                vias.append(_vias(cell, tech, drawn, zone))
            box = Box(vias[0].x0 - end_reach, band.y0, vias[1].x1 + end_reach, band.y1)
            joined[name].append((side, left, right, _metal2(cell, tech, drawn, box)))
        first, last = free_ends(places)
        ends[f"{name}_1"] = _landing(cell, tech, drawn, units[places[0]].heads[first], first)
        ends[f"{name}_2"] = _landing(cell, tech, drawn, units[places[-1]].heads[last], last)
    _check_track_gaps(tech, joined)
    return DrawnArray(drawn, order, units, joined, ends)


def _check_track_gaps(tech, joined):
    """Links on one track keep the met2 spacing; a unit too narrow for it is refused rather than drawn."""
    space = tech.rule("metal2_space")
    pieces = [box for entries in joined.values() for *_, box in entries]
    for index, first in enumerate(pieces):
        for second in pieces[index + 1:]:
            if first.y0 != second.y0:
                continue
            gap = max(second.x0 - first.x1, first.x0 - second.x1)
            if gap < space - 1e-9:
                raise ValueError(f"link tracks come {gap:.3f} um apart, below the met2 spacing of {space} um")


def build_resarray(tech, spec):
    cell = gdstk.Cell(spec.name)
    array = draw_array(cell, tech, spec)
    drawn = array.drawn
    poly = drawn.extent(tech.key("poly"))

    # RING
    grid = tech.grid
    clear = poly.grown(tap_space(tech))
    clear = Box(-snap_up(-clear.x0, grid), -snap_up(-clear.y0, grid), snap_up(clear.x1, grid), snap_up(clear.y1, grid))
    inner = inner_box(tech, drawn, spec.tap).union(clear)
    ring = draw_ring(cell, tech, spec.tap, inner, spec.ring_width)
    tap = tech.recipe(spec.tap)
    outer = inner.grown(spec.ring_width)
    marker, rule = tap["marker"]
    for layer, width in recipe(tech).get("keep_off", []):
        if layer == marker:
            _open_marker(cell, tech, marker, inner, outer, tech.rule(rule), tech.rule(width))

    # The resistor implant fills the ring's hole, because a gap to the ring's own implant would be narrower
    # than the implant spacing.
    implant, rule = tap["implant"]
    rect(cell, tech, implant, inner.grown(-tech.rule(rule)))

    # DUMMY TIES
    # Dummies at each end join the ring in met1 at both heads.
    metal1 = tech.key("metal1")
    if spec.dummies:
        for side in ("bottom", "top"):
            head = array.units[spec.dummies - 1].heads[side]
            rect(cell, tech, metal1, Box(outer.x0, head.y0, head.x1, head.y1))
            head = array.units[-spec.dummies].heads[side]
            rect(cell, tech, metal1, Box(head.x0, head.y0, outer.x1, head.y1))

    # PORTS
    # Each port's stub runs out over the ring, where a wire from above lands on it clear of the units.
    for port, box in array.ends.items():
        if box.y1 < poly.y0:
            box = Box(box.x0, outer.y0, box.x1, box.y1)
            y = outer.y0 + spec.ring_width / 2
        else:
            box = Box(box.x0, box.y0, box.x1, outer.y1)
            y = outer.y1 - spec.ring_width / 2
        rect(cell, tech, tech.key("metal2"), box)
        label(cell, tech, tech.key("metal2"), port, (box.x0 + box.x1) / 2, y)
    metal, box = ring.ports["B"]
    label(cell, tech, metal, "B", *box.center)

    return cell, {"cell": spec.name, "rings": [declaration(tech, "body", spec.tap, poly, inner)]}


def _open_marker(cell, tech, layer, inner, outer, reach, least):
    """Replace the ring's marker box by a frame over the ring, for a marker that the kit's LVS does not
    allow over a resistor body. A narrow ring gets a frame widened inward to the marker's least width."""
    number, datatype = tech.layer(layer)
    box = outer.grown(reach)
    drawn = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (number, datatype)]
    found = [polygon for polygon in drawn
             if all(abs(a - b) < 1e-6 for a, b in zip([*polygon.bounding_box()[0], *polygon.bounding_box()[1]],
                                                        box.as_list()))]
    if len(found) != 1 or len(drawn) != 1:
        raise ValueError(f"expected the ring's one {layer} marker, found {len(drawn)} shapes of it")
    cell.remove(*found)
    inset = max(reach, snap_up(least - (outer.x1 - inner.x1) - reach, tech.grid))
    hole = inner.grown(-inset)
    for piece in frame(hole, box.x1 - hole.x1):
        rect(cell, tech, layer, piece)


def write_resarray(tech, spec, gds_path, spice_path):
    cell, rings = build_resarray(tech, spec)
    write_cell(cell, tech, rings, resarray_netlist(tech, spec), gds_path, spice_path)

import re
from dataclasses import dataclass

import gdstk

from keibridge.devices.mos import Drawn
from keibridge.devices.resistor import ResistorSize, check_size, draw_markers, draw_unit
from keibridge.devices.row import bus_height
from keibridge.devices.shapes import Box, cut_array, label, rect, snap_down, snap_up
from keibridge.primitives.guardring import declaration, draw_ring, inner_box, subckt, write_cell

ORDERS = ("interdigitated", "common_centroid")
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
    odd = [name for name, count in spec.resistors if count % 2]
    if spec.order == "common_centroid" and len(odd) > 1:
        raise ValueError(f"{spec.name}: a common-centroid row takes at most one resistor with an odd unit count, "
                         f"here {', '.join(odd)}")
    return check_size(tech, ResistorSize(spec.w, spec.l))


# ORDER

def spread(counts):
    """Each unit takes its place in an even spacing of its own resistor's units over the whole row; the row
    lists those places in order, ties in the order the resistors are given."""
    total = sum(count for _, count in counts)
    places = []
    for rank, (name, count) in enumerate(counts):
        places += [((index + 0.5) * total / count, rank, name) for index in range(count)]
    return [name for *_, name in sorted(places)]


def unit_order(spec):
    """Resistor of each place along the row, DUMMY at both ends.

    Links of one resistor come out equal only where its units recur at a fixed step, which
    interdigitated resistors of equal counts do. Unequal counts, and the mirrored halves of a
    common-centroid row, give some links a longer span.
    """
    counts = list(spec.resistors)
    if spec.order == "interdigitated":
        middle = spread(counts)
    else:
        half = spread([(name, count // 2) for name, count in counts if count >= 2])
        centre = [name for name, count in counts if count % 2]
        middle = half + centre + half[::-1]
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

def _length(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def resarray_netlist(tech, spec):
    """One kit resistor for each unit, in series in the order the layout joins them."""
    model = check_spec(tech, spec)
    order = unit_order(spec)
    found = chains(order)
    length = _length(spec.l)
    lines = []
    for name, _ in spec.resistors:
        places = found[name]
        nodes = [f"{name}_1"] + [f"{name}_n{index}" for index in range(1, len(places))] + [f"{name}_2"]
        for index in range(len(places)):
            lines.append(f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} B {model} l={length}")
    for number in range(1, order.count(DUMMY) + 1):
        lines.append(f"XDUMMY{number} B B B {model} l={length}")
    return subckt(spec.name, ports(spec), lines)


# LAYOUT

# KLayout's deck asks 0.28 um beside met2 wider than 3 um in both directions; a port stub stays at
# most 3 um wide, so stubs of neighbouring units keep the ordinary met2 spacing.
STUB_WIDTH = 3.0


def _bands(tech, head, count, side):
    """met2 tracks over a head's met1, one for each resistor, counted from the body outward.

    The tracks share the head's height, because their resistance is in series with the units.
    """
    grid = tech.grid
    least = bus_height(tech)
    space = tech.rule("met2_space")
    if count * least + (count - 1) * space > head.height + 1e-9:
        most = int((head.height + space) // (least + space) + 1e-9)
        raise ValueError(f"{count} resistors need {count} link tracks over each head, which holds {most}")
    height = snap_down((head.height - (count - 1) * space) / count, grid)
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
    return drawn.add("via", cut_array(cell, tech, "via", zone, tech.rule("via_width"), tech.rule("via_space")))


def _metal2(cell, tech, drawn, box):
    return drawn.add("met2", rect(cell, tech, "met2", box))


def landing_length(tech):
    """met1 beyond a head that holds a port's vias clear of the tracks over the head."""
    return (tech.rule("met2_space") + tech.rule("met2_enclose_via") + tech.rule("via_width")
            + tech.rule("met1_enclose_via"))


def _landing(cell, tech, drawn, head, side):
    """Vias on the met1 beyond a head and the start of a met2 stub that leaves the row outward."""
    grid = tech.grid
    reach = tech.rule("met1_enclose_via_end")
    enclosure = tech.rule("met2_enclose_via")
    via = tech.rule("via_width")
    width = min(head.width, STUB_WIDTH)
    x0 = head.x0 + snap_down((head.width - width) / 2, grid)
    start = tech.rule("met2_space")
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
    pitch = spec.w + tech.rule("res_space")
    drawn = Drawn()

    # UNITS
    units = []
    for index in range(len(order)):
        unit = draw_unit(cell, tech, size, index * pitch)
        drawn.merge(unit.drawn)
        units.append(unit)
    draw_markers(cell, tech, drawn, drawn.extent("poly"))

    # Every head gets the met1 that a port lands on, so the units stay alike.
    length = landing_length(tech)
    for unit in units:
        bottom, top = unit.heads["bottom"], unit.heads["top"]
        drawn.add("met1", rect(cell, tech, "met1", Box(bottom.x0, bottom.y0 - length, bottom.x1, bottom.y0)))
        drawn.add("met1", rect(cell, tech, "met1", Box(top.x0, top.y1, top.x1, top.y1 + length)))

    # LINKS
    # Each resistor has a track of its own over every head, so links of different resistors cross
    # in met2 over met1 and never meet.
    names = [name for name, _ in spec.resistors]
    bands = {side: _bands(tech, units[0].heads[side], len(names), side) for side in ("bottom", "top")}
    reach = tech.rule("met1_enclose_via_end")
    enclosure = tech.rule("met2_enclose_via")
    end_reach = tech.rule("met2_enclose_via_end")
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
    space = tech.rule("met2_space")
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
    poly = drawn.extent("poly")

    # RING
    grid = tech.grid
    clear = poly.grown(tech.rule("res_diff_space"))
    clear = Box(-snap_up(-clear.x0, grid), -snap_up(-clear.y0, grid), snap_up(clear.x1, grid), snap_up(clear.y1, grid))
    inner = inner_box(tech, drawn, spec.tap).union(clear)
    ring = draw_ring(cell, tech, spec.tap, inner, spec.ring_width)

    # The resistor implant fills the ring's hole, because a gap to the ring's own implant would be narrower
    # than the implant spacing.
    rect(cell, tech, "psdm", inner.grown(-tech.rule("psdm_enclose_tap")))

    # DUMMY TIES
    # Dummies at each end join the ring in met1 at both heads.
    outer = inner.grown(spec.ring_width)
    if spec.dummies:
        for side in ("bottom", "top"):
            head = array.units[spec.dummies - 1].heads[side]
            rect(cell, tech, "met1", Box(outer.x0, head.y0, head.x1, head.y1))
            head = array.units[-spec.dummies].heads[side]
            rect(cell, tech, "met1", Box(head.x0, head.y0, outer.x1, head.y1))

    # PORTS
    # Each port's stub runs out over the ring, where a wire from above lands on it clear of the units.
    for port, box in array.ends.items():
        if box.y1 < poly.y0:
            box = Box(box.x0, outer.y0, box.x1, box.y1)
            y = outer.y0 + spec.ring_width / 2
        else:
            box = Box(box.x0, box.y0, box.x1, outer.y1)
            y = outer.y1 - spec.ring_width / 2
        rect(cell, tech, "met2", box)
        label(cell, tech, "met2", port, (box.x0 + box.x1) / 2, y)
    metal, box = ring.ports["B"]
    label(cell, tech, metal, "B", *box.center)

    return cell, {"cell": spec.name, "rings": [declaration(tech, "body", spec.tap, poly, inner)]}


def write_resarray(tech, spec, gds_path, spice_path):
    cell, rings = build_resarray(tech, spec)
    write_cell(cell, tech, rings, resarray_netlist(tech, spec), gds_path, spice_path)

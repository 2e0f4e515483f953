import math
from dataclasses import dataclass

from keibridge.devices.mos import Drawn
from keibridge.devices.shapes import Box, cut_array, cut_positions, rect, require_on_grid, snap_up

RECIPES = ("res_xhigh_po", "rppd")

# The SKY130 table gives res_xhigh_po its widths and rules only; this is how the unit is drawn from them.
# Magic writes the head contact as slots along the body, one row in the head's length.
DRAWING = {
    "res_xhigh_po": {
        "body": "poly_rs",
        "head_length": "res_head_length",
        "overlap": "poly_rs_head_overlap",
        "contact_near": "res_contact_border",
        "contact_far": "res_contact_border",
        "contact_border": "res_contact_border",
        "contact_width": "res_contact_width",
        "contact_length": "res_contact_length",
        "contact_space": "res_contact_space",
        "marks": [["npc", "npc_enclose_res"], ["psdm", "psdm_enclose_res"]],
        "least_mark": ["urpm", "urpm_enclose_res", "urpm_width"],
        "space": "res_space",
        "tap_space": "res_diff_space",
    },
}


@dataclass(frozen=True)
class ResistorSize:
    w: float
    l: float  # of the body marker, which is the l that Magic extracts and the model takes


def recipe(tech):
    """The kit's precision poly resistor: its table recipe and how the unit is drawn."""
    found = []
    for name in RECIPES:
        try:
            found.append((name, tech.recipe(name)))
        except KeyError:
            continue
    if len(found) != 1:
        raise KeyError(f"kit {tech.kit} has {len(found)} of the resistor recipes {', '.join(RECIPES)}, expected one")
    name, entry = found[0]
    return {"name": name, **DRAWING.get(name, {}), **entry}


def _number(name, what, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise TypeError(f"{name} {what} must be a number, not {type(value).__name__}")


def model_name(tech, width):
    """The kit's subcircuit for `width`, or a refusal naming the widths there are."""
    entry = recipe(tech)
    name = entry["name"]
    _number(name, "width", width)
    if "widths" not in entry:
        if not math.isfinite(width):
            raise ValueError(f"{name} W = {width} um is not a size")
        if width < entry["min_width"] - 1e-9:
            raise ValueError(f"{name} W = {width} um is below the kit's minimum of {entry['min_width']} um")
        require_on_grid(f"{name} W", width, tech.grid)
        return entry["model"]
    for allowed, model in zip(entry["widths"], entry["models"]):
        if math.isfinite(width) and abs(width - allowed) < 1e-9:
            return model
    listed = ", ".join(f"{allowed:g}" for allowed in entry["widths"])
    raise ValueError(f"{name} W = {width} um is not one of the kit's widths ({listed} um)")


def check_size(tech, size):
    model = model_name(tech, size.w)
    entry = recipe(tech)
    least = entry["min_length"]
    _number(entry["name"], "L", size.l)
    require_on_grid(f"{entry['name']} L", size.l, tech.grid)
    if size.l < least - 1e-9:
        raise ValueError(f"{entry['name']} unit length L = {size.l} um is below the kit's minimum of {least} um")
    return model


def _size(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def instance_parameters(tech, size):
    """Sizes on a kit resistor's instance line: l alone where the subcircuit fixes w."""
    entry = recipe(tech)
    if "widths" in entry:
        return f"l={_size(size.l)}"
    suffix = entry["size_suffix"]
    return f"w={_size(size.w)}{suffix} l={_size(size.l)}{suffix}"


def _rule(tech, entry, field):
    key = entry.get(field, "")
    return tech.rule(key) if key else 0.0


def head_extension(tech):
    """Poly beyond the body marker at each end."""
    entry = recipe(tech)
    return tech.rule(entry["head_length"]) - _rule(tech, entry, "overlap")


def unit_space(tech):
    return tech.rule(recipe(tech)["space"])


def tap_space(tech):
    """Least distance from the resistor poly to the diffusion of a ring."""
    return tech.rule(recipe(tech)["tap_space"])


@dataclass
class DrawnUnit:
    drawn: Drawn
    body: Box  # body marker
    heads: dict  # first-metal pad over each head, "bottom" and "top"


def draw_unit(cell, tech, size, x=0.0, y=0.0, pad=0.0):
    """One body in y with a contact head at each end; (x, y) is the lower left corner of the body marker.

    Each head carries its contacts and a first-metal pad, so a unit is joined to others in the first metal
    or above. Where the kit's recipe sizes the pad around the contacts, the pad is lengthened outward to at
    least `pad`; a pad that covers the whole head keeps the head's length.
    """
    check_size(tech, size)
    entry = recipe(tech)
    drawn = Drawn()
    w, l = size.w, size.l
    overlap = _rule(tech, entry, "overlap")
    extension = head_extension(tech)

    # BODY AND HEADS
    body = drawn.add(entry["body"], rect(cell, tech, entry["body"], Box(x, y, x + w, y + l)))
    poly = tech.key("poly")
    drawn.add(poly, rect(cell, tech, poly, Box(x, y - extension, x + w, y + l + extension)))

    # HEAD CONTACTS
    border = tech.rule(entry["contact_border"])
    near = tech.rule(entry["contact_near"])
    far = tech.rule(entry["contact_far"])
    slot_width = tech.rule(entry["contact_width"])
    slot_length = tech.rule(entry["contact_length"])
    heads = {
        "bottom": Box(x, y - extension, x + w, y + overlap),
        "top": Box(x, y + l - overlap, x + w, y + l + extension),
    }
    if abs(heads["bottom"].height - near - far - slot_length) > 1e-9:
        raise ValueError("the kit's head length does not hold exactly one row of head contacts")
    centres = cut_positions(x + border, x + w - border, slot_width, tech.rule(entry["contact_space"]), tech.grid)
    contact, local, metal1_cut, metal1 = (tech.key(role) for role in ("contact", "local", "metal1_cut", "metal1"))
    pads = {}
    for side, head in heads.items():
        if side == "bottom":
            y0, y1 = head.y0 + far, head.y1 - near
        else:
            y0, y1 = head.y0 + near, head.y1 - far
        for centre in centres:
            drawn.add(contact, rect(cell, tech, contact, Box(centre - slot_width / 2, y0, centre + slot_width / 2, y1)))
        if local:
            drawn.add(local, rect(cell, tech, local, head))
            margin = tech.rule("metal1_enclose_cut_end")
            drawn.add(metal1_cut, cut_array(cell, tech, metal1_cut, head.grown(-margin), tech.rule("metal1_cut_width"),
                                            tech.rule("metal1_cut_space")))
        pads[side] = _pad(tech, entry, head, side, Box(x + border, y0, x + w - border, y1), pad)
        drawn.add(metal1, rect(cell, tech, metal1, pads[side]))
    return DrawnUnit(drawn, body, pads)


def _pad(tech, entry, head, side, window, least):
    """First metal over a head: the whole head, or the contact window grown by the pad border."""
    if not entry.get("pad_border"):
        return head
    pad = window.grown(tech.rule(entry["pad_border"]))
    short = snap_up(max(0.0, least - pad.height), tech.grid)
    if side == "bottom":
        return Box(pad.x0, pad.y0 - short, pad.x1, pad.y1)
    return Box(pad.x0, pad.y0, pad.x1, pad.y1 + short)


def pad_grows(tech):
    return bool(recipe(tech).get("pad_border"))


def draw_markers(cell, tech, drawn, poly):
    """Implants and markers around `poly`, the extent of one or more bodies and their heads, and the
    block layer over the bodies where the kit has one.

    A marker with a least width is widened to it where a single narrow unit would leave it short.
    """
    entry = recipe(tech)
    grid = tech.grid
    for layer, rule in entry.get("marks", []):
        drawn.add(layer, rect(cell, tech, layer, poly.grown(tech.rule(rule))))
    if "least_mark" in entry:
        layer, rule, width = entry["least_mark"]
        marker = poly.grown(tech.rule(rule))
        least = tech.rule(width)
        grow_x = snap_up(max(0.0, least - marker.width) / 2, grid)
        grow_y = snap_up(max(0.0, least - marker.height) / 2, grid)
        drawn.add(layer, rect(cell, tech, layer, marker.grown(grow_x, grow_y)))
    if "block" in entry:
        layer, rule = entry["block"]
        bodies = drawn.extent(entry["body"])
        drawn.add(layer, rect(cell, tech, layer, bodies.grown(tech.rule(rule), 0.0)))


def draw_resistor(cell, tech, size, x=0.0, y=0.0):
    """One unit with its own implant and markers."""
    unit = draw_unit(cell, tech, size, x, y)
    draw_markers(cell, tech, unit.drawn, unit.drawn.extent(tech.key("poly")))
    return unit

import math
from dataclasses import dataclass

from keibridge.devices.mos import Drawn
from keibridge.devices.shapes import Box, cut_array, cut_positions, rect, require_on_grid, snap_up

RECIPE = "res_xhigh_po"


@dataclass(frozen=True)
class ResistorSize:
    w: float
    l: float  # of the body marker, which is the l that Magic extracts and the model takes


def model_name(tech, width):
    """The kit's fixed-width subcircuit for `width`, or a refusal naming the widths there are."""
    recipe = tech.recipe(RECIPE)
    if not isinstance(width, (int, float)) or isinstance(width, bool):
        raise TypeError(f"{RECIPE} width must be a number, not {type(width).__name__}")
    for allowed, model in zip(recipe["widths"], recipe["models"]):
        if math.isfinite(width) and abs(width - allowed) < 1e-9:
            return model
    listed = ", ".join(f"{allowed:g}" for allowed in recipe["widths"])
    raise ValueError(f"{RECIPE} W = {width} um is not one of the kit's widths ({listed} um)")


def check_size(tech, size):
    model = model_name(tech, size.w)
    least = tech.recipe(RECIPE)["min_length"]
    require_on_grid(f"{RECIPE} L", size.l, tech.grid)
    if size.l < least - 1e-9:
        raise ValueError(f"{RECIPE} L = {size.l} um is below the kit's minimum of {least} um")
    return model


def head_extension(tech):
    """Poly beyond the body marker at each end."""
    return tech.rule("res_head_length") - tech.rule("poly_rs_head_overlap")


@dataclass
class DrawnUnit:
    drawn: Drawn
    body: Box  # body marker
    heads: dict  # li over each head, "bottom" and "top"


def draw_unit(cell, tech, size, x=0.0, y=0.0):
    """One body in y with a contact head at each end; (x, y) is the lower left corner of the body marker.

    Each head carries its slots, li, mcons and a met1 pad over the li, so a unit
    is joined to others in met1 or above.
    """
    check_size(tech, size)
    drawn = Drawn()
    w, l = size.w, size.l
    overlap = tech.rule("poly_rs_head_overlap")
    extension = head_extension(tech)

    # BODY AND HEADS
    body = drawn.add("poly_rs", rect(cell, tech, "poly_rs", Box(x, y, x + w, y + l)))
    drawn.add("poly", rect(cell, tech, "poly", Box(x, y - extension, x + w, y + l + extension)))

    # HEAD CONTACTS
    # Magic writes the head contact as slots along the body, one row in the head's length.
    border = tech.rule("res_contact_border")
    slot_width = tech.rule("res_contact_width")
    slot_length = tech.rule("res_contact_length")
    heads = {
        "bottom": Box(x, y - extension, x + w, y + overlap),
        "top": Box(x, y + l - overlap, x + w, y + l + extension),
    }
    if abs(heads["bottom"].height - 2 * border - slot_length) > 1e-9:
        raise ValueError("the kit's head length does not hold exactly one row of head slots")
    centres = cut_positions(x + border, x + w - border, slot_width, tech.rule("res_contact_space"), tech.grid)
    mcon = tech.rule("mcon_width")
    margin = tech.rule("met1_enclose_mcon_end")
    for side, head in heads.items():
        for centre in centres:
            slot = Box(centre - slot_width / 2, head.y0 + border, centre + slot_width / 2, head.y1 - border)
            drawn.add("licon", rect(cell, tech, "licon", slot))
        drawn.add("li", rect(cell, tech, "li", head))
        drawn.add("mcon", cut_array(cell, tech, "mcon", head.grown(-margin), mcon, tech.rule("mcon_space")))
        drawn.add("met1", rect(cell, tech, "met1", head))
    return DrawnUnit(drawn, body, heads)


def draw_markers(cell, tech, drawn, poly):
    """Resistor implant, NPC and URPM around `poly`, the extent of one or more bodies and their heads.

    URPM is widened to the kit's minimum width where a single narrow unit would leave it short.
    """
    grid = tech.grid
    for layer, rule in (("npc", "npc_enclose_res"), ("psdm", "psdm_enclose_res")):
        drawn.add(layer, rect(cell, tech, layer, poly.grown(tech.rule(rule))))
    marker = poly.grown(tech.rule("urpm_enclose_res"))
    least = tech.rule("urpm_width")
    grow_x = snap_up(max(0.0, least - marker.width) / 2, grid)
    grow_y = snap_up(max(0.0, least - marker.height) / 2, grid)
    drawn.add("urpm", rect(cell, tech, "urpm", marker.grown(grow_x, grow_y)))


def draw_resistor(cell, tech, size, x=0.0, y=0.0):
    """One unit with its own implant and markers."""
    unit = draw_unit(cell, tech, size, x, y)
    draw_markers(cell, tech, unit.drawn, unit.drawn.extent("poly"))
    return unit

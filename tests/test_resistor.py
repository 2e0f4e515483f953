import math
import re

import gdstk
import pytest

from keibridge.devices.resistor import ResistorSize, draw_resistor, head_extension, model_name
from keibridge.devices.shapes import check_cell
from keibridge.tech import load

TECH = load("sky130")
RECIPE = TECH.recipe("res_xhigh_po")
WIDTHS = RECIPE["widths"]
STEP_NM = round(TECH.grid * 1000)
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}  # at each head


def unit_cell(w, l):
    cell = gdstk.Cell("unit")
    draw_resistor(cell, TECH, ResistorSize(w, l))
    return cell


def boxes(cell, layer):
    number, datatype = TECH.layer(layer)
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4
        found.append(tuple(round(value, 4) for value in (x0, y0, x1, y1)))
    return sorted(found)


def inside(inner, outer, margin=0.0):
    return (inner[0] - outer[0] >= margin - 1e-6 and inner[1] - outer[1] >= margin - 1e-6
            and outer[2] - inner[2] >= margin - 1e-6 and outer[3] - inner[3] >= margin - 1e-6)


def grown(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


# DRAWN UNIT

@pytest.mark.parametrize("l", [20.0, 20.005, 0.51])
@pytest.mark.parametrize("w", WIDTHS)
def test_unit_is_written_on_the_grid(tmp_path, w, l):
    cell = unit_cell(w, l)
    check_cell(cell, TECH.grid)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(tmp_path / "unit.gds")
    (read,) = gdstk.read_gds(tmp_path / "unit.gds", unit=1e-9).top_level()
    for polygon in read.get_polygons():
        assert all(round(value) % STEP_NM == 0 for point in polygon.points for value in point)


@pytest.mark.parametrize("w", WIDTHS)
def test_body_and_heads(w):
    l = 20.005
    cell = unit_cell(w, l)
    (body,) = boxes(cell, "poly_rs")
    (poly,) = boxes(cell, "poly")
    assert body == (0, 0, w, l)
    extension = round(TECH.rule("res_head_length") - TECH.rule("poly_rs_head_overlap"), 4)
    assert head_extension(TECH) == pytest.approx(extension)
    assert poly == (0, -extension, w, round(l + extension, 4))


@pytest.mark.parametrize("w", WIDTHS)
def test_head_slots(w):
    l = 20.005
    cell = unit_cell(w, l)
    slots = boxes(cell, "licon")
    (poly,) = boxes(cell, "poly")
    assert len(slots) == 2 * SLOTS[w]
    width, length = TECH.rule("res_contact_width"), TECH.rule("res_contact_length")
    for slot in slots:
        assert (round(slot[2] - slot[0], 4), round(slot[3] - slot[1], 4)) == (width, length)
        assert inside(slot, poly, TECH.rule("res_contact_border"))
        assert slot[3] <= 0 or slot[1] >= l  # in a head, clear of the body
    bottom = [slot for slot in slots if slot[3] <= 0]
    for first, second in zip(bottom, bottom[1:]):
        assert second[0] - first[2] >= TECH.rule("res_contact_space") - 1e-6


@pytest.mark.parametrize("w", WIDTHS)
def test_head_li_and_metal(w):
    cell = unit_cell(w, 20.005)
    li = boxes(cell, "li")
    met1 = boxes(cell, "met1")
    assert len(li) == len(met1) == 2
    for head in li:
        assert head[2] - head[0] >= TECH.rule("res_head_li_width") - 1e-6
    for slot in boxes(cell, "licon"):
        assert any(inside(slot, head, TECH.rule("li_enclose_licon_end")) for head in li)
    mcons = boxes(cell, "mcon")
    assert mcons
    for mcon in mcons:
        assert any(inside(mcon, head) for head in li)
        assert any(inside(mcon, pad, TECH.rule("met1_enclose_mcon_end")) for pad in met1)


@pytest.mark.parametrize("l", [20.0, 0.51])
@pytest.mark.parametrize("w", WIDTHS)
def test_markers_enclose_the_resistor(w, l):
    cell = unit_cell(w, l)
    (poly,) = boxes(cell, "poly")
    (npc,) = boxes(cell, "npc")
    (psdm,) = boxes(cell, "psdm")
    (urpm,) = boxes(cell, "urpm")
    assert npc == pytest.approx(grown(poly, TECH.rule("npc_enclose_res")))
    assert psdm == pytest.approx(grown(poly, TECH.rule("psdm_enclose_res")))
    assert inside(poly, urpm, TECH.rule("urpm_enclose_res"))
    assert min(urpm[2] - urpm[0], urpm[3] - urpm[1]) >= TECH.rule("urpm_width") - 1e-6


def test_narrow_unit_widens_urpm_evenly():
    cell = unit_cell(0.35, 20.0)
    (poly,) = boxes(cell, "poly")
    (urpm,) = boxes(cell, "urpm")
    assert round(urpm[2] - urpm[0], 4) == TECH.rule("urpm_width")
    assert poly[0] - urpm[0] == pytest.approx(urpm[2] - poly[2])


# MODELS

def test_model_for_each_width():
    assert [model_name(TECH, w) for w in WIDTHS] == RECIPE["models"]
    assert model_name(TECH, 0.69) == "sky130_fd_pr__res_xhigh_po_0p69"


# REFUSED SIZES

ALLOWED = r"\(0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um\)"


@pytest.mark.parametrize("w", [0.5, 0.345, 0.355, 5.735, 0.0, -0.69, math.nan, math.inf])
def test_width_not_in_the_kit_is_refused(w):
    with pytest.raises(ValueError, match=rf"res_xhigh_po W = {re.escape(str(w))} um is not one of the kit's widths {ALLOWED}"):
        unit_cell(w, 20.0)


@pytest.mark.parametrize("w", ["0.69", None, True])
def test_width_that_is_no_number_is_refused(w):
    with pytest.raises(TypeError, match="res_xhigh_po width must be a number"):
        unit_cell(w, 20.0)


@pytest.mark.parametrize("l, message", [
    (20.0025, r"res_xhigh_po L = 20\.0025 um is off the kit's grid; it must be a multiple of 0\.005 um"),
    (0.5101, r"res_xhigh_po L = 0\.5101 um is off the kit's grid"),
    (math.nan, r"res_xhigh_po L = nan um is off the kit's grid"),
    (math.inf, r"res_xhigh_po L = inf um is off the kit's grid"),
    (0.505, r"res_xhigh_po unit length L = 0\.505 um is below the kit's minimum of 0\.51 um"),
    (0.5, r"res_xhigh_po unit length L = 0\.5 um is below the kit's minimum of 0\.51 um"),
    (-20.0, r"res_xhigh_po unit length L = -20\.0 um is below the kit's minimum"),
])
def test_length_is_refused(l, message):
    with pytest.raises(ValueError, match=message):
        unit_cell(0.69, l)


def test_length_that_is_no_number_is_refused():
    with pytest.raises(TypeError):
        unit_cell(0.69, "20")


def test_length_at_the_kit_minimum_is_drawn():
    cell = unit_cell(0.35, RECIPE["min_length"])
    assert boxes(cell, "poly_rs") == [(0, 0, 0.35, 0.51)]

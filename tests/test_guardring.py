import math

import gdstk
import klayout.db as db
import pytest

from keibridge.build import SWEEPS, build
from keibridge.checks import closure
from keibridge.devices.mos import MosSize
from keibridge.devices.row import draw_mos
from keibridge.devices.shapes import Box
from keibridge.primitives.guardring import RingCell, build_ring_cell, draw_ring, ring_cell_netlist
from keibridge.tech import load

TECH = load("sky130")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    build("sky130", root)
    return root


def region(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.layer(*TECH.layer(layer))
    return db.Region(top.begin_shapes_rec(index)).merged()


RING_CELLS = [spec for spec in SWEEPS["sky130"] if isinstance(spec, RingCell)]


def test_every_sweep_cell_is_ringed(built):
    for spec in SWEEPS["sky130"]:
        gds = built / "gds" / "sky130" / f"{spec.name}.gds"
        results = closure.check(gds, gds.with_suffix(".rings.json"))
        assert results and all(result.closed for result in results)


def test_every_ring_cell_is_closed_at_its_width(built):
    for spec in RING_CELLS:
        gds = built / "gds" / "sky130" / f"{spec.name}.gds"
        results = closure.check(gds, gds.with_suffix(".rings.json"))
        assert [result.closed for result in results] == [True]
        assert results[0].narrowest == pytest.approx(spec.width, abs=1e-6)


def test_ring_keeps_the_kit_spacing_to_the_device(built):
    for spec in RING_CELLS:
        gds = built / "gds" / "sky130" / f"{spec.name}.gds"
        tap = region(gds, "tap")
        diff = region(gds, "diff")
        rule = "ndiff_ptap_space_hv" if spec.tap == "ptap" else "diff_tap_space_hv"
        limit = round(TECH.rule(rule) * 1000)
        assert tap.separation_check(diff, limit).is_empty()
        assert not tap.separation_check(diff, limit + 200).is_empty()


def test_nwell_encloses_the_ntap_ring(built):
    gds = built / "gds" / "sky130" / "guardring_pfet_b.gds"
    nwell = region(gds, "nwell")
    tap = region(gds, "tap")
    assert nwell.enclosing_check(tap, round(TECH.rule("nwell_enclose_ntap_hv") * 1000)).is_empty()
    assert (tap - nwell).is_empty()


def test_spacing_cell_wells_stand_at_the_hv_rule(built):
    nwell = region(built / "gds" / "sky130" / "nwell_spacing_pfet.gds", "nwell")
    limit = round(TECH.rule("hv_nwell_space") * 1000)
    assert nwell.count() == 2
    assert nwell.space_check(limit).is_empty()
    assert not nwell.space_check(limit + 5).is_empty()


def test_drain_and_source_alternate_in_the_netlist():
    spec = RingCell("ring", MosSize("nfet_g5v0d10v5", w=2.0, l=0.5, fingers=3), "ptap", 0.5)
    lines = ring_cell_netlist(TECH, spec).splitlines()
    assert lines[0] == ".subckt ring D G S B"
    assert lines[1:4] == [
        "XM1 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5",
        "XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5",
        "XM3 S G D B sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5",
    ]
    assert lines[-1] == ".ends"


def test_drawn_fingers_match_the_netlist():
    spec = RingCell("ring", MosSize("pfet_g5v0d10v5", w=1.0, l=0.6, fingers=3), "ntap", 0.5)
    cell, _ = build_ring_cell(TECH, spec)
    poly = TECH.layer("poly")
    diff = TECH.layer("diff")
    gates = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == poly]
    fingers = [polygon for polygon in gates if polygon.bounding_box()[1][0] - polygon.bounding_box()[0][0] == pytest.approx(0.6)]
    assert len(fingers) == 3
    (diffusion,) = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == diff]
    (x0, y0), (x1, y1) = diffusion.bounding_box()
    assert y1 - y0 == pytest.approx(1.0)


@pytest.mark.parametrize("size", [
    MosSize("nfet_g5v0d10v5", w=2.0, l=0.495),
    MosSize("nfet_g5v0d10v5", w=0.415, l=0.5),
    MosSize("pfet_g5v0d10v5", w=2.0, l=0.5, fingers=0),
])
def test_device_below_the_kit_minimum_is_refused(size):
    with pytest.raises(ValueError):
        draw_mos(gdstk.Cell("x"), TECH, size)


def test_device_at_the_kit_minimum_is_drawn():
    drawn = draw_mos(gdstk.Cell("x"), TECH, MosSize("nfet_g5v0d10v5", w=0.42, l=0.5))
    assert drawn.extent("diff").height == pytest.approx(0.42)


def test_ring_narrower_than_its_contacts_is_refused():
    with pytest.raises(ValueError, match="ring width = 0.285 um is below"):
        draw_ring(gdstk.Cell("x"), TECH, "ptap", Box(0, 0, 5, 5), 0.285)
    draw_ring(gdstk.Cell("y"), TECH, "ptap", Box(0, 0, 5, 5), 0.29)


def test_ring_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="ring width = 0.2925 um is off the kit's grid"):
        draw_ring(gdstk.Cell("x"), TECH, "ptap", Box(0, 0, 5, 5), 0.2925)


def test_unknown_tap_is_refused():
    with pytest.raises(ValueError):
        draw_ring(gdstk.Cell("x"), TECH, "nokit", Box(0, 0, 5, 5), 0.5)


def ring_region(cell, layer):
    number, datatype = TECH.layer(layer)
    shapes = db.Region()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        shapes.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return shapes.merged()


@pytest.mark.parametrize("width", [0.29, 0.295, 0.505, 0.555])
def test_ring_contacts_keep_their_size_spacing_and_enclosure_at_any_width(width):
    cell = gdstk.Cell("ring")
    draw_ring(cell, TECH, "ptap", Box(0, 0, 5.005, 4.995), width)
    tap, licon, met1, mcon = (ring_region(cell, layer) for layer in ("tap", "licon", "met1", "mcon"))
    for cuts, space in ((licon, "licon_space"), (mcon, "mcon_space")):
        assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in cuts.each())} == {(170, 170)}
        assert cuts.space_check(round(TECH.rule(space) * 1000)).is_empty()
    assert tap.enclosing_check(licon, round(TECH.rule("diff_enclose_licon_end") * 1000)).is_empty()
    assert met1.enclosing_check(mcon, round(TECH.rule("met1_enclose_mcon") * 1000)).is_empty()
    # An odd width leaves the cuts half a step nearer one edge, so the lesser enclosure is the grid step below half.
    lesser = math.floor((width - TECH.rule("licon_width")) / 2 / TECH.grid + 1e-9) * round(TECH.grid * 1000)
    assert tap.enclosing_check(licon, lesser).is_empty()
    assert not tap.enclosing_check(licon, lesser + 1).is_empty()

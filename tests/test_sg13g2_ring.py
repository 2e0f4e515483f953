import json

import gdstk
import klayout.db as db
import pytest

from keibridge.build import SWEEPS, build
from keibridge.devices.mos import MosSize
from keibridge.devices.row import DUMMY, Row, draw_mos, draw_row
from keibridge.devices.shapes import Box
from keibridge.primitives.diffpair import DiffPair, build_pair
from keibridge.primitives.guardring import RingCell, build_ring_cell, draw_ring, ring_cell_netlist
from keibridge.tech import load

TECH = load("sg13g2")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"


def nm(value):
    return round(value * 1000)


def region(cell, layer):
    number, datatype = TECH.layer(layer)
    shapes = db.Region()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        shapes.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return shapes.merged()


def boxes(cell, layer):
    number, datatype = TECH.layer(layer)
    return [polygon.bounding_box() for polygon in cell.get_polygons(layer=number, datatype=datatype)]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    build("sg13g2", root)
    return root


def ring_specs():
    return [spec for spec in SWEEPS["sg13g2"] if isinstance(spec, RingCell)]


@pytest.fixture(scope="module")
def rings():
    return {spec.name: (spec, build_ring_cell(TECH, spec)[0]) for spec in ring_specs()}


# SWEEP

def test_sweep_names_and_odd_sizes():
    specs = {spec.name: spec for spec in ring_specs()}
    assert list(specs) == ["guardring_nmos_a", "guardring_pmos_b", "guardring_nmos_odd"]
    odd = specs["guardring_nmos_odd"]
    for value in (odd.device.w, odd.device.l, odd.width):
        assert nm(value) % 5 == 0 and (nm(value) // 5) % 2 == 1, value


def test_sweep_writes_layouts_netlists_and_declarations(built):
    for spec in ring_specs():
        gds = built / "gds" / "sg13g2" / f"{spec.name}.gds"
        assert gdstk.read_gds(gds).top_level()[0].name == spec.name
        declared = json.loads(gds.with_suffix(".rings.json").read_text(encoding="utf-8"))
        material = [[1, 0], [14, 0]] if spec.tap == "ptap" else [[1, 0], [31, 0]]
        assert declared["cell"] == spec.name and declared["rings"][0]["layers"] == material
        netlist = (built / "spice" / "sg13g2" / f"{spec.name}.spice").read_text(encoding="utf-8")
        assert netlist.startswith(f".subckt {spec.name} D G S B\n")


def test_netlist_sizes_are_in_micrometres_of_the_kit_model():
    spec = RingCell("ring", MosSize(NMOS, w=1.505, l=0.455, fingers=2), "ptap", 0.5)
    assert ring_cell_netlist(TECH, spec).splitlines()[1:3] == [
        "XM1 S G D B sg13_hv_nmos W=1.505u L=0.455u",
        "XM2 D G S B sg13_hv_nmos W=1.505u L=0.455u",
    ]


# DEVICES

@pytest.mark.parametrize("size", [
    MosSize(NMOS, w=0.3, l=0.45), MosSize(PMOS, w=0.3, l=0.4), MosSize(NMOS, w=1.505, l=0.455, fingers=3),
])
def test_device_at_or_above_the_kit_minimum_is_drawn(size):
    cell = gdstk.Cell("mos")
    drawn = draw_mos(cell, TECH, size)
    assert drawn.extent("activ").height == pytest.approx(size.w)
    fingers = [box for box in boxes(cell, "gatpoly") if box[1][0] - box[0][0] == pytest.approx(size.l)]
    assert len(fingers) == size.fingers


@pytest.mark.parametrize("size", [
    MosSize(NMOS, w=0.295, l=0.45), MosSize(NMOS, w=2.0, l=0.445), MosSize(PMOS, w=2.0, l=0.395),
    MosSize(NMOS, w=2.0025, l=0.45), MosSize(PMOS, w=2.0, l=0.4, fingers=0),
])
def test_device_below_the_minimum_or_off_the_grid_is_refused(size):
    with pytest.raises(ValueError):
        draw_mos(gdstk.Cell("mos"), TECH, size)


def test_contacts_land_on_metal1_directly():
    cell = gdstk.Cell("mos")
    draw_mos(cell, TECH, MosSize(NMOS, w=2.0, l=0.45, fingers=2))
    cont, metal1, activ, gatpoly = (region(cell, layer) for layer in ("cont", "metal1", "activ", "gatpoly"))
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in cont.each())} == {(160, 160)}
    assert (cont - metal1).is_empty()
    assert (cont - activ - gatpoly).is_empty()
    # M1.c1 above and below each contact
    assert (cont.sized(0, nm(TECH.rule("metal1_enclose_cont_end"))) - metal1).is_empty()
    assert cont.space_check(nm(TECH.rule("cont_space"))).is_empty()
    # Cont on GatPoly never stands over Activ (Cnt.j) and keeps Cnt.e from it.
    poly_contacts = cont & gatpoly
    assert (poly_contacts & activ).is_empty()
    assert poly_contacts.separation_check(activ, nm(TECH.rule("cont_gatpoly_activ_space"))).is_empty()
    assert cont.count() > 0 and poly_contacts.count() == 1


def test_pmos_psd_encloses_its_gates_by_psd_i1():
    cell = gdstk.Cell("mos")
    draw_mos(cell, TECH, MosSize(PMOS, w=2.0, l=0.4, fingers=2))
    psd, activ = region(cell, "psd"), region(cell, "activ")
    assert psd.enclosing_check(activ, nm(TECH.rule("psd_enclose_pgate_hv"))).is_empty()
    assert not psd.enclosing_check(activ, nm(TECH.rule("psd_enclose_pgate_hv")) + 5).is_empty()


def test_dummy_fingers_are_tied_in_metal1_without_local_interconnect():
    row = Row(NMOS, 2.0, 0.45, (((DUMMY, "G", DUMMY), ("S", "S", "D", "D")),), {"G": "top"}, {"S": "bottom", "D": "top"})
    cell = gdstk.Cell("row")
    draw_row(cell, TECH, row)
    cont, gatpoly, activ, metal1 = (region(cell, layer) for layer in ("cont", "gatpoly", "activ", "metal1"))
    assert metal1.interacting(cont & gatpoly).interacting(cont & activ).count() == 2
    build_pair(TECH, DiffPair("pair", NMOS, w=2.0, l=0.45, fingers=4, tap="ptap"))


# RINGS

def test_ptap_ring_layers(rings):
    for spec, cell in rings.values():
        if spec.tap != "ptap":
            continue
        activ, psd, tgo = region(cell, "activ"), region(cell, "psd"), region(cell, "thickgateox")
        assert region(cell, "nwell").is_empty()
        tap = activ & psd
        assert tap.count() == 1 and list(tap.each())[0].holes() == 1
        assert psd.enclosing_check(tap, nm(TECH.rule("psd_enclose_pactiv_pwell"))).is_empty()
        assert tgo.enclosing_check(activ, nm(TECH.rule("tgo_enclose_activ"))).is_empty()
        assert not tgo.enclosing_check(activ, nm(TECH.rule("tgo_enclose_activ")) + 5).is_empty()
        assert (activ - tgo).is_empty()


def test_ntap_ring_layers(rings):
    spec, cell = rings["guardring_pmos_b"]
    activ, psd, nwell, tgo = (region(cell, layer) for layer in ("activ", "psd", "nwell", "thickgateox"))
    ring = activ - psd
    device = activ & psd
    assert ring.count() == 1 and device.count() == 1
    assert nwell.enclosing_check(ring, nm(TECH.rule("nwell_enclose_ntap_hv"))).is_empty()
    assert not nwell.enclosing_check(ring, nm(TECH.rule("nwell_enclose_ntap_hv")) + 5).is_empty()
    assert (activ - nwell).is_empty()
    assert (tgo ^ nwell).is_empty()
    assert psd.separation_check(ring, nm(TECH.rule("psd_nactiv_space_nwell"))).is_empty()


@pytest.mark.parametrize("name", ["guardring_nmos_a", "guardring_nmos_odd"])
def test_ptap_ring_keeps_psd_j1_from_the_gates(rings, name):
    spec, cell = rings[name]
    activ, psd = region(cell, "activ"), region(cell, "psd")
    ring, device = activ & psd, activ - psd
    limit = nm(TECH.rule("ptap_ngate_space_hv"))
    assert ring.separation_check(device, limit).is_empty()
    assert not ring.separation_check(device, limit + 5).is_empty()
    gates = device & region(cell, "gatpoly")
    ring_psd = psd.interacting(ring)
    assert ring_psd.separation_check(gates, nm(TECH.rule("psd_ngate_space_hv"))).is_empty()
    assert ring_psd.separation_check(device, nm(TECH.rule("psd_nactiv_space_pwell"))).is_empty()


def test_ntap_ring_keeps_its_spacing_to_the_pmos(rings):
    spec, cell = rings["guardring_pmos_b"]
    activ, psd = region(cell, "activ"), region(cell, "psd")
    ring, device = activ - psd, activ & psd
    assert ring.separation_check(device, nm(TECH.rule("activ_space"))).is_empty()
    # The device's pSD binds: it stands at exactly pSD.d1 from the n-tap.
    limit = nm(TECH.rule("psd_nactiv_space_nwell"))
    assert psd.separation_check(ring, limit).is_empty()
    assert not psd.separation_check(ring, limit + 5).is_empty()


def test_ring_metal1_keeps_the_wide_line_spacing(rings):
    for spec, cell in rings.values():
        metal1 = region(cell, "metal1")
        ring = metal1.interacting(metal1.sized(-nm(spec.width) // 2 + 5))
        assert ring.count() == 1, spec.name
        assert ring.separation_check(metal1 - ring, nm(TECH.rule("metal1_wide_space"))).is_empty(), spec.name


def test_ring_narrower_than_its_contacts_is_refused():
    with pytest.raises(ValueError, match="ring width = 0.295 um is below the 0.300 um"):
        draw_ring(gdstk.Cell("x"), TECH, "ptap", Box(0, 0, 5, 5), 0.295)
    draw_ring(gdstk.Cell("y"), TECH, "ptap", Box(0, 0, 5, 5), 0.3)


def test_ring_width_off_the_grid_is_refused():
    with pytest.raises(ValueError, match="ring width = 0.3025 um is off the kit's grid"):
        draw_ring(gdstk.Cell("x"), TECH, "ntap", Box(0, 0, 5, 5), 0.3025)


@pytest.mark.parametrize("width", [0.3, 0.305, 0.505, 0.555])
def test_ring_contacts_keep_their_size_spacing_and_enclosure_at_any_width(width):
    cell = gdstk.Cell("ring")
    draw_ring(cell, TECH, "ptap", Box(0, 0, 5.005, 4.995), width)
    activ, cont, metal1, psd = (region(cell, layer) for layer in ("activ", "cont", "metal1", "psd"))
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in cont.each())} == {(160, 160)}
    assert cont.space_check(nm(TECH.rule("cont_space"))).is_empty()
    assert activ.enclosing_check(cont, nm(TECH.rule("activ_enclose_cont"))).is_empty()
    assert (cont - metal1).is_empty()
    # Cnt.g2: the ring's pSD overlaps its contacts by 0.09 um.
    assert psd.enclosing_check(cont, nm(TECH.rule("psd_enclose_pcont"))).is_empty()
    assert region(cell, "activ").count() == 1

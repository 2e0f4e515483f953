import gdstk
import klayout.db as db
import pytest

from keibridge.devices.row import DUMMY, Row, draw_row, row_netlist
from keibridge.primitives.diffpair import DiffPair, build_pair, pair_netlist, pair_row
from keibridge.primitives.mirror import CascodeMirror, build_mirror, cascode_row, mirror_netlist, unit_order
from keibridge.tech import load

TECH = load("sky130")


def centroid(row, gate):
    positions = [index for index, name in enumerate(row.gates) if name == gate]
    return sum(positions) / len(positions)


@pytest.mark.parametrize("fingers", [4, 8, 12])
def test_pair_halves_share_one_centroid(fingers):
    row = pair_row(DiffPair("p", "nfet_g5v0d10v5", 2.0, 1.0, fingers, "ptap"))
    assert row.gates.count("GA") == row.gates.count("GB") == fingers
    assert centroid(row, "GA") == centroid(row, "GB")
    assert row.gates[0] == row.gates[-1] == DUMMY


@pytest.mark.parametrize("fingers", [2, 6, 0])
def test_pair_without_whole_abba_units_is_refused(fingers):
    with pytest.raises(ValueError):
        pair_row(DiffPair("p", "nfet_g5v0d10v5", 2.0, 1.0, fingers, "ptap"))


@pytest.mark.parametrize("ratio, order", [(1, "ORRO"), (2, "ORO"), (3, "OOORROOO"), (4, "OOROO")])
def test_mirror_reference_sits_in_the_middle(ratio, order):
    assert unit_order(CascodeMirror("m", "nfet_g5v0d10v5", 2.0, 1.0, 0.5, ratio, "ptap")) == order


def test_mirror_netlist_holds_the_ratio():
    spec = CascodeMirror("m", "nfet_g5v0d10v5", 1.0, 2.0, 1.0, 4, "ptap")
    lines = mirror_netlist(TECH, spec).splitlines()
    mirror = [line for line in lines if line.startswith("XM")]
    cascode = [line for line in lines if line.startswith("XC")]
    output = [line for line in mirror if " XO " in line and " G " in line]
    reference = [line for line in mirror if " XR " in line and " G " in line]
    assert len(output) == 4 * len(reference) == 8
    assert all("L=2" in line for line in mirror) and all("L=1" in line for line in cascode)
    assert len([line for line in cascode if " DO " in line]) == 8
    assert len([line for line in cascode if " DR " in line]) == 2


def test_dummies_are_shorted_in_the_netlist():
    spec = DiffPair("p", "pfet_g5v0d10v5", 2.0, 1.0, 4, "ntap")
    dummies = [line.split() for line in pair_netlist(TECH, spec).splitlines()[1:-1]
               if line.split()[2] not in ("GA", "GB")]
    assert len(dummies) == 2
    assert all(fields[1] == fields[2] == fields[3] == "S" for fields in dummies)


def test_cascode_branches_stand_on_separate_islands():
    row = cascode_row(CascodeMirror("m", "nfet_g5v0d10v5", 2.0, 1.0, 0.5, 2, "ptap"))
    assert len(row.islands) == 3
    for gates, columns in row.islands:
        assert {columns[0], columns[-1]} <= {"XO", "XR"} and columns[0] == columns[-1]


def test_dummy_between_two_nets_is_refused():
    row = Row("nfet_g5v0d10v5", 1.0, 1.0, (((DUMMY, "G"), ("A", "B", "A")),), {"G": "top"}, {"A": "bottom", "B": "top"})
    with pytest.raises(ValueError):
        draw_row(gdstk.Cell("x"), TECH, row)


def test_each_finger_becomes_one_instance():
    spec = DiffPair("p", "nfet_g5v0d10v5", 1.0, 0.5, 8, "ptap")
    row = pair_row(spec)
    assert len(row_netlist(TECH, row, "B", "M")) == len(row.gates) == 18


@pytest.mark.parametrize("build, spec", [
    (build_pair, DiffPair("pair", "nfet_g5v0d10v5", 2.0, 1.0, 4, "ptap")),
    (build_mirror, CascodeMirror("mirror", "pfet_g5v0d10v5", 2.0, 1.0, 0.5, 1, "ntap")),
])
def test_cells_label_exactly_their_ports(build, spec):
    cell, rings = build(TECH, spec)
    labels = sorted(label.text for label in cell.labels)
    assert labels == sorted(["DA", "DB", "GA", "GB", "S", "B"] if build is build_pair else
                            ["DR", "DO", "G", "GC", "S", "B"])
    assert [ring["name"] for ring in rings["rings"]] == ["body"]


def test_gate_without_a_free_column_for_its_pad_is_refused():
    row = Row("nfet_g5v0d10v5", 1.0, 1.0, ((("G", "G"), ("S", "D", "S")),), {"G": "top"}, {"S": "top", "D": "top"})
    with pytest.raises(ValueError):
        draw_row(gdstk.Cell("x"), TECH, row)


def test_dummy_under_straps_on_both_sides_is_refused():
    islands = ((("A", "B"), ("S", "D", "S")), ((DUMMY,), ("S", "S")), (("A", "B"), ("S", "D", "S")))
    row = Row("nfet_g5v0d10v5", 1.0, 1.0, islands, {"A": "top", "B": "bottom"}, {"S": "bottom", "D": "top"})
    with pytest.raises(ValueError, match="covered by gate straps"):
        draw_row(gdstk.Cell("x"), TECH, row)


def test_mirror_rows_keep_their_middle_nodes_apart():
    cell, _ = build_mirror(TECH, CascodeMirror("m", "nfet_g5v0d10v5", 2.0, 1.0, 0.5, 2, "ptap"))
    met2 = TECH.layer("met2")
    bars = sorted({(round(p.bounding_box()[0][1], 3), round(p.bounding_box()[1][1], 3)) for p in cell.polygons
                   if (p.layer, p.datatype) == met2})
    for (low0, high0), (low1, high1) in zip(bars, bars[1:]):
        assert low1 - high0 >= TECH.rule("met2_space") - 1e-9 or low1 == low0


def layer_region(cell, layer):
    number, datatype = TECH.layer(layer)
    shapes = db.Region()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        shapes.insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return shapes.merged()


@pytest.mark.parametrize("build, spec", [
    (build_pair, DiffPair("pair", "nfet_g5v0d10v5", 1.505, 0.505, 4, "ptap")),
    (build_pair, DiffPair("pair", "pfet_g5v0d10v5", 2.0, 1.005, 8, "ntap")),
    (build_mirror, CascodeMirror("mirror", "nfet_g5v0d10v5", 1.505, 1.005, 0.505, 2, "ptap")),
    (build_mirror, CascodeMirror("mirror", "pfet_g5v0d10v5", 2.0, 0.5, 0.755, 3, "ntap")),
])
def test_poly_contacts_stay_inside_their_poly_at_odd_lengths(build, spec):
    cell, _ = build(TECH, spec)
    poly, licon, npc = (layer_region(cell, layer) for layer in ("poly", "licon", "npc"))
    on_poly = licon.interacting(poly)
    dummies = 2 if build is build_pair else 2 + 2 * len(cascode_row(spec).islands)
    assert on_poly.count() >= dummies
    assert {(box.width(), box.height()) for box in (polygon.bbox() for polygon in on_poly.each())} == {(170, 170)}
    assert (on_poly - poly).is_empty()
    assert poly.enclosing_check(on_poly, round(TECH.rule("poly_enclose_licon") * 1000)).is_empty()
    assert (on_poly - npc).is_empty()

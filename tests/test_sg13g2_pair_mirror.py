import gdstk
import klayout.db as db
import pytest

from keibridge.build import SWEEPS
from keibridge.devices.mos import Drawn
from keibridge.devices.row import DUMMY, _metal1_tie, row_netlist
from keibridge.devices.shapes import Box, check_cell
from keibridge.primitives.diffpair import DiffPair, build_pair, pair_netlist, pair_row
from keibridge.primitives.mirror import CascodeMirror, build_mirror, cascode_row, mirror_netlist, mirror_row
from keibridge.tech import load

TECH = load("sg13g2")
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
PAIRS = ("diffpair_nmos_a", "diffpair_pmos_b", "diffpair_nmos_odd")
MIRRORS = ("mirror_nmos_a", "mirror_pmos_b", "mirror_nmos_odd")


def nm(value):
    return round(value * 1000)


def region(cell, layer):
    number, datatype = TECH.layer(layer)
    shapes = db.Region()
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        shapes.insert(db.Polygon([db.Point(nm(x), nm(y)) for x, y in polygon.points]))
    return shapes.merged()


def specs():
    return {spec.name: spec for spec in SWEEPS["sg13g2"]}


def build(spec):
    return (build_pair if isinstance(spec, DiffPair) else build_mirror)(TECH, spec)[0]


def rows(spec):
    return (pair_row(spec),) if isinstance(spec, DiffPair) else (mirror_row(spec), cascode_row(spec))


@pytest.fixture(scope="module")
def cells():
    return {name: build(specs()[name]) for name in PAIRS + MIRRORS}


def device_islands(cell):
    """Device diffusions: every Activ polygon but the ring's, which has a hole."""
    return [polygon for polygon in region(cell, "activ").each() if polygon.holes() == 0]


# SWEEP

def test_sweep_holds_the_pairs_and_mirrors_at_or_above_the_kit_minima():
    found = specs()
    for name in PAIRS + MIRRORS:
        spec = found[name]
        recipe = TECH.recipe(spec.device)
        lengths = (spec.l,) if isinstance(spec, DiffPair) else (spec.l, spec.cascode_l)
        assert spec.w >= recipe["min_width"] and min(lengths) >= recipe["min_length"], name
    odd = [found["diffpair_nmos_odd"].w, found["diffpair_nmos_odd"].l, found["diffpair_nmos_odd"].ring_width,
           found["mirror_nmos_odd"].w, found["mirror_nmos_odd"].l, found["mirror_nmos_odd"].cascode_l]
    assert all((nm(value) // 5) % 2 == 1 and nm(value) % 5 == 0 for value in odd)


@pytest.mark.parametrize("name", PAIRS + MIRRORS)
def test_cells_build_on_the_grid(cells, name):
    check_cell(cells[name], TECH.grid)


# ORDER AND NETLISTS

def test_pair_keeps_the_abba_order_with_shorted_dummies_at_both_ends():
    spec = specs()["diffpair_nmos_odd"]
    lines = pair_netlist(TECH, spec).splitlines()[1:-1]
    assert [line.split()[2] for line in lines] == ["S"] + ["GA"] * 2 + ["GB"] * 4 + ["GA"] * 2 + ["S"]
    assert all(line.endswith(f"B {NMOS} W=1.505u L=0.505u") for line in lines)
    for fields in (lines[0].split(), lines[-1].split()):
        assert fields[1] == fields[2] == fields[3] == "S"


@pytest.mark.parametrize("name, mirror_fingers, cascode_fingers, output, reference", [
    ("mirror_nmos_a", 8, 12, 4, 2),
    ("mirror_pmos_b", 10, 14, 4, 4),
    ("mirror_nmos_odd", 8, 12, 4, 2),
])
def test_mirror_netlist_counts(name, mirror_fingers, cascode_fingers, output, reference):
    spec = specs()[name]
    lines = mirror_netlist(TECH, spec).splitlines()[1:-1]
    mirror = [line.split() for line in lines if line.startswith("XM")]
    cascode = [line.split() for line in lines if line.startswith("XC")]
    assert (len(mirror), len(cascode)) == (mirror_fingers, cascode_fingers)
    assert len([fields for fields in mirror if fields[2] == "G" and "XO" in fields[1:4]]) == output
    assert len([fields for fields in mirror if fields[2] == "G" and "XR" in fields[1:4]]) == reference
    assert len([fields for fields in cascode if fields[2] == "GC" and "DO" in fields[1:4]]) == output
    assert len([fields for fields in cascode if fields[2] == "GC" and "DR" in fields[1:4]]) == reference
    assert all(fields[5] == spec.device and fields[7] == f"L={spec.l:g}u" for fields in mirror)
    assert all(fields[5] == spec.device and fields[7] == f"L={spec.cascode_l:g}u" for fields in cascode)
    # Reference units in the middle of the mirror row
    gates = mirror_row(spec).columns
    middle = [index for index, net in enumerate(gates) if net == "XR"]
    assert sum(middle) / len(middle) == (len(gates) - 1) / 2


# DUMMY TIES

@pytest.mark.parametrize("name", PAIRS + MIRRORS)
def test_every_dummy_is_tied_to_its_end_column_in_metal1(cells, name):
    cell = cells[name]
    spec = specs()[name]
    dummies = sum(row.gates.count(DUMMY) for row in rows(spec))
    cont, gatpoly, activ, metal1 = (region(cell, layer) for layer in ("cont", "gatpoly", "activ", "metal1"))
    poly_contacts = cont & gatpoly
    diff_contacts = cont & activ
    ties = metal1.interacting(poly_contacts).interacting(diff_contacts)
    assert ties.count() == dummies
    islands = device_islands(cell)
    assert len(islands) == sum(len(row.islands) for row in rows(spec))
    for tie in ties.each():
        tie_region = db.Region(tie)
        landed = diff_contacts.interacting(tie_region)
        island = next(db.Region(island) for island in islands if not (db.Region(island) & landed).is_empty())
        xs = [polygon.bbox().center().x for polygon in (diff_contacts & island).each()]
        assert {polygon.bbox().center().x for polygon in landed.each()} <= {min(xs), max(xs)}
        # Its poly contact sits on a dummy: the finger's poly joins no gate pad's contact row.
        assert poly_contacts.interacting(tie_region).count() == 1


@pytest.mark.parametrize("name", PAIRS + MIRRORS)
def test_ties_are_no_wide_lines_and_keep_metal1_spacing(cells, name):
    cell = cells[name]
    cont, gatpoly, activ, metal1 = (region(cell, layer) for layer in ("cont", "gatpoly", "activ", "metal1"))
    ties = metal1.interacting(cont & gatpoly).interacting(cont & activ)
    space = nm(TECH.rule("metal1_space"))
    assert metal1.space_check(space).is_empty()
    assert ties.sized(-nm(0.3) // 2).is_empty()
    assert ties.separation_check(metal1 - ties, nm(TECH.rule("metal1_wide_space"))).is_empty()


@pytest.mark.parametrize("device, l", [(PMOS, 0.4), (PMOS, 1.0), (NMOS, 0.45), (NMOS, 0.505)])
def test_ties_on_both_sides_of_the_row(device, l):
    """At the shortest lengths a tie fits beside the next gate's strap, on the side away from the end column's
    bus; longer fingers push it to the bus side."""
    spec = DiffPair("pair", device, 0.3, l, 4, "ntap" if device == PMOS else "ptap")
    cell = build_pair(TECH, spec)[0]
    check_cell(cell, TECH.grid)
    cont, gatpoly, activ, metal1 = (region(cell, layer) for layer in ("cont", "gatpoly", "activ", "metal1"))
    ties = metal1.interacting(cont & gatpoly).interacting(cont & activ)
    assert ties.count() == 2
    diffusion_top = max(polygon.bbox().top for polygon in device_islands(cell))
    above = [polygon for polygon in (cont & gatpoly).interacting(ties).each() if polygon.bbox().bottom > diffusion_top]
    assert len(above) == (2 if l <= 0.4 else 0)
    assert metal1.space_check(nm(TECH.rule("metal1_space"))).is_empty()


@pytest.mark.parametrize("name", ["diffpair_nmos_a", "diffpair_nmos_odd", "mirror_nmos_odd"])
def test_end_columns_are_thinned_by_load(cells, name):
    cell = cells[name]
    diff_contacts = region(cell, "cont") & region(cell, "activ")
    for island in device_islands(cell):
        counts = {}
        for polygon in (diff_contacts & db.Region(island)).each():
            x = polygon.bbox().center().x
            counts[x] = counts.get(x, 0) + 1
        order = [counts[x] for x in sorted(counts)]
        assert order[0] == order[-1] == 1
        if len(order) == 5:
            # One unit: no source column feeds two fingers, so none is thinned.
            assert len(set(order[1:-1])) == 1
            continue
        assert order[1] < order[2] and order[-2] < order[-3]
        assert len(set(order[2:-2])) == 1 and order[1] * 2 <= order[2] + 1


# REFUSALS

@pytest.mark.parametrize("device, w, l", [(NMOS, 0.295, 1.0), (NMOS, 2.0, 0.445), (PMOS, 2.0, 0.395), (PMOS, 0.295, 0.4)])
def test_pair_below_the_kit_minimum_is_refused(device, w, l):
    with pytest.raises(ValueError, match="below the kit's minimum"):
        build_pair(TECH, DiffPair("pair", device, w, l, 4, "ptap"))


@pytest.mark.parametrize("device, l, cascode_l", [(NMOS, 0.445, 0.5), (NMOS, 1.0, 0.445), (PMOS, 1.0, 0.395)])
def test_mirror_below_the_kit_minimum_is_refused(device, l, cascode_l):
    with pytest.raises(ValueError, match="below the kit's minimum"):
        build_mirror(TECH, CascodeMirror("mirror", device, 2.0, l, cascode_l, 2, "ptap"))


def test_mirror_at_the_kit_minimum_is_drawn():
    for device, l in ((NMOS, 0.45), (PMOS, 0.4)):
        cell = build_mirror(TECH, CascodeMirror("mirror", device, 0.3, l, l, 2, "ptap"))[0]
        check_cell(cell, TECH.grid)
        assert region(cell, "metal1").space_check(nm(TECH.rule("metal1_space"))).is_empty()


@pytest.mark.parametrize("gap, refused", [(0.215, True), (0.22, False)])
def test_tie_beside_other_metal1_keeps_the_wide_line_spacing(gap, refused):
    drawn = Drawn()
    column = Box(-0.105, 0.02, 0.105, 1.98)
    columns = [(0.0, "S", column)]
    contact = Box(0.3, 2.43, 0.46, 2.59)
    drawn.ports["G"] = ("metal1", Box(0.46 + gap, 2.38, 0.46 + gap + 0.3, 2.68))
    if refused:
        with pytest.raises(ValueError, match="within 0.22 um of other Metal1"):
            _metal1_tie(gdstk.Cell("tie"), TECH, drawn, columns, 0, contact, 0)
    else:
        bar = _metal1_tie(gdstk.Cell("tie"), TECH, drawn, columns, 0, contact, 0)
        assert [nm(value) for value in bar.as_list()] == [-105, 2380, 460, 2640]
        assert [nm(value) for value in columns[0][2].as_list()] == [-105, 20, 105, 2640]


def test_row_netlist_names_the_dummy_gate_after_its_column():
    spec = specs()["mirror_nmos_a"]
    lines = row_netlist(TECH, cascode_row(spec), "B", "C")
    dummies = [line.split() for line in lines if line.split()[2] not in ("GC",)]
    assert len(dummies) == 6
    assert all(fields[1] == fields[2] == fields[3] and fields[1] in ("XO", "XR") for fields in dummies)

import math
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from keibridge.build import SWEEPS
from keibridge.devices.resistor import ResistorSize, check_size, draw_resistor, model_name
from keibridge.devices.shapes import check_cell
from keibridge.primitives.resarray import ResArray, build_resarray, resarray_netlist
from keibridge.tech import load

REPO = Path(__file__).resolve().parents[1]
TECH = load("sg13g2")
SKY130 = {spec.name: spec for spec in SWEEPS["sky130"] if isinstance(spec, ResArray)}
SWEEP = {spec.name: spec for spec in SWEEPS["sg13g2"] if isinstance(spec, ResArray)}


def region(cell, key):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    index = layout.layer(*TECH.layer(key))
    for polygon in cell.get_polygons(layer=TECH.layer(key)[0], datatype=TECH.layer(key)[1]):
        top.shapes(index).insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in polygon.points]))
    return db.Region(top.begin_shapes_rec(index)).merged()


def unit_cell(w, l):
    cell = gdstk.Cell("unit")
    unit = draw_resistor(cell, TECH, ResistorSize(w, l))
    return cell, unit


# SWEEP

def test_sweep_has_the_sky130_arrays():
    assert list(SWEEP) == ["resarray_stage2", "resarray_gain", "resarray_divider"]
    # SKY130's stage-1 array (RFA, RG, RFB) has replaced its RF and RG array; SG13G2 keeps it until it is sized.
    assert "resarray_gain" not in SKY130 and "resarray_stage1" in SKY130
    for name in ("resarray_stage2", "resarray_divider"):
        spec, other = SWEEP[name], SKY130[name]
        assert (spec.resistors, spec.order, spec.ratios, spec.dummies, spec.tap) == (
            other.resistors, other.order, other.ratios, other.dummies, other.tap), name


def test_sweep_sizes():
    assert (SWEEP["resarray_stage2"].w, SWEEP["resarray_stage2"].l) == (2.0, 154.0)
    gain = SWEEP["resarray_gain"]
    assert gain.w == TECH.recipe("rppd")["min_width"]
    steps = round(gain.l / TECH.grid)
    assert steps % 2 == 1 and math.isclose(steps * TECH.grid, gain.l)


def test_stage2_unit_is_20_kohm_class():
    spec = SWEEP["resarray_stage2"]
    squares = spec.l / spec.w
    assert 19e3 < squares * TECH.recipe("rppd")["sheet_resistance"] < 21e3


def test_sweep_is_signed_off():
    config = tomllib.loads((REPO / "signoff" / "primitives_sg13g2.toml").read_text(encoding="utf-8"))
    assert set(SWEEP) <= set(config["library"]["cells"])
    (fault,) = [fault for fault in config["fault"] if fault["name"] == "resarray_spacing_cut"]
    assert fault == {"name": "resarray_spacing_cut", "patch": "tests/faults/resarray_spacing_cut.patch",
                     "build": "make layouts KITS=sg13g2", "fails": "drc"}


# UNIT SIZES

@pytest.mark.parametrize("width", [0.495, float("nan"), 0.5025])
def test_width_refused(width):
    with pytest.raises(ValueError):
        model_name(TECH, width)


def test_width_not_a_number_refused():
    with pytest.raises(TypeError):
        model_name(TECH, "2u")


@pytest.mark.parametrize("width, length", [(0.5, 0.495), (1.0, 10.0025)])
def test_length_refused(width, length):
    with pytest.raises(ValueError):
        check_size(TECH, ResistorSize(width, length))


def test_least_size_is_drawn():
    assert check_size(TECH, ResistorSize(0.5, 0.5)) == "rppd"


# UNIT GEOMETRY

# Every width on the grid from the least up to a few contacts, at an odd length
@pytest.mark.parametrize("steps", range(0, 120, 7))
def test_unit_keeps_the_head_rules(steps):
    w = round(0.5 + steps * TECH.grid, 3)
    cell, unit = unit_cell(w, 1.005)
    check_cell(cell, TECH.grid)
    body = unit.body
    border = TECH.rule("gatpoly_enclose_cont")
    gap = TECH.rule("rppd_salblock_cont_space")
    endcap = TECH.rule("metal1_enclose_cont_end")
    contacts = [polygon.bounding_box() for polygon in cell.get_polygons(layer=6, datatype=0)]
    assert contacts
    for (x0, y0), (x1, y1) in contacts:
        assert x0 >= body.x0 + border - 1e-9 and x1 <= body.x1 - border + 1e-9
        assert math.isclose(body.y0 - y1, gap, abs_tol=1e-9) or math.isclose(y0 - body.y1, gap, abs_tol=1e-9)
        pad = unit.heads["bottom"] if y1 < body.y0 else unit.heads["top"]
        assert x0 - pad.x0 >= endcap - 1e-9 and pad.x1 - x1 >= endcap - 1e-9
        assert y0 - pad.y0 >= endcap - 1e-9 and pad.y1 - y1 >= endcap - 1e-9


def test_unit_markers():
    cell, unit = unit_cell(1.0, 10.0)
    poly = region(cell, "gatpoly").bbox()
    salblock = region(cell, "salblock").bbox()
    body = unit.body
    assert (salblock.left, salblock.bottom, salblock.right, salblock.top) == (-200, 0, 1200, 10000)
    for key, rule in (("psd", "rppd_psd_enclose"), ("extblock", "rppd_extblock_enclose")):
        box = region(cell, key).bbox()
        grow = round(TECH.rule(rule) * 1000)
        assert (box.left, box.bottom, box.right, box.top) == (poly.left - grow, poly.bottom - grow,
                                                              poly.right + grow, poly.top + grow), key
    assert region(cell, "polyres").bbox() == db.Box(0, 0, round(body.x1 * 1000), round(body.y1 * 1000))


# ARRAYS

@pytest.fixture(scope="module")
def built():
    return {name: build_resarray(TECH, spec)[0] for name, spec in SWEEP.items()}


@pytest.mark.parametrize("name", list(SWEEP))
def test_array_on_grid(built, name):
    check_cell(built[name], TECH.grid)


@pytest.mark.parametrize("name", list(SWEEP))
def test_no_body_under_thick_oxide(built, name):
    bodies = region(built[name], "polyres")
    oxide = region(built[name], "thickgateox")
    assert not oxide.is_empty()
    assert (bodies & oxide).is_empty()
    assert (bodies - region(built[name], "salblock")).is_empty()


@pytest.mark.parametrize("name", list(SWEEP))
def test_units_at_poly_spacing_and_pads_at_wide_metal_spacing(built, name):
    bodies = sorted(polygon.bbox().left for polygon in region(built[name], "polyres").each())
    pitch = round((SWEEP[name].w + TECH.rule("gatpoly_space")) * 1000)
    assert {right - left for left, right in zip(bodies, bodies[1:])} == {pitch}
    poly = region(built[name], "gatpoly")
    assert poly.space_check(round(TECH.rule("gatpoly_space") * 1000)).is_empty()
    metal1 = region(built[name], "metal1")
    assert metal1.space_check(round(TECH.rule("metal1_wide_space") * 1000)).is_empty()


@pytest.mark.parametrize("name", list(SWEEP))
def test_metal2_stays_narrow(built, name):
    # M2.e asks the wide spacing beside Metal2 wider than 0.39 um.
    half = round(TECH.rule("metal2_wide_width") * 1000 / 2)
    assert region(built[name], "metal2").sized(-half).is_empty()


def test_netlist_leaves_shorted_dummies_out():
    text = resarray_netlist(TECH, SWEEP["resarray_divider"])
    lines = text.splitlines()
    assert lines[0] == ".subckt resarray_divider RA_1 RA_2 RB_1 RB_2 B"
    assert "XRA_1 RA_1 RA_n1 B rppd w=1u l=10u" in lines
    assert len([line for line in lines if line.startswith("X")]) == 8
    assert not any("DUMMY" in line for line in lines)


def test_gain_netlist_sizes():
    lines = resarray_netlist(TECH, SWEEP["resarray_gain"]).splitlines()
    assert "XRG_1 RG_1 RG_n1 B rppd w=0.5u l=20.005u" in lines
    assert len([line for line in lines if line.startswith("XRF_")]) == 49


# FAULT

def test_spacing_fault_brings_units_below_gat_b(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    shutil.copytree(REPO / "keibridge", tmp_path / "keibridge", ignore=shutil.ignore_patterns("__pycache__"))
    patch = REPO / "tests" / "faults" / "resarray_spacing_cut.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=tmp_path, check=True)
    script = ("import sys; from keibridge.build import SWEEPS; from keibridge.tech import load; "
              "from keibridge.primitives.resarray import write_resarray; from pathlib import Path; "
              "spec = [s for s in SWEEPS['sg13g2'] if s.name == 'resarray_divider'][0]; "
              "write_resarray(load('sg13g2'), spec, Path(sys.argv[1]), Path(sys.argv[2]))")
    gds = tmp_path / "divider.gds"
    subprocess.run([sys.executable, "-c", script, str(gds), str(tmp_path / "divider.spice")], cwd=tmp_path,
                   check=True, env={"PYTHONPATH": str(tmp_path), "PATH": "/usr/bin:/bin"})
    layout = db.Layout()
    layout.read(str(gds))
    poly = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*TECH.layer("gatpoly")))).merged()
    space = round(TECH.rule("gatpoly_space") * 1000)
    found = poly.space_check(space)
    assert found.count() >= 1
    assert all(pair.distance() == space - round(TECH.grid * 1000) for pair in found.each())


# CLOSURE

def test_closure_finds_every_body(tmp_path):
    from keibridge.checks import closure
    from keibridge.primitives.resarray import write_resarray

    spec = SWEEP["resarray_divider"]
    gds = tmp_path / f"{spec.name}.gds"
    write_resarray(TECH, spec, gds, tmp_path / f"{spec.name}.spice")
    layout = closure.read_layout(gds)
    devices = closure.find_devices(layout, layout.cell(spec.name), closure.kit_layers(TECH))
    assert [device.kind for device in devices].count("resistor") == 10
    results = closure.check(gds, closure.declarations_path(gds), kit="sg13g2")
    assert results and all(result.closed for result in results)


def test_closure_refuses_a_body_outside_the_ring(tmp_path):
    from keibridge.checks import closure
    from keibridge.primitives.resarray import write_resarray

    spec = SWEEP["resarray_divider"]
    gds = tmp_path / f"{spec.name}.gds"
    write_resarray(TECH, spec, gds, tmp_path / f"{spec.name}.spice")
    library = gdstk.read_gds(gds)
    (cell,) = library.top_level()
    draw_resistor(cell, TECH, ResistorSize(1.0, 10.0), x=-40.0)
    library.write_gds(gds)
    results = closure.check(gds, closure.declarations_path(gds), kit="sg13g2")
    assert not all(result.closed for result in results)


# A ring at the least width that its contacts allow, and one grid step wider
@pytest.mark.parametrize("ring_width", [0.3, 0.305, 0.32, 0.325])
def test_thick_oxide_frame_keeps_its_least_width(ring_width):
    spec = ResArray("narrow_ring", 1.0, 10.0, (("RA", 1), ("RB", 1)), ring_width=ring_width)
    cell = build_resarray(TECH, spec)[0]
    oxide = region(cell, "thickgateox")
    least = round(TECH.rule("tgo_width") * 1000)
    assert oxide.width_check(least).is_empty()
    assert oxide.holes().count() == 1
    assert (oxide & region(cell, "polyres")).is_empty()

import json
import tomllib
from importlib import resources

import gdstk
import pytest

from keibridge.build import SWEEPS, build
from keibridge.checks import closure
from keibridge.tech import Tech, load
from test_closure import box, ring

TECH = load("sg13g2")
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)

OUTER = (0.0, 0.0, 10.0, 10.0)
WIDTHS = (0.5, 0.5, 0.5, 0.5)
INNER = [1.5, 1.5, 8.5, 8.5]
PSD_ENCLOSURE = 0.03
NWELL_ENCLOSURE = 0.62
GATE = (4.75, 4.5, 5.25, 5.5)


# FIXTURE LAYOUTS

def grown(corners, by):
    x0, y0, x1, y1 = corners
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def ptap_ring(outer=OUTER, widths=WIDTHS, cut=None):
    implant = tuple(width + 2 * PSD_ENCLOSURE for width in widths)
    return ring(outer, widths, ACTIV, cut) + ring(grown(outer, PSD_ENCLOSURE), implant, PSD)


def ntap_ring(outer=OUTER, widths=WIDTHS, cut=None, well=True):
    shapes = ring(outer, widths, ACTIV, cut)
    if well:
        shapes += box(grown(outer, NWELL_ENCLOSURE), NWELL)
    return shapes


def nmos(gate=GATE):
    x0, y0, x1, y1 = gate
    return box((x0 - 0.75, y0, x1 + 0.75, y1), ACTIV) + box((x0, y0 - 0.3, x1, y1 + 0.3), GATPOLY)


def pmos(gate=GATE, well=False):
    x0, y0, x1, y1 = gate
    shapes = nmos(gate) + box((x0 - 1.15, y0 - 0.4, x1 + 1.15, y1 + 0.4), PSD)
    if well:
        shapes += box((x0 - 1.4, y0 - 0.7, x1 + 1.4, y1 + 0.7), NWELL)
    return shapes


def opening(outer=OUTER, widths=WIDTHS):
    x0, y0, x1, y1 = outer
    left, bottom, right, top = widths
    return [round(x0 + left, 4), round(y0 + bottom, 4), round(x1 - right, 4), round(y1 - top, 4)]


def declared(layers, hole=None, name="body"):
    return {"name": name, "layers": [list(layer) for layer in layers], "inner": INNER, "hole": hole or opening()}


def write(tmp_path, shapes, rings, cell="ring_sg13g2"):
    library = gdstk.Library()
    library.new_cell(cell).add(*shapes)
    gds_path = tmp_path / f"{cell}.gds"
    library.write_gds(gds_path)
    closure.declarations_path(gds_path).write_text(json.dumps({"cell": cell, "rings": rings}))
    return gds_path


def lines_of(results):
    return [result.line() for result in results if not result.closed]


def run(argv, capsys):
    status = closure.main([str(argument) for argument in argv])
    return status, capsys.readouterr().out.splitlines()


def check(gds_path):
    return closure.check(gds_path, closure.declarations_path(gds_path), kit="sg13g2")


PTAP_LAYERS = (ACTIV, PSD)
NTAP_LAYERS = (ACTIV, NWELL)


# GOOD RINGS

def test_ptap_ring_around_an_nmos_passes(tmp_path, capsys):
    gds_path = write(tmp_path, ptap_ring() + nmos(), [declared(PTAP_LAYERS)])

    results = check(gds_path)
    assert lines_of(results) == []
    assert [result.line() for result in results] == ["ring body: closed, narrowest width 0.500 um"]

    status, lines = run(["--kit", "sg13g2", gds_path], capsys)
    assert status == 0
    assert lines[-1] == "CLOSURE PASS"


def test_ntap_ring_around_a_pmos_passes(tmp_path, capsys):
    gds_path = write(tmp_path, ntap_ring() + pmos(), [declared(NTAP_LAYERS)])

    assert lines_of(check(gds_path)) == []
    status, lines = run(["--kit", "sg13g2", gds_path], capsys)
    assert status == 0
    assert lines[-1] == "CLOSURE PASS"


def test_thick_oxide_and_metal_over_the_ring_change_nothing(tmp_path):
    extras = ring(grown(OUTER, 0.27), (1.04,) * 4, THICKGATEOX) + ring(OUTER, WIDTHS, (8, 0))
    gds_path = write(tmp_path, ptap_ring() + extras + nmos(), [declared(PTAP_LAYERS)])
    assert lines_of(check(gds_path)) == []


def test_built_sweep_passes(tmp_path, capsys):
    build("sg13g2", tmp_path)
    layouts = [tmp_path / "gds" / "sg13g2" / f"{spec.name}.gds" for spec in SWEEPS["sg13g2"]]
    status, lines = run(["--kit", "sg13g2", *layouts], capsys)
    assert status == 0, lines
    assert lines[-1] == "CLOSURE PASS"


# GAPS AND NECKS

@pytest.mark.parametrize("tap", ["ptap", "ntap"])
def test_gap_in_the_ring_fails(tmp_path, capsys, tap):
    cut = (0.0, 5.0, 0.5, 5.005)
    if tap == "ptap":
        shapes, layers = ptap_ring(cut=cut) + nmos(), PTAP_LAYERS
    else:
        shapes, layers = ntap_ring(cut=cut) + pmos(), NTAP_LAYERS
    gds_path = write(tmp_path, shapes, [declared(layers)])

    lines = lines_of(check(gds_path))
    assert "ring body: OPEN (no loop around the inner box)" in lines
    wanted = "p-tap" if tap == "ptap" else "n-tap"
    assert f"device gate@5.000,5.000: OUTSIDE (in no closed {wanted} ring)" in lines

    status, printed = run(["--kit", "sg13g2", gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


@pytest.mark.parametrize("widths", [(0.5, 0.5, 0.5, 0.145), (0.145, 0.5, 0.5, 0.5)], ids=["top", "left"])
def test_neck_below_the_tap_width_fails(tmp_path, widths):
    gds_path = write(tmp_path, ptap_ring(widths=widths) + nmos(), [declared(PTAP_LAYERS, opening(widths=widths))])

    line, *devices = lines_of(check(gds_path))
    assert line.startswith("ring body: NARROW (narrowest width 0.145 um at ")
    assert line.endswith("below the kit's minimum tap width 0.150 um)")
    assert devices == ["device gate@5.000,5.000: UNGUARDED (its p-tap ring body fails)"]


@pytest.mark.parametrize("widths", [(0.5, 0.5, 0.5, 0.15), (0.15, 0.5, 0.5, 0.5)], ids=["top", "left"])
def test_neck_at_the_tap_width_passes(tmp_path, widths):
    gds_path = write(tmp_path, ntap_ring(widths=widths) + pmos(), [declared(NTAP_LAYERS, opening(widths=widths))])

    results = check(gds_path)
    assert lines_of(results) == []
    assert closure.narrowest(results).narrowest == pytest.approx(0.15, abs=1e-9)


# TAPS IN THE WRONG WELL OR UNDER pSD

def test_ptap_ring_inside_nwell_fails(tmp_path, capsys):
    shapes = ptap_ring() + nmos() + box(grown(OUTER, NWELL_ENCLOSURE), NWELL)
    gds_path = write(tmp_path, shapes, [declared(PTAP_LAYERS)])

    lines = lines_of(check(gds_path))
    assert lines[0] == (
        "ring body: WRONG TAP (activ AND psd with nwell is no p-tap, activ AND nwell with psd is no n-tap)"
    )
    assert "device gate@5.000,5.000: OUTSIDE (in no closed n-tap ring)" in lines

    status, printed = run(["--kit", "sg13g2", gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


def test_ptap_ring_partly_in_nwell_fails(tmp_path):
    shapes = ptap_ring() + nmos() + box((9.0, -1.0, 12.0, 11.0), NWELL)
    gds_path = write(tmp_path, shapes, [declared(PTAP_LAYERS)])

    lines = lines_of(check(gds_path))
    assert lines[0] == "ring body: WRONG TAP (activ AND psd with nwell is no p-tap)"
    assert "device gate@5.000,5.000: OUTSIDE (in no closed p-tap ring)" in lines


def test_ntap_ring_outside_nwell_fails(tmp_path, capsys):
    shapes = ntap_ring(well=False) + pmos(well=True)
    gds_path = write(tmp_path, shapes, [declared(NTAP_LAYERS)])

    lines = lines_of(check(gds_path))
    assert lines[0].startswith("ring body: MISSING (no 1/0 AND 31/0 at or around the inner box)")
    assert "ring tap@0.000,0.000: OPEN (no psd or nwell over the tap loop)" in lines
    assert "device gate@5.000,5.000: OUTSIDE (in no closed n-tap ring)" in lines

    status, printed = run(["--kit", "sg13g2", gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


def test_ntap_ring_partly_outside_nwell_fails(tmp_path):
    shapes = ntap_ring(well=False) + pmos() + box((-1.0, -1.0, 9.8, 11.0), NWELL)
    gds_path = write(tmp_path, shapes, [declared(NTAP_LAYERS)])

    assert lines_of(check(gds_path)) == [
        "ring body: OPEN (tap AND nwell has a gap: nwell does not cover the whole tap loop)",
        "device gate@5.000,5.000: OUTSIDE (in no closed n-tap ring)",
    ]


def test_ntap_ring_under_psd_is_no_ntap(tmp_path, capsys):
    shapes = ntap_ring() + ring(grown(OUTER, PSD_ENCLOSURE), (0.56,) * 4, PSD) + pmos()
    gds_path = write(tmp_path, shapes, [declared(NTAP_LAYERS)])

    lines = lines_of(check(gds_path))
    assert lines[0] == (
        "ring body: WRONG TAP (activ AND psd with nwell is no p-tap, activ AND nwell with psd is no n-tap)"
    )
    assert "device gate@5.000,5.000: OUTSIDE (in no closed n-tap ring)" in lines

    status, printed = run(["--kit", "sg13g2", gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


def test_ptap_ring_around_a_pmos_in_nwell_fails(tmp_path):
    gds_path = write(tmp_path, ptap_ring() + pmos(well=True), [declared(PTAP_LAYERS)])

    lines = lines_of(check(gds_path))
    assert lines == [
        "device gate@5.000,5.000: OUTSIDE (in no closed n-tap ring, "
        "inside only body of the wrong type for its n-well)"
    ]


# DEVICE DIFFUSION

def pieces(gds_path, tech=TECH):
    layout = closure.read_layout(gds_path)
    return closure.survey(layout, layout.top_cell(), closure.kit_layers(tech)).pieces


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_device_activ_is_never_a_tap(tmp_path, device):
    shapes = nmos() if device == "nmos" else pmos(well=True)
    gds_path = write(tmp_path, shapes, [declared(PTAP_LAYERS)])

    assert pieces(gds_path) == []
    lines = lines_of(check(gds_path))
    assert not any(line.startswith("ring tap@") for line in lines)
    wanted = "p-tap" if device == "nmos" else "n-tap"
    assert f"device gate@5.000,5.000: OUTSIDE (in no closed {wanted} ring)" in lines


def test_device_activ_in_the_hole_leaves_one_piece(tmp_path):
    shapes = ptap_ring() + nmos() + nmos((4.75, 2.5, 5.25, 3.5))
    gds_path = write(tmp_path, shapes, [declared(PTAP_LAYERS)])

    assert [piece.name for piece in pieces(gds_path)] == ["ptap@0.000,0.000"]
    assert lines_of(check(gds_path)) == []


def test_device_activ_wrapped_in_a_loop_is_no_tap(tmp_path):
    # a pmos whose Activ closes round a hole still carries its gate
    loop = ring((3.0, 3.0, 7.0, 7.0), (0.5,) * 4, ACTIV) + box((4.75, 2.7, 5.25, 3.8), GATPOLY)
    shapes = ntap_ring() + loop + box((2.6, 2.6, 7.4, 7.4), PSD)
    gds_path = write(tmp_path, shapes, [declared(NTAP_LAYERS)])

    assert [piece.name for piece in pieces(gds_path)] == ["ntap@0.000,0.000"]
    assert lines_of(check(gds_path)) == []


# DECLARED LAYERS

@pytest.mark.parametrize(
    "layers", [(ACTIV,), (ACTIV, PSD, THICKGATEOX), (ACTIV, NWELL)], ids=["activ only", "with tgo", "ntap layers"]
)
def test_declared_layers_other_than_the_kit_material_fail(tmp_path, layers):
    shapes = ptap_ring() + ring(grown(OUTER, 0.27), (1.04,) * 4, THICKGATEOX) + nmos()
    gds_path = write(tmp_path, shapes, [declared(layers)])

    (line, *_) = lines_of(check(gds_path))
    assert line.startswith("ring body: ")
    assert "closed" not in line


def test_declared_activ_only_names_the_kit_material(tmp_path):
    gds_path = write(tmp_path, ptap_ring() + nmos(), [declared((ACTIV,))])
    assert lines_of(check(gds_path)) == [
        "ring body: FAIL (declared as 1/0, but the kit's p-tap material is 1/0 AND 14/0 (activ AND psd))"
    ]


# KIT TABLE

def sg13g2_table():
    return tomllib.loads((resources.files("keibridge.tech") / "sg13g2.toml").read_text(encoding="utf-8"))


def test_sg13g2_resistor_marker_is_polyres():
    assert TECH.recipe("closure")["resistor_markers"] == ["polyres"]
    assert closure.kit_layers(TECH).resistor_markers == ((128, 0),)


def test_sg13g2_tap_materials_come_from_the_table():
    taps = closure.kit_layers(TECH).taps
    assert taps["ptap"].layers == (ACTIV, PSD) and taps["ptap"].removed == (NWELL,)
    assert taps["ntap"].layers == (ACTIV, NWELL) and taps["ntap"].removed == (PSD,)
    assert not taps["ptap"].in_nwell and taps["ntap"].in_nwell


def test_wrong_kit_name_fails(tmp_path, capsys):
    gds_path = write(tmp_path, ptap_ring() + nmos(), [declared(PTAP_LAYERS)])

    with pytest.raises(closure.ClosureError, match="no technology table for kit 'nokit'"):
        closure.check(gds_path, closure.declarations_path(gds_path), kit="nokit")
    status, lines = run(["--kit", "nokit", gds_path], capsys)
    assert status == 2
    assert lines[-1] == "CLOSURE FAIL"


def garbled(change):
    table = sg13g2_table()
    table["kit"] = "nokit"
    change(table)
    return Tech("nokit", table)


GARBLED = {
    "no closure recipe": lambda table: table["recipes"].pop("closure"),
    "no resistor list": lambda table: table["recipes"]["closure"].pop("resistor_markers"),
    "misspelt marker": lambda table: table["recipes"]["closure"].update(resistor_markers=["rppd"]),
    "misspelt layer": lambda table: table["recipes"]["closure"]["ptap"].update({"and": ["activ", "psdd"]}),
    "misspelt removed layer": lambda table: table["recipes"]["closure"]["ntap"].update({"not": ["pdd"]}),
    "no removed list": lambda table: table["recipes"]["closure"]["ntap"].pop("not"),
    "no tap layer": lambda table: table["recipes"]["closure"]["ptap"].update({"and": ["psd"]}),
    "bare tap layer": lambda table: table["recipes"]["closure"]["ptap"].update({"and": ["activ"]}),
    "well as text": lambda table: table["recipes"]["closure"]["ntap"].update(in_nwell="yes"),
    "both taps in nwell": lambda table: table["recipes"]["closure"]["ptap"].update(in_nwell=True),
    "no ntap": lambda table: table["recipes"]["closure"].pop("ntap"),
}


@pytest.mark.parametrize("change", GARBLED.values(), ids=GARBLED.keys())
def test_garbled_closure_recipe_fails(tmp_path, capsys, monkeypatch, change):
    tech = garbled(change)
    gds_path = write(tmp_path, ptap_ring() + nmos(), [declared(PTAP_LAYERS)])

    with pytest.raises(closure.ClosureError, match="kit nokit"):
        closure.check(gds_path, closure.declarations_path(gds_path), kit=tech)

    monkeypatch.setattr(closure.kit_tables, "load", lambda kit: tech)
    status, lines = run(["--kit", "nokit", gds_path], capsys)
    assert status == 2
    assert lines[-1] == "CLOSURE FAIL"


import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from keibridge.checks import sg13g2_rules as rules

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

REPOSITORY = Path(__file__).resolve().parents[1]
GRID = 0.005
TIE = (0.0, 0.0, 0.5, 5.0)

# name, layer, width threshold, run threshold, space limit
SPACING = [
    ("M1.e", METAL1, 0.3, 1.0, 0.22),
    ("M1.f", METAL1, 10.0, 10.0, 0.6),
    ("M2.e", METAL2, 0.39, 1.0, 0.24),
    ("M2.f", METAL2, 10.0, 10.0, 0.6),
    ("M3.e", METAL3, 0.39, 1.0, 0.24),
    ("M3.f", METAL3, 10.0, 10.0, 0.6),
    ("M4.e", METAL4, 0.39, 1.0, 0.24),
    ("M4.f", METAL4, 10.0, 10.0, 0.6),
    ("M5.e", METAL5, 0.39, 1.0, 0.24),
    ("M5.f", METAL5, 10.0, 10.0, 0.6),
    ("TM2.bR", TOPMETAL2, 5.0, 50.0, 5.0),
]
SPACING_IDS = [entry[0] for entry in SPACING]


@pytest.fixture(scope="module")
def kit():
    return rules.load_kit()


# LAYOUT HELPERS

def rect(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


def tie(x0, y0, x1, y1, contacted=True):
    shapes = [rect(ACTIV, x0, y0, x1, y1), rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)]
    if contacted:
        x, y = (x0 + x1) / 2, (y0 + y1) / 2
        shapes += [
            rect(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08),
            rect(METAL1, x - 0.15, y - 0.15, x + 0.15, y + 0.15),
        ]
    return shapes


def write(tmp_path, shapes, name="layout"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(*shapes)
    path = tmp_path / f"{name}.gds"
    library.write_gds(path)
    return path


def results(path, kit):
    _, found = rules.check(path, kit)
    return {result.rule: result for result in found}


def run(argv, capsys):
    status = rules.main([str(argument) for argument in argv])
    return status, capsys.readouterr().out.splitlines()


def lines_beside(layer, width, gap, run):
    # a wide line and a narrow line facing it over the given run
    narrow = 2.0 if layer == TOPMETAL2 else 0.2
    return [rect(layer, 0, 0, width, run + 2.0), rect(layer, width + gap, 1.0, width + gap + narrow, 1.0 + run)]


# KIT FILES

def test_layer_numbers_read_from_the_kit(kit):
    assert kit.layers["activ"] == ACTIV
    assert kit.layers["psd"] == PSD
    assert kit.layers["nsd_block"] == NSD_BLOCK
    assert kit.layers["nwell"] == NWELL
    assert kit.layers["pwell_block"] == PWELL_BLOCK
    assert kit.layers["cont"] == CONT
    assert kit.layers["ind"] == IND
    for name, layer in zip(rules.METALS, (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2)):
        assert kit.layers[name] == layer

    root = rules.kit_root(os.environ["PDK_ROOT"])
    properties = rules.parse_layer_properties((root / rules.LAYER_PROPERTIES).read_text())
    assert properties["GatPoly.drawing"] == GATPOLY
    for name in rules.METALS:
        assert properties[f"{name}.drawing"] == kit.layers[name]


def test_rule_values_read_from_the_kit(kit):
    for name, _, width, run, limit in SPACING:
        key = next(rule.key for rule in rules.SPACING_RULES if rule.name == name)
        assert (kit.rules[key], kit.rules[f"{key}_w"], kit.rules[f"{key}_cr"]) == (limit, width, run)
    assert kit.rules["LU_b"] == 20.0


def test_stream_map_takes_the_drawing_row():
    text = "# comment\nMetal1 NET,SPNET,PIN 8 0\nMetal1 PIN,LEFPIN 8 2\nNAME Metal1/PIN 8 25\n"
    assert rules.parse_stream_map(text) == {"Metal1": (8, 0)}


@pytest.mark.parametrize("text", ["Metal1 NET 8\n", "Metal1 NET eight 0\n", "# nothing\n"])
def test_garbled_stream_map_is_refused(text):
    with pytest.raises(rules.RuleError):
        rules.parse_stream_map(text)


def test_garbled_layer_properties_are_refused():
    with pytest.raises(rules.RuleError):
        rules.parse_layer_properties("<layer-properties><properties><name>Activ")


@pytest.mark.parametrize("missing", [rules.LAYER_PROPERTIES, rules.STREAM_MAP, rules.RULE_VALUES])
def test_missing_kit_file_fails(tmp_path, capsys, missing):
    source = rules.kit_root(os.environ["PDK_ROOT"])
    for relative in (rules.LAYER_PROPERTIES, rules.STREAM_MAP, rules.RULE_VALUES):
        if relative != missing:
            target = tmp_path / "pdk" / rules.KIT / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            target.write_bytes((source / relative).read_bytes())
    gds_path = write(tmp_path, lines_beside(METAL1, 0.5, 0.5, 2.0))

    status, lines = run(["--pdk-root", tmp_path / "pdk", gds_path], capsys)
    assert status == 1
    assert lines[0].startswith("ERROR kit file") and str(missing.name) in lines[0]
    assert lines[-1] == "RULES FAIL"


def test_unset_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    status, lines = run([write(tmp_path, [])], capsys)
    assert status == 1
    assert lines == ["ERROR PDK_ROOT is not set and no --pdk-root was given", "RULES FAIL"]


# LU.b

@pytest.mark.parametrize("distance, status", [(19.995, "PASS"), (20.005, "FAIL")])
def test_latchup_distance_at_the_limit(tmp_path, kit, distance, status):
    x0, _, x1, y1 = TIE
    shapes = tie(*TIE) + [rect(ACTIV, x1 + 0.3, 0, x1 + distance, y1)]
    found = results(write(tmp_path, shapes), kit)
    for name in ("LU.b", "LU.b(contacted)"):
        assert found[name].status == status
        assert found[name].margin == pytest.approx(20.0 - distance, abs=1e-6)
        assert found[name].place[0] == pytest.approx(x1 + distance, abs=1e-6)


def test_latchup_exactly_at_the_limit_is_undecided(tmp_path, kit):
    shapes = tie(*TIE) + [rect(ACTIV, 0.8, 0, 20.5, 5.0)]
    result = results(write(tmp_path, shapes), kit)["LU.b"]
    assert result.status == "FAIL"
    assert result.margin == pytest.approx(0.0, abs=1e-6)
    assert "undecided" in result.detail


def test_latchup_far_corner_of_an_l_shape(tmp_path, kit, capsys):
    # Nearest tie point to the corner (12.5, 9.5) is the tie corner (0.5, 0.5): 12 and 9 apart.
    shapes = tie(0, 0, 0.5, 0.5) + [rect(ACTIV, 3, 3, 12.5, 5), rect(ACTIV, 10.5, 3, 12.5, 9.5)]
    gds_path = write(tmp_path, shapes)
    result = results(gds_path, kit)["LU.b"]
    assert result.status == "PASS"
    assert 20.0 - result.margin == pytest.approx(math.hypot(12, 9), abs=1e-6)
    assert result.place == pytest.approx((12.5, 9.5), abs=1e-6)

    status, lines = run([gds_path], capsys)
    assert status == 0
    assert lines[0] == f"layout {gds_path}: cell layout"
    assert lines[1] == (
        "layout.gds LU.b PASS margin +5.000 um at 12.500,9.500 (farthest N+ point 15.000 um "
        "from the nearest substrate tie (pSD Activ outside NWell), limit 20.000 um)"
    )
    assert lines[-1] == "RULES PASS"


def test_latchup_farthest_point_inside_the_area(tmp_path, kit):
    # A tie ring round a 30 um square: the farthest point is the centre, on no edge.
    ring = tie(0, 0, 32, 0.5) + tie(0, 31.5, 32, 32) + tie(0, 0.5, 0.5, 31.5) + tie(31.5, 0.5, 32, 31.5)
    shapes = ring + [rect(ACTIV, 1, 1, 31, 31)]
    result = results(write(tmp_path, shapes), kit)["LU.b"]
    assert 20.0 - result.margin == pytest.approx(15.5, abs=0.0005)
    assert result.place == pytest.approx((16, 16), abs=0.001)


def test_latchup_farthest_point_between_ring_and_inner_tie(tmp_path, kit):
    # Ring ties inside edges at x 0 and 40, y 0 and 20, and a tie whose pSD spans 19.65 to 20.35
    # in the middle. Along y = 10 the distance is min(x, 19.65 - x), largest at x = 9.825.
    ring = tie(-0.5, -0.5, 40.5, 0) + tie(-0.5, 20, 40.5, 20.5) + tie(-0.5, 0, 0, 20) + tie(40, 0, 40.5, 20)
    shapes = ring + [rect(ACTIV, 0.5, 0.5, 39.5, 19.5)] + tie(19.75, 9.75, 20.25, 10.25)
    result = results(write(tmp_path, shapes), kit)["LU.b"]
    assert 20.0 - result.margin == pytest.approx(9.825, abs=0.0005)
    assert min(abs(result.place[0] - 9.825), abs(result.place[0] - 30.175)) < 0.001
    assert 9.825 - 0.001 < result.place[1] < 10.175 + 0.001


@pytest.mark.parametrize("reverse", [False, True])
def test_latchup_reports_the_farther_of_two_areas(tmp_path, kit, reverse):
    near = rect(ACTIV, 0.8, 0, 12.5, 5)
    far = rect(ACTIV, -15.0, 0, -0.3, 5)
    areas = [far, near] if reverse else [near, far]
    result = results(write(tmp_path, tie(*TIE) + areas), kit)["LU.b"]
    assert result.margin == pytest.approx(5.0, abs=1e-6)
    assert result.place[0] == pytest.approx(-15.0, abs=1e-6)


def test_no_nplus_area_is_not_applicable(tmp_path, kit, capsys):
    # N+ Activ in NWell is an n-tap, and N+ under PWell.block is outside the p-well.
    shapes = tie(*TIE) + [
        rect(ACTIV, 40, 0, 45, 5), rect(NWELL, 39, -1, 46, 6),
        rect(ACTIV, 60, 0, 65, 5), rect(PWELL_BLOCK, 59, -1, 66, 6),
    ]
    gds_path = write(tmp_path, shapes)
    result = results(gds_path, kit)["LU.b"]
    assert result.status == "N/A"
    assert result.margin is None

    status, lines = run([gds_path], capsys)
    assert status == 0
    assert "layout.gds LU.b N/A (no N+ Activ outside NWell)" in lines
    assert lines[-1] == "RULES PASS"


def test_nplus_without_a_tie_fails(tmp_path, kit, capsys):
    # pSD Activ inside NWell is no substrate tie.
    shapes = [rect(ACTIV, 0, 0, 5, 5)] + tie(10, 0, 10.5, 5) + [rect(NWELL, 9, -1, 11.5, 6)]
    gds_path = write(tmp_path, shapes)
    assert results(gds_path, kit)["LU.b"].status == "FAIL"

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "RULES FAIL"


def test_uncontacted_tie_counts_for_the_kit_only(tmp_path, kit):
    shapes = tie(*TIE, contacted=False) + tie(30, 0, 30.5, 5) + [rect(ACTIV, 0.8, 0, 10.5, 5)]
    found = results(write(tmp_path, shapes), kit)
    assert found["LU.b"].status == "PASS"
    assert found["LU.b"].margin == pytest.approx(10.0, abs=1e-6)
    assert found["LU.b(contacted)"].status == "FAIL"
    assert found["LU.b(contacted)"].margin == pytest.approx(20.0 - 29.2, abs=1e-6)


# WIDE-LINE SPACING

@pytest.mark.parametrize("name, layer, width, run, limit", SPACING, ids=SPACING_IDS)
@pytest.mark.parametrize("under, status", [(0, "PASS"), (1, "FAIL")])
def test_space_at_the_limit(tmp_path, kit, name, layer, width, run, limit, under, status):
    gap = round(limit - under * GRID, 3)
    shapes = lines_beside(layer, width + GRID, gap, run + 1.0)
    result = results(write(tmp_path, shapes), kit)[name]
    assert result.status == status
    assert result.margin == pytest.approx(-under * GRID, abs=1e-6)
    assert result.place[0] == pytest.approx(width + GRID + gap / 2, abs=1e-6)


@pytest.mark.parametrize("name, layer, width, run, limit", SPACING, ids=SPACING_IDS)
@pytest.mark.parametrize("extra, status", [(0, "N/A"), (GRID, "FAIL")])
def test_wide_only_past_the_width(tmp_path, kit, name, layer, width, run, limit, extra, status):
    shapes = lines_beside(layer, round(width + extra, 3), round(limit - GRID, 3), run + 1.0)
    assert results(write(tmp_path, shapes), kit)[name].status == status


@pytest.mark.parametrize("name, layer, width, run, limit", SPACING, ids=SPACING_IDS)
@pytest.mark.parametrize("extra, status", [(0, "N/A"), (GRID, "FAIL")])
def test_run_only_past_the_threshold(tmp_path, kit, name, layer, width, run, limit, extra, status):
    shapes = lines_beside(layer, width + GRID, round(limit - GRID, 3), round(run + extra, 3))
    assert results(write(tmp_path, shapes), kit)[name].status == status


@pytest.mark.parametrize("name, layer, width, run, limit", SPACING, ids=SPACING_IDS)
def test_space_between_two_wide_lines(tmp_path, kit, name, layer, width, run, limit):
    # The kit's deck, with its shielded separation check, misses this pair.
    gap = round(limit - GRID, 3)
    near = width + GRID
    shapes = [rect(layer, 0, 0, near, run + 1.0), rect(layer, near + gap, 0, 2 * near + gap, run + 1.0)]
    result = results(write(tmp_path, shapes), kit)[name]
    assert result.status == "FAIL"
    assert result.margin == pytest.approx(-GRID, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_space_reports_the_narrower_of_two_gaps(tmp_path, kit, reverse):
    wide = rect(METAL1, 0, 0, 0.5, 4)
    left = rect(METAL1, -0.25 - 0.2, 0, -0.25, 4)
    right = rect(METAL1, 0.5 + 0.23, 0, 0.5 + 0.23 + 0.2, 4)
    shapes = [right, wide, left] if reverse else [left, wide, right]
    result = results(write(tmp_path, shapes), kit)["M1.e"]
    assert result.status == "PASS"
    assert result.margin == pytest.approx(0.01, abs=1e-6)
    assert result.place[0] == pytest.approx(0.615, abs=1e-6)


def test_metal_between_the_lines_shortens_the_run(tmp_path, kit):
    # The far line faces the wide one over 3 um, but two short stubs in the gap leave no open
    # stretch above 1 um, and each stub runs 0.9 um only.
    shapes = [
        rect(METAL1, 0, 0, 0.5, 3), rect(METAL1, 1.2, 0, 1.4, 3),
        rect(METAL1, 0.7, 0.25, 0.9, 1.15), rect(METAL1, 0.7, 1.35, 0.9, 2.25),
    ]
    result = results(write(tmp_path, shapes), kit)["M1.e"]
    assert result.status == "N/A"


def test_inductor_area_is_exempt_from_tm2_spacing(tmp_path, kit):
    shapes = lines_beside(TOPMETAL2, 6.0, 4.0, 52.0) + [rect(IND, -1, -1, 7, 55)]
    assert results(write(tmp_path, shapes), kit)["TM2.bR"].status == "N/A"


def test_metal_at_an_angle_is_not_measured(tmp_path, capsys):
    shapes = [rect(METAL1, 0, 0, 0.5, 3), gdstk.Polygon([(2, 0), (3, 0), (3, 1)], layer=8, datatype=0)]
    status, lines = run([write(tmp_path, shapes)], capsys)
    assert status == 1
    assert "ERROR Metal1 has edges at an angle" in lines[0]
    assert lines[-1] == "RULES FAIL"


# BROKEN INPUT

def test_missing_layout_fails(tmp_path, capsys):
    status, lines = run([tmp_path / "absent.gds"], capsys)
    assert status == 1
    absent = tmp_path / "absent.gds"
    assert lines == [f"layout {absent}: ERROR {absent}: no such GDS file", "RULES FAIL"]


@pytest.mark.parametrize("cut", [None, 40])
def test_garbled_layout_fails(tmp_path, capsys, cut):
    gds_path = write(tmp_path, lines_beside(METAL1, 0.5, 0.5, 2.0))
    data = gds_path.read_bytes()
    gds_path.write_bytes(data[:cut] if cut else b"not a layout at all" + data)

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert "ERROR" in lines[0]
    assert lines[-1] == "RULES FAIL"


def test_layout_without_a_top_cell_fails(tmp_path, capsys):
    gds_path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(gds_path)
    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[0].endswith("no top cell")
    assert lines[-1] == "RULES FAIL"


def test_one_failing_layout_fails_the_run(tmp_path, capsys):
    passing = write(tmp_path, lines_beside(METAL1, 0.5, 0.5, 2.0), name="passing")
    failing = write(tmp_path, lines_beside(METAL1, 0.5, 0.2, 2.0), name="failing")
    status, lines = run([passing, failing], capsys)
    assert status == 1
    assert "passing.gds M1.e PASS" in "\n".join(lines)
    assert "failing.gds M1.e FAIL" in "\n".join(lines)
    assert lines[-1] == "RULES FAIL"


def test_crash_fails(tmp_path, capsys, monkeypatch):
    def broken(*arguments):
        raise ValueError("broken")

    monkeypatch.setattr(rules, "check_spacing", broken)
    status, lines = run([write(tmp_path, lines_beside(METAL1, 0.5, 0.5, 2.0))], capsys)
    assert status == 1
    assert lines[-2:] == ["ERROR ValueError: broken", "RULES FAIL"]


def test_no_layout_given_fails(capsys):
    status, lines = run([], capsys)
    assert status == 2
    assert lines[-1] == "RULES FAIL"


def test_command_line_module(tmp_path):
    gds_path = write(tmp_path, tie(*TIE) + [rect(ACTIV, 0.8, 0, 10.5, 5)] + lines_beside(METAL2, 0.5, 0.3, 2.0))
    completed = subprocess.run(
        [sys.executable, "-m", "keibridge.checks.sg13g2_rules", str(gds_path)],
        cwd=REPOSITORY, capture_output=True, text=True, timeout=60,
    )
    lines = completed.stdout.splitlines()
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert len(lines) == 2 + len(rules.SPACING_RULES) + 2
    assert "layout.gds M2.e PASS margin +0.060 um at 0.650,2.000" in completed.stdout
    assert lines[-1] == "RULES PASS"

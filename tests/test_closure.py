import gzip
import json
import random
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from keibridge.checks import closure

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
MET1 = (68, 20)
DIFF = (65, 20)

REPOSITORY = Path(__file__).resolve().parents[1]
OUTER = (0.0, 0.0, 10.0, 10.0)
INNER = [1.5, 1.5, 8.5, 8.5]
IMPLANT_ENCLOSURE = 0.125


# FIXTURE LAYOUTS

def ring(outer, widths, layer, cut=None):
    x0, y0, x1, y1 = outer
    left, bottom, right, top = widths
    bars = [
        gdstk.rectangle((x0, y0), (x0 + left, y1)),
        gdstk.rectangle((x1 - right, y0), (x1, y1)),
        gdstk.rectangle((x0 + left, y0), (x1 - right, y0 + bottom)),
        gdstk.rectangle((x0 + left, y1 - top), (x1 - right, y1)),
    ]
    if cut is not None:
        bars = gdstk.boolean(bars, gdstk.rectangle(cut[:2], cut[2:]), "not")
    else:
        bars = gdstk.boolean(bars, [], "or")
    for bar in bars:
        bar.layer, bar.datatype = layer
    return bars


def box(corners, layer):
    return [gdstk.rectangle(corners[:2], corners[2:], layer=layer[0], datatype=layer[1])]


def tap_ring(
    outer=OUTER, widths=(0.5, 0.5, 0.5, 0.7), implant=PSDM, tap_cut=None, implant_cut=None
):
    x0, y0, x1, y1 = outer
    grow = IMPLANT_ENCLOSURE
    implant_outer = (x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    implant_widths = tuple(width + 2 * grow for width in widths)
    tap = ring(outer, widths, TAP, tap_cut)
    return tap + ring(implant_outer, implant_widths, implant, implant_cut)


def write_layout(tmp_path, shapes, cell="ring_nfet_a", stem=None, rings=None):
    library = gdstk.Library()
    top = library.new_cell(cell)
    top.add(*shapes)
    gds_path = tmp_path / f"{stem or cell}.gds"
    library.write_gds(gds_path)
    if rings is not None:
        write_declarations(gds_path, cell, rings)
    return gds_path


def write_declarations(gds_path, cell, rings):
    path = closure.declarations_path(gds_path)
    path.write_text(json.dumps({"cell": cell, "rings": rings}))
    return path


def body(inner=INNER, layers=(TAP, PSDM), name="body"):
    return {"name": name, "layers": [list(layer) for layer in layers], "inner": list(inner)}


def run(argv, capsys):
    status = closure.main([str(argument) for argument in argv])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def single(gds_path):
    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert len(results) == 1
    return results[0]


# CLOSED RINGS

@pytest.mark.parametrize(
    "widths, expected",
    [((0.5, 0.5, 0.5, 0.7), 0.5), ((0.7, 0.7, 0.7, 0.35), 0.35), ((0.42, 0.6, 0.6, 0.6), 0.42)],
)
def test_closed_ring_reports_narrowest_width(tmp_path, capsys, widths, expected):
    gds_path = write_layout(tmp_path, tap_ring(widths=widths), rings=[body()])

    result = single(gds_path)
    assert result.closed
    assert result.narrowest == pytest.approx(expected, abs=1e-9)

    status, lines = run([gds_path], capsys)
    assert status == 0
    assert f"ring body: closed, narrowest width {expected:.3f} um" in lines
    assert lines[-2] == f"narrowest ring: body {expected:.3f} um (cell ring_nfet_a)"
    assert lines[-1] == "CLOSURE PASS"


def test_ring_in_rotated_subcell_is_flattened(tmp_path):
    library = gdstk.Library()
    guard = library.new_cell("guard")
    guard.add(*tap_ring(outer=(-5, -5, 5, 5), widths=(0.5, 0.5, 0.5, 0.7)))
    top = library.new_cell("ring_nfet_a")
    top.add(gdstk.Reference(guard, origin=(5, 5), rotation=1.5707963267948966))
    gds_path = tmp_path / "ring_nfet_a.gds"
    library.write_gds(gds_path)
    write_declarations(gds_path, "ring_nfet_a", [body()])

    result = single(gds_path)
    assert result.closed
    assert result.narrowest == pytest.approx(0.5, abs=1e-9)


def test_inner_box_on_the_hole_edge_passes(tmp_path):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body(inner=[0.5, 0.5, 9.5, 9.3])])
    assert single(gds_path).closed


def test_device_tap_inside_the_hole_does_not_disturb_the_ring(tmp_path):
    shapes = tap_ring() + box((4, 4, 4.5, 6), TAP) + box((3.875, 3.875, 4.625, 6.125), PSDM)
    gds_path = write_layout(tmp_path, shapes, rings=[body()])
    assert single(gds_path).closed


def test_gzipped_layout_is_read(tmp_path, capsys):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body()])
    packed = tmp_path / "ring_nfet_a.gds.gz"
    packed.write_bytes(gzip.compress(gds_path.read_bytes()))
    gds_path.unlink()

    status, lines = run([packed], capsys)
    assert status == 0
    assert lines[-1] == "CLOSURE PASS"


# OPEN RINGS

@pytest.mark.parametrize("gap", [0.005, 0.001])
def test_gap_of_one_grid_step_fails(tmp_path, capsys, gap):
    cut = (9.4, 5.0, 10.1, 5.0 + gap)
    gds_path = write_layout(tmp_path, tap_ring(tap_cut=cut), rings=[body()])

    result = single(gds_path)
    assert not result.closed
    assert result.narrowest is None
    assert result.message == "OPEN (no loop around the inner box)"

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert "ring body: OPEN (no loop around the inner box)" in lines
    assert lines[-1] == "CLOSURE FAIL"
    assert not any(line.startswith("narrowest ring") for line in lines)


@pytest.mark.parametrize("bridge", [MET1, DIFF], ids=["met1", "diff"])
def test_gap_bridged_on_another_layer_fails(tmp_path, bridge):
    cut = (9.4, 5.0, 10.1, 5.3)
    shapes = tap_ring(tap_cut=cut) + box((9.4, 4.9, 10.1, 5.4), bridge)
    if bridge == MET1:
        shapes += ring(OUTER, (0.5, 0.5, 0.5, 0.7), MET1)
    gds_path = write_layout(tmp_path, shapes, rings=[body()])

    result = single(gds_path)
    assert not result.closed
    assert result.message.startswith("OPEN")


def test_gap_in_the_implant_only_fails(tmp_path):
    cut = (9.2, 5.0, 10.3, 5.005)
    gds_path = write_layout(tmp_path, tap_ring(implant_cut=cut), rings=[body()])

    result = single(gds_path)
    assert not result.closed
    assert result.message.startswith("OPEN")


def test_corner_contact_only_fails(tmp_path):
    shapes = (
        box((0, 0, 5, 0.5), TAP) + box((0, 0, 0.5, 10), TAP) + box((0, 9.5, 10, 10), TAP)
        + box((9.5, 5, 10, 10), TAP) + box((5, -0.5, 10, 0), TAP) + box((10, -0.5, 10.5, 5), TAP)
        + box((-1, -1, 11, 11), PSDM)
    )
    gds_path = write_layout(tmp_path, shapes, rings=[body()])

    result = single(gds_path)
    assert not result.closed


def test_hole_not_containing_the_inner_box_fails(tmp_path):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body(inner=[1.5, 1.5, 9.7, 8.5])])

    result = single(gds_path)
    assert not result.closed
    assert result.message == "FAIL (the hole does not contain the whole inner box)"


def test_off_grid_inner_box_rounds_outwards(tmp_path):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body(inner=[0.5, 0.5, 9.5002, 9.3])])
    assert not single(gds_path).closed


def test_filled_ring_fails(tmp_path):
    shapes = box((0, 0, 10, 10), TAP) + box((-1, -1, 11, 11), PSDM)
    gds_path = write_layout(tmp_path, shapes, rings=[body()])

    result = single(gds_path)
    assert not result.closed
    assert result.message == "OPEN (no hole around the inner box)"


# SECOND LOOPS AND SECOND HOLES

def test_crossbar_making_two_holes_fails(tmp_path):
    shapes = tap_ring() + box((0.4, 4.0, 9.6, 4.5), TAP) + box((0.2, 3.875, 9.8, 4.625), PSDM)
    gds_path = write_layout(tmp_path, shapes, rings=[body(inner=[1.5, 5.0, 8.5, 8.5])])

    result = single(gds_path)
    assert not result.closed
    assert result.message == "FAIL (the loop has 2 holes, one expected)"


def test_concentric_loops_of_one_material_fail(tmp_path):
    shapes = tap_ring() + tap_ring(outer=(1.0, 1.0, 9.0, 9.0), widths=(0.3, 0.3, 0.3, 0.3))
    gds_path = write_layout(tmp_path, shapes, rings=[body(inner=[2, 2, 8, 8])])

    result = single(gds_path)
    assert not result.closed
    assert result.message == "FAIL (2 loops around the inner box, one expected)"


# MISSING RINGS

def test_missing_declared_ring_fails(tmp_path, capsys):
    shield = {"name": "shield", "layers": [list(MET1)], "inner": INNER}
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body(), shield])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    states = [(result.name, result.closed) for result in results]
    assert states == [("body", True), ("shield", False)]
    assert results[1].message.startswith("MISSING")

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert "ring shield: MISSING (no 68/20 at or around the inner box)" in lines
    assert lines[-1] == "CLOSURE FAIL"


def test_ring_only_in_an_unplaced_cell_is_missing(tmp_path):
    library = gdstk.Library()
    library.new_cell("guard").add(*tap_ring())
    library.new_cell("ring_nfet_a").add(*box((4, 4, 6, 6), MET1))
    gds_path = tmp_path / "ring_nfet_a.gds"
    library.write_gds(gds_path)
    write_declarations(gds_path, "ring_nfet_a", [body()])

    result = single(gds_path)
    assert not result.closed
    assert result.message.startswith("MISSING")


# TWO RINGS

@pytest.mark.parametrize("order", ["inner first", "outer first"])
@pytest.mark.parametrize("inner_width, outer_width", [(0.3, 0.5), (0.6, 0.4)])
def test_two_rings_report_their_own_width_and_the_narrower(
    tmp_path, capsys, order, inner_width, outer_width
):
    ptap = tap_ring(outer=(1.0, 1.0, 9.0, 9.0), widths=(inner_width,) * 4, implant=PSDM)
    ntap = tap_ring(outer=(-1.0, -1.0, 11.0, 11.0), widths=(outer_width,) * 4, implant=NSDM)
    declared = [
        {"name": "ptap", "layers": [list(TAP), list(PSDM)], "inner": [2.5, 2.5, 7.5, 7.5]},
        {"name": "ntap", "layers": [list(TAP), list(NSDM)], "inner": [0.7, 0.7, 9.3, 9.3]},
    ]
    if order == "outer first":
        declared.reverse()
    gds_path = write_layout(tmp_path, ptap + ntap, cell="double_ring", rings=declared)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    widths = {result.name: result.narrowest for result in results}
    assert widths == pytest.approx({"ptap": inner_width, "ntap": outer_width}, abs=1e-9)
    narrower = "ptap" if inner_width < outer_width else "ntap"
    assert closure.narrowest(results).name == narrower

    status, lines = run([gds_path], capsys)
    assert status == 0
    assert f"ring ptap: closed, narrowest width {inner_width:.3f} um" in lines
    assert f"ring ntap: closed, narrowest width {outer_width:.3f} um" in lines
    width = min(inner_width, outer_width)
    assert lines[-2] == f"narrowest ring: {narrower} {width:.3f} um (cell double_ring)"
    assert lines[-1] == "CLOSURE PASS"


def test_narrowest_over_several_layouts(tmp_path, capsys):
    wide = write_layout(tmp_path, tap_ring(widths=(0.6,) * 4), cell="wide", rings=[body()])
    narrow_ring = tap_ring(widths=(0.45,) * 4)
    narrow = write_layout(tmp_path, narrow_ring, cell="narrow", rings=[body(name="guard")])

    for order in ([wide, narrow], [narrow, wide]):
        status, lines = run(order, capsys)
        assert status == 0
        assert lines[-2] == "narrowest ring: guard 0.450 um (cell narrow)"


# BROKEN INPUTS

def test_random_bytes_as_gds_fail(tmp_path, capsys):
    gds_path = tmp_path / "ring_nfet_a.gds"
    gds_path.write_bytes(random.Random(7).randbytes(4096))
    write_declarations(gds_path, "ring_nfet_a", [body()])

    with pytest.raises(closure.ClosureError, match="not a GDS stream"):
        closure.check(gds_path, closure.declarations_path(gds_path))
    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


@pytest.mark.parametrize("content", ["truncated", "header and noise", "empty"])
def test_damaged_gds_fails(tmp_path, capsys, content):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body()])
    whole = gds_path.read_bytes()
    damaged = {
        "truncated": whole[: len(whole) // 2],
        "header and noise": whole[:6] + random.Random(11).randbytes(512),
        "empty": b"",
    }[content]
    gds_path.write_bytes(damaged)

    with pytest.raises(closure.ClosureError):
        closure.check(gds_path, closure.declarations_path(gds_path))
    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


def test_missing_gds_fails(tmp_path, capsys):
    gds_path = tmp_path / "ring_nfet_a.gds"
    write_declarations(gds_path, "ring_nfet_a", [body()])

    with pytest.raises(closure.ClosureError, match="no such GDS file"):
        closure.check(gds_path, closure.declarations_path(gds_path))
    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


def test_missing_top_cell_fails(tmp_path, capsys):
    gds_path = write_layout(tmp_path, tap_ring(), cell="other", stem="ring_nfet_a")
    write_declarations(gds_path, "ring_nfet_a", [body()])

    with pytest.raises(closure.ClosureError, match="top cell ring_nfet_a not in the layout"):
        closure.check(gds_path, closure.declarations_path(gds_path))
    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


def test_missing_declarations_fail(tmp_path, capsys):
    gds_path = write_layout(tmp_path, tap_ring())

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert "no ring declarations file" in lines[0]
    assert lines[-1] == "CLOSURE FAIL"


PLAIN_RING = {"name": "body", "layers": [list(TAP)], "inner": [1, 1, 2, 2]}


def declared(*rings):
    return json.dumps({"cell": "ring_nfet_a", "rings": list(rings)})


def altered(**change):
    entry = dict(PLAIN_RING, **change)
    return {key: value for key, value in entry.items() if value is not None}


GARBLED_DECLARATIONS = {
    "not json": '{"cell": "ring_nfet_a", "rings": [',
    "binary": "\x00\x01\x02",
    "a list": "[]",
    "no rings": declared(),
    "rings not a list": json.dumps({"cell": "ring_nfet_a", "rings": PLAIN_RING}),
    "no cell": json.dumps({"rings": [PLAIN_RING]}),
    "no inner": declared(altered(inner=None)),
    "flat box": declared(altered(inner=[1, 1, 1, 2])),
    "text coordinate": declared(altered(inner=["1", 1, 2, 2])),
    "infinite coordinate": declared(altered(inner=[1, 1, 2, float("inf")])),
    "no layers": declared(altered(layers=[])),
    "bad layer": declared(altered(layers=[[65]])),
    "boolean layer": declared(altered(layers=[[True, 44]])),
    "misspelt key": declared(altered(inners=[1, 1, 2, 2])),
    "twice": declared(PLAIN_RING, PLAIN_RING),
}


@pytest.mark.parametrize("text", GARBLED_DECLARATIONS.values(), ids=GARBLED_DECLARATIONS.keys())
def test_garbled_declarations_fail(tmp_path, capsys, text):
    gds_path = write_layout(tmp_path, tap_ring())
    closure.declarations_path(gds_path).write_text(text)

    with pytest.raises(closure.ClosureError):
        closure.check(gds_path, closure.declarations_path(gds_path))
    status, lines = run([gds_path], capsys)
    assert status == 1
    assert "ERROR" in lines[0]
    assert lines[-1] == "CLOSURE FAIL"


def test_one_broken_layout_fails_the_whole_run(tmp_path, capsys):
    good = write_layout(tmp_path, tap_ring(), rings=[body()])
    status, lines = run([good, tmp_path / "absent.gds"], capsys)
    assert status == 1
    assert "ring body: closed, narrowest width 0.500 um" in lines
    assert lines[-1] == "CLOSURE FAIL"


# COMMAND LINE

def test_command_line(tmp_path):
    good = write_layout(tmp_path, tap_ring(), rings=[body()])
    command = [sys.executable, "-m", "keibridge.checks.closure"]

    passing = subprocess.run(command + [str(good)], cwd=REPOSITORY, capture_output=True, text=True)
    assert passing.returncode == 0, passing.stdout + passing.stderr
    assert passing.stdout.splitlines()[-1] == "CLOSURE PASS"

    empty = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True)
    assert empty.returncode == 2
    assert empty.stdout.splitlines()[-1] == "CLOSURE FAIL"

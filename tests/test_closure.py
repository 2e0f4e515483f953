import gzip
import json
import math
import os
import random
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from importlib import resources
from pathlib import Path

import gdstk
import pytest

from keibridge.build import SWEEPS, build
from keibridge.checks import closure
from keibridge.devices.shapes import Box
from keibridge.primitives.guardring import (
    RingCell, SpacingPair, build_ring_cell, build_spacing_pair, draw_ring,
)
from keibridge.tech import Tech, load

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
MET1 = (68, 20)
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
SKY130_MARKERS = ("poly_rs", "urpm")

REPOSITORY = Path(__file__).resolve().parents[1]
OUTER = (0.0, 0.0, 10.0, 10.0)
INNER = [1.5, 1.5, 8.5, 8.5]
HOLE = [0.5, 0.5, 9.5, 9.3]
IMPLANT_ENCLOSURE = 0.125
NWELL_ENCLOSURE = 0.33
GATE = (5.75, 5.5, 6.25, 6.5)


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


def device(gate=GATE):
    x0, y0, x1, y1 = gate
    return box((x0 - 0.75, y0, x1 + 0.75, y1), DIFF) + box((x0, y0 - 0.3, x1, y1 + 0.3), POLY)


def write_layout(tmp_path, shapes, cell="ring_nfet_a", stem=None, rings=None, devices=(GATE,)):
    library = gdstk.Library()
    top = library.new_cell(cell)
    top.add(*shapes)
    for gate in devices:
        top.add(*device(gate))
    gds_path = tmp_path / f"{stem or cell}.gds"
    library.write_gds(gds_path)
    if rings is not None:
        write_declarations(gds_path, cell, rings)
    return gds_path


def write_declarations(gds_path, cell, rings):
    path = closure.declarations_path(gds_path)
    path.write_text(json.dumps({"cell": cell, "rings": rings}))
    return path


def opening(outer, widths):
    x0, y0, x1, y1 = outer
    left, bottom, right, top = widths
    return [round(x0 + left, 4), round(y0 + bottom, 4), round(x1 - right, 4), round(y1 - top, 4)]


def body(inner=INNER, layers=(TAP, PSDM), name="body", hole=HOLE):
    return {"name": name, "layers": [list(layer) for layer in layers], "inner": list(inner), "hole": list(hole)}


def run(argv, capsys):
    status = closure.main([str(argument) for argument in argv])
    lines = capsys.readouterr().out.splitlines()
    return status, lines


def single(gds_path):
    results = closure.check(gds_path, closure.declarations_path(gds_path))
    rings = [result for result in results if isinstance(result, closure.RingResult)]
    assert len(rings) == 1
    return rings[0]


# CLOSED RINGS

@pytest.mark.parametrize(
    "widths, expected",
    [((0.5, 0.5, 0.5, 0.7), 0.5), ((0.7, 0.7, 0.7, 0.35), 0.35), ((0.42, 0.6, 0.6, 0.6), 0.42)],
)
def test_closed_ring_reports_narrowest_width(tmp_path, capsys, widths, expected):
    gds_path = write_layout(tmp_path, tap_ring(widths=widths), rings=[body(hole=opening(OUTER, widths))])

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
    guard.add(*device((-0.25, -1.0, 0.25, 1.0)))
    top = library.new_cell("ring_nfet_a")
    top.add(gdstk.Reference(guard, origin=(5, 5), rotation=1.5707963267948966))
    gds_path = tmp_path / "ring_nfet_a.gds"
    library.write_gds(gds_path)
    write_declarations(gds_path, "ring_nfet_a", [body(hole=[0.7, 0.5, 9.5, 9.5])])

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
    shield = {"name": "shield", "layers": [list(MET1)], "inner": INNER, "hole": HOLE}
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
    well = (-1.0 - NWELL_ENCLOSURE, -1.0 - NWELL_ENCLOSURE, 11.0 + NWELL_ENCLOSURE, 11.0 + NWELL_ENCLOSURE)
    ntap += ring(well, (outer_width + 2 * NWELL_ENCLOSURE,) * 4, NWELL)
    declared = [
        body([2.5, 2.5, 7.5, 7.5], (TAP, PSDM), "ptap", opening((1.0, 1.0, 9.0, 9.0), (inner_width,) * 4)),
        body([0.7, 0.7, 9.3, 9.3], (TAP, NSDM), "ntap", opening((-1.0, -1.0, 11.0, 11.0), (outer_width,) * 4)),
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
    wide_ring = tap_ring(widths=(0.6,) * 4)
    wide = write_layout(tmp_path, wide_ring, cell="wide", rings=[body(hole=opening(OUTER, (0.6,) * 4))])
    narrow_ring = tap_ring(widths=(0.45,) * 4)
    narrow_hole = opening(OUTER, (0.45,) * 4)
    narrow = write_layout(tmp_path, narrow_ring, cell="narrow", rings=[body(name="guard", hole=narrow_hole)])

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


PLAIN_RING = {"name": "body", "layers": [list(TAP)], "inner": [1, 1, 2, 2], "hole": [0.5, 0.5, 2.5, 2.5]}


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
    "no hole": declared(altered(hole=None)),
    "hole of three numbers": declared(altered(hole=[0.5, 0.5, 2.5])),
    "hole not a list": declared(altered(hole="0.5 0.5 2.5 2.5")),
    "text in the hole": declared(altered(hole=[0.5, "0.5", 2.5, 2.5])),
    "boolean in the hole": declared(altered(hole=[0.5, 0.5, True, 2.5])),
    "hole at infinity": declared(altered(hole=[0.5, 0.5, 2.5, float("inf")])),
    "flat hole": declared(altered(hole=[0.5, 2.5, 2.5, 2.5])),
    "turned hole": declared(altered(hole=[2.5, 0.5, 0.5, 2.5])),
    "misspelt hole": declared(altered(hole=None, holes=[0.5, 0.5, 2.5, 2.5])),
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


# LAYOUT FACTS AGAINST THE KIT

TECH = load("sky130")
MINIMUM_TAP = TECH.rule("tap_width")


def ring_spec(tap):
    return next(spec for spec in SWEEPS["sky130"] if isinstance(spec, RingCell) and spec.tap == tap)


def write_built(tmp_path, cell, declared):
    library = gdstk.Library()
    library.add(cell)
    gds_path = tmp_path / f"{cell.name}.gds"
    library.write_gds(gds_path)
    write_declarations(gds_path, declared["cell"], declared["rings"])
    return gds_path


def on_layer(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def extent(polygons):
    corners = [polygon.bounding_box() for polygon in polygons]
    return (
        min(low[0] for low, _ in corners), min(low[1] for low, _ in corners),
        max(high[0] for _, high in corners), max(high[1] for _, high in corners),
    )


def cut(cell, layer, *boxes):
    polygons = on_layer(cell, layer)
    cell.remove(*polygons)
    holes = [gdstk.rectangle(corners[:2], corners[2:]) for corners in boxes]
    cell.add(*gdstk.boolean(polygons, holes, "not", layer=layer[0], datatype=layer[1]))


def relayer(cell, old, new):
    for polygon in on_layer(cell, old):
        polygon.layer, polygon.datatype = new


def failures(results):
    return [result.line() for result in results if not result.closed]


def necked_ring(tmp_path, bottom=None, top=None):
    cell, declared = build_ring_cell(TECH, ring_spec("ptap"))
    x0, y0, x1, y1 = extent(on_layer(cell, TAP))
    middle = (x0 + x1) / 2
    notches = []
    if bottom is not None:
        notches.append((middle - 0.1, y0 - 0.1, middle + 0.1, y0 + ring_spec("ptap").width - bottom))
    if top is not None:
        notches.append((middle - 0.1, y1 - ring_spec("ptap").width + top, middle + 0.1, y1 + 0.1))
    cut(cell, TAP, *notches)
    return write_built(tmp_path, cell, declared)


def test_minimum_tap_width_is_the_kit_rule():
    assert MINIMUM_TAP == pytest.approx(0.15)


@pytest.mark.parametrize("neck", [0.005, MINIMUM_TAP - 0.005])
def test_neck_below_the_minimum_tap_width_fails(tmp_path, capsys, neck):
    gds_path = necked_ring(tmp_path, bottom=neck)

    result = single(gds_path)
    assert not result.closed
    assert result.message.startswith(f"NARROW (narrowest width {neck:.3f} um")
    assert f"minimum tap width {MINIMUM_TAP:.3f} um" in result.message

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


def test_neck_at_the_minimum_tap_width_passes(tmp_path, capsys):
    gds_path = necked_ring(tmp_path, bottom=MINIMUM_TAP)

    result = single(gds_path)
    assert result.closed
    assert result.narrowest == pytest.approx(MINIMUM_TAP, abs=1e-9)
    status, lines = run([gds_path], capsys)
    assert status == 0
    assert lines[-1] == "CLOSURE PASS"


@pytest.mark.parametrize("bottom, top", [(0.2, 0.25), (0.25, 0.2), (0.145, 0.3), (0.3, 0.145)])
def test_narrower_of_two_necks_is_reported(tmp_path, bottom, top):
    result = single(necked_ring(tmp_path, bottom=bottom, top=top))
    assert result.narrowest == pytest.approx(min(bottom, top), abs=1e-9)
    assert result.closed == (min(bottom, top) >= MINIMUM_TAP)


def test_device_moved_out_of_its_ring_fails(tmp_path, capsys):
    cell, declared = build_ring_cell(TECH, ring_spec("ptap"))
    for polygon in on_layer(cell, DIFF) + on_layer(cell, POLY):
        polygon.translate(30, 0)
    gds_path = write_built(tmp_path, cell, declared)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    lines = failures(results)
    assert "ring body: FAIL (no device, poly over diff or resistor poly, in the declared inner box)" in lines
    assert any(line.startswith("device gate@") and "OUTSIDE (in no closed p-tap ring" in line for line in lines)

    status, printed = run([gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


def test_device_outside_every_ring_fails(tmp_path):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body()], devices=[GATE, (15.0, 5.0, 15.5, 6.0)])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == ["device gate@15.250,5.500: OUTSIDE (in no closed p-tap ring)"]


@pytest.mark.parametrize("tap, wrong", [("ntap", PSDM), ("ptap", NSDM)], ids=["ptap in nwell", "ntap outside nwell"])
def test_ring_of_the_wrong_tap_type_fails(tmp_path, capsys, tap, wrong):
    cell, declared = build_ring_cell(TECH, ring_spec(tap))
    right = NSDM if tap == "ntap" else PSDM
    relayer(cell, right, wrong)
    declared["rings"][0]["layers"] = [list(TAP), list(wrong)]
    gds_path = write_built(tmp_path, cell, declared)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    (ring_result,) = [result for result in results if isinstance(result, closure.RingResult)]
    assert not ring_result.closed
    if tap == "ntap":
        assert ring_result.message.startswith("WRONG TAP (p-tap ring, tap AND psdm, lies in n-well")
    else:
        assert ring_result.message.startswith("WRONG TAP (n-tap ring, tap AND nsdm, lies outside n-well")
    needed = "n-tap" if tap == "ntap" else "p-tap"
    assert any(f"OUTSIDE (in no closed {needed} ring, inside only body of the wrong type" in line
               for line in failures(results))

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


def test_good_ntap_ring_around_a_device_outside_nwell_fails(tmp_path):
    well = ring((-0.33, -0.33, 10.33, 10.33), (1.16, 1.16, 1.16, 1.36), NWELL)
    rings = [body(layers=(TAP, NSDM))]
    gds_path = write_layout(tmp_path, tap_ring(implant=NSDM) + well, rings=rings)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert single(gds_path).closed
    assert failures(results) == [
        "device gate@6.000,6.000: OUTSIDE (in no closed p-tap ring, "
        "inside only body of the wrong type for its p-substrate)"
    ]


def test_gate_across_the_nwell_edge_fails(tmp_path):
    half_well = box((5.0, 0.0, 12.0, 10.0), NWELL)
    gds_path = write_layout(tmp_path, tap_ring() + half_well, rings=[body()], devices=[(4.75, 5.5, 5.25, 6.5)])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert "device gate@5.000,6.000: FAIL (gate straddles the n-well edge)" in failures(results)


def test_tap_loop_under_both_implants_fails(tmp_path):
    shapes = tap_ring() + box((-1, -1, 11, 11), NSDM)
    gds_path = write_layout(tmp_path, shapes, rings=[body()])
    assert single(gds_path).message == "FAIL (tap loop under both psdm and nsdm)"


@pytest.mark.parametrize("layers", [(TAP,), (TAP, PSDM, MET1)], ids=["tap only", "with met1"])
def test_declared_layers_other_than_the_kit_material_fail(tmp_path, layers):
    shapes = tap_ring() + ring(OUTER, (0.5, 0.5, 0.5, 0.7), MET1)
    gds_path = write_layout(tmp_path, shapes, rings=[body(layers=layers)])

    declared = " AND ".join(f"{layer}/{datatype}" for layer, datatype in layers)
    assert single(gds_path).message == (
        f"FAIL (declared as {declared}, but the kit's p-tap material is 65/44 AND 94/20 (tap AND psdm))"
    )


# RINGS THE DECLARATIONS LEAVE OUT

def spacing_pair(tmp_path, second=None, declare_second=False):
    spec = next(spec for spec in SWEEPS["sky130"] if isinstance(spec, SpacingPair))
    cell, declared = build_spacing_pair(TECH, spec)
    taps = on_layer(cell, TAP)
    middle = sum(extent(taps)[0::2]) / 2
    x0, y0, x1, y1 = extent([polygon for polygon in taps if polygon.bounding_box()[0][0] > middle])
    if second == "open":
        cut(cell, TAP, (x1 - 1.0, (y0 + y1) / 2, x1 + 0.1, (y0 + y1) / 2 + TECH.grid))
    if second == "narrow":
        cut(cell, TAP, (x1 - 0.1, (y0 + y1) / 2, x1 + 0.1, (y0 + y1) / 2 + 0.2))
        cut(cell, TAP, (x1 - spec.ring.width + 0.1, (y0 + y1) / 2, x1 + 0.1, (y0 + y1) / 2 + 0.2))
    if not declare_second:
        declared["rings"] = declared["rings"][:1]
    return write_built(tmp_path, cell, declared), spec


def test_both_rings_of_the_spacing_pair_pass(tmp_path, capsys):
    gds_path, _ = spacing_pair(tmp_path, declare_second=True)
    status, lines = run([gds_path], capsys)
    assert status == 0
    assert [line for line in lines if line.startswith("ring ")] == [
        "ring body1: closed, narrowest width 0.500 um",
        "ring body2: closed, narrowest width 0.500 um",
    ]


def test_undeclared_closed_ring_is_checked_and_passes(tmp_path, capsys):
    gds_path, _ = spacing_pair(tmp_path)
    status, lines = run([gds_path], capsys)
    assert status == 0
    undeclared = [line for line in lines if line.startswith("ring ntap@")]
    assert len(undeclared) == 1
    assert undeclared[0].endswith("closed, narrowest width 0.500 um (not declared)")


def test_undeclared_open_ring_fails(tmp_path, capsys):
    gds_path, _ = spacing_pair(tmp_path, second="open")

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    lines = failures(results)
    assert any(line.startswith("ring tap@") and ": OPEN (tap reaches round gate@" in line for line in lines)
    assert any(line.startswith("device ") and "OUTSIDE (in no closed n-tap ring" in line for line in lines)
    assert not any(line.startswith("ring body1") for line in lines)

    status, printed = run([gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


def test_undeclared_narrow_ring_fails(tmp_path):
    gds_path, spec = spacing_pair(tmp_path, second="narrow")

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    lines = failures(results)
    assert len(lines) == 2
    assert lines[0].startswith("ring ntap@")
    assert ": NARROW (narrowest width 0.100 um" in lines[0]
    assert lines[1].startswith("device ") and "UNGUARDED (its n-tap ring ntap@" in lines[1]


def test_one_loop_declared_as_two_rings_fails(tmp_path):
    shapes = tap_ring(outer=(0, 0, 20, 10))
    hole = opening((0, 0, 20, 10), (0.5, 0.5, 0.5, 0.7))
    rings = [body(inner=[4, 4, 8, 8], name="left", hole=hole), body(inner=[12, 4, 16, 8], name="right", hole=hole)]
    gds_path = write_layout(tmp_path, shapes, rings=rings, devices=[GATE, (13.75, 5.5, 14.25, 6.5)])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "ring left: FAIL (its loop is also declared as ring right)",
        "ring right: FAIL (its loop is also declared as ring left)",
    ]


def test_open_ring_inside_a_closed_one_fails(tmp_path):
    inner_ring = tap_ring(outer=(2, 2, 8, 8), widths=(0.5,) * 4, tap_cut=(7.4, 4.0, 8.1, 4.005))
    shapes = tap_ring(outer=(-2, -2, 12, 12), widths=(0.5,) * 4) + inner_ring
    gds_path = write_layout(tmp_path, shapes, rings=[body(inner=[3, 3, 7, 7], hole=[-1.5, -1.5, 11.5, 11.5])])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "ring tap@2.000,2.000: OPEN (tap reaches round gate@6.000,6.000 but does not close into a loop)"
    ]


def test_stray_tap_outside_every_ring_fails(tmp_path):
    shapes = tap_ring() + box((12, 0, 12.5, 10), TAP) + box((11.875, -0.125, 12.625, 10.125), PSDM)
    gds_path = write_layout(tmp_path, shapes, rings=[body()])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == ["ring tap@12.000,0.000: OPEN (tap outside every tap loop does not close into a loop)"]


def test_device_inside_two_undeclared_rings_of_its_type_fails(tmp_path):
    shapes = tap_ring() + tap_ring(outer=(-3, -3, 13, 13), widths=(0.5,) * 4) + ring(OUTER, (0.5,) * 4, MET1)
    shield = body(layers=(MET1,), name="shield", hole=opening(OUTER, (0.5,) * 4))
    gds_path = write_layout(tmp_path, shapes, rings=[shield])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "device gate@6.000,6.000: FAIL (inside 2 p-tap rings ptap@-3.000,-3.000, ptap@0.000,0.000, one expected)"
    ]


# DECLARED RING REPLACED BY ANOTHER LOOP

def ring_moved_out(tmp_path, distance):
    spec = ring_spec("ptap")
    cell, declared = build_ring_cell(TECH, spec)
    x0, y0, x1, y1 = extent(on_layer(cell, TAP))
    cell.remove(*on_layer(cell, TAP), *on_layer(cell, PSDM))
    draw_ring(cell, TECH, "ptap", Box(x0, y0, x1, y1).grown(distance), spec.width)
    return write_built(tmp_path, cell, declared)


@pytest.mark.parametrize("distance, message", [
    (6.0, "ring body: MISSING ("),
    (2.0, "ring body: MISSING (no 65/44 AND 94/20 loop with its hole at "),
])
def test_declared_ring_gone_inside_an_undeclared_one_fails(tmp_path, capsys, distance, message):
    gds_path = ring_moved_out(tmp_path, distance)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    lines = failures(results)
    assert len(lines) == 1
    assert lines[0].startswith(message)
    assert any(result.closed and result.line().startswith("ring ptap@") for result in results)

    status, printed = run([gds_path], capsys)
    assert status == 1
    assert printed[-1] == "CLOSURE FAIL"


def ring_redrawn(tmp_path, step):
    spec = ring_spec("ptap")
    cell, declared = build_ring_cell(TECH, spec)
    cell.remove(*on_layer(cell, TAP), *on_layer(cell, PSDM))
    hole = declared["rings"][0]["hole"]
    x0, y0 = (round(value - step, 4) for value in hole[:2])
    x1, y1 = (round(value + step, 4) for value in hole[2:])
    draw_ring(cell, TECH, "ptap", Box(x0, y0, x1, y1), spec.width)
    return write_built(tmp_path, cell, declared), hole


@pytest.mark.parametrize("step", [0.0, TECH.grid, -TECH.grid], ids=["as built", "one step out", "one step in"])
def test_built_ring_redrawn_off_its_hole_fails(tmp_path, step):
    gds_path, hole = ring_redrawn(tmp_path, step)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    (result,) = [result for result in results if result.name == "body"]
    assert result.closed == (step == 0.0)
    if step:
        x0, y0, x1, y1 = hole
        declared = f"{x0:.3f},{y0:.3f} to {x1:.3f},{y1:.3f}"
        found = f"{x0 - step:.3f},{y0 - step:.3f} to {x1 + step:.3f},{y1 + step:.3f}"
        assert result.message == (
            f"MISSING (no 65/44 AND 94/20 loop with its hole at {declared}, "
            f"the loop around the inner box has its hole at {found})"
        )
        assert failures(results) == [result.line()]
        assert any(result.closed and result.line().startswith("ring ptap@") for result in results)


HOLE_SHIFTS = [
    (edge, shift) for edge in range(4) for shift in (TECH.grid, -TECH.grid, 0.001, -0.001, 0.0006, -0.0006)
]


@pytest.mark.parametrize("edge, shift", [(0, 0.0), (0, 0.0004), (3, -0.0004)] + HOLE_SHIFTS)
def test_hole_off_the_declared_hole_fails(tmp_path, capsys, edge, shift):
    hole = list(HOLE)
    hole[edge] = round(hole[edge] + shift, 4)
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body(hole=hole)])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    (result,) = [result for result in results if result.name == "body"]
    passes = abs(shift) < 0.0005
    assert result.closed == passes
    if not passes:
        declared = [round(value, 3) for value in hole]
        assert result.message == (
            f"MISSING (no 65/44 AND 94/20 loop with its hole at "
            f"{declared[0]:.3f},{declared[1]:.3f} to {declared[2]:.3f},{declared[3]:.3f}, "
            "the loop around the inner box has its hole at 0.500,0.500 to 9.500,9.300)"
        )
        assert failures(results) == [result.line()]
        assert [result.line() for result in results if result.name.startswith("ptap@")] == [
            "ring ptap@0.000,0.000: closed, narrowest width 0.500 um (not declared)"
        ]

    status, lines = run([gds_path], capsys)
    assert status == (0 if passes else 1)
    assert lines[-1] == ("CLOSURE PASS" if passes else "CLOSURE FAIL")


def test_inner_box_far_inside_the_declared_hole_passes(tmp_path):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body(inner=[5.505, 5.3, 6.7, 6.7])])
    assert single(gds_path).closed


def test_spacing_pair_holes_move_with_their_inner_boxes():
    spec = next(spec for spec in SWEEPS["sky130"] if isinstance(spec, SpacingPair))
    _, declared = build_spacing_pair(TECH, spec)
    first, second = declared["rings"]
    shift = second["inner"][0] - first["inner"][0]
    assert shift > 0
    assert second["hole"] == pytest.approx([first["hole"][0] + shift, first["hole"][1],
                                            first["hole"][2] + shift, first["hole"][3]], abs=1e-9)
    for ring in (first, second):
        x0, y0, x1, y1 = ring["hole"]
        assert x0 < ring["inner"][0] and y0 < ring["inner"][1] and x1 > ring["inner"][2] and y1 > ring["inner"][3]


def test_loop_holding_a_gate_outside_the_inner_box_fails(tmp_path):
    shapes = tap_ring(outer=(0.0, 0.0, 12.0, 10.0))
    devices = [GATE, (9.75, 5.5, 10.25, 6.5)]
    rings = [body(inner=[4, 4, 8, 8], hole=opening((0.0, 0.0, 12.0, 10.0), (0.5, 0.5, 0.5, 0.7)))]
    gds_path = write_layout(tmp_path, shapes, rings=rings, devices=devices)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "ring body: FAIL (its loop also holds gate@10.000,6.000, outside the declared inner box)"
    ]


# OPEN TAP SHAPES INSIDE A RING

def tap_shape(*boxes):
    shapes = []
    for corners in boxes:
        x0, y0, x1, y1 = corners
        grow = IMPLANT_ENCLOSURE
        shapes += box(corners, TAP) + box((x0 - grow, y0 - grow, x1 + grow, y1 + grow), PSDM)
    return shapes


@pytest.mark.parametrize(
    "right_arm, place", [(3.5, "2.000,2.400"), (2.5, "2.150,2.400")], ids=["equal arms", "short arm"]
)
def test_empty_open_loop_inside_a_closed_ring_fails(tmp_path, capsys, right_arm, place):
    u_shape = tap_shape((1.0, 1.0, 3.0, 1.3), (1.0, 1.0, 1.3, 3.5), (2.7, 1.0, 3.0, right_arm))
    gds_path = write_layout(tmp_path, tap_ring() + u_shape, rings=[body()])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        f"ring tap@1.000,1.000: OPEN (tap reaches round an empty area at {place} but does not close into a loop)"
    ]

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


def test_hook_turning_less_than_half_a_circle_is_a_device_tap(tmp_path):
    arm = gdstk.rectangle((0.0, 0.0), (0.3, 2.0)).rotate(-math.pi / 4).translate(2.7, 1.0)
    hook = gdstk.boolean(
        [gdstk.rectangle((1.0, 1.0), (3.0, 1.3)), gdstk.rectangle((1.0, 1.0), (1.3, 3.5)), arm],
        [], "or", layer=TAP[0], datatype=TAP[1],
    )
    implant = box((0.5, 0.5, 5.0, 4.0), PSDM)
    gds_path = write_layout(tmp_path, tap_ring() + hook + implant, rings=[body()])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == []


def test_l_shaped_tap_beside_a_gate_is_a_device_tap(tmp_path, capsys):
    l_shape = tap_shape((4.0, 4.0, 4.4, 8.0), (4.0, 4.0, 8.0, 4.4))
    gds_path = write_layout(tmp_path, tap_ring() + l_shape, rings=[body()])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == []
    assert single(gds_path).closed

    status, lines = run([gds_path], capsys)
    assert status == 0
    assert lines[-1] == "CLOSURE PASS"


# KIT OPTION

def test_unknown_kit_fails(tmp_path, capsys):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body()])

    with pytest.raises(closure.ClosureError, match="no technology table for kit 'nokit'"):
        closure.check(gds_path, closure.declarations_path(gds_path), kit="nokit")
    status, lines = run(["--kit", "nokit", gds_path], capsys)
    assert status == 2
    assert "no technology table for kit 'nokit'" in lines[0]
    assert lines[-1] == "CLOSURE FAIL"


def test_named_kit_passes(tmp_path, capsys):
    gds_path = write_layout(tmp_path, tap_ring(), rings=[body()])
    status, lines = run(["--kit", "sky130", gds_path], capsys)
    assert status == 0
    assert lines[-1] == "CLOSURE PASS"


# BUILT CELLS

def test_every_built_cell_passes(tmp_path, capsys):
    build("sky130", tmp_path)
    layouts = sorted((tmp_path / "gds" / "sky130").glob("*.gds"))
    assert len(layouts) == len(SWEEPS["sky130"])

    status, lines = run(layouts, capsys)
    assert status == 0, "\n".join(lines)
    assert lines[-1] == "CLOSURE PASS"
    assert not any(line.startswith("device ") for line in lines)


# RESISTOR BODIES

URPM = (79, 20)
POLY_RS = (66, 13)
UNIT_WIDTH = 0.69
ARRAY = (2.0, 4.5, 7.0)


def resistor(x, y0=2.0, y1=8.0, markers=(URPM, POLY_RS)):
    shapes = box((x, y0, x + UNIT_WIDTH, y1), POLY)
    if URPM in markers:
        shapes += box((x - 0.2, y0 - 0.2, x + UNIT_WIDTH + 0.2, y1 + 0.2), URPM)
    if POLY_RS in markers:
        inset = (y1 - y0) / 4
        shapes += box((x, y0 + inset, x + UNIT_WIDTH, y1 - inset), POLY_RS)
    return shapes


def resistor_array(places=ARRAY, markers=(URPM, POLY_RS)):
    return [shape for x in places for shape in resistor(x, markers=markers)]


def write_array(tmp_path, shapes, rings=None, devices=()):
    return write_layout(tmp_path, shapes, cell="resarray_stage2", rings=rings or [body()], devices=devices)


def found_devices(gds_path, tech=TECH):
    layout = closure.read_layout(gds_path)
    found = closure.survey(layout, layout.top_cell(), closure.kit_layers(tech))
    return [device.name for device in found.devices]


def stripped_table(kit="sky130", keep=()):
    table = tomllib.loads((resources.files("keibridge.tech") / "sky130.toml").read_text(encoding="utf-8"))
    table["kit"] = kit
    for name in SKY130_MARKERS:
        table["layers"].pop(name, None)
    for name, layer in keep:
        table["layers"][name] = {"gds": list(layer)}
    return table


@pytest.mark.parametrize(
    "markers", [(URPM, POLY_RS), (POLY_RS,), (URPM,)], ids=["urpm and poly rs", "poly rs only", "urpm only"]
)
def test_ring_holding_only_resistor_bodies_passes(tmp_path, capsys, markers):
    gds_path = write_array(tmp_path, tap_ring() + resistor_array(markers=markers))

    assert found_devices(gds_path) == ["resistor@2.345,5.000", "resistor@4.845,5.000", "resistor@7.345,5.000"]
    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == []
    assert single(gds_path).closed

    status, lines = run([gds_path], capsys)
    assert status == 0
    assert not any(line.startswith("device ") for line in lines)
    assert lines[-1] == "CLOSURE PASS"


def test_resistors_beside_a_gate_in_one_ring_pass(tmp_path):
    gds_path = write_array(tmp_path, tap_ring() + resistor_array((2.0, 3.5)), devices=[GATE])

    assert found_devices(gds_path) == ["resistor@2.345,5.000", "resistor@3.845,5.000", "gate@6.000,6.000"]
    assert failures(closure.check(gds_path, closure.declarations_path(gds_path))) == []


@pytest.mark.parametrize("markers", [(), (MET1,)], ids=["bare", "under met1"])
def test_poly_wire_in_a_ring_is_not_a_device(tmp_path, capsys, markers):
    wire = box((1.0, 4.0, 9.0, 4.5), POLY) + [shape for layer in markers for shape in box((0.8, 3.8, 9.2, 4.7), layer)]
    gds_path = write_array(tmp_path, tap_ring() + wire)

    assert found_devices(gds_path) == []
    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "ring body: FAIL (no device, poly over diff or resistor poly, in the declared inner box)"
    ]

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert lines[-1] == "CLOSURE FAIL"


@pytest.mark.parametrize("marker", [URPM, POLY_RS], ids=["urpm", "poly rs"])
@pytest.mark.parametrize("overlap", [0.0, 0.005], ids=["abutting", "one grid step"])
def test_marker_must_overlap_the_poly(tmp_path, marker, overlap):
    x0, y0, x1, y1 = (4.0, 2.0, 4.0 + UNIT_WIDTH, 8.0)
    shapes = box((x0, y0, x1, y1), POLY) + box((x1 - overlap, y0, x1 + 1.0, y1), marker)
    gds_path = write_array(tmp_path, tap_ring() + shapes)

    devices = found_devices(gds_path)
    results = closure.check(gds_path, closure.declarations_path(gds_path))
    if overlap:
        assert devices == [f"resistor@{x1 - overlap / 2:.3f},5.000"]
        assert failures(results) == []
    else:
        assert devices == []
        assert failures(results) == [
            "ring body: FAIL (no device, poly over diff or resistor poly, in the declared inner box)"
        ]


def test_marker_without_poly_is_not_a_device(tmp_path):
    shapes = box((2.0, 2.0, 8.0, 8.0), URPM) + box((3.0, 3.0, 7.0, 7.0), POLY_RS)
    gds_path = write_array(tmp_path, tap_ring() + shapes)
    assert found_devices(gds_path) == []


def test_resistor_outside_every_ring_fails(tmp_path, capsys):
    shapes = tap_ring() + resistor_array() + resistor(15.0)
    gds_path = write_array(tmp_path, shapes)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == ["device resistor@15.345,5.000: OUTSIDE (in no closed p-tap ring)"]

    status, lines = run([gds_path], capsys)
    assert status == 1
    assert "device resistor@15.345,5.000: OUTSIDE (in no closed p-tap ring)" in lines
    assert lines[-1] == "CLOSURE FAIL"


def test_resistors_and_a_gate_outside_are_counted_together(tmp_path):
    shapes = tap_ring() + resistor_array() + resistor(15.0) + resistor(17.0)
    gds_path = write_array(tmp_path, shapes, devices=[(19.75, 5.5, 20.25, 6.5)])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == ["device resistor@15.345,5.000: OUTSIDE (in no closed p-tap ring, 3 devices)"]


def test_several_resistors_outside_are_counted(tmp_path):
    shapes = tap_ring() + resistor_array() + resistor(15.0) + resistor(17.0)
    gds_path = write_array(tmp_path, shapes)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == ["device resistor@15.345,5.000: OUTSIDE (in no closed p-tap ring, 2 resistors)"]


WHOLE_WELL = box((-0.33, -0.33, 10.33, 10.33), NWELL)
RING_WELL = ring((-0.33, -0.33, 10.33, 10.33), (1.16, 1.16, 1.16, 1.36), NWELL)
INNER_WELL = box((1.5, 1.5, 8.5, 8.5), NWELL)


@pytest.mark.parametrize("tap, well, message", [
    ("ptap", [], None),
    ("ntap", WHOLE_WELL, None),
    ("ntap", RING_WELL, "OUTSIDE (in no closed p-tap ring, inside only body of the wrong type for its p-substrate, "
                   "3 resistors)"),
    ("ptap", INNER_WELL, "OUTSIDE (in no closed n-tap ring, inside only body of the wrong type for its n-well, "
                         "3 resistors)"),
], ids=["ptap ring on substrate", "ntap ring in nwell", "ntap ring outside nwell", "ptap ring round an nwell"])
def test_resistor_needs_the_tap_type_of_its_well(tmp_path, capsys, tap, well, message):
    implant = PSDM if tap == "ptap" else NSDM
    shapes = tap_ring(implant=implant) + resistor_array() + well
    gds_path = write_array(tmp_path, shapes, rings=[body(layers=(TAP, implant))])

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert single(gds_path).closed
    expected = [] if message is None else [f"device resistor@2.345,5.000: {message}"]
    assert failures(results) == expected

    status, lines = run([gds_path], capsys)
    assert status == (0 if message is None else 1)
    assert lines[-1] == ("CLOSURE PASS" if message is None else "CLOSURE FAIL")


def test_resistor_across_the_nwell_edge_fails(tmp_path):
    shapes = tap_ring() + resistor_array((4.5,)) + box((4.8, 1.0, 9.0, 9.0), NWELL)
    gds_path = write_array(tmp_path, shapes)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == ["device resistor@4.845,5.000: FAIL (resistor straddles the n-well edge)"]


def test_open_tap_round_a_resistor_fails(tmp_path):
    u_shape = tap_shape((1.0, 1.0, 3.0, 1.3), (1.0, 1.0, 1.3, 3.5), (2.7, 1.0, 3.0, 3.5))
    shapes = tap_ring() + u_shape + resistor(1.7, 1.6, 3.2)
    gds_path = write_array(tmp_path, shapes)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "ring tap@1.000,1.000: OPEN (tap reaches round resistor@2.045,2.400 but does not close into a loop)"
    ]


def test_loop_holding_a_resistor_outside_the_inner_box_fails(tmp_path):
    outer = (0.0, 0.0, 12.0, 10.0)
    shapes = tap_ring(outer=outer) + resistor_array((2.0, 4.5, 10.0))
    rings = [body(inner=[1.5, 1.5, 8.5, 8.5], hole=opening(outer, (0.5, 0.5, 0.5, 0.7)))]
    gds_path = write_array(tmp_path, shapes, rings=rings)

    results = closure.check(gds_path, closure.declarations_path(gds_path))
    assert failures(results) == [
        "ring body: FAIL (its loop also holds resistor@10.345,5.000, outside the declared inner box)"
    ]


# RESISTOR MARKERS IN THE KIT TABLE

@pytest.mark.parametrize("missing", SKY130_MARKERS)
def test_kit_table_without_a_resistor_marker_fails(tmp_path, capsys, monkeypatch, missing):
    kept = [(name, (1, 1)) for name in SKY130_MARKERS if name != missing]
    tech = Tech("nokit", stripped_table("nokit", kept))
    gds_path = write_array(tmp_path, tap_ring() + resistor_array())

    with pytest.raises(closure.ClosureError, match=f"kit nokit has no layer '{missing}'"):
        closure.check(gds_path, closure.declarations_path(gds_path), kit=tech)

    monkeypatch.setattr(closure.kit_tables, "load", lambda kit: tech)
    status, lines = run(["--kit", "nokit", gds_path], capsys)
    assert status == 2
    assert f"has no layer '{missing}'" in lines[0]
    assert lines[-1] == "CLOSURE FAIL"


def test_sky130_table_without_the_markers_takes_the_lyp_numbers():
    layers = closure.kit_layers(Tech("sky130", stripped_table()))
    assert layers.resistor_markers == ((66, 13), (79, 20))


@pytest.mark.parametrize("name", SKY130_MARKERS)
def test_kit_table_entry_wins_over_the_fallback(name):
    layers = closure.kit_layers(Tech("sky130", stripped_table(keep=[(name, (200, 7))])))
    assert layers.resistor_markers[SKY130_MARKERS.index(name)] == (200, 7)


def test_resistor_markers_match_the_kit_layer_file():
    lyp = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    sources = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source:
            sources[name.split(" - ")[0]] = tuple(int(number) for number in source.split("@")[0].split("/"))

    expected = {"poly_rs": sources["poly.res"], "urpm": sources["urpm"]}
    assert dict(zip(SKY130_MARKERS, closure.kit_layers(TECH).resistor_markers)) == expected
    assert closure.KIT_TABLE_FALLBACK["sky130"] == expected
    assert TECH.recipe("closure")["resistor_markers"] == list(SKY130_MARKERS)

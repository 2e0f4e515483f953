import dataclasses
import math
import random

import gdstk
import pytest

from keibridge.devices.mos import MosSize
from keibridge.devices.row import draw_mos
from keibridge.devices.shapes import GRID_TOLERANCE, Box, OffGridError, check_cell, label, rect
from keibridge.primitives.diffpair import DiffPair, build_pair, write_pair
from keibridge.primitives.guardring import RingCell, build_ring_cell, write_cell, write_ring_cell
from keibridge.primitives.mirror import CascodeMirror, build_mirror, write_mirror
from keibridge.tech import load

TECH = load("sky130")
STEP_NM = round(TECH.grid * 1000)
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


def ring(w=2.0, l=0.5, width=0.5, device=NFET, fingers=2):
    return RingCell("ring", MosSize(device, w=w, l=l, fingers=fingers), "ptap" if device == NFET else "ntap", width)


def pair(w=2.0, l=1.0, ring_width=0.5, device=NFET, fingers=4):
    return DiffPair("pair", device, w=w, l=l, fingers=fingers, tap="ptap" if device == NFET else "ntap",
                    ring_width=ring_width)


def mirror(w=2.0, l=1.0, cascode_l=0.5, ring_width=0.5, device=NFET, ratio=2):
    return CascodeMirror("mirror", device, w=w, l=l, cascode_l=cascode_l, ratio=ratio,
                         tap="ptap" if device == NFET else "ntap", ring_width=ring_width)


WRITERS = {RingCell: write_ring_cell, DiffPair: write_pair, CascodeMirror: write_mirror}
BUILDERS = {RingCell: build_ring_cell, DiffPair: build_pair, CascodeMirror: build_mirror}


def written(tmp_path, spec):
    gds = tmp_path / f"{spec.name}.gds"
    WRITERS[type(spec)](TECH, spec, gds, tmp_path / f"{spec.name}.spice")
    return gdstk.read_gds(gds, unit=1e-9)


def off_grid(library):
    """Vertices and label origins of a GDS read in nanometres that are no multiple of the grid step."""
    found = []
    for cell in library.top_level():
        for polygon in cell.get_polygons():
            found += [(polygon.layer, polygon.datatype, x, y) for x, y in polygon.points
                      if round(x) % STEP_NM or round(y) % STEP_NM]
        found += [(text.layer, text.texttype, *text.origin) for text in cell.get_labels()
                  if round(text.origin[0]) % STEP_NM or round(text.origin[1]) % STEP_NM]
    return found


def cut_sizes(library, layer):
    number, datatype = TECH.layer(layer)
    sizes = set()
    for cell in library.top_level():
        for polygon in cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            sizes.add((round(x1 - x0), round(y1 - y0)))
    return sizes


# ODD MULTIPLES OF THE GRID

ODD = [
    ring(width=0.505), ring(width=0.295), ring(l=0.505), ring(w=1.505),
    ring(w=0.425, l=0.755, width=0.555, device=PFET),
    pair(ring_width=0.505), pair(l=0.505), pair(w=1.505), pair(w=2.005, l=1.005, ring_width=0.555, device=PFET),
    mirror(ring_width=0.505), mirror(l=1.005), mirror(cascode_l=0.505), mirror(w=1.505),
    mirror(w=2.005, l=1.505, cascode_l=0.755, ring_width=0.555, device=PFET, ratio=1),
]


@pytest.mark.parametrize("spec", ODD, ids=repr)
def test_odd_sizes_are_written_on_the_grid(tmp_path, spec):
    library = written(tmp_path, spec)
    assert off_grid(library) == []
    contact = round(TECH.rule("licon_width") * 1000)
    assert cut_sizes(library, "licon") == {(contact, contact)}
    assert cut_sizes(library, "mcon") == {(contact, contact)}


def test_grid_test_sees_half_a_step(tmp_path):
    cell = gdstk.Cell("half")
    cell.add(gdstk.rectangle((0, 0), (172.5, 170)))
    cell.add(gdstk.Label("A", (2.5, 0)))
    library = gdstk.Library(unit=1e-9, precision=1e-10)
    library.add(cell)
    assert len(off_grid(library)) == 3


# WRITER GUARD

def test_box_on_the_grid_is_drawn():
    cell = gdstk.Cell("x")
    rect(cell, TECH, "licon", Box(0.005, 0.0, 0.175, 0.17))
    assert len(cell.polygons) == 1


@pytest.mark.parametrize("offset", [TECH.grid / 2, 2 * GRID_TOLERANCE])
def test_box_off_the_grid_is_refused(offset):
    with pytest.raises(OffGridError, match=r"licon box has a vertex off the 0\.005 um grid at \(0\.00"):
        rect(gdstk.Cell("x"), TECH, "licon", Box(offset, 0.0, 0.17, 0.17))


def test_float_noise_is_on_the_grid():
    cell = gdstk.Cell("x")
    rect(cell, TECH, "licon", Box(1e-9, 0.1 + 0.2, 0.17 - 1e-9, 0.47))
    assert len(cell.polygons) == 1


def test_label_lands_on_the_grid():
    cell = gdstk.Cell("x")
    label(cell, TECH, "met1", "A", 0.1025, 0.7525)
    (text,) = cell.labels
    assert all(abs(value / TECH.grid - round(value / TECH.grid)) < 1e-9 for value in text.origin)


def off_grid_cell(what):
    cell = gdstk.Cell("bad")
    rect(cell, TECH, "met1", Box(0, 0, 1, 1))
    if what == "polygon":
        cell.add(gdstk.rectangle((0, 0), (0.1725, 0.17), layer=66, datatype=44))
    elif what == "label":
        cell.add(gdstk.Label("A", (0.0025, 0.5), layer=68, texttype=5))
    elif what == "reference":
        part = gdstk.Cell("part")
        rect(part, TECH, "met1", Box(0, 0, 1, 1))
        cell.add(gdstk.Reference(part, (0.0025, 0)))
    return cell


@pytest.mark.parametrize("what", ["polygon", "label", "reference"])
def test_writer_refuses_a_cell_off_the_grid(tmp_path, what):
    gds = tmp_path / "bad.gds"
    with pytest.raises(OffGridError, match="off the 0.005 um grid"):
        write_cell(off_grid_cell(what), TECH, {"cell": "bad", "rings": []}, "", gds, tmp_path / "bad.spice")
    assert not gds.exists()


def test_writer_names_the_layer_and_the_place():
    with pytest.raises(OffGridError, match=r"layer 66/44 has a vertex off .* at \(0\.172500, 0\.000000\)"):
        check_cell(off_grid_cell("polygon"), TECH.grid)


def test_writer_writes_a_cell_on_the_grid(tmp_path):
    gds = tmp_path / "good.gds"
    write_cell(off_grid_cell("none"), TECH, {"cell": "good", "rings": []}, "", gds, tmp_path / "good.spice")
    assert gds.exists()


# REFUSED SIZES

@pytest.mark.parametrize("spec, message", [
    (ring(w=2.0025), "nfet_g5v0d10v5 W = 2.0025 um is off the kit's grid; it must be a multiple of 0.005 um"),
    (ring(l=0.5025), "nfet_g5v0d10v5 L = 0.5025 um is off the kit's grid"),
    (ring(width=0.5025), "ring width = 0.5025 um is off the kit's grid"),
    (ring(w=math.nan), "W = nan um is off the kit's grid"),
    (ring(l=math.inf), "L = inf um is off the kit's grid"),
    (pair(w=2.0025), "W = 2.0025 um is off"),
    (pair(l=1.0001), "L = 1.0001 um is off"),
    (pair(ring_width=0.5025), "ring width = 0.5025 um is off"),
    (mirror(w=2.0025), "W = 2.0025 um is off"),
    (mirror(l=1.0025), "L = 1.0025 um is off"),
    (mirror(cascode_l=0.5025), "cascode_l = 0.5025 um is off the kit's grid"),
    (mirror(ring_width=0.5025), "ring width = 0.5025 um is off"),
], ids=repr)
def test_size_off_the_grid_is_refused(spec, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        BUILDERS[type(spec)](TECH, spec)


@pytest.mark.parametrize("spec", [ring(w="2.0"), pair(l=None), mirror(cascode_l="0.5")], ids=repr)
def test_size_that_is_no_number_is_refused(spec):
    with pytest.raises(TypeError):
        BUILDERS[type(spec)](TECH, spec)


@pytest.mark.parametrize("spec, message", [
    (ring(w=0.415), "W = 0.415 um is below the kit's minimum of 0.42 um"),
    (ring(l=0.495), "L = 0.495 um is below the kit's minimum of 0.5 um"),
    (ring(width=0.285), "ring width = 0.285 um is below the 0.290 um"),
    (pair(w=0.415), "W = 0.415 um is below"),
    (pair(ring_width=0.285), "ring width = 0.285 um is below"),
    (mirror(l=0.495), "L = 0.495 um is below"),
    (mirror(cascode_l=0.495), "cascode_l = 0.495 um is below the kit's minimum of 0.5 um"),
    (mirror(ring_width=0.285), "ring width = 0.285 um is below"),
], ids=repr)
def test_size_below_the_kit_minimum_is_refused(spec, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        BUILDERS[type(spec)](TECH, spec)


@pytest.mark.parametrize("spec", [
    ring(w=0.42, l=0.5, width=0.29), pair(w=0.42, l=0.5, ring_width=0.29),
    mirror(w=0.42, l=0.5, cascode_l=0.5, ring_width=0.29),
], ids=repr)
def test_sizes_at_the_kit_minimum_are_drawn(spec):
    cell, _ = BUILDERS[type(spec)](TECH, spec)
    check_cell(cell, TECH.grid)


def test_device_origin_off_the_grid_is_refused():
    with pytest.raises(OffGridError):
        draw_mos(gdstk.Cell("x"), TECH, MosSize(NFET, w=2.0, l=0.5), x=0.0025)


# RANDOM DRAW
# A fixed seed keeps the draw the same from run to run; it samples the ranges and proves nothing beyond its sets.

def steps(rng, low, high):
    return round(rng.randint(round(low / TECH.grid), round(high / TECH.grid)) * TECH.grid, 3)


def random_specs(seed, count=20):
    rng = random.Random(seed)
    specs = []
    for index in range(count):
        device = rng.choice([NFET, PFET])
        specs.append(ring(w=steps(rng, 0.42, 5), l=steps(rng, 0.5, 3), width=steps(rng, 0.29, 1.5), device=device,
                          fingers=rng.randint(1, 4)))
        specs.append(pair(w=steps(rng, 0.42, 5), l=steps(rng, 0.5, 3), ring_width=steps(rng, 0.29, 1.5),
                          device=device, fingers=rng.choice([4, 8])))
        specs.append(mirror(w=steps(rng, 0.42, 5), l=steps(rng, 0.5, 3), cascode_l=steps(rng, 0.5, 2),
                            ring_width=steps(rng, 0.29, 1.5), device=device, ratio=rng.randint(1, 4)))
    return specs


def sizes(fields):
    for value in fields.values():
        if isinstance(value, dict):
            yield from sizes(value)
        elif isinstance(value, float):
            yield value


@pytest.mark.parametrize("kind", [RingCell, DiffPair, CascodeMirror], ids=lambda kind: kind.__name__)
def test_random_sizes_on_the_grid_are_written_on_the_grid(tmp_path, kind):
    specs = [spec for spec in random_specs(7) if isinstance(spec, kind)]
    assert len(specs) == 20
    odd = 0
    for spec in specs:
        assert off_grid(written(tmp_path, spec)) == [], spec
        odd += any(round(value / TECH.grid) % 2 for value in sizes(dataclasses.asdict(spec)))
    assert odd >= 10

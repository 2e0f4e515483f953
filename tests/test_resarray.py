import json
import os
import random
import re
import shutil
import subprocess
import tomllib
from collections import Counter, defaultdict
from dataclasses import replace
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from keibridge.build import SWEEPS
from keibridge.devices.shapes import check_cell
from keibridge.primitives.resarray import (DUMMY, ORDERS, ResArray, build_resarray, chains, ports, resarray_netlist,
                                           spread, unit_order, write_resarray)
from keibridge.tech import Tech, load

TECH = load("sky130")
REPO = Path(__file__).resolve().parents[1]
SWEEP = {spec.name: spec for spec in SWEEPS["sky130"] if isinstance(spec, ResArray)}
EPSILON = 1e-6


def written(tmp_path, spec):
    gds = tmp_path / f"{spec.name}.gds"
    write_resarray(TECH, spec, gds, tmp_path / f"{spec.name}.spice")
    return gds


def instances(netlist):
    lines = netlist.splitlines()
    assert lines[0].startswith(".subckt ") and lines[-1] == ".ends"
    found = []
    for line in lines[1:-1]:
        name, first, second, body, model, length = line.split()
        found.append((name, first, second, body, model, length))
    return found


class Shapes:
    """Boxes by layer and labels of a written array, in um, read back from its GDS."""

    def __init__(self, gds):
        library = gdstk.read_gds(gds)
        (self.cell,) = library.top_level()
        rings = json.loads(gds.with_suffix(".rings.json").read_text())
        (ring,) = rings["rings"]
        self.hole = ring["hole"]
        self.labels = {text.text: (text.origin, (text.layer, text.texttype)) for text in self.cell.labels}
        self.gds = gds

    def boxes(self, layer):
        number, datatype = TECH.layer(layer)
        found = []
        for polygon in self.cell.get_polygons(layer=number, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
        return sorted(found)

    def region(self, layer):
        layout = db.Layout()
        layout.read(str(self.gds))
        index = layout.layer(*TECH.layer(layer))
        return db.Region(layout.top_cell().begin_shapes_rec(index)).merged(), layout.dbu

    def links(self):
        """met2 pieces wholly inside the ring's hole, by track, with their lengths."""
        region, dbu = self.region("met2")
        left, bottom, right, top = self.hole
        tracks = defaultdict(list)
        for polygon in region.each():
            box = polygon.bbox()
            if (box.left * dbu > left + EPSILON and box.right * dbu < right - EPSILON
                    and box.bottom * dbu > bottom + EPSILON and box.top * dbu < top - EPSILON):
                tracks[round(box.bottom * dbu, 4)].append(round(box.width() * dbu, 4))
        return tracks

    def inside_hole(self, box):
        left, bottom, right, top = self.hole
        return box[0] > left and box[1] > bottom and box[2] < right and box[3] < top

    def chains(self, spec):
        """Bodies of each resistor in the order the drawn metal joins them, from NAME_1 to NAME_2.

        A chain starts at the body under the NAME_1 stub and goes up it, then follows the met2
        link that holds vias over the head it reaches, to the other body under that link.
        """
        bodies = self.boxes("poly_rs")
        vias = self.boxes("via")
        links = [box for box in self.boxes("met2") if self.inside_hole(box)]
        extension = TECH.rule("res_head_length") - TECH.rule("poly_rs_head_overlap")

        def head_vias(body, side):
            x0, y0, x1, y1 = body
            low, high = (y0 - extension, y0) if side == "bottom" else (y1, y1 + extension)
            return [via for via in vias if via[0] >= x0 and via[2] <= x1 and via[1] >= low and via[3] <= high]

        def under(x):
            (found,) = [index for index, body in enumerate(bodies) if body[0] <= x <= body[2]]
            return found

        found = {}
        for name, _ in spec.resistors:
            place = under(self.labels[f"{name}_1"][0][0])
            chain, side = [place], "top"
            while head_vias(bodies[place], side):
                via = head_vias(bodies[place], side)[0]
                (link,) = [box for box in links if box[0] <= via[0] and via[2] <= box[2] and box[1] <= via[1]
                           and via[3] <= box[3]]
                (place,) = [index for index, body in enumerate(bodies) if index != place and any(
                    link[0] <= other[0] and other[2] <= link[2] and link[1] <= other[1] and other[3] <= link[3]
                    for other in head_vias(body, side))]
                chain.append(place)
                side = "bottom" if side == "top" else "top"
            assert under(self.labels[f"{name}_2"][0][0]) == place
            found[name] = chain
        return found, [(body[0] + body[2]) / 2 for body in bodies]


# SWEEP

def test_sweep_arrays():
    assert list(SWEEP) == ["resarray_stage2", "resarray_stage1", "resarray_divider"]
    stage2, stage1, divider = SWEEP.values()
    assert (stage2.w, stage2.l, stage2.order) == (5.73, 60.0, "common_centroid")
    assert stage2.resistors == (("R3A", 2), ("R3B", 2), ("R4A", 4), ("R4B", 4))
    assert stage2.ratios == (("R4A", "R3A"), ("R4B", "R3B"), ("R3B", "R3A"), ("R4B", "R4A"))
    assert (stage1.w, stage1.l, stage1.order) == (2.85, 7.1, "mirrored")
    assert stage1.resistors == (("RFA", 49), ("RG", 2), ("RFB", 49))
    assert stage1.ratios == (("RFA", "RG"), ("RFB", "RG"), ("RFB", "RFA"))
    assert (divider.w, divider.l, divider.order, divider.resistors) == (2.85, 10.0, "common_centroid",
                                                                       (("RA", 4), ("RB", 4)))
    assert divider.ratios == (("RB", "RA"),)
    assert all(spec.dummies >= 1 and spec.tap == "ptap" for spec in SWEEP.values())


def test_sweep_arrays_are_signed_off():
    config = tomllib.loads((REPO / "signoff" / "primitives_sky130.toml").read_text(encoding="utf-8"))
    assert set(SWEEP) <= set(config["library"]["cells"])
    (fault,) = [fault for fault in config["fault"] if fault["name"] == "resarray_spacing_cut"]
    assert fault == {"name": "resarray_spacing_cut", "patch": "tests/faults/resarray_spacing_cut.patch",
                     "build": "make layouts KITS=sky130", "fails": "drc"}
    patch = (REPO / fault["patch"]).read_text(encoding="utf-8").splitlines()
    assert "deliberate test bug" in patch[0].lower()


# ORDER

def test_interdigitated_equal_counts_alternate():
    spec = ResArray("x", 0.69, 10.0, (("A", 4), ("B", 4)), "interdigitated", dummies=1)
    assert unit_order(spec) == [DUMMY] + ["A", "B"] * 4 + [DUMMY]


def test_interdigitated_unequal_counts_spread_evenly():
    order = spread([("RF", 49), ("RG", 2)])
    assert len(order) == 51 and order.count("RG") == 2
    places = [index for index, name in enumerate(order) if name == "RG"]
    assert places[0] + places[1] == 50  # symmetric about the middle of the row


@pytest.mark.parametrize("name", ["resarray_stage2", "resarray_divider"])
def test_common_centroid_order_is_mirrored(name):
    order = unit_order(SWEEP[name])
    assert order == order[::-1]


def test_common_centroid_takes_one_odd_count_in_the_middle():
    spec = ResArray("x", 0.69, 10.0, (("A", 4), ("B", 3)), "common_centroid", dummies=2)
    order = unit_order(spec)
    assert order == order[::-1]
    assert order[len(order) // 2] == "B"


def exchanged(order, first, last):
    return [last if name == first else first if name == last else name for name in order]


def test_stage1_row_has_rg_at_the_centre_and_rfa_and_rfb_as_mirror_images():
    order = unit_order(SWEEP["resarray_stage1"])
    assert len(order) == 102 and order[0] is DUMMY and order[-1] is DUMMY
    assert order[50:52] == ["RG", "RG"]
    assert order[1:50] == ["RFA", "RFB"] * 24 + ["RFA"]
    assert order[::-1] == exchanged(order, "RFA", "RFB")
    found = chains(order)
    assert [len(found[name]) for name in ("RFA", "RG", "RFB")] == [49, 2, 49]
    middle = (len(order) - 1) / 2
    assert sum(found["RFA"] + found["RFB"]) / 98 == pytest.approx(middle)
    assert sum(found["RFA"]) / 49 + sum(found["RFB"]) / 49 == pytest.approx(2 * middle)


@pytest.mark.parametrize("resistors", [
    (("A", 4), ("B", 4)),
    (("A", 3), ("C", 3), ("B", 3)),
    (("A", 5), ("C", 4), ("D", 2), ("B", 5)),
], ids=repr)
def test_mirrored_row_exchanges_its_first_and_last_resistors(resistors):
    spec = ResArray("x", 0.69, 10.0, resistors, "mirrored", dummies=2)
    order = unit_order(spec)
    (first, count), *centred, (last, _) = resistors
    assert order[::-1] == exchanged(order, first, last)
    middle = (len(order) - 1) / 2
    found = chains(order)
    for name, units in centred:
        assert len(found[name]) == units
        assert sum(found[name]) / units == pytest.approx(middle)
    core = sum(units for _, units in centred)
    start = spec.dummies + count
    assert set(order[start:start + core]) == {name for name, _ in centred}


# NETLIST

@pytest.mark.parametrize("name", list(SWEEP))
def test_netlist_unit_counts(name):
    spec = SWEEP[name]
    found = instances(resarray_netlist(TECH, spec))
    counts = Counter(instance.split("_")[0][1:] for instance, *_ in found if not instance.startswith("XDUMMY"))
    assert counts == dict(spec.resistors)
    dummies = [entry for entry in found if entry[0].startswith("XDUMMY")]
    assert len(dummies) == 2 * spec.dummies
    assert all(entry[1:4] == ("B", "B", "B") for entry in dummies)
    model = TECH.recipe("res_xhigh_po")["models"][TECH.recipe("res_xhigh_po")["widths"].index(spec.w)]
    assert {entry[4] for entry in found} == {model}
    assert {entry[5] for entry in found} == {f"l={spec.l:g}"}
    assert all(entry[3] == "B" for entry in found)


@pytest.mark.parametrize("name", list(SWEEP))
def test_netlist_series_order(name):
    spec = SWEEP[name]
    netlist = resarray_netlist(TECH, spec)
    assert netlist.splitlines()[0] == f".subckt {name} {' '.join(ports(spec))}"
    assert ports(spec)[-1] == "B"
    found = instances(netlist)
    for resistor, count in spec.resistors:
        chain = [entry for entry in found if entry[0].startswith(f"X{resistor}_")]
        assert [entry[0] for entry in chain] == [f"X{resistor}_{index}" for index in range(1, count + 1)]
        assert chain[0][1] == f"{resistor}_1" and chain[-1][2] == f"{resistor}_2"
        for first, second in zip(chain, chain[1:]):
            assert first[2] == second[1]
        inner = Counter(node for entry in found for node in entry[1:3] if node.startswith(f"{resistor}_n"))
        assert set(inner.values()) <= {2} and len(inner) == count - 1


def test_netlist_has_no_multiplier():
    netlist = resarray_netlist(TECH, SWEEP["resarray_stage1"])
    assert "m=" not in netlist.lower()


# DRAWN LINKS

@pytest.mark.parametrize("spec", [
    ResArray("two", 0.69, 10.0, (("A", 4), ("B", 4)), "interdigitated"),
    ResArray("three", 1.41, 5.005, (("A", 3), ("B", 3), ("C", 3)), "interdigitated", dummies=2),
    ResArray("wide", 5.73, 20.0, (("A", 5), ("B", 5)), "interdigitated", dummies=0),
], ids=lambda spec: spec.name)
def test_interdigitated_links_are_equal(tmp_path, spec):
    tracks = Shapes(written(tmp_path, spec)).links()
    lengths = [length for found in tracks.values() for length in found]
    assert len(lengths) == sum(count - 1 for _, count in spec.resistors)
    assert len(set(lengths)) == 1


def test_links_of_unequal_counts_hop_the_other_units(tmp_path):
    # RF's links hop over an RG unit in two places, so they come in two lengths; RG has one long link.
    spec = ResArray("gain", 0.69, 20.005, (("RF", 49), ("RG", 2)), "interdigitated")
    shapes = Shapes(written(tmp_path, spec))
    tracks = shapes.links()
    lengths = sorted(length for found in tracks.values() for length in found)
    assert len(lengths) == 48 + 1
    pitch = spec.w + TECH.rule("res_space")
    assert Counter(lengths)[lengths[0]] == 46
    assert Counter(lengths)[lengths[1] if lengths[1] != lengths[0] else lengths[46]] == 2
    assert lengths[46] == pytest.approx(lengths[0] + pitch)
    assert lengths[-1] == pytest.approx(lengths[0] + 25 * pitch)


def test_stage1_links_of_rfa_and_rfb_are_alike(tmp_path):
    # Every link of RFA and RFB hops one unit of the other, except the one that crosses RG's two units.
    spec = SWEEP["resarray_stage1"]
    lengths = sorted(length for found in Shapes(written(tmp_path, spec)).links().values() for length in found)
    pitch = spec.w + TECH.rule("res_space")
    assert Counter(round((length - lengths[0]) / pitch, 6) for length in lengths) == {0: 1, 1: 94, 3: 2}


@pytest.mark.parametrize("spec", [
    SWEEP["resarray_stage2"], SWEEP["resarray_divider"],
    ResArray("odd", 0.35, 4.005, (("A", 4), ("B", 3), ("C", 2)), "common_centroid", dummies=2),
], ids=lambda spec: spec.name)
def test_common_centroid_is_shared(tmp_path, spec):
    found, centres = Shapes(written(tmp_path, spec)).chains(spec)
    assert found == chains(unit_order(spec))
    middle = (centres[0] + centres[-1]) / 2
    for name, count in spec.resistors:
        assert len(found[name]) == count
        assert sum(centres[place] for place in found[name]) / count == pytest.approx(middle, abs=EPSILON)


@pytest.mark.parametrize("name", list(SWEEP))
def test_layout_joins_units_in_the_netlist_order(tmp_path, name):
    spec = SWEEP[name]
    found, _ = Shapes(written(tmp_path, spec)).chains(spec)
    assert found == chains(unit_order(spec))
    for resistor, count in spec.resistors:
        assert len(found[resistor]) == count


# RING, DUMMIES AND PORTS

@pytest.mark.parametrize("name", list(SWEEP))
def test_dummies_join_the_ring_in_metal(tmp_path, name):
    spec = SWEEP[name]
    shapes = Shapes(written(tmp_path, spec))
    region, dbu = shapes.region("met1")
    left, bottom, right, top = shapes.hole
    ring = [polygon for polygon in region.each() if polygon.bbox().left * dbu < left and polygon.bbox().right * dbu > right]
    assert len(ring) == 1
    ring = db.Region(ring[0])
    bodies = shapes.boxes("poly_rs")
    order = unit_order(spec)
    for (x0, y0, x1, y1), name_of in zip(bodies, order):
        heads = db.Region()
        for y in (y0 - 0.5, y1 + 0.5):
            heads.insert(db.Box(round((x0 + x1) / 2 / dbu), round(y / dbu), round((x0 + x1) / 2 / dbu) + 1,
                                round(y / dbu) + 1))
        touching = (heads & ring).count()
        assert touching == (2 if name_of is DUMMY else 0), (name_of, x0)


@pytest.mark.parametrize("name", list(SWEEP))
def test_ports_are_labelled_on_metal(tmp_path, name):
    spec = SWEEP[name]
    shapes = Shapes(written(tmp_path, spec))
    assert set(shapes.labels) == set(ports(spec))
    for port, ((x, y), layer) in shapes.labels.items():
        metal = "met1" if port == "B" else "met2"
        assert layer == TECH.layer(f"{metal}_label")
        assert any(x0 <= x <= x1 and y0 <= y <= y1 for x0, y0, x1, y1 in shapes.boxes(metal)), port


@pytest.mark.parametrize("name", list(SWEEP))
def test_ring_keeps_the_resistor_spacing(tmp_path, name):
    shapes = Shapes(written(tmp_path, SWEEP[name]))
    tap, dbu = shapes.region("tap")
    poly, _ = shapes.region("poly")
    limit = round(TECH.rule("res_diff_space") / dbu)
    assert tap.separation_check(poly, limit).is_empty()
    assert not tap.separation_check(poly, limit + 100).is_empty()
    left, bottom, right, top = shapes.hole
    hole = db.Box(round(left / dbu), round(bottom / dbu), round(right / dbu), round(top / dbu))
    assert (poly - db.Region(hole)).is_empty()


def test_units_keep_the_resistor_spacing(tmp_path):
    shapes = Shapes(written(tmp_path, SWEEP["resarray_stage1"]))
    poly, dbu = shapes.region("poly")
    limit = round(TECH.rule("res_space") / dbu)
    assert poly.space_check(limit).is_empty()
    assert not poly.space_check(limit + 1).is_empty()


def test_odd_grid_length_is_written_on_the_grid(tmp_path):
    spec = ResArray("odd_length", 0.69, 20.005, (("RFA", 5), ("RG", 2), ("RFB", 5)), "mirrored")
    library = gdstk.read_gds(written(tmp_path, spec), unit=1e-9)
    step = round(TECH.grid * 1000)
    for cell in library.top_level():
        for polygon in cell.get_polygons():
            assert all(round(value) % step == 0 for point in polygon.points for value in point)
        assert all(round(value) % step == 0 for text in cell.labels for value in text.origin)


# REFUSALS

BASE = ResArray("x", 0.69, 10.0, (("A", 2), ("B", 2)))


@pytest.mark.parametrize("change, message", [
    ({"tap": "ntap"}, r"takes a ptap ring, not 'ntap'"),
    ({"order": "random"}, r"order 'random' is not one of interdigitated, common_centroid, mirrored"),
    ({"resistors": ()}, r"no resistors"),
    ({"resistors": (("A", 3), ("B", 3)), "order": "common_centroid"},
     r"at most one resistor with an odd unit count, here A, B"),
    ({"resistors": (("A", 2), ("B", 3), ("C", 3), ("D", 2)), "order": "mirrored"},
     r"at most one resistor with an odd unit count, here B, C"),
    ({"resistors": (("A", 3), ("B", 2), ("C", 4)), "order": "mirrored"},
     r"x: a mirrored row needs equal unit counts in its first and last resistors, here A 3 and C 4"),
    ({"resistors": (("A", 2),), "order": "mirrored"}, r"x: a mirrored row needs a first and a last resistor"),
    ({"resistors": (("A", 2), ("a", 2))}, r"resistor a is listed twice"),
    ({"resistors": (("R_1", 2),)}, r"resistor name 'R_1' must be"),
    ({"resistors": (("1R", 2),)}, r"resistor name '1R' must be"),
    ({"resistors": (("A", 0),)}, r"units of A = 0 is below 1"),
    ({"resistors": (("A", 2, 3),)}, r"is not a \(name, unit count\) pair"),
    ({"dummies": -1}, r"dummies = -1 is below 0"),
    ({"ratios": (("A", "C"),)}, r"ratio \('A', 'C'\) must name two of the array's resistors"),
    ({"w": 0.7}, r"res_xhigh_po W = 0\.7 um is not one of the kit's widths \(0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um\)"),
    ({"l": 0.505}, r"x: res_xhigh_po unit length L = 0\.505 um is below the kit's minimum of 0\.51 um"),
    ({"l": 10.0025}, r"res_xhigh_po L = 10\.0025 um is off the kit's grid"),
    ({"ring_width": 0.5025}, r"ring width = 0\.5025 um is off the kit's grid"),
    ({"resistors": tuple((f"R{index}", 1) for index in range(6))}, r"6 resistors need 6 link tracks over each head, "
                                                                  r"which holds 5"),
], ids=repr)
def test_spec_is_refused(change, message):
    spec = replace(BASE, **change)
    with pytest.raises(ValueError, match=message):
        build_resarray(TECH, spec)


@pytest.mark.parametrize("change", [{"dummies": 1.0}, {"resistors": (("A", True),)}, {"resistors": (("A", 2.0),)}],
                         ids=repr)
def test_count_that_is_no_whole_number_is_refused(change):
    with pytest.raises(TypeError, match="must be a whole number"):
        build_resarray(TECH, replace(BASE, **change))


@pytest.mark.parametrize("change", [
    {"resistors": tuple((f"R{index}", 1) for index in range(5))},
    {"dummies": 0}, {"l": 0.51}, {"w": 0.35, "ring_width": 0.29},
    {"resistors": (("A", 3), ("B", 2)), "order": "common_centroid"},
    {"resistors": (("A", 1), ("B", 1)), "order": "mirrored"},
    {"resistors": (("A", 3), ("B", 3), ("C", 2), ("D", 3)), "order": "mirrored"},
], ids=repr)
def test_spec_at_the_limits_is_drawn(change):
    cell, _ = build_resarray(TECH, replace(BASE, **change))
    check_cell(cell, TECH.grid)


# LENGTH FLOOR
# Magic reads each head 0.08 um into the body and holds the rest to the 0.35 um of poly.1a, so the table's
# floor is 0.51 um, where the kit's device generator, its KLayout deck and LVS allow 0.5 um.

FLOOR = ResArray("floor", 0.35, 0.51, (("A", 1), ("B", 1)))
MAGIC_DRC = """crashbackups stop
if {[catch {
drc off
gds read GDS
load CELL
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
foreach {why boxes} [drc listall why] { puts "MARK [llength $boxes] $why" }
} problem]} { puts "Error: $problem" } else { puts "SCRIPT FINISHED" }
quit -noprompt
"""


def magic_drc(folder, gds, cell):
    """Magic's full rules on one cell, as signoff runs them: the count of marks by explanation."""
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "") / "sky130A/libs.tech/magic/sky130A.magicrc"
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    if not rcfile.is_file():
        pytest.fail(f"no sky130A Magic set-up under $PDK_ROOT ({root})")
    script = folder / "drc.tcl"
    script.write_text(MAGIC_DRC.replace("GDS", str(gds)).replace("CELL", cell))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert "SCRIPT FINISHED" in log and "Reading \"" + cell + "\"" in log, log[-2000:]
    return {why: int(count) for count, why in re.findall(r"(?m)^MARK (\d+) (.+)$", log)}


def test_unit_under_the_length_floor_is_refused():
    with pytest.raises(ValueError, match=r"^floor: res_xhigh_po unit length L = 0\.505 um is below the kit's minimum "
                                         r"of 0\.51 um$"):
        build_resarray(TECH, replace(FLOOR, l=0.505))


@pytest.mark.parametrize("width", [0.35, 5.73])
def test_unit_at_the_length_floor_passes_magic(tmp_path, width):
    spec = replace(FLOOR, w=width)
    assert magic_drc(tmp_path, written(tmp_path, spec), spec.name) == {}


def test_unit_under_the_floor_fails_magic_poly_1a(tmp_path):
    table = tomllib.loads((REPO / "keibridge" / "tech" / "sky130.toml").read_text(encoding="utf-8"))
    table["recipes"]["res_xhigh_po"]["min_length"] = 0.5
    spec = replace(FLOOR, l=0.505)
    gds = tmp_path / f"{spec.name}.gds"
    write_resarray(Tech("sky130", table), spec, gds, tmp_path / f"{spec.name}.spice")
    assert magic_drc(tmp_path, gds, spec.name) == {"uhrpoly resistor width < 0.35um (P+ poly.1a)": 4}


# RANDOM DRAW
# A fixed seed keeps the draw the same from run to run; it samples the ranges and proves nothing beyond its sets.
# Seed 10 draws every width of the kit.

def random_arrays(seed, count=10):
    rng = random.Random(seed)
    widths = TECH.recipe("res_xhigh_po")["widths"]
    specs = []
    for index in range(count):
        order = ORDERS[index % len(ORDERS)]
        resistors = []
        for number in range(rng.randint(2, 4)):
            units = rng.randint(1, 8)
            if order != "interdigitated" and units % 2 and number:
                units = units + 1 if units < 8 else units - 1
            resistors.append((f"R{number}", units))
        if order == "mirrored":
            resistors[-1] = (resistors[-1][0], resistors[0][1])
        length = round(rng.randint(round(2 / TECH.grid), round(30 / TECH.grid)) * TECH.grid, 3)
        specs.append(ResArray(f"random_{index}", rng.choice(widths), length, tuple(resistors), order,
                              dummies=rng.randint(0, 2)))
    return specs


def test_random_arrays_are_drawn_on_the_grid(tmp_path):
    specs = random_arrays(10)
    assert {spec.order for spec in specs} == set(ORDERS)
    assert {spec.w for spec in specs} == set(TECH.recipe("res_xhigh_po")["widths"])
    assert sum(round(spec.l / TECH.grid) % 2 for spec in specs) >= 3
    for spec in specs:
        library = gdstk.read_gds(written(tmp_path, spec), unit=1e-9)
        (cell,) = library.top_level()
        assert all(round(value) % 5 == 0 for polygon in cell.get_polygons() for point in polygon.points
                   for value in point), spec
        netlist = resarray_netlist(TECH, spec)
        assert len(instances(netlist)) == sum(count for _, count in spec.resistors) + 2 * spec.dummies
        assert {name for name in chains(unit_order(spec))} == {name for name, _ in spec.resistors}

import importlib.util
import math
import os
import re
import shutil
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from keibridge.build import SWEEPS
from keibridge.primitives.diffpair import DiffPair, pair_netlist
from keibridge.primitives.mirror import CascodeMirror, mirror_netlist, unit_order
from keibridge.primitives.resarray import ResArray, resarray_netlist
from keibridge.tech import load
from test_benches import BOLTZMANN_OVER_CHARGE, figures

REPO = Path(__file__).resolve().parents[1]
BENCHES = REPO / "benches"
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((REPO / "signoff/primitives_sg13g2.limits.toml").read_text())["corner"]}
SAMPLES = 40
TAIL = 10e-6

loader = importlib.util.spec_from_file_location("write_benches", BENCHES / "write_benches.py")
write_benches = importlib.util.module_from_spec(loader)
loader.loader.exec_module(write_benches)

# The cells of the SG13G2 sweep, with the sizes they are drawn at. The arrays' unit sizes stand in
# until the sweep holds the arrays, whose own sizes then take their place.
STAND_INS = [
    DiffPair("diffpair_nmos_a", NMOS, w=2.0, l=1.0, fingers=4, tap="ptap"),
    DiffPair("diffpair_pmos_b", PMOS, w=2.0, l=1.0, fingers=4, tap="ntap"),
    DiffPair("diffpair_nmos_odd", NMOS, w=1.505, l=0.505, fingers=4, tap="ptap", ring_width=0.505),
    CascodeMirror("mirror_nmos_a", NMOS, w=2.0, l=1.0, cascode_l=0.5, ratio=2, tap="ptap"),
    CascodeMirror("mirror_pmos_b", PMOS, w=2.0, l=1.0, cascode_l=0.5, ratio=1, tap="ntap"),
    CascodeMirror("mirror_nmos_odd", NMOS, w=1.505, l=1.005, cascode_l=0.505, ratio=2, tap="ptap",
                  ring_width=0.505),
    ResArray("resarray_stage2", w=2.0, l=20.0, resistors=(("R3A", 2), ("R3B", 2), ("R4A", 4), ("R4B", 4)),
             order="common_centroid", dummies=1,
             ratios=(("R4A", "R3A"), ("R4B", "R3B"), ("R3B", "R3A"), ("R4B", "R4A"))),
    ResArray("resarray_gain", w=0.5, l=20.0, resistors=(("RF", 49), ("RG", 2)), order="interdigitated",
             dummies=1, ratios=(("RF", "RG"),)),
    ResArray("resarray_divider", w=1.0, l=10.0, resistors=(("RA", 4), ("RB", 4)), order="common_centroid",
             dummies=1, ratios=(("RB", "RA"),)),
]


def swept_or_stand_ins(kind):
    swept = [spec for spec in SWEEPS["sg13g2"] if isinstance(spec, kind)]
    return swept or [spec for spec in STAND_INS if isinstance(spec, kind)]


PAIRS = swept_or_stand_ins(DiffPair)
MIRRORS = swept_or_stand_ins(CascodeMirror)
ARRAYS = swept_or_stand_ins(ResArray)
DECKS = write_benches.decks(PAIRS + MIRRORS + ARRAYS, "sg13g2")
PAIR_NAMES = [write_benches.tag(spec) for spec in PAIRS]
MIRROR_NAMES = [write_benches.tag(spec) for spec in MIRRORS]
PAIR_FIGURES = [f"offset_{name}_mv" for name in PAIR_NAMES] + [f"gm_{name}_us" for name in PAIR_NAMES]
MIRROR_FIGURES = [f"ratio_error_{name}_pct" for name in MIRROR_NAMES]
ARRAY_FIGURES = [write_benches.ratio_figure(spec, numerator, denominator)
                 for spec in ARRAYS for numerator, denominator in spec.ratios]
BY_NAME = {spec.name: spec for spec in PAIRS + MIRRORS + ARRAYS}


# KIT

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / MODELS / "cornerMOShv.lib").is_file():
        pytest.fail(f"no ihp-sg13g2 kit under $PDK_ROOT ({root})")
    return Path(root)


def kit_sections(corner, mismatch):
    """The model sections that signoff reads for a corner; the _mismatch sections switch on the kit's
    local variation of every device, and .option seed picks the sample."""
    setting = CORNERS[corner]
    suffix = "_mismatch" if mismatch else ""
    models = kit_root() / MODELS
    return [f".lib {models}/cornerMOShv.lib mos_{setting['process']}{suffix}",
            f".lib {models}/cornerRES.lib res_{setting.get('res', 'typ')}{suffix}"]


def run_ngspice(folder, deck):
    """Exit code and log of one batch run, with the kit's .spiceinit beside the deck."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    init = (kit_root() / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout + done.stderr


def bench_deck(text, corner="tt", seed=None):
    """The deck with the models, corner and cells put in, as signoff puts in its own."""
    setting = CORNERS[corner]
    title, *body = text.splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    head = [title, *kit_sections(corner, seed is not None), *([f".option seed={seed}"] if seed else []),
            f".temp {setting['temp']}", ".include cells.spice"]
    return "\n".join([*head, *body, f".param vdd={setting['vdd']}", ".end"]) + "\n"


def run_deck(folder, bench, cells, corner="tt", seed=None, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text("\n\n".join(cells) + "\n")
    return run_ngspice(folder, bench_deck(text or DECKS[bench], corner, seed))


def run_bench(folder, bench, cells, corner="tt", seed=None, text=None):
    code, log = run_deck(folder, bench, cells, corner, seed, text)
    assert code == 0, f"ngspice exited with {code}; see {folder / 'run.log'}"
    return log


# CELLS

def pair(spec, extra=0, plant=None, gate_a="GA", leak=None):
    """extra adds fingers to side B; plant raises the gates of side A by that many volts;
    gate_a ties side A's gates to another port; leak draws current from S to B."""
    gate = "GP" if plant else gate_a
    size = f"W={spec.w:g}u L={spec.l:g}u"
    lines = [f".subckt {spec.name} DA DB GA GB S B"]
    if plant:
        lines.append(f"VPLANT GP GA {plant}")
    if leak:
        lines.append(f"RLEAK S B {leak}")
    lines += [f"XA{finger} DA {gate} S B {spec.device} {size}" for finger in range(spec.fingers)]
    lines += [f"XB{finger} DB GB S B {spec.device} {size}" for finger in range(spec.fingers + extra)]
    lines += [f"XDUMMY{end} S S S B {spec.device} {size}" for end in range(2)]
    return "\n".join([*lines, ".ends"])


def mirror(spec, output=None, gate="G"):
    reference = unit_order(spec).count("R") * write_benches.UNIT_FINGERS
    output = reference * spec.ratio if output is None else output
    lines = [f".subckt {spec.name} DR DO G GC S B"]
    for branch, drain, fingers in (("R", "DR", reference), ("O", "DO", output)):
        for finger in range(fingers):
            lines.append(f"XM{branch}{finger} X{branch} {gate} S B {spec.device} W={spec.w:g}u L={spec.l:g}u")
            lines.append(f"XC{branch}{finger} {drain} GC X{branch} B {spec.device} W={spec.w:g}u L={spec.cascode_l:g}u")
    return "\n".join([*lines, ".ends"])


def array(spec, counts=None, opened=None, extra=()):
    """Every resistor as its rppd units in series, with a dummy unit on B. counts replaces some unit
    counts, opened names a resistor whose first unit is 1e12 Ohm, extra adds lines inside the cell."""
    unit = f"rppd w={spec.w:g}u l={spec.l:g}u"
    ports = " ".join(f"{resistor}_1 {resistor}_2" for resistor, _ in spec.resistors)
    lines = [f".subckt {spec.name} {ports} B", *extra, f"XDUMMY B B B {unit}"]
    for resistor, count in spec.resistors:
        count = (counts or {}).get(resistor, count)
        nodes = [f"{resistor}_1", *(f"{resistor}_{index}x" for index in range(1, count)), f"{resistor}_2"]
        for index in range(count):
            if resistor == opened and index == 0:
                lines.append(f"R{resistor}{index} {nodes[index]} {nodes[index + 1]} 1e12")
            else:
                lines.append(f"X{resistor}{index} {nodes[index]} {nodes[index + 1]} B {unit}")
    return "\n".join([*lines, ".ends"])


CELL_WRITERS = {DiffPair: pair, CascodeMirror: mirror, ResArray: array}


def cells(specs, **own):
    """Every cell of a bench, with some replaced by cells of a test's own."""
    return [own.get(spec.name) or CELL_WRITERS[type(spec)](spec) for spec in specs]


def printed(log, names, shared):
    """Every figure once, and the shared name once for each in the same order with the same value."""
    found = figures(log, names)
    repeats = [float(value) for value in re.findall(rf"(?m)^{shared} = (\S+)$", log)]
    assert repeats == [found[name] for name in names], f"{shared} does not repeat the figures"
    return found


def pair_figures(log):
    return printed(log, PAIR_FIGURES[:len(PAIRS)], "offset_mv") | figures(log, PAIR_FIGURES)


# GENERATED DECKS

def test_stand_ins_match_the_sweep():
    stand_ins = {spec.name: spec for spec in STAND_INS}
    for spec in SWEEPS["sg13g2"]:
        if isinstance(spec, DiffPair):
            fields = ("device", "w", "l", "fingers")
        elif isinstance(spec, CascodeMirror):
            fields = ("device", "w", "l", "cascode_l", "ratio")
        elif isinstance(spec, ResArray):
            fields = ("resistors", "ratios")
        else:
            continue
        own = stand_ins[spec.name]
        assert [getattr(spec, field) for field in fields] == [getattr(own, field) for field in fields], spec.name


# Until the cells are drawn the sweep lacks them, and the committed decks with them.
@pytest.mark.xfail(not all(any(isinstance(spec, kind) for spec in SWEEPS["sg13g2"])
                           for kind in (DiffPair, CascodeMirror, ResArray)),
                   strict=True, reason="the SG13G2 sweep holds no pair, mirror or array yet")
def test_schematics_of_the_swept_cells_are_sound(tmp_path):
    tech = load("sg13g2")
    found = {}
    for bench, kind, netlist, names in (("pair_offset.sp", DiffPair, pair_netlist, PAIR_FIGURES),
                                        ("mirror_ratio.sp", CascodeMirror, mirror_netlist, MIRROR_FIGURES),
                                        ("resarray_ratio.sp", ResArray, resarray_netlist, ARRAY_FIGURES)):
        specs = [spec for spec in SWEEPS["sg13g2"] if isinstance(spec, kind)]
        assert specs, f"the SG13G2 sweep holds no {kind.__name__}"
        text = (BENCHES / "sg13g2" / bench).read_text()
        log = run_bench(tmp_path / bench, bench, [netlist(tech, spec) for spec in specs], text=text)
        found |= figures(log, names)
    for name, value in found.items():
        if not name.startswith("gm_"):
            assert abs(value) < 0.001, name


def test_array_sheet_is_the_kits_rppd():
    library = (kit_root() / MODELS / "cornerRES.lib").read_text()
    typical = library.split(".LIB res_typ\n", 1)[1].split(".ENDL res_typ", 1)[0]
    sheet = float(re.search(r"rsh_rppd\s*=\s*(\S+)", typical)[1])
    assert f"\n.param sheet={sheet:g}\n" in DECKS["resarray_ratio.sp"]
    assert "\n.param sheet=2000\n" in write_benches.decks()["resarray_ratio.sp"]


# PLANTED IMBALANCES

def test_pair_offset_meets_planted_imbalances(tmp_path):
    assert re.search(r"(?m)^\.param tail=10u$", DECKS["pair_offset.sp"]), "the hand values assume a 10 uA tail"
    nmos, pmos, odd = (BY_NAME[name] for name in ("diffpair_nmos_a", "diffpair_pmos_b", "diffpair_nmos_odd"))
    planted = {nmos.name: pair(nmos, extra=1), pmos.name: pair(pmos, extra=1), odd.name: pair(odd, plant="5m")}
    found = pair_figures(run_bench(tmp_path, "pair_offset.sp", cells(PAIRS, **planted)))

    # Extra finger on side B
    # At equal currents the gates differ by ln(5 / 4) times I / gm, gm being the harmonic mean of both
    # sides that the bench reports.
    for name, sign in (("nmos_a", 1), ("pmos_b", -1)):
        gm = found[f"gm_{name}_us"] * 1e-6
        assert found[f"offset_{name}_mv"] == pytest.approx(sign * math.log(5 / 4) * TAIL / 2 / gm * 1e3, rel=0.03)

    # Source in series with gate A
    assert found["offset_nmos_odd_mv"] == pytest.approx(-5, rel=0.001)


def test_mirror_ratio_meets_planted_finger_counts(tmp_path):
    nmos, pmos, odd = (BY_NAME[name] for name in ("mirror_nmos_a", "mirror_pmos_b", "mirror_nmos_odd"))
    planted = {nmos.name: mirror(nmos, output=6), pmos.name: mirror(pmos, output=3)}
    found = printed(run_bench(tmp_path, "mirror_ratio.sp", cells(MIRRORS, **planted)), MIRROR_FIGURES,
                    "ratio_error_pct")
    assert found["ratio_error_nmos_a_pct"] == pytest.approx(50, rel=0.01)
    assert found["ratio_error_pmos_b_pct"] == pytest.approx(-25, rel=0.01)
    assert abs(found["ratio_error_nmos_odd_pct"]) < 0.01


def test_array_ratio_meets_planted_unit_counts(tmp_path):
    planted = {"resarray_stage2": {"R3A": 3}, "resarray_gain": {"RF": 50}, "resarray_divider": {"RB": 3}}
    own = {name: array(BY_NAME[name], counts) for name, counts in planted.items()}
    found = printed(run_bench(tmp_path, "resarray_ratio.sp", cells(ARRAYS, **own)), ARRAY_FIGURES,
                    "ratio_error_pct")
    assert found["ratio_error_stage2_r4a_r3a_pct"] == pytest.approx(-100 / 3, abs=0.01)
    assert found["ratio_error_stage2_r3b_r3a_pct"] == pytest.approx(-100 / 3, abs=0.01)
    assert abs(found["ratio_error_stage2_r4b_r3b_pct"]) < 0.01
    assert abs(found["ratio_error_stage2_r4b_r4a_pct"]) < 0.01
    assert found["ratio_error_gain_rf_rg_pct"] == pytest.approx(100 / 49, abs=0.01)
    assert found["ratio_error_divider_rb_ra_pct"] == pytest.approx(-25, abs=0.01)


# NO VALID OPERATING POINT

def assert_void(code, log, cell, figure):
    assert code != 0, "the run ended normally"
    assert re.search(rf"(?m)^Error: {cell} has no valid operating point( at \w+)?$", log), log[-2000:]
    assert not re.search(rf"(?m)^{figure}\w* = ", log), "a figure was printed"


def edited(bench, old, new):
    text = DECKS[bench]
    assert old in text
    return text.replace(old, new)


VOIDS = {
    "tail beyond the pair": ("pair_offset.sp", "diffpair_nmos_a", {},
                             ("\n.param tail=10u\n", "\n.param tail=10m\n")),
    "pair side with its gates on S": ("pair_offset.sp", "diffpair_nmos_a", {"gate_a": "S"}, None),
    "leak from the tail": ("pair_offset.sp", "diffpair_pmos_b", {"leak": "100k"}, None),
    "reference beyond the mirror": ("mirror_ratio.sp", "mirror_nmos_a", {},
                                    (".param reference_nmos_a=10u ", ".param reference_nmos_a=10m ")),
    "mirror gate on S": ("mirror_ratio.sp", "mirror_pmos_b", {"gate": "S"}, None),
    "cascodes in triode": ("mirror_ratio.sp", "mirror_nmos_a", {}, ("\n.param drain=1.5\n", "\n.param drain=0.4\n")),
    "open unit": ("resarray_ratio.sp", "resarray_stage2", {"opened": "R4B"}, None),
    "shorted resistor": ("resarray_ratio.sp", "resarray_gain", {"extra": ["RSHORT RG_1 RG_2 1m"]}, None),
    "leak to the body": ("resarray_ratio.sp", "resarray_gain", {"extra": ["RLEAK RF_1 B 10meg"]}, None),
}
BENCH_SPECS = {"pair_offset.sp": (PAIRS, "offset_"), "mirror_ratio.sp": (MIRRORS, "ratio_error_"),
               "resarray_ratio.sp": (ARRAYS, "ratio_error_")}


@pytest.mark.parametrize("case", VOIDS)
def test_broken_cell_voids_the_run(tmp_path, case):
    bench, name, fault, edit = VOIDS[case]
    specs, figure = BENCH_SPECS[bench]
    spec = BY_NAME[name]
    own = {name: CELL_WRITERS[type(spec)](spec, **fault)} if fault else {}
    text = edited(bench, *edit) if edit else None
    code, log = run_deck(tmp_path, bench, cells(specs, **own), text=text)
    assert_void(code, log, name, figure)


# Each condition of the checks, pushed past the value that a sound tt run gives, must void the run.
CHECKS = [
    ("pair_offset.sp", "balance le 1e-4", "balance lt 0"),
    ("pair_offset.sp", "abs(carried - 1) le 0.01", "abs(carried - 1) lt 0"),
    ("pair_offset.sp", "gate ge 0.1", "gate ge 0.6"),
    ("pair_offset.sp", "gate le 0.9", "gate le 0.3"),
    ("pair_offset.sp", "headroom ge 0.2", "headroom ge 2"),
    ("mirror_ratio.sp", "held le 5e-3", "held lt 0"),
    ("mirror_ratio.sp", "gate ge 0.1", "gate ge 0.8"),
    ("mirror_ratio.sp", "gate le 0.9", "gate le 0.2"),
    ("mirror_ratio.sp", "moved le 0.01", "moved le 1e-6"),
    ("resarray_ratio.sp", "current gt expected/3", "current gt expected*1.5"),
    ("resarray_ratio.sp", "current lt 3*expected", "current lt expected/2"),
    ("resarray_ratio.sp", "leak lt 1e-4*current", "leak lt 0"),
]


@pytest.mark.parametrize("bench, condition, pushed", CHECKS)
def test_each_check_voids_the_run(tmp_path, bench, condition, pushed):
    specs, figure = BENCH_SPECS[bench]
    code, log = run_deck(tmp_path, bench, cells(specs), text=edited(bench, condition, pushed))
    assert_void(code, log, specs[0].name, figure)


def test_sound_cells_give_no_systematic_error(tmp_path):
    found = pair_figures(run_bench(tmp_path / "pair", "pair_offset.sp", cells(PAIRS)))
    found |= figures(run_bench(tmp_path / "mirror", "mirror_ratio.sp", cells(MIRRORS)), MIRROR_FIGURES)
    found |= figures(run_bench(tmp_path / "array", "resarray_ratio.sp", cells(ARRAYS)), ARRAY_FIGURES)
    for name, value in found.items():
        if not name.startswith("gm_"):
            assert abs(value) < 0.001, name


# MISMATCH SAMPLES

def sample_logs(folder, bench, corner, specs):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda seed: run_bench(folder / f"{corner}_{seed}", bench, cells(specs), corner, seed),
                             range(1, SAMPLES + 1)))


def pair_outside(found, nominal_gm, temp):
    """Printed pair figures outside a physical range: |offset| under 50 mV, and gm within a factor of
    2 of the same cell at tt and under the weak-inversion bound I / (kT/q)."""
    ceiling = TAIL / 2 / (BOLTZMANN_OVER_CHARGE * (temp + 273.15)) * 1e6
    wrong = []
    for name, gm_tt in nominal_gm.items():
        offset, gm = found[f"offset_{name}_mv"], found[f"gm_{name}_us"]
        if not abs(offset) < 50:
            wrong.append(f"offset_{name}_mv = {offset}")
        if not (gm_tt / 2 < gm < 2 * gm_tt and gm < ceiling):
            wrong.append(f"gm_{name}_us = {gm}")
    return wrong


def beyond(found, bound):
    return [f"{name} = {value}" for name, value in found.items() if not abs(value) < bound]


SAMPLED = {  # the corners of the smallest margins, one hot and one cold
    "pair_offset.sp": ("ss_hot", "sf_cold"),
    "mirror_ratio.sp": ("fs_hot", "ff_cold"),
    "resarray_ratio.sp": ("ss_hot", "ff_cold"),
}


@pytest.mark.parametrize("bench, corner", [(bench, corner) for bench, corners in SAMPLED.items()
                                           for corner in corners])
def test_every_sample_prints_physical_figures(tmp_path, bench, corner):
    specs, _ = BENCH_SPECS[bench]
    if bench == "pair_offset.sp":
        nominal = pair_figures(run_bench(tmp_path / "tt", bench, cells(specs)))
        nominal_gm = {name: nominal[f"gm_{name}_us"] for name in PAIR_NAMES}
    wrong = []
    spread = []
    for seed, log in enumerate(sample_logs(tmp_path, bench, corner, specs), 1):
        if bench == "pair_offset.sp":
            found = pair_figures(log)
            outside = pair_outside(found, nominal_gm, CORNERS[corner]["temp"])
        elif bench == "mirror_ratio.sp":
            found = printed(log, MIRROR_FIGURES, "ratio_error_pct")
            outside = beyond(found, 30)
        else:
            found = printed(log, ARRAY_FIGURES, "ratio_error_pct")
            outside = beyond(found, 10)
        wrong += [f"sample {seed}: {text}" for text in outside]
        spread.append(next(iter(found.values())))
    assert not wrong, "; ".join(wrong)
    assert statistics.stdev(spread) > (0.05 if bench == "resarray_ratio.sp" else 0.5), "the samples show no mismatch"


# Newton stalled in these samples of the extracted mirrors until the deck raised pivrel. The
# schematics converge in them with either setting, so the cells are extracted here by signoff from
# the layouts that the build drew (make test draws them before pytest).
STALLED = [("ff_cold", 9), ("ff_cold", 10), ("ff_cold", 33), ("ff_cold", 37),
           ("sf_cold", 13), ("sf_cold", 26), ("sf_cold", 31)]


@pytest.fixture(scope="module")
def extracted_mirrors(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    names = [spec.name for spec in MIRRORS]
    done = subprocess.run(["signoff", "extract", "signoff/primitives_sg13g2.toml", *names, "--to", str(folder),
                           "--out", str(folder / "logs")], cwd=REPO, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, f"signoff extract failed: {done.stdout[-2000:]}{done.stderr[-2000:]}"
    netlists = []
    for name in names:
        text = (folder / f"{name}.spice").read_text()
        assert re.search(rf"(?im)^\.subckt {name} DR DO G GC S B$", text), f"{name}: other ports"
        netlists.append(text)
    return netlists


def test_extracted_mirrors_converge_in_the_stalled_samples(tmp_path, extracted_mirrors):
    netlists = extracted_mirrors
    with ThreadPoolExecutor(2) as pool:
        logs = list(pool.map(lambda case: run_bench(tmp_path / f"{case[0]}_{case[1]}", "mirror_ratio.sp",
                                                    netlists, *case), STALLED))
    wrong = []
    for (corner, seed), log in zip(STALLED, logs):
        found = printed(log, MIRROR_FIGURES, "ratio_error_pct")
        wrong += [f"{corner} sample {seed}: {text}" for text in beyond(found, 30)]
    assert not wrong, "; ".join(wrong)


@pytest.mark.parametrize("offset, gm, fails", [
    (49.99, 80, False), (50.01, 80, True), (-50.01, 80, True),
    (0, 40.01, False), (0, 39.99, True), (0, 159.99, False), (0, 160.01, True), (0, math.nan, True),
])
def test_pair_range_is_judged_at_its_limits(offset, gm, fails):
    found = {"offset_nmos_a_mv": 0.0, "gm_nmos_a_us": gm, "offset_pmos_b_mv": offset, "gm_pmos_b_us": 80.0}
    assert bool(pair_outside(found, {"nmos_a": 80.0, "pmos_b": 80.0}, 27)) == fails


@pytest.mark.parametrize("value, fails", [(29.99, False), (30.01, True), (-30.01, True), (math.inf, True),
                                          (math.nan, True)])
def test_sample_range_is_judged_at_its_limits(value, fails):
    assert bool(beyond({"first": 0.0, "second": value}, 30)) == fails


# HAND ESTIMATES

def kit_mismatch():
    """Pelgrom coefficients of the kit's mismatch sections: threshold in V um and mobility in um for
    the HV devices, and rppd's sheet (% um) and edge (um^1.5) terms."""
    models = kit_root() / MODELS
    mos = (models / "sg13g2_moshv_mismatch.lib").read_text()
    res = (models / "resistors_mod_mismatch.lib").read_text().split(".subckt rppd", 1)[1].split(".ends", 1)[0]

    def number(text, name):
        return float(re.search(rf"(?m)^[.+]\s*(?:param\s+)?{name}\s*=\s*([0-9.eE+-]+)", text)[1])

    return {
        "nmos": number(mos, "sg13g2_hv_nmos_delvto_mm"),
        "pmos": number(mos, "sg13g2_hv_pmos_delvto_mm"),
        "rsh": number(res, "smm_rsh"),
        "w": number(res, "smm_w"),
        "l": number(res, "smm_l"),
    }


def pair_sigma_mv(spec, coefficients):
    """Threshold term alone: each side has fingers x W x L of gate."""
    polarity = "pmos" if write_benches.is_pfet(spec, write_benches.KITS["sg13g2"]) else "nmos"
    return 1e3 * coefficients[polarity] * math.sqrt(2 / (spec.fingers * spec.w * spec.l))


def unit_sigma_pct(spec, coefficients):
    return math.sqrt((coefficients["rsh"] / math.sqrt(spec.w * spec.l)) ** 2
                     + (100 * coefficients["w"] / (spec.w * math.sqrt(spec.l))) ** 2
                     + (100 * coefficients["l"] / (spec.l * math.sqrt(spec.w))) ** 2)


def ratio_sigma_pct(spec, numerator, denominator, coefficients):
    counts = dict(spec.resistors)
    return unit_sigma_pct(spec, coefficients) * math.sqrt(1 / counts[numerator] + 1 / counts[denominator])


def test_kit_mismatch_coefficients_are_read():
    assert kit_mismatch() == {"nmos": 0.007, "pmos": 0.0045, "rsh": 1.5, "w": 0.01, "l": 0.01}


# Over 40 samples a sigma is known to about 11%, and the mobility and edge terms of the MOS devices
# add a few percent to the threshold term.
def test_sample_spread_follows_the_kits_coefficients(tmp_path):
    coefficients = kit_mismatch()
    spreads = {}
    for bench, specs in (("pair_offset.sp", PAIRS), ("resarray_ratio.sp", ARRAYS)):
        for log in sample_logs(tmp_path / bench, bench, "tt", specs):
            names = PAIR_FIGURES[:len(PAIRS)] if bench == "pair_offset.sp" else ARRAY_FIGURES
            for name, value in figures(log, names).items():
                spreads.setdefault(name, []).append(value)
    for spec in PAIRS:
        sigma = statistics.stdev(spreads[f"offset_{write_benches.tag(spec)}_mv"])
        assert sigma == pytest.approx(pair_sigma_mv(spec, coefficients), rel=0.35), spec.name
    for spec in ARRAYS:
        for numerator, denominator in spec.ratios:
            sigma = statistics.stdev(spreads[write_benches.ratio_figure(spec, numerator, denominator)])
            assert sigma == pytest.approx(ratio_sigma_pct(spec, numerator, denominator, coefficients), rel=0.35)


import importlib.util
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from keibridge.build import SWEEPS
from keibridge.devices.resistor import model_name
from keibridge.primitives.resarray import ResArray, resarray_netlist
from test_benches import BENCHES, TECH, figures, run_bench, run_void

loader = importlib.util.spec_from_file_location("write_benches", BENCHES / "write_benches.py")
write_benches = importlib.util.module_from_spec(loader)
loader.loader.exec_module(write_benches)

SAMPLES = 40
ARRAYS = [spec for spec in SWEEPS["sky130"] if isinstance(spec, ResArray)]
BY_NAME = {spec.name: spec for spec in ARRAYS}
DECK = (BENCHES / "resarray_ratio.sp").read_text()
FIGURES = [write_benches.ratio_figure(spec, numerator, denominator)
           for spec in ARRAYS for numerator, denominator in spec.ratios]


# CELLS

def array_cell(spec, counts=None, opened=None, ideal=None, extra=()):
    """The array with every resistor as its units in series and a dummy unit on B. counts replaces
    some unit counts, opened names a resistor whose first unit is 1e12 Ohm, ideal replaces some
    resistors by one resistor of so many Ohm, and extra adds lines inside the cell."""
    device = model_name(TECH, spec.w)
    ports = " ".join(f"{resistor}_1 {resistor}_2" for resistor, _ in spec.resistors)
    lines = [f".subckt {spec.name} {ports} B", *extra, f"XDUMMY B B B {device} l={spec.l}"]
    for resistor, count in spec.resistors:
        if resistor in (ideal or {}):
            lines.append(f"R{resistor} {resistor}_1 {resistor}_2 {ideal[resistor]:.10g}")
            continue
        count = (counts or {}).get(resistor, count)
        nodes = [f"{resistor}_1", *(f"{resistor}_{unit}x" for unit in range(1, count)), f"{resistor}_2"]
        for unit in range(count):
            if resistor == opened and unit == 0:
                lines.append(f"R{resistor}{unit} {nodes[unit]} {nodes[unit + 1]} 1e12")
            else:
                lines.append(f"X{resistor}{unit} {nodes[unit]} {nodes[unit + 1]} B {device} l={spec.l}")
    return "\n".join([*lines, ".ends"])


def array_cells(**own):
    """Schematics of every swept array, with some replaced by cells of a test's own."""
    return [own.get(spec.name, resarray_netlist(TECH, spec)) for spec in ARRAYS]


def expected_error(spec, numerator, denominator, counts):
    """Hand value in percent of a ratio whose resistors have other unit counts than the spec."""
    drawn = dict(spec.resistors)
    built = drawn | counts
    return 100 * ((built[numerator] / built[denominator]) / (drawn[numerator] / drawn[denominator]) - 1)


def printed(log):
    found = figures(log, FIGURES)
    repeats = [float(value) for value in re.findall(r"(?m)^ratio_error_pct = (\S+)$", log)]
    assert repeats == [found[name] for name in FIGURES], "ratio_error_pct does not repeat the ratios' figures"
    return found


# GENERATED DECK

def test_sweep_holds_the_counts_of_the_hand_values():
    assert [(spec.name, spec.w, spec.l, spec.resistors, spec.ratios) for spec in ARRAYS] == [
        ("resarray_stage2", 5.73, 60.0, (("R3A", 2), ("R3B", 2), ("R4A", 4), ("R4B", 4)),
         (("R4A", "R3A"), ("R4B", "R3B"), ("R3B", "R3A"), ("R4B", "R4A"))),
        ("resarray_stage1", 2.85, 7.1, (("RFA", 49), ("RG", 2), ("RFB", 49)),
         (("RFA", "RG"), ("RFB", "RG"), ("RFB", "RFA"))),
        ("resarray_divider", 2.85, 10.0, (("RA", 4), ("RB", 4)), (("RB", "RA"),)),
    ]


def test_every_ratio_prints_its_figure():
    assert DECK.splitlines()[0] and not DECK.startswith(("*", "."))
    assert DECK.count("\nprint ratio_error_pct\n") == len(FIGURES) == 8
    for figure in FIGURES:
        assert f"\nprint {figure}\n" in DECK
        assert f"\nlet ratio_error_pct = {figure}\n" in DECK
    for spec in ARRAYS:
        for resistor, _ in spec.resistors:
            assert f"echo Error: {spec.name} has no valid operating point at {resistor}" in DECK
    assert "\nXSTAGE2 stage2_r3a_1 stage2_r3a_2 stage2_r3b_1 stage2_r3b_2 stage2_r4a_1 stage2_r4a_2 " \
           "stage2_r4b_1 stage2_r4b_2 0 resarray_stage2\n" in DECK


def test_each_resistor_has_its_own_operating_point():
    ops = DECK.split(".control", 1)[1].count("\nop\n")
    assert ops == sum(len(spec.resistors) for spec in ARRAYS)
    assert "\nlet current = op1.current_stage2_r3a\n" in DECK


@pytest.mark.parametrize("ratios", [(("R4A", "R5A"),), (("R5A", "R3A"),), (("R3A", "R3A"),), ()])
def test_a_ratio_of_no_two_resistors_is_refused(ratios):
    with pytest.raises(ValueError, match="resarray_stage2"):
        write_benches.array_deck([replace(BY_NAME["resarray_stage2"], ratios=ratios)])


def test_two_resistors_with_one_name_are_refused():
    spec = replace(BY_NAME["resarray_divider"], resistors=(("RA", 4), ("RA", 4)), ratios=(("RA", "RA"),))
    with pytest.raises(ValueError, match="share a name"):
        write_benches.array_deck([spec])


def test_two_arrays_with_one_bench_name_are_refused():
    spec = BY_NAME["resarray_stage1"]
    with pytest.raises(ValueError, match="stage1"):
        write_benches.decks([spec, replace(spec, name="array_stage1")])


# RATIOS

def test_drawn_counts_give_no_ratio_error(tmp_path):
    found = printed(run_bench(tmp_path, "resarray_ratio.sp", array_cells()))
    for name, value in found.items():
        assert abs(value) < 0.01, name


PLANTS = {
    "resarray_stage2": {"R3A": 3},
    "resarray_stage1": {"RFA": 50},
    "resarray_divider": {"RB": 3},
}


def test_planted_unit_counts_give_hand_values(tmp_path):
    planted = {name: array_cell(BY_NAME[name], counts) for name, counts in PLANTS.items()}
    found = printed(run_bench(tmp_path, "resarray_ratio.sp", array_cells(**planted)))

    # Two ratios through R3A move, the two others stay
    assert found["ratio_error_stage2_r4a_r3a_pct"] == pytest.approx(-100 / 3, abs=0.01)
    assert found["ratio_error_stage2_r3b_r3a_pct"] == pytest.approx(-100 / 3, abs=0.01)
    assert abs(found["ratio_error_stage2_r4b_r3b_pct"]) < 0.01
    assert abs(found["ratio_error_stage2_r4b_r4a_pct"]) < 0.01
    assert found["ratio_error_stage1_rfa_rg_pct"] == pytest.approx(100 / 49, abs=0.01)
    assert abs(found["ratio_error_stage1_rfb_rg_pct"]) < 0.01
    assert found["ratio_error_stage1_rfb_rfa_pct"] == pytest.approx(-2, abs=0.01)
    assert found["ratio_error_divider_rb_ra_pct"] == pytest.approx(-25, abs=0.01)

    for name, counts in PLANTS.items():
        spec = BY_NAME[name]
        for numerator, denominator in spec.ratios:
            figure = write_benches.ratio_figure(spec, numerator, denominator)
            assert found[figure] == pytest.approx(expected_error(spec, numerator, denominator, counts), abs=0.01)


# MISMATCH SAMPLES

def array_outside(found):
    return [f"{name} = {value}" for name, value in found.items() if not abs(value) < 10]


def sample_logs(folder, corner, cells):
    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(lambda seed: run_bench(folder / f"{corner}_{seed}", "resarray_ratio.sp", cells,
                                                    corner, seed), range(1, SAMPLES + 1)))


def test_every_sample_prints_physical_figures(tmp_path):
    wrong = []
    errors = []
    for seed, log in enumerate(sample_logs(tmp_path, "ss_hot", array_cells()), 1):
        found = printed(log)
        wrong += [f"sample {seed}: {text}" for text in array_outside(found)]
        errors.append(found["ratio_error_stage1_rfa_rg_pct"])
    assert not wrong, "; ".join(wrong)
    assert statistics.stdev(errors) > 0.1, "the samples show no mismatch"


@pytest.mark.parametrize("value, fails", [(9.99, False), (-9.99, False), (10.01, True), (-10.01, True),
                                          (math.nan, True)])
def test_sample_range_is_judged_at_its_limits(value, fails):
    assert bool(array_outside({"ratio_error_stage1_rfa_rg_pct": 0.0, "ratio_error_divider_rb_ra_pct": value})) == fails


@pytest.fixture(scope="module")
def divider_spread(tmp_path_factory):
    """The ratio of a divider of two equal units about 0.5, in percent, for every sample at tt,
    by unit width."""
    spread = {}
    for width in (5.73, 0.69):
        spec = ResArray("resarray_unit", w=width, l=20.0, resistors=(("RA", 1), ("RB", 1)), ratios=(("RB", "RA"),))
        text = write_benches.array_deck([spec])
        folder = tmp_path_factory.mktemp(f"divider_{width}")
        with ThreadPoolExecutor(2) as pool:
            logs = list(pool.map(lambda seed: run_bench(folder / str(seed), "resarray_ratio.sp", [array_cell(spec)],
                                                        "tt", seed, text), range(1, SAMPLES + 1)))
        spread[width] = []
        for log in logs:
            ratio = 1 + figures(log, ["ratio_error_unit_rb_ra_pct"])["ratio_error_unit_rb_ra_pct"] / 100
            spread[width].append(100 * (ratio / (1 + ratio) / 0.5 - 1))
        print(f"{width} x 20 um divider over {SAMPLES} samples: {min(spread[width]):+.2f}% to "
              f"{max(spread[width]):+.2f}%, mean {statistics.mean(spread[width]):+.3f}%, "
              f"sigma {statistics.stdev(spread[width]):.3f}%")
    return spread


# The architecture's table gives the 40-sample spread of the ratio of a divider of two equal units
# about 0.5 at tt, from -0.4% to +0.9% for 5.73 x 20 um and from -1.3% to +2.7% for 0.69 x 20 um.
@pytest.mark.parametrize("width, lowest, highest", [
    pytest.param(5.73, -0.4, 0.9, marks=pytest.mark.xfail(
        strict=True, reason="seeds 1 to 40 reach -0.65%, below 1.5 times the table's -0.4%")),
    (0.69, -1.3, 2.7),
])
def test_divider_spread_of_two_units(divider_spread, width, lowest, highest):
    spread = divider_spread[width]
    assert lowest * 1.5 < min(spread) < 0 < max(spread) < highest * 1.5


# The kit gives each unit's body a sigma of 4.64% / sqrt(W x L in um2), and the divider ratio moves
# by half the difference of its two units. Over 40 samples the sigma itself is known to about 11%.
@pytest.mark.parametrize("width", [5.73, 0.69])
def test_divider_sigma_follows_the_kit(divider_spread, width):
    spread = divider_spread[width]
    model = 4.64 / math.sqrt(width * 20) / math.sqrt(2)
    assert statistics.stdev(spread) == pytest.approx(model, rel=0.3)
    assert abs(statistics.mean(spread)) < 3 * model / math.sqrt(SAMPLES)


# NO VALID OPERATING POINT

def assert_void(code, log, cell, resistor):
    assert code != 0, "the run ended normally"
    assert re.search(rf"(?m)^Error: {cell} has no valid operating point at {resistor}$", log), log[-2000:]
    assert not re.search(r"(?m)^ratio_error\w* = ", log), "a figure was printed"


VOIDS = {
    "open unit": ("resarray_stage2", "R4B", {"opened": "R4B"}),
    "shorted resistor": ("resarray_stage1", "RG", {"extra": ["RSHORT RG_1 RG_2 1m"]}),
    "two resistors joined": ("resarray_stage2", "R3A", {"extra": ["RJOIN R3A_2 R3B_1 1"]}),
    "leak to the body": ("resarray_stage1", "RFA", {"extra": ["RLEAK RFA_1 B 100meg"]}),
    "one unit of four": ("resarray_divider", "RB", {"counts": {"RB": 1}}),
}


@pytest.mark.parametrize("case", VOIDS)
def test_broken_array_voids_the_run(tmp_path, case):
    name, resistor, fault = VOIDS[case]
    cells = array_cells(**{name: array_cell(BY_NAME[name], **fault)})
    code, log = run_void(tmp_path, "resarray_ratio.sp", cells)
    assert_void(code, log, name, resistor)


# RFA, RFB and RG as ideal resistors, RFA and RFB at their nominal 49 x 2 kOhm/sq x 7.1 / 2.85. The current of RG
# against the nominal, and a leak from RG_1 to the body against the current, are each set just inside
# and just past the check's limit.
UNIT_NOMINAL = 2000 * 7.1 / 2.85


@pytest.mark.parametrize("scale, leak, fails", [
    (2.99, 0, False), (3.01, 0, True), (1 / 2.99, 0, False), (1 / 3.01, 0, True),
    (1, 0.99e-4, False), (1, 1.01e-4, True),
])
def test_checks_are_judged_at_their_limits(tmp_path, scale, leak, fails):
    resistance = scale * 2 * UNIT_NOMINAL
    foot = 3.3 / 2 - 0.05  # RG_1 while RG is measured
    extra = [f"RLEAK RG_1 B {foot / 0.1 * resistance / leak:.6g}"] if leak else []
    ideal = {"RFA": 49 * UNIT_NOMINAL, "RG": resistance, "RFB": 49 * UNIT_NOMINAL}
    cell = array_cell(BY_NAME["resarray_stage1"], ideal=ideal, extra=extra)
    code, log = run_void(tmp_path, "resarray_ratio.sp", array_cells(resarray_stage1=cell))
    if fails:
        assert_void(code, log, "resarray_stage1", "RG")
    else:
        assert code == 0 and "Error" not in log, log[-2000:]
        found = printed(log)
        assert found["ratio_error_stage1_rfa_rg_pct"] == pytest.approx(100 * (1 / scale - 1), abs=1e-4)
        assert found["ratio_error_stage1_rfb_rg_pct"] == pytest.approx(100 * (1 / scale - 1), abs=1e-4)


# Each condition of the checks, pushed past the value that a sound tt run gives, must void the run.
@pytest.mark.parametrize("condition, pushed", [
    ("current gt expected/3", "current gt expected"),
    ("current lt 3*expected", "current lt expected/2"),
    ("leak lt 1e-4*current", "leak lt 0"),
])
def test_each_check_voids_the_run(tmp_path, condition, pushed):
    assert DECK.count(condition) == sum(len(spec.resistors) for spec in ARRAYS)
    code, log = run_void(tmp_path, "resarray_ratio.sp", array_cells(), DECK.replace(condition, pushed))
    first = ARRAYS[0]
    assert_void(code, log, first.name, first.resistors[0][0])


# ngspice reads a missing vector as false, and keeps the last value of a vector it cannot assign.
@pytest.mark.parametrize("present, missing, cell, resistor", [
    ("let current = op1.current_stage2_r3a", "let current = op12.current_stage2_r3a", "resarray_stage2", "R3A"),
    ("let current = op4.current_stage2_r4b", "let current = op4.current_stage2_r4x", "resarray_stage2", "R4B"),
    ("op6.return_stage1_rg)", "op6.return_stage1_rx)", "resarray_stage1", "RG"),
])
def test_missing_vector_voids_the_run(tmp_path, present, missing, cell, resistor):
    assert DECK.count(present) == 1
    code, log = run_void(tmp_path, "resarray_ratio.sp", array_cells(), DECK.replace(present, missing))
    assert_void(code, log, cell, resistor)

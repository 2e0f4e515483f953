import importlib.util
import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from keibridge.spice import figures
from test_benches import BENCHES, NFET, REPO, bench_deck, run_ngspice

CELLS = REPO / "cells/sky130"
BIAS = (CELLS / "bias.spice").read_text()
loader = importlib.util.spec_from_file_location("bias_cell", CELLS / "bias.py")
bias_cell = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bias_cell)

PRINTED = {  # figure and how often the deck prints it
    "bias_dc.sp": {"model_ratio": 5, "output_ua": 1, "idd_ua": 1, "output_change_pct": 1},
    "bias_startup.sp": {"settled_error_pct": 3, "overshoot_pct": 1},
}
DEVICES = {row[0]: row for row in bias_cell.DEVICES}
RESISTORS = {row[0]: row for row in bias_cell.RESISTORS}


def deck(bench, corner="tt", text=None):
    return bench_deck(bench, corner, text=text, passives=True)


def simulate(folder, bench, cells, corner="tt", text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells + "\n")
    return run_ngspice(folder, deck(bench, corner, text))


def printed(log, bench):
    figures(log, [])
    found = {}
    for name, count in PRINTED[bench].items():
        values = [float(text) for text in re.findall(rf"(?m)^\s*{name}\s*=\s*(.*?)\s*$", log)]
        assert len(values) == count, f"{name} printed {len(values)} times, not {count}"
        assert all(math.isfinite(value) for value in values), f"{name} = {values}"
        found[name] = values
    return found


def assert_void(code, log, bench):
    assert code != 0, "the run ended normally"
    assert re.search(r"(?m)^Error: bias ", log), log[-2000:]
    names = "|".join(PRINTED[bench])
    assert not re.search(rf"(?m)^\s*({names})\s*=", log), "a figure was printed"


def without(*names):
    """The cell with the instances of the given devices removed."""
    kept = [line for line in BIAS.splitlines() if not any(line.startswith(f"X{name}_") for name in names)]
    assert len(kept) < len(BIAS.splitlines())
    return "\n".join(kept)


# NETLIST

def test_committed_netlist_is_the_scripts_output():
    assert BIAS == bias_cell.netlist(), "run python3 cells/sky130/bias.py > cells/sky130/bias.spice"


def test_cell_uses_only_the_allowed_devices():
    models = {next(word for word in line.split() if word.startswith("sky130_"))
              for line in BIAS.splitlines() if line.startswith("X")}
    assert models == {NFET, "sky130_fd_pr__pfet_g5v0d10v5", bias_cell.RESISTOR}
    assert " m=" not in BIAS.lower()


# HAND CALCULATION

LIFTS = (0.1, 0.2, 0.3, 0.4)  # V, source of MN2 above the body


def characterisation_deck():
    """MN1 alone as a diode at 1/4 and 1 uA, the same diode at 1/4 uA with its source lifted,
    and the source resistor alone."""
    _, _, _, _, _, _, (width, length), fingers = DEVICES["MN1"]
    assert fingers == 1
    _, _, _, units = RESISTORS["R1"]
    chain = ["top", *[f"r{unit}" for unit in range(1, units)], "0"]
    lifted = []
    for index, lift in enumerate(LIFTS):
        lifted += [f"VLIFT{index} source{index} 0 {lift}", f"ILIFT{index} source{index} lifted{index} 0.25u",
                   f"XLIFT{index} lifted{index} lifted{index} source{index} 0 {NFET} W={width} L={length}"]
    return "\n".join([
        "Master bias hand calculation: MN1 square law, body effect and the source resistor",
        "IQUARTER 0 quarter 0.25u",
        f"XQUARTER quarter quarter 0 0 {NFET} W={width} L={length}",
        "IFULL 0 full 1u",
        f"XFULL full full 0 0 {NFET} W={width} L={length}",
        *lifted,
        "VTOP top 0 0.2",
        *[f"XR{unit} {chain[unit]} {chain[unit + 1]} 0 {bias_cell.RESISTOR} L={bias_cell.UNIT_LENGTH}"
          for unit in range(units)],
        ".control",
        "op",
        "let resistance = -v(top)/i(VTOP)",
        "let gate_quarter = v(quarter)",
        "let gate_full = v(full)",
        "print resistance",
        "print gate_quarter",
        "print gate_full",
        *[f"let shift{index} = v(lifted{index}) - v(source{index}) - v(quarter)" for index in range(len(LIFTS))],
        *[f"print shift{index}" for index in range(len(LIFTS))],
        ".endc",
    ]) + "\n"


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The master current of the dc bench at tt, and the square law's beta and R from the model."""
    folder = tmp_path_factory.mktemp("hand")
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(simulate, folder / "dc", "bias_dc.sp", BIAS)
        alone = pool.submit(simulate, folder / "devices", None, "", text=characterisation_deck())
    code, log = bench.result()
    assert code == 0, log[-2000:]
    master = printed(log, "bias_dc.sp")["output_ua"][0] * 1e-6
    code, log = alone.result()
    assert code == 0, log[-2000:]
    names = ["resistance", "gate_quarter", "gate_full", *[f"shift{index}" for index in range(len(LIFTS))]]
    values = figures(log, names)

    # square law through 1/4 and 1 uA: sqrt(I) = sqrt(beta/2) (Vgs - Vt)
    beta = 2 * ((math.sqrt(1e-6) - math.sqrt(0.25e-6)) / (values["gate_full"] - values["gate_quarter"])) ** 2
    ratio = len([line for line in BIAS.splitlines() if line.startswith("XMN2_")])
    shifts = [values[f"shift{index}"] for index in range(len(LIFTS))]
    return master, beta, values["resistance"], ratio, shifts


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="project:miss:bias-square-law-no-body-effect: the body effect of MN2 (0.1 V at its 0.24 V of source lift) halves the "
                   "current that the square law without it gives")
def test_master_current_against_the_square_law(hand):
    master, beta, resistance, ratio, _ = hand
    expected = 2 / (beta * resistance ** 2) * (1 - 1 / math.sqrt(ratio)) ** 2
    assert master == pytest.approx(expected, rel=0.25)


def test_master_current_against_the_square_law_with_body_effect(hand):
    """sqrt(2 I / beta) (1 - 1/sqrt(K)) = I R + dVt(I R), solved by bisection."""
    master, beta, resistance, ratio, shifts = hand
    assert all(later > earlier > 0 for earlier, later in zip(shifts, shifts[1:])), shifts

    def shift(lift):
        points = [(0.0, 0.0), *zip(LIFTS, shifts)]
        for (left, low), (right, high) in zip(points, points[1:]):
            if lift <= right:
                return low + (high - low) * (lift - left) / (right - left)
        raise AssertionError(f"source lift {lift} V beyond the characterised {LIFTS[-1]} V")

    low, high = 1e-9, LIFTS[-1] / resistance
    for _ in range(60):
        current = (low + high) / 2
        error = math.sqrt(2 * current / beta) * (1 - 1 / math.sqrt(ratio)) - current * resistance - shift(current * resistance)
        low, high = (current, high) if error > 0 else (low, current)
    assert master == pytest.approx(current, rel=0.25)


# START-UP

def test_loop_stays_off_without_the_kick(tmp_path):
    """Without MSK the cell has only its zero-current state to leave from at sf_cold."""
    code, log = simulate(tmp_path, "bias_startup.sp", without("MSK"), corner="sf_cold")
    assert code == 0, log[-2000:]
    found = printed(log, "bias_startup.sp")
    print(found)
    fast, slow, dip = found["settled_error_pct"]
    assert fast < -90 and slow < -90, found


# VOID RUNS

def renamed(name):
    assert BIAS.count(".subckt bias ") == 1 and BIAS.count(".ends bias") == 1
    return BIAS.replace(".subckt bias ", f".subckt {name} ").replace(".ends bias", f".ends {name}")


@pytest.mark.parametrize("bench, supply", [("bias_dc.sp", "vdd_dut"), ("bias_startup.sp", "vdd")])
def test_output_shorted_to_the_supply_voids_the_run(tmp_path, bench, supply):
    text = (BENCHES / bench).read_text().replace("\nXDUT ", f"\nRSHORT iwin {supply} 1\nXDUT ", 1)
    assert "RSHORT" in text
    code, log = simulate(tmp_path, bench, BIAS, text=text)
    assert_void(code, log, bench)


def test_missing_cell_voids_the_run(tmp_path):
    code, log = simulate(tmp_path, "bias_dc.sp", renamed("bias_other"))
    assert code != 0
    assert not re.search(r"(?m)^\s*(model_ratio|output_ua|idd_ua|output_change_pct)\s*=", log)


def test_startup_deck_voids_a_start_up_held_on(tmp_path):
    """Without MSS nothing pulls the start-up node down once the loop runs."""
    code, log = simulate(tmp_path, "bias_startup.sp", without("MSS"))
    assert_void(code, log, "bias_startup.sp")
    assert "Error: bias has no valid operating point at VDD" in log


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
    "bias_dc.sp": {"model_ratio": 5, "output_ua": 1, "idd_ua": 1, "output_change_pct": 1, "supply_change_pct": 1},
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

BOLTZMANN_OVER_CHARGE = 8.617e-5  # V/K


def core_deck():
    """The beta multiplier's core alone: the diode MN1 fed by an ideal current swept from 0.2 to
    3 uA, MN2 on the same gate with R1 in its source and its drain held at 1.5 V, and R1 alone."""
    _, _, _, _, _, _, (width, length), diode_fingers = DEVICES["MN1"]
    wide_fingers = DEVICES["MN2"][-1]
    _, _, _, units = RESISTORS["R1"]
    chain = ["source", *[f"r{unit}" for unit in range(1, units)], "0"]
    probe = ["top", *[f"p{unit}" for unit in range(1, units)], "0"]
    return "\n".join([
        "Master bias core: the diode and the wide side without mirrors or cascodes",
        "IFEED 0 feed 1u",
        "VFEED feed gate 0",
        *[f"XD{finger} gate gate 0 0 {NFET} W={width} L={length}" for finger in range(diode_fingers)],
        "VDRAIN drain 0 1.5",
        *[f"XW{finger} drain gate source 0 {NFET} W={width} L={length}" for finger in range(wide_fingers)],
        *[f"XR{unit} {chain[unit]} {chain[unit + 1]} 0 {bias_cell.RESISTOR} L={bias_cell.UNIT_LENGTH}"
          for unit in range(units)],
        "VTOP top 0 78m",
        *[f"XP{unit} {probe[unit]} {probe[unit + 1]} 0 {bias_cell.RESISTOR} L={bias_cell.UNIT_LENGTH}"
          for unit in range(units)],
        ".control",
        "dc IFEED 0.2u 3u 0.01u",
        "let excess = -i(VDRAIN) - i(VFEED)",
        "meas dc balance when excess=0",
        "let resistance = -0.078/i(VTOP)",
        "let r1_ohm = resistance[0]",
        "print r1_ohm",
        ".endc",
    ]) + "\n"


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The master current of the dc bench at tt, the current at which the core alone balances,
    and R1."""
    folder = tmp_path_factory.mktemp("hand")
    with ThreadPoolExecutor(2) as pool:
        bench = pool.submit(simulate, folder / "dc", "bias_dc.sp", BIAS)
        alone = pool.submit(simulate, folder / "core", None, "", text=core_deck())
    code, log = bench.result()
    assert code == 0, log[-2000:]
    master = printed(log, "bias_dc.sp")["output_ua"][0] * 1e-6
    code, log = alone.result()
    assert code == 0, log[-2000:]
    values = figures(log, ["balance", "r1_ohm"])
    return master, values["balance"], values["r1_ohm"]


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="project:miss:bias-weak-inversion-law: Vt ln 8 / R1 "
                   "gives 0.71 uA against the simulated 1.03 uA, because MN1 runs at about 50 nA a square, at "
                   "the edge of moderate inversion")
def test_master_current_against_the_weak_inversion_law(hand):
    """In weak inversion with both bodies on VSS the source of MN2 rises by Vt ln K."""
    master, _, resistance = hand
    ratio = DEVICES["MN2"][-1] / DEVICES["MN1"][-1]
    thermal = BOLTZMANN_OVER_CHARGE * 300.15
    assert master == pytest.approx(thermal * math.log(ratio) / resistance, rel=0.1)


def test_master_current_against_the_core_alone(hand):
    """The mirrors and cascodes copy the current at which the core alone balances."""
    master, balance, _ = hand
    assert master == pytest.approx(balance, rel=0.03)


def test_core_alone_balances_inside_its_sweep(hand):
    _, balance, resistance = hand
    assert 0.3e-6 < balance < 2.5e-6, balance
    assert 50e3 < resistance < 110e3, resistance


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
    assert not re.search(r"(?m)^\s*(model_ratio|output_ua|idd_ua|output_change_pct|supply_change_pct)\s*=", log)


def test_startup_deck_voids_a_start_up_held_on(tmp_path):
    """Without MSS nothing pulls the start-up node down once the loop runs."""
    code, log = simulate(tmp_path, "bias_startup.sp", without("MSS"))
    assert_void(code, log, "bias_startup.sp")
    assert "Error: bias has no valid operating point at VDD" in log


import importlib.util
import math
import re

import pytest

from test_benches import BENCHES, REPO, bench_deck, figures, run_ngspice

CELLS = REPO / "cells/sky130"
TRIMDAC = (CELLS / "trimdac.spice").read_text()
TRIMREF = (CELLS / "trimref.spice").read_text()
loader = importlib.util.spec_from_file_location("trimdac_cell", CELLS / "trimdac.py")
trimdac_cell = importlib.util.module_from_spec(loader)
loader.loader.exec_module(trimdac_cell)

PORTS = ["VDD", "VSS", "IREF", "JA", "JB", *[f"TRIM{bit}" for bit in range(6)]]
CODES = (0, 31, 32, 63)
FIGURES = ["unit_na", "current_ua", "least_step_lsb",
           *[f"{side}_code{code}_na" for code in CODES for side in ("ja", "jb")]]
TWICE = ["junction_change_pct", "supply_change_pct"]


def run(folder, bench="trimdac_dc.sp", cell=TRIMDAC, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(TRIMREF + "\n" + cell)
    return run_ngspice(folder, bench_deck(bench, "tt", text=text, passives=True))


def printed_twice(log, name):
    values = [float(value) for value in re.findall(rf"(?m)^{name} = (\S+)$", log)]
    assert len(values) == 2 and all(math.isfinite(value) for value in values), log[-2000:]
    return values


def lines(name):
    return re.findall(rf"(?m)^X{name}_\d+ .*$", TRIMDAC)


def assert_void(code, log):
    assert code != 0, "the run ended normally"
    assert re.search(r"(?m)^Error: trim(dac|ref) ", log), log[-2000:]
    assert not re.search(rf"(?m)^\s*({'|'.join(FIGURES + TWICE)})\s*=", log), "a figure was printed"


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    code, log = run(tmp_path_factory.mktemp("dac_tt"))
    assert code == 0, log[-2000:]
    return figures(log, FIGURES), log


# NETLIST

def test_committed_netlist_is_the_scripts_output():
    assert TRIMDAC == trimdac_cell.netlist(), "run python3 cells/sky130/trimdac.py > cells/sky130/trimdac.spice"


def test_ports_in_order():
    assert re.search(r"(?m)^\.subckt trimdac (.*)$", TRIMDAC)[1].split() == PORTS


def test_netlist_uses_the_kit_devices_only():
    body = [line for line in TRIMDAC.splitlines() if line and not line.startswith(("*", ".subckt", ".ends"))]
    assert all(line.startswith("X") for line in body), "an element that is no kit device"
    models = {re.search(r"sky130_fd_pr__\w+", line)[0] for line in body}
    assert models == {trimdac_cell.NFET, trimdac_cell.PFET, trimdac_cell.RESISTOR}
    assert " m=" not in TRIMDAC.lower()


def test_weights_are_unit_devices():
    width, length = trimdac_cell.UNIT
    unit = re.compile(rf" {trimdac_cell.NFET} W={width} L={length}$")
    for bit in range(6):
        units = lines(f"MU{bit}")
        assert len(units) == 2**bit and all(unit.search(line) for line in units)
        assert len(lines(f"MC{bit}")) == 2**bit
    assert sum(len(lines(f"MU{bit}")) for bit in range(6)) == 63
    mirror = lines("MD")
    assert len(mirror) == trimdac_cell.MIRROR_UNITS and all(unit.search(line) for line in mirror)


# HAND CALCULATION

def test_unit_current_is_the_reference_over_the_mirror(tmp_path, tt_run):
    """IOUT of the trim reference, read in its own dc deck, over the mirror's unit count."""
    code, log = run(tmp_path, bench="trimref_dc.sp", cell="")
    assert code == 0, log[-2000:]
    output = float(re.search(r"(?m)^output\s*=\s*(\S+)", log)[1])
    assert tt_run[0]["unit_na"] == pytest.approx(1e9 * output / trimdac_cell.MIRROR_UNITS, rel=0.03)


def test_codes_steer_their_units(tt_run):
    found, _ = tt_run
    unit = (found["ja_code32_na"] + found["jb_code32_na"]) / 63
    for code in CODES:
        assert found[f"ja_code{code}_na"] == pytest.approx(code * unit, rel=0.01, abs=0.1)
        assert found[f"jb_code{code}_na"] == pytest.approx((63 - code) * unit, rel=0.01, abs=0.1)
    assert 0 < found["least_step_lsb"] <= 1.01


def test_junction_and_supply_figures(tt_run):
    _, log = tt_run
    for name in TWICE:
        assert all(abs(value) < 1 for value in printed_twice(log, name))


def test_swapped_weights_give_a_negative_step(tmp_path):
    """Bits 4 and 5 with 32 and 16 units: code 31 sinks 47 units from JA and code 32 only 16."""
    cell = re.sub(r"(?m)^XMU4_\d+ .*\n", "", TRIMDAC)
    cell = re.sub(r"(?m)^XMU5_(\d+) m5 ", r"XMU4_\1 m4 ", cell)
    cell = cell.replace(".ends trimdac", "\n".join(
        f"XMU5_{finger} m5 ng VSS VSS {trimdac_cell.NFET} W={trimdac_cell.UNIT[0]} L={trimdac_cell.UNIT[1]}"
        for finger in range(16)) + "\n.ends trimdac")
    assert len(re.findall(r"(?m)^XMU4_", cell)) == 32
    code, log = run(tmp_path, cell=cell)
    assert code == 0, log[-2000:]
    assert figures(log, ["least_step_lsb"])["least_step_lsb"] == pytest.approx(-31, abs=1)


# VOID RUNS

def test_open_mirror_voids(tmp_path):
    """Without MDC nothing sinks IREF, so the reference's output falls to nothing."""
    assert_void(*run(tmp_path, cell=re.sub(r"(?m)^XMDC_\d+ .*\n", "", TRIMDAC)))


@pytest.mark.parametrize("old, new, message", [
    ("meas tran dm find v(xdut.dm) at=1m", "meas tran dm find v(xdut.dm_missing) at=1m",
     "Error: trimdac has no valid operating point at code 32"),
    ("and abs(dac_supply) le 0.1e-6", "and abs(dac_supply) le 1e-15",
     "Error: trimdac has no valid operating point at code 32"),
    ("meas tran early_feed find i(VFEED) at=0.5m", "meas tran early_feed find i(VFEED) at=2u",
     "Error: trimref feeding the DAC is not in its designed state"),
])
def test_deck_voids(tmp_path, old, new, message):
    """A missing node, the DAC's supply current past a bound that a sound run meets, and the
    reference read before it has settled."""
    text = (BENCHES / "trimdac_dc.sp").read_text()
    assert text.count(old) == 1, old
    code, log = run(tmp_path, text=text.replace(old, new))
    assert_void(code, log)
    assert message in log

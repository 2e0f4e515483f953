import importlib.util
import math
import re
import shutil
import sys
from pathlib import Path

import pytest

from keibridge.spice import SimulationError, corner_deck, figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells/sky130").glob("*.spice"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(path.parent))
    spec.loader.exec_module(module)
    return module


frontend = load("frontend", ROOT / "benches/frontend.py")
ina = load("ina", ROOT / "cells/sky130/ina.py")


def run_bench(name, corner="tt", cells=CELLS, names=()):
    deck = corner_deck((ROOT / "benches" / name).read_text(), corner, cells)
    process = run_deck(deck, timeout=600)
    log = process.stdout + process.stderr
    if process.returncode:
        raise SimulationError(f"ngspice exit {process.returncode}: {log[-1500:]}")
    return figures(log, names)


# HIERARCHY AND DECKS

def test_chain_nodes_hold_every_inner_node_of_the_gain_resistors():
    nodes = frontend.chain_nodes()
    assert [node for node in nodes if node.startswith("xdut.xina.rfa_")] == [f"xdut.xina.rfa_{unit}" for unit in range(1, 49)]
    assert "xdut.xina.rg_1" in nodes
    assert "xdut.xina.ja" not in nodes  # A1's input and the DAC touch it
    assert "xdut.xina.r4b_3" in nodes


def test_trim_sources_give_every_code_its_bits():
    # The six levels of each code, read back as a number, in one DC sweep of the code source
    deck = "\n".join([
        "trim levels", "VSUPPLY vdd 0 3.3", *frontend.trim_sources(0),
        *[f"RLOAD{bit} trim{bit} 0 1k" for bit in range(6)], ".control", "dc VCODE 0 63 1",
        "let value = " + " + ".join(f"{2 ** bit}*v(trim{bit})/3.3" for bit in range(6)),
        "let worst = vecmax(abs(value - v(code)))", "print worst", ".endc", ".end"])
    assert figures(run_deck(deck, timeout=60).stdout, ["worst"])["worst"] < 1e-9


def test_committed_decks_are_the_generator_output():
    for name, (title, measurement) in frontend.DECKS.items():
        assert (ROOT / "benches" / name).read_text() == frontend.deck(title, measurement), name


def test_nodeset_table_refuses_a_missing_file_and_wrong_columns(tmp_path):
    with pytest.raises(FileNotFoundError, match="--ops"):
        frontend.read_table(tmp_path / "none.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("node,tt\nx,1.0\n")
    with pytest.raises(ValueError, match="expected the columns"):
        frontend.read_table(garbled)


def test_nodes_on_a_rail_get_no_nodeset():
    table = {"xdut.a": [1.0 + index / 10 for index in range(10)], "xdut.rail": [2.97, 3.63] * 5}
    text = "\n".join(frontend.nodesets(table))
    assert "v(xdut.a)=" in text
    assert "xdut.rail" not in text


@pytest.mark.parametrize("corner, shift", [("tt", 0), ("ss_hot", 0.02), ("ff_cold", -0.02), ("sf_cold", -0.045),
                                           ("fs_hot", 0.045)])
@pytest.mark.parametrize("supply", [2.97, 3.63, 3.3])
def test_nodeset_picks_the_corner_and_the_supply(corner, shift, supply):
    # Each column of a made-up table holds its own index, so the value that the deck evaluates tells
    # which column it took and how far towards 3.63 V it moved.
    table = {"x": [index + 0.5 for index in range(10)]}
    lines = frontend.nodesets(table)
    expression = re.search(r"v\(x\)=\{(.*)\}$", lines[-1])[1]
    deck = "\n".join([
        "nodeset choice", f".param {frontend.THRESHOLD_SHIFT}={shift}", f".param vdd={supply}", *lines[:2],
        f"VPROBE probe 0 {{{expression}}}", "RPROBE probe 0 1k", ".control", "op", "let chosen = v(probe)",
        "print chosen", ".endc", ".end"])
    found = figures(run_deck(deck, timeout=60).stdout, ["chosen"])["chosen"]
    column = 2 * frontend.CORNERS.index(corner)
    move = (supply - 2.97) / 0.66
    assert found == pytest.approx(column + 0.5 + move, abs=1e-3)


# FALSE STATES

def test_dc_deck_refuses_a_trim_reference_in_its_zero_current_state(tmp_path):
    # A trim reference whose output gives no current leaves the DAC off, as its zero-current state
    # would; the mid-code check must stop the run. The copy's output devices drain to VSS instead.
    text = (ROOT / "cells/sky130/trimref.spice").read_text()
    cut = re.sub(r"(?m)^(X\S+) IOUT ", r"\1 VSS ", text)
    assert cut.count(" VSS pcas ") >= 2
    dead = tmp_path / "trimref.spice"
    dead.write_text(cut)
    cells = [cell for cell in CELLS if cell.name != "trimref.spice"] + [dead]
    deck = corner_deck((ROOT / "benches/dc.sp").read_text(), "tt", cells)
    process = run_deck(deck, timeout=600)
    assert process.returncode != 0
    assert "the trim DAC carries no current" in process.stdout + process.stderr


# SECOND ROUTES AT TT

@pytest.fixture(scope="module")
def ac_tt():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return run_bench("ac.sp", names=["gain_db", "bw_khz", "cmrr_db", "r4a_r3a", "r4b_r3b"])


def test_gain_is_the_ratio_of_unit_counts(ac_tt):
    # G1 = 1 + 2 x 49/2 from the counts of equal units, G2 the simulated R4/R3 of each side
    stage1 = 1 + 2 * ina.RF_UNITS / ina.RG_UNITS
    stage2 = (ac_tt["r4a_r3a"] + ac_tt["r4b_r3b"]) / 2
    assert stage2 == pytest.approx(ina.R4_UNITS / ina.R3_UNITS, rel=1e-3)
    assert ac_tt["gain_db"] == pytest.approx(20 * math.log10(stage1 * stage2), abs=0.05)


@pytest.fixture(scope="module")
def stage1_parts(tmp_path_factory):
    """Rf and the bypass's capacitance at tt from a deck of their own: 49 units with 0.2 V across,
    and the bypass between 1.87 and 1.65 V driven at 100 kHz."""
    unit, length = ina.STAGE1_UNIT
    lines = ["Rf and bypass at tt", ".param vdd=3.3", "VSUPPLY VDD 0 {vdd}", "VOUT out1 0 1.87 ac 1", "VJUNCTION ja 0 1.65",
             "VRF rf_top 0 1.85", *ina.resistor_chain("RF", "rf_top", "rf_sense", ina.RF_UNITS, unit, length, "0"),
             "VSENSE rf_sense 0 1.65", *[line.replace(" VSS ", " 0 ") for line in ina.bypass("CF", "out1", "ja", "gate")],
             ".control", "op", "let rf_kohm = 0.2/i(VSENSE)/1000", "print rf_kohm", "ac lin 1 100k 100k",
             "let bypass_pf = 1e12*abs(i(VJUNCTION))/(2*pi*100e3)", "print bypass_pf", ".endc", ".end"]
    deck = corner_deck("\n".join(lines), "tt", [])
    return figures(run_deck(deck, timeout=300).stdout, ["rf_kohm", "bypass_pf"])


def test_bypass_holds_at_least_4_pf(stage1_parts):
    assert stage1_parts["bypass_pf"] >= 4
    assert stage1_parts["rf_kohm"] == pytest.approx(250, rel=0.1)


def test_bandwidth_against_the_loop_and_the_bypass_pole(ac_tt, stage1_parts):
    # Second route: the differential loop crosses unity near GBW/G1, and the bypass puts a pole at
    # 1/(2 pi Rf Cb); the two together give about 1/(1/f_loop + 1/f_bypass). f_loop is the
    # op-amp's gain-bandwidth at tt and VDD/2 (1.605 MHz from opamp_ac, doc/opamp.md) over G1.
    loop_khz = 1605 / (1 + 2 * ina.RF_UNITS / ina.RG_UNITS)
    bypass_khz = 1e-3 / (2 * math.pi * stage1_parts["rf_kohm"] * 1e3 * stage1_parts["bypass_pf"] * 1e-12)
    assert ac_tt["bw_khz"] == pytest.approx(1 / (1 / loop_khz + 1 / bypass_khz), rel=0.2)


def test_cmrr_follows_the_stage2_imbalance(tmp_path):
    # Second route: one R4B unit 2% longer puts R4B/R3B 0.5% above R4A/R3A. The common-mode gain of
    # stage 2 is G_A/(1 + G_A) x (1 + G_B) - G_B, far above what the op-amps add at tt.
    text = (ROOT / "cells/sky130/ina.spice").read_text()
    patched = tmp_path / "ina.spice"
    patched.write_text(re.sub(r"(XR4B_0 .* L=)60\b", r"\g<1>61.2", text))
    cells = [cell for cell in CELLS if cell.name != "ina.spice"] + [patched]
    found = run_bench("ac.sp", cells=cells, names=["gain_db", "cmrr_db", "r4a_r3a", "r4b_r3b"])
    side_a, side_b = found["r4a_r3a"], found["r4b_r3b"]
    assert side_b / side_a - 1 == pytest.approx(0.005, rel=0.1)
    common = abs(side_a / (1 + side_a) * (1 + side_b) - side_b)
    assert found["cmrr_db"] == pytest.approx(found["gain_db"] - 20 * math.log10(common), abs=1)


def test_dac_bits_add_up_to_every_code():
    # Second route for the DAC's figures: the dac deck takes each code as the sum of its bits; an
    # operating point at every code in one session must give the same least step and range.
    bench = (ROOT / "benches/dac.sp").read_text()
    control = bench.index(".control")
    sweep = "\n".join([
        ".control", "setplot new", "set store = $curplot", "let code_vout = vector(64)",
        f"foreach point {' '.join(str(code) for code in range(64))}", "  alter VCODE dc=$point", "  op",
        "  let {$store}.code_vout[$point] = v(vout)", "end", "setplot $store",
        "let steps = code_vout[1,63] - code_vout[0,62]", "let least_step_v = vecmin(steps)",
        "let span_v = code_vout[63] - code_vout[0]", "print least_step_v", "print span_v", ".endc", ".end"])
    swept = run_deck(corner_deck(bench[:control] + sweep, "tt", CELLS), timeout=900)
    found = figures(swept.stdout, ["least_step_v", "span_v"])
    summed = run_bench("dac.sp", names=["trim_least_step_mv", "trim_range_mv"])
    ratio = summed["trim_range_mv"] / (found["span_v"] / 2)
    assert summed["trim_least_step_mv"] == pytest.approx(ratio * found["least_step_v"], rel=0.02)
    assert 90 < 1000 / ratio < 110  # the gain that turns output volts into input millivolts


# STUDY ON THE EXTRACTED ARRAY

def test_study_puts_the_extracted_array_in_place_of_the_hundred_units():
    study = load("run_stage1_extracted", ROOT / "benches/studies/run_stage1_extracted.py")
    cells = (ROOT / "cells/sky130/ina.spice").read_text()
    text = study.with_array(cells, "* extracted\n")
    assert not re.search(r"(?im)^x(rfa|rg|rfb)_\d+ ", text)
    assert study.ARRAY in text
    assert text.index(study.ARRAY) < text.index(".ends ina")


def test_study_refuses_a_netlist_with_a_unit_missing():
    study = load("run_stage1_extracted", ROOT / "benches/studies/run_stage1_extracted.py")
    cells = re.sub(r"(?m)^XRG_1 .*\n", "", (ROOT / "cells/sky130/ina.spice").read_text())
    with pytest.raises(RuntimeError, match="removed 99"):
        study.with_array(cells, "")

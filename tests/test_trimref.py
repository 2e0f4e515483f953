import importlib.util
import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from test_benches import BENCHES, REPO, bench_deck, figures, run_ngspice

CELLS = REPO / "cells/sky130"
TRIMREF = (CELLS / "trimref.spice").read_text()
loader = importlib.util.spec_from_file_location("trimref_cell", CELLS / "trimref.py")
trimref_cell = importlib.util.module_from_spec(loader)
loader.loader.exec_module(trimref_cell)

CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((REPO / "signoff/frontend_sky130.limits.toml").read_text())["corner"]}
DC_FIGURES = ["ixr_mv", "ixr_error_pct", "ixr_supply_spread_pct", "idd_ua"]
BOLTZMANN_OVER_CHARGE = 8.617e-5  # V/K
LOAD_UNITS = 4  # of the dc deck
CORRECTION = 7.5e-3  # V, the end of the trim range
CORRECTION_DRIFT = 0.1e-3  # V


def deck(bench, corner="tt", text=None):
    return bench_deck(bench, corner, text=text, passives=True)


def run(folder, bench, cell=TRIMREF, corner="tt", text=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cell)
    return run_ngspice(folder, deck(bench, corner, text))


def without(*names):
    """The cell with every finger of the named devices taken out."""
    pattern = "|".join(names)
    return re.sub(rf"(?m)^X({pattern})_\d+ .*\n", "", TRIMREF)


def settled(log):
    """The settled errors of the three copies' outputs, which the deck prints before those of
    their inner nodes (four a copy)."""
    figures(log, [])
    values = [float(value) for value in re.findall(r"(?m)^settled_error_pct = (\S+)$", log)]
    assert len(values) == 15 and all(math.isfinite(value) for value in values), log[-2000:]
    return values[:3]


def assert_void(code, log):
    assert code != 0, "the run ended normally"
    assert re.search(r"(?m)^Error: trimref ", log), log[-2000:]
    assert not re.search(r"(?m)^\s*(ixr_\w+|idd_ua|copy_error_pct|settled_error_pct|state_error_mv|ringing_pct|dip_overshoot_pct)\s*=", log), "a figure was printed"


def device(name):
    return next(row for row in trimref_cell.DEVICES if row[0] == name)


# NETLIST

def test_committed_netlist_is_the_scripts_output():
    assert TRIMREF == trimref_cell.netlist(), "run python3 cells/sky130/trimref.py > cells/sky130/trimref.spice"


def test_netlist_uses_the_kit_devices_only():
    models = set(re.findall(r"(?m)^X\S+ .*?(sky130_fd_pr__\w+)", TRIMREF))
    assert models == {trimref_cell.NFET, trimref_cell.PFET, trimref_cell.RESISTOR}
    assert " m=" not in TRIMREF.lower()


# HAND CALCULATION

ONE_DEVICE = """One finger of the PTAT pair, the CTAT device and one resistor unit
VP source 0 3.3
VPG gate_p 0 3.3
XP 0 gate_p source source {pfet} W={pw} L={pl}
VN drain_n 0 2
VNG gate_n 0 0.5
XN drain_n gate_n 0 0 {nfet} W={nw} L={nl}
VR unit 0 0.03
XR unit 0 0 {resistor} L={length}
.control
op
let unit_ohm = 0.03/(-i(VR))
print unit_ohm
dc VPG 3.1 2.2 -0.002
wrdata pfet.txt -i(VP)
dc VNG 0.3 1.0 0.002
wrdata nfet.txt -i(VN)
.endc
"""


def copy_errors(log):
    """The output's error against its diodes at the corner's supply, 3.63 V and 2.97 V."""
    values = [float(value) for value in re.findall(r"(?m)^copy_error_pct = (\S+)$", log)]
    assert len(values) == 3 and all(math.isfinite(value) for value in values), log[-2000:]
    return values


@pytest.fixture(scope="module")
def tt_log(tmp_path_factory):
    code, log = run(tmp_path_factory.mktemp("dc_tt"), "trimref_dc.sp")
    assert code == 0, log[-2000:]
    return log


@pytest.fixture(scope="module")
def tt_dc(tt_log):
    return figures(tt_log, DC_FIGURES)


def test_ixr_matches_the_hand_calculation(tmp_path, tt_dc):
    """I x R = units of the load x (a n Vt ln K / RP + b Vgs / RC), with n the slope of one
    PMOS finger and Vgs of the CTAT device at the PTAT current, both from the kit. The pair is
    not deep in weak inversion (n is 1.89 at the unit's current density and lower at the
    wide side's), so n is taken at the geometric mean of the two densities. The hand value is
    171.6 mV against 168.1 mV simulated; with bare diodes, whose copies lost 6.6%, it was 11%
    above."""
    *_, (pmos_w, pmos_l), unit_fingers = device("MP1")
    ratio = device("MP2")[7] / unit_fingers
    *_, (nmos_w, nmos_l), ctat_fingers = device("MNC1")
    ptat_weight = device("MPOP")[7] / unit_fingers
    ctat_weight = device("MPOC")[7] / device("MPC")[7]
    text = ONE_DEVICE.format(pfet=trimref_cell.PFET, nfet=trimref_cell.NFET, resistor=trimref_cell.RESISTOR,
                             pw=pmos_w, pl=pmos_l, nw=nmos_w, nl=nmos_l, length=trimref_cell.UNIT_LENGTH)
    code, log = run(tmp_path, None, cell="", text=text)
    assert code == 0, log[-2000:]
    unit = figures(log, ["unit_ohm"])["unit_ohm"]
    pmos = numpy.loadtxt(tmp_path / "pfet.txt")
    nmos = numpy.loadtxt(tmp_path / "nfet.txt")

    thermal = BOLTZMANN_OVER_CHARGE * (27 + 273.15)
    ptat_resistance = trimref_cell.PTAT_UNITS * unit
    ctat_resistance = trimref_cell.CTAT_UNITS * unit
    gate = 3.3 - pmos[:, 0]
    log_current = numpy.log(pmos[:, 1])
    current = 0.2e-6
    for _ in range(20):
        finger = current / unit_fingers / math.sqrt(ratio)
        slope = numpy.gradient(gate, log_current)
        n = numpy.interp(math.log(finger), log_current, slope) / thermal
        current = n * thermal * math.log(ratio) / ptat_resistance
    vgs = numpy.interp(math.log(current / ctat_fingers), numpy.log(nmos[:, 1]), nmos[:, 0])
    hand_mv = 1000 * LOAD_UNITS * unit * (ptat_weight * current + ctat_weight * vgs / ctat_resistance)
    assert 1.2 < n < 2.5
    assert tt_dc["ixr_mv"] == pytest.approx(hand_mv, rel=0.05), f"n = {n:.3f}, Vgs = {vgs:.3f} V"


# OUTPUT COPIES

def bare_diodes():
    """The cell with MP1 and MPC as plain diodes, as before their cascodes."""
    cell = re.sub(r"(?m)^X(MP1C|MPCC)_\d+ .*\n", "", TRIMREF)
    cell = re.sub(r"(?m)^(XMP1_\d+) p1m ", r"\1 pg ", cell)
    return re.sub(r"(?m)^(XMPC_\d+) pcm ", r"\1 cm ", cell)


def test_output_copies_its_diodes(tt_log):
    assert all(abs(value) < 0.2 for value in copy_errors(tt_log))


def test_bare_diodes_leave_the_copies_low(tmp_path):
    """The copies at 0.27 and 0.24 V against diodes at 0.9 and 1.1 V lost 6.6% at tt."""
    cell = bare_diodes()
    assert " p1m " not in cell and " pcm " not in cell
    text = (BENCHES / "trimref_dc.sp").read_text().replace("v(xdut.p1m)", "v(xdut.pg)").replace("v(xdut.pcm)", "v(xdut.cm)")
    code, log = run(tmp_path, "trimref_dc.sp", cell=cell, text=text)
    assert code == 0, log[-2000:]
    assert all(-10 < value < -3 for value in copy_errors(log))


def test_dc_deck_voids_a_missing_diode_current(tmp_path):
    text = (BENCHES / "trimref_dc.sp").read_text()
    assert text.count("@m.xdut.xmpc_1.") == 2
    code, log = run(tmp_path, "trimref_dc.sp", text=text.replace("@m.xdut.xmpc_1.", "@m.xdut.xmpc_7."))
    assert_void(code, log)
    assert "Error: trimref diode currents are missing or outside 0.1 to 2 uA" in log


# TRIM OVER SUPPLY

@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
def test_correction_holds_over_supply(tmp_path, tt_dc, corner):
    """A code's correction is proportional to I x R, so the spread over 2.97 to 3.63 V bounds
    the drift of a 7.5 mV correction found at 3.3 V."""
    code, log = run(tmp_path, "trimref_dc.sp", corner=corner)
    assert code == 0, log[-2000:]
    for found in (tt_dc, figures(log, DC_FIGURES)):
        assert CORRECTION * found["ixr_supply_spread_pct"] / 100 <= CORRECTION_DRIFT


def test_correction_drift_bound_fails_past_its_limit():
    assert CORRECTION * 1.34 / 100 > CORRECTION_DRIFT
    assert CORRECTION * 1.33 / 100 <= CORRECTION_DRIFT


# START-UP

def test_ptat_loop_does_not_start_without_its_start_up(tmp_path):
    """Without MS1 and MS4 the copies stay off when they ramp from 0 V in phase 2, though they
    hold the designed state in phase 1, where they begin near it."""
    code, log = run(tmp_path, "trimref_startup.sp", cell=without("MS1", "MS4"), corner="sf_cold")
    assert code == 0, log[-2000:]
    fast, slow, _ = settled(log)
    assert fast < -50 and slow < -50, "the PTAT loop starts by itself at sf_cold"


# VOID RUNS

@pytest.mark.parametrize("bench", ["trimref_dc.sp", "trimref_startup.sp"])
def test_open_output_voids(tmp_path, bench):
    assert_void(*run(tmp_path, bench, cell=without("MPOPC", "MPOCC")))


@pytest.mark.parametrize("bench, read, message", [
    ("trimref_dc.sp", "meas tran settle_drop find ixr_wave at=0.5m", "has not settled"),
    ("trimref_startup.sp", "meas tran slow_early find i(VOUT_SLOW) at=0.5m",
     "Error: trimref slow copy is not in its designed state in phase 1"),
])
def test_deck_voids_an_operating_point_that_has_not_settled(tmp_path, bench, read, message):
    """Read 2 us after the inner nodes are released, the output is still moving."""
    text = (BENCHES / bench).read_text()
    assert text.count(read) == 1
    code, log = run(tmp_path, bench, text=text.replace(read, read.replace("0.5m", "2u")))
    assert_void(code, log)
    assert message in log


def test_dc_deck_voids_an_output_out_of_saturation(tmp_path):
    text = (BENCHES / "trimref_dc.sp").read_text().replace("if abs(moved) le 0.01", "if abs(moved) le 1e-9")
    assert_void(*run(tmp_path, "trimref_dc.sp", text=text))


def test_dc_deck_voids_a_start_up_held_on(tmp_path):
    """Without MS2 nothing pulls the start-up node down, so MS1 and MS4 stay on."""
    code, log = run(tmp_path, "trimref_dc.sp", cell=without("MS2"))
    assert_void(code, log)
    assert "Error: trimref inner nodes are outside the rails or its start-up is held on" in log


def test_dc_deck_voids_a_start_up_node_past_its_bound(tmp_path):
    """The start-up node sits near 12 mV at tt; a bound of 5 mV must void the run."""
    text = (BENCHES / "trimref_dc.sp").read_text().replace(" st le 0.2 ", " st le 0.005 ")
    code, log = run(tmp_path, "trimref_dc.sp", text=text)
    assert_void(code, log)
    assert "start-up is held on" in log


def test_startup_deck_voids_a_start_up_held_on(tmp_path):
    code, log = run(tmp_path, "trimref_startup.sp", cell=without("MS2"))
    assert_void(code, log)
    assert re.search(r"(?m)^Error: trimref (fast|slow|dip) copy is not in its designed state in phase 1", log), log[-2000:]


def loaded_output(text):
    """The dc deck with four kit units on the output itself, read as the voltage across them."""
    units = "\n".join(f"XOUT_{unit} {'load' if unit == 0 else f'out_{unit}'} {'return' if unit == 3 else f'out_{unit + 1}'} 0 "
                      f"{trimref_cell.RESISTOR} L={trimref_cell.UNIT_LENGTH}" for unit in range(4))
    nodesets = (".nodeset v(iout)={vdd/2 + 0.18} v(load)={vdd/2 + 0.18} v(out_1)={vdd/2 + 0.135} "
                "v(out_2)={vdd/2 + 0.09} v(out_3)={vdd/2 + 0.045}")
    replaced = {
        "VHOLD iout return {ixr_design*1e-3}": f"VHOLD iout load 0\n{units}\n{nodesets}",
        "let ixr_wave = output_wave*ixr_design*1e-3/(-i(VLOAD))": "let ixr_wave = v(iout) - v(return)",
    }
    for old, new in replaced.items():
        assert old in text, old
        text = text.replace(old, new)
    return text


def test_ixr_of_the_held_output_matches_a_loaded_output(tmp_path, tt_dc):
    """Second route for ixr_mv and its spread: the output drives four kit units directly."""
    text = loaded_output((BENCHES / "trimref_dc.sp").read_text())
    code, log = run(tmp_path, "trimref_dc.sp", text=text)
    assert code == 0, log[-2000:]
    loaded = figures(log, DC_FIGURES)
    assert loaded["ixr_mv"] == pytest.approx(tt_dc["ixr_mv"], rel=2e-3)
    assert loaded["ixr_supply_spread_pct"] == pytest.approx(tt_dc["ixr_supply_spread_pct"], abs=0.02)


def shifted_op(first, second):
    """The start-up deck with the fast copy's phase-1 values of pg and nb raised by first and
    second volts where its state error is taken."""
    text = (BENCHES / "trimref_startup.sp").read_text()
    for node, shift in (("pg", first), ("nb", second)):
        old = f"abs(fast_{node}_end - {{$point_dc}}.fast_{node}_dc)"
        assert text.count(old) == 1, old
        text = text.replace(old, f"abs(fast_{node}_end - ({{$point_dc}}.fast_{node}_dc + {shift}))")
    return text


def test_settled_error_of_an_inner_node_follows_its_reference(tmp_path):
    """The fast copy's pg read against 1.025 times its phase-1 value gives -2.44%, past the
    row's 2%."""
    text = (BENCHES / "trimref_startup.sp").read_text()
    old = "100*(fast_pg_end/{$point_dc}.fast_pg_dc - 1)"
    assert text.count(old) == 1
    code, log = run(tmp_path, "trimref_startup.sp", text=text.replace(old, "100*(fast_pg_end/(1.025*{$point_dc}.fast_pg_dc) - 1)"))
    assert code == 0, log[-2000:]
    values = [float(value) for value in re.findall(r"(?m)^settled_error_pct = (\S+)$", log)]
    assert values[3] == pytest.approx(100 * (1 / 1.025 - 1), abs=0.01)
    assert all(abs(value) < 0.01 for index, value in enumerate(values) if index != 3)


def test_state_error_is_the_largest_difference(tmp_path):
    """6 mV on one node and 3 mV on another give 6 mV, whichever node has which."""
    def state(folder, first, second):
        code, log = run(folder, "trimref_startup.sp", text=shifted_op(first, second))
        assert code == 0, log[-2000:]
        return [float(value) for value in re.findall(r"(?m)^state_error_mv = (\S+)$", log)]
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(state, tmp_path / name, first, second)
                for name, first, second in (("pg_high", 0.006, 0.003), ("nb_high", 0.003, 0.006))]
        for done in runs:
            fast, slow, dip = done.result()
            assert fast == pytest.approx(6, abs=0.05)
            assert slow < 0.1 and dip < 0.1

import importlib.util
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from keibridge.spice import SPICEINIT, corner_header

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("stability", ROOT / "benches/stability.py")
stability = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stability)

integrate = getattr(np, "trapezoid", None) or np.trapz

CELLS = """\
.subckt ina VDD VSS INP INN REF VOUT IA1 IA2 IA3 IREF T0 T1 T2 T3 T4 T5
XA1 VDD VSS INP ja out1 IA1 opamp
XA2 VDD VSS INN jb out2 IA2 opamp
XA3 VDD VSS sum_p sum_n VOUT IA3 opamp
.ends ina
"""


# NETLIST

def test_probed_moves_both_outputs_onto_their_own_nodes():
    text = stability.probed(CELLS)
    assert "XA1 VDD VSS INP ja out1_amp IA1 opamp" in text
    assert "XA2 VDD VSS INN jb out2_amp IA2 opamp" in text
    assert "XA3 VDD VSS sum_p sum_n VOUT IA3 opamp" in text


def test_probed_refuses_a_netlist_without_a2():
    with pytest.raises(stability.StabilityError, match="xa2"):
        stability.probed(CELLS.replace("XA2", "XA4"))


def test_probed_refuses_an_amplifier_that_drives_another_node():
    with pytest.raises(stability.StabilityError, match="does not drive out1"):
        stability.probed(CELLS.replace("ja out1 IA1", "ja outx IA1"))


# LOOP GAIN

def test_loop_gain_matches_the_hand_value_of_a_loaded_amplifier():
    # An inverting gain A behind Ro drives RL, whose voltage it senses: T = A RL/(RL + Ro). The two
    # runs of that circuit, solved in closed form (see the function's docstring), give it back.
    gain, output, load = 1000.0, 5e3, 20e3
    denominator = load + output + gain * load
    network = np.array([load / denominator])
    amplifier = network - 1
    shared = 1 / (1 / load + (1 + gain) / output)  # node voltage with the current injected
    probe = shared * (1 + gain) / output
    found = stability.loop_gain([amplifier, network], [None, None, probe])
    assert found[0] == pytest.approx(gain * load / (load + output), rel=1e-9)


def single_pole_loop(frequency, gain=1e4, unity=1e6, second=3e6):
    pole = unity / gain
    return gain / ((1 + 1j * frequency / pole) * (1 + 1j * frequency / second))


def test_phase_margin_of_a_two_pole_loop_matches_the_hand_value():
    frequency = np.logspace(0, 8, 801)
    margin, unity = stability.phase_margin(frequency, single_pole_loop(frequency))
    # |T| = 1 where (f/100)(1 + (f/3e6)^2)^0.5 = 1e4, near 0.95 MHz; margin = 180 - 90 - atan(f/3e6)
    exact = 1e6 / math.sqrt(0.5 * (1 + math.sqrt(1 + 4 * (1e6 / 3e6) ** 2)))
    assert unity == pytest.approx(exact, rel=2e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact / 3e6)), abs=0.2)


@pytest.mark.parametrize("first, last", [(30, 60), (60, 30)])
def test_phase_margin_takes_the_least_of_three_crossings_in_either_order(first, last):
    # |T| falls through 1 at 1 kHz, comes back above it at 10 kHz and falls again at 100 kHz
    frequency = np.logspace(1, 6, 501)
    magnitude = np.interp(np.log10(frequency), [1, 3, 4, 5, 6], [100, 1, 1, 1, 0.01])
    magnitude = np.where((frequency > 1e3) & (frequency < 1e5), 1 + 0.5 * np.sin(np.pi * np.log10(frequency / 1e3) / 2), magnitude)
    phase = np.where(frequency < 3e3, -180 + first, np.where(frequency > 3e4, -180 + last, -100))
    margin, unity = stability.phase_margin(frequency, magnitude * np.exp(1j * np.radians(phase)))
    assert margin == pytest.approx(min(first, last), abs=1e-6)
    assert unity == pytest.approx(1e3 if first < last else 1e5, rel=0.02)


def test_phase_margin_refuses_positive_feedback():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(stability.StabilityError, match="not negative feedback"):
        stability.phase_margin(frequency, -single_pole_loop(frequency))


def test_phase_margin_refuses_a_loop_below_unity_and_one_that_never_crosses():
    frequency = np.logspace(0, 8, 801)
    with pytest.raises(stability.StabilityError, match="does not exceed 1"):
        stability.phase_margin(frequency, single_pole_loop(frequency) / 1e5)
    with pytest.raises(stability.StabilityError, match="never"):
        stability.phase_margin(frequency[:200], single_pole_loop(frequency[:200]))


def test_phase_margin_refuses_a_nan():
    frequency = np.logspace(0, 8, 801)
    loop = single_pole_loop(frequency)
    loop[400] = np.nan
    with pytest.raises(stability.StabilityError, match="not finite"):
        stability.phase_margin(frequency, loop)


# OVERSHOOT

def second_order_step(damping, natural=2 * math.pi * 1e6):
    time = np.linspace(0, 20e-6, 20001)
    after = np.clip(time - stability.STEP_AT, 0, None)
    damped = natural * math.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * natural * after) * (
        np.cos(damped * after) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * after))
    return time, 1.65 + stability.STEP_V * response


@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_overshoot_of_a_second_order_step_matches_the_hand_value(damping):
    time, wave = second_order_step(damping)
    expected = 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))
    assert stability.overshoot(time, wave) == pytest.approx(expected, abs=0.05)


def test_overshoot_refuses_an_output_that_ends_away_from_the_step():
    time, wave = second_order_step(0.6)
    with pytest.raises(stability.StabilityError, match="ends"):
        stability.overshoot(time, 2 * wave - 1.65)


def test_overshoot_of_a_falling_output_is_refused_not_read_as_zero():
    time, wave = second_order_step(0.6)
    with pytest.raises(stability.StabilityError, match="ends"):
        stability.overshoot(time, 3.3 - wave)


def test_figures_refuse_a_missing_and_a_garbled_file(tmp_path):
    with pytest.raises(stability.StabilityError, match="no cm_v.txt"):
        stability.figures(tmp_path)
    (tmp_path / "cm_v.txt").write_text("1 2 3 4\nnot a number\n")
    with pytest.raises(stability.StabilityError, match="unreadable"):
        stability.figures(tmp_path)


# THE FRONT END AT TT

def step_from_response(frequency, response, time):
    """Step response of a causal real system from its frequency response: 2/pi times the integral
    of Re H(w) sin(wt)/w over w, on a fine grid in ln w."""
    grid = np.linspace(math.log(frequency[0]), math.log(frequency[-1]), 40000)
    real = np.interp(grid, np.log(frequency), response.real)
    omega = 2 * math.pi * np.exp(grid)
    return np.array([2 / math.pi * integrate(real * np.sin(omega * moment), grid) for moment in time])


@pytest.fixture(scope="module")
def tt_run(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("stability_tt")
    header = folder / "header.spice"
    header.write_text("\n".join(["* tt", *corner_header("tt"), ""]))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in sorted((ROOT / "cells/sky130").glob("*.spice"))))
    (folder / ".spiceinit").write_text(SPICEINIT)
    previous = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    try:
        results = stability.run(header, netlist, folder)
    finally:
        if previous is None:
            os.environ.pop("SPICE_USERINIT_DIR")
        else:
            os.environ["SPICE_USERINIT_DIR"] = previous
    return folder, results


def test_common_mode_step_agrees_with_the_closed_loop_response(tt_run):
    # Second route for the overshoot: the step that the small-signal closed-loop response from the
    # inputs to out1 gives, against the transient. The bypass and the junction's capacitance lift
    # that response by 1.7 dB near 400 kHz, which is most of the overshoot.
    folder, results = tt_run
    frequency, closed = stability.ac_vectors(folder / "cm_closed.txt")
    time = np.linspace(0, 8e-6, 801)
    predicted = 100 * (step_from_response(frequency, closed[0], time).max() - 1)
    assert results["cm_step_overshoot_pct"] == pytest.approx(predicted, abs=2)
    assert 10 < predicted < 30


def test_common_mode_margin_agrees_with_voltage_injection_alone(tt_run):
    # Second route for the margin: the loop gain of the voltage run alone, -v(amplifier)/v(network),
    # which ignores the loading at the break. A1's output resistance is small against the network
    # there, so the two margins agree within a few degrees; a swapped sense or a wrong combination
    # of the runs would not.
    folder, results = tt_run
    frequency, voltage_run = stability.ac_vectors(folder / "cm_v.txt")
    margin, unity = stability.phase_margin(frequency, -voltage_run[0] / voltage_run[1])
    assert results["cm_pm_deg"] == pytest.approx(margin, abs=5)
    assert results["cm_unity_khz"] == pytest.approx(unity / 1000, rel=0.1)


def test_loops_cross_where_the_amplifier_bandwidth_puts_them(tt_run):
    # The common-mode loop has a feedback factor near 1 and the differential one 1/50, so their
    # unity frequencies stand about 50 apart (38 with the bypass lifting the differential one).
    _, results = tt_run
    assert 25 < results["cm_unity_khz"] / results["diff_unity_khz"] < 60
    assert results["cm_pm_deg"] > 45
    assert results["diff_pm_deg"] > 45

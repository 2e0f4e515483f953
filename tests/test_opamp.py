import importlib.util
import math
import re
import statistics
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from test_benches import BENCHES, CORNERS, NFET, PFET, REPO, figures, run_bench, run_void

CELLS = REPO / "cells/sky130"
OPAMP = (CELLS / "opamp.spice").read_text()
loader = importlib.util.spec_from_file_location("opamp_cell", CELLS / "opamp.py")
opamp_cell = importlib.util.module_from_spec(loader)
loader.loader.exec_module(opamp_cell)

DECKS = ["opamp_dc.sp", "opamp_ac.sp", "opamp_range.sp", "opamp_noise.sp"]
PRINTED = {  # figure and how often the deck prints it
    "opamp_dc.sp": {"idd_ua": 1, "offset_mv": 1, "psrr_db": 1, "cmrr_db": 1, "cmrr_low_db": 1,
                    "dc_gain_mid_db": 1, "dc_gain_low_db": 1, "dc_gain_db": 2},
    "opamp_ac.sp": {"gbw_mhz": 3, "pm_deg": 3},
    "opamp_range.sp": {"range_loop_gain_db": 2},
    "opamp_noise.sp": {"vn_uvrms": 1},
}
MIDDLE = 1  # the VDD/2 common mode among the three of opamp_ac.sp
INPUT_FINGERS = 8
MILLER_FINGERS = {"MC1": 5, "MC2": 4}
LOAD = 84.65e3  # R4 of the benches, four res_xhigh_po units of 5.73 x 60 um at tt and 27 C
LOAD_CAPACITANCE = 10e-12


def printed(log, bench):
    """Each figure of the bench as the list of its printed values, every one a finite number."""
    figures(log, [])
    found = {}
    for name, count in PRINTED[bench].items():
        values = [float(text) for text in re.findall(rf"(?m)^\s*{name}\s*=\s*(.*?)\s*$", log)]
        assert len(values) == count, f"{name} printed {len(values)} times, not {count}"
        assert all(math.isfinite(value) for value in values), f"{name} = {values}"
        found[name] = values
    if bench == "opamp_dc.sp":
        assert found["dc_gain_db"] == found["dc_gain_mid_db"] + found["dc_gain_low_db"]
    return found


def assert_void(code, log, bench):
    assert code != 0, "the run ended normally"
    assert re.search(r"(?m)^Error: opamp ", log), log[-2000:]
    names = "|".join(PRINTED[bench])
    assert not re.search(rf"(?m)^\s*({names})\s*=", log), "a figure was printed"


def renamed(name):
    assert OPAMP.count(".subckt opamp ") == 1 and OPAMP.count(".ends opamp") == 1
    return OPAMP.replace(".subckt opamp ", f".subckt {name} ").replace(".ends opamp", f".ends {name}")


def wrapper(*lines):
    """The real cell as opamp_core inside a subcircuit opamp of the given lines."""
    return "\n".join([renamed("opamp_core"), ".subckt opamp VDD VSS INP INN OUT IBIAS", *lines, ".ends opamp"])


@pytest.fixture(scope="module")
def loop_tt(tmp_path_factory):
    log = run_bench(tmp_path_factory.mktemp("loop_tt"), "opamp_ac.sp", [OPAMP])
    found = printed(log, "opamp_ac.sp")
    return found["gbw_mhz"][MIDDLE], found["pm_deg"][MIDDLE]


# NETLIST

def test_committed_netlist_is_the_scripts_output():
    assert OPAMP == opamp_cell.netlist(), "run python3 cells/sky130/opamp.py > cells/sky130/opamp.spice"


def test_frontend_corners_are_the_primitive_corners():
    frontend = tomllib.loads((REPO / "signoff/frontend_sky130.limits.toml").read_text())["corner"]
    assert {corner["name"]: corner for corner in frontend} == CORNERS


# FOLLOWER STEP AND OPERATING POINT

BIAS_AND_LOAD = ("BPTAT ", "XRBIAS_", "VRBIAS ", "FBIAS ", "VLOAD ", "XRLOAD_", ".model clamp ", "VCLAMP_", "DHIGH_", "DLOW_")


def bench_lines(bench, starts):
    """The lines of a bench deck that begin with one of the given words, for a deck of the tests."""
    lines = [line for line in (BENCHES / bench).read_text().splitlines() if line.startswith(starts)]
    assert {start for start in starts if any(line.startswith(start) for line in lines)} == set(starts)
    return lines


def follower_deck():
    gm = " + ".join(f"@m.xdut.xmn1b_{finger}.m{NFET}[gm]" for finger in range(INPUT_FINGERS))
    return "\n".join([
        "Operational amplifier follower: operating point and a 10 mV step",
        "VSUPPLY vdd 0 {vdd}",
        ".param bias_scale=1",
        *bench_lines("opamp_dc.sp", BIAS_AND_LOAD),
        "VSTEP inp 0 pulse({vdd/2} {vdd/2 + 10m} 1u 1n 1n 1 2)",
        f"CLOAD out 0 {LOAD_CAPACITANCE:g}",
        "XDUT vdd 0 inp out out ibias opamp",
        ".nodeset v(out)={vdd/2}",
        ".control",
        "op",
        "let follows = v(out) - v(inp)",
        "let fold_b = v(xdut.fold_b) - v(out)",
        "let mirror_b = v(xdut.mirror_b) - v(out)",
        f"let gm_input = {gm}",
        "print follows fold_b mirror_b gm_input",
        "tran 1n 8u 0 1n",
        "wrdata step.txt v(out)",
        ".endc",
    ]) + "\n"


@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    folder = tmp_path_factory.mktemp("follower")
    log = run_bench(folder, None, [OPAMP], text=follower_deck())
    point = figures(log, ["follows", "fold_b", "mirror_b", "gm_input"])
    assert abs(point["follows"]) < 5e-3, point
    time, out = numpy.loadtxt(folder / "step.txt", unpack=True)
    return point, time, out


def step_figures(time, out, start=1e-6):
    """The step, its overshoot as a fraction of the step (0 when the output never passes its final
    value) and its 10% to 90% rise time. The final value is the last point."""
    before, final = out[time < start][-1], out[-1]
    step = final - before
    after = time > start
    overshoot = max(out[after].max() - final, 0) / step

    def crossing(level):
        fraction = (out - before) / step
        index = numpy.flatnonzero(after & (fraction >= level))[0]
        low, high = fraction[index - 1], fraction[index]
        return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])

    return step, overshoot, crossing(0.9) - crossing(0.1)


def damping_from_margin(margin):
    """Damping of the closed two-pole loop whose phase margin is margin (degrees)."""
    low, high = 1e-6, 10.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if margin_from_damping(middle) < margin else (low, middle)
    return (low + high) / 2


def margin_from_damping(zeta):
    return math.degrees(math.atan2(2 * zeta, math.sqrt(math.sqrt(1 + 4 * zeta**4) - 2 * zeta**2)))


def overshoot_of(zeta):
    return 0.0 if zeta >= 1 else math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def damping_from_overshoot(overshoot):
    if overshoot <= 0:
        return 1.0
    return -math.log(overshoot) / math.sqrt(math.pi**2 + math.log(overshoot) ** 2)


def closed_loop_bandwidth(unity, margin):
    """-3 dB frequency of T / (1 + T) for T = K / (s (1 + s/p)) with its unity-gain frequency and
    phase margin (degrees)."""
    omega = 2 * math.pi * unity
    pole = omega * math.tan(math.radians(margin))
    gain = omega / math.sin(math.radians(margin))

    def response(frequency):
        s = 2j * math.pi * frequency
        return abs(gain / (s + s * s / pole + gain))

    low, high = unity / 100, unity * 100
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if response(middle) > 1 / math.sqrt(2) else (low, middle)
    return low


@pytest.mark.parametrize("margin", [30, 45, 60, 69.4, 75])
def test_two_pole_helpers_invert_each_other(margin):
    zeta = damping_from_margin(margin)
    assert margin_from_damping(zeta) == pytest.approx(margin, abs=1e-6)
    assert margin_from_damping(damping_from_overshoot(overshoot_of(zeta))) == pytest.approx(margin, abs=1e-6)


def test_two_pole_helpers_meet_textbook_values():
    assert damping_from_margin(65.2) == pytest.approx(0.7, abs=0.005)
    assert overshoot_of(0.5) == pytest.approx(0.163, abs=0.001)
    assert margin_from_damping(1) == pytest.approx(76.35, abs=0.01)
    assert closed_loop_bandwidth(1e6, 89.999) == pytest.approx(1e6, rel=1e-3)
    assert closed_loop_bandwidth(1e6, 76.35) == pytest.approx(
        1e6 * math.sqrt(math.sqrt(2) - 1) / math.sqrt(math.cos(math.radians(76.35))), rel=0.01)


# A loop gain doubled or halved moves the printed margin by about 20 degrees (read at |T| = 0.5 and 2
# on the tt loop of opamp_ac.sp), so 8 degrees refuse the doubled gain. An output that never overshoots
# bounds the margin from below only (76.35 degrees at critical damping), so the halved gain is left to
# the rise time below.
MARGIN_TOLERANCE = 8


def test_step_overshoot_meets_the_printed_phase_margin(follower, loop_tt):
    _, time, out = follower
    _, margin = loop_tt
    step, overshoot, _ = step_figures(time, out)
    implied = margin_from_damping(damping_from_overshoot(overshoot))
    predicted = overshoot_of(damping_from_margin(margin))
    message = (f"overshoot {100 * overshoot:.3f}% against {100 * predicted:.3f}% of a two-pole loop at "
               f"pm_deg = {margin:.2f}; implied margin {implied:.2f} deg")
    assert step == pytest.approx(10e-3, rel=0.01)
    if overshoot > 0:
        assert abs(implied - margin) <= MARGIN_TOLERANCE, message
    else:
        assert margin >= implied - MARGIN_TOLERANCE, message


# f is the -3 dB frequency of the follower as a two-pole loop at the printed gbw and margin, about 1.5
# times gbw near 70 degrees. A loop gain halved or doubled moves the expected rise time by more than a
# factor of 2, outside the 1.6 allowed.
RISE_FACTOR = 1.6


def test_step_rise_time_meets_the_closed_loop_bandwidth(follower, loop_tt):
    _, time, out = follower
    gbw, margin = loop_tt
    _, _, rise = step_figures(time, out)
    expected = 0.35 / closed_loop_bandwidth(gbw * 1e6, margin)
    assert 1 / RISE_FACTOR < rise / expected < RISE_FACTOR, \
        f"rise {rise * 1e9:.1f} ns against 0.35/f = {expected * 1e9:.1f} ns (gbw {gbw:.3f} MHz, pm {margin:.2f} deg)"


# HAND ESTIMATE OF THE GAIN-BANDWIDTH

def miller_deck(fold_b, mirror_b, frequency):
    return "\n".join([
        "Miller capacitor fingers at the gate-to-well voltages of the amplifier",
        f"VFOLD fold 0 {fold_b:.6f}",
        f"VMIRROR mirror 0 {mirror_b:.6f}",
        "VWELL well 0 0 ac 1",
        f"XFOLD well fold well well {PFET} W={opamp_cell.MILLER[0]} L={opamp_cell.MILLER[1]}",
        f"XMIRROR well mirror well well {PFET} W={opamp_cell.MILLER[0]} L={opamp_cell.MILLER[1]}",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        f"let c_fold = abs(imag(i(VFOLD)))/(2*pi*{frequency:g})",
        f"let c_mirror = abs(imag(i(VMIRROR)))/(2*pi*{frequency:g})",
        "print c_fold c_mirror",
        ".endc",
    ]) + "\n"


def test_hand_gbw_meets_the_printed_gbw(tmp_path, follower, loop_tt):
    point, _, _ = follower
    gbw, _ = loop_tt
    devices = {device[0]: device[1:] for device in opamp_cell.DEVICES}
    assert devices["MN1B"][:3] == (NFET, "fold_b", "INP") and devices["MN1B"][6] == INPUT_FINGERS
    for name, gate in (("MC1", "fold_b"), ("MC2", "mirror_b")):
        assert devices[name] == (PFET, "OUT", gate, "OUT", "OUT", opamp_cell.MILLER, MILLER_FINGERS[name])

    log = run_bench(tmp_path, None, [], text=miller_deck(point["fold_b"], point["mirror_b"], gbw * 1e6))
    capacitance = figures(log, ["c_fold", "c_mirror"])
    fold = MILLER_FINGERS["MC1"] * capacitance["c_fold"]
    mirror = MILLER_FINGERS["MC2"] * capacitance["c_mirror"]
    total = fold + mirror
    hand = point["gm_input"] / (2 * math.pi * total) / 1e6
    assert hand == pytest.approx(gbw, rel=0.3), (
        f"gm1 {point['gm_input'] * 1e6:.2f} uS, C1 {fold * 1e12:.3f} pF "
        f"at {point['fold_b']:.3f} V, C2 {mirror * 1e12:.3f} pF at "
        f"{point['mirror_b']:.3f} V, hand GBW {hand:.3f} MHz against gbw_mhz {gbw:.3f}")


# TIAN'S LOOP GAIN ON A STAND-IN

STAND_IN = {"gm": 100e-6, "resistance": 100e6, "capacitance": 8e-12, "output": 5e3}
SMALL_BRIDGE = 0.2e-12  # from OUT to INN
LARGE_BRIDGE = 2e-12


# The decks check these nodes of the cell, so the stand-in holds each at VDD/2.
INNER_NODES = sorted(set(re.findall(r"v\(xdut\.(\w+)\)", (BENCHES / "opamp_ac.sp").read_text())))


def stand_in(bridge=None):
    """An amplifier of one VCCS into R and C about VDD/2, buffered behind an output resistance."""
    return "\n".join([
        ".subckt opamp VDD VSS INP INN OUT IBIAS",
        "EMIDDLE middle VSS VDD VSS 0.5",
        f"GINPUT middle internal INP INN {STAND_IN['gm']:g}",
        f"RINTERNAL internal middle {STAND_IN['resistance']:g}",
        f"CINTERNAL internal middle {STAND_IN['capacitance']:g}",
        "EOUTPUT drive VSS internal VSS 1",
        f"ROUTPUT drive OUT {STAND_IN['output']:g}",
        *([f"CBRIDGE OUT INN {bridge:g}"] if bridge else []),
        "ISUPPLY VDD VSS 20u",
        "RBIAS IBIAS VSS 500k",
        *[f"RINNER_{node} {node} middle 1meg" for node in INNER_NODES],
        ".ends opamp",
    ])


def stand_in_loop(frequency, bridge=0.0):
    """(y_ab + y_ba) / (y_aa + y_bb) at the break, port a on OUT and port b on INN. Without a bridge
    this is gm Z_internal Z_load / (R_output + Z_load)."""
    s = 2j * math.pi * frequency
    internal = STAND_IN["resistance"] / (1 + s * STAND_IN["resistance"] * STAND_IN["capacitance"])
    load = 1 / LOAD + s * LOAD_CAPACITANCE
    y_aa = 1 / STAND_IN["output"] + load + s * bridge
    y_ab = STAND_IN["gm"] * internal / STAND_IN["output"] - s * bridge
    y_ba = -s * bridge
    y_bb = s * bridge
    return (y_ab + y_ba) / (y_aa + y_bb)


def stand_in_hand_values(bridge=0.0):
    low, high = 10.0, 100e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(stand_in_loop(middle, bridge)) > 1 else (low, middle)
    loop = stand_in_loop(low, bridge)
    return low / 1e6, 180 + math.degrees(math.atan2(loop.imag, loop.real))


def test_stand_in_hand_values_are_a_two_pole_loop():
    gbw, margin = stand_in_hand_values()
    assert 1.5 < gbw < 2.0 and 55 < margin < 70
    s = 2j * math.pi * 1e6
    load = 1 / (1 / LOAD + s * LOAD_CAPACITANCE)
    internal = STAND_IN["resistance"] / (1 + s * STAND_IN["resistance"] * STAND_IN["capacitance"])
    assert stand_in_loop(1e6) == pytest.approx(STAND_IN["gm"] * internal * load / (STAND_IN["output"] + load))


def run_stand_in(folder, bridge, expected, relative, degrees):
    gbw, margin = expected
    found = printed(run_bench(folder, "opamp_ac.sp", [stand_in(bridge)]), "opamp_ac.sp")
    message = f"printed {found}, hand gbw {gbw:.4f} MHz, pm {margin:.2f} deg"
    assert found["gbw_mhz"] == pytest.approx([gbw] * 3, rel=relative), message
    assert found["pm_deg"] == pytest.approx([margin] * 3, abs=degrees), message


def test_tian_loop_gain_meets_the_hand_values(tmp_path):
    run_stand_in(tmp_path, None, stand_in_hand_values(), 0.01, 1)


# CBRIDGE sits across the probe, so the closed loop is that of the bare stand-in.
def test_tian_loop_gain_with_a_small_bilateral_element_meets_the_bare_hand_values(tmp_path):
    run_stand_in(tmp_path, SMALL_BRIDGE, stand_in_hand_values(), 0.03, 2)


# y_ba and y_bb are zero without a bridge, so only a large one puts every term of the formula to the test.
def test_tian_loop_gain_with_a_large_bilateral_element_meets_the_two_port(tmp_path):
    bare, bridged = stand_in_hand_values(), stand_in_hand_values(LARGE_BRIDGE)
    assert abs(bridged[0] / bare[0] - 1) > 0.05, "the bridge is too small to matter"
    run_stand_in(tmp_path, LARGE_BRIDGE, bridged, 0.01, 1)


# NO VALID OPERATING POINT

BIAS_OPEN = wrapper("RSINK IBIAS VSS 1meg", "XCORE VDD VSS INP INN OUT floating opamp_core")
INPUTS_SWAPPED = wrapper("XCORE VDD VSS INN INP OUT IBIAS opamp_core")


def without_bias(bench):
    lines = (BENCHES / bench).read_text().splitlines()
    kept = [line for line in lines if not line.startswith("FBIAS ")]
    assert len(kept) == len(lines) - 1
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("bench", DECKS)
def test_open_bias_input_voids_the_run(tmp_path, bench):
    code, log = run_void(tmp_path, bench, [BIAS_OPEN])
    assert_void(code, log, bench)


@pytest.mark.parametrize("bench", DECKS)
def test_bench_without_its_bias_source_voids_the_run(tmp_path, bench):
    code, log = run_void(tmp_path, bench, [OPAMP], without_bias(bench))
    assert_void(code, log, bench)


@pytest.mark.parametrize("bench", DECKS)
def test_swapped_inputs_void_the_run(tmp_path, bench):
    code, log = run_void(tmp_path, bench, [INPUTS_SWAPPED])
    assert_void(code, log, bench)


def test_range_with_a_load_too_heavy_to_hold_voids_the_run(tmp_path):
    lines = (BENCHES / "opamp_range.sp").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("XRLOAD_")]
    assert len(kept) == len(lines) - 4
    kept.insert(kept.index("CLOAD out 0 10p"), "RLOAD out load_return 1k")
    code, log = run_void(tmp_path, "opamp_range.sp", [OPAMP], "\n".join(kept) + "\n")
    assert_void(code, log, "opamp_range.sp")


# FALSE STATES
# ngspice has settled these decks in states that no circuit holds (the load's inner nodes at hundreds of
# volts, OUT 3.4 V off, tens of mA of supply), so each deck must refuse a state of each kind.

NODE_OUTSIDE = wrapper("VOUTSIDE outside VSS -0.5", "ROUTSIDE mirror_a outside 1",
                       "XCORE VDD VSS INP INN OUT IBIAS opamp_core")


def with_line(bench, line, before="XDUT "):
    lines = (BENCHES / bench).read_text().splitlines()
    index = next(number for number, text in enumerate(lines) if text.startswith(before))
    return "\n".join([*lines[:index], line, *lines[index:]]) + "\n"


@pytest.mark.parametrize("bench", DECKS)
def test_supply_current_in_milliamperes_voids_the_run(tmp_path, bench):
    code, log = run_void(tmp_path, bench, [OPAMP], with_line(bench, "RLEAK vdd_dut 0 3.3k"))
    assert_void(code, log, bench)


@pytest.mark.parametrize("bench", DECKS)
def test_inner_node_below_the_rail_voids_the_run(tmp_path, bench):
    code, log = run_void(tmp_path, bench, [NODE_OUTSIDE])
    assert_void(code, log, bench)
    assert "Error: opamp has a node outside the rails" in log


@pytest.mark.parametrize("bench", DECKS)
def test_load_node_far_outside_the_rails_voids_the_run(tmp_path, bench):
    code, log = run_void(tmp_path, bench, [OPAMP], with_line(bench, "VFALSE rload_2 0 -5"))
    assert_void(code, log, bench)
    assert "Error: opamp has a node outside the rails" in log


# CHECKS OF THE DC DECK AT THEIR LIMITS

DC = (BENCHES / "opamp_dc.sp").read_text()
SHARED_CHECKS = [("railed", "le"), ("settled", "le"), ("supply", "ge"), ("supply", "le")]
DC_CHECKS = [(0, *check) for check in SHARED_CHECKS + [("bias", "ge"), ("bias", "le")]] + \
            [(1, *check) for check in SHARED_CHECKS]


def check_lines(lines):
    found = [number for number, line in enumerate(lines) if line.startswith("if railed le ")]
    assert len(found) == 2
    return found


@pytest.fixture(scope="module")
def dc_checked(tmp_path_factory):
    """The checked values of a sound tt run at VDD/2 and at the low common mode."""
    lines = DC.splitlines()
    for point, number in reversed(list(enumerate(check_lines(lines)))):
        lines.insert(number, "print railed settled supply" + (" bias" if point == 0 else ""))
    log = run_bench(tmp_path_factory.mktemp("dc_checked"), "opamp_dc.sp", [OPAMP], text="\n".join(lines) + "\n")
    printed(log, "opamp_dc.sp")
    values = {}
    for quantity in ("railed", "settled", "supply", "bias"):
        for point, text in enumerate(re.findall(rf"(?m)^{quantity} = (\S+)$", log)):
            values[point, quantity] = float(text)
    assert len(values) == 7, values
    return values


def with_limit(point, quantity, relation, limit):
    lines = DC.splitlines()
    number = check_lines(lines)[point]
    lines[number], count = re.subn(rf"\b{quantity} {relation} \S+", f"{quantity} {relation} {limit:.9e}", lines[number])
    assert count == 1
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("point, quantity, relation", DC_CHECKS)
def test_dc_check_just_past_its_limit_voids_the_run(tmp_path, dc_checked, point, quantity, relation):
    value = dc_checked[point, quantity]
    assert value > 0, f"{quantity} is {value}, which no limit can be pushed past by a factor"
    kept, broken = (value * 1.02, value * 0.98) if relation == "le" else (value * 0.98, value * 1.02)

    def run(case, limit):
        return run_void(tmp_path / case, "opamp_dc.sp", [OPAMP], with_limit(point, quantity, relation, limit))

    with ThreadPoolExecutor(2) as pool:
        sound, pushed = pool.map(run, ["kept", "broken"], [kept, broken])
    assert sound[0] == 0, f"the run with {quantity} {relation} {kept:.4g} failed"
    printed(sound[1], "opamp_dc.sp")
    assert_void(*pushed, "opamp_dc.sp")


# MISSING CHECKED VALUES

MISSING = [("opamp_dc.sp", quantity, 0) for quantity in ("railed", "settled", "supply", "bias")] + \
          [("opamp_dc.sp", quantity, 1) for quantity in ("railed", "settled", "supply")] + \
          [("opamp_ac.sp", quantity, 0) for quantity in ("follows", "supply")] + \
          [("opamp_range.sp", quantity, 0) for quantity in ("railed", "settled", "supply")] + \
          [("opamp_noise.sp", quantity, 0) for quantity in ("follows", "supply")]


# At the low common mode of the DC deck the value of the first point would pass if it were kept.
@pytest.mark.parametrize("bench, quantity, occurrence", MISSING)
def test_missing_checked_value_voids_the_run(tmp_path, bench, quantity, occurrence):
    lines = (BENCHES / bench).read_text().splitlines()
    setting = [number for number, line in enumerate(lines) if line.strip().startswith(f"let {quantity} = ")]
    number = setting[occurrence]
    lines[number], count = re.subn(r"\b([vi])\(\w+\)", r"\1(absent)", lines[number], count=1)
    assert count == 1
    code, log = run_void(tmp_path, bench, [OPAMP], "\n".join(lines) + "\n")
    assert_void(code, log, bench)


# MISMATCH SAMPLES

SAMPLES = 6
RANGES = {  # physical range of each printed figure
    "idd_ua": (5, 80),
    "offset_mv": (-20, 20),
    "psrr_db": (60, 160),
    "cmrr_db": (60, 160),
    "cmrr_low_db": (60, 160),
    "dc_gain_db": (60, 140),
    "dc_gain_mid_db": (60, 140),
    "dc_gain_low_db": (60, 140),
    "gbw_mhz": (0.3, 10),
    "pm_deg": (20, 100),
}


def outside(found):
    return [f"{name} = {value}" for name, values in found.items() for value in values
            if not RANGES[name][0] < value < RANGES[name][1]]


@pytest.mark.parametrize("corner", ["ss_hot", "sf_cold"])
def test_samples_print_physical_figures(tmp_path, corner):
    runs = [(bench, seed) for seed in range(1, SAMPLES + 1) for bench in ("opamp_dc.sp", "opamp_ac.sp")]

    def run(bench, seed):
        return run_bench(tmp_path / f"{bench[:-3]}_{seed}", bench, [OPAMP], corner, seed)

    with ThreadPoolExecutor(2) as pool:
        logs = list(pool.map(run, *zip(*runs)))
    wrong = []
    offsets = []
    for (bench, seed), log in zip(runs, logs):
        found = printed(log, bench)
        wrong += [f"{bench} sample {seed}: {text}" for text in outside(found)]
        offsets += found.get("offset_mv", [])
    assert not wrong, "; ".join(wrong)
    assert statistics.stdev(offsets) > 0.1, f"the samples show no mismatch: {offsets}"


@pytest.mark.parametrize("name, value, fails", [
    ("offset_mv", 19.99, False), ("offset_mv", -20.01, True), ("gbw_mhz", 0.29, True), ("gbw_mhz", 10.01, True),
    ("pm_deg", 20.01, False), ("pm_deg", 19.99, True), ("dc_gain_db", 140.01, True), ("pm_deg", math.nan, True),
])
def test_sample_range_is_judged_at_its_limits(name, value, fails):
    found = {"offset_mv": [0.0], "gbw_mhz": [1.5, 1.5, 1.5], "pm_deg": [70.0, 70.0, 70.0], "dc_gain_db": [90.0, 90.0]}
    found[name] = found[name][:-1] + [value]
    assert bool(outside(found)) == fails


# PARSER AND VOID RULE

LOOP_LOG = "gbw_mhz = 1.5\npm_deg = 70\n" * 3
DC_LOG = "".join(f"{name} = {value}\n" for name, value in [
    ("idd_ua", 20), ("offset_mv", 0.1), ("psrr_db", 100), ("cmrr_db", 110), ("cmrr_low_db", 105),
    ("dc_gain_mid_db", 90), ("dc_gain_low_db", 89), ("dc_gain_db", 90), ("dc_gain_db", 89)])


def test_parser_reads_whole_outputs():
    assert printed(LOOP_LOG, "opamp_ac.sp") == {"gbw_mhz": [1.5] * 3, "pm_deg": [70.0] * 3}
    assert printed(DC_LOG, "opamp_dc.sp")["dc_gain_db"] == [90.0, 89.0]


@pytest.mark.parametrize("bench, log", [
    ("opamp_ac.sp", LOOP_LOG + "gbw_mhz = 1.5\n"),
    ("opamp_ac.sp", LOOP_LOG.replace("pm_deg = 70\n", "", 1)),
    ("opamp_ac.sp", LOOP_LOG.replace("pm_deg = 70", "pm_deg = nan", 1)),
    ("opamp_ac.sp", LOOP_LOG.replace("gbw_mhz = 1.5", "gbw_mhz = 1.5.1", 1)),
    ("opamp_ac.sp", LOOP_LOG + "Error: no such vector absent\n"),
    ("opamp_dc.sp", DC_LOG.replace("dc_gain_db = 89", "dc_gain_db = 88")),
    ("opamp_dc.sp", DC_LOG.replace("dc_gain_db = 90\ndc_gain_db = 89", "dc_gain_db = 89\ndc_gain_db = 90")),
])
def test_parser_refuses_a_broken_output(bench, log):
    with pytest.raises((AssertionError, ValueError)):
        printed(log, bench)


ERROR_LINE = "Error: opamp has no valid operating point in unity feedback\nfollows = 1.6\n"


def test_void_rule_takes_an_error_line_and_an_exit_code():
    assert_void(1, ERROR_LINE, "opamp_ac.sp")


@pytest.mark.parametrize("code, log", [(0, ERROR_LINE), (1, "follows = 1.6\n"), (1, ERROR_LINE + "pm_deg = 70\n"),
                                       (1, "Error: no such vector absent\n")])
def test_void_rule_refuses_a_run_that_is_not_void(code, log):
    with pytest.raises(AssertionError):
        assert_void(code, log, "opamp_ac.sp")

"""Stage-1 loop gain of bridge_afe, A1 and A2 broken together, and a common-mode step.

Runs as a signoff command bench: it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and prints cm_pm_deg, diff_pm_deg and cm_step_overshoot_pct. The loops are broken at
the outputs of A1 and A2 by Tian's two runs (a series voltage and a shunt current, each injected
in both loops at once, in phase for the common-mode loop and in antiphase for the differential
one), which keeps the loading at the break."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import frontend  # noqa: E402

JUNCTION_PF = 0.45  # bypass n-well on the junction side, the DAC's outputs and wiring
STEP_V = 0.1
STEP_AT = 2e-6
STOP = 30e-6
BREAKS = (("A", "xa1", "out1"), ("B", "xa2", "out2"))
SESSION_TIMEOUT = 1500


class StabilityError(RuntimeError):
    pass


# NETLIST

def probed(netlist):
    """The netlist with the outputs of A1 and A2 moved onto nodes of their own (out1_amp, out2_amp),
    so that the bench can put its probes between them and the network."""
    lines = netlist.splitlines()
    inside = False
    moved = set()
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == "ina"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            for _, instance, output in BREAKS:
                if words[0].lower() == instance:
                    if len(words) < 7 or words[5].lower() != output:
                        raise StabilityError(f"{instance} of ina does not drive {output}: {line.strip()}")
                    words[5] = f"{output}_amp"
                    lines[index] = " ".join(words)
                    moved.add(instance)
    if missing := [instance for _, instance, _ in BREAKS if instance not in moved]:
        raise StabilityError(f"no {', '.join(missing)} in subcircuit ina of the netlist")
    return "\n".join(lines) + "\n"


def deck(header, netlist):
    lines, clamped = frontend.body(junction_pf=JUNCTION_PF)
    lines = [line for line in lines if not line.startswith(".param vdd=")]
    probes = []
    for name, _, output in BREAKS:
        node = f"xdut.xina.{output}"
        probes += [f"VPROBE_{name} {node} {node}_amp 0 ac 0", f"IPROBE_{name} 0 {node} 0 ac 0"]
    check = "\n".join(frontend.checks(clamped))
    runs = []
    for mode, phase in (("cm", 0), ("diff", 180)):
        for kind in ("V", "I"):
            runs += [
                f"alter {kind}PROBE_A acmag=1",
                f"alter {kind}PROBE_B acmag=1",
                f"alter {kind}PROBE_B acphase={phase}",
                "ac dec 20 1 30meg",
                f"wrdata {mode}_{kind.lower()}.txt v(xdut.xina.out1_amp) v(xdut.xina.out1) i(VPROBE_A) v(xdut.xina.ja)",
                f"alter {kind}PROBE_A acmag=0",
                f"alter {kind}PROBE_B acmag=0",
                f"alter {kind}PROBE_B acphase=0",
            ]
    return "\n".join([
        "Stage-1 loop gain and common-mode step",
        f".include {header}",
        f".include {netlist}",
        *lines,
        "",
        "* PROBES AT THE OUTPUTS OF A1 AND A2",
        *probes,
        "",
        ".control",
        "op",
        check,
        *runs,
        "",
        "* CLOSED-LOOP COMMON-MODE RESPONSE",
        "alter VCOMMON acmag=1",
        "ac dec 20 1 30meg",
        "wrdata cm_closed.txt v(xdut.xina.out1) v(xdut.xina.out2) v(xdut.xina.ja) v(xdut.xina.jb)",
        "alter VCOMMON acmag=0",
        "",
        "* COMMON-MODE STEP AT THE INPUTS",
        f"alter @VCOMMON[pwl] = [ 0 0 {STEP_AT} 0 {STEP_AT + 10e-9} {STEP_V} {STOP} {STEP_V} ]",
        f"tran 20n {STOP}",
        "wrdata step.txt v(xdut.xina.out1) v(xdut.xina.out2)",
        ".endc",
        ".end",
        "",
    ])


# FIGURES

def read_columns(path, count):
    """wrdata output: for each vector a pair of columns (scale, value), complex values as
    (scale real, scale imaginary, real, imaginary)."""
    if not path.is_file():
        raise StabilityError(f"ngspice wrote no {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        try:
            rows.append([float(word) for word in line.split()])
        except ValueError:
            raise StabilityError(f"{path.name}: unreadable line {line!r}") from None
    table = np.array(rows)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] not in (2 * count, 3 * count):
        raise StabilityError(f"{path.name}: {table.shape} is not {count} vectors")
    return table


def ac_vectors(path):
    """Frequency and the complex amplifier-side voltage, network-side voltage, probe current and
    junction voltage."""
    table = read_columns(path, 4)
    if table.shape[1] != 12:
        raise StabilityError(f"{path.name}: expected complex vectors")
    frequency = table[:, 0]
    return frequency, [table[:, 3 * index + 1] + 1j * table[:, 3 * index + 2] for index in range(4)]


def loop_gain(voltage_run, current_run):
    """Loop gain by Middlebrook's double injection as Tian's two runs give it. From the voltage run
    Tv = -v(amplifier)/v(network); from the current run Ti = i(probe)/(1 - i(probe)), the share of
    the injected current that the amplifier's output takes over the share the network takes. Then
    T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    amplifier, network = voltage_run[:2]
    probe = current_run[2]
    voltage_gain = -amplifier / network
    current_gain = probe / (1 - probe)
    return (voltage_gain * current_gain - 1) / (voltage_gain + current_gain + 2)


def phase_margin(frequency, gain):
    """Least phase margin over the unity crossings of |T| in degrees, with its unity frequency.
    |T| must exceed 1 at the lowest frequency, and where it first falls below 30 the loop must be
    negative feedback (T within -170 to +10 degrees). Near DC the two runs' loop gains are too
    large to combine, so the sense is judged there and not at the lowest frequency."""
    if not np.all(np.isfinite(gain)) or len(frequency) != len(gain) or len(gain) < 2:
        raise StabilityError("loop gain is not finite")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise StabilityError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz does not exceed 1")
    below = np.nonzero(magnitude < 30)[0]
    if not len(below):
        raise StabilityError("loop gain never falls below 30")
    sense = np.degrees(np.angle(gain[below[0]]))
    if not -170 <= sense <= 10:
        raise StabilityError(f"loop gain has {sense:.1f} degrees at {frequency[below[0]]:.3g} Hz: not negative feedback")
    crossings = np.nonzero(np.diff(np.sign(magnitude - 1)))[0]
    if not len(crossings):
        raise StabilityError("loop gain never crosses unity")
    margins = []
    for index in crossings:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        at = math.exp(math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index]))
        angle = math.degrees(np.angle(gain[index] + share * (gain[index + 1] - gain[index])))
        margins.append((180 + angle if angle <= 0 else angle - 180, at))
    return min(margins)


def overshoot(time, wave, step_at=STEP_AT):
    """Largest excursion past the final value after the step, in percent of the step. Stage 1
    follows a common-mode step with a gain of 1, so the final value is the start plus the step; the
    bypass's gate node leaks back with a time constant longer than the run, so the run's own end is
    no measure of it. The end must lie within 2% of the step from that value."""
    before = wave[time < step_at]
    after = wave[time > step_at]
    tail = wave[time > time[-1] - 0.1 * (time[-1] - step_at)]
    if not len(before) or not len(after) or not len(tail):
        raise StabilityError("the step's waveform is too short")
    final = before[-1] + STEP_V
    if np.max(np.abs(tail - final)) > 0.02 * STEP_V:
        raise StabilityError(f"the output ends {(tail.mean() - before[-1]) * 1000:.1f} mV from its start, "
                             f"not {STEP_V * 1000:.0f} mV")
    return 100 * max(0.0, float(np.max(after - final)) / STEP_V)


def figures(folder):
    folder = Path(folder)
    results = {}
    for mode in ("cm", "diff"):
        frequency, voltage_run = ac_vectors(folder / f"{mode}_v.txt")
        _, current_run = ac_vectors(folder / f"{mode}_i.txt")
        margin, unity = phase_margin(frequency, loop_gain(voltage_run, current_run))
        results[f"{mode}_pm_deg"] = margin
        results[f"{mode}_unity_khz"] = unity / 1000
    frequency, closed = ac_vectors(folder / "cm_closed.txt")
    if abs(closed[0][0] - 1) > 0.01:
        raise StabilityError(f"stage 1 has a common-mode gain of {abs(closed[0][0]):.4g} at {frequency[0]:.3g} Hz, not 1")
    results["cm_peak_db"] = 20 * math.log10(max(np.abs(closed[0]).max(), np.abs(closed[1]).max()))
    step = read_columns(folder / "step.txt", 2)
    time = step[:, 0]
    results["cm_step_overshoot_pct"] = max(overshoot(time, step[:, 1]), overshoot(time, step[:, 3]))
    return results


def run(header, netlist, folder, text=None):
    folder = Path(folder)
    probed_path = folder / "probed.spice"
    probed_path.write_text(probed(Path(netlist).read_text()))
    (folder / "stability.sp").write_text(text or deck(header, probed_path))
    try:
        session = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, capture_output=True, text=True,
                                 timeout=SESSION_TIMEOUT)
    except FileNotFoundError:
        raise StabilityError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StabilityError(f"ngspice did not finish in {SESSION_TIMEOUT} s") from None
    log = session.stdout + session.stderr
    (folder / "stability.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^\s*error\b|simulation\(s\) aborted|timestep too small", line, re.I)]
    if session.returncode or errors:
        raise StabilityError(f"ngspice exit {session.returncode}: {(errors or log.splitlines()[-3:])[0].strip()}")
    return figures(folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args()
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        print(f"Error: {missing} is not set; this bench runs under signoff", file=sys.stderr)
        return 1
    try:
        results = run(header, netlist, folder)
    except (StabilityError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

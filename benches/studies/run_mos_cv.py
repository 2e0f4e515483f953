#!/usr/bin/env python3
"""C-V curve of one HV MOS finger used as a capacitor, with source, drain and body tied together:
python3 benches/studies/run_mos_cv.py [CORNER] [--device pfet|nfet] [--width W --length L].

Every voltage is the gate minus the body, which for the pfet is its n-well. The pfet accumulates for
a gate above the well and inverts for a gate well below it, with the depletion dip in between. The
nfet on the p-type body is the mirror image: it inverts for a gate above the body and accumulates
for a gate below it. At 1 kHz the inversion layer is fed from the source and drain, so the
inversion side reaches the oxide capacitance as the accumulation side does."""
import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from keibridge.spice import ERROR, SimulationError, frontend_corner, kit_section, run_deck  # noqa: E402

DEVICES = {"pfet": "sky130_fd_pr__pfet_g5v0d10v5", "nfet": "sky130_fd_pr__nfet_g5v0d10v5"}
FREQUENCY = 1e3
STEPS = 61  # -3 V to +3 V in 0.1 V steps
BIASES = [round(-3 + 0.1 * step, 1) for step in range(STEPS)]
QUOTED = [-1.5, -0.5, 1.5]
TIMEOUT = 120
LINE = re.compile(r"^cv (\S+) (\S+)\s*$")


def deck(corner, device="pfet", width=20, length=16):
    """One finger with drain, source and body on VWELL, so the current through VWELL is the gate's own."""
    area = width * length
    return "\n".join([
        f"* C-V of one {device} finger, {width:g}/{length:g} um",
        *kit_section(corner["process"], corner.get("res"), corner.get("cap")),
        f".temp {corner['temp']}",
        "VGATE gate 0 dc 0 ac 1",
        "VWELL well 0 dc 0",
        f"XCAP well gate well well {DEVICES[device]} W={width:g} L={length:g}",
        ".control",
        "let step = 0",
        f"while step < {STEPS}",
        f"  let bias = (step - {STEPS // 2})/10",
        "  alter VGATE dc = bias",
        f"  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"  let density = 1e15*imag(i(VWELL))/(2*pi*frequency)/{area:g}",
        '  echo "cv $&bias $&density"',
        "  let step = step + 1",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(text):
    done = run_deck(text, TIMEOUT)
    log = done.stdout + done.stderr
    if done.returncode:
        lines = [line.strip() for line in log.splitlines() if ERROR.search(line)] or log.strip().splitlines()[-1:]
        raise SimulationError(f"ngspice exited with {done.returncode}: {lines[0] if lines else 'no output'}")
    return log


def parse(log):
    """fF/um2 at every bias of BIASES, each printed exactly once and finite."""
    if errors := [line for line in log.splitlines() if ERROR.search(line)]:
        raise SimulationError(f"ngspice reported: {errors[0].strip()}")
    values = {}
    for line in log.splitlines():
        if not line.startswith("cv"):
            continue
        match = LINE.match(line)
        try:
            bias, density = float(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise SimulationError(f"unreadable line: {line!r}") from None
        if not (math.isfinite(bias) and math.isfinite(density)):
            raise SimulationError(f"value is not finite: {line!r}")
        grid = round(bias, 1)
        if abs(bias - grid) > 1e-6 or grid not in BIASES:
            raise SimulationError(f"bias off the 0.1 V grid: {line!r}")
        if grid in values:
            raise SimulationError(f"bias {grid:+.1f} V printed twice")
        values[grid] = density
    if missing := [bias for bias in BIASES if bias not in values]:
        raise SimulationError(f"{len(missing)} of {STEPS} biases not printed, first {missing[0]:+.1f} V")
    return values


def curve(corner_name="tt", device="pfet", width=20, length=16):
    return parse(simulate(deck(frontend_corner(corner_name), device, width, length)))


def table(values, device, width, length):
    least = min(values, key=values.get)
    greatest = max(values, key=values.get)
    rows = [("least (depletion)", least), *[("", bias) for bias in QUOTED], ("greatest", greatest)]
    body = "well" if device == "pfet" else "body"
    lines = [f"| Point | Gate - {body} (V) | C (fF/um2) | One finger (pF) |", "|---|---|---|---|"]
    for label, bias in rows:
        finger = values[bias] * width * length * 1e-3
        lines.append(f"| {label} | {bias:+.1f} | {values[bias]:.3f} | {finger:.3f} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="C-V curve of one pfet_g5v0d10v5 or nfet_g5v0d10v5 finger.")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("--device", choices=sorted(DEVICES), default="pfet")
    parser.add_argument("--width", type=float, default=20, help="um")
    parser.add_argument("--length", type=float, default=16, help="um")
    options = parser.parse_args(arguments)
    try:
        corner = frontend_corner(options.corner)
        values = parse(simulate(deck(corner, options.device, options.width, options.length)))
    except SimulationError as error:
        print(f"run_mos_cv: {error}", file=sys.stderr)
        return 1
    print(f"{DEVICES[options.device]} at {options.corner} ({corner['temp']} C), one finger of "
          f"{options.width:g}/{options.length:g} um ({options.width * options.length:g} um2), "
          f"ac at {FREQUENCY / 1e3:g} kHz")
    print(table(values, options.device, options.width, options.length))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Splits the output noise power of benches/opamp_noise.sp by device: python3
benches/studies/run_opamp_noise_split.py [CORNER]. The shares are of the integrated output noise power
from 1 Hz to 1 kHz, and the total is printed as the bench's input-referred vn_uvrms."""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO / "benches"))
import opamp_operating_point as operating_point  # noqa: E402
from keibridge.spice import SimulationError, figures, frontend_corner, kit_section, run_deck  # noqa: E402

BENCH = REPO / "benches/opamp_noise.sp"
CORNERS = [corner["name"] for corner in
           tomllib.loads((REPO / "signoff/frontend_sky130.limits.toml").read_text())["corner"]]
OUTPUT = re.compile(r"\s*onoise_total[._](\S+)\s*=\s*(\S+)\s*$")
TOLERANCE = 1e-3  # of the output noise power, for the contributions' sum
LAST_LINES = 20


def deck(corner):
    """The noise bench at the corner, with its own operating-point checks and noise sweep."""
    setting = frontend_corner(corner)
    bench = BENCH.read_text().splitlines()
    start, end = bench.index(".control"), bench.index(".endc")
    control = bench[start + 1:end]
    sweeps = [index for index, line in enumerate(control) if line.split()[:1] == ["noise"]]
    if len(sweeps) != 1 or len(control[sweeps[0]].split()) != 7:
        raise SimulationError(f"{BENCH.name} has no single 'noise OUT SOURCE dec N START STOP' line")

    # A summary count of 1 makes ngspice keep every noise source in the integrated plot; the
    # sweep and the totals stay the bench's.
    analysis = [*control[:sweeps[0]], control[sweeps[0]] + " 1", "setplot noise2", "print all"]
    models = kit_section(setting["process"], setting.get("res"), setting.get("cap"))
    return "\n".join([bench[0], *models, f".temp {setting['temp']}", *bench[1:start],
                      f".param vdd={setting['vdd']}", operating_point.opamp.netlist(),
                      ".control", *analysis, ".endc", ".end"]) + "\n"


def run(corner):
    done = run_deck(deck(corner))
    log = done.stdout + done.stderr
    if done.returncode:
        tail = "\n".join(log.splitlines()[-LAST_LINES:])
        raise SimulationError(f"ngspice exited with {done.returncode}:\n{tail}")
    return log


# CONTRIBUTIONS

def sources(log):
    """Every integrated output noise vector but the total, in V rms."""
    found = {}
    for line in log.splitlines():
        if not line.strip().startswith(("onoise_total.", "onoise_total_")):
            continue
        match = OUTPUT.match(line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value >= 0):
            raise SimulationError(f"unreadable or not finite: {line.strip()!r}")
        if match[1] in found:
            raise SimulationError(f"{match[1]} printed twice")
        found[match[1]] = value
    return found


def devices(vectors):
    """The vectors that are whole devices. ngspice adds each device's own sources (.id, .1overf,
    _thermal) after its name, so a vector whose name continues another's is left out."""
    def part(name):
        return any(name[:index] in vectors for index, letter in enumerate(name) if letter in "._")
    return {name: value for name, value in vectors.items() if not part(name)}


def instance(name):
    """The instance that holds the device: 'm.xdut.xmn1a_0.msky130...' gives ('xmn1a_0', True)."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    return (parts[1], True) if parts[0] == "xdut" and len(parts) > 1 else (parts[0], False)


def split(log):
    """Share in percent of the output noise power for each device, largest first, and vn_uvrms."""
    totals = figures(log, ["onoise_total", "inoise_total"])
    power = totals["onoise_total"] ** 2
    if power <= 0:
        raise SimulationError("onoise_total is zero")
    groups, fingers = {}, set()
    for name, value in devices(sources(log)).items():
        held, inside = instance(name)
        group = re.sub(r"_\d+$", "", held).upper()
        if inside:
            fingers.add(held.lower())
            group = group.removeprefix("X")
        else:
            group += " (bench)"
        groups[group] = groups.get(group, 0) + value ** 2

    expected = {f"x{name.lower()}_{finger}" for name, *_, count in operating_point.opamp.DEVICES
                for finger in range(count)}
    if missing := sorted(expected - fingers):
        raise SimulationError(f"no noise vector for {', '.join(missing[:5])}")
    if abs(sum(groups.values()) / power - 1) > TOLERANCE:
        raise SimulationError(f"the contributions add up to {100 * sum(groups.values()) / power:.3f}% of onoise_total")
    shares = {group: 100 * value / power for group, value in groups.items()}
    return dict(sorted(shares.items(), key=lambda item: -item[1])), 1e6 * totals["inoise_total"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Output noise power of the op-amp's noise bench by device.")
    parser.add_argument("corner", nargs="?", default="tt", choices=CORNERS)
    corner = parser.parse_args(arguments).corner
    try:
        shares, total = split(run(corner))
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"Output noise power of {BENCH.relative_to(REPO)} at {corner}, by device")
    width = max(len(group) for group in shares)
    for group, share in shares.items():
        print(f"{group:<{width}}  {share:10.4g} %")
    print(f"vn_uvrms = {total:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

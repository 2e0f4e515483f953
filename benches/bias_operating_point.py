"""Prints the master bias's operating point as a table: python3 benches/bias_operating_point.py CORNER TEMP VDD
[--res low|high]. The deck is benches/bias_dc.sp up to its control section, with the corner's process and
passives (--res swaps the resistor corner, for a crossing that no corner carries). With --margins it prints
the least Vds - Vdsat of the core and cascode devices at every corner, at -40, 27 and 125 C and at 2.97 and
3.63 V."""
import argparse
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "sky130"))
import bias  # noqa: E402

sys.path.insert(0, str(ROOT))
from keibridge.spice import LIMITS, SimulationError, frontend_corner, kit_section, run_deck  # noqa: E402

QUANTITIES = ["id", "vgs", "vds", "vdsat", "gm"]
CORE_AND_CASCODE = ["MN1", "MN2", "MN1C", "MN2C", "MP1", "MP2", "MP1C", "MP2C", "MO_IA1", "MOC_IA1"]
SWEEP_TEMPERATURES = [-40, 27, 125]
SWEEP_SUPPLIES = [2.97, 3.63]
WORKERS = 2


def corners():
    return [corner["name"] for corner in tomllib.loads(LIMITS.read_text())["corner"]]


def point_name(corner_name, temperature, supply):
    return f"{corner_name}, {temperature:g} C, {supply:g} V"


def probe(name, device):
    return f"@m.xdut.x{name.lower()}_0.m{device}"


# DECK

def deck(corner, temperature, supply, res=None):
    bench = (ROOT / "benches/bias_dc.sp").read_text().splitlines()

    # The bench's own .param vdd is dropped, so the supply given here is the only one.
    body = [line for line in bench[1:bench.index(".control")] if not line.lower().startswith(".param vdd")]

    probes = [f"print {probe(name, device)}[{quantity}]" for name, device, *_ in bias.DEVICES for quantity in QUANTITIES]
    models = kit_section(corner["process"], res or corner.get("res"), corner.get("cap"))
    return "\n".join([bench[0], *models, f".temp {temperature:g}", f".param vdd={supply:g}", *body,
                      bias.netlist(), ".control", "op", *probes, "let supply_ua = 1e6*i(VSENSE)", "print supply_ua",
                      ".endc", ".end"]) + "\n"


# PARSING

def parse(log, where):
    if errors := [line.strip() for line in log.splitlines() if "rror" in line]:
        raise SystemExit(f"{where}: ngspice reported {errors[0]!r}")
    printed = {}
    for line in log.splitlines():
        match = re.match(r"\s*(@\S+)\s*=\s*(.*?)\s*$", line)
        if match:
            printed[match[1].lower()] = match[2]
    values = {}
    missing = []
    for name, device, *_ in bias.DEVICES:
        for quantity in QUANTITIES:
            text = printed.get(f"{probe(name, device)}[{quantity}]")
            try:
                value = float(text)
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                missing.append(f"{name} {quantity} ({text or 'not printed'})")
                continue
            values[(name, quantity)] = value
    supply = re.search(r"^\s*supply_ua\s*=\s*(\S+)\s*$", log, re.M)
    try:
        values["supply_ua"] = float(supply[1]) if supply else math.nan
    except ValueError:
        values["supply_ua"] = math.nan
    if not math.isfinite(values["supply_ua"]):
        missing.append("supply_ua")
    if missing:
        raise SystemExit(f"{where}: no value for {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return values


def operating_point(corner_name, temperature, supply, res=None):
    where = point_name(corner_name, temperature, supply) + (f", res {res}" if res else "")
    try:
        done = run_deck(deck(frontend_corner(corner_name), temperature, supply, res))
    except SimulationError as error:
        raise SystemExit(f"{where}: {error}") from None
    log = done.stdout + "\n" + done.stderr
    if done.returncode:
        lines = [line.strip() for line in log.splitlines() if line.strip()]
        first = next((line for line in lines if "rror" in line), lines[-1] if lines else "no output")
        raise SystemExit(f"{where}: ngspice exited with {done.returncode}: {first}")
    return parse(log, where)


# FIGURES

def margin(values, name):
    return abs(values[(name, "vds")]) - abs(values[(name, "vdsat")])


def least_margin(values):
    name = min(CORE_AND_CASCODE, key=lambda name: margin(values, name))
    return margin(values, name), name


def table(values):
    rows = ["| Device | W/L (um) | Fingers | Current (uA) | Vgs (V) | Vds (V) | Vds - Vdsat (V) | gm/Id (1/V) |",
            "|---|---|---|---|---|---|---|---|"]
    for name, device, drain, gate, source, body, (width, length), fingers in bias.DEVICES:
        current, vgs, vds, vdsat, gm = (values[(name, quantity)] for quantity in QUANTITIES)

        # The pull-up fingers are in series, so each carries the whole current.
        total = abs(current) * (1 if drain is None else fingers)

        efficiency = f"{gm / abs(current):.1f}" if current else ""
        rows.append(f"| {name} | {width}/{length} | {fingers} | {total * 1e6:.3f} | {abs(vgs):.3f} | "
                    f"{abs(vds):.3f} | {margin(values, name):+.3f} | {efficiency} |")
    rows.append(f"\nSupply current of the cell with its five outputs: {values['supply_ua']:.3f} uA")
    return "\n".join(rows)


def margins():
    points = [(corner_name, temperature, supply) for corner_name in corners()
              for temperature in SWEEP_TEMPERATURES for supply in SWEEP_SUPPLIES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda point: least_margin(operating_point(*point)), points))
    lines = [f"{point_name(*point)}: least Vds - Vdsat {least:+.3f} V ({name})"
             for point, (least, name) in zip(points, results)]
    (least, name), point = min(zip(results, points))
    lines.append(f"least over all points: {least:+.3f} V ({name} at {point_name(*point)})")
    return "\n".join(lines)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Operating point of the master bias cell.")
    parser.add_argument("--margins", action="store_true",
                        help="least Vds - Vdsat of the core and cascode devices at every corner, temperature and supply")
    parser.add_argument("corner", nargs="?")
    parser.add_argument("temperature", nargs="?", type=float, help="C")
    parser.add_argument("supply", nargs="?", type=float, help="V")
    parser.add_argument("--res", choices=["low", "high"], help="resistor corner in place of the corner's own")
    arguments = parser.parse_args()
    if arguments.margins:
        print(margins())
    elif arguments.supply is None:
        parser.error("CORNER TEMP VDD are required without --margins")
    else:
        print(table(operating_point(arguments.corner, arguments.temperature, arguments.supply, arguments.res)))

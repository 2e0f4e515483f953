"""Fits the master bias model of the op-amp benches to the bias cell: python3 benches/bias_model.py.

The cell's output is a PTAT voltage over its source resistor R1. The benches copy that law with an
ideal voltage V0 x (T/300.15 K)^a across the same kit units, so the model follows the resistor
corners as the cell does. The script runs the cell at tt from -40 to 125 C, divides each output
current into the voltage that it makes across the units at that temperature, fits V0 and a, and
prints the fit with the largest error of the model against the cell."""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells" / "sky130"))
import bias  # noqa: E402
from keibridge.spice import figures, kit_section, run_deck  # noqa: E402

TEMPERATURES = list(range(-40, 126, 15))
NFET = bias.NFET


def model_units():
    """Units of the model resistor: R1 of the cell."""
    _, first, second, units = next(row for row in bias.RESISTORS if row[0] == "R1")
    return units, bias.UNIT_LENGTH


def deck(temperature, process="tt"):
    units, length = model_units()
    chain = ["probe", *[f"r{unit}" for unit in range(1, units)], "0"]
    return "\n".join([
        "Master bias output against temperature, and the model's resistor alone",
        *kit_section(process), f".temp {temperature}",
        bias.netlist(),
        "VSUPPLY vdd 0 3.3",
        "VO1 ia1 d1 0",
        *[f"XD{index} d1 d1 0 0 {NFET} W=16 L=4" for index in range(2)],
        *[f"VO{index} {pin} 0 1" for index, pin in enumerate(("ia2", "ia3", "iwin", "iidd"), start=2)],
        "XDUT vdd 0 ia1 ia2 ia3 iwin iidd bias",
        ".nodeset v(xdut.ng)=0.75 v(xdut.nc)=1.05 v(xdut.pg)=2.05 v(xdut.pc)=1.65",
        "VPROBE probe 0 78m",
        *[f"XR{unit} {chain[unit]} {chain[unit + 1]} 0 {bias.RESISTOR} L={length}" for unit in range(units)],
        ".options reltol=1e-6",
        ".control", "op",
        "let output_ua = 1e6*i(VO1)",
        "let resistance = -v(probe)/i(VPROBE)",
        "print output_ua", "print resistance",
        ".endc", ".end"]) + "\n"


def simulate(text):
    done = run_deck(text)
    if done.returncode:
        raise SystemExit(f"ngspice exited with {done.returncode}")
    return figures(done.stdout, ["output_ua", "resistance"])


def cell_law(process="tt"):
    """(temperature, output current, model resistance) at each temperature."""
    with ThreadPoolExecutor(2) as pool:
        found = list(pool.map(simulate, [deck(temperature, process) for temperature in TEMPERATURES]))
    return [(temperature, values["output_ua"] * 1e-6, values["resistance"])
            for temperature, values in zip(TEMPERATURES, found)]


def fit(law):
    """V0 and a of V = V0 (T/300.15 K)^a, least squares on the logarithms."""
    points = [(math.log((temperature + 273.15) / 300.15), math.log(current * resistance))
              for temperature, current, resistance in law]
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / sum((x - mean_x) ** 2 for x, _ in points)
    return math.exp(mean_y - slope * mean_x), slope


def model_current(voltage, exponent, temperature, resistance):
    return voltage * ((temperature + 273.15) / 300.15) ** exponent / resistance


if __name__ == "__main__":
    law = cell_law()
    voltage, exponent = fit(law)
    worst = max(abs(model_current(voltage, exponent, temperature, resistance) / current - 1)
                for temperature, current, resistance in law)
    for temperature, current, resistance in law:
        print(f"{temperature:5d} C  {current * 1e6:.4f} uA  {resistance / 1e3:.2f} kOhm")
    print(f"voltage_mv = {voltage * 1e3:.2f}")
    print(f"exponent = {exponent:.3f}")
    print(f"worst_error_pct = {100 * worst:.3f}")

"""Prints the op-amp's operating point as a table: python3 benches/opamp_operating_point.py [CORNER [COMMON]]
[--temp T] [--vdd V]. The corner's process and passives are taken as signoff takes them, at the corner's own
temperature and supply unless --temp or --vdd moves them. With --input-capacitance CORNER it prints the
capacitance seen at INN instead."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells" / "sky130"))
import opamp  # noqa: E402

sys.path.insert(0, str(ROOT))
from keibridge.spice import figures, frontend_corner, kit_section, run_deck  # noqa: E402

QUANTITIES = ["id", "vgs", "vds", "vdsat", "gm"]


def at(corner, temperature=None, supply=None):
    """The corner moved to another temperature or supply, as a row's `at` point moves it."""
    moved = dict(corner)
    if temperature is not None:
        moved["temp"] = temperature
    if supply is not None:
        moved["vdd"] = supply
    return moved


def models(corner):
    return kit_section(corner["process"], corner.get("res"), corner.get("cap"))


def deck(corner, common=None):
    bench = (ROOT / "benches/opamp_dc.sp").read_text().splitlines()
    body = bench[1:bench.index(".control")]
    if common is not None:
        body = [f"VCOMMON common 0 {common}" if line.startswith("VCOMMON ") else line for line in body]
    probes = []
    for name, device, *_ in opamp.DEVICES:
        model = "m" + device
        probes += [f"print @m.xdut.x{name.lower()}_0.{model}[{quantity}]" for quantity in QUANTITIES]
    return "\n".join([bench[0], *models(corner), f".temp {corner['temp']}", *body,
                      f".param vdd={corner['vdd']}", opamp.netlist(), ".control", "op", *probes,
                      ".endc", ".end"]) + "\n"


def capacitance_deck(corner, frequency):
    """The dc bench with its servo slowed to a pole at 0.16 uHz and a probe in series with INN, so an
    ac run sees the open-loop amplifier at its servoed point. The input devices' own capacitances
    (cgs, cgd, cgb of every finger of MN1A) are printed for the hand estimate."""
    bench = (ROOT / "benches/opamp_dc.sp").read_text().splitlines()
    body = []
    for line in bench[1:bench.index(".control")]:
        if line.startswith("BSERVO "):
            line = line.replace("BSERVO difference", "BSERVO servo") + "\nRHOLD servo difference 1meg\nCHOLD difference 0 1"
        elif line.startswith("EMINUS "):
            line = line.replace("EMINUS inn ", "EMINUS inn_drive ") + "\nVPROBE inn_drive inn dc 0 ac 1"
        body.append(line)
    fingers = [device[-1] for device in opamp.DEVICES if device[0] == "MN1A"][0]
    parts = {part: " + ".join(f"abs(@m.xdut.xmn1a_{finger}.m{opamp.NFET}[{part}])" for finger in range(fingers))
             for part in ("cgs", "cgd", "cgb")}
    return "\n".join([bench[0], *models(corner), f".temp {corner['temp']}", *body,
                      f".param vdd={corner['vdd']}", opamp.netlist(), ".control", "op",
                      *[f"let {part}_pf = 1e12*({expression})" for part, expression in parts.items()],
                      "print cgs_pf cgd_pf cgb_pf", f"ac lin 1 {frequency:g} {frequency:g}",
                      f"let input_pf = 1e12*abs(imag(i(VPROBE)))/(2*pi*{frequency:g})", "print input_pf",
                      ".endc", ".end"]) + "\n"


def input_capacitance(corner_name, frequency=100e3):
    done = run_deck(capacitance_deck(frontend_corner(corner_name), frequency))
    if done.returncode:
        raise SystemExit(f"ngspice exited with {done.returncode}")
    return figures(done.stdout, ["input_pf", "cgs_pf", "cgd_pf", "cgb_pf"])


def operating_point(corner_name, common=None, temperature=None, supply=None):
    done = run_deck(deck(at(frontend_corner(corner_name), temperature, supply), common))
    values = {}
    for line in done.stdout.splitlines():
        match = re.match(r"@m\.xdut\.x(\w+?)_0\.m\S+\[(\w+)\] = (\S+)$", line.strip())
        if match:
            values[(match[1].upper(), match[2])] = float(match[3])
    missing = [(name, quantity) for name, *_ in opamp.DEVICES for quantity in QUANTITIES
               if (name, quantity) not in values]
    if done.returncode or missing:
        raise SystemExit(f"ngspice failed or printed no value for {missing[:3]}")
    return values


def table(values):
    rows = ["| Device | W/L (um) | Fingers | Current (uA) | Vgs (V) | Vds (V) | Vds - Vdsat (V) | gm/Id (1/V) |",
            "|---|---|---|---|---|---|---|---|"]
    for name, device, drain, gate, source, body, (width, length), fingers in opamp.DEVICES:
        current, vgs, vds, vdsat, gm = (values[(name, quantity)] for quantity in QUANTITIES)
        if drain == source:
            gate_to_well = -vgs if device.endswith("pfet_g5v0d10v5") else vgs
            rows.append(f"| {name} | {width}/{length} | {fingers} | capacitor | {gate_to_well:+.3f} (gate to well) | | | |")
            continue
        margin = abs(vds) - abs(vdsat)
        rows.append(f"| {name} | {width}/{length} | {fingers} | {abs(current) * fingers * 1e6:.2f} | "
                    f"{abs(vgs):.3f} | {abs(vds):.3f} | {margin:+.3f} | {gm / abs(current):.1f} |")
    return "\n".join(rows)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Operating point of the op-amp in the servo of benches/opamp_dc.sp.")
    parser.add_argument("--input-capacitance", action="store_true", help="print the capacitance seen at INN")
    parser.add_argument("corner", nargs="?", default="tt")
    parser.add_argument("common", nargs="?", help="input common mode in V (VDD/2 if left out)")
    parser.add_argument("--temp", type=float, help="C, in place of the corner's own")
    parser.add_argument("--vdd", type=float, help="V, in place of the corner's own")
    arguments = parser.parse_args()
    if arguments.input_capacitance:
        found = input_capacitance(arguments.corner)
        print(" ".join(f"{name} = {value:.4g}" for name, value in found.items()))
        raise SystemExit
    print(table(operating_point(arguments.corner, arguments.common, arguments.temp, arguments.vdd)))

#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from keibridge.build import SWEEPS  # noqa: E402
from keibridge.devices.resistor import model_name  # noqa: E402
from keibridge.primitives.resarray import write_resarray  # noqa: E402
from keibridge.tech import load  # noqa: E402

SCRIPT = Path(__file__).with_suffix(".tcl")
CELL = "resarray_stage1"
SUBCKT = "stage1_array_rc"
WORK = ROOT / "build/studies/stage1_array"
OUTPUT = ROOT / "build/studies/stage1_array_rc.spice"
TIMEOUT = 300

# Array ports onto the amplifier's nets. RFA_2 and RG_1 meet at JA, RG_2 and RFB_1 at JB.
NETS = {"RFA_1": "OUT1", "RFA_2": "JA", "RG_1": "JA", "RG_2": "JB", "RFB_1": "JB", "RFB_2": "OUT2", "B": "VSS"}
PORTS = ("OUT1", "JA", "JB", "OUT2", "VSS")
BODY = "B"


class ExtractionFailed(RuntimeError):
    pass


@dataclass
class Netlist:
    ports: list
    devices: list  # (name, nodes, model, parameters)
    resistors: list  # (name, first, second, value)
    capacitors: list  # (name, first, second, value in fF)


def array_spec():
    (spec,) = [spec for spec in SWEEPS["sky130"] if spec.name == CELL]
    return spec


def net(node):
    """Magic names the pieces of a net that extresist splits as NET.t0, NET.n1 and so on."""
    return node.split(".")[0]


# LAYOUT AND EXTRACTION

def build_array(folder):
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / f"{CELL}.gds"
    write_resarray(load("sky130"), array_spec(), gds, folder / f"{CELL}.spice")
    return gds


def run_magic(folder, gds):
    """Magic's rc netlist of the cell in `gds`, as text; every failure of the run is refused."""
    if shutil.which("magic") is None:
        raise ExtractionFailed("magic is not on PATH")
    root = os.environ.get("PDK_ROOT")
    rcfile = Path(root or "") / "sky130A/libs.tech/magic/sky130A.magicrc"
    if not root or not rcfile.is_file():
        raise ExtractionFailed(f"no sky130A Magic set-up under $PDK_ROOT ({root})")
    output = folder / f"{CELL}.rc.spice"
    output.unlink(missing_ok=True)
    environment = os.environ | {"EXTRACT_GDS": str(Path(gds).resolve()), "EXTRACT_CELL": CELL}
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)], cwd=folder,
                              env=environment, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractionFailed(f"Magic did not finish in {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if done.returncode or errors or "SCRIPT FINISHED" not in log:
        said = errors[0] if errors else f"exit code {done.returncode}, no SCRIPT FINISHED"
        raise ExtractionFailed(f"Magic failed ({said}); see {folder / 'magic.log'}")
    if not output.is_file():
        raise ExtractionFailed(f"Magic wrote no {output.name}; see {folder / 'magic.log'}")
    return output.read_text()


# NETLIST

def read_netlist(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    heads = [line.split() for line in lines if line.lower().startswith(".subckt")]
    if len(heads) != 1 or heads[0][1] != CELL:
        raise ExtractionFailed(f"Magic's netlist holds no single .subckt {CELL}")
    netlist = Netlist(heads[0][2:], [], [], [])
    for line in lines:
        fields = line.split()
        kind = fields[0][0].upper()
        if kind == "X":
            nodes = [field for field in fields[1:] if "=" not in field]
            parameters = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
            netlist.devices.append((fields[0], nodes[:-1], nodes[-1], parameters))
        elif kind == "R":
            netlist.resistors.append((fields[0], fields[1], fields[2], float(fields[3])))
        elif kind == "C":
            netlist.capacitors.append((fields[0], fields[1], fields[2], femtofarads(fields[3])))
        elif not line.lower().startswith((".subckt", ".ends")):
            raise ExtractionFailed(f"Magic's netlist holds a line this script does not read: {line!r}")
    return netlist


def femtofarads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fpn]?)", text)
    if not match:
        raise ExtractionFailed(f"unreadable capacitance {text!r}")
    return float(match[1]) * {"": 1e15, "f": 1, "p": 1e3, "n": 1e6}[match[2]]


def chains(netlist, spec, model):
    """Nets of each resistor from its first port to its second, through its units in series; a
    netlist without every port, without exactly the spec's units, or with a unit out of place is refused."""
    if missing := [port for port in NETS if port not in netlist.ports]:
        raise ExtractionFailed(f"Magic's netlist lacks the ports {', '.join(missing)}")
    length = f"{spec.l:g}"
    wrong = [name for name, nodes, device, parameters in netlist.devices
             if device != model or len(nodes) != 3 or f"{float(parameters.get('l', 'nan')):g}" != length]
    if wrong:
        raise ExtractionFailed(f"devices other than {model} l={length} with 3 terminals: {', '.join(wrong[:5])}")
    units = [(name, [net(node) for node in nodes]) for name, nodes, *_ in netlist.devices]
    dummies = [name for name, nets in units if nets == [BODY] * 3]
    units = [(name, nets) for name, nets in units if nets[:2] != [BODY, BODY]]
    expected = sum(count for _, count in spec.resistors)
    if len(units) != expected:
        raise ExtractionFailed(f"Magic's netlist holds {len(units)} resistor units, not {expected}")
    if bad := [name for name, nets in units if nets[2] != BODY]:
        raise ExtractionFailed(f"units whose body is not on {BODY}: {', '.join(bad[:5])}")
    if len(dummies) != 2 * spec.dummies:
        raise ExtractionFailed(f"Magic's netlist holds {len(dummies)} dummies, not {2 * spec.dummies}")

    touching = defaultdict(list)
    for name, (first, second, _) in units:
        touching[first].append((name, second))
        touching[second].append((name, first))
    found = {}
    for resistor, count in spec.resistors:
        start, end = f"{resistor}_1", f"{resistor}_2"
        nets, used = [start], set()
        while nets[-1] != end:
            steps = [(name, other) for name, other in touching[nets[-1]] if name not in used]
            if len(steps) != 1:
                raise ExtractionFailed(f"{resistor} branches or ends at net {nets[-1]} after {len(used)} units")
            used.add(steps[0][0])
            nets.append(steps[0][1])
        if len(used) != count:
            raise ExtractionFailed(f"{resistor} runs through {len(used)} units, not {count}")
        found[resistor] = nets
    return found


def node_name(node):
    """The amplifier's net for a port of the array, Magic's name with its dots turned into underscores for
    every other node."""
    if node in NETS:
        return NETS[node]
    return node.replace(".", "_")


def flat_subckt(netlist):
    nodes = {node for _, found, *_ in netlist.devices for node in found}
    nodes |= {node for _, first, second, _ in netlist.resistors + netlist.capacitors for node in (first, second)}
    renamed = defaultdict(set)
    for node in nodes:
        renamed[node_name(node)].add(node)
    merged = {name: sorted(old) for name, old in renamed.items() if len(old) > 1 and not set(old) <= set(NETS)}
    if merged:
        raise ExtractionFailed(f"renaming would join Magic's nodes {merged}")
    lines = [f"* {CELL} extracted by Magic with wire resistance and capacitance",
             f".subckt {SUBCKT} {' '.join(PORTS)}"]
    for name, found, model, parameters in netlist.devices:
        sizes = " ".join(f"{key}={value}" for key, value in parameters.items())
        lines.append(f"{name} {' '.join(node_name(node) for node in found)} {model} {sizes}")
    for name, first, second, value in netlist.resistors:
        lines.append(f"{name} {node_name(first)} {node_name(second)} {value:.6g}")
    for name, first, second, value in netlist.capacitors:
        lines.append(f"{name} {node_name(first)} {node_name(second)} {value:.6g}f")
    lines.append(f".ends {SUBCKT}")
    return "\n".join(lines) + "\n"


# CAPACITANCE

def capacitance(netlist, nets):
    """Magic's capacitance in fF on the pieces of `nets`, to every other net."""
    return sum(value for _, first, second, value in netlist.capacitors
               if (net(first) in nets) != (net(second) in nets))


def summary(netlist, found):
    rows = []
    for port in PORTS[:-1]:
        rows.append((port, capacitance(netlist, {name for name, signal in NETS.items() if signal == port})))
    for resistor, nets in found.items():
        inner = set(nets[1:-1])
        rows.append((f"{resistor} inner nets ({len(inner)})", capacitance(netlist, inner)))
    rows.append(("everything to VSS", sum(value for _, first, second, value in netlist.capacitors
                                          if BODY in (net(first), net(second)))))
    return "\n".join([f"{'net':<22} {'Magic C (fF)':>12}", *(f"{name:<22} {value:>12.2f}" for name, value in rows)])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/studies/extract_stage1_array.py")
    parser.add_argument("--work", type=Path, default=WORK, help="folder of the layout and Magic's run")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)
    spec = array_spec()
    try:
        gds = build_array(options.work)
        netlist = read_netlist(run_magic(options.work, gds))
        found = chains(netlist, spec, model_name(load("sky130"), spec.w))
        text = flat_subckt(netlist)
    except ExtractionFailed as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(text)
    print(summary(netlist, found))
    print(f"wrote {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

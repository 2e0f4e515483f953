"""Types out the front end's decks (ac, dc, dac, dac_supply, noise) and the deck body that the
stability bench runs: `python3 benches/frontend.py`. With --ops it first solves the front end at
the five corners and writes the nodeset table, benches/frontend_op.csv."""
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells/sky130"
BENCHES = ROOT / "benches"
TABLE = BENCHES / "frontend_op.csv"
TOP = "bridge_afe"
MID_CODE = 32
CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]  # processes tt, ss, ff, sf, fs
LOW_SUPPLY = 2.97
HIGH_SUPPLY = 3.63
COLUMNS = [f"{corner}_{supply}" for corner in CORNERS for supply in (LOW_SUPPLY, HIGH_SUPPLY)]
THRESHOLD_SHIFT = "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5"  # 0, 0.02, -0.02, -0.045, 0.045

# Nodes that the checks hold in the rails besides the clamped ones
WATCHED = ["vout", "xdut.xina.out1", "xdut.xina.out2", "xdut.xina.ja", "xdut.xina.jb", "xdut.xina.sum_p",
           "xdut.xina.sum_n", "xdut.ia1", "xdut.ia2", "xdut.ia3", "xdut.itrim"]


# HIERARCHY

def subcircuits(folder=CELLS):
    """Each subcircuit of the schematics: its ports and instance lines, continuation lines joined."""
    found = {}
    for path in sorted(folder.glob("*.spice")):
        name = None
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1].lower()
                found[name] = {"ports": [word.lower() for word in words[2:] if "=" not in word], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                found[name]["lines"].append(words)
    return found


def instance_nodes(words):
    """Nodes and model of an X instance line."""
    plain = [word.lower() for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def chain_nodes(cell=TOP, path="xdut", found=None):
    """Hierarchical names of the nodes inside resistor chains: the nodes of a subcircuit that are not
    ports and that only res_xhigh_po units touch."""
    found = found if found is not None else subcircuits()
    if cell not in found:
        raise ValueError(f"no subcircuit {cell} in {CELLS.relative_to(ROOT)}")
    touched = {}
    for words in found[cell]["lines"]:
        if not words[0].lower().startswith("x"):
            continue
        nodes, model = instance_nodes(words)
        resistor = "res_xhigh_po" in model
        for node in nodes[:2] if resistor else nodes:
            touched.setdefault(node, set()).add(resistor)
    inner = sorted((node for node, kinds in touched.items()
                    if kinds == {True} and node not in found[cell]["ports"]), key=_natural)
    names = [f"{path}.{node}" for node in inner]
    for words in found[cell]["lines"]:
        nodes, model = instance_nodes(words)
        if words[0].lower().startswith("x") and model in found:
            names += chain_nodes(model, f"{path}.{words[0].lower()}", found)
    return names


def all_nodes(cell=TOP, path="xdut", found=None):
    """Hierarchical names of every node that an instance line of the schematics names, ports
    excepted, from the top down."""
    found = found if found is not None else subcircuits()
    names = []
    for words in found[cell]["lines"]:
        nodes, model = instance_nodes(words)
        names += [f"{path}.{node}" for node in nodes
                  if node not in found[cell]["ports"] and node != "0" and f"{path}.{node}" not in names]
    for words in found[cell]["lines"]:
        nodes, model = instance_nodes(words)
        if words[0].lower().startswith("x") and model in found:
            names += all_nodes(model, f"{path}.{words[0].lower()}", found)
    return list(dict.fromkeys(names))


def _natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


# DECK PARTS

def trim_sources(code):
    """The six TRIM levels from one code source, so that the code moves by one alter."""
    lines = [f"VCODE code 0 {code}"]
    for bit in range(6):
        lines.append(f"BTRIM{bit} trim{bit} 0 V = v(vdd)*(floor(v(code)/{2 ** bit} + 1e-6)"
                     f" - 2*floor(v(code)/{2 ** (bit + 1)} + 1e-6))")
    return lines


# NODESETS

def read_table(path=TABLE):
    """Node voltages of the front end at the five corners, each at 2.97 and 3.63 V, from the
    nodeset table."""
    if not path.is_file():
        raise FileNotFoundError(f"no nodeset table {path}; run benches/frontend.py --ops")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows or list(rows[0]) != ["node", *COLUMNS]:
        raise ValueError(f"{path}: expected the columns node, {', '.join(COLUMNS)}")
    return {row["node"]: [float(row[column]) for column in COLUMNS] for row in rows}


def nodesets(table):
    """A .nodeset for every node that does not sit on a rail. The deck tells the corner by the
    kit's threshold shift of nfet_g5v0d10v5, which differs in each process corner, and takes the
    value at its supply between the table's points at 2.97 and 3.63 V, so that alterparam and reset
    to another supply start from a near point too. Nodes on a rail (the TRIM inverters' outputs)
    follow the code, so they get none."""
    lines = [f".param nodeset_corner={{{_corner_choice()}}}",
             f".param nodeset_move={{(vdd - {LOW_SUPPLY})/{HIGH_SUPPLY - LOW_SUPPLY:.2f}}}"]
    entries = []
    for node, values in table.items():
        pairs = list(zip(values[0::2], values[1::2]))
        railed = [abs(low) < 0.01 or abs(low - LOW_SUPPLY) < 0.01 for low, _ in pairs]
        if any(railed):
            continue
        choice = ""
        for index, (low, high) in reversed(list(enumerate(pairs))):
            value = f"{low:.4f} + {high - low:.4f}*nodeset_move"
            choice = value if not choice else f"nodeset_corner == {index} ? {value} : {choice}"
        entries.append(f"v({node})={{{choice}}}")
    for index, entry in enumerate(entries):
        lines.append(f"{'.nodeset' if index == 0 else '+'} {entry}")
    return lines


def _corner_choice():
    """Index of the corner in CORNERS from the threshold shift, nested for numparam."""
    shift = THRESHOLD_SHIFT
    return (f"{shift} > 0.03 ? 4 : {shift} > 0.01 ? 1 : {shift} > -0.01 ? 0 : {shift} > -0.03 ? 2 : 3")


def body(junction_pf=0.0, table=None):
    """Supplies, inputs, the front end, its load, the Newton clamps and the nodesets."""
    clamped = chain_nodes()
    lines = [
        ".param vdd=3.3",
        "",
        "* SUPPLIES AND INPUTS",
        "* The bridge is an ideal differential source about VDD/2, so the supply",
        "* current is the front end's own. The common mode, REF and the TRIM levels",
        "* follow the supply.",
        "VSUPPLY vdd 0 {vdd}",
        "EMIDDLE middle 0 vdd 0 0.5",
        "VCOMMON common middle 0",
        "VDIFF difference 0 0",
        "EPLUS inp common difference 0 0.5",
        "EMINUS inn common difference 0 -0.5",
        "EREF ref 0 vdd 0 0.5",
        "",
        f"* TRIM CODE, {MID_CODE} UNLESS MOVED",
        *trim_sources(MID_CODE),
        "",
        f"XDUT vdd 0 inp inn ref vout {' '.join(f'trim{bit}' for bit in range(6))} {TOP}",
        "CLOAD vout 0 10p",
    ]
    if junction_pf:
        lines += [
            "",
            "* JUNCTION CAPACITANCE",
            "* The Rf bypass's n-well on the junction side, the DAC's outputs and the",
            "* wiring, which the schematic does not hold.",
            f"CJA xdut.xina.ja 0 {junction_pf}p",
            f"CJB xdut.xina.jb 0 {junction_pf}p",
        ]
    lines += [
        "",
        "* NEWTON CLAMPS",
        "* Newton's iterations on the kit's res_xhigh_po have sent the inner nodes of",
        "* resistor chains to 1e100 V and more, where the unit's expression",
        "* overflows, and gmin stepping has settled in states with such nodes at",
        "* kilovolts. Diodes to 0.3 V beyond the rails hold every inner node of a",
        "* chain in reach. In a valid state they carry nothing, because the checks",
        "* hold these nodes between the rails.",
        ".model clamp d(is=1e-15 n=1)",
        "VCLAMP_HIGH clamp_high vdd 0.3",
        "VCLAMP_LOW clamp_low 0 -0.3",
    ]
    for index, node in enumerate(clamped):
        lines += [f"DHIGH_{index} {node} clamp_high clamp", f"DLOW_{index} clamp_low {node} clamp"]
    lines += [
        "",
        "* NODESETS",
        "* From a cold start Newton fails on this circuit, and gmin stepping then takes",
        "* 10 to 20 s for each operating point, even one next to a solved point. The",
        "* front end's own solution at the corner, from the nodeset table that",
        "* benches/frontend.py --ops writes, brings that to about 0.2 s. The checks",
        "* below judge the state, whatever the start.",
        *nodesets(table if table is not None else read_table()),
        "",
        ".options reltol=1e-6",
    ]
    return lines, clamped


def checks(clamped, mid_code=True, rails=True):
    """Control lines that refuse a state that no front end holds: the supply current in range,
    both loops of stage 1 and the loop of A3 closed, and with rails every watched and clamped node
    within 0.1 V of the rails. At the mid code the DAC's drop across Rf must be there, because the
    trim reference's zero-current state leaves it at zero."""
    lines = [
        "let valid = 1",
        "unlet supply closed rf_drop inner_low inner_high",
        "let supply = -i(VSUPPLY)",
        "let closed = abs(v(xdut.xina.ja) - v(inp))",
        "let closed = max(closed, abs(v(xdut.xina.jb) - v(inn)))",
        "let closed = max(closed, abs(v(xdut.xina.sum_p) - v(xdut.xina.sum_n)))",
        "if supply ge 20e-6 and supply le 400e-6 and closed le 10e-3",
        "else",
        "  echo Error: bridge_afe has no valid operating point",
        "  print supply closed",
        "  let valid = 0",
        "end",
    ]
    if mid_code:
        lines += [
            "let rf_drop = v(xdut.xina.out1) - v(xdut.xina.ja)",
            "if rf_drop ge 0.1 and rf_drop le 0.4",
            "else",
            "  echo Error: the trim DAC carries no current at the mid code",
            "  print rf_drop",
            "  let valid = 0",
            "end",
        ]
    if rails:
        lines += ["let inner_low = 100", "let inner_high = -100"]
        for node in WATCHED + clamped:
            lines += [f"let inner_low = min(inner_low, v({node}))",
                      f"let inner_high = max(inner_high, v({node}) - v(vdd))"]
        lines += [
            "if inner_low ge -0.1 and inner_high le 0.1",
            "else",
            "  echo Error: bridge_afe has a node outside the rails",
            "  print inner_low inner_high",
            "  let valid = 0",
            "end",
        ]
    lines += ["if valid eq 0", "  quit 1", "end"]
    return lines


# DECKS

GENERATED = "* Typed out by benches/frontend.py; edit the script, not this deck."

AC = """\
* MEASUREMENT
* Each check passes only through its if branch, so a missing or NaN value
* fails. The stage-2 ratios come from the operating point: A3's inputs draw no
* current, so each R4/R3 is the ratio of the drops across them.
.control
op
{checks}
let r4a_r3a = (v(xdut.xina.sum_p) - v(ref))/(v(xdut.xina.out1) - v(xdut.xina.sum_p))
let r4b_r3b = (v(xdut.xina.sum_n) - v(vout))/(v(xdut.xina.out2) - v(xdut.xina.sum_n))
print r4a_r3a
print r4b_r3b

* DIFFERENTIAL GAIN AND BANDWIDTH
alter VDIFF acmag=1
ac dec 20 1m 10meg
meas ac gain_10hz find vm(vout) at=10
meas ac gain_dc find vm(vout) at=1m
let gain_db = 20*log10(gain_10hz)
let edge_db = gain_db - 3
meas ac bw_hz when vdb(vout)=$&edge_db fall=1
if gain_db ge 20 and gain_db le 60 and bw_hz gt 10
else
  echo Error: bridge_afe differential gain is out of reach
  print gain_db bw_hz
  quit 1
end
let bw_khz = bw_hz/1000
print gain_db
print bw_khz
set differential = $curplot

* COMMON-MODE GAIN AT DC
alter VDIFF acmag=0
alter VCOMMON acmag=1
ac lin 2 1m 2m
let common_dc = vecmax(vm(vout))
if common_dc gt 0
else
  echo Error: bridge_afe common-mode gain is zero or unreadable
  quit 1
end
let cmrr_db = 20*log10({{$differential}}.gain_dc/common_dc)
print cmrr_db
.endc
.end
"""

DC = """\
* MEASUREMENT
.control
op
{checks}
let idd_ua = 1e6*supply
print idd_ua
.endc
.end
"""

DAC = """\
* MEASUREMENT
* Every operating point runs in this one session, so all see the same
* mismatch sample; alter moves the sources and never redraws it. The results
* gather in a plot of their own. The output at a code is the output at code 0
* plus the shift of each of its bits alone: the loops hold the junctions, so a
* unit's current does not see the code. The input-referred correction of a
* code is its shift over the gain, measured with +-0.5 mV at the mid code.
* The first point is checked in full; the others differ from it only by the
* input or the code, so they are held to the supply current and closed loops,
* because the rail check of every node costs about 2 s a point.
.control
setplot new
set store = $curplot
let bit_shift = vector(6)
let vout_zero = 0
let vout_high = 0
let vout_low = 0

op
{checks}
alter VDIFF dc=0.5m
op
{checks_light}
let {{$store}}.vout_high = v(vout)
alter VDIFF dc=-0.5m
op
{checks_light}
let {{$store}}.vout_low = v(vout)
alter VDIFF dc=0

alter VCODE dc=0
op
{checks_light}
let {{$store}}.vout_zero = v(vout)
{bits}

setplot $store
let gain_dc = (vout_high - vout_low)/1e-3
if gain_dc ge 50 and gain_dc le 200
else
  echo Error: bridge_afe DC gain is out of reach
  print gain_dc
  quit 1
end
let weight = 1000*bit_shift/gain_dc
let code = vector(64)
let bits = code
let correction = code*0
let bit = 0
while bit lt 6
  let bits = floor(code/(2^bit)) - 2*floor(code/(2^(bit + 1)))
  let correction = correction + bits*weight[bit]
  let bit = bit + 1
end
let steps = correction[1,63] - correction[0,62]
let trim_least_step_mv = vecmin(steps)
let trim_step_mv = correction[63]/63
let trim_range_mv = correction[63]/2
print trim_least_step_mv
print trim_step_mv
print trim_range_mv
.endc
.end
"""

DAC_SUPPLY = """\
* MEASUREMENT
* Codes 0 and 63 at both ends of the supply in one session. alterparam and
* reset move the supply and the nodesets with it, and keep the sample's
* mismatch.
.control
setplot new
set store = $curplot
let ends_vout = vector(4)
op
{checks}
{ends}
setplot $store
let trim_supply_change_pct = 100*((ends_vout[3] - ends_vout[2])/(ends_vout[1] - ends_vout[0]) - 1)
print trim_supply_change_pct
.endc
.end
"""

NOISE = """\
* MEASUREMENT
* Input-referred noise of the differential input from 1 Hz to 1 kHz.
.control
op
{checks}
alter VDIFF acmag=1
noise v(vout) VDIFF dec 20 1 1k
setplot noise2
let vn_uvrms = 1e6*inoise_total
if vn_uvrms gt 0
else
  echo Error: bridge_afe noise is zero or unreadable
  quit 1
end
print vn_uvrms
.endc
.end
"""


def bit_points(check_lines):
    """The operating point of each bit alone, as its shift from code 0 into bit_shift."""
    lines = []
    for bit in range(6):
        lines += [f"alter VCODE dc={2 ** bit}", "op", *check_lines,
                  f"let {{$store}}.bit_shift[{bit}] = v(vout) - {{$store}}.vout_zero"]
    return "\n".join(lines)


def supply_ends(check_lines):
    """Operating points at codes 0 and 63 at both ends of the supply, into ends_vout."""
    lines = []
    for index, (supply, code) in enumerate([(2.97, 0), (2.97, 63), (3.63, 0), (3.63, 63)]):
        move = [f"alterparam vdd={supply}", "reset"] if code == 0 else []
        lines += [*move, f"alter VCODE dc={code}", "op", *check_lines,
                  f"let {{$store}}.ends_vout[{index}] = v(vout)"]
    return "\n".join(lines)


def deck(title, measurement, junction_pf=0.0, table=None):
    lines, clamped = body(junction_pf, table)
    other_code = checks(clamped, mid_code=False)
    light = checks(clamped, mid_code=False, rails=False)
    text = measurement.format(checks="\n".join(checks(clamped)), checks_any="\n".join(other_code),
                              checks_light="\n".join(light), bits=bit_points(light), ends=supply_ends(other_code))
    return "\n".join([title, GENERATED, *lines, "", text])


DECKS = {
    "ac.sp": ("Front end AC figures: differential gain, bandwidth and CMRR at the mid code", AC),
    "dc.sp": ("Front end DC figures: supply current", DC),
    "dac.sp": ("Front end trim DAC: least code step, step and range, input referred", DAC),
    "dac_supply.sp": ("Front end trim DAC: move of the correction between codes 0 and 63 over the supply",
                      DAC_SUPPLY),
    "noise.sp": ("Front end input noise from 1 Hz to 1 kHz", NOISE),
}


# OPERATING POINTS FOR THE NODESET TABLE

def corner_solution(point):
    """Every node's voltage at a corner's operating point at a supply, solved from a cold start."""
    corner, supply = point
    sys.path.insert(0, str(ROOT))
    from keibridge.spice import corner_deck, run_deck

    lines, clamped = body(table={})
    lines = [line for line in lines if not line.startswith((".param nodeset_corner", ".nodeset"))]
    names = all_nodes()
    text = "\n".join([
        f"Front end operating point at {corner} and {supply} V", *lines,
        ".control", "op", *checks(clamped), "set width=400",
        *[f"echo node {name} $&v({name})" for name in names], ".endc", ".end", ""])
    run = run_deck(corner_deck(text, corner, sorted(CELLS.glob("*.spice")), vdd=supply), timeout=1800)
    values = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "node":
            values[words[1]] = float(words[2])
    if run.returncode or len(values) != len(names):
        raise RuntimeError(f"front end at {corner} and {supply} V: ngspice exit {run.returncode}, "
                           f"{len(values)} of {len(names)} nodes\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return values


def write_table(workers):
    points = [(corner, supply) for corner in CORNERS for supply in (LOW_SUPPLY, HIGH_SUPPLY)]
    with ThreadPoolExecutor(workers) as pool:
        solutions = list(pool.map(corner_solution, points))
    with TABLE.open("w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["node", *COLUMNS])
        for node in solutions[0]:
            writer.writerow([node, *(f"{solution[node]:.4f}" for solution in solutions)])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ops", action="store_true", help="solve the five corners and write the nodeset table")
    parser.add_argument("-j", type=int, default=4, help="ngspice runs at once for --ops")
    arguments = parser.parse_args()
    if arguments.ops:
        write_table(arguments.j)
    for name, (title, measurement) in DECKS.items():
        (BENCHES / name).write_text(deck(title, measurement))


if __name__ == "__main__":
    sys.exit(main())

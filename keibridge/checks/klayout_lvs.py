import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

KITS = {"sg13g2": "ihp-sg13g2"}
DECK = Path("libs.tech/klayout/tech/lvs/run_lvs.py")
DEVICE_TABLE = Path("rule_decks/globals.lvs")  # beside run_lvs.py
DEFAULT_OUT = Path("build/lvs_klayout")
DEFAULT_TIMEOUT = 600.0
MAX_JOBS = 2
REASON_ITEMS = 3
SCHEMATIC_NAME = "schematic.cdl"
DECK_OUTPUT_NAME = "run_lvs.out"

MOS_NETS = 4

# Verdict lines that sg13g2.lvs writes to its log. run_lvs.py exits 0 on a mismatch too.
MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"

# Workers take turns with klayout.db, because its objects are not documented as thread-safe.
KLAYOUT_LOCK = threading.Lock()

MATCHED = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
PARAMETER_TOLERANCE = 1e-9


class LvsError(Exception):
    pass


class UsageError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    cell: str
    verdict: str  # MATCH, MISMATCH or ERROR
    reason: str = ""

    @property
    def passed(self):
        return self.verdict == "MATCH"

    def line(self):
        if self.passed:
            return f"{self.cell}: MATCH"
        return f"{self.cell}: {self.verdict} ({self.reason})"


# NETLIST CONVERSION

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] = f"{lines[-1]} {stripped[1:].strip()}"
        else:
            lines.append(stripped)
    return lines


def device_letters(deck):
    """Return the element letter of every kit device model, from the deck's PREFIX_MAP."""
    path = deck.parent / DEVICE_TABLE
    try:
        text = path.read_text()
    except OSError as error:
        raise UsageError(f"unreadable device table {path}: {error}") from None
    block = re.search(r"^PREFIX_MAP\s*=\s*\{(.*?)^\}", text, re.M | re.S)
    if block is None:
        raise UsageError(f"{path}: no PREFIX_MAP")
    letters = {model.lower(): letter for model, letter in re.findall(r"'(\w+)'\s*=>\s*'([A-Z])'", block.group(1))}
    if not letters:
        raise UsageError(f"{path}: PREFIX_MAP holds no device")
    return letters


def convert_netlist(text, cell, letters):
    """Return the netlist as the kit's reader takes it, with X calls to kit devices as elements."""
    if "\x00" in text:
        raise LvsError("netlist is not text")
    lines = logical_lines(text)
    defined = set()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    if cell.lower() not in defined:
        raise LvsError(f"netlist holds no .subckt {cell}")

    converted = []
    inside = None
    for number, line in enumerate(lines, start=1):
        words = re.sub(r"\s*=\s*", "=", line).split()
        keyword = words[0].lower() if words else ""
        if not words or keyword.startswith("*"):
            converted.append(line)
        elif keyword == ".subckt":
            if inside is not None:
                raise LvsError(f"line {number}: .subckt {words[1]} inside .subckt {inside}")
            inside = words[1]
            converted.append(line)
        elif keyword == ".ends":
            if inside is None:
                raise LvsError(f"line {number}: .ends without .subckt")
            inside = None
            converted.append(line)
        elif keyword in (".include", ".inc", ".lib"):
            raise LvsError(f"line {number}: {words[0]} is not supported, give one self-contained netlist")
        elif keyword.startswith("."):
            converted.append(line)
        elif inside is None:
            raise LvsError(f"line {number}: element outside any .subckt: {line}")
        elif keyword.startswith("x"):
            converted.append(convert_call(words, defined, letters, number))
        else:
            converted.append(line)
    if inside is not None:
        raise LvsError(f".subckt {inside} has no .ends")
    return "\n".join(converted) + "\n"


def convert_call(words, defined, letters, number):
    words = [word for word in words if word != "/"]
    count = next((index for index, word in enumerate(words) if "=" in word), len(words))
    positional, parameters = words[:count], words[count:]
    if len(positional) < 2 or any("=" not in word for word in parameters):
        raise LvsError(f"line {number}: no model before the parameters: {' '.join(words)}")
    model = positional[-1]
    nets = positional[1:-1]
    if model.lower() in defined:
        return " ".join(words)
    letter = letters.get(model.lower())
    if letter is None:
        raise LvsError(f"line {number}: unknown model {model}")
    if letter == "M" and len(nets) != MOS_NETS:
        raise LvsError(f"line {number}: {model} needs {MOS_NETS} nets, found {len(nets)}")
    # The letter goes before the whole X name, so the reader keeps the schematic's instance name
    return " ".join([f"{letter}{words[0]}", *nets, model, *parameters])


# DECK RUN

def deck_path(kit):
    if kit not in KITS:
        raise UsageError(f"unknown kit {kit!r}, expected one of {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UsageError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit] / DECK
    if not path.is_file():
        raise UsageError(f"no LVS deck at {path}")
    return path


def check_layout(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LvsError(f"unreadable layout {path.name}: {first_line(str(error))}") from None
    if not layout.has_cell(cell):
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        raise LvsError(f"layout has no cell {cell} (top cells: {tops})")


def first_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[0] if lines else "no message"


def run_deck(deck, layout, schematic, run_dir, cell, timeout):
    command = [
        sys.executable, str(deck),
        f"--layout={layout.resolve()}",
        f"--netlist={schematic.resolve()}",
        f"--run_dir={run_dir.resolve()}",
        f"--topcell={cell}",
        "--run_mode=deep",
    ]
    output_path = run_dir / DECK_OUTPUT_NAME
    with open(output_path, "w") as output:
        # A new session, so a time-out can end klayout as well as run_lvs.py
        process = subprocess.Popen(command, cwd=run_dir, stdout=output, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"time-out after {timeout:g} s") from None
    if code != 0:
        text = output_path.read_text(errors="replace")
        errors = [line.strip() for line in text.splitlines() if "ERROR" in line or "Error" in line]
        detail = errors[-1] if errors else first_line(text[-2000:])
        raise LvsError(f"run_lvs.py exit code {code}: {detail}")


# RESULT

def judge(run_dir, stem):
    log = run_dir / f"{stem}.log"
    if not log.is_file():
        raise LvsError("the deck wrote no log")
    text = log.read_text(errors="replace")
    says_match = MATCH_LINE in text
    says_mismatch = MISMATCH_LINE in text
    if says_match == says_mismatch:
        raise LvsError("the deck log holds no single verdict")

    report = run_dir / f"{stem}.lvsdb"
    if not report.is_file():
        raise LvsError("the deck wrote no lvsdb")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except RuntimeError as error:
        raise LvsError(f"unreadable lvsdb: {first_line(str(error))}") from None
    if lvs.xref() is None:
        raise LvsError("lvsdb holds no comparison")
    problems = differences(lvs)

    if says_mismatch:
        return "MISMATCH", summary(problems or ["the deck reports a mismatch that the lvsdb does not show"])
    if problems:
        raise LvsError(f"the log reports a match but the lvsdb shows: {summary(problems)}")
    if device_count(lvs.netlist()) == 0:
        raise LvsError("no device in the layout")
    return "MATCH", ""


def summary(problems):
    shown = problems[:REASON_ITEMS]
    if len(problems) > REASON_ITEMS:
        shown.append(f"{len(problems) - REASON_ITEMS} more")
    return "; ".join(shown)


def device_count(netlist):
    return sum(1 for circuit in netlist.each_circuit() for _ in circuit.each_device())


def differences(lvs):
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        return ["no circuit compared"]
    problems = []
    for pair in pairs:
        layout, schematic = pair.first(), pair.second()
        if layout is None:
            problems.append(f"circuit {schematic.name} not in the layout")
            continue
        if schematic is None:
            problems.append(f"circuit {layout.name} not in the schematic")
            continue
        names = (net_names(lvs.netlist(), layout.name), net_names(lvs.reference, schematic.name))
        found = device_problems(xref, pair) + pin_problems(xref, pair, names) + net_problems(xref, pair)
        if not found and pair.status() not in MATCHED:
            found.append(f"circuit {layout.name}: {pair.status()}")
        problems.extend(found)
    return problems


def net_names(netlist, name):
    # Nets are listed through the netlist's own circuit: each_net on a circuit taken from
    # the cross reference corrupts the heap in klayout 0.30.12.
    circuit = netlist.circuit_by_name(name)
    return {net.name.lower() for net in circuit.each_net() if net.name}


def pin_problems(xref, pair, names):
    layout_names, schematic_names = names
    problems = []
    for pin in xref.each_pin_pair(pair):
        layout, schematic = pin.first(), pin.second()
        if layout is None:
            labelled = schematic.name().lower() in layout_names
            problems.append(f"port {schematic.name()} {'unmatched' if labelled else 'not labelled in the layout'}")
        elif schematic is None:
            known = layout.name().lower() in schematic_names
            problems.append(f"layout pin {layout.name()} {'unmatched' if known else 'not in the schematic'}")
        elif pin.status() not in MATCHED:
            problems.append(f"pin {layout.name()}/{schematic.name()} differs")
    return problems


def device_problems(xref, pair):
    problems = []
    for device in xref.each_device_pair(pair):
        layout, schematic = device.first(), device.second()
        if layout is None:
            problems.append(f"schematic device {schematic.expanded_name()} ({describe(schematic)}) unmatched")
        elif schematic is None:
            problems.append(f"layout device {layout.expanded_name()} ({describe(layout)}) unmatched")
        elif device.status() == db.NetlistCrossReference.MatchWithWarning:
            changed = parameter_changes(layout, schematic)
            problems.append(f"device {schematic.expanded_name()} {changed or 'parameters differ'}")
        elif device.status() not in MATCHED:
            problems.append(f"device {schematic.expanded_name()} connections differ")
    return problems


def primary_parameters(device):
    return [definition.name for definition in device.device_class().parameter_definitions() if definition.is_primary]


def describe(device):
    values = " ".join(f"{name}={device.parameter(name):g}" for name in primary_parameters(device))
    return f"{device.device_class().name} {values}".strip()


def parameter_changes(layout, schematic):
    changes = []
    for name in primary_parameters(layout):
        drawn, wanted = layout.parameter(name), schematic.parameter(name)
        if not math.isclose(drawn, wanted, rel_tol=PARAMETER_TOLERANCE, abs_tol=PARAMETER_TOLERANCE):
            changes.append(f"{name} {drawn:g} in the layout, {wanted:g} in the schematic")
    return ", ".join(changes)


def net_problems(xref, pair):
    problems = []
    for net in xref.each_net_pair(pair):
        if net.status() in MATCHED:
            continue
        layout, schematic = net.first(), net.second()
        if layout is None:
            problems.append(f"schematic net {schematic.expanded_name()} unmatched")
        elif schematic is None:
            problems.append(f"layout net {layout.expanded_name()} unmatched")
        else:
            problems.append(f"net {schematic.expanded_name()} differs (layout {layout.expanded_name()})")
    return problems


# CELLS

def run_cell(cell, layout, netlist, deck, letters, out, timeout):
    run_dir = out / cell
    try:
        if layout is None:
            raise LvsError("no layout")
        if netlist is None:
            raise LvsError("no netlist")
        # A result left by an earlier run must never be read as this one's
        if run_dir.exists():
            shutil.rmtree(run_dir)
        run_dir.mkdir(parents=True)
        try:
            text = netlist.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise LvsError(f"unreadable netlist: {error}") from None
        schematic = run_dir / SCHEMATIC_NAME
        schematic.write_text(convert_netlist(text, cell, letters))
        with KLAYOUT_LOCK:
            check_layout(layout, cell)
        run_deck(deck, layout, schematic, run_dir, cell, timeout)
        with KLAYOUT_LOCK:
            verdict, reason = judge(run_dir, layout.name.split(".")[0])
    except LvsError as error:
        verdict, reason = "ERROR", str(error)
    except Exception as error:  # a crash fails this cell only
        verdict, reason = "ERROR", f"crash: {type(error).__name__}: {first_line(str(error))}"
    return Result(cell, verdict, reason)


def pair_cells(layout_dir, netlist_dir):
    layouts = {path.stem: path for path in sorted(layout_dir.glob("*.gds"))}
    netlists = {path.stem: path for path in sorted(netlist_dir.glob("*.spice"))}
    return [(cell, layouts.get(cell), netlists.get(cell)) for cell in sorted(layouts.keys() | netlists.keys())]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="python3 -m keibridge.checks.klayout_lvs", add_help=False)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT)
    parser.add_argument("--timeout", type=float, default=DEFAULT_TIMEOUT)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("layout_dir", type=Path, metavar="LAYOUT_DIR")
    parser.add_argument("netlist_dir", type=Path, metavar="NETLIST_DIR")
    try:
        options = parser.parse_args(argv)
        deck = deck_path(options.kit)
        letters = device_letters(deck)
        if not 1 <= options.jobs <= MAX_JOBS:
            raise UsageError(f"--jobs must be 1 to {MAX_JOBS}")
        if not options.timeout > 0:
            raise UsageError("--timeout must be positive")
        for folder in (options.layout_dir, options.netlist_dir):
            if not folder.is_dir():
                raise UsageError(f"no folder {folder}")
        cells = pair_cells(options.layout_dir, options.netlist_dir)
        if not cells:
            raise UsageError(f"no .gds in {options.layout_dir} and no .spice in {options.netlist_dir}")
    except UsageError as error:
        print("usage: python3 -m keibridge.checks.klayout_lvs --kit KIT [--out DIR] [--timeout S] [--jobs N] "
              f"LAYOUT_DIR NETLIST_DIR ({error})", file=sys.stderr)
        print(f"ERROR {error}")
        print("KLAYOUT LVS FAIL")
        return 2

    passed = True
    with ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = [pool.submit(run_cell, cell, layout, netlist, deck, letters, options.out, options.timeout)
                   for cell, layout, netlist in cells]
        for future in futures:
            result = future.result()
            print(result.line(), flush=True)
            passed = passed and result.passed

    print("KLAYOUT LVS PASS" if passed else "KLAYOUT LVS FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

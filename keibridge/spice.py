"""Kit sections, front-end corners, ngspice runs and their printed figures, shared by the benches'
scripts and tests."""
import math
import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/frontend_sky130.limits.toml"

# ngspice as signoff runs it: one thread, the kit's models unchecked, HSPICE compatibility.
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n"

ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


class SimulationError(ValueError):
    pass


def figures(log, names):
    """The value of each name printed as 'name = number', exactly once and finite."""
    if errors := [line for line in log.splitlines() if ERROR.search(line)]:
        raise SimulationError(f"ngspice reported: {errors[0].strip()}")
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise SimulationError(f"{match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise SimulationError(f"unreadable line: {line!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{match[1]} is not finite: {line!r}")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"not printed: {', '.join(missing)}")
    return found


def kit_section(section, res=None, cap=None):
    """One section of the SKY130 combined library with its includes made absolute. ngspice takes
    about 5 s to read a section through .lib and 0.2 s for the same files included directly.
    res and cap ("low" or "high") swap the passive parameters and models as a signoff corner does."""
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "") / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not root or not library.is_file():
        raise SimulationError(f"no sky130A kit under $PDK_ROOT ({root})")
    lines = library.read_text().splitlines()
    start = lines.index(f".lib {section}")
    end = lines.index(f".endl {section}", start)
    section_lines = []
    for line in lines[start + 1:end]:
        if line.startswith(".include"):
            name = line.split()[1]
            if res:
                name = name.replace("parameters_res_nom", f"parameters_res_{res}").replace("res_typical__", f"res_{res}__")
            if cap:
                name = name.replace("parameters_cap_nom", f"parameters_cap_{cap}").replace("__cap_typical", f"__cap_{cap}")
            section_lines.append(f".include {library.parent / name}")
        elif line.startswith(".param"):
            section_lines.append(line)
    return section_lines


def frontend_corner(name):
    """A corner of the front end's locked limits (process, res, cap, vdd, temp), or a refusal that
    names the known corners."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for corner in corners:
        if corner["name"] == name:
            return corner
    known = ", ".join(corner["name"] for corner in corners)
    raise SimulationError(f"unknown corner {name!r}; {LIMITS.relative_to(ROOT)} has {known}")


def run_deck(text, timeout=300):
    """One batch run of a deck in a temporary folder of its own with SPICEINIT. Returns the finished
    process; a missing ngspice and a time-out are refused."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(SPICEINIT)
        Path(folder, "deck.sp").write_text(text)
        try:
            return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                  env=os.environ | {"SPICE_USERINIT_DIR": folder}, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish in {timeout} s") from None


def corner_header(corner, vdd=None):
    """What signoff puts before a command bench's decks at a front-end corner: the kit's section with
    the corner's passives, its temperature and its supply (or the one given)."""
    settings = frontend_corner(corner)
    return [*kit_section(settings["process"], settings.get("res"), settings.get("cap")), f".temp {settings['temp']}",
            f".param vdd={settings['vdd'] if vdd is None else vdd}"]


def corner_deck(text, corner, cells, vdd=None):
    """A bench deck made runnable outside signoff at a front-end corner: the kit's section with the
    corner's passives, the given cell files and the corner's temperature after the title line, and
    the deck's supply parameter set to the corner's (or the one given)."""
    settings = frontend_corner(corner)
    supply = settings["vdd"] if vdd is None else vdd
    lines = text.splitlines()
    if not lines or not any(line.startswith(".param vdd=") for line in lines):
        raise SimulationError("the deck has no title line or no .param vdd")
    head = [*kit_section(settings["process"], settings.get("res"), settings.get("cap")),
            *(f".include {Path(cell).resolve()}" for cell in cells), f".temp {settings['temp']}"]
    body = [f".param vdd={supply}" if line.startswith(".param vdd=") else line for line in lines[1:]]
    return "\n".join([lines[0], *head, *body]) + "\n"

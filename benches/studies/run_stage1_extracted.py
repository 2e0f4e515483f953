"""Stability bench of bridge_afe with the stage-1 array extracted by Magic (rc) in place of the
schematic Rf, Rg and Rf, at every corner: `python3 benches/studies/run_stage1_extracted.py`."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402
from keibridge.spice import SPICEINIT, corner_header  # noqa: E402

EXTRACTED = ROOT / "build/studies/stage1_array_rc.spice"
WORK = ROOT / "build/studies/stage1_extracted"
CORNERS = ["tt", "ss_hot", "ff_cold", "sf_cold", "fs_hot"]
ARRAY = "XARRAY out1 ja jb out2 VSS stage1_array_rc"


def with_array(cells, extracted):
    """The cells' netlist with ina's Rf, Rg and Rf units replaced by one instance of the extracted
    array."""
    lines, inside, removed = [], False, 0
    for line in cells.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == "ina"
        if inside and words and re.match(r"(?i)^x(rfa|rg|rfb)_\d+$", words[0]):
            removed += 1
            continue
        if inside and words and words[0].lower() == ".ends":
            lines.append(ARRAY)
        lines.append(line)
    if removed != 100:
        raise RuntimeError(f"removed {removed} units of Rf, Rg and Rf from ina, not 100")
    return "\n".join(lines) + "\n" + extracted


def corner_run(corner):
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner}", *corner_header(corner), ""]))
    cells = "".join(path.read_text() for path in sorted((ROOT / "cells/sky130").glob("*.spice")))
    netlist = folder / "cells.spice"
    netlist.write_text(with_array(cells, EXTRACTED.read_text()))
    (folder / ".spiceinit").write_text(SPICEINIT)
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return corner, stability.run(header, netlist, folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", choices=CORNERS, help="default: all five")
    parser.add_argument("-j", type=int, default=5, help="ngspice runs at once")
    arguments = parser.parse_args()
    subprocess.run([sys.executable, str(ROOT / "benches/studies/extract_stage1_array.py")], check=True)
    with ThreadPoolExecutor(arguments.j) as pool:
        results = list(pool.map(corner_run, arguments.corner or CORNERS))
    for corner, figures in results:
        print(corner, " ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

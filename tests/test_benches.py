import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
BENCHES = REPO / "benches"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", "set ngbehavior=hsa"]

PAIR_FIGURES = ["offset_nfet_a_mv", "offset_pfet_b_mv", "offset_nfet_c_mv", "gm_nfet_a_us", "gm_pfet_b_us", "gm_nfet_c_us"]
MIRROR_FIGURES = ["ratio_error_nfet_a_pct", "ratio_error_pfet_b_pct", "ratio_error_nfet_c_pct"]
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector", re.I | re.M)


def figures(log, names):
    """The value of each name printed as 'name = number', exactly once and finite."""
    if errors := [line for line in log.splitlines() if ERROR.search(line)]:
        raise ValueError(f"ngspice reported: {errors[0]}")
    found = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise ValueError(f"unreadable line: {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{match[1]} is not finite: {line!r}")
        found[match[1]] = value
    if missing := [name for name in names if name not in found]:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder)}
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, f"ngspice exited with {done.returncode}; see {folder / 'run.log'}"
    return done.stdout + done.stderr


def run_bench(folder, bench, cells):
    """The committed deck with the models and these cells put in, as signoff puts in its own."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        pytest.fail(f"no sky130A kit under $PDK_ROOT ({root})")
    (folder / "cells.spice").write_text("\n\n".join(cells) + "\n")
    title, *body = (BENCHES / bench).read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    models = f".lib {root}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    return run_ngspice(folder, "\n".join([title, models, ".include cells.spice", *body, ".end"]) + "\n")


# CELLS

def pair(name, device, width, length, fingers, extra=0, plant=None):
    """extra adds fingers to side B; plant raises the gates of side A by that many volts."""
    gate_a = "GP" if plant else "GA"
    lines = [f".subckt {name} DA DB GA GB S B"]
    if plant:
        lines.append(f"VPLANT GP GA {plant}")
    for finger in range(fingers):
        lines.append(f"XA{finger} DA {gate_a} S B {device} W={width} L={length}")
    for finger in range(fingers + extra):
        lines.append(f"XB{finger} DB GB S B {device} W={width} L={length}")
    lines += [f"XDUMMY{end} S S S B {device} W={width} L={length}" for end in range(2)]
    return "\n".join([*lines, ".ends"])


def mirror(name, device, width, length, cascode, reference, output):
    lines = [f".subckt {name} DR DO G GC S B"]
    for branch, drain, fingers in (("R", "DR", reference), ("O", "DO", output)):
        for finger in range(fingers):
            lines.append(f"XM{branch}{finger} X{branch} G S B {device} W={width} L={length}")
            lines.append(f"XC{branch}{finger} {drain} GC X{branch} B {device} W={width} L={cascode}")
    return "\n".join([*lines, ".ends"])


# PAIR OFFSET

def test_pair_offset_meets_planted_imbalances(tmp_path):
    deck = (BENCHES / "pair_offset.sp").read_text()
    assert re.search(r"(?m)^\.param tail=10u$", deck), "the hand values below assume a 10 uA tail"
    side = 5e-6

    cells = [
        pair("diffpair_nfet_a", NFET, 2, 1, 4, extra=1),
        pair("diffpair_pfet_b", PFET, 2, 1, 4, extra=1),
        pair("diffpair_nfet_c", NFET, 1, 0.5, 8, plant="5m"),
    ]
    found = figures(run_bench(tmp_path, "pair_offset.sp", cells), PAIR_FIGURES)

    # Extra finger on side B
    # At equal currents the gates differ by ln(5 / 4) times I / gm, in weak inversion exactly and
    # within 0.1% for a square law, gm being the harmonic mean of both sides that the bench reports.
    # A wider finger is no such check, since 10% more width gives the pfet 6 to 8% more current.
    for name, sign in (("nfet_a", 1), ("pfet_b", -1)):
        gm = found[f"gm_{name}_us"] * 1e-6
        expected = sign * math.log(5 / 4) * side / gm * 1e3
        assert found[f"offset_{name}_mv"] == pytest.approx(expected, rel=0.02), name

    # Source in series with gate A
    assert found["offset_nfet_c_mv"] == pytest.approx(-5, rel=0.001)


# MIRROR RATIO

def test_mirror_ratio_meets_planted_finger_counts(tmp_path):
    deck = (BENCHES / "mirror_ratio.sp").read_text()
    assert re.search(r"(?m)^\.param reference_nfet_a=\S+ ratio_nfet_a=2$", deck)
    assert re.search(r"(?m)^\.param reference_pfet_b=\S+ ratio_pfet_b=1$", deck)
    assert re.search(r"(?m)^\.param reference_nfet_c=\S+ ratio_nfet_c=4$", deck)

    cells = [
        mirror("mirror_nfet_a", NFET, 2, 1, 0.5, 2, 6),
        mirror("mirror_pfet_b", PFET, 2, 1, 0.5, 4, 4),
        mirror("mirror_nfet_c", NFET, 1, 2, 1, 2, 6),
    ]
    found = figures(run_bench(tmp_path, "mirror_ratio.sp", cells), MIRROR_FIGURES)

    assert found["ratio_error_nfet_a_pct"] == pytest.approx(50, rel=0.01)
    assert abs(found["ratio_error_pfet_b_pct"]) < 0.01
    assert found["ratio_error_nfet_c_pct"] == pytest.approx(-25, rel=0.01)


# PARSER

def figure_deck(line):
    return "\n".join([
        "printed figures",
        "IDRIVE 0 node 1m",
        "RLOAD node 0 1k",
        ".control",
        "op",
        "let offset_nfet_a_mv = v(node)",
        "print offset_nfet_a_mv",
        line,
        "echo offset_nfet_c_mv = 2.5",
        ".endc",
        ".end",
    ]) + "\n"


BROKEN = {
    "garbled": "echo offset_pfet_b_mv = 1.5.3",
    "complex": "let offset_pfet_b_mv = v(node) + j(0.2)\nprint offset_pfet_b_mv",
    "nan": "echo offset_pfet_b_mv = nan",
    "twice": "echo offset_pfet_b_mv = 0.5\nprint offset_nfet_a_mv",
    "missing": "",
    "error": "let spare = v(nowhere)\necho offset_pfet_b_mv = 0.5",
}


@pytest.mark.parametrize("case", BROKEN)
def test_parser_refuses_a_broken_output_line(tmp_path, case):
    log = run_ngspice(tmp_path, figure_deck(BROKEN[case]))
    assert "offset_nfet_a_mv = 1" in log
    with pytest.raises(ValueError):
        figures(log, PAIR_FIGURES[:3])


def test_parser_reads_a_whole_output(tmp_path):
    found = figures(run_ngspice(tmp_path, figure_deck("echo offset_pfet_b_mv = -0.25")), PAIR_FIGURES[:3])
    assert found == {"offset_nfet_a_mv": pytest.approx(1), "offset_pfet_b_mv": -0.25, "offset_nfet_c_mv": 2.5}

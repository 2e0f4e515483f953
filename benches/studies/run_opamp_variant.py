#!/usr/bin/env python3
"""Runs op-amp benches on a variant of the op-amp and on the op-amp as it is, and prints their figures side
by side: python3 benches/studies/run_opamp_variant.py VARIANT BENCH [BENCH...] --corner X [--samples N].
VARIANT is a patch in benches/studies/variants/, applied to a copy of the working tree."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
VARIANTS = REPO / "benches/studies/variants"
CONFIG = "signoff/frontend_sky130.toml"
GENERATOR = "cells/sky130/opamp.py"
NETLIST = "cells/sky130/opamp.spice"
CORNERS = [corner["name"] for corner in
           tomllib.loads((REPO / "signoff/frontend_sky130.limits.toml").read_text())["corner"]]
BENCHES = [bench["name"] for bench in tomllib.loads((REPO / CONFIG).read_text())["bench"]]
TIMEOUT = 3600
LAST_LINES = 20
MET, MISSED = "met on the schematic", "missed on the schematic"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma {NUMBER}\))?$")


class StudyError(Exception):
    pass


# VARIANT AND COPIES

def patch_of(variant):
    patch = VARIANTS / f"{variant}.patch"
    if not re.fullmatch(r"[\w-]+", variant) or not patch.is_file():
        known = ", ".join(sorted(path.stem for path in VARIANTS.glob("*.patch")))
        raise StudyError(f"unknown variant {variant!r}; the variants are {known}")
    return patch


def copy_tree(destination):
    shutil.copytree(REPO, destination, symlinks=True, ignore=shutil.ignore_patterns(".git", "build"))
    return destination


def git_apply(patch, tree, *options):
    # The copy has no .git, and the ceiling keeps git from finding a repository above it, which
    # would make it read the patch's paths against that repository's root.
    environment = os.environ | {"GIT_CEILING_DIRECTORIES": str(Path(tree).resolve().parent)}
    return subprocess.run(["git", "apply", *options, str(patch)], cwd=tree, env=environment,
                          capture_output=True, text=True)


def apply(patch, tree):
    done = git_apply(patch, tree)
    if done.returncode:
        raise StudyError(f"{patch} does not apply to the working tree:\n{done.stderr.strip()}")


def regenerate(tree):
    done = subprocess.run([sys.executable, GENERATOR], cwd=tree, capture_output=True, text=True)
    if done.returncode or ".subckt opamp " not in done.stdout:
        raise StudyError(f"{GENERATOR} failed in {tree}:\n{done.stderr.strip()}")
    stale = (Path(tree) / NETLIST).read_text() != done.stdout
    (Path(tree) / NETLIST).write_text(done.stdout)
    return stale


# SIGNOFF RUNS

def simulate(tree, benches, corner, samples, out):
    """What signoff sim printed, and the rows that it found missed."""
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--schematic",
               "--samples", str(samples), "-j", "2", "--out", str(out)]
    try:
        done = subprocess.run(command, cwd=tree, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise StudyError(f"signoff sim timed out after {TIMEOUT} s in {tree}") from None
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "signoff.log").write_text(done.stdout + done.stderr)
    return done.stdout, missed_rows(done.returncode, done.stdout, done.stderr)


def missed_rows(code, stdout, stderr):
    # signoff sim exits with 1 when a row is missed, which is a result for a study. Any other
    # status of a row (a run that gave no value) or any other exit still fails.
    rows = dict(re.findall(r"(?m)^row (\S+), ([^:]+): ", stdout))
    missed = [row for row, status in rows.items() if status == MISSED]
    lines = stdout.strip().splitlines()
    if code == 0 or (code == 1 and missed and set(rows.values()) <= {MET, MISSED}
                     and not stderr.strip() and lines[-1].startswith("Not a sign-off.")):
        return missed
    tail = "\n".join((stdout + stderr).splitlines()[-LAST_LINES:])
    raise StudyError(f"signoff sim exited with {code}:\n{tail}")


def figure_lines(printed, benches):
    """Each line 'BENCH CORNER[ ...]: name=value, ...' as {'BENCH CORNER ...': {name: value}}."""
    found = {}
    for line in printed.splitlines():
        if line.split(" ", 1)[0] not in benches:
            continue
        key, colon, rest = line.partition(": ")
        values = {}
        for item in rest.split(", ") if colon else [""]:
            name, equals, value = item.partition("=")
            if not (equals and re.fullmatch(r"\w+", name) and VALUE.match(value)) or name in values:
                raise StudyError(f"unparsed figure line: {line!r}")
            values[name] = value
        if key in found:
            raise StudyError(f"figure line printed twice: {key}")
        found[key] = values
    if silent := [bench for bench in benches if not any(key.split(" ", 1)[0] == bench for key in found)]:
        raise StudyError(f"no figure line for {', '.join(silent)}")
    return found


def change(baseline, variant):
    before, after = VALUE.match(baseline).groups(), VALUE.match(variant).groups()
    if (before[1] is None) != (after[1] is None):
        return ""
    ends = [(float(b), float(a)) for b, a in zip(before, after) if b is not None]
    return "..".join(f"{a - b:+.4g}" for b, a in ends)


def compare(baseline, variant, label):
    if missing := sorted(set(baseline) ^ set(variant)):
        raise StudyError(f"figure line in one run only: {'; '.join(missing)}")
    rows = []
    for key, figures in baseline.items():
        if missing := sorted(set(figures) ^ set(variant[key])):
            raise StudyError(f"{key}: figure in one run only: {', '.join(missing)}")
        rows.append((key, "baseline", label, "change"))
        rows += [(f"  {name}", value, variant[key][name], change(value, variant[key][name]))
                 for name, value in figures.items()]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Bench figures of the op-amp with a variant patch, beside the working tree's.")
    parser.add_argument("variant", help="name of benches/studies/variants/VARIANT.patch")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--keep", action="store_true", help="keep the copies and their runs")
    options = parser.parse_args(arguments)

    try:
        patch = patch_of(options.variant)
        if unknown := [bench for bench in options.benches if bench not in BENCHES]:
            raise StudyError(f"unknown bench {', '.join(unknown)}; {CONFIG} has {', '.join(BENCHES)}")
        folder = Path(tempfile.mkdtemp(prefix=f"opamp_{options.variant}_"))
        try:
            baseline, variant = copy_tree(folder / "baseline"), copy_tree(folder / "variant")
            apply(patch, variant)
            if regenerate(baseline):
                print(f"note: the working tree's {NETLIST} is not the output of {GENERATOR}; both runs use the output")
            regenerate(variant)
            runs = {name: simulate(tree, options.benches, options.corner, options.samples, folder / f"out_{name}")
                    for name, tree in (("baseline", baseline), ("variant", variant))}
            found = {name: figure_lines(printed, options.benches) for name, (printed, _) in runs.items()}
            print(f"{options.variant}: {patch.read_text().splitlines()[0]}")
            print(f"signoff sim {CONFIG} {' '.join(options.benches)} --corner {options.corner} --schematic "
                  f"--samples {options.samples} -j 2")
            print(compare(found["baseline"], found["variant"], options.variant))
            for name, label in (("baseline", "baseline"), ("variant", options.variant)):
                missed = runs[name][1]
                print(f"rows missed in {label}: {', '.join(missed) if missed else 'none'}")
        finally:
            if options.keep:
                print(f"kept {folder}")
            else:
                shutil.rmtree(folder, ignore_errors=True)
    except StudyError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

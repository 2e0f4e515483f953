import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches/studies/run_mos_cv.py"

loader = importlib.util.spec_from_file_location("run_mos_cv", SCRIPT)
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)

WIDTH, LENGTH = 20e-6, 16e-6
EPSILON_OX = 3.9 * 8.854e-12  # F/m


def oxide_thickness(width=WIDTH, length=LENGTH):
    """toxe of the pfet_g5v0d10v5 bins that hold W x L, read as the tt section reads it."""
    folder = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/continuous"
    text = (folder / "models_fet.spice").read_text()
    start = text.index(".subckt  sky130_fd_pr__pfet_g5v0d10v5 ")
    block = text[start:text.index(".ends", start)]
    values = set()
    for card in block.split(".model ")[1:]:
        field = {name: value for name, value in re.findall(r"\b(lmin|lmax|wmin|wmax|toxe)\s*=\s*(\{[^}]*\}|\S+)", card)}
        if float(field["lmin"]) <= length <= float(field["lmax"]) and float(field["wmin"]) <= width <= float(field["wmax"]):
            values.add(field["toxe"])
    assert len(values) == 1, f"toxe of the bins holding {width}/{length}: {values}"
    value = values.pop()
    if value.startswith("{"):
        name = value.strip("{} ")
        assert re.fullmatch(r"\w+", name), f"toxe is an expression: {value}"
        value = re.search(rf"\b{name}\s*=\s*(\S+)", (folder / "parameters_fet_tt.spice").read_text())[1]
    return float(value)


@pytest.fixture(scope="module")
def curve():
    return study.curve("tt", "pfet", WIDTH * 1e6, LENGTH * 1e6)


def test_the_greatest_value_is_the_oxide_capacitance(curve):
    oxide = EPSILON_OX / oxide_thickness() * 1e3  # fF/um2
    assert abs(max(curve.values()) / oxide - 1) < 0.1


def test_the_curve_has_a_depletion_dip(curve):
    least = min(curve, key=curve.get)
    assert curve[least] < 0.5 * max(curve.values())
    assert -1.5 <= least <= 1.0


GOOD = "\n".join(f"cv {bias:g} 2.5" for bias in study.BIASES) + "\n"


@pytest.mark.parametrize("log, message", [
    (GOOD.replace("cv 0.3 2.5", "cv 0.3 nan"), "not finite"),
    (GOOD.replace("cv 0.3 2.5", "cv 0.3 2.5e"), "unreadable"),
    (GOOD.replace("cv -1.2 2.5\n", ""), "not printed, first -1.2 V"),
    (GOOD + "Error: no such vector density\n", "ngspice reported"),
])
def test_the_parser_refuses_a_garbled_log(log, message):
    assert study.parse(GOOD)[0.3] == 2.5
    with pytest.raises(study.SimulationError, match=message):
        study.parse(log)


def test_an_unknown_corner_is_refused():
    done = subprocess.run([sys.executable, str(SCRIPT), "nokit"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr

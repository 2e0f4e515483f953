import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
STUDIES = REPO / "benches/studies"


def load(name):
    loader = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


variant = load("run_opamp_variant")
noise = load("run_opamp_noise_split")


@pytest.fixture(scope="module")
def checkout(tmp_path_factory):
    return variant.copy_tree(tmp_path_factory.mktemp("copy") / "tree")


@pytest.fixture(scope="module")
def noise_log():
    return noise.run("tt")


# VARIANT PATCHES

def test_every_variant_applies_to_the_working_tree(checkout):
    patches = sorted(variant.VARIANTS.glob("*.patch"))
    assert patches, f"no patch in {variant.VARIANTS}"
    for patch in patches:
        first = patch.read_text().splitlines()[0]
        assert first and not first.startswith(("diff ", "--- ")), f"{patch.name} has no line saying what it changes"
        done = variant.git_apply(patch, checkout, "--check")
        assert done.returncode == 0, f"{patch.name}: {done.stderr}"


def test_a_patch_that_does_not_apply_is_refused(tmp_path, checkout):
    patch = tmp_path / "stale.patch"
    patch.write_text("A context line that the generator no longer has.\n\n"
                     "diff --git a/cells/sky130/opamp.py b/cells/sky130/opamp.py\n"
                     "--- a/cells/sky130/opamp.py\n+++ b/cells/sky130/opamp.py\n"
                     "@@ -12,3 +12,3 @@\n TAIL_CASCODE = (10, 1)\n-INPUT = (21, 4)\n+INPUT = (22, 4)\n"
                     " FOLD_CASCODE_P = (10, 1)\n")
    tree = shutil.copytree(checkout, tmp_path / "tree")
    with pytest.raises(variant.StudyError, match="stale.patch does not apply"):
        variant.apply(patch, tree)


def test_an_unknown_variant_is_refused():
    done = subprocess.run([sys.executable, STUDIES / "run_opamp_variant.py", "no_such_variant", "opamp_ac",
                           "--corner", "tt"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "unknown variant 'no_such_variant'" in done.stderr


def test_a_missed_row_is_a_result_and_a_void_run_is_refused():
    figures = "opamp_ac sf_cold: gbw_mhz=1.7916..3.3534, pm_deg=51.77..72.05\n"
    missed = "row opamp_pm, missed on the schematic: 51.7704 deg (at least 60) at sf_cold\nNot a sign-off. Runs in out\n"
    assert variant.missed_rows(1, figures + missed, "") == ["opamp_pm"]
    assert variant.figure_lines(figures, ["opamp_ac"])["opamp_ac sf_cold"]["pm_deg"] == "51.77..72.05"

    void = ("opamp_noise tt: ngspice: exit code 1; see out/run.log\n"
            "row opamp_noise, not measured: 1 of 1 runs gave no value: at tt\nNot a sign-off. Runs in out\n")
    with pytest.raises(variant.StudyError, match="exited with 1"):
        variant.missed_rows(1, void + missed, "")
    with pytest.raises(variant.StudyError, match="unparsed figure line"):
        variant.figure_lines(void, ["opamp_noise"])
    with pytest.raises(variant.StudyError, match="no figure line for opamp_dc"):
        variant.figure_lines(figures, ["opamp_ac", "opamp_dc"])
    with pytest.raises(variant.StudyError, match="in one run only: pm_deg"):
        variant.compare(variant.figure_lines(figures, ["opamp_ac"]),
                        {"opamp_ac sf_cold": {"gbw_mhz": "1.8"}}, "variant")


# NOISE SPLIT

def test_noise_split_adds_up_and_matches_the_bench(tmp_path, noise_log):
    shares, total = noise.split(noise_log)
    assert sum(shares.values()) == pytest.approx(100, abs=0.1)
    assert list(shares.values()) == sorted(shares.values(), reverse=True)

    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", "signoff/frontend_sky130.toml", "opamp_noise", "--corner", "tt",
                           "--schematic", "--samples", "0", "-j", "2", "--out", str(tmp_path / "out")],
                          cwd=REPO, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    printed = re.findall(r"(?m)^opamp_noise tt: vn_uvrms=(\S+)$", done.stdout)
    assert len(printed) == 1, done.stdout
    assert total == pytest.approx(float(printed[0]), rel=0.01)


def test_a_garbled_noise_log_is_refused(noise_log):
    finger = re.compile(r"(?m)^onoise_total\.m\.xdut\.xmn3b_1\.(\S+) = (\S+)\n")
    device = finger.search(noise_log)
    assert device and device[1] == f"m{noise.operating_point.opamp.NFET}", "the finger's own vector comes first"
    with pytest.raises(noise.SimulationError, match="not finite"):
        noise.split(noise_log.replace(device[0], device[0].replace(device[2], "nan")))
    with pytest.raises(noise.SimulationError, match="no noise vector for xmn3b_1"):
        noise.split(finger.sub("", noise_log))
    with pytest.raises(noise.SimulationError, match="add up to"):
        noise.split(noise_log.replace(device[0], device[0].replace(device[2], f"{2 * float(device[2]):.10e}")))
    with pytest.raises(noise.SimulationError, match="not printed: inoise_total"):
        noise.split(re.sub(r"(?m)^inoise_total = .*\n", "", noise_log))

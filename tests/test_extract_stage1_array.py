import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from keibridge.spice import figures, kit_section, run_deck

STUDIES = Path(__file__).resolve().parents[1] / "benches/studies"
SCRIPT = STUDIES / "extract_stage1_array.py"

loader = importlib.util.spec_from_file_location("extract_stage1_array", SCRIPT)
study = importlib.util.module_from_spec(loader)
loader.loader.exec_module(study)

SPEC = study.array_spec()
MODEL = "sky130_fd_pr__res_xhigh_po_2p85"


def run_script(work, output, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(work), "--output", str(output)],
                          capture_output=True, text=True, env=environment, timeout=600)


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stage1_rc")
    output = folder / "stage1_array_rc.spice"
    done = run_script(folder / "work", output)
    assert done.returncode == 0, done.stdout + done.stderr
    return {"text": output.read_text(), "path": output, "printed": done.stdout,
            "magic": (folder / "work" / f"{study.CELL}.rc.spice").read_text()}


def elements(text, kind):
    return [line.split() for line in text.splitlines() if line[:1].upper() == kind]


# NETLIST

def test_ports_are_in_the_amplifier_order(extracted):
    lines = [line for line in extracted["text"].splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt stage1_array_rc OUT1 JA JB OUT2 VSS"
    assert lines[-1] == ".ends stage1_array_rc"
    assert f"wrote {extracted['path']}" in extracted["printed"]


def test_every_unit_is_a_kit_resistor(extracted):
    units = elements(extracted["text"], "X")
    assert len(units) == 100 + 2 * SPEC.dummies
    assert {tuple(unit[4:]) for unit in units} == {(MODEL, "l=7.1")}
    found = study.chains(study.read_netlist(extracted["magic"]), SPEC, MODEL)
    assert {name: len(nets) - 1 for name, nets in found.items()} == {"RFA": 49, "RG": 2, "RFB": 49}


def test_wire_resistance_and_capacitance_to_vss_are_extracted(extracted):
    assert len(elements(extracted["text"], "R")) > 1000
    body = sum(float(fields[3].rstrip("f")) for fields in elements(extracted["text"], "C")
               if any(node == "VSS" or node.startswith("B_") for node in fields[1:3]))
    assert body > 0


def test_rfa_to_rg_is_the_unit_count_ratio(extracted):
    # Each resistor is measured with 0.1 V across it and both ends of the others at one voltage.
    deck = "\n".join([
        "Stage-1 array resistances",
        *kit_section("tt"),
        f".include {extracted['path']}",
        "VOUT1 out1 0 1.65",
        "VJA ja 0 1.65",
        "VJB jb 0 1.65",
        "VOUT2 out2 0 1.65",
        "XARRAY out1 ja jb out2 0 stage1_array_rc",
        ".control",
        "alter VOUT1 dc=1.75",
        "op",
        "let rfa = 0.1/(-i(VOUT1))",
        "print rfa",
        "alter VJA dc=1.75",
        "op",
        "let rg = 0.1/(-i(VJA))",
        "print rg",
        "alter VJB dc=1.75",
        "op",
        "let rfb = 0.1/(-i(VJB))",
        "print rfb",
        ".endc",
        ".end",
    ]) + "\n"
    done = run_deck(deck)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    found = figures(done.stdout + done.stderr, ["rfa", "rg", "rfb"])
    assert 200e3 < found["rfa"] < 300e3
    assert found["rfa"] / found["rg"] == pytest.approx(49 / 2, rel=0.01)
    assert found["rfb"] / found["rfa"] == pytest.approx(1, abs=1e-4)


# REFUSALS

def test_missing_magic_fails_the_run(tmp_path):
    done = run_script(tmp_path / "work", tmp_path / "out.spice", os.environ | {"PATH": str(tmp_path)})
    assert done.returncode == 1
    assert done.stderr.strip() == "error: magic is not on PATH"
    assert not (tmp_path / "out.spice").exists()


def test_magic_error_fails_the_run(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02" * 50)
    with pytest.raises(study.ExtractionFailed, match=r"Magic failed \(Error: cell resarray_stage1 was not read\)"):
        study.run_magic(tmp_path, gds)


def test_netlist_without_a_port_is_refused(extracted):
    text = re.sub(r"(?m)^(\.subckt resarray_stage1 .*) RG_2(.*)$", r"\1\2", extracted["magic"], count=1)
    with pytest.raises(study.ExtractionFailed, match="lacks the ports RG_2"):
        study.chains(study.read_netlist(text), SPEC, MODEL)


def test_netlist_without_a_unit_is_refused(extracted):
    unit = next(line for line in extracted["magic"].splitlines()
                if line.startswith("X") and not re.fullmatch(r"X\d+ B\S* B\S* B\S* .*", line))
    text = extracted["magic"].replace(unit + "\n", "")
    with pytest.raises(study.ExtractionFailed, match="holds 99 resistor units, not 100"):
        study.chains(study.read_netlist(text), SPEC, MODEL)


def test_netlist_with_a_unit_out_of_the_chain_is_refused(extracted):
    unit = next(line for line in extracted["magic"].splitlines() if line.startswith("X") and " RG_1" in line)
    text = extracted["magic"].replace(unit, unit.replace(" RG_1", " RG_2"))
    with pytest.raises(study.ExtractionFailed, match="RG"):
        study.chains(study.read_netlist(text), SPEC, MODEL)

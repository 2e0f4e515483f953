import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from keibridge.checks import klayout_lvs
from keibridge.checks.klayout_lvs import LvsError, convert_netlist, judge

REPOSITORY = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"
STDCELL_GDS = Path("libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
STDCELL_SPICE = Path("libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
IO_GDS = Path("libs.ref/sg13g2_io/gds/sg13g2_io.gds")
IO_SPICE = Path("libs.ref/sg13g2_io/spice/sg13g2_io.spi")
INVERTER = "sg13g2_inv_1"
LEVEL_SHIFTER = "sg13g2_LevelUp"
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
SUBSTRATE = (40, 0)
TEXT = (63, 0)


# KIT INPUTS

def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; these tests read the kit's own cells")
    path = Path(root) / KIT
    if not path.is_dir():
        pytest.fail(f"no {KIT} kit under $PDK_ROOT ({root})")
    return path


def kit_cell(source, cell):
    layout = db.Layout()
    layout.read(str(kit_root() / source))
    copy = db.Layout()
    copy.dbu = layout.dbu
    copy.create_cell(cell).copy_tree(layout.cell(cell))
    return copy


def kit_subckt(source, cell):
    text = (kit_root() / source).read_text()
    found = re.search(rf"^\.subckt {cell} .*?^\.ends\b.*?$", text, re.M | re.S | re.I)
    if found is None:
        pytest.fail(f"{source} holds no .subckt {cell}")
    return found.group(0) + "\n"


def write_case(folder, name, layout, netlist, cell):
    """Write a layout and netlist under the name of the case, with the top cell and .subckt renamed to it."""
    layout.cell(cell).name = name
    layout.write(str(folder / "gds" / f"{name}.gds"))
    renamed = re.sub(rf"(\.subckt\s+){cell}\b", rf"\g<1>{name}", netlist, flags=re.I)
    renamed = re.sub(rf"(\.ends\s+){cell}\b", rf"\g<1>{name}", renamed, flags=re.I)
    (folder / "spice" / f"{name}.spice").write_text(renamed)


def strip_tap_marker(layout, cell):
    # The kit's CDL gives ptap1 a perimeter that its own deck does not extract, so the
    # level shifter loses its ptap1 marker and its substrate is the plain ptap tie (vss).
    top = layout.cell(cell)
    top.shapes(layout.layer(*SUBSTRATE)).clear()
    texts = top.shapes(layout.layer(*TEXT))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text_string.lower() == "sub!":
            texts.erase(shape)
    return layout


def remove_label(layout, cell, label):
    shapes = layout.cell(cell).shapes(layout.layer(*METAL1_TEXT))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text_string == label:
            shapes.erase(shape)
    return layout


def run_check(layout_dir, netlist_dir, out, *options):
    command = [sys.executable, "-m", "keibridge.checks.klayout_lvs", "--kit", "sg13g2", "--out", str(out),
               *options, str(layout_dir), str(netlist_dir)]
    return subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=900)


def verdicts(stdout):
    lines = stdout.strip().splitlines()
    return {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines[:-1]}, lines[-1]


# ONE RUN OVER EVERY CASE

@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvs_cases")
    (folder / "gds").mkdir()
    (folder / "spice").mkdir()
    inverter = kit_subckt(STDCELL_SPICE, INVERTER)
    shifter = kit_subckt(IO_SPICE, LEVEL_SHIFTER)

    write_case(folder, "inv_match", kit_cell(STDCELL_GDS, INVERTER), inverter, INVERTER)
    write_case(folder, "inv_width", kit_cell(STDCELL_GDS, INVERTER),
               inverter.replace("w=740.00n", "w=800.00n"), INVERTER)
    write_case(folder, "inv_removed", kit_cell(STDCELL_GDS, INVERTER),
               "".join(line for line in inverter.splitlines(True) if not line.startswith("XP0")), INVERTER)
    write_case(folder, "inv_swapped", kit_cell(STDCELL_GDS, INVERTER),
               inverter.replace("XN0 Y A VSS VSS", "XN0 A Y VSS VSS"), INVERTER)
    write_case(folder, "inv_unlabelled", remove_label(kit_cell(STDCELL_GDS, INVERTER), INVERTER, "A"),
               inverter, INVERTER)
    write_case(folder, "hv_match", strip_tap_marker(kit_cell(IO_GDS, LEVEL_SHIFTER), LEVEL_SHIFTER),
               shifter, LEVEL_SHIFTER)
    write_case(folder, "hv_length", strip_tap_marker(kit_cell(IO_GDS, LEVEL_SHIFTER), LEVEL_SHIFTER),
               shifter.replace("Xp_lvld_n_inv iovdd lvld_n o iovdd sg13_hv_pmos l=0.45um",
                               "Xp_lvld_n_inv iovdd lvld_n o iovdd sg13_hv_pmos l=0.5um"), LEVEL_SHIFTER)

    # The deck purges a circuit with no device, so nothing is compared
    empty = db.Layout()
    top = empty.create_cell("no_device")
    top.shapes(empty.layer(*METAL1)).insert(db.Box(0, 0, 1000, 1000))
    top.shapes(empty.layer(*METAL1_TEXT)).insert(db.Text("A", 500, 500))
    empty.write(str(folder / "gds" / "no_device.gds"))
    (folder / "spice" / "no_device.spice").write_text(".subckt no_device A\n.ends\n")

    (folder / "gds" / "garbled.gds").write_bytes(b"\x00\x06\x00\x02not a layout" * 8)
    (folder / "spice" / "garbled.spice").write_text(inverter.replace(INVERTER, "garbled"))
    kit_cell(STDCELL_GDS, INVERTER).write(str(folder / "gds" / "no_netlist.gds"))
    (folder / "spice" / "no_layout.spice").write_text(inverter.replace(INVERTER, "no_layout"))

    out = folder / "out"
    result = run_check(folder / "gds", folder / "spice", out, "--jobs", "2")
    lines, last = verdicts(result.stdout)
    return result, lines, last, out


def test_matching_pair_matches(cases):
    _, lines, _, out = cases
    assert lines["inv_match"] == "MATCH"
    assert "deep  mode is enabled." in (out / "inv_match" / "inv_match.log").read_text()


def test_hv_devices_match(cases):
    _, lines, _, out = cases
    assert lines["hv_match"] == "MATCH"
    extracted = (out / "hv_match" / "hv_match_extracted.cir").read_text()
    assert extracted.count("sg13_hv_nmos") == 3 and extracted.count("sg13_hv_pmos") == 3


def test_changed_width_mismatches(cases):
    _, lines, _, _ = cases
    assert lines["inv_width"].startswith("MISMATCH")
    assert "W 0.74 in the layout, 0.8 in the schematic" in lines["inv_width"]


def test_changed_hv_length_mismatches(cases):
    _, lines, _, _ = cases
    assert lines["hv_length"].startswith("MISMATCH")
    assert "L 0.45 in the layout, 0.5 in the schematic" in lines["hv_length"]


def test_removed_device_mismatches(cases):
    _, lines, _, _ = cases
    assert lines["inv_removed"].startswith("MISMATCH")
    assert "layout device $2 (sg13_lv_pmos L=0.13 W=1.12 rfmode=0) unmatched" in lines["inv_removed"]


def test_swapped_nets_mismatch(cases):
    _, lines, _, _ = cases
    assert lines["inv_swapped"].startswith("MISMATCH")


def test_unlabelled_port_mismatches(cases):
    _, lines, _, _ = cases
    assert lines["inv_unlabelled"] == "MISMATCH (port A not labelled in the layout)"


def test_cell_without_device_fails(cases):
    _, lines, _, _ = cases
    assert lines["no_device"] == "MISMATCH (no circuit compared)"


def test_garbled_and_missing_inputs_fail(cases):
    _, lines, _, _ = cases
    assert lines["garbled"].startswith("ERROR (unreadable layout garbled.gds")
    assert lines["no_netlist"] == "ERROR (no netlist)"
    assert lines["no_layout"] == "ERROR (no layout)"


def test_run_fails_when_any_cell_fails(cases):
    result, lines, last, _ = cases
    assert last == "KLAYOUT LVS FAIL"
    assert result.returncode == 1
    assert len(lines) == 11


def test_passing_run(tmp_path):
    for folder in ("gds", "spice"):
        (tmp_path / folder).mkdir()
    write_case(tmp_path, "inv_match", kit_cell(STDCELL_GDS, INVERTER), kit_subckt(STDCELL_SPICE, INVERTER),
               INVERTER)
    result = run_check(tmp_path / "gds", tmp_path / "spice", tmp_path / "out")
    assert result.stdout.splitlines() == ["inv_match: MATCH", "KLAYOUT LVS PASS"]
    assert result.returncode == 0


def test_time_out_fails(tmp_path):
    for folder in ("gds", "spice"):
        (tmp_path / folder).mkdir()
    write_case(tmp_path, "inv_match", kit_cell(STDCELL_GDS, INVERTER), kit_subckt(STDCELL_SPICE, INVERTER),
               INVERTER)
    result = run_check(tmp_path / "gds", tmp_path / "spice", tmp_path / "out", "--timeout", "1")
    assert result.stdout.splitlines() == ["inv_match: ERROR (time-out after 1 s)", "KLAYOUT LVS FAIL"]
    assert result.returncode == 1


# RESULT READING

def fake_run(cases, tmp_path, source, log_text):
    _, _, _, out = cases
    shutil.copy(out / source / f"{source}.lvsdb", tmp_path / "cell.lvsdb")
    (tmp_path / "cell.log").write_text(log_text)
    return tmp_path


def test_log_match_against_mismatched_lvsdb_fails(cases, tmp_path):
    run_dir = fake_run(cases, tmp_path, "inv_width", f"{klayout_lvs.MATCH_LINE}\n")
    with pytest.raises(LvsError, match="log reports a match but the lvsdb shows"):
        judge(run_dir, "cell")


def test_log_mismatch_against_matched_lvsdb_mismatches(cases, tmp_path):
    run_dir = fake_run(cases, tmp_path, "inv_match", f"{klayout_lvs.MISMATCH_LINE}\n")
    assert judge(run_dir, "cell")[0] == "MISMATCH"


@pytest.mark.parametrize("log_text", ["", "LVS Total Run time 1 seconds\n",
                                      f"{klayout_lvs.MATCH_LINE}\n{klayout_lvs.MISMATCH_LINE}\n"])
def test_log_without_single_verdict_fails(cases, tmp_path, log_text):
    run_dir = fake_run(cases, tmp_path, "inv_match", log_text)
    with pytest.raises(LvsError, match="no single verdict"):
        judge(run_dir, "cell")


def test_match_without_device_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("cell")
    metal = layout.layer(*METAL1)
    top.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    lvs = db.LayoutVsSchematic(db.RecursiveShapeIterator(layout, top, []))
    lvs.connect(lvs.make_layer(metal, "metal"))
    lvs.extract_netlist()
    reference = db.Netlist()
    circuit = db.Circuit()
    circuit.name = "cell"
    reference.add(circuit)
    lvs.reference = reference
    assert lvs.compare(db.NetlistComparer())
    lvs.write(str(tmp_path / "cell.lvsdb"))
    (tmp_path / "cell.log").write_text(f"{klayout_lvs.MATCH_LINE}\n")
    with pytest.raises(LvsError, match="no device in the layout"):
        judge(tmp_path, "cell")


def test_garbled_lvsdb_fails(cases, tmp_path):
    run_dir = fake_run(cases, tmp_path, "inv_match", f"{klayout_lvs.MATCH_LINE}\n")
    (run_dir / "cell.lvsdb").write_text("#%lvsdb-klayout\nJ(\n garbage((\n")
    with pytest.raises(LvsError, match="unreadable lvsdb"):
        judge(run_dir, "cell")


def test_missing_results_fail(cases, tmp_path):
    with pytest.raises(LvsError, match="no log"):
        judge(tmp_path, "cell")
    run_dir = fake_run(cases, tmp_path, "inv_match", f"{klayout_lvs.MATCH_LINE}\n")
    (run_dir / "cell.lvsdb").unlink()
    with pytest.raises(LvsError, match="no lvsdb"):
        judge(run_dir, "cell")


def test_layout_without_the_cell_fails(tmp_path):
    path = tmp_path / "other_name.gds"
    kit_cell(STDCELL_GDS, INVERTER).write(str(path))
    with pytest.raises(LvsError, match=f"layout has no cell other_name \\(top cells: {INVERTER}\\)"):
        klayout_lvs.check_layout(path, "other_name")


# NETLIST CONVERSION

LETTERS = {"sg13_hv_nmos": "M", "sg13_hv_pmos": "M", "ptap1": "R"}


def test_kit_calls_become_elements():
    netlist = (".subckt cell D G S B\n"
               "XM1 D G S B sg13_hv_nmos W=2u\n+ L=0.5u\n"
               "XR0 B sub! / ptap1 w=1u l=1u\n"
               "XI1 D B inner\n"
               ".ends\n"
               ".subckt inner A B\n.ends\n")
    lines = convert_netlist(netlist, "cell", LETTERS).splitlines()
    assert lines[1] == "MXM1 D G S B sg13_hv_nmos W=2u L=0.5u"
    assert lines[2] == "RXR0 B sub! ptap1 w=1u l=1u"
    assert lines[3] == "XI1 D B inner"


@pytest.mark.parametrize("netlist, message", [
    ("XM1 D G S B sg13_hv_nmos W=2u L=0.5u\n", "no .subckt cell"),
    (".subckt other A\n.ends\n", "no .subckt cell"),
    (".subckt cell D G S\nXM1 D G S sg13_hv_nmos W=2u L=0.5u\n.ends\n", "needs 4 nets, found 3"),
    (".subckt cell D G S B\nXM1 D G S B nfet_g5v0d10v5 W=2 L=0.5\n.ends\n", "unknown model nfet_g5v0d10v5"),
    (".subckt cell D G S B\nXM1 D G W=2u S B sg13_hv_nmos\n.ends\n", "no model before the parameters"),
    (".subckt cell D G S B\nXM1 D G S B sg13_hv_nmos W=2u L=0.5u\n", "has no .ends"),
    (".subckt cell A\n.include models.spice\n.ends\n", "not supported"),
    (".subckt cell A\x00\x01\n.ends\n", "not text"),
])
def test_garbled_netlist_fails(netlist, message):
    with pytest.raises(LvsError, match=message):
        convert_netlist(netlist, "cell", LETTERS)


# USAGE

@pytest.mark.parametrize("options", [["--kit", "nokit"], ["--kit", "sg13g2", "--jobs", "3"],
                                     ["--kit", "sg13g2", "--timeout", "0"]])
def test_bad_options_fail(tmp_path, options):
    command = [sys.executable, "-m", "keibridge.checks.klayout_lvs", *options, str(tmp_path), str(tmp_path)]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "KLAYOUT LVS FAIL"


def test_empty_folders_fail(tmp_path):
    result = run_check(tmp_path, tmp_path, tmp_path / "out")
    assert result.returncode == 2
    assert result.stdout.splitlines()[-1] == "KLAYOUT LVS FAIL"


def test_missing_kit_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    command = [sys.executable, "-m", "keibridge.checks.klayout_lvs", "--kit", "sg13g2", str(tmp_path), str(tmp_path)]
    result = subprocess.run(command, cwd=REPOSITORY, capture_output=True, text=True, timeout=60, env=environment)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stdout

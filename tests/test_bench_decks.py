import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import pytest

from keibridge.build import SWEEPS
from keibridge.primitives.diffpair import DiffPair
from keibridge.primitives.mirror import CascodeMirror
from test_sg13g2_benches import STAND_INS

BENCHES = Path(__file__).resolve().parents[1] / "benches"

loader = importlib.util.spec_from_file_location("write_benches", BENCHES / "write_benches.py")
write_benches = importlib.util.module_from_spec(loader)
loader.loader.exec_module(write_benches)

loader = importlib.util.spec_from_file_location("frontend", BENCHES / "frontend.py")
frontend = importlib.util.module_from_spec(loader)
loader.loader.exec_module(frontend)


def test_committed_decks_are_the_generator_output():
    decks = write_benches.kit_decks()
    assert {"pair_offset.sp", "mirror_ratio.sp", "resarray_ratio.sp"} <= set(decks)
    for name, text in decks.items():
        assert (BENCHES / name).read_text() == text, f"benches/{name} differs; run python3 benches/write_benches.py"


HAND_WRITTEN = {"opamp_dc.sp", "opamp_ac.sp", "opamp_range.sp", "opamp_noise.sp",
                "bias_dc.sp", "bias_startup.sp", "trimref_dc.sp", "trimref_startup.sp", "trimdac_dc.sp"}
FRONT_END = set(frontend.DECKS)  # typed out by benches/frontend.py, checked in tests/test_frontend.py


def test_every_committed_deck_is_written_from_the_sweep_or_by_hand():
    committed = {str(path.relative_to(BENCHES)) for path in BENCHES.rglob("*.sp") if "studies" not in path.parts}
    generated = set(write_benches.kit_decks())
    assert HAND_WRITTEN | FRONT_END <= committed
    assert not (HAND_WRITTEN | FRONT_END) & generated
    assert sorted(committed - HAND_WRITTEN - FRONT_END) == sorted(generated)


@pytest.mark.parametrize("kit, specs", [("sky130", SWEEPS["sky130"]), ("sg13g2", STAND_INS)])
def test_every_swept_pair_and_mirror_prints_its_figures(kit, specs):
    decks = write_benches.decks(specs, kit)
    pairs = [spec for spec in specs if isinstance(spec, DiffPair)]
    mirrors = [spec for spec in specs if isinstance(spec, CascodeMirror)]
    assert pairs and mirrors
    for specs, deck, per_cell, shared in ((pairs, decks["pair_offset.sp"], "offset_{}_mv", "offset_mv"),
                                          (mirrors, decks["mirror_ratio.sp"], "ratio_error_{}_pct", "ratio_error_pct")):
        assert deck.splitlines()[0] and not deck.startswith(("*", "."))
        assert deck.count(f"\nprint {shared}\n") == len(specs)
        for spec in specs:
            name = spec.name.split("_", 1)[1]
            assert re.search(rf"(?m)^X{name.upper()} .* {spec.name}$", deck), spec.name
            assert f"\nprint {per_cell.format(name)}\n" in deck
            assert f"\nlet {shared} = {per_cell.format(name)}\n" in deck
            assert f"echo Error: {spec.name} has no valid operating point" in deck


def test_mirror_reference_follows_the_reference_fingers():
    deck = write_benches.decks()["mirror_ratio.sp"]
    assert ".param reference_nfet_a=10u ratio_nfet_a=2\n" in deck
    assert ".param reference_pfet_b=20u ratio_pfet_b=1\n" in deck
    assert ".param reference_nfet_c=10u ratio_nfet_c=4\n" in deck


@pytest.mark.parametrize("kit, specs", [("sky130", SWEEPS["sky130"]), ("sg13g2", STAND_INS)])
def test_every_servo_is_bounded(kit, specs):
    decks = write_benches.decks(specs, kit)
    for name in ("pair_offset.sp", "mirror_ratio.sp"):
        servos = [line for line in decks[name].splitlines() if line.startswith("BSERVO_")]
        assert servos
        for line in servos:
            assert re.search(r"V = (cm_[np]|swing)\*\(1 [-+] tanh\(", line), line
    assert not re.search(r"(?m)^B", decks["resarray_ratio.sp"]), "the resistor array bench needs no servo"


def test_unknown_device_is_refused():
    spec = replace(next(spec for spec in SWEEPS["sky130"] if isinstance(spec, DiffPair)), device="npn_05v5")
    with pytest.raises(ValueError, match="npn_05v5"):
        write_benches.decks([spec])


@pytest.mark.parametrize("kit, device", [("sg13g2", "nfet_g5v0d10v5"), ("sky130", "sg13_hv_pmos"),
                                         ("sky130", "nfet_01v8")])
def test_device_of_another_kit_is_refused(kit, device):
    spec = replace(next(spec for spec in STAND_INS if isinstance(spec, CascodeMirror)), device=device)
    with pytest.raises(ValueError, match=device):
        write_benches.decks([spec], kit)


# SHEET RESISTANCE FROM THE KIT

RES_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
TYPICAL = ".LIB res_typ\n  .param rsh_rhigh = 1360\n  .param rsh_rppd  = {}\n.ENDL res_typ\n"
WORST = ".LIB res_wcs\n  .param rsh_rppd  = 286.0\n.ENDL res_wcs\n"


def kit_with(tmp_path, monkeypatch, text):
    path = tmp_path / RES_LIBRARY
    path.parent.mkdir(parents=True)
    path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return write_benches.KITS["sg13g2"]


def test_sheet_is_read_from_the_typical_section(tmp_path, monkeypatch):
    kit = kit_with(tmp_path, monkeypatch, WORST + TYPICAL.format("251.5"))
    assert write_benches.sheet_ohms(kit) == 251.5
    array = next(spec for spec in STAND_INS if spec.name == "resarray_divider")
    assert "\n.param sheet=251.5\n" in write_benches.decks([array], "sg13g2")["resarray_ratio.sp"]


@pytest.mark.parametrize("text", [
    WORST,
    TYPICAL.format("26O.0"),
    TYPICAL.format("2.6.0"),
    TYPICAL.format(""),
    TYPICAL.format("260.0").replace(".ENDL", "  .param rsh_rppd = 250\n.ENDL"),
    TYPICAL.format("260.0").replace(".ENDL res_typ", ""),
])
def test_unreadable_sheet_is_refused(tmp_path, monkeypatch, text):
    kit = kit_with(tmp_path, monkeypatch, text)
    with pytest.raises(ValueError, match="rsh_rppd"):
        write_benches.sheet_ohms(kit)


def test_missing_kit_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FileNotFoundError, match="cornerRES.lib"):
        write_benches.sheet_ohms(write_benches.KITS["sg13g2"])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(FileNotFoundError, match="PDK_ROOT"):
        write_benches.sheet_ohms(write_benches.KITS["sg13g2"])


def test_two_cells_with_one_bench_name_are_refused():
    pair = next(spec for spec in SWEEPS["sky130"] if isinstance(spec, DiffPair))
    with pytest.raises(ValueError, match="nfet_a"):
        write_benches.decks([pair, replace(pair, name="pair_nfet_a")])

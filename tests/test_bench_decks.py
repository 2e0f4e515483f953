import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import pytest

from keibridge.build import SWEEPS
from keibridge.primitives.diffpair import DiffPair
from keibridge.primitives.mirror import CascodeMirror

BENCHES = Path(__file__).resolve().parents[1] / "benches"

loader = importlib.util.spec_from_file_location("write_benches", BENCHES / "write_benches.py")
write_benches = importlib.util.module_from_spec(loader)
loader.loader.exec_module(write_benches)


def test_committed_decks_are_the_generator_output():
    for name, text in write_benches.decks().items():
        assert (BENCHES / name).read_text() == text, f"benches/{name} differs; run python3 benches/write_benches.py"


def test_every_committed_deck_is_written_from_the_sweep():
    assert sorted(path.name for path in BENCHES.glob("*.sp")) == sorted(write_benches.decks())


def test_every_swept_pair_and_mirror_prints_its_figures():
    decks = write_benches.decks()
    pairs = [spec for spec in SWEEPS["sky130"] if isinstance(spec, DiffPair)]
    mirrors = [spec for spec in SWEEPS["sky130"] if isinstance(spec, CascodeMirror)]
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


def test_every_servo_is_bounded():
    decks = write_benches.decks()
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


def test_two_cells_with_one_bench_name_are_refused():
    pair = next(spec for spec in SWEEPS["sky130"] if isinstance(spec, DiffPair))
    with pytest.raises(ValueError, match="nfet_a"):
        write_benches.decks([pair, replace(pair, name="pair_nfet_a")])

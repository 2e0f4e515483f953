import importlib.util
from pathlib import Path

import pytest

from keibridge.spice import SimulationError

SCRIPT = Path(__file__).resolve().parents[1] / "benches/opamp_operating_point.py"
loader = importlib.util.spec_from_file_location("opamp_operating_point", SCRIPT)
operating = importlib.util.module_from_spec(loader)
loader.loader.exec_module(operating)


@pytest.fixture(scope="module")
def values_tt():
    return operating.operating_point("tt")


def test_table_has_a_row_for_every_device(values_tt):
    rows = operating.table(values_tt).splitlines()[2:]
    assert [row.split("|")[1].strip() for row in rows] == [device[0] for device in operating.opamp.DEVICES]


def test_tail_and_bias_currents_meet_the_mirror_ratios(values_tt):
    """The bias model puts 78.11 mV across R1's two kit units, 1.032 uA at tt and 27 C (bias_dc's
    output_ua of the cell), and the tail is 16 fingers against MB1's 2."""
    tail = abs(values_tt[("MT1", "id")]) * 16
    bias = abs(values_tt[("MB1", "id")]) * 2
    assert bias == pytest.approx(1.032e-6, rel=0.01)
    assert tail == pytest.approx(8 * bias, rel=0.1)


def test_temperature_moves_the_bias_as_the_model_law(values_tt):
    """--temp moves the bench to another temperature: the model's current rises as (T/300.15 K)^0.963."""
    hot = operating.operating_point("tt", temperature=125)
    ratio = abs(hot[("MB1", "id")]) / abs(values_tt[("MB1", "id")])
    assert ratio == pytest.approx((398.15 / 300.15) ** 0.963, rel=0.01)


def test_a_device_without_a_printed_value_fails(monkeypatch):
    original = operating.deck
    monkeypatch.setattr(operating, "deck", lambda corner, common=None: original(corner, common).replace(
        "print @m.xdut.xmt1_0.msky130_fd_pr__nfet_g5v0d10v5[vds]\n", ""))
    with pytest.raises(SystemExit, match="mt1|MT1"):
        operating.operating_point("tt")


def test_an_unknown_corner_fails():
    with pytest.raises(SimulationError, match="'nokit'.*tt, ss_hot, ff_cold, sf_cold, fs_hot"):
        operating.operating_point("nokit")


def test_input_capacitance_lies_between_the_hand_bounds():
    """INN alone moves, so the tail follows it by at most half: the gate-to-source capacitance of the
    input device counts at least half and at most whole, beside its gate-to-body and gate-to-drain."""
    found = operating.input_capacitance("tt")
    low = found["cgb_pf"] + found["cgs_pf"] / 2
    high = found["cgb_pf"] + found["cgs_pf"] + found["cgd_pf"]
    assert 0.95 * low <= found["input_pf"] <= 1.05 * high, found


def test_input_capacitance_without_its_probe_fails(monkeypatch):
    original = operating.capacitance_deck
    monkeypatch.setattr(operating, "capacitance_deck", lambda corner, frequency: original(corner, frequency).replace(
        '"print input_pf"', "").replace("print input_pf\n", ""))
    with pytest.raises(ValueError, match="not printed: input_pf"):
        operating.input_capacitance("tt")

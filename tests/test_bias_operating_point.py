import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches/bias_operating_point.py"
loader = importlib.util.spec_from_file_location("bias_operating_point", SCRIPT)
operating = importlib.util.module_from_spec(loader)
loader.loader.exec_module(operating)

MASTER_CURRENT = 1.03e-6  # output_ua of bias_dc.sp at tt, 27 C, 3.3 V
TT = "tt, 27 C, 3.3 V"


@pytest.fixture(scope="module")
def values_tt():
    return operating.operating_point("tt", 27, 3.3)


def sound_log():
    return "\n".join(f"{operating.probe(name, device)}[{quantity}] = 1.0e-06"
                     for name, device, *_ in operating.bias.DEVICES for quantity in operating.QUANTITIES) + "\nsupply_ua = 7.4\n"


# OPERATING POINT

def test_table_has_a_row_for_every_device(values_tt):
    rows = [row for row in operating.table(values_tt).splitlines()[2:] if row.startswith("|")]
    assert [row.split("|")[1].strip() for row in rows] == [device[0] for device in operating.bias.DEVICES]


def test_diode_current_is_the_master_current(values_tt):
    """IA1 copies MP1 1:1, so the bias_dc output current is MN1's current as well."""
    fingers = {name: count for name, *_, count in operating.bias.DEVICES}
    assert abs(values_tt[("MN1", "id")]) * fingers["MN1"] == pytest.approx(MASTER_CURRENT, rel=0.03)


def test_supply_current_is_the_master_current_times_the_branches(values_tt):
    """The cell carries its two core branches and five output copies of the master current, and the
    start-up's pull-up current; 7 times MN1's current is a bound from below within the start-up's share."""
    master = abs(values_tt[("MN1", "id")]) * 2
    assert 7 * master * 1e6 < values_tt["supply_ua"] < 7 * master * 1e6 + 0.5


def test_core_and_cascode_devices_are_saturated(values_tt):
    least, name = operating.least_margin(values_tt)
    assert least > 0, f"{name} has Vds - Vdsat = {least:.3f} V"


# REFUSALS

def test_an_unknown_corner_is_refused():
    with pytest.raises(SystemExit, match="'nokit'.*tt, ss_hot, ff_cold, sf_cold, fs_hot"):
        operating.operating_point("nokit", 27, 3.3)


def test_a_sound_log_parses():
    values = operating.parse(sound_log(), TT)
    assert len(values) == len(operating.bias.DEVICES) * len(operating.QUANTITIES) + 1
    assert values["supply_ua"] == 7.4


@pytest.mark.parametrize("garble, named", [
    (lambda log: log.replace("xmn2_0.msky130_fd_pr__nfet_g5v0d10v5[gm] = 1.0e-06",
                             "xmn2_0.msky130_fd_pr__nfet_g5v0d10v5[gm] = nan"), "MN2 gm"),
    (lambda log: log.replace("@m.xdut.xmsu_0.msky130_fd_pr__pfet_g5v0d10v5[vds] = 1.0e-06\n", ""), "MSU vds"),
    (lambda log: log + "\nError: no such vector", "rror"),
    (lambda log: log.replace("supply_ua = 7.4", ""), "supply_ua"),
    (lambda log: log.replace("supply_ua = 7.4", "supply_ua = inf"), "supply_ua"),
])
def test_a_garbled_log_is_refused(garble, named):
    log = garble(sound_log())
    assert log != sound_log()
    with pytest.raises(SystemExit, match=f"{TT}.*{named}"):
        operating.parse(log, TT)


def test_a_failed_run_is_refused(monkeypatch):
    original = operating.bias.netlist()
    broken = original.replace(f"XMN1_0 n1 ng VSS VSS {operating.bias.NFET}", "XMN1_0 n1 ng VSS VSS undefined_nfet")
    assert broken != original
    monkeypatch.setattr(operating.bias, "netlist", lambda: broken)
    with pytest.raises(SystemExit, match=f"{TT}: ngspice exited with 1: .*undefined_nfet"):
        operating.operating_point("tt", 27, 3.3)

from pathlib import Path

import pytest

from keibridge.spice import SimulationError, figures, frontend_corner, kit_section, run_deck


def included(lines):
    return [Path(line.split()[1]) for line in lines if line.startswith(".include")]


@pytest.mark.parametrize("process, res, cap", [("ss", "high", "high"), ("ff", "low", "low"), ("tt", None, None)])
def test_section_takes_the_corners_passives_as_signoff_does(process, res, cap):
    files = included(kit_section(process, res, cap))
    names = [path.name for path in files]
    assert all(path.is_file() for path in files)
    assert f"parameters_fet_{process}.spice" in names
    assert f"parameters_res_{res or 'nom'}.spice" in names
    assert f"parameters_cap_{cap or 'nom'}.spice" in names
    assert f"res_{res or 'typical'}__cap_{cap or 'typical'}.spice" in names


def test_unknown_section_fails():
    with pytest.raises(ValueError):
        kit_section("nokit")


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nonexistent")
    with pytest.raises(SimulationError, match="no sky130A kit"):
        kit_section("tt")


def test_figures_refuse_an_error_line_and_a_missing_name():
    with pytest.raises(SimulationError, match="ngspice reported"):
        figures("Error: no such node\nx = 1\n", ["x"])
    with pytest.raises(SimulationError, match="not printed: y"):
        figures("x = 1\n", ["x", "y"])


def test_res_xhigh_po_has_no_temperature_coefficient_in_ngspice(tmp_path):
    """doc/bias.md rests on this: the kit's resistor body is a behavioural resistor, so its model tc1
    does not act in ngspice, and a master current of 1/(mobility R^2) follows mobility alone."""
    from test_benches import run_ngspice
    values = {}
    for temperature in (-40, 27, 125):
        deck = "\n".join(["res_xhigh_po unit over temperature", *kit_section("tt"), f".temp {temperature}",
                          "V1 a 0 1", "XR a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=20.005", ".control", "op",
                          "let resistance = 1/abs(i(V1))", "print resistance", ".endc", ".end"]) + "\n"
        code, log = run_ngspice(tmp_path / str(temperature), deck)
        assert code == 0, log[-1000:]
        values[temperature] = figures(log, ["resistance"])["resistance"]
    assert values[27] == pytest.approx(63.09e3, rel=0.01)
    assert max(values.values()) / min(values.values()) - 1 < 1e-3, values


def test_frontend_corner_is_read_from_the_locked_limits():
    assert frontend_corner("ss_hot") == {"name": "ss_hot", "process": "ss", "res": "high", "cap": "high",
                                         "vdd": 2.97, "temp": 125}


def test_unknown_frontend_corner_is_refused():
    with pytest.raises(SimulationError, match="'nokit'.*tt, ss_hot, ff_cold, sf_cold, fs_hot"):
        frontend_corner("nokit")


def test_a_deck_runs_in_a_folder_of_its_own_with_signoffs_settings():
    done = run_deck("settings\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho threads $num_threads\n.endc\n.end\n")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "threads 1" in done.stdout.splitlines()
    assert "Compatibility modes selected: hs a" in done.stdout


def test_a_missing_ngspice_is_refused(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        run_deck("t\n.end\n")

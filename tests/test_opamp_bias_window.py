import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from keibridge.spice import kit_section
from test_benches import BENCHES, CORNERS, REPO, run_ngspice
from test_opamp import OPAMP, printed

CONFIGURATION = tomllib.loads((REPO / "signoff/frontend_sky130.toml").read_text())
ROWS = {row["name"]: row for row in CONFIGURATION["spec"]}
PASSIVES = {corner["name"]: (corner.get("res"), corner.get("cap"))
            for corner in tomllib.loads((REPO / "signoff/frontend_sky130.limits.toml").read_text())["corner"]}

# The op-amp's rows bind at these crossings of temperature and supply (their rows' `at` points), so the
# window is held there: gain and margin at 125 C and 2.97 V, current at 125 C and 3.63 V, gain at -40 C
# and 2.97 V.
BINDING = [(125, 2.97, ("opamp_dc.sp", "opamp_ac.sp")), (125, 3.63, ("opamp_dc.sp",)), (-40, 2.97, ("opamp_dc.sp",))]


def window_points():
    """Both ends of the bias window at each corner and binding crossing."""
    row = ROWS["bias_ratio"]
    return [(corner, temperature, supply, scale, bench) for corner in CORNERS
            for temperature, supply, benches in BINDING for scale in (row["min"], row["max"]) for bench in benches]


def deck(bench, corner, temperature, supply, scale):
    setting = CORNERS[corner]
    title, *body = (BENCHES / bench).read_text().splitlines()
    body = [line for line in body if line.strip().lower() != ".end"]
    return "\n".join([title, *kit_section(setting["process"], *PASSIVES[corner]), f".temp {temperature}",
                      OPAMP, *body, f".param vdd={supply}", f".param bias_scale={scale}", ".end"]) + "\n"


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("window")

    def run(job):
        index, (corner, temperature, supply, scale, bench) = job
        code, log = run_ngspice(folder / f"{index}_{bench}", deck(bench, corner, temperature, supply, scale))
        assert code == 0, f"{bench} at {corner}, {temperature} C, {supply} V, scale {scale}: exit {code}"
        return (corner, temperature, supply, scale), bench, printed(log, bench)

    with ThreadPoolExecutor(2) as pool:
        return list(pool.map(run, enumerate(window_points())))


def test_window_surrounds_the_model_and_every_binding_point_is_a_row():
    row = ROWS["bias_ratio"]
    assert row["min"] < 1 < row["max"]
    for name, (temperature, supply, _) in zip(("opamp_dc_gain_hot", "opamp_idd_hot", "opamp_dc_gain_cold"), BINDING):
        assert ROWS[name]["at"] == {"temp": [temperature], "vdd": [supply]}, name
    assert ROWS["opamp_pm_hot"]["at"] == {"temp": [125], "vdd": [2.97]}


def test_opamp_rows_hold_at_both_ends_of_the_bias_window(results):
    """The bias row accepts a current between these ends, so the op-amp's own rows must hold at both."""
    missed = []
    for point, bench, found in results:
        if bench == "opamp_ac.sp":
            missed += [f"{point}: gbw {value:.3f} MHz" for value in found["gbw_mhz"] if value < ROWS["opamp_gbw"]["min"]]
            missed += [f"{point}: pm {value:.1f} deg" for value in found["pm_deg"] if value < ROWS["opamp_pm"]["min"]]
        elif point[2] == 3.63:
            missed += [f"{point}: idd {value:.1f} uA" for value in found["idd_ua"] if value > ROWS["opamp_idd"]["max"]]
        else:
            missed += [f"{point}: gain {value:.1f} dB" for value in found["dc_gain_db"]
                       if value < ROWS["opamp_dc_gain"]["min"]]
    assert not missed, "\n".join(missed)


def test_window_ends_move_the_supply_current_as_a_current_source_would(results):
    """The ends of the window must reach the amplifier: 1.1 of the model draws more than 0.9 of it at
    every point, by about the ratio of the two."""
    currents = {point: found["idd_ua"][0] for point, bench, found in results if bench == "opamp_dc.sp"}
    row = ROWS["bias_ratio"]
    for (corner, temperature, supply, scale), current in currents.items():
        if scale != row["max"]:
            continue
        low = currents[corner, temperature, supply, row["min"]]
        assert 1.1 < current / low < 1.35, (corner, temperature, supply, current, low)

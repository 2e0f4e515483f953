from pathlib import Path

import pytest

from test_benches import figures, run_bench

OPAMP = (Path(__file__).resolve().parents[1] / "cells/sky130/opamp.spice").read_text()


# Sample 1 gave the least CMRR at 1.2 V of the cold corners (79.47 dB at ff_cold and 79.96 dB at
# sf_cold) with MP1 in 14 fingers of 16/16 um (design review OA1 and OA6); the 40-sample row is judged
# at tt only, so these two samples stay as cases of their own.
@pytest.mark.parametrize("corner", ["ff_cold", "sf_cold"])
def test_cmrr_at_low_common_mode_holds_in_the_worst_cold_sample(tmp_path, corner):
    log = run_bench(tmp_path, "opamp_dc.sp", [OPAMP], corner, seed=1)
    cmrr = figures(log, ["cmrr_low_db"])["cmrr_low_db"]
    assert 40 < cmrr < 200, f"cmrr_low_db = {cmrr} is not physical"
    assert cmrr >= 80, f"cmrr_low_db = {cmrr:.2f} dB at {corner}, sample 1"

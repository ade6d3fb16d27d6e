"""The model bench's cold start: the calibration logic run from reset around the committed typical plant."""

import pathlib

from nerquad import cold_start
from nerquad.plant import PlantCase

CASES = pathlib.Path(__file__).parent / "cases"


def test_cold_start_locks_within_the_calibration_bound(tmp_path):
    # The bound is a count of clk_cfg cycles; a limit read as another unit
    # once ended the run after the reset and printed no lock at any corner
    started = cold_start.cold_start(PlantCase.load(CASES / "plant_tt.json"), tmp_path)
    assert started.locked and not started.cal_fail and not started.failures
    assert 5e-6 < started.lock_time_s < 40e-6
    assert 0 <= started.band <= 7


def test_cold_start_cut_short_gives_no_lock(tmp_path):
    started = cold_start.cold_start(PlantCase.load(CASES / "plant_tt.json"), tmp_path, cycles=100)
    assert not started.locked


def test_cold_start_that_runs_off_the_tuning_curve_ends_without_lock(tmp_path):
    # The plant of the R1 fault at ff_cold, which the model bench exported in the
    # CI run of commit c4fb4cf: with about 10 degrees of margin the loop's swing
    # takes vctrl past the measured curve, which the model cannot follow
    started = cold_start.cold_start(PlantCase.load(CASES / "plant_ff_cold_r1_small.json"), tmp_path)
    assert not started.locked
    assert any("left its model" in failure for failure in started.failures)

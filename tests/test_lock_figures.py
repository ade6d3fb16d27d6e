# Lock figure tests

import json
import pathlib

import numpy as np
import pytest

from nerquad import measure
from nerquad.measure import MeasurementError

CASE = json.loads((pathlib.Path(__file__).parent / "cases" / "stalled_divider.json").read_text())


def test_running_loop_gives_its_phase_and_frequency():
    phase, ppm, start = measure.lock_figures(CASE["reference"], CASE["feedback_running"], CASE["clock_running"],
                                             CASE["stop"], CASE["clock_hz"])
    reference = np.array(CASE["reference"])
    taken = reference[reference <= CASE["stop"] - 5e-9][-20:]
    expected = np.max(np.abs(12e-12 + 2e-12 * np.sin(np.arange(200) * 0.7)[[np.argmin(np.abs(reference - t))
                                                                           for t in taken]]))
    print(f"  running loop: {phase * 1e12:.3f} ps (expected {expected * 1e12:.3f}), {ppm:.3f} ppm, "
          f"from {start * 1e9:.1f} ns")
    assert phase == pytest.approx(expected, abs=1e-15)
    assert abs(ppm) < 1e-3
    assert start == pytest.approx(taken[0], abs=1e-18)


def test_stalled_divider_fails():
    print("  divider and clock stop at 1.5 us of 2 us")
    with pytest.raises(MeasurementError, match="stops"):
        measure.lock_figures(CASE["reference"], CASE["feedback"], CASE["clock"], CASE["stop"], CASE["clock_hz"])


@pytest.mark.parametrize("stalled", ["feedback", "clock"])
def test_either_train_stalling_alone_fails(stalled):
    trains = {"feedback": CASE["feedback_running"], "clock": CASE["clock_running"]}
    trains[stalled] = CASE[stalled]
    print(f"  {stalled} alone stops at 1.5 us")
    with pytest.raises(MeasurementError):
        measure.lock_figures(CASE["reference"], trains["feedback"], trains["clock"], CASE["stop"], CASE["clock_hz"])


def test_a_missing_partner_in_the_window_fails():
    feedback = np.array(CASE["feedback_running"])
    feedback = np.delete(feedback, 190)
    with pytest.raises(MeasurementError, match="no feedback edge"):
        measure.lock_figures(CASE["reference"], feedback, CASE["clock_running"], CASE["stop"], CASE["clock_hz"])


def test_sign_and_size_of_the_frequency_error():
    reference = 5e-9 + np.arange(100) * 1e-8
    clock_fast = np.arange(1200) / (1.2e9 * (1 + 50e-6))
    clock_slow = np.arange(1200) / (1.2e9 * (1 - 100e-6))
    for clock, expected in ((clock_fast, 50.0), (clock_slow, -100.0)):
        _, ppm, _ = measure.lock_figures(reference, reference + 3e-12, clock, reference[-1] + 1e-9, 1.2e9)
        print(f"  clock {expected:+.0f} ppm reads {ppm:+.3f} ppm")
        assert ppm == pytest.approx(expected, rel=1e-3, abs=0)


def test_frequency_error_is_taken_over_the_last_cycles_alone():
    print("  clock 400 ppm fast until 700 ns, then 50 ppm fast through the last 20 cycles")
    reference = 5e-9 + np.arange(100) * 1e-8
    change = 700e-9
    early = np.arange(0, change, 1 / (1.2e9 * (1 + 400e-6)))
    late = early[-1] + np.arange(1, 400) / (1.2e9 * (1 + 50e-6))
    clock = np.concatenate([early, late])
    _, ppm, start = measure.lock_figures(reference, reference + 3e-12, clock, reference[-1] + 1e-9, 1.2e9)
    print(f"  reads {ppm:+.3f} ppm from {start * 1e9:.0f} ns")
    assert start > change
    assert ppm == pytest.approx(50.0, abs=0.01)


@pytest.mark.parametrize("reference_runs", [True, False])
def test_feedback_that_ends_before_the_stop_fails(reference_runs):
    period = 1e-8
    reference = 5e-9 + np.arange(60) * period
    clock = np.arange(800) / 1.2e9

    # End the feedback 1.7 periods before the stop with every reference edge before the stop still paired
    if reference_runs:
        feedback = (reference - 0.35 * period)[:-1]
        print("  feedback 3.5 ns ahead of the reference ends 1.7 periods before the stop, the reference runs on")
    else:
        reference = reference[:-2]
        feedback = reference + 12e-12
        print("  feedback and reference both end 1.7 periods before the stop, the clock runs on")
    stop = feedback[-1] + 1.7 * period
    with pytest.raises(MeasurementError, match="feedback stops"):
        measure.lock_figures(reference[reference <= stop], feedback, clock, stop, 1.2e9)


def test_largest_error_is_found_in_either_order():
    reference = 5e-9 + np.arange(40) * 1e-8
    clock = np.arange(500) / 1.2e9
    for small, large, where in ((4e-12, -9e-12, 25), (-4e-12, 9e-12, 35)):
        errors = np.full(40, small)
        errors[where] = large
        phase, _, _ = measure.lock_figures(reference, reference + errors, clock, reference[-1] + 1e-9, 1.2e9)
        print(f"  {small * 1e12:+.0f} ps with {large * 1e12:+.0f} ps at edge {where}: largest {phase * 1e12:.1f} ps")
        assert phase == pytest.approx(9e-12, abs=1e-18)


@pytest.mark.parametrize("damage", ["empty clock", "nan reference", "unsorted feedback", "too few edges"])
def test_garbled_edges_fail(damage):
    reference = list(5e-9 + np.arange(40) * 1e-8)
    feedback = [t + 3e-12 for t in reference]
    clock = list(np.arange(500) / 1.2e9)
    if damage == "empty clock":
        clock = []
    elif damage == "nan reference":
        reference[3] = float("nan")
    elif damage == "unsorted feedback":
        feedback[5], feedback[6] = feedback[6], feedback[5]
    else:
        reference, feedback = reference[:10], feedback[:10]
    print(f"  {damage} is refused")
    with pytest.raises(MeasurementError):
        measure.lock_figures(reference, feedback, clock, 4.1e-7 if damage != "too few edges" else 1.0e-7, 1.2e9)

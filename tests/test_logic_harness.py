# Logic bench measurement tests: band probe, search result, trials and decisions

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "verif"))

from harness import FLAG_LAG, Harness, Sample, band_frequencies, delayed, search_result  # noqa: E402
from cases import (COUNT_CYCLES, WAIT_CYCLES, beyond_reach, check_plant_beyond_reach, check_retry,  # noqa: E402
                   check_search, cycles, retuned)
from nerquad.plant import PlantCase  # noqa: E402

TARGET = 2.4e9
CYCLE = 20e-9


def linear_case(centres, gain=62.4e6, vpark=1.188):
    """Eight straight tuning lines through centres at 0.9 V."""
    vctrl = [0.1 * k for k in range(19)]
    return PlantCase(
        corner="tt", vdd=1.8, window=(0.4, 1.4),
        tunings=[[vctrl, [centre + gain * (v - 0.9) for v in vctrl]] for centre in centres],
        dynamics={"pole_hz": None, "zero_hz": None},
        pump={"vpump": [0.0, 1.8], "up": [500e-6, 500e-6], "dn": [-500e-6, -500e-6]},
        both_on=0.5e-9, filter={"r1": 10e3, "c1": 60e-12, "c2": 0.7e-12, "r3": 6e3, "c3": 0.6e-12},
        vpark=vpark, park_tau=50e-9, sample_delay={"up": 1e-9, "dn": 1e-9}, start_delay=100e-9,
        ref_ok_delay=38e-9, source="straight tuning lines written by the test")


DESCENDING = [2.52e9 - 36e6 * band for band in range(8)]
SLOW_FROM_4 = [2.55e9, 2.51e9, 2.47e9, 2.43e9, 2.37e9, 2.33e9, 2.29e9, 2.25e9]


class Checks:
    """Stands in for the case record and keeps the failed messages."""

    def __init__(self):
        self.failures = []
        self.notes = {}

    def check(self, condition, message, key=None):
        if not condition:
            self.failures.append(message)
        return bool(condition)

    def note(self, key, value):
        self.notes[key] = value


# Band probe

def test_band_frequencies_are_each_band_at_vpark():
    print("straight lines of 62.4 MHz/V: each band at 1.188 V lies 18 MHz above its centre")
    frequencies = band_frequencies(linear_case(DESCENDING))
    expected = [centre + 62.4e6 * (1.188 - 0.9) for centre in DESCENDING]
    assert frequencies == pytest.approx(expected, rel=1e-5, abs=0)


def test_band_frequencies_keep_the_band_order():
    print("the same lines in the opposite order come back reversed")
    frequencies = band_frequencies(linear_case(DESCENDING[::-1]))
    assert frequencies[0] < frequencies[7]
    assert frequencies == pytest.approx(band_frequencies(linear_case(DESCENDING))[::-1], rel=1e-5, abs=0)


def test_band_frequencies_follow_vpark():
    print("vpark 0.3 V lower moves every band down by 18.7 MHz")
    high = band_frequencies(linear_case(DESCENDING))
    low = band_frequencies(linear_case(DESCENDING, vpark=0.888))
    assert [a - b for a, b in zip(high, low)] == pytest.approx([62.4e6 * 0.3] * 8, rel=1e-4, abs=0)


# Search result

def test_search_gives_the_lowest_band_still_fast():
    print("bands 0 to 3 above 2.4 GHz and 4 to 7 below, none near it: band 3 alone")
    frequencies = [2.55e9, 2.51e9, 2.47e9, 2.43e9, 2.37e9, 2.33e9, 2.29e9, 2.25e9]
    best, allowed = search_result(linear_case(DESCENDING), frequencies)
    assert (best, allowed) == (3, {3})


def test_search_with_rising_bands_gives_the_top_code():
    print("bands rising with the code: every code from 4 up is fast, the search ends at 7")
    frequencies = [2.25e9, 2.29e9, 2.33e9, 2.37e9, 2.43e9, 2.47e9, 2.51e9, 2.55e9]
    best, allowed = search_result(linear_case(DESCENDING), frequencies)
    assert (best, allowed) == (7, {7})


def test_search_allows_a_neighbour_near_the_target():
    print("band 4 5 MHz slow and band 3 30 MHz fast: 3 or 4; band 3 3 MHz fast: 2 or 3")
    case = linear_case(DESCENDING)
    slow_near = [2.55e9, 2.51e9, 2.47e9, 2.43e9, 2.395e9, 2.33e9, 2.29e9, 2.25e9]
    assert search_result(case, slow_near) == (3, {3, 4})
    fast_near = [2.55e9, 2.51e9, 2.47e9, 2.403e9, 2.37e9, 2.33e9, 2.29e9, 2.25e9]
    assert search_result(case, fast_near) == (3, {2, 3})


def test_search_with_every_band_slow_ends_at_zero():
    frequencies = [2.3e9 - 10e6 * band for band in range(8)]
    assert search_result(linear_case(DESCENDING), frequencies) == (0, {0})


# Trials and decisions from a trace

def trace_of(steps):
    """Samples two a cycle, clk_cfg high on the first, from (cycles, cal, pfd_clear,
    band[, up_late, dn_late, lock]) steps."""
    samples = []
    time = 0.0
    for step in steps:
        count, cal, clear, band, up, dn, lock = tuple(step) + (0, 0, 0)[len(step) - 4:]
        for half in range(2 * count):
            samples.append(Sample(time, 1 - half % 2, 1, cal, clear, band, lock, 0.9, TARGET, up, dn, 1, 0.0, 1))
            time += CYCLE / 2
    return samples


def harness_with(trace, case):
    harness = Harness.__new__(Harness)
    harness.trace = trace
    harness.case = case
    harness.release = 0.0
    harness.low, harness.high = case.window
    return harness


def search_trace(codes, final):
    """Start-up, then one trial of 225 cycles for each code, then the closed loop in final.
    A trial whose bit the next code clears holds up_late, one that keeps it dn_late."""
    steps = [(100, 1, 1, 0)]
    for index, code in enumerate(codes):
        following = codes[index + 1] if index + 1 < len(codes) else final
        cleared = not following & (1 << (2 - index))
        steps += [(1, 1, 1, code), (224, 1, 0, code, int(cleared), int(not cleared))]
    steps += [(1, 1, 1, final), (50, 0, 0, final)]
    return trace_of(steps)


def counted(trace, trial):
    """Trace positions of the flags that the logic counts in one trial."""
    harness = harness_with(trace, linear_case(DESCENDING))
    start = harness.index(harness.trials()[trial][0])
    return [start + 2 * (WAIT_CYCLES - 1 + k) - FLAG_LAG for k in range(COUNT_CYCLES)]


def test_trials_are_the_clear_pulses_with_cal_high():
    print("three trials 225 cycles apart, then the loop closing, which is no trial")
    harness = harness_with(search_trace([4, 2, 3], 3), linear_case(DESCENDING))
    trials = harness.trials()
    assert [band for _, band in trials] == [4, 2, 3]
    assert [cycles(b[0] - a[0], harness.case) for a, b in zip(trials, trials[1:])] == [225, 225]


def test_right_decisions_pass():
    print("band 4 slow (cleared), band 2 fast (kept), band 3 fast (kept): final 3")
    case = linear_case(DESCENDING)
    frequencies = [2.55e9, 2.51e9, 2.47e9, 2.43e9, 2.37e9, 2.33e9, 2.29e9, 2.25e9]
    checks = Checks()
    check_search(harness_with(search_trace([4, 2, 3], 3), case), checks, frequencies, 0.0, "test")
    assert checks.failures == []


def test_inverted_decisions_fail():
    print("the search run the wrong way keeps every slow bit: trials 4, 6 and 7, final 7")
    case = linear_case(DESCENDING)
    frequencies = [2.55e9, 2.51e9, 2.47e9, 2.43e9, 2.37e9, 2.33e9, 2.29e9, 2.25e9]
    checks = Checks()
    check_search(harness_with(search_trace([4, 6, 7], 7), case), checks, frequencies, 0.0, "test")
    assert len(checks.failures) == 3
    assert all("slow at vpark but the search kept" in message for message in checks.failures)


def test_short_trials_fail():
    print("a trial of 200 cycles is not the 225 of the plan")
    steps = [(100, 1, 1, 0), (1, 1, 1, 4), (199, 1, 0, 4), (1, 1, 1, 2), (224, 1, 0, 2),
             (1, 1, 1, 3), (224, 1, 0, 3), (1, 1, 1, 3), (50, 0, 0, 3)]
    frequencies = [2.55e9, 2.51e9, 2.47e9, 2.43e9, 2.37e9, 2.33e9, 2.29e9, 2.25e9]
    checks = Checks()
    check_search(harness_with(trace_of(steps), linear_case(DESCENDING)), checks, frequencies, 0.0, "test")
    assert any("200 cycles" in message for message in checks.failures)


def test_decisions_against_the_counted_flags_fail():
    print("band 4 cleared while its count window holds dn_late only")
    trace = search_trace([4, 2, 3], 3)
    for position in counted(trace, 0):
        trace[position].up_late, trace[position].dn_late = 0, 1
    checks = Checks()
    check_search(harness_with(trace, linear_case(DESCENDING)), checks, SLOW_FROM_4, 0.0, "test")
    assert checks.failures == ["test: band 4 counted 0 up and 64 dn samples but the search cleared its bit"]


def test_flags_outside_the_count_window_do_not_count():
    print("band 4 with dn_late through its wait and after its count, up_late on two counted samples")
    trace = search_trace([4, 2, 3], 3)
    window = counted(trace, 0)
    start = window[0] - 2 * (WAIT_CYCLES - 1) + FLAG_LAG
    for position in range(start, start + 2 * 224):
        trace[position].up_late, trace[position].dn_late = 0, 0 if position in window else 1
    trace[window[0]].up_late = trace[window[-1]].up_late = 1
    checks = Checks()
    check_search(harness_with(trace, linear_case(DESCENDING)), checks, SLOW_FROM_4, 0.0, "test")
    assert checks.failures == []

    print("the same with up_late one cycle before and one after the window: kept by the count")
    trace[window[0]].up_late = trace[window[-1]].up_late = 0
    trace[window[0] - 2].up_late = trace[window[-1] + 2].up_late = 1
    checks = Checks()
    check_search(harness_with(trace, linear_case(DESCENDING)), checks, SLOW_FROM_4, 0.0, "test")
    assert checks.failures == ["test: band 4 counted 0 up and 0 dn samples but the search cleared its bit"]


def test_a_trace_that_ends_before_the_count_fails():
    print("the loop closes 100 cycles into the last trial and the trace ends 50 cycles later")
    steps = [(100, 1, 1, 0), (1, 1, 1, 4), (224, 1, 0, 4, 1, 0), (1, 1, 1, 2), (224, 1, 0, 2, 0, 1),
             (1, 1, 1, 3), (100, 1, 0, 3), (50, 0, 0, 3)]
    checks = Checks()
    check_search(harness_with(trace_of(steps), linear_case(DESCENDING)), checks, SLOW_FROM_4, 0.0, "test")
    assert "test: the trace ends before trial 2 has counted" in checks.failures


def test_a_missing_trial_fails():
    checks = Checks()
    check_search(harness_with(search_trace([4, 2], 2), linear_case(DESCENDING)), checks,
                 DESCENDING, 0.0, "test")
    assert checks.failures == ["test: 2 search trials, not 3"]


# Lock waits and retries

def retry_trace(first, retry, lock_after, best=3):
    """Start-up, a lock wait of first cycles in best, a park, then a wait in retry
    that locks after lock_after cycles."""
    return trace_of([(100, 1, 1, 0), (first, 0, 0, best), (160, 1, 1, retry),
                     (lock_after, 0, 0, retry), (100, 0, 0, retry, 0, 0, 1)])


def test_lock_waits_give_each_stretch_with_cal_low():
    print("waits of 447 and 357 cycles, 160 cycles apart")
    harness = harness_with(retry_trace(447, 4, 257), linear_case(DESCENDING))
    waits = harness.lock_waits()
    assert [(length, band) for _, length, band in waits] == [(447, 3), (357, 4)]
    assert cycles(waits[1][0] - waits[0][0], harness.case) == 447 + 160


def test_a_whole_wait_then_a_retry_one_band_slower_passes():
    checks = Checks()
    check_retry(harness_with(retry_trace(447, 4, 257), linear_case(DESCENDING)), checks, 3, 255, 255, "test")
    assert checks.failures == []
    assert checks.notes["cycles_to_lock"] == 257


def test_a_wrapped_wait_and_a_retry_the_wrong_way_fail():
    print("a first wait of 720 cycles, then a retry in band 2")
    checks = Checks()
    check_retry(harness_with(retry_trace(720, 2, 30), linear_case(DESCENDING)), checks, 3, 255, 16, "test")
    assert checks.failures[:2] == ["test: first lock wait of 720 cycles, not 447",
                                   "test: retry in band 2, not 4 where the PFD pushed"]


def test_a_wait_that_ignores_lock_count_fails():
    print("LOCK_COUNT 255 with a first wait of 256 cycles")
    checks = Checks()
    check_retry(harness_with(retry_trace(256, 4, 257), linear_case(DESCENDING)), checks, 3, 255, 255, "test")
    assert checks.failures == ["test: first lock wait of 256 cycles, not 447"]


def test_a_lock_before_the_count_fails():
    print("LOCK_COUNT 16 and lock 10 cycles after the retry closed the loop")
    checks = Checks()
    check_retry(harness_with(retry_trace(447, 4, 10), linear_case(DESCENDING)), checks, 3, 255, 16, "test")
    assert checks.failures == ["test: lock 10 cycles after the retry closed the loop"]


# Changed cases

def test_beyond_reach_leaves_the_search_band_unable_to_lock():
    print("straight lines: band 3 raised 5% cannot come down to 2.4 GHz, band 4 reaches it inside the window")
    plant, best = beyond_reach(linear_case(DESCENDING))
    assert best == 3
    assert plant.vpark == pytest.approx(0.9, rel=1e-12, abs=0)
    checks = Checks()
    check_plant_beyond_reach(checks, plant, best)
    assert checks.failures == []


def test_an_ordinary_band_is_not_beyond_reach():
    checks = Checks()
    check_plant_beyond_reach(checks, linear_case(DESCENDING), 3)
    assert "plant: band 3 reaches the target above 0 V" in checks.failures


def test_retuned_moves_each_band_and_says_so():
    case = linear_case(DESCENDING)
    moved = retuned(case, lambda band, f: f + 1e6 * band, "bands moved by their code in MHz")
    assert moved.tunings[5][1][0] - case.tunings[5][1][0] == pytest.approx(5e6, rel=1e-9, abs=0)
    assert moved.tunings[0][1] == case.tunings[0][1]
    assert moved.source.endswith("bands moved by their code in MHz")


def test_delayed_starts_the_oscillator_later():
    print("a quarter of a 10 ns reference period is 2.5 ns")
    case = linear_case(DESCENDING)
    assert delayed(case, 0.25).start_delay - case.start_delay == pytest.approx(2.5e-9, rel=1e-9, abs=0)

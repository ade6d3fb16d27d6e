# Waveform measurement tests

import numpy as np
import pytest

from nerquad import measure
from nerquad.measure import MeasurementError


def square(freq, stop, delay=0.0, points_per_cycle=200, low=0.0, high=1.8):
    time = np.linspace(0.0, stop, int(stop * freq * points_per_cycle) + 1)
    phase = (time - delay) * freq
    value = np.where(np.mod(phase, 1.0) < 0.5, high, low)
    return time, value


def sine(freq, stop, delay=0.0, points_per_cycle=400, amplitude=1.0):
    time = np.linspace(0.0, stop, int(stop * freq * points_per_cycle) + 1)
    return time, amplitude * np.sin(2 * np.pi * freq * (time - delay))


# Edge times

def test_rising_edges_of_a_sine_fall_on_its_zero_crossings():
    print("rising zero crossings of a 1 GHz sine delayed by 0.1 ns")
    time, value = sine(1e9, 5e-9, delay=0.1e-9)
    edges = measure.edge_times(time, value, 0.0, "rise")
    assert edges == pytest.approx(0.1e-9 + np.arange(0, 5) * 1e-9, abs=1e-14)


def test_falling_edges_lie_half_a_period_from_rising_ones():
    print("falling edges of a sine against its rising edges")
    time, value = sine(1e9, 5e-9)
    rising = measure.edge_times(time, value, 0.0, "rise")
    falling = measure.edge_times(time, value, 0.0, "fall")
    assert falling[:4] == pytest.approx(rising[:4] - 0.5e-9, abs=1e-14) or \
        falling[:4] == pytest.approx(rising[:4] + 0.5e-9, abs=1e-14)
    assert falling[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_edges_interpolate_between_samples():
    print("interpolated crossing of a ramp between two samples")
    edges = measure.edge_times([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.25)
    assert edges == pytest.approx([1.25], abs=1e-12)


def test_edges_before_start_are_dropped():
    time, value = sine(1e9, 5e-9)
    edges = measure.edge_times(time, value, 0.0, "rise", start=2.5e-9)
    assert edges[0] == pytest.approx(3e-9, abs=1e-14)


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 0.0, 1.0], [0.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
])
def test_edges_refuse_garbled_waveforms(time, value):
    print("garbled waveform", time, value)
    with pytest.raises(MeasurementError):
        measure.edge_times(time, value, 0.5)


def test_edges_refuse_an_unknown_direction():
    with pytest.raises(MeasurementError):
        measure.edge_times([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# Frequency

def test_frequency_of_a_square_wave():
    print("frequency of a 2.4 GHz square wave")
    time, value = square(2.4e9, 10e-9, delay=0.01e-9, points_per_cycle=1000)
    edges = measure.edge_times(time, value, 0.9, "rise")
    assert measure.frequency(edges) == pytest.approx(2.4e9, rel=1e-6, abs=0)


def test_frequency_error_in_ppm_has_the_right_sign():
    print("a clock 100 ppm fast reads +100 ppm")
    edges = np.arange(50) / (1.2e9 * (1 + 100e-6))
    assert measure.frequency_error_ppm(edges, 1.2e9) == pytest.approx(100.0, rel=1e-6, abs=0)
    slow = np.arange(50) / (1.2e9 * (1 - 50e-6))
    assert measure.frequency_error_ppm(slow, 1.2e9) == pytest.approx(-50.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("edges", [[], [1.0], [1.0, 0.5]])
def test_frequency_refuses_too_few_or_unordered_edges(edges):
    with pytest.raises(MeasurementError):
        measure.frequency(edges)


# Phase error per cycle

def test_phase_error_is_positive_when_feedback_lags():
    print("feedback 120 ps after the reference reads +120 ps")
    reference = np.arange(10) * 10e-9
    feedback = reference + 120e-12
    errors = measure.phase_error_per_cycle(reference, feedback)
    assert errors == pytest.approx(np.full(10, 120e-12), abs=1e-18)
    leading = measure.phase_error_per_cycle(reference, reference - 80e-12)
    assert leading == pytest.approx(np.full(10, -80e-12), abs=1e-18)


def test_phase_error_pairs_each_reference_with_its_nearest_feedback_edge():
    reference = np.arange(5) * 10e-9
    feedback = np.array([0.3e-9, 10.2e-9, 19.9e-9, 30.0e-9, 40.1e-9])
    errors = measure.phase_error_per_cycle(reference, feedback)
    assert errors == pytest.approx([0.3e-9, 0.2e-9, -0.1e-9, 0.0, 0.1e-9], abs=1e-15)


def test_paired_errors_skip_reference_edges_without_a_partner():
    print("the first two reference edges have no feedback edge near them")
    reference = np.arange(4) * 10e-9
    feedback = np.array([15.1e-9, 20.1e-9, 30.05e-9])
    times, errors = measure.paired_phase_errors(reference, feedback)
    assert times == pytest.approx([20e-9, 30e-9], abs=1e-18)
    assert errors == pytest.approx([0.1e-9, 0.05e-9], abs=1e-15)


def test_phase_error_refuses_missing_edges():
    with pytest.raises(MeasurementError):
        measure.phase_error_per_cycle([0.0], [0.0])
    with pytest.raises(MeasurementError):
        measure.phase_error_per_cycle([0.0, 10e-9], [])


# Band overlap

def test_overlap_of_adjacent_bands_as_share_of_the_narrower():
    print("bands of 2.6 and 2.0 units overlapping by 1.0")
    bands = [(2.40, 2.46), (2.38, 2.42)]
    overlaps = measure.band_overlap_pct(bands)
    assert overlaps == pytest.approx([100 * 0.02 / 0.04])


def test_overlap_is_the_same_in_either_band_order_and_negative_for_a_gap():
    upward = [(2.30, 2.36), (2.34, 2.40)]
    downward = [(2.34, 2.40), (2.30, 2.36)]
    assert measure.band_overlap_pct(upward) == pytest.approx(measure.band_overlap_pct(downward))
    gap = measure.band_overlap_pct([(2.30, 2.34), (2.35, 2.40)])
    assert gap[0] == pytest.approx(-25.0)


def test_smallest_overlap_is_found_in_either_position():
    print("the worst overlap is found first and last")
    first = measure.band_overlap_pct([(0.0, 1.0), (0.9, 1.9), (1.4, 2.4)])
    last = measure.band_overlap_pct([(0.0, 1.0), (0.5, 1.5), (1.4, 2.4)])
    assert min(first) == pytest.approx(10.0)
    assert min(last) == pytest.approx(10.0)
    assert np.argmin(first) == 0 and np.argmin(last) == 1


@pytest.mark.parametrize("bands", [[(1.0, 2.0)], [(2.0, 1.0), (1.0, 3.0)], [1.0, 2.0]])
def test_overlap_refuses_bad_bands(bands):
    with pytest.raises(MeasurementError):
        measure.band_overlap_pct(bands)


# Slope spread

def test_straight_tuning_line_has_no_spread():
    control = np.linspace(0.4, 1.4, 11)
    assert measure.slope_spread_pct(control, 2.45e9 - 62e6 * control) == pytest.approx(0.0, abs=1e-9)


def test_slope_spread_of_a_known_bend():
    print("one middle segment twice as steep as the mean")
    control = np.linspace(0.0, 1.0, 11)
    slopes = np.ones(10)
    slopes[5] = 2.0
    slopes *= 10 / slopes.sum()
    freq = np.concatenate([[0.0], np.cumsum(slopes * 0.1)])
    spread = measure.slope_spread_pct(control, -freq)
    assert spread == pytest.approx(100 * (2 * 10 / 11 - 1), rel=1e-9)


def test_slope_spread_ignores_the_outer_tenths():
    control = np.linspace(0.0, 1.0, 11)
    slopes = np.ones(10)
    slopes[0] = 5.0
    freq = np.concatenate([[0.0], np.cumsum(slopes * 0.1)])
    nominal = freq[-1]
    inside = 100 * abs(1.0 / nominal - 1)
    assert measure.slope_spread_pct(control, freq) == pytest.approx(inside, rel=1e-9)


def test_slope_spread_refuses_a_flat_band_or_too_few_points():
    with pytest.raises(MeasurementError):
        measure.slope_spread_pct([0.4, 0.9, 1.4], [2.4e9, 2.4e9, 2.4e9])
    with pytest.raises(MeasurementError):
        measure.slope_spread_pct([0.4, 1.4], [2.41e9, 2.39e9])


# Ripple and spur

def test_tone_amplitude_of_a_known_sine_with_offset():
    print("10 mV at 100 MHz on a 0.9 V level")
    time = np.linspace(0.0, 200e-9, 20001)
    value = 0.9 + 0.010 * np.sin(2 * np.pi * 100e6 * time + 0.3) + 0.004 * np.sin(2 * np.pi * 200e6 * time)
    assert measure.tone_amplitude(time, value, 100e6) == pytest.approx(0.010, rel=1e-3, abs=0)
    assert measure.tone_amplitude(time, value, 200e6) == pytest.approx(0.004, rel=1e-3, abs=0)


def test_tone_amplitude_refuses_a_record_shorter_than_a_period():
    with pytest.raises(MeasurementError):
        measure.tone_amplitude([0.0, 1e-9], [0.0, 1.0], 100e6)


def test_spur_of_a_known_ripple():
    print("1 mV at 100 MHz with 62 MHz/V: beta 6.2e-4, sideband -70.2 dBc")
    spur = measure.spur_dbc(1e-3, 62e6, 100e6)
    assert spur == pytest.approx(20 * np.log10(62e6 * 1e-3 / 100e6 / 2), abs=1e-9)
    assert spur == pytest.approx(-70.17, abs=0.01)
    assert measure.spur_dbc(2e-3, 62e6, 100e6) == pytest.approx(spur + 6.0206, abs=1e-3)
    assert measure.spur_dbc(1e-3, -62e6, 100e6) == pytest.approx(spur)


def test_spur_refuses_a_negative_ripple_or_zero_offset():
    with pytest.raises(MeasurementError):
        measure.spur_dbc(-1e-3, 62e6, 100e6)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(1e-3, 62e6, 0.0)


# Static phase error

def test_static_phase_error_from_a_known_charge_line():
    print("net charge zero at +7 ps")
    offsets = np.array([-50e-12, 0.0, 50e-12])
    charge = 2e-15 * (offsets - 7e-12) / 1e-12
    assert measure.static_phase_error(offsets, charge) == pytest.approx(7e-12, abs=1e-18)
    assert measure.static_phase_error(offsets, -charge) == pytest.approx(7e-12, abs=1e-18)


def test_static_phase_error_keeps_its_sign_and_ignores_order():
    offsets = np.array([50e-12, -50e-12, 0.0])
    charge = offsets + 12e-12
    assert measure.static_phase_error(offsets, charge) == pytest.approx(-12e-12, abs=1e-18)


def test_static_phase_error_refuses_a_charge_that_never_crosses():
    with pytest.raises(MeasurementError):
        measure.static_phase_error([-1.0, 0.0, 1.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasurementError):
        measure.static_phase_error([0.0], [0.0])
    with pytest.raises(MeasurementError):
        measure.static_phase_error([0.0, 1.0], [np.nan, 1.0])


# Worst value

def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([-7.0, 5.0, 3.0]) == -7.0
    assert measure.worst([5.0, 3.0, 7.5]) == 7.5
    with pytest.raises(MeasurementError):
        measure.worst([])


# Phasors, swing, averages and stored energy

def test_phasor_gives_amplitude_and_phase_of_a_cosine():
    print("0.3 V cosine at 2.4 GHz, 40 degrees ahead")
    time = np.linspace(0.0, 5e-9, 6001)
    value = 0.9 + 0.3 * np.cos(2 * np.pi * 2.4e9 * time + np.radians(40))
    result = measure.phasor(time, value, 2.4e9)
    assert abs(result) == pytest.approx(0.3, rel=1e-3, abs=0)
    assert np.degrees(np.angle(result)) == pytest.approx(40.0, abs=0.1)
    lagging = measure.phasor(time, 0.3 * np.cos(2 * np.pi * 2.4e9 * time - np.radians(40)), 2.4e9)
    assert np.degrees(np.angle(lagging)) == pytest.approx(-40.0, abs=0.1)


def test_phasor_refuses_bad_input():
    with pytest.raises(MeasurementError):
        measure.phasor([0.0, 1e-10], [0.0, 1.0], 2.4e9)
    with pytest.raises(MeasurementError):
        measure.phasor([0.0, 1.0], [0.0, 1.0], 0.0)
    with pytest.raises(MeasurementError):
        measure.phasor([0.0], [0.0], 1.0)


def test_swing_is_half_the_excursion():
    assert measure.swing([0.5, 1.3, 0.9, 0.4]) == pytest.approx(0.45)
    with pytest.raises(MeasurementError):
        measure.swing([1.0])


def test_cycle_average_of_a_ramp_on_uneven_steps():
    print("mean of t over 2 to 6 on uneven steps is 4")
    time = np.array([0.0, 1.0, 1.5, 4.0, 7.0, 8.0])
    assert measure.cycle_average(time, time, 2.0, 6.0) == pytest.approx(4.0)
    assert measure.cycle_average(time, 3 * np.ones(6), 0.5, 7.5) == pytest.approx(3.0)


def test_cycle_average_refuses_a_span_outside_the_waveform():
    with pytest.raises(MeasurementError):
        measure.cycle_average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)
    with pytest.raises(MeasurementError):
        measure.cycle_average([0.0, 1.0], [0.0, 1.0], 0.8, 0.2)


def test_stored_energy_of_a_capacitor_and_its_sign_for_an_inductor():
    print("1 pF at 2.4 GHz with 0.5 V across it stores C|V|^2 = 0.25 pJ in these units")
    omega = 2 * np.pi * 2.4e9
    voltage = 0.5 * np.exp(1j * 0.3)
    current = 1j * omega * 1e-12 * voltage
    assert measure.stored_energy(voltage, current, 2.4e9) == pytest.approx(1e-12 * 0.25, rel=1e-9, abs=0)
    assert measure.stored_energy(voltage, -current, 2.4e9) == pytest.approx(-1e-12 * 0.25, rel=1e-9, abs=0)


# Settling and overshoot of a phase step

def ringing_step(step=300e-12, final=5e-12, damping=0.5e6, ring=2e6, cycles=120):
    times = np.arange(cycles) * 10e-9
    errors = final + (step - final) * np.exp(-damping * 2 * np.pi * times) * np.cos(2 * np.pi * ring * times)
    return times, errors


def test_settling_time_of_a_known_decay():
    print("300 ps decaying as exp(-t/100 ns) last lies 30 ps out at 230 ns")
    times = np.arange(100) * 10e-9
    errors = 300e-12 * np.exp(-times / 100e-9)
    settled = measure.settling_time(times, errors, 300e-12)
    assert settled == pytest.approx(230e-9, abs=1e-15)
    assert measure.settling_time(times, -errors, -300e-12) == pytest.approx(230e-9, abs=1e-15)
    assert measure.settling_time(times, errors, 300e-12, band=0.2) == pytest.approx(160e-9, abs=1e-15)


def test_settling_time_measures_about_the_settled_value_not_zero():
    times = np.arange(100) * 10e-9
    errors = 25e-12 + 300e-12 * np.exp(-times / 100e-9)
    assert measure.settling_time(times, errors, errors[0]) == pytest.approx(220e-9, abs=1e-15)


def test_settling_time_sees_a_late_disturbance():
    print("one late cycle 40 ps off sets the settling time")
    times = np.arange(100) * 10e-9
    errors = 300e-12 * np.exp(-times / 100e-9)
    errors[70] += 40e-12
    assert measure.settling_time(times, errors, 300e-12) == pytest.approx(700e-9, abs=1e-15)


def test_overshoot_of_a_known_ringing_step():
    print("a step that swings to -60 ps about a settled 0 overshoots 20%")
    errors = np.concatenate([[300e-12, 100e-12, -60e-12, -20e-12, 10e-12], np.zeros(30)])
    assert measure.overshoot_pct(errors, 300e-12) == pytest.approx(20.0)
    assert measure.overshoot_pct(-errors, -300e-12) == pytest.approx(20.0)
    assert measure.overshoot_pct(np.concatenate([[300e-12, 100e-12, 10e-12], np.zeros(30)]), 300e-12) == 0.0


def test_overshoot_of_a_damped_cosine():
    print("a cosine at 2 MHz damped at 0.5 MHz first swings past its end by 47% of the step")
    times, errors = ringing_step(cycles=400)
    ratio = 0.5 / 2.0
    peak = np.exp(-ratio * (np.pi - np.arctan(ratio))) / np.sqrt(1 + ratio ** 2)
    assert peak == pytest.approx(0.470, abs=0.001)
    assert measure.overshoot_pct(errors, errors[0]) == pytest.approx(100 * peak, rel=0.01)


def test_settling_time_about_a_given_final_value():
    print("a tail still 40 ps above its end, measured about the end and about the window's mean")
    times = np.arange(40) * 10e-9
    errors = 12e-12 + 40e-12 * np.exp(-(times - times[-1]) / 0.78e-6)
    errors[0] = -300e-12
    about_end = measure.settling_time(times, errors, -300e-12, band=0.1, final=12e-12)
    about_mean = measure.settling_time(times, errors, -300e-12, band=0.1)
    assert about_end == pytest.approx(times[-1], abs=1e-15)
    assert about_mean == pytest.approx(times[0], abs=1e-15)
    with pytest.raises(MeasurementError):
        measure.settling_time(times, errors, -300e-12, final=np.nan)


def test_overshoot_past_zero_counts_the_static_offset():
    print("a step of -300 ps that peaks at +45 ps and settles at +15 ps overshoots 15% past zero")
    errors = np.concatenate([[-300e-12, -120e-12, 20e-12, 45e-12, 30e-12], np.full(30, 15e-12)])
    assert measure.overshoot_past_zero_pct(errors, -300e-12) == pytest.approx(15.0, abs=1e-9)
    assert measure.overshoot_past_zero_pct(-errors, 300e-12) == pytest.approx(15.0, abs=1e-9)
    assert measure.overshoot_past_zero_pct(np.minimum(errors, -1e-12), -300e-12) == 0.0
    with pytest.raises(MeasurementError):
        measure.overshoot_past_zero_pct(errors, 0.0)


# Final value from the tail

def decaying_tail(stop, final=10e-12, tail_at_500=30e-12, tau=0.78e-6, step=-300e-12):
    """Errors of one reference cycle each from the step to stop, on a single tail that holds tail_at_500 at 500 ns."""
    times = np.arange(0, stop + 1e-12, 10e-9)
    errors = final + tail_at_500 * np.exp(-(times - 500e-9) / tau)
    errors[0] = step
    return times, errors


def test_tail_fit_recovers_a_known_final_value_and_tail():
    times, errors = decaying_tail(500e-9)
    final, tail, misfit = measure.tail_fit(times, errors, 0.78e-6)
    print(f"  final {final * 1e12:.4f} ps, tail {tail * 1e12:.4f} ps at the last cycle, misfit {misfit * 1e15:.4f} fs")
    assert final == pytest.approx(10e-12, abs=1e-18)
    assert tail == pytest.approx(30e-12, abs=1e-18)
    assert misfit < 1e-18


def test_a_flat_tail_passes_the_window_mean_and_fails_the_fit():
    print("stop at 500 ns with 30 ps of a 300 ps step still to go on a 0.78 us tail")
    times, errors = decaying_tail(500e-9)
    step = errors[0]

    # Check the mean of the last 20 cycles, which the tail's flatness fools
    mean_rule = measure.settling_time(times, errors, step, tail=20, band=0.02)
    print(f"  mean rule: last outside 2% at {mean_rule * 1e9:.0f} ns, before the last 20 cycles from "
          f"{times[-20] * 1e9:.0f} ns")
    assert mean_rule < times[-20]

    # Check the fit, which sees the tail
    judged = measure.settling(times, errors, step, 0.78e-6)
    print(f"  fit rule: final {judged.final * 1e12:.2f} ps, tail {judged.tail * 1e12:.2f} ps, "
          f"spread {judged.spread * 1e12:.2f} ps, settled {judged.settled}")
    assert not judged.settled
    assert judged.tail == pytest.approx(30e-12, abs=1e-15)

    # Run on until the tail has gone
    times, errors = decaying_tail(3.5e-6)
    judged = measure.settling(times, errors, step, 0.78e-6)
    print(f"  at 3.5 us: final {judged.final * 1e12:.3f} ps, tail {judged.tail * 1e12:.3f} ps, settled {judged.settled}")
    assert judged.settled
    assert judged.final == pytest.approx(10e-12, abs=1e-18)


def test_the_fit_rule_needs_both_a_small_tail_and_a_quiet_window():
    times = np.arange(60) * 10e-9
    step = -300e-12
    quiet = np.full(60, 8e-12)
    quiet[0] = step
    assert measure.settling(times, quiet, step, 0.3e-6).settled

    # Check a window that holds one cycle 7 ps off, past 2% of the step
    noisy = quiet.copy()
    noisy[-5] += 7e-12
    judged = measure.settling(times, noisy, step, 0.3e-6)
    print(f"  one cycle 7 ps off: spread {judged.spread * 1e12:.2f} ps, tail {judged.tail * 1e12:.2f} ps")
    assert not judged.settled
    assert abs(judged.tail) < 0.01 * abs(step)


def test_the_fit_rule_does_not_pass_on_the_flat_top_of_an_overshoot():
    print("the last 40 cycles hold the top of a slow overshoot, 6 ps high, peaking 20 cycles before the end")
    times = np.arange(64) * 10e-9
    step = -300e-12
    errors = np.where(times > 0, (30 + 6 * np.cos(np.pi * (np.arange(64) - 44) / 40)) * 1e-12, step)
    judged = measure.settling(times, errors, step, 0.476e-6)
    print(f"  final {judged.final * 1e12:.2f} ps, tail {judged.tail * 1e12:+.2f} ps, misfit {judged.misfit * 1e12:.2f} ps, "
          f"spread {judged.spread * 1e12:.2f} ps, settled {judged.settled}")

    # Check that tail and spread alone would pass, and that the misfit stops it
    assert abs(judged.tail) < 0.01 * abs(step) and judged.spread <= 0.02 * abs(step)
    assert judged.misfit > 0.01 * abs(step)
    assert not judged.settled


@pytest.mark.parametrize("tau, fit, held", [(0.0, 40, 20), (np.nan, 40, 20), (0.3e-6, 40, 41), (0.3e-6, 80, 20)])
def test_the_fit_rule_refuses_bad_settings_or_short_records(tau, fit, held):
    times = np.arange(60) * 10e-9
    errors = np.full(60, 8e-12)
    with pytest.raises(MeasurementError):
        measure.settling(times, errors, -300e-12, tau, fit, held)


@pytest.mark.parametrize("times, errors", [
    (np.arange(10.0), np.zeros(10)),
    (np.arange(30.0), np.r_[np.zeros(29), np.nan]),
    (np.r_[0.0, np.arange(29.0)], np.ones(30)),
    (np.arange(30.0), np.ones(29)),
])
def test_step_measures_refuse_short_or_garbled_records(times, errors):
    with pytest.raises(MeasurementError):
        measure.settling_time(times, errors, 1.0)


# Cycles per feedback period

def test_cycles_per_period_counts_each_period():
    print("2.4 GHz edges against 100 MHz edges give 24 each period")
    fast = np.arange(2400) / 2.4e9 + 3e-12
    slow = 1e-9 + np.arange(9) * 10e-9
    assert list(measure.cycles_per_period(fast, slow)) == [24] * 8


def test_cycles_per_period_sees_a_missing_and_an_extra_cycle():
    fast = np.arange(2400) / 2.4e9 + 3e-12
    slow = 1e-9 + np.arange(9) * 10e-9
    slow[3] -= 1 / 2.4e9
    counts = list(measure.cycles_per_period(fast, slow))
    assert counts == [24, 24, 23, 25, 24, 24, 24, 24]
    assert measure.worst(counts, key=lambda count: abs(count - 24)) == 23
    assert measure.worst(counts[::-1], key=lambda count: abs(count - 24)) == 25


def test_cycles_per_period_drops_periods_outside_the_fast_edges():
    fast = 20e-9 + np.arange(480) / 2.4e9
    slow = 1e-9 + np.arange(9) * 10e-9
    assert list(measure.cycles_per_period(fast, slow)) == [24] * 6


def test_cycles_per_period_refuses_too_few_or_unordered_edges():
    with pytest.raises(MeasurementError):
        measure.cycles_per_period(np.arange(100) * 1e-9, [5e-9])
    with pytest.raises(MeasurementError):
        measure.cycles_per_period(np.arange(100) * 1e-9, [5e-9, 3e-9])
    with pytest.raises(MeasurementError):
        measure.cycles_per_period([1e-9], [0.0, 10e-9])


# Correction sign

def test_correction_sign_for_each_sign_of_gain_and_error():
    print("a lagging feedback clock needs the frequency raised")
    assert measure.correction_sign(4e-3, 60e6, 100e-12, 0.2e-3) == 1
    assert measure.correction_sign(-4e-3, 60e6, 100e-12, 0.2e-3) == -1
    assert measure.correction_sign(-4e-3, -60e6, 100e-12, 0.2e-3) == 1
    assert measure.correction_sign(4e-3, 60e6, -100e-12, 0.2e-3) == -1
    assert measure.correction_sign(-4e-3, 60e6, -100e-12, 0.2e-3) == 1


def test_correction_sign_is_zero_without_charge():
    assert measure.correction_sign(0.1e-3, 60e6, 100e-12, 0.2e-3) == 0
    assert measure.correction_sign(-0.1e-3, 60e6, 100e-12, 0.2e-3) == 0


@pytest.mark.parametrize("values", [(np.nan, 60e6, 1e-10, 1e-4), (1e-3, 0.0, 1e-10, 1e-4),
                                    (1e-3, 60e6, 0.0, 1e-4), (1e-3, 60e6, 1e-10, 0.0)])
def test_correction_sign_refuses_garbled_input(values):
    with pytest.raises(MeasurementError):
        measure.correction_sign(*values)


# Frequency error and swing inputs

def test_frequency_error_refuses_a_target_of_zero():
    with pytest.raises(MeasurementError):
        measure.frequency_error_ppm([0.0, 1.0, 2.0], 0.0)


def test_slope_spread_finds_the_worst_bend_in_either_place():
    print("the larger departure found first and last")
    control = np.linspace(0.0, 1.0, 11)
    slopes = np.ones(10)
    slopes[2], slopes[7] = 1.5, 0.6
    first = measure.slope_spread_pct(control, np.concatenate([[0.0], np.cumsum(slopes * 0.1)]))
    last = measure.slope_spread_pct(control, np.concatenate([[0.0], np.cumsum(slopes[::-1] * 0.1)]))
    nominal = slopes.sum() / 10
    assert first == pytest.approx(100 * (1.5 / nominal - 1), rel=1e-9)
    assert last == pytest.approx(first, rel=1e-9)


def test_swing_and_tone_refuse_values_that_are_not_finite():
    with pytest.raises(MeasurementError):
        measure.swing([0.0, np.nan, 1.0])
    with pytest.raises(MeasurementError):
        measure.tone_amplitude([0.0, 1e-9, 2e-9], [0.0, np.inf, 0.0], 1e9)

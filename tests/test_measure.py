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
    assert edges == pytest.approx([1.25])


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
    assert measure.frequency(edges) == pytest.approx(2.4e9, rel=1e-6)


def test_frequency_error_in_ppm_has_the_right_sign():
    print("a clock 100 ppm fast reads +100 ppm")
    edges = np.arange(50) / (1.2e9 * (1 + 100e-6))
    assert measure.frequency_error_ppm(edges, 1.2e9) == pytest.approx(100.0, rel=1e-6)
    slow = np.arange(50) / (1.2e9 * (1 - 50e-6))
    assert measure.frequency_error_ppm(slow, 1.2e9) == pytest.approx(-50.0, rel=1e-6)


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
    assert errors == pytest.approx(np.full(10, 120e-12))
    leading = measure.phase_error_per_cycle(reference, reference - 80e-12)
    assert leading == pytest.approx(np.full(10, -80e-12))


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
    assert times == pytest.approx([20e-9, 30e-9])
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
    assert measure.tone_amplitude(time, value, 100e6) == pytest.approx(0.010, rel=1e-3)
    assert measure.tone_amplitude(time, value, 200e6) == pytest.approx(0.004, rel=1e-3)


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
    assert abs(result) == pytest.approx(0.3, rel=1e-3)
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
    assert measure.stored_energy(voltage, current, 2.4e9) == pytest.approx(1e-12 * 0.25, rel=1e-9)
    assert measure.stored_energy(voltage, -current, 2.4e9) == pytest.approx(-1e-12 * 0.25, rel=1e-9)

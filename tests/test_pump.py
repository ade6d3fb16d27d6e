# Pump bench measurement tests: charge per cycle, ripple tone, both-on time, window flags

import numpy as np
import pytest

from nerquad.measure import MeasurementError
from nerquad.pump import charge_per_cycle, flags_after, overlap_time, ripple_tone

PERIOD = 10e-9


def staircase(step_volts, cycles, points_per_cycle=400):
    """A node that jumps by step_volts at the start of every cycle, with a ramp 1 ns long."""
    time = np.linspace(0.0, cycles * PERIOD, cycles * points_per_cycle + 1)
    cycle = np.floor(time / PERIOD)
    ramp = np.clip((time - cycle * PERIOD) / 1e-9, 0.0, 1.0)
    return time, step_volts * (cycle + ramp)


# Charge per cycle

def test_charge_per_cycle_is_the_step_times_the_capacitance():
    print("60 pF node rising 1 mV a cycle leaves 60 fC a cycle")
    time, volts = staircase(1e-3, 8)
    samples = PERIOD * np.arange(1, 8) - 2e-9
    charge = charge_per_cycle(samples, time, [volts], [60e-12], cycles=3)
    assert charge == pytest.approx(60e-15, rel=1e-6)


def test_charge_moving_between_capacitors_cancels():
    print("charge moving from a 60 pF node to a 1.2 pF node is no net charge")
    time, volts = staircase(1e-3, 8)
    samples = PERIOD * np.arange(1, 8) - 2e-9
    charge = charge_per_cycle(samples, time, [volts, -volts * 50.0], [1.2e-12 * 50.0, 1.2e-12], cycles=3)
    assert charge == pytest.approx(0.0, abs=1e-21)


def test_falling_node_gives_negative_charge():
    print("a node falling 2 mV a cycle on 1.2 pF gives -2.4 fC")
    time, volts = staircase(-2e-3, 8)
    samples = PERIOD * np.arange(1, 8) - 2e-9
    charge = charge_per_cycle(samples, time, [volts], [1.2e-12], cycles=2, span=0.5e-9)
    assert charge == pytest.approx(-2.4e-15, rel=1e-6)


def test_charge_averages_only_the_last_cycles():
    print("first steps of 5 mV, last steps of 1 mV, three cycles counted")
    time, volts = staircase(1e-3, 8)
    volts = volts + np.where(time < 3 * PERIOD, 4e-3 * np.floor(time / PERIOD), 12e-3)
    samples = PERIOD * np.arange(1, 8) - 2e-9
    charge = charge_per_cycle(samples, time, [volts], [1e-12], cycles=3)
    assert charge == pytest.approx(1e-15, rel=1e-6)


@pytest.mark.parametrize("samples, voltages, capacitances, cycles", [
    ([1e-9, 2e-9], [[0.0, 1.0]], [1e-12, 2e-12], 1),
    ([1e-9], [[0.0, 1.0]], [1e-12], 1),
    ([1e-9, 2e-9, 3e-9], [[0.0, 1.0]], [1e-12], 0),
    ([1e-9, 2e-9, 11e-9], [[0.0, 1.0]], [1e-12], 1),
])
def test_charge_refuses_bad_input(samples, voltages, capacitances, cycles):
    print("refused:", samples, capacitances, cycles)
    with pytest.raises(MeasurementError):
        charge_per_cycle(samples, [0.0, 10e-9], voltages, capacitances, cycles)


# Ripple tone

def test_ripple_tone_finds_the_amplitude_under_drift():
    print("0.5 mV tone at 100 MHz on a ramp of 1 V/us")
    time = np.linspace(0.0, 60e-9, 60001)
    value = 0.9 + 1e6 * time + 0.5e-3 * np.sin(2 * np.pi * 100e6 * time + 0.3)
    assert ripple_tone(time, value, 100e6, 4) == pytest.approx(0.5e-3, rel=2e-3)


def test_ripple_tone_span_removes_the_oscillator_ripple():
    print("0.2 mV at 100 MHz with 5 mV at 2.4 GHz, averaged over one 2.4 GHz period")
    time = np.linspace(0.0, 60e-9, 240001)
    value = 0.2e-3 * np.cos(2 * np.pi * 100e6 * time) + 5e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    tone = ripple_tone(time, value, 100e6, 4, span=1 / 2.4e9)
    assert tone == pytest.approx(0.2e-3 * np.sinc(100e6 / 2.4e9), rel=1e-2)


def test_ripple_tone_refuses_a_short_waveform():
    time = np.linspace(0.0, 25e-9, 1001)
    with pytest.raises(MeasurementError):
        ripple_tone(time, np.zeros_like(time), 100e6, 4)


# Both-on time

def pulses(width, delay, cycles=4):
    time = np.linspace(0.0, cycles * PERIOD, cycles * 2000 + 1)
    phase = np.mod(time - delay, PERIOD)
    return time, np.where(phase < width, 1.8, 0.0)


def test_overlap_is_the_shorter_of_two_aligned_pulses():
    print("pulses of 1.0 and 0.6 ns from the same time overlap 0.6 ns")
    time, first = pulses(1.0e-9, 1e-9)
    _, second = pulses(0.6e-9, 1e-9)
    assert overlap_time(time, first, second, 0.9) == pytest.approx(0.6e-9, abs=1e-11)
    assert overlap_time(time, second, first, 0.9) == pytest.approx(0.6e-9, abs=1e-11)


def test_overlap_of_offset_pulses():
    print("1 ns pulses 0.3 ns apart overlap 0.7 ns")
    time, first = pulses(1.0e-9, 1e-9)
    _, second = pulses(1.0e-9, 1.3e-9)
    assert overlap_time(time, first, second, 0.9) == pytest.approx(0.7e-9, abs=1e-11)


def test_overlap_refuses_pulses_that_never_meet():
    time, first = pulses(1.0e-9, 1e-9)
    _, second = pulses(1.0e-9, 5e-9)
    with pytest.raises(MeasurementError):
        overlap_time(time, first, second, 0.9)


# Window flags

def test_flags_read_the_level_after_each_edge():
    print("a flag high after the second edge only")
    time = np.linspace(0.0, 30e-9, 3001)
    flag = np.where((time > 12e-9) & (time < 20e-9), 1.8, 0.0)
    flags = flags_after(time, flag, [0.0, 10e-9, 20e-9], 4e-9, 0.9)
    assert list(flags) == [0, 1, 0]


def test_flags_refuse_a_sample_past_the_end():
    time = np.linspace(0.0, 30e-9, 3001)
    with pytest.raises(MeasurementError):
        flags_after(time, np.zeros_like(time), [0.0, 28e-9], 4e-9, 0.9)

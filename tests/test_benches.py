# Settle and cycles bench tests

import numpy as np
import pytest

from nerquad import cycles, measure, settle, spice
from nerquad.measure import MeasurementError


class Corner:
    vdd = 1.8
    window = (0.4, 1.4)


# Tuning table of the integrator

def test_tuning_table_of_a_rising_line():
    print("62 MHz/V rising through 2.4 GHz at 0.9 V")
    vctrl = np.linspace(0.41, 1.39, 11)
    freq = 2.4e9 + 62e6 * (vctrl - 0.9)
    v_lock, slope, table_v, table_f = settle.tuning_table(vctrl, freq, (0.4, 1.4))
    assert v_lock == pytest.approx(0.9, abs=1e-6)
    assert slope == pytest.approx(62e6, rel=1e-6)
    assert table_v[0] == pytest.approx(0.41) and table_v[-1] == pytest.approx(1.39)
    assert table_v.size == settle.TABLE_POINTS
    assert table_f == pytest.approx(2.4e9 + 62e6 * (table_v - 0.9), rel=1e-9)


def test_tuning_table_of_a_falling_line():
    vctrl = np.linspace(0.4, 1.4, 11)
    freq = 2.4e9 - 31e6 * (vctrl - 1.1)
    v_lock, slope, _, table_f = settle.tuning_table(vctrl, freq, (0.4, 1.4))
    assert v_lock == pytest.approx(1.1, abs=1e-6)
    assert slope == pytest.approx(-31e6, rel=1e-6)
    assert table_f[0] > table_f[-1]


@pytest.mark.parametrize("freq", [
    2.5e9 + 62e6 * np.linspace(-0.5, 0.5, 11),
    2.4e9 + 62e6 * np.abs(np.linspace(-0.5, 0.5, 11)),
    np.r_[2.4e9 + 62e6 * np.linspace(-0.5, 0.4, 10), np.nan],
])
def test_tuning_table_refuses_a_curve_that_misses_or_folds(freq):
    with pytest.raises(MeasurementError):
        settle.tuning_table(np.linspace(0.4, 1.4, 11), freq, (0.4, 1.4))


def test_tuning_table_refuses_a_lock_point_outside_the_window():
    vctrl = np.linspace(0.2, 1.4, 13)
    with pytest.raises(MeasurementError, match="outside the window"):
        settle.tuning_table(vctrl, 2.4e9 + 62e6 * (vctrl - 0.3), (0.4, 1.4))


def test_integrator_takes_the_fast_to_static_ratio():
    table_v = np.linspace(0.4, 1.4, 21)
    dynamics = {"static_gain": 60e6, "fast_gain": 54e6, "pole_hz": 0.4e6}
    params = settle.integrator_params(0.9, table_v, 2.4e9 + 60e6 * (table_v - 0.9), dynamics, 0.5e-12, 140e-12)
    assert params["fast"] == pytest.approx(0.9)
    assert params["pole"] == pytest.approx(0.4e6)
    assert params["v20"] == pytest.approx(1.4) and params["f0"] == pytest.approx(2.37e9)
    with pytest.raises(MeasurementError):
        settle.integrator_params(0.9, table_v, table_v, dict(dynamics, fast_gain=-54e6), 0.5e-12, 140e-12)


# Lock figures of the settling run

def test_settling_lock_figures_fail_on_a_stalled_integrator():
    print("feedback, the settling run's only clock, stops at 70 of 100 cycles")
    reference = np.arange(100) * 10e-9 + 20e-9
    feedback = reference[:70] + 3e-12
    with pytest.raises(MeasurementError):
        measure.lock_figures(reference, feedback, feedback, reference[-1] + 5e-9, settle.F_REF)
    phase, ppm, _ = measure.lock_figures(reference, reference + 3e-12, reference + 3e-12, reference[-1] + 5e-9,
                                         settle.F_REF)
    assert phase == pytest.approx(3e-12, rel=1e-6, abs=0) and ppm == pytest.approx(0.0, abs=1e-6)


# Figures of the ten-cycle run

def cycle_table(c1_slope=4e4, offset=100e-12, skip=None, step=10e-12):
    time = np.arange(0.0, 130e-9, step)
    phase = 2.4e9 * time
    table = {"time": time,
             "v(xpll.osc_p)": 0.9 + 0.3 * np.sin(2 * np.pi * phase),
             "v(xpll.osc_n)": 0.9 - 0.3 * np.sin(2 * np.pi * phase)}

    # fb rises on every 24th oscillator cycle from 5.1 ns, and ref the offset ahead of it from 15.1 ns
    rises = 5.1e-9 + np.arange(13) * 10e-9
    if skip is not None:
        rises[skip:] += 1 / 2.4e9
    table["v(xpll.fb)"] = 1.8 * (np.sum([(time >= rise) & (time < rise + 5e-9) for rise in rises], axis=0) > 0)
    reference = 15.1e-9 - offset + np.arange(11) * 10e-9
    table["v(xpll.ref)"] = 1.8 * (np.sum([(time >= edge) & (time < edge + 5e-9) for edge in reference], axis=0) > 0)
    table["v(xpll.xlf.c1top)"] = 0.9 + c1_slope * np.clip(time - 15e-9, 0, None)
    table["v(xpll.vctrl)"] = table["v(xpll.xlf.c1top)"]
    return table


def test_cycles_figures_of_a_locked_run():
    print("24 cycles a feedback period, C1 rising 4.6 mV under a positive gain and a lagging feedback clock")
    ratio, counts, sign, first, last, step = cycles.figures(Corner(), cycle_table(), 60e6)
    assert ratio == 24 and set(counts) == {24}
    assert sign == 1
    assert first == pytest.approx(100e-12, abs=11e-12)
    assert step == pytest.approx(4e4 * (130e-9 - 10e-12 - 15e-9), rel=1e-6)


def test_cycles_sign_turns_with_the_pump_or_the_gain():
    assert cycles.figures(Corner(), cycle_table(c1_slope=-4e4), 60e6)[2] == -1
    assert cycles.figures(Corner(), cycle_table(c1_slope=-4e4), -60e6)[2] == 1
    assert cycles.figures(Corner(), cycle_table(offset=-100e-12), 60e6)[2] == -1
    assert cycles.figures(Corner(), cycle_table(c1_slope=1e3), 60e6)[2] == 0


def test_cycles_ratio_sees_a_slipped_cycle():
    ratio, counts, _, _, _, _ = cycles.figures(Corner(), cycle_table(skip=6), 60e6)
    assert ratio == 25
    assert sorted(set(counts)) == [24, 25]


def test_cycles_figures_refuse_a_deck_without_the_filter_node():
    table = cycle_table()
    del table["v(xpll.xlf.c1top)"]
    with pytest.raises(spice.SimulationError):
        cycles.figures(Corner(), table, 60e6)


def test_cycles_figures_refuse_a_run_without_reference_edges():
    table = cycle_table()
    table["v(xpll.ref)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        cycles.figures(Corner(), table, 60e6)


# Control input of the oscillator

def test_step_capacitance_of_a_known_rc():
    print("a 20 mV step through 1 kOhm into 500 fF draws 10 fC over a steady 2 uA")
    time = np.linspace(0.0, 45e-9, 45001)
    tau = 1e3 * 500e-15
    current = np.where(time < 30e-9, -2e-6, -2e-6 - 20e-3 / 1e3 * np.exp(-(time - 30e-9) / tau))
    assert settle.step_capacitance(time, current, 30e-9, 45e-9, 20e-3) == pytest.approx(500e-15, rel=0.01, abs=0)
    assert settle.step_capacitance(time, -current, 30e-9, 45e-9, -20e-3) == pytest.approx(500e-15, rel=0.01, abs=0)


def test_step_capacitance_refuses_a_step_outside_the_run():
    time = np.linspace(0.0, 45e-9, 4501)
    with pytest.raises(MeasurementError):
        settle.step_capacitance(time, np.zeros_like(time), 2e-9, 45e-9, 20e-3)
    with pytest.raises(MeasurementError):
        settle.step_capacitance(time, np.zeros_like(time), 30e-9, 50e-9, 20e-3)

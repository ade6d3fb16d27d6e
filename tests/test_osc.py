# Oscillator bench helper tests

import numpy as np
import pytest

from nerquad import osc
from nerquad.measure import MeasurementError
from nerquad.spice import SimulationError


def oscillation(freq, stop, control=None, gate_offset=0.0, step=1e-12):
    """Table of a tank at freq(t) with the saved vectors that the bench reads."""
    time = np.arange(0.0, stop, step)
    phase = 2 * np.pi * np.cumsum(np.broadcast_to(freq(time), time.shape)) * step
    tail = np.full_like(time, 1.3)
    table = {"time": time, "osc_p": 0.75 + 0.5 * np.sin(phase), "osc_n": 0.75 - 0.5 * np.sin(phase),
             "vctrl": np.full_like(time, 0.9) if control is None else control(time),
             "xvco.tail": tail, "xvco.gate_p": tail + gate_offset, "xvco.gate_n": tail + gate_offset}
    return table


def test_lock_point_on_a_rising_and_a_falling_line():
    print("a 67 MHz/V line through 2.4 GHz at 0.87 V, either sign")
    vctrl = np.linspace(0.4, 1.4, 11)
    rising = 2.4e9 + 67e6 * (vctrl - 0.87)
    falling = 2.4e9 - 67e6 * (vctrl - 0.87)
    assert osc.lock_point(vctrl, rising, 2.4e9, (0.4, 1.4)) == pytest.approx(0.87, abs=1e-9)
    assert osc.lock_point(vctrl, falling, 2.4e9, (0.4, 1.4)) == pytest.approx(0.87, abs=1e-9)


def test_lock_point_outside_the_curve_or_window_is_none():
    vctrl = np.linspace(0.4, 1.4, 11)
    freq = 2.4e9 + 67e6 * (vctrl - 0.87)
    assert osc.lock_point(vctrl, freq, 2.5e9, (0.4, 1.4)) is None
    assert osc.lock_point(vctrl, freq, 2.4e9, (0.9, 1.4)) is None


def test_lock_point_refuses_a_curve_that_turns():
    vctrl = np.linspace(0.4, 1.4, 11)
    with pytest.raises(MeasurementError):
        osc.lock_point(vctrl, 2.4e9 + 67e6 * (vctrl - 0.9) ** 2, 2.41e9, (0.4, 1.4))
    with pytest.raises(MeasurementError):
        osc.lock_point(vctrl[::-1], 2.4e9 + 67e6 * vctrl, 2.45e9, (0.4, 1.4))


def test_nearest_centre_in_either_order():
    print("the band locking nearest 0.9 V wins whatever its position")
    assert osc.nearest_centre({2: 1.25, 3: 0.95, 4: 0.55}, (0.4, 1.4)) == 3
    assert osc.nearest_centre({4: 0.55, 3: 0.95, 2: 1.25}, (0.4, 1.4)) == 3
    assert osc.nearest_centre({1: None, 2: 0.6}, (0.4, 1.4)) == 2
    with pytest.raises(MeasurementError):
        osc.nearest_centre({1: None}, (0.4, 1.4))


def test_cycle_means_of_a_ramp_and_a_sine():
    print("a ramp averages to its value at mid-cycle, a sine over whole cycles to its offset")
    time = np.linspace(0.0, 10e-9, 10001)
    edges = np.array([1e-9, 2.5e-9, 4e-9, 7e-9])
    ramp = osc.cycle_means(time, 2.0 * time / 1e-9, edges)
    assert ramp == pytest.approx(2.0 * (edges[1:] + edges[:-1]) / 2 / 1e-9, rel=1e-6)
    sine = osc.cycle_means(time, 0.3 + np.sin(2 * np.pi * time / 1.5e-9), edges[:3])
    assert sine == pytest.approx([0.3, 0.3], abs=1e-4)


def test_cycle_means_refuses_edges_outside_the_waveform():
    time = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        osc.cycle_means(time, time, [0.5e-9, 2e-9])
    with pytest.raises(MeasurementError):
        osc.cycle_means(time, time, [0.6e-9, 0.4e-9])


def test_effective_control_takes_out_the_gate_offset():
    print("gates 10 mV above the tail act as vctrl 10 mV lower")
    table = oscillation(lambda t: 2.4e9, 5e-9, gate_offset=0.01)
    edges = osc.cycles(table, 1e-9)
    assert osc.effective_control(table, edges) == pytest.approx(0.89, abs=1e-6)
    table = oscillation(lambda t: 2.4e9, 5e-9, gate_offset=-0.01)
    assert osc.effective_control(table, edges) == pytest.approx(0.91, abs=1e-6)


def test_cycles_count_the_tank_frequency():
    print("a 2.4 GHz tank gives edges 1/2.4 GHz apart")
    table = oscillation(lambda t: 2.4e9, 10e-9)
    edges = osc.cycles(table, 1e-9)
    assert np.diff(edges) == pytest.approx(1 / 2.4e9, rel=1e-4, abs=0)
    table["osc_n"] = table["osc_p"].copy()
    with pytest.raises(SimulationError):
        osc.cycles(table)


def test_local_fit_recovers_a_parabola_and_its_sign():
    print("f = 2.4 GHz + 60 MHz/V (v - 0.9) - 40 MHz/V^2 (v - 0.9)^2, then with the slope negated")
    control = np.linspace(0.3, 1.5, 200)
    for sign in (1, -1):
        freq = 2.4e9 + sign * 60e6 * (control - 0.9) - 40e6 * (control - 0.9) ** 2
        values, slopes = osc.local_fit(control, freq, [0.4, 0.9, 1.4])
        assert values == pytest.approx(2.4e9 + sign * 60e6 * np.array([-0.5, 0, 0.5]) - 40e6 * 0.25 * np.array([1, 0, 1]),
                                       rel=1e-9)
        assert slopes == pytest.approx(sign * 60e6 - 80e6 * np.array([-0.5, 0, 0.5]), rel=1e-6)


def test_local_fit_refuses_far_targets_and_garbled_input():
    control = np.linspace(0.4, 1.4, 50)
    freq = 2.4e9 + 60e6 * control
    with pytest.raises(MeasurementError):
        osc.local_fit(control, freq, [1.6])
    with pytest.raises(MeasurementError):
        osc.local_fit(control[:5], freq[:5], [0.9])
    with pytest.raises(MeasurementError):
        osc.local_fit(control, np.where(control > 1, np.nan, freq), [0.9])
    with pytest.raises(MeasurementError):
        osc.local_fit(np.full(50, 0.9), freq, [0.9])


def test_fit_step_recovers_ratio_time_constant_and_sign():
    print("a 1.6 MHz step, 88% at once and the rest with 6 ns, rising and falling")
    time = np.arange(10e-9, 70e-9, 0.42e-9)
    for size in (1.6e6, -1.6e6):
        freq = osc.step_response(time, 30e-9, 2.4e9, size, 0.88, 6e-9)
        freq0, step, ratio, tau = osc.fit_step(time, freq, 30e-9)
        assert freq0 == pytest.approx(2.4e9, abs=1e3)
        assert step == pytest.approx(size, rel=1e-3)
        assert ratio == pytest.approx(0.88, abs=1e-3)
        assert tau == pytest.approx(6e-9, rel=1e-2)


def test_fit_step_refuses_a_flat_record_and_missing_cycles():
    time = np.arange(10e-9, 70e-9, 0.42e-9)
    with pytest.raises(MeasurementError):
        osc.fit_step(time, np.full_like(time, 2.4e9), 30e-9)
    with pytest.raises(MeasurementError):
        osc.fit_step(time[time > 29e-9], np.full(np.sum(time > 29e-9), 2.4e9), 30e-9)


def test_oxide_stress_picks_the_worst_device_in_either_order():
    print("a gate 1.2 V above vctrl on one side and 1.4 V on the other")
    table = oscillation(lambda t: 2.4e9, 2e-9)
    size = table["time"].size
    table.update({"vdd": np.full(size, 1.8), "xvco.tail_diode": np.full(size, 0.6),
                  "xvco.switch0": np.zeros(size), "xvco.switch1": np.zeros(size), "xvco.switch2": np.zeros(size)})
    for unit in osc.BANK_UNITS:
        table[f"xvco.{unit}.plate_p"] = np.full(size, 1.3)
        table[f"xvco.{unit}.plate_n"] = np.full(size, 1.3)
    for first, second in ((1.2, 1.4), (1.4, 1.2)):
        table["xvco.gate_p"] = table["vctrl"] + first
        table["xvco.gate_n"] = table["vctrl"] + second
        stress = osc.oxide_stress(table)
        assert stress["varactor_p"] == pytest.approx(first)
        assert stress["varactor_n"] == pytest.approx(second)
        assert max(stress.values()) == pytest.approx(1.4)
    assert stress["switch_xu0"] == pytest.approx(1.3)
    with pytest.raises(MeasurementError):
        osc.oxide_stress(table, np.zeros(size, dtype=bool))
    del table["xvco.switch2"]
    with pytest.raises(KeyError):
        osc.oxide_stress(table)


def test_tail_margin_is_drain_voltage_less_saturation_voltage():
    print("1.8 V supply, tail at 1.3 V and 0.2 V of saturation voltage leave 0.3 V")
    time = np.linspace(0.0, 10e-9, 101)
    table = {"time": time, "vdd": np.full_like(time, 1.8), "xvco.tail": np.full_like(time, 1.3)}
    for saturation in (0.2, -0.2):
        table["@m.xvco.xtail.msky130_fd_pr__pfet_01v8[vdsat]"] = np.full_like(time, saturation)
        assert osc.tail_margin(table, 2e-9, 8e-9) == pytest.approx(0.3)
    with pytest.raises(MeasurementError):
        osc.tail_margin(table, 8e-9, 12e-9)
    del table["xvco.tail"]
    with pytest.raises(KeyError):
        osc.tail_margin(table, 2e-9, 8e-9)


def test_band_bits_in_order_and_out_of_range():
    assert osc._bits(6) == {"band0": 0, "band1": 1, "band2": 1}
    assert osc._bits(1) == {"band0": 1, "band1": 0, "band2": 0}
    with pytest.raises(ValueError):
        osc._bits(8)


def test_nearest_bands_from_either_side_in_any_order():
    print("2.41 GHz above and 2.395 GHz below 2.4 GHz, the one below nearer")
    frequencies = {0: 2.48e9, 1: 2.44e9, 2: 2.41e9, 3: 2.395e9, 4: 2.36e9}
    assert osc.nearest_bands(frequencies, 2.4e9) == [3, 2]
    assert osc.nearest_bands(dict(reversed(list(frequencies.items()))), 2.4e9) == [3, 2]
    frequencies[2] = 2.402e9
    assert osc.nearest_bands(frequencies, 2.4e9) == [2, 3]


def test_nearest_bands_with_one_side_missing_or_a_garbled_value():
    assert osc.nearest_bands({0: 2.2e9, 1: 2.3e9}, 2.4e9) == [1]
    assert osc.nearest_bands({0: 2.5e9, 1: 2.45e9}, 2.4e9) == [1]
    with pytest.raises(MeasurementError):
        osc.nearest_bands({0: 2.5e9, 1: float("nan")}, 2.4e9)
    with pytest.raises(MeasurementError):
        osc.nearest_bands({}, 2.4e9)


class Window:
    window = (0.4, 1.4)


def synthetic_oscillator(monkeypatch, gain, top=2.47e9, step=0.015, slopes=None):
    """Bands f = top (1 - step)^band + gain (v - 0.9), or each band's own gain; returns the swept bands.

    The short runs read 500 ppm low, as a run still settling from its start does.
    """
    slopes = slopes or {}
    swept = []

    def line(band, vctrl):
        return top * (1 - step) ** band + slopes.get(band, gain) * (vctrl - 0.9)

    def start_frequency(corner, folder, band, vctrl):
        return line(band, vctrl) * (1 - 500e-6)

    def sweep(corner, folder, band, points, probe=0):
        swept.append(band)
        volts = np.linspace(0.4, 1.4, points)
        return [osc.Point(band, vctrl, line(band, vctrl), slopes.get(band, gain), 0.5, 2e-3, 0.75)
                for vctrl in volts], None

    monkeypatch.setattr(osc, "start_frequency", start_frequency)
    monkeypatch.setattr(osc, "_sweep", sweep)
    return swept


@pytest.mark.parametrize("gain", [72e6, -72e6, 144e6])
def test_oscillator_gain_on_synthetic_bands(monkeypatch, gain):
    print(f"eight bands 1.5% apart with {gain / 1e6:+.0f} MHz/V: the band locking nearest 0.9 V and its gain")
    swept = synthetic_oscillator(monkeypatch, gain)
    lines = {band: 2.47e9 * 0.985 ** band for band in range(8)}
    locks = {band: 0.9 + (2.4e9 - value) / gain for band, value in lines.items()}
    expected = min((band for band in locks if 0.4 <= locks[band] <= 1.4), key=lambda band: abs(locks[band] - 0.9))
    band, vctrl, measured = osc.oscillator_gain(Window(), "unused")
    assert band == expected
    assert vctrl == pytest.approx(locks[expected], abs=1e-3)
    assert measured == pytest.approx(gain, rel=1e-6)
    assert swept[0] == expected


def test_oscillator_gain_sweeps_both_bands_near_a_tie(monkeypatch):
    print("band 0 nearer 2.4 GHz at 70 MHz/V, band 1 farther at 80 MHz/V but locking nearer the centre")
    swept = synthetic_oscillator(monkeypatch, 0.0, top=2.4175e9, slopes={0: 70e6, 1: 80e6})
    locks = {0: 0.9 + (2.4e9 - 2.4175e9) / 70e6, 1: 0.9 + (2.4e9 - 2.4175e9 * 0.985) / 80e6}
    band, vctrl, gain = osc.oscillator_gain(Window(), "unused")
    assert sorted(swept) == [0, 1]
    assert (band, gain) == (1, pytest.approx(80e6))
    assert vctrl == pytest.approx(locks[1], abs=1e-3)
    assert abs(locks[1] - 0.9) < abs(locks[0] - 0.9)


def test_oscillator_gain_sweeps_one_band_far_from_a_tie(monkeypatch):
    print("band 3 locks near the centre, so band 2 is left unswept")
    swept = synthetic_oscillator(monkeypatch, 72e6, top=2.4e9 / 0.985 ** 3)
    band, vctrl, _ = osc.oscillator_gain(Window(), "unused")
    assert swept == [3]
    assert (band, vctrl) == (3, pytest.approx(0.9, abs=1e-3))


def test_oscillator_gain_fails_when_no_band_locks_in_the_window(monkeypatch):
    synthetic_oscillator(monkeypatch, 5e6)
    with pytest.raises(MeasurementError):
        osc.oscillator_gain(Window(), "unused")


def test_a_band_swept_twice_in_one_folder_runs_once(monkeypatch, tmp_path):
    print("the settle bench asks for its lock band's curve after the gain search has swept it")
    runs = []

    class Named(Window):
        name = "tt"

    def run_sweep(corner, folder, band, points, probe):
        runs.append((folder, band, points, probe))
        return [osc.Point(band, 0.9, 2.4e9, 60e6, 0.5, 2e-3, 0.75)], None

    monkeypatch.setattr(osc, "_run_sweep", run_sweep)
    monkeypatch.setattr(osc, "_SWEEPS", {})
    first = osc._sweep(Named(), tmp_path, 3, 11)
    again = osc._sweep(Named(), tmp_path, 3, 11)
    other = osc._sweep(Named(), tmp_path / "other", 3, 11)
    probed = osc._sweep(Named(), tmp_path, 3, 11, probe=1)
    assert again is first
    assert other is not first and probed is not first
    assert len(runs) == 3


@pytest.mark.parametrize("turn", [1.3, 0.6])
def test_top_of_band_0_is_the_highest_point_of_its_sweep(monkeypatch, turn):
    print(f"band 0 peaking at {turn} V and falling either side: its highest frequency, and band 0 alone swept")
    swept = []

    def sweep(corner, folder, band, points, probe=0):
        swept.append(band)
        volts = np.linspace(0.4, 1.4, points)
        return [osc.Point(band, vctrl, 2.45e9 - 50e6 * (vctrl - turn) ** 2, 0.0, 0.5, 2e-3, 0.75)
                for vctrl in volts], None

    monkeypatch.setattr(osc, "_sweep", sweep)
    assert osc.top(Window(), "unused") == pytest.approx(2.45e9, abs=1.0)
    assert swept == [0]


def test_top_of_band_0_fails_when_the_sweep_fails(monkeypatch):
    def sweep(corner, folder, band, points, probe=0):
        raise SimulationError("band 0: 3 cycles, the oscillator has stopped")

    monkeypatch.setattr(osc, "_sweep", sweep)
    with pytest.raises(SimulationError):
        osc.top(Window(), "unused")

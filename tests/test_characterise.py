# Model bench measurement tests

import math
import re

import numpy as np
import pytest

from nerquad import characterise
from nerquad.measure import MeasurementError
from nerquad.model import Filter, ModelError, Pump, Tuning, detector_current, pumped_vpump as pulses

VDD = 1.8
EDGE = 20e-12


def square(time, intervals, high=VDD):
    """A waveform high over each (rise, fall) interval, crossing half way at its ends, with edges of EDGE."""
    value = np.zeros_like(time)
    for rise, fall in intervals:
        up = np.clip((time - rise) / EDGE + 0.5, 0, 1)
        down = np.clip((time - fall) / EDGE + 0.5, 0, 1)
        value = np.maximum(value, high * (up - down))
    return value


def ideal_detector(offsets, both_on, delay_up, delay_dn, swap_flags=False):
    """Waveforms of an ideal type-4 detector with flag samplers, as the timing run writes them."""
    time = np.arange(0, characterise.TIMING_FIRST + offsets.size * 1e-8 + 5e-9, 5e-12)
    ref, fb, up, dn, up_late, dn_late = [], [], [], [], [], []
    up_level = dn_level = 0
    for index, offset in enumerate(offsets):
        t_ref = characterise.TIMING_FIRST + index * 1e-8
        t_fb = t_ref + offset
        end = max(t_ref, t_fb) + both_on
        ref.append((t_ref, t_ref + 4e-9))
        fb.append((t_fb, t_fb + 4e-9))
        up.append((t_ref, end))
        dn.append((t_fb, end))

        # Sample each flag at its delay after its own edge
        up_level = int(end > t_ref + delay_up)
        dn_level = int(end > t_fb + delay_dn)
        up_late.append((t_ref + delay_up, t_ref + 1e-8 + delay_up) if up_level else None)
        dn_late.append((t_fb + delay_dn, t_fb + 1e-8 + delay_dn) if dn_level else None)
    flags = {"v(up_late)": [i for i in up_late if i], "v(dn_late)": [i for i in dn_late if i]}
    if swap_flags:
        flags = {"v(up_late)": flags["v(dn_late)"], "v(dn_late)": flags["v(up_late)"]}
    table = {"time": time, "v(ref)": square(time, ref), "v(fb)": square(time, fb),
             "v(up)": square(time, up), "v(dn)": square(time, dn)}
    table.update({name: square(time, intervals) for name, intervals in flags.items()})
    return table


# Pump

def test_pump_from_sweeps_keeps_the_signs():
    sweep = np.linspace(0, 1.8, 37)
    up = {"v-sweep": sweep, "i(vout)": 500e-6 * np.minimum(1, (1.8 - sweep) / 0.3)}
    dn = {"v-sweep": sweep, "i(vout)": -480e-6 * np.minimum(1, sweep / 0.3)}
    pump = characterise.pump_from_sweeps(up, dn)
    print(f"  icp at 0.9 V {pump.icp(0.9) * 1e6:.1f} uA, up at 1.7 V {pump.up(1.7) * 1e6:.1f} uA")
    assert pump.icp(0.9) == pytest.approx(490e-6, rel=1e-12, abs=0)
    assert pump.up(1.7) == pytest.approx(500e-6 / 3, rel=1e-9, abs=0)
    assert pump.dn(0.1) == pytest.approx(-160e-6, rel=1e-9, abs=0)

    # Check that a swapped pump keeps its signs and gives a negative gain
    swapped = characterise.pump_from_sweeps({"v-sweep": sweep, "i(vout)": dn["i(vout)"]},
                                            {"v-sweep": sweep, "i(vout)": up["i(vout)"]})
    assert swapped.icp(0.9) == pytest.approx(-490e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("damage", ["same sign", "other sweep", "missing column"])
def test_pump_from_sweeps_refuses_bad_sweeps(damage):
    sweep = np.linspace(0, 1.8, 37)
    up = {"v-sweep": sweep, "i(vout)": np.full(37, 500e-6)}
    dn = {"v-sweep": sweep, "i(vout)": np.full(37, -500e-6)}
    if damage == "same sign":
        dn["i(vout)"] = -dn["i(vout)"]
    elif damage == "other sweep":
        dn["v-sweep"] = sweep * 1.01
    else:
        del dn["i(vout)"]
    print(f"  {damage} is refused")
    with pytest.raises(MeasurementError):
        characterise.pump_from_sweeps(up, dn)


# Detector timing

def test_timing_source_places_each_feedback_edge():
    text = characterise.timing_source(VDD)
    values = [float(value) for value in re.search(r"pwl\((.*)\)", text).group(1).split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rises = times[1:][(levels[:-1] == 0) & (levels[1:] == VDD)]
    print(f"  {rises.size} feedback edges, first ramps end (ns from their reference ramp's start):",
          np.round((rises[:5] - characterise.TIMING_FIRST - np.arange(5) * 1e-8) * 1e9, 3))
    assert rises.size == characterise.TIMING_OFFSETS.size
    # Each ramp ends one edge time after it starts, where the reference's own ramp starts
    offsets = rises - characterise.TIMING_EDGE - characterise.TIMING_FIRST - np.arange(rises.size) * 1e-8
    assert offsets == pytest.approx(characterise.TIMING_OFFSETS, abs=1e-15)
    assert np.all(np.diff(times) >= 0)


def test_detector_timing_of_an_ideal_detector():
    # Windows of 1.05 ns (up) and 0.75 ns (dn) lie between the swept lags of 0.9 and 1.1, and 0.7 and 0.9
    table = ideal_detector(characterise.TIMING_OFFSETS, 0.45e-9, 1.5e-9, 1.2e-9)
    result = characterise.detector_timing(table, VDD)
    print("  ideal detector:", {key: round(value * 1e9, 4) for key, value in result.items()})
    assert result["both_on"] == pytest.approx(0.45e-9, abs=2e-12)
    assert result["window_up"] == pytest.approx(1.0e-9, abs=2e-12)
    assert result["window_dn"] == pytest.approx(0.8e-9, abs=2e-12)


def test_both_on_alone_from_the_short_timing_run():
    offsets = characterise.TIMING_OFFSETS[np.abs(characterise.TIMING_OFFSETS) <= characterise.BOTH_ON_OFFSET]
    table = ideal_detector(offsets, 0.45e-9, 1.5e-9, 1.2e-9)
    result = characterise.detector_timing(table, VDD, offsets.size, windows=False)
    print(f"  offsets {np.round(offsets * 1e9, 2)} ns: both-on {result['both_on'] * 1e9:.4f} ns")
    assert offsets.size == 5 and set(result) == {"both_on", "input_skew"}
    assert result["both_on"] == pytest.approx(0.45e-9, abs=2e-12)
    assert result["input_skew"] == pytest.approx(0.0, abs=0.5e-12)
    with pytest.raises(MeasurementError, match="expected"):
        characterise.detector_timing(table, VDD, windows=False)


def test_detector_timing_refuses_swapped_flags_and_a_window_out_of_range():
    print("  flags swapped between up and dn")
    with pytest.raises(MeasurementError, match="other sign"):
        characterise.detector_timing(ideal_detector(characterise.TIMING_OFFSETS, 0.45e-9, 1.5e-9, 1.2e-9,
                                                    swap_flags=True), VDD)
    print("  a window wider than every swept offset")
    with pytest.raises(MeasurementError, match="does not change"):
        characterise.detector_timing(ideal_detector(characterise.TIMING_OFFSETS, 0.45e-9, 3e-9, 1.2e-9), VDD)


def test_detector_timing_refuses_missing_edges():
    table = ideal_detector(characterise.TIMING_OFFSETS, 0.45e-9, 1.5e-9, 1.2e-9)
    short = {name: values[:values.size // 2] for name, values in table.items()}
    with pytest.raises(MeasurementError, match="expected"):
        characterise.detector_timing(short, VDD)
    del table["v(dn_late)"]
    with pytest.raises(MeasurementError, match="lacks"):
        characterise.detector_timing(table, VDD)


def test_cycle_currents_of_an_ideal_detector():
    # Up sources 500 uA and dn sinks 450 uA, so a factor of 2 or a swapped sign shows
    table = ideal_detector(characterise.TIMING_OFFSETS, 0.45e-9, 1.5e-9, 1.2e-9)
    table["i(vout)"] = (500e-6 * table["v(up)"] - 450e-6 * table["v(dn)"]) / VDD
    offsets, currents = characterise.cycle_currents(table, VDD)
    pump = Pump([0.0, 1.8], [500e-6, 500e-6], [-450e-6, -450e-6])
    expected = detector_current(pump, 0.9, characterise.TIMING_OFFSETS, 100e6, 0.45e-9)
    print("  currents (uA) at", np.round(offsets * 1e9, 2), ":", np.round(currents * 1e6, 2))
    assert offsets == pytest.approx(characterise.TIMING_OFFSETS, abs=2e-12)
    assert currents == pytest.approx(expected, abs=0.2e-6)
    assert np.all(currents[offsets > 0.3e-9] > 0) and np.all(currents[offsets < -0.3e-9] < 0)


def test_cycle_currents_refuse_a_missing_current_and_an_offset_past_the_window():
    table = ideal_detector(characterise.TIMING_OFFSETS, 0.45e-9, 1.5e-9, 1.2e-9)
    with pytest.raises(MeasurementError, match="lacks"):
        characterise.cycle_currents(table, VDD)
    offsets = characterise.TIMING_OFFSETS.copy()
    offsets[3] = 3.2e-9
    table = ideal_detector(offsets, 0.45e-9, 1.5e-9, 1.2e-9)
    table["i(vout)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError, match="charge window"):
        characterise.cycle_currents(table, VDD)


# Start-up

def start_run(bias_tau=80e-9, park_tau=150e-9, ref_ok_delay=40e-9):
    time = np.arange(0, 2e-6, 0.5e-9)
    enable, cal = characterise.START_ENABLE, characterise.START_CAL
    current = np.where(time > enable, 20e-6 * (1 - np.exp(-(time - enable) / bias_tau)), 0.0)
    vpark = np.full(time.size, 1.19)
    c1top = np.where(time > cal, 1.19 * (1 - np.exp(-(time - cal) / park_tau)), 0.0)
    edges = [(5e-9 + k * 1e-8, 10e-9 + k * 1e-8) for k in range(30)]
    last = edges[-1][0]
    return {"time": time, "i(vmvco)": current, "v(vpark)": vpark, "v(xlf.c1top)": c1top,
            "v(ref)": square(time, edges), "v(ref_ok)": square(time, [(8e-9, last + ref_ok_delay)])}


def settling_time(tau):
    """When A (1 - exp(-t/tau)) last comes within 1% of its value at cal."""
    span = characterise.START_CAL - characterise.START_ENABLE
    return -tau * math.log(0.01 * (1 - math.exp(-span / tau)) + math.exp(-span / tau))


def test_start_timing_known_constants():
    result = characterise.start_timing(start_run(), VDD)
    print("  start:", {key: round(value * 1e9, 3) if key != "vpark" else value for key, value in result.items()})
    assert result["bias_start"] == pytest.approx(settling_time(80e-9), abs=1e-9)
    assert result["park_tau"] == pytest.approx(150e-9, abs=1e-9)
    assert result["ref_ok_delay"] == pytest.approx(40e-9, abs=0.1e-9)

    # Check that the two time constants are not taken for each other
    swapped = characterise.start_timing(start_run(bias_tau=150e-9, park_tau=80e-9), VDD)
    assert swapped["park_tau"] == pytest.approx(80e-9, abs=1e-9)
    assert swapped["bias_start"] == pytest.approx(settling_time(150e-9), abs=1e-9)


@pytest.mark.parametrize("damage", ["no park", "ref_ok stuck low", "missing vpark"])
def test_start_timing_refuses_a_broken_run(damage):
    table = start_run()
    if damage == "no park":
        table["v(xlf.c1top)"] = np.zeros_like(table["time"])
    elif damage == "ref_ok stuck low":
        table["v(ref_ok)"] = np.zeros_like(table["time"])
    else:
        del table["v(vpark)"]
    print(f"  {damage} is refused")
    with pytest.raises(MeasurementError):
        characterise.start_timing(table, VDD)


# Loop figures

def test_step_figures_of_a_damped_ring():
    times = np.arange(200) * 1e-8
    step = 300e-12
    decay, ring = 0.3e-6, 2 * np.pi * 1.5e6
    errors = -step * np.exp(-times / decay) * np.cos(ring * times)
    overshoot, settle = characterise.step_figures(times, errors, step)
    expected_peak = 100 * np.max(errors) / step
    print(f"  overshoot {overshoot:.2f}% (peak {expected_peak:.2f}%), settled at {settle * 1e9:.0f} ns")
    assert overshoot == pytest.approx(expected_peak, rel=1e-12)
    outside = np.nonzero(np.abs(errors - np.mean(errors[-20:])) > 0.1 * step)[0]
    assert settle == pytest.approx(times[outside[-1] + 1], abs=1e-12)

    # Check the sign: a negative step overshoots the other way
    overshoot_negative, _ = characterise.step_figures(times, -errors, -step)
    assert overshoot_negative == pytest.approx(overshoot, rel=1e-12)


def test_step_figures_count_a_static_offset_and_no_overshoot():
    times = np.arange(100) * 1e-8
    step = 300e-12
    decaying = -step * np.exp(-times / 50e-9)
    overshoot, settle = characterise.step_figures(times, decaying + 6e-12, step)
    print(f"  no ring, 6 ps offset: overshoot {overshoot:.2f}%, settled at {settle * 1e9:.0f} ns")
    assert overshoot == pytest.approx(2.0, abs=0.01)
    assert settle == pytest.approx(times[np.nonzero(np.abs(decaying) > 0.1 * step)[0][-1] + 1], abs=1e-12)
    assert characterise.step_figures(times, decaying - 6e-12, step)[0] == 0.0


def test_step_figures_refuse_bad_records():
    times = np.arange(100) * 1e-8
    for errors in (np.zeros(100), np.full(100, np.nan), np.ones(10)):
        with pytest.raises(MeasurementError):
            characterise.step_figures(times[:errors.size], errors, 300e-12)


def test_lock_range_below_vpark_for_a_positive_gain():
    vctrl = np.linspace(0.4, 1.4, 11)
    tunings = [Tuning(vctrl, 2.4e9 * 1.015 ** (3 - code) + 60e6 * (vctrl - 0.85)) for code in range(8)]
    vpark = 1.2
    low, high = characterise.lock_range(tunings, vpark)

    # Band c meets band c+1's frequency at vpark one centre step below vpark
    centres = [2.4e9 * 1.015 ** (3 - code) for code in range(8)]
    steps = [(centres[code] - centres[code + 1]) / 60e6 for code in range(7)
             if abs((centres[code + 1] + 60e6 * (vpark - 0.85)) / 2.4e9 - 1) <= 0.025]
    print(f"  lock points from {low:.4f} to {high:.4f} V, widest band step {max(steps):.4f} V")
    assert high == vpark
    assert vpark - low == pytest.approx(max(steps), rel=1e-9)
    with pytest.raises(ModelError):
        characterise.lock_range(tunings, vpark, f_target=3e9)


# Pulsed pump and the detector's skew

def test_input_skew_from_each_inputs_own_output():
    # up follows the reference by 649 ps and dn the feedback by 638 ps, as in the edge run at tt
    reference = np.array([15.5e-9, 25.5e-9])
    feedback = reference + 0.55e-9
    skew = characterise.input_skew(reference, reference + 649e-12, feedback, feedback + 638e-12)
    print(f"  input skew {skew * 1e12:.2f} ps")
    assert skew == pytest.approx(11e-12, abs=1e-15)


def test_input_skew_refuses_outputs_that_do_not_follow():
    reference = np.array([15.5e-9, 25.5e-9, 35.5e-9])
    with pytest.raises(MeasurementError, match="dn rose after 0 of 3"):
        characterise.input_skew(reference, reference + 0.6e-9, reference, reference + 3e-9)


def test_pulsed_pump_recovers_the_pulsed_currents_and_the_skew():
    # DC sweeps 3% apart and 5% high; in pulses up gives 490 uA, dn 485 uA, and the detector acts 6 ps late
    dc = Pump([0.4, 0.9, 1.4], [515e-6, 520e-6, 516e-6], [-503e-6, -505e-6, -506e-6])
    true = Pump([0.4, 0.9, 1.4], [490e-6] * 3, [-485e-6] * 3)
    offsets = characterise.TIMING_OFFSETS[np.abs(characterise.TIMING_OFFSETS) <= characterise.BOTH_ON_OFFSET]
    currents = detector_current(true, 0.9, offsets, 100e6, 0.42e-9, 6e-12)
    pulsed, skew, (q0, i_up, i_dn) = characterise.pulsed_pump(dc, offsets, currents, 0.42e-9, 0.9)
    print(f"  up {i_up * 1e6:.2f} uA, dn {i_dn * 1e6:.2f} uA, {q0 * 1e15:.3f} fC at zero, skew {skew * 1e12:.3f} ps")
    # One intercept for both sides leaves (i_up - i_dn) * skew, 0.03 fC here, to the least squares
    assert pulsed.up(0.9) == pytest.approx(490e-6, rel=2e-4)
    assert pulsed.dn(0.9) == pytest.approx(-485e-6, rel=2e-4)
    assert skew == pytest.approx(6e-12, abs=0.2e-12)

    # The DC curves keep their shape in vpump, and the pulsed detector gives the measured currents back
    assert pulsed.up(0.4) / pulsed.up(0.9) == pytest.approx(515 / 520)
    assert detector_current(pulsed, 0.9, offsets, 100e6, 0.42e-9, skew) == pytest.approx(currents, abs=0.01e-6)


def test_pulsed_pump_refuses_too_few_points_and_a_current_far_from_its_sweep():
    dc = Pump([0.4, 1.4], [500e-6] * 2, [-500e-6] * 2)
    offsets = np.array([0.0, 0.5e-9, 0.7e-9, -0.5e-9])
    with pytest.raises(MeasurementError, match="two lags and two leads"):
        characterise.pulsed_pump(dc, offsets, detector_current(dc, 0.9, offsets, 100e6, 0.4e-9), 0.4e-9, 0.9)
    offsets = np.array([0.0, 0.5e-9, 0.7e-9, -0.5e-9, -0.7e-9])
    half = Pump([0.4, 1.4], [250e-6] * 2, [-500e-6] * 2)
    with pytest.raises(MeasurementError, match="more than 25%"):
        characterise.pulsed_pump(dc, offsets, detector_current(half, 0.9, offsets, 100e6, 0.4e-9), 0.4e-9, 0.9)


# Conducting branches

def test_conducting_source_drives_each_branch_over_its_windows():
    text = characterise.conducting_source(VDD, 0.4e-9)
    sources = dict(re.findall(r"^v(\w+) \w+ 0 pwl\(([^)]*)\)$", text, re.MULTILINE))
    assert sorted(sources) == ["dn", "dnb", "up", "upb"]
    up, dn = characterise.conducting_windows(0.4e-9)
    print(f"  up windows {np.round(np.array(up) * 1e9, 3)} ns")
    for name, windows in (("up", up), ("dn", dn)):
        values = np.array(sources[name].split(), dtype=float).reshape(-1, 2)
        complement = np.array(sources[name + "b"].split(), dtype=float).reshape(-1, 2)
        assert complement[:, 0] == pytest.approx(values[:, 0], rel=1e-6, abs=0)
        assert complement[:, 1] == pytest.approx(VDD - values[:, 1])

        # Each window runs between the half-way points of its edges
        time = np.arange(0, 90e-9, 1e-12)
        level = np.interp(time, values[:, 0], values[:, 1]) > VDD / 2
        rises, falls = time[1:][np.diff(level.astype(int)) > 0], time[1:][np.diff(level.astype(int)) < 0]
        assert rises == pytest.approx([start for start, _ in windows], abs=2e-12)
        assert falls == pytest.approx([stop for _, stop in windows], abs=2e-12)

    # dn leads the first three pulses by the step, and up the last three
    assert [up[k][0] - dn[k][0] for k in range(3)] == pytest.approx([characterise.STEP] * 3, rel=1e-6, abs=0)
    assert [dn[k][0] - up[k][0] for k in range(3, 6)] == pytest.approx([characterise.STEP] * 3, rel=1e-6, abs=0)


def test_conducting_from_table_recovers_known_branches():
    filter = Filter(r1=8e3, c1=70e-12, c2=1.2e-12, r3=6e3, c3=0.8e-12)
    pump = Pump([0.4, 0.9, 1.4], [480e-6, 500e-6, 490e-6], [-470e-6, -495e-6, -505e-6])
    up, dn = characterise.conducting_windows(0.4e-9)
    time = np.arange(characterise.CONDUCTING_FIRST, 96e-9, characterise.CONDUCTING_SAMPLE)
    table = {"time": time, "v(vpump)": pulses(filter, pump, (0.15e-12, 0.35e-12), time, up, dn, 0.9)}
    c_up, c_dn, residual = characterise.conducting_from_table(table, filter, pump, 0.4e-9, 0.9)
    print(f"  up {c_up * 1e12:.4f} pF, dn {c_dn * 1e12:.4f} pF, residual {residual * 1e6:.3f} uV")
    assert c_up == pytest.approx(0.15e-12, rel=1e-3, abs=0)
    assert c_dn == pytest.approx(0.35e-12, rel=1e-3, abs=0)
    assert residual < 1e-6


def test_conducting_from_table_refuses_a_short_run_and_a_missing_node():
    filter = Filter(r1=8e3, c1=70e-12, c2=1.2e-12, r3=6e3, c3=0.8e-12)
    pump = Pump([0.4, 1.4], [500e-6] * 2, [-500e-6] * 2)
    time = np.arange(0, 60e-9, 10e-12)
    with pytest.raises(MeasurementError, match="ends at 60.0 ns"):
        characterise.conducting_from_table({"time": time, "v(vpump)": np.full_like(time, 0.9)}, filter, pump,
                                           0.4e-9, 0.9)
    with pytest.raises(MeasurementError, match="lacks"):
        characterise.conducting_from_table({"time": time}, filter, pump, 0.4e-9, 0.9)

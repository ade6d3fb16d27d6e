# Pump bench measurement tests

import numpy as np
import pytest

from nerquad.measure import MeasurementError
from nerquad.pump import (beyond_worst, cycle_charge, edge_control, edge_latencies, flags_after, next_runs,
                          overlap_time, peak_admittance, pin_offset, read_points, ripple_tone, secant_zero,
                          source_starts, with_control, zero_offset)
from nerquad import osc, pump
from nerquad.spice import ROOT, SimulationError

PERIOD = 10e-9


# Charge of one cycle

def pulse_train(amplitude, width, delay, cycles=3, points_per_cycle=2000):
    """A current of amplitude for width at delay into every 10 ns cycle, with 20 ps edges."""
    time = np.linspace(0.0, cycles * PERIOD, cycles * points_per_cycle + 1)
    phase = np.mod(time - delay, PERIOD)
    rise = np.clip(phase / 20e-12, 0.0, 1.0)
    fall = np.clip((width - phase) / 20e-12 + 1.0, 0.0, 1.0)
    return time, amplitude * np.minimum(rise, fall)


def test_cycle_charge_is_the_pulse_area():
    print("500 uA for 1 ns each cycle carries 0.5 pC")
    time, current = pulse_train(500e-6, 1e-9, 2e-9)
    assert cycle_charge(time, current, 1.5e-9) == pytest.approx(0.5e-12, rel=2e-3, abs=0)
    assert cycle_charge(time, current, 11.5e-9) == pytest.approx(0.5e-12, rel=2e-3, abs=0)


def test_cycle_charge_keeps_the_sign_of_a_sink():
    print("-250 uA for 2 ns each cycle carries -0.5 pC, from any start one period long")
    time, current = pulse_train(-250e-6, 2e-9, 2e-9)
    assert cycle_charge(time, current, 1.5e-9) == pytest.approx(-0.5e-12, rel=2e-3, abs=0)
    assert cycle_charge(time, current, 7.0e-9) == pytest.approx(-0.5e-12, rel=2e-3, abs=0)


def test_cycle_charge_refuses_a_window_past_the_end():
    time, current = pulse_train(500e-6, 1e-9, 2e-9, cycles=1)
    with pytest.raises(MeasurementError):
        cycle_charge(time, current, 1.5e-9)


# Zero of the net charge

def test_zero_offset_lies_on_the_up_side_for_a_net_sink():
    print("-5 fC a cycle with 500 uA up and 250 uA dn needs the feedback 10 ps later")
    assert zero_offset(-5e-15, 500e-6, 250e-6) == pytest.approx(10e-12, rel=1e-9, abs=0)


def test_zero_offset_lies_on_the_dn_side_for_a_net_source():
    print("+5 fC a cycle with 500 uA up and 250 uA dn needs the feedback 20 ps earlier")
    assert zero_offset(5e-15, 500e-6, 250e-6) == pytest.approx(-20e-12, rel=1e-9, abs=0)
    assert zero_offset(5e-15, 250e-6, 500e-6) == pytest.approx(-10e-12, rel=1e-9, abs=0)


def test_zero_offset_of_a_balanced_pump_is_zero():
    assert zero_offset(0.0, 500e-6, 500e-6) == 0.0


@pytest.mark.parametrize("charge, up, dn", [
    (float("nan"), 500e-6, 500e-6),
    (1e-15, 0.0, 500e-6),
    (1e-15, 500e-6, -500e-6),
    (1e-15, float("inf"), 500e-6),
])
def test_zero_offset_refuses_bad_input(charge, up, dn):
    print("refused:", charge, up, dn)
    with pytest.raises(MeasurementError):
        zero_offset(charge, up, dn)


def test_zero_offset_matches_a_simulated_detector():
    print("charge from pulse trains: 500 uA up for 1.01 ns against 490 uA dn for 1 ns")
    time, up = pulse_train(500e-6, 1.01e-9, 2e-9)
    _, dn = pulse_train(490e-6, 1.0e-9, 2e-9)
    charge = cycle_charge(time, up - dn, 1.5e-9)
    # 0.505 pC against 0.490 pC leaves 15 fC, which dn at 490 uA takes out in 30.6 ps
    assert zero_offset(charge, 500e-6, 490e-6) == pytest.approx(-15e-15 / 490e-6, rel=0.02, abs=0)


def test_secant_zero_of_a_line():
    print("2 fC at 0 ps and 0.5 fC at -5 ps put the zero at -6.67 ps, in either order")
    assert secant_zero([0.0, -5e-12], [2e-15, 0.5e-15]) == pytest.approx(-20e-12 / 3, rel=1e-9, abs=0)
    assert secant_zero([-5e-12, 0.0], [0.5e-15, 2e-15]) == pytest.approx(-20e-12 / 3, rel=1e-9, abs=0)


def test_secant_zero_beyond_a_bracket():
    print("-1 fC at 10 ps and +3 fC at 30 ps put the zero at 15 ps")
    assert secant_zero([10e-12, 30e-12], [-1e-15, 3e-15]) == pytest.approx(15e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("offsets, charges", [
    ([0.0, 1e-12], [1e-15, -1e-15]),
    ([0.0, 0.0], [1e-15, 2e-15]),
    ([0.0, 1e-12], [1e-15, 1e-15]),
    ([0.0, 1e-12, 2e-12], [1e-15, 2e-15, 3e-15]),
    ([0.0, float("nan")], [1e-15, 2e-15]),
])
def test_secant_zero_refuses_bad_runs(offsets, charges):
    print("refused:", offsets, charges)
    with pytest.raises(MeasurementError):
        secant_zero(offsets, charges)


# Peak admittance in the loop band

def test_peak_admittance_of_a_capacitor_is_at_the_top_of_the_band():
    print("10 pF reads 628 uS at 10 MHz, the top of the band")
    freq = np.logspace(4, 8, 81)
    admittance = 2j * np.pi * freq * 10e-12
    assert peak_admittance(freq, admittance) == pytest.approx(2 * np.pi * 10e6 * 10e-12, rel=1e-6, abs=0)


def test_peak_admittance_finds_a_resonance_inside_the_band():
    print("a 500 uS peak at 4 MHz over a 20 uS floor")
    freq = np.logspace(4, 8, 401)
    admittance = 20e-6 + 480e-6 / (1 + 1j * 8 * (freq / 4e6 - 4e6 / freq))
    assert peak_admittance(freq, admittance) == pytest.approx(500e-6, rel=1e-2, abs=0)
    assert peak_admittance(freq, admittance, band=(0.3e6, 1e6)) < 100e-6


@pytest.mark.parametrize("freq, admittance", [
    (np.logspace(6, 8, 21), np.ones(21)),
    (np.logspace(4, 6.5, 21), np.ones(21)),
    (np.logspace(4, 8, 21), np.ones(20)),
])
def test_peak_admittance_refuses_a_sweep_that_misses_the_band(freq, admittance):
    with pytest.raises(MeasurementError):
        peak_admittance(freq, admittance)


# Ripple tone

def test_ripple_tone_finds_the_amplitude_under_drift():
    print("0.5 mV tone at 100 MHz on a ramp of 1 V/us")
    time = np.linspace(0.0, 60e-9, 60001)
    value = 0.9 + 1e6 * time + 0.5e-3 * np.sin(2 * np.pi * 100e6 * time + 0.3)
    assert ripple_tone(time, value, 100e6, 4) == pytest.approx(0.5e-3, rel=2e-3, abs=0)


def test_ripple_tone_span_removes_the_oscillator_ripple():
    print("0.2 mV at 100 MHz with 5 mV at 2.4 GHz, averaged over one 2.4 GHz period")
    time = np.linspace(0.0, 60e-9, 240001)
    value = 0.2e-3 * np.cos(2 * np.pi * 100e6 * time) + 5e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    tone = ripple_tone(time, value, 100e6, 4, span=1 / 2.4e9)
    assert tone == pytest.approx(0.2e-3 * np.sinc(100e6 / 2.4e9), rel=1e-2, abs=0)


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


# Pump states from the pump_ac log

# Held states at 0.9 V at tt, and the states that the supply's AC vector set at 0.4 and 1.0 V
STATES = """Circuit: * Nerquad pump output admittance
pump_state idle 1.27676E-15 0.000501233 0.000501179 5.00577E-05
pump_state up 0.000501232 0.000501232 7.70237E-05 5.00577E-05
pump_state dn -0.000501184 4.36107E-05 0.000501184 5.00577E-05
"""
CUT_STATES = {
    "0.4 V": """pump_state idle 3.13813E-12 0.00048387 0.000485328 5.00577E-05
pump_state up 1.47989E-09 5.81594E-09 3.91504E-05 5.00577E-05
pump_state dn -0.000470116 3.19287E-09 0.000485521 5.00577E-05
""",
    "1.0 V": """pump_state idle -5.98632E-13 0.0005021 0.000501856 5.00577E-05
pump_state up 2.24181E-10 4.45838E-09 7.77776E-05 5.00577E-05
pump_state dn -0.000453686 7.37201E-10 0.00050233 5.00577E-05
""",
}


def test_states_are_read_by_name():
    print("idle, up and dn with their output, source, sink and reference currents")
    states = pump.read_states(STATES)
    assert list(states) == ["idle", "up", "dn"]
    assert states["up"]["output"] == pytest.approx(501.232e-6, rel=1e-12, abs=0)
    assert states["dn"]["source"] == pytest.approx(43.6107e-6, rel=1e-12, abs=0)
    assert states["idle"]["reference"] == pytest.approx(50.0577e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("log", [
    STATES.replace("pump_state dn", "pump_point dn"),
    STATES.replace("0.000501232 0.000501232", "0.0005.01232 0.000501232"),
    STATES + "pump_state up 0.0005 0.0005 0.0001 5e-05\n",
    STATES.replace("pump_state idle", "pump_state both"),
    "",
])
def test_states_refuse_a_missing_repeated_or_garbled_line(log):
    with pytest.raises(MeasurementError):
        pump.read_states(log)


def test_held_states_give_icp():
    print("up and dn at 501.2 uA against ten reference units of 50.06 uA")
    icp = pump.check_states(pump.read_states(STATES))
    assert icp == pytest.approx(500.577e-6, rel=1e-12, abs=0)


@pytest.mark.parametrize("point", CUT_STATES)
def test_states_set_from_an_ac_vector_fail(point):
    print(f"at {point}: up with both source switches off, dn with the source cut")
    with pytest.raises(MeasurementError, match="up gives .*dn source carries"):
        pump.check_states(pump.read_states(CUT_STATES[point]))


@pytest.mark.parametrize("old, new, fault", [
    ("up 0.000501232", "up -0.000501232", "up gives"),
    ("dn -0.000501184", "dn -0.000449", "dn gives"),
    ("idle 1.27676E-15", "idle 3e-05", "idle gives"),
    ("idle 1.27676E-15 0.000501233", "idle 1.27676E-15 0.000008", "idle source"),
    ("7.70237E-05", "5e-06", "up sink"),
    ("dn -0.000501184 4.36107E-05 0.000501184 5.00577E-05", "dn -0.000501184 4.36107E-05 0.000501184 0", "reference"),
])
def test_each_wrong_state_is_named(old, new, fault):
    print("wrong:", new)
    with pytest.raises(MeasurementError, match=fault):
        pump.check_states(pump.read_states(STATES.replace(old, new)))


class FakeCorner:
    vdd = 1.8
    header = "header.spice"
    netlist = "cells.spice"

    def __init__(self, folder):
        self.folder = folder


def fake_ac_run(log, decks):
    """A stand-in for ngspice that keeps the deck, writes flat sweeps and returns log."""
    def run(text, name, folder):
        decks.append(text)
        for index, state in enumerate(pump.PUMP_STATES):
            rows = [f"{freq:.6e} {1e-6 * index:.6e} {2 * np.pi * freq * 1e-12:.6e}" for freq in np.logspace(4, 8, 81)]
            (folder / f"pump_ac_{state}.txt").write_text("frequency yr yi\n" + "\n".join(rows) + "\n")
        return log
    return run


def test_output_admittance_fails_the_bench_on_a_wrong_state(tmp_path, monkeypatch):
    print("the sweeps are read only when every state gives its share of Icp")
    decks = []
    monkeypatch.setattr(pump, "run", fake_ac_run(STATES, decks))
    freq, up, dn, idle = pump.output_admittance(FakeCorner(tmp_path), tmp_path, 1.0)
    assert freq.size == 81 and up[0].real == pytest.approx(1e-6, rel=1e-6, abs=0)
    assert ".param vhold=1" in decks[0]
    monkeypatch.setattr(pump, "run", fake_ac_run(CUT_STATES["1.0 V"], decks))
    with pytest.raises(MeasurementError):
        pump.output_admittance(FakeCorner(tmp_path), tmp_path, 1.0)


def test_admittance_deck_sets_the_states_from_the_kept_supply():
    print("no switch is set from $&vdd, which holds the AC vector after an ac run")
    text = (ROOT / "benches" / "pump_ac.sp").read_text()
    alters = [line for line in text.splitlines() if line.split()[:2] in
              (["alter", name] for name in ("vup", "vupb", "vdn", "vdnb"))]
    assert len(alters) == 6
    assert all(line.split("=")[1].strip() in ("0", "$supply") for line in alters)
    assert text.index("set supply") < text.index("ac dec")


# Pump currents from the pump_dc log

LOG = """Circuit: * Nerquad pump currents
pump_point 0.5 0.000489028 0.000490214 0.54869
 Reference value :  0.00000e+00
pump_point 0.9 0.000501232 0.000501184 0.487859
pump_point 1.3 0.000503432 0.000502855 0.368204
"""


def test_points_are_read_in_order():
    print("three points with their up and dn currents")
    table = read_points(LOG, [0.5, 0.9, 1.3])
    assert table[:, 0] == pytest.approx([0.5, 0.9, 1.3])
    assert table[:, 1] == pytest.approx([489.028e-6, 501.232e-6, 503.432e-6], rel=1e-12, abs=0)
    assert table[:, 2] == pytest.approx([490.214e-6, 501.184e-6, 502.855e-6], rel=1e-12, abs=0)


@pytest.mark.parametrize("log, points", [
    (LOG.replace("pump_point 0.9 0.000501232 0.000501184 0.487859\n", ""), [0.5, 0.9, 1.3]),
    (LOG.replace("0.000501232", "0.0005.01232"), [0.5, 0.9, 1.3]),
    (LOG, [0.5, 1.0, 1.5]),
    ("", [0.5, 0.9, 1.3]),
])
def test_points_refuse_a_missing_or_garbled_log(log, points):
    with pytest.raises(MeasurementError):
        read_points(log, points)


# Placing the receiver's and the counter's edges

def edge_table(edges, stop=20e-9, level=1.8, rise=100e-12):
    """Waveforms of time and each named signal rising linearly through half of level at its edge."""
    time = np.linspace(0.0, stop, int(round(stop / 1e-12)) + 1)
    table = {"time": time}
    for name, edge in edges.items():
        table[name] = level * np.clip((time - edge) / rise + 0.5, 0.0, 1.0) if edge is not None else 0.0 * time
    return table


def test_latencies_are_measured_from_each_source_start():
    print("ref at 3.3855 ns from 3 ns, fb at 3.7441 ns from 0.45 ns")
    table = edge_table({"v(ref)": 3.3855e-9, "v(fb)": 3.7441e-9})
    reference, feedback = edge_latencies(table, 3e-9, 0.45e-9, 0.9, first=4.5e-9, earliest=0.45e-9)
    assert reference == pytest.approx(0.3855e-9, abs=0.01e-12)
    assert feedback == pytest.approx(3.2941e-9, abs=0.01e-12)


def test_latencies_skip_an_edge_before_the_source_starts():
    print("a reference pulse from 1 to 2 ns, before its source starts at 3 ns, is not the one placed")
    table = edge_table({"v(ref)": 1e-9, "v(fb)": 3.7441e-9})
    table["v(ref)"] = table["v(ref)"] - edge_table({"v(ref)": 2e-9})["v(ref)"] + edge_table({"v(ref)": 3.4e-9})["v(ref)"]
    assert edge_latencies(table, 3e-9, 0.45e-9, 0.9, first=4.5e-9)[0] == pytest.approx(0.4e-9, abs=0.01e-12)


@pytest.mark.parametrize("edges", [
    {"v(ref)": 3.4e-9, "v(fb)": None},
    {"v(ref)": None, "v(fb)": 3.7e-9},
    {"v(ref)": 3.4e-9, "v(fb)": 4.6e-9},
    {"v(ref)": 5.1e-9, "v(fb)": 3.7e-9},
])
def test_latencies_refuse_a_missing_or_late_edge(edges):
    print("refused:", edges)
    with pytest.raises(MeasurementError):
        edge_latencies(edge_table(edges), 3e-9, 0.45e-9, 0.9, first=4.5e-9, earliest=0.45e-9)


def test_starts_put_the_earlier_edge_at_first_on_either_side():
    print("fb 5 ps late: ref at 7 ns, fb at 7.005 ns; fb 5 ps early: fb at 7 ns, ref at 7.005 ns")
    late = source_starts(5e-12, (0.4e-9, 5.5e-9), first=7e-9)
    early = source_starts(-5e-12, (0.4e-9, 5.5e-9), first=7e-9)
    assert late == pytest.approx((6.6e-9, 1.505e-9), abs=1e-18)
    assert early == pytest.approx((6.605e-9, 1.5e-9), abs=1e-18)


@pytest.mark.parametrize("offset, latencies", [
    (0.0, (0.4e-9, 6.7e-9)),
    (-20e-12, (0.4e-9, 6.55e-9)),
    (0.0, (4.6e-9, 5.5e-9)),
])
def test_starts_refuse_a_clock_or_reference_before_its_quarter_period(offset, latencies):
    print("refused:", offset, latencies)
    with pytest.raises(SimulationError):
        source_starts(offset, latencies, first=7e-9)


def test_pin_offset_keeps_its_sign_in_either_order():
    print("fb 12.3 ps after ref reads +12.3 ps, and ref 12.3 ps after fb reads -12.3 ps")
    late = pin_offset(edge_table({"v(ref)": 7e-9, "v(fb)": 7.0123e-9}), 0.9, first=7e-9)
    early = pin_offset(edge_table({"v(ref)": 7.0123e-9, "v(fb)": 7e-9}), 0.9, first=7e-9)
    assert late == pytest.approx(12.3e-12, abs=0.01e-12)
    assert early == pytest.approx(-12.3e-12, abs=0.01e-12)


@pytest.mark.parametrize("edges", [
    {"v(ref)": 7.05e-9, "v(fb)": 7.06e-9},
    {"v(ref)": 7e-9, "v(fb)": None},
    {"v(ref)": 6.9e-9, "v(fb)": 7.0e-9},
])
def test_pin_offset_refuses_edges_away_from_first(edges):
    print("refused:", edges)
    with pytest.raises(MeasurementError):
        pin_offset(edge_table(edges), 0.9, first=7e-9)


def test_edge_control_places_then_starts_each_source_from_its_delay():
    print("a placement run, then ref and fb 5.72 ps apart either way, the earlier at 7 ns")
    control = edge_control("run", [(0.5, 0.0), (0.855, 5.72e-12), (1.21, -3e-12)], 0.9, first=7e-9)
    lines = control.splitlines()
    assert lines[0] == ".control" and lines[-1] == ".endc"
    trans = [line for line in lines if line.startswith("tran ")]
    assert len(trans) == 4 and float(trans[0].split()[2]) == pytest.approx(7e-9, abs=1e-18)
    assert any(line.startswith("meas tran placefb when v(fb)=0.9 rise=1") for line in lines)
    starts = [line for line in lines if line.startswith("let start")]
    pins = [float(line.split("=")[1].split(" - ")[0]) for line in starts]
    assert pins == pytest.approx([7e-9, 7e-9, 7e-9, 7.00572e-9, 7.003e-9, 7e-9], abs=1e-18)
    assert [line.split(" - ")[1] for line in starts] == ["$referencedelay", "$feedbackdelay"] * 3
    following = [lines[lines.index(line) + 2] for line in starts]
    assert following == ["alter vrefstart dc = $start", "alter vclockstart dc = $start"] * 3
    loads = [float(line.split("=")[1]) for line in lines if line.startswith("alter v.xload.vc1")]
    assert loads == pytest.approx([0.5, 0.855, 1.21], abs=1e-12)
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == [
        "run_place.txt", "run0.txt", "run1.txt", "run2.txt"]


def test_edge_control_takes_known_delays_without_a_placement_run():
    control = edge_control("again", [(0.9, 2e-12)], 0.9, latencies=(0.4e-9, 5.5e-9), first=7e-9)
    lines = control.splitlines()
    assert "set referencedelay = 4e-10" in lines and "set feedbackdelay = 5.5e-09" in lines
    assert sum(line.startswith("tran ") for line in lines) == 1
    assert not any(line.startswith("meas") for line in lines)
    with pytest.raises(SimulationError):
        edge_control("again", [], 0.9, latencies=(0.4e-9, 5.5e-9))


# Runs of the static phase search

SLOPES = {"lo": (300e-6, 250e-6), "mid": (300e-6, 250e-6), "hi": (300e-6, 250e-6)}


def test_next_runs_settle_near_zeros_and_rerun_far_ones():
    print("-1.5 fC at 300 uA up needs 5 ps more, a second run; +0.25 fC at 250 uA dn settles 1 ps earlier")
    runs = {"lo": [(3e-12, 0.25e-15)], "mid": [(-2e-12, -1.5e-15)], "hi": [(1e-12, 1e-18)]}
    settled, following = next_runs(runs, SLOPES, span=1e-12)
    assert settled["lo"] == pytest.approx(2e-12, abs=1e-18)
    assert settled["hi"] == pytest.approx(1e-12, abs=0.01e-12)
    assert following == {"mid": pytest.approx(3e-12, abs=1e-18)}


def test_next_runs_span_is_inclusive_on_either_side():
    runs = {"up": [(0.0, -0.3e-15)], "dn": [(0.0, 0.25e-15)]}
    slopes = {"up": (300e-6, 250e-6), "dn": (300e-6, 250e-6)}
    settled, following = next_runs(runs, slopes, span=1e-12)
    assert settled == {"up": pytest.approx(1e-12, abs=1e-18), "dn": pytest.approx(-1e-12, abs=1e-18)}
    assert following == {}
    settled, following = next_runs(runs, slopes, span=0.99e-12)
    assert settled == {} and set(following) == {"up", "dn"}


def test_next_runs_step_along_the_line_through_the_last_two():
    print("-1 fC at 10 ps and +3 fC at 30 ps put the zero at 15 ps, and +1 fC is not yet below tolerance")
    runs = {"mid": [(0.0, -9e-15), (10e-12, -1e-15), (30e-12, 3e-15)]}
    settled, following = next_runs(runs, {"mid": (300e-6, 250e-6)}, span=0.0)
    assert settled == {} and following["mid"] == pytest.approx(15e-12, abs=1e-18)
    settled, following = next_runs(runs, {"mid": (300e-6, 250e-6)}, span=0.0, last=True)
    assert settled["mid"] == pytest.approx(15e-12, abs=1e-18) and following == {}
    runs["mid"].append((15e-12, 0.1e-15))
    settled, _ = next_runs(runs, {"mid": (300e-6, 250e-6)}, span=0.0)
    assert settled["mid"] == pytest.approx(15e-12 - 0.1e-15 / (2.9e-15 / 15e-12), abs=1e-18)


def test_next_runs_refuse_a_point_without_runs_or_a_slope():
    with pytest.raises(MeasurementError):
        next_runs({"lo": []}, SLOPES, span=1e-12)
    with pytest.raises(KeyError):
        next_runs({"top": [(0.0, 1e-15)]}, SLOPES, span=1e-12)


def test_beyond_worst_drops_a_point_that_one_run_bounds_below_another():
    print("mid at -2 ps from a run at 0 (at most 2.6 ps) is clear of lo at -8 ps (at least 5.6 ps), in either order")
    runs = {"lo": [(0.0, 2e-15)], "mid": [(0.0, 0.5e-15)], "hi": [(0.0, 1.8e-15)]}
    following = {"lo": -8e-12, "mid": -2e-12, "hi": -7e-12}
    assert beyond_worst({}, following, runs) == {"mid": pytest.approx(-2e-12, abs=1e-18)}
    swapped = {"lo": -2e-12, "mid": -8e-12, "hi": -7e-12}
    assert beyond_worst({}, swapped, runs) == {"lo": pytest.approx(-2e-12, abs=1e-18)}


def test_beyond_worst_keeps_points_whose_bounds_overlap():
    print("-5 ps and -7 ps from runs at 0 overlap within 30% of their distances, so both stay")
    runs = {"lo": [(0.0, 1.2e-15)], "hi": [(0.0, 1.7e-15)]}
    assert beyond_worst({}, {"lo": -5e-12, "hi": -7e-12}, runs) == {}


def test_beyond_worst_measures_a_settled_point_exactly():
    print("hi settled at +9 ps leaves lo (at most 6.5 ps) and mid clear of it; alone, lo would stay")
    runs = {"lo": [(0.0, -1e-15)], "mid": [(0.0, -0.2e-15)], "hi": [(9e-12, 0.0)]}
    assert set(beyond_worst({"hi": 9e-12}, {"lo": 5e-12, "mid": 1e-12}, runs)) == {"lo", "mid"}
    assert beyond_worst({}, {"lo": 5e-12}, runs) == {}


def test_beyond_worst_refuses_a_point_past_its_first_run():
    runs = {"lo": [(0.0, 1e-15), (4e-12, 0.1e-15)], "hi": [(0.0, 2e-15)]}
    with pytest.raises(MeasurementError):
        beyond_worst({}, {"lo": -4.5e-12, "hi": -8e-12}, runs)


def test_with_control_replaces_exactly_one_section():
    deck = "* title\nr1 a 0 1k\n.control\nrun\n.endc\n.end\n"
    assert with_control(deck, ".control\ntran 1p 1n\n.endc") == "* title\nr1 a 0 1k\n.control\ntran 1p 1n\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        with_control("* title\n.end\n", ".control\n.endc")
    with pytest.raises(SimulationError):
        with_control(deck + deck, ".control\n.endc")


def test_model_detector_gap_is_zero_on_the_ideal_detector_and_reads_a_lost_edge():
    vpump = np.array([0.4, 0.9, 1.4])
    up, dn = np.array([510e-6, 500e-6, 490e-6]), np.array([490e-6, 500e-6, 510e-6])
    offsets = np.array([-9e-9, -0.5e-9, 0.0, 0.5e-9, 9e-9])
    ideal = 100e6 * (500e-6 * (np.maximum(offsets, 0) + 0.4e-9) - 500e-6 * (np.maximum(-offsets, 0) + 0.4e-9))
    gap = pump.model_detector_gap(vpump, up, dn, 0.9, offsets, ideal, 0.4e-9)
    print(f"  ideal detector: largest gap {gap.max():.2e}%")
    assert np.max(gap) < 1e-9
    measured = ideal.copy()
    measured[-1] = 0.5 * ideal[-1]
    gap = pump.model_detector_gap(vpump, up, dn, 0.9, offsets, measured, 0.4e-9)
    print(f"  edge lost at +9 ns: gap {gap[-1]:.1f}% of Icp")
    assert gap[-1] == pytest.approx(100 * 0.5 * ideal[-1] / 500e-6)
    assert np.max(gap[:-1]) < 1e-9


# Worst point over the control window

class LinearEdges:
    """Edge runs whose first-cycle charge grows on a line through each point's own zero.

    The line's slope is the search's own estimate (FILTER_SLOPE times the
    pump current) times each point's factor, 0.8 unless given.
    """

    def __init__(self, zeros, factors=None):
        self.zeros = zeros
        self.slopes = {label: (factors or {}).get(label, 0.8) * pump.FILTER_SLOPE * 500e-6 for label in zeros}
        self.batches = []

    def __call__(self, corner):
        return self

    def batch(self, name, runs):
        labels = {point: label for label, point in pump.control_points(Corner()).items()}
        self.batches.append([labels[vstart] for vstart, _ in runs])
        start = pump.EDGE_FIRST - (pump.FIRST_EDGE - pump.CYCLE_START)
        time = np.array([0.0, start, start + PERIOD, start + PERIOD + 1e-9])
        tables = []
        for vstart, offset in runs:
            charge = self.slopes[labels[vstart]] * (offset - self.zeros[labels[vstart]])
            tables.append({"time": time, "i(vsense)": np.full(4, charge / PERIOD), "offset": offset})
        return tables


class Corner:
    vdd = 1.8


FLAT_PUMP = (np.array([0.0, 1.8]), np.array([500e-6, 500e-6]), np.array([500e-6, 500e-6]))


def worst_search(monkeypatch, zeros, worst_only=True, factors=None):
    edges = LinearEdges(zeros, factors)
    monkeypatch.setattr(pump, "EdgeTestbench", edges)
    errors = pump.edge_errors(Corner(), FLAT_PUMP, 1e-12, 2, worst_only=worst_only)
    print(f"  zeros {zeros}: batches {edges.batches}, errors "
          + ", ".join(f"{label} {value * 1e12:+.2f} ps" for label, value in errors.items()))
    return errors, edges.batches


def test_worst_search_reruns_the_likeliest_worst_point_alone(monkeypatch):
    print("one run puts every point 20% short of its zero, so only lo needs a second run")
    errors, batches = worst_search(monkeypatch, {"lo": -12e-12, "mid": -3e-12, "hi": -10e-12})
    assert batches == [["lo", "mid", "hi"], ["lo"]]
    assert errors["lo"] == pytest.approx(-12e-12, rel=1e-9, abs=0)
    assert max(abs(value) for value in errors.values()) == pytest.approx(12e-12, rel=1e-9, abs=0)


def test_worst_search_reruns_a_point_that_could_still_beat_the_worst(monkeypatch):
    print("hi's bound reaches past lo's settled error, so hi runs again, and it is not the worst")
    errors, batches = worst_search(monkeypatch, {"lo": -12e-12, "mid": -3e-12, "hi": -11.9e-12})
    assert batches == [["lo", "mid", "hi"], ["lo"], ["hi"]]
    assert errors["hi"] == pytest.approx(-11.9e-12, rel=1e-9, abs=0)
    assert errors["lo"] == pytest.approx(-12e-12, rel=1e-9, abs=0)


def test_worst_search_finds_a_worst_that_one_run_ranked_second(monkeypatch):
    print("mid's first estimate is the largest, but hi, whose charge follows the offset slowly, settles beyond it")
    errors, batches = worst_search(monkeypatch, {"lo": -2e-12, "mid": -9e-12, "hi": -11e-12},
                                   factors={"lo": 1.0, "mid": 1.0, "hi": 0.75})
    assert batches == [["lo", "mid", "hi"], ["mid"], ["hi"]]
    assert errors["mid"] == pytest.approx(-9e-12, rel=1e-9, abs=0)
    assert max(errors.values(), key=abs) == pytest.approx(-11e-12, rel=1e-9, abs=0)


def test_every_point_search_runs_rounds_together(monkeypatch):
    print("without worst_only every point runs until it settles, each round in one call")
    errors, batches = worst_search(monkeypatch, {"lo": -12e-12, "mid": -3e-12, "hi": -10e-12}, worst_only=False)
    assert batches == [["lo", "mid", "hi"], ["lo", "mid", "hi"]]
    for label, zero in {"lo": -12e-12, "mid": -3e-12, "hi": -10e-12}.items():
        assert errors[label] == pytest.approx(zero, rel=1e-9, abs=0)


# Next stages of the bias outputs

def subcircuit_devices(path, name, kind="x"):
    """Device lines of one kind in one subcircuit by instance name, each as (nodes, model or value, sizes)."""
    devices, inside = {}, False
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return devices
        elif inside and words and words[0].startswith(kind):
            sizes = dict(word.split("=") for word in words if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            devices[words[0]] = (plain[:-1], plain[-1], sizes)
    raise AssertionError(f"{name} not found in {path}")


COPIES = [
    ("vco_bias_load", "spice/vco.spice", "vco", ["xrefcas", "xref", "xrefres", "xmircas", "xmirror", "xtaildiode"]),
    ("cml_div2_bias_load", "spice/cml_div2.spice", "cml_div2", ["xbias"]),
    ("cml_div2_bias_load", "spice/cml_div2.spice", "cml_div2_latch", ["xtail"]),
    ("out_buffer_bias_load", "spice/out_buffer.spice", "out_buffer", ["xbias", "xtail"]),
]


@pytest.mark.parametrize("copy, path, block, names", COPIES)
def test_bias_copies_carry_their_blocks_sizes(copy, path, block, names):
    print(f"{copy}: {', '.join(names)} as in {block}")
    copies = subcircuit_devices("benches/bias_loads.sp", copy)
    originals = subcircuit_devices(path, block)
    for name in names:
        nodes, model, sizes = copies[name]
        original_nodes, original_model, original_sizes = originals[name]
        assert model == original_model
        assert {key: value for key, value in sizes.items() if key != "m"} == original_sizes
        # a tail's drain goes to vdd in place of its pair, the other nodes as in the block
        gate = {"nbias": "ibias"}
        assert nodes[1:] == [gate.get(node, node) for node in original_nodes[1:]]
        assert nodes[0] == original_nodes[0] or (name == "xtail" and nodes[0] == "vdd")


def test_control_input_copy_carries_the_oscillators_devices():
    names = ["xvarp", "xvarn", "xcvp", "xcvn", "xgatep", "xgaten"]
    print(f"pump_bench_load in pump_cap.sp: {', '.join(names)} as in vco, tank and tail tied to vss")
    copies = subcircuit_devices("benches/pump_cap.sp", "pump_bench_load")
    originals = subcircuit_devices("spice/vco.spice", "vco")
    held = {"tail": "vss", "osc_p": "vss", "osc_n": "vss"}
    for name in names:
        nodes, model, sizes = copies[name]
        original_nodes, original_model, original_sizes = originals[name]
        assert (model, sizes) == (original_model, original_sizes)
        assert nodes == [held.get(node, node) for node in original_nodes]
    assert "xvco" not in copies and copies["xnextvco"][1] == "vco_bias_load"


def test_control_input_copy_carries_the_oscillators_wiring():
    names = ["cwiregp", "cwiregn", "cwirec"]
    copies = subcircuit_devices("benches/pump_cap.sp", "pump_bench_load", kind="c")
    originals = subcircuit_devices("spice/vco.spice", "vco", kind="c")
    print(f"wire loads of the copy: {[copies[name] for name in names]}")
    assert [copies[name] for name in names] == [originals[name] for name in names]


def test_divider_copy_has_a_tail_for_each_latch():
    latches = [device for device in subcircuit_devices("spice/cml_div2.spice", "cml_div2").values()
               if device[1] == "cml_div2_latch"]
    print(f"{len(latches)} latches in the divider")
    assert subcircuit_devices("benches/bias_loads.sp", "cml_div2_bias_load")["xtail"][2]["m"] == str(len(latches))


@pytest.mark.parametrize("deck, outputs", [
    ("benches/pump_ac.sp", {"ibias_vco": "vco_bias_load", "ibias_div": "cml_div2_bias_load",
                            "ibias_bufi": "out_buffer_bias_load", "ibias_bufq": "out_buffer_bias_load"}),
    ("benches/pump_dc.sp", {"ibias_vco": "vco_bias_load", "ibias_div": "cml_div2_bias_load",
                            "ibias_bufi": "out_buffer_bias_load", "ibias_bufq": "out_buffer_bias_load"}),
    ("benches/pump.sp", {"nextdiv": "cml_div2_bias_load", "nextbufi": "out_buffer_bias_load",
                         "nextbufq": "out_buffer_bias_load"}),
    ("benches/pump_hold.sp", {"ibias": "vco_bias_load"}),
])
def test_pump_decks_load_each_bias_output_with_its_next_stage(deck, outputs):
    print(f"{deck}: {', '.join(outputs)}")
    text = (ROOT / deck).read_text()
    assert "w=2 l=1 " not in text
    assert ".include $ROOT/benches/bias_loads.sp" in text or deck == "benches/pump_hold.sp"
    lines = [line.split() for line in text.splitlines() if line.startswith("xnext")]
    assert {words[3]: words[4] for words in lines} == outputs



def evaluated(sizes, **params):
    """Sizes of a device line with its {expressions} worked out for the given parameters."""
    return {key: round(eval(value.strip("{}"), {}, params), 6) if value.startswith("{") else round(float(value), 6)
            for key, value in sizes.items()}


def test_pump_copy_carries_every_gate_on_icp():
    pump_devices = subcircuit_devices("spice/charge_pump.spice", "charge_pump")
    amplifier_tail = subcircuit_devices("spice/charge_pump.spice", "charge_pump_amp")["xtn"]
    copies = subcircuit_devices("benches/bias_loads.sp", "charge_pump_bias_load")
    expected = {}
    for name, (nodes, model, sizes) in pump_devices.items():
        if model == "charge_pump_amp" and nodes[5] == "icp":
            params = {"scale": 1, "size": 1}
            params.update({key: float(value) for key, value in sizes.items()})
            expected[name + "tail"] = (amplifier_tail[1], evaluated(amplifier_tail[2], **params))
        elif model.startswith("sky130_fd_pr__nfet") and nodes[1] == "icp":
            expected[name] = (model, evaluated(sizes))
    print(f"gates on icp: {', '.join(sorted(expected))}")
    assert sorted(copies) == sorted(expected)
    for name, (model, sizes) in expected.items():
        nodes, copy_model, copy_sizes = copies[name]
        assert copy_model == model and evaluated(copy_sizes) == sizes
        # the reference diode as in the pump, every other drain on vdd
        assert nodes == (["icp", "icp", "vss", "vss"] if name == "xref" else ["vdd", "icp", "vss", "vss"])


# Decks whose bias outputs the run does not carry the real block on
BENCH_LOADS = [
    ("benches/bias.sp", {"dvco": "vco_bias_load", "ddiv": "cml_div2_bias_load", "dbufi": "out_buffer_bias_load",
                         "dbufq": "out_buffer_bias_load", "dicp": "charge_pump_bias_load"}),
    ("benches/osc.sp", {"icp": "charge_pump_bias_load"}),
    ("benches/settle_vctrl.sp", {"icp": "charge_pump_bias_load"}),
    ("benches/settle.sp", {"ibias_vco": "vco_bias_load", "ibias_div": "cml_div2_bias_load",
                           "ibias_bufi": "out_buffer_bias_load", "ibias_bufq": "out_buffer_bias_load"}),
    ("benches/model_conducting.sp", {"ibias_div": "cml_div2_bias_load", "ibias_bufi": "out_buffer_bias_load",
                                     "ibias_bufq": "out_buffer_bias_load"}),
    ("benches/model_filter.sp", {"ibias_div": "cml_div2_bias_load", "ibias_bufi": "out_buffer_bias_load",
                                 "ibias_bufq": "out_buffer_bias_load", "icp": "charge_pump_bias_load"}),
    ("benches/model_start.sp", {"dvco": "vco_bias_load", "ibias_div": "cml_div2_bias_load",
                                "ibias_bufi": "out_buffer_bias_load", "ibias_bufq": "out_buffer_bias_load"}),
] + [(f"benches/{name}.sp", {"ibias_vco": "vco_bias_load", "ibias_div": "cml_div2_bias_load",
                             "ibias_bufi": "out_buffer_bias_load", "ibias_bufq": "out_buffer_bias_load"})
     for name in ("model_edges", "model_pump", "model_timing", "model_vpark")]


@pytest.mark.parametrize("deck, outputs", BENCH_LOADS)
def test_benches_load_each_bias_output_with_its_block_or_a_copy(deck, outputs):
    text = (ROOT / deck).read_text()
    print(f"{deck}: {', '.join(f'{node} into {load}' for node, load in outputs.items())}")
    assert ".include $ROOT/benches/bias_loads.sp" in text
    lines = [line.split() for line in text.splitlines() if line.startswith("xnext")]
    assert {words[3]: words[4] for words in lines} == outputs

    # no bare diode left on a bias output
    diodes = [line.split() for line in text.splitlines() if "sky130_fd_pr__nfet" in line]
    assert not [words for words in diodes if words[1] == words[2]]

    # every bias output reaches a block or a copy
    bias = next(line.split() for line in text.splitlines() if line.startswith("xbias "))
    for output in bias[4:9]:
        ammeter = next((line.split()[2] for line in text.splitlines()
                        if line.startswith("vm") and line.split()[1] == output), output)
        loaded = [line for line in text.splitlines()
                  if line.startswith("x") and not line.startswith("xbias ") and ammeter in line.split()[1:]]
        assert loaded, f"{output} has no load"


def test_divider_capacitance_deck_loads_the_unused_outputs_with_copies():
    text = osc.DIVIDER_DECK
    print("divider deck: ibias_vco and icp into copies, ibias_div and the buffers' outputs on the blocks")
    assert ".include $ROOT/benches/bias_loads.sp" in text
    assert "xnextvco vdd 0 ibias_vco vco_bias_load" in text
    assert "xnextcp vdd 0 icp charge_pump_bias_load" in text
    assert "nfet_01v8 w=2 l=0.5" not in text and "nfet_01v8 w=5 l=1" not in text


def test_pump_deck_joins_its_copies_unless_told_not_to():
    text = (ROOT / "benches" / "pump.sp").read_text()
    links = [line.split() for line in text.splitlines() if line.startswith("rlink")]
    print("links:", [words[1] for words in links])
    assert ".param copies=1\n" in text
    assert sorted(words[1] for words in links) == ["ibias_bufi", "ibias_bufq", "ibias_div"]
    assert all(" ".join(words[3:]) == "{copies > 0 ? 1 : 1e12}" for words in links)


# Spur run

def test_oscillator_run_leaves_the_copies_to_the_divider(tmp_path, monkeypatch):
    print("band 5 at 0.9 V, 4 ps late: the divider and buffers on the bias, the copies left out")
    decks = []

    def run(text, name, folder):
        decks.append(text)
        (folder / "pump_wave.txt").write_text("time v(xload.vctrl)\n0 0.9\n1e-9 0.9\n")
        return ""

    monkeypatch.setattr(pump, "run", run)
    table = pump.oscillator_run(FakeCorner(tmp_path), 5, 4e-12, 0.9, 65e-9)
    assert table["v(xload.vctrl)"][0] == 0.9
    text = decks[0]
    assert ".param copies=0\n" in text
    assert "band0=1 band1=0 band2=1" in text and "offset=4e-12" in text and "vstart=0.9" in text
    assert f".include {ROOT / 'benches' / 'pump_vco.sp'}\n" in text
    load = (ROOT / "benches" / "pump_vco.sp").read_text()
    assert "xdiv vdd 0 xload.osc_p xload.osc_n i_p i_n q_p q_n ibias_div cml_div2" in load
    assert "xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer" in load
    assert "xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer" in load

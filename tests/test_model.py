# Loop model tests

import math
import time

import control
import numpy as np
import pytest

from nerquad import model
from nerquad.model import Dynamics, Filter, Loop, ModelError, Pump, Tuning

F_REF = 100e6
N_DIV = 24
F_LOCK = N_DIV * F_REF
ICP = 500e-6
KVCO = 62e6
V_LOCK = 0.9


def nominal_filter():
    return Filter(r1=10e3, c1=50e-12, c2=1e-12, r3=3e3, c3=2e-12)


def straight_tuning(f_lock=F_LOCK, v_lock=V_LOCK, kvco=KVCO):
    vctrl = np.linspace(0.2, 1.6, 15)
    return Tuning(vctrl, f_lock + kvco * (vctrl - v_lock))


def even_pump(icp=ICP):
    """Up sources icp into vpump and dn sinks it."""
    return Pump([0.4, 0.9, 1.4], [icp] * 3, [-icp] * 3)


def nominal_loop(pump=None, tuning=None, dynamics=None):
    return Loop(nominal_filter(), pump or even_pump(), tuning or straight_tuning(), n_div=N_DIV,
                f_ref=F_REF, dynamics=dynamics)


def nodal_impedances(network, f):
    """V(vpump) and V(vctrl) for 1 A into vpump, by nodal analysis of (C1 top, vpump, vctrl)."""
    s = 2j * np.pi * f
    g1, g3 = 1 / network.r1, 1 / network.r3
    admittance = np.array([
        [s * network.c1 + g1, -g1, 0],
        [-g1, g1 + g3 + s * network.c2, -g3],
        [0, -g3, g3 + s * network.c3],
    ])
    voltages = np.linalg.solve(admittance, np.array([0, 1, 0], dtype=complex))
    return voltages[1], voltages[2]


# Filter

def test_transimpedance_against_nodal_analysis():
    network = nominal_filter()
    a, b, c = network.state_space()
    for f in (10e3, 300e3, 2e6, 30e6, 300e6):
        z_in, z_trans = nodal_impedances(network, f)
        from_state = (c @ np.linalg.solve(2j * np.pi * f * np.eye(3) - a, b))[0, 0]
        print(f"  {f / 1e6:8.3f} MHz  |Z_trans| = {abs(z_trans):10.1f} ohm  "
              f"arg = {math.degrees(np.angle(z_trans)):7.2f} deg")
        assert network.input_impedance(f) == pytest.approx(z_in, rel=1e-12)
        assert network.transimpedance(f) == pytest.approx(z_trans, rel=1e-12)
        assert from_state == pytest.approx(z_trans, rel=1e-9)
        assert control.evalfr(network.system(), 2j * np.pi * f) == pytest.approx(z_trans, rel=1e-9)

    # Check the low-frequency limit, a plain capacitor of C1 + C2 + C3
    f = 1e3
    total = network.c1 + network.c2 + network.c3
    assert abs(network.transimpedance(f)) == pytest.approx(1 / (2 * np.pi * f * total), rel=1e-3)

    # Check that A conserves charge and is singular
    print("  charge rows of A:", np.array([network.c1, network.c2, network.c3]) @ a)
    assert np.allclose(np.array([network.c1, network.c2, network.c3]) @ a, 0, atol=1e-6)
    assert np.linalg.matrix_rank(a) == 2


def test_fit_filter_recovers_known_values():
    truth = nominal_filter()
    freq = np.logspace(3, 9, 61)
    z_in = truth.input_impedance(freq)
    z_trans = truth.transimpedance(freq)
    for guess in ((15e3, 30e-12, 2e-12, 2e3, 1e-12), (5e3, 100e-12, 0.4e-12, 8e3, 4e-12)):
        fitted, worst = model.fit_filter(freq, z_in, z_trans, Filter(*guess), (2e5, 2e7), 0.01)
        print(f"  from {guess}: {fitted}, worst error {worst:.2e}")
        for name, value in zip(Filter.NAMES, truth.values()):
            assert getattr(fitted, name) == pytest.approx(value, rel=1e-6, abs=0)
        assert worst < 1e-9


def test_fit_filter_refuses_doubled_transimpedance():
    truth = nominal_filter()
    freq = np.logspace(3, 9, 61)
    z_in = truth.input_impedance(freq)
    z_trans = truth.transimpedance(freq)
    print("  Z_trans doubled: the fit must miss it by more than the bound near crossover")
    with pytest.raises(ModelError, match="misses the measured impedance"):
        model.fit_filter(freq, z_in, 2 * z_trans, truth, (2e5, 2e7), 0.05)

    # Check that a 2% ripple passes a 5% bound and fails a 1% one
    rippled = z_in * (1 + 0.02 * np.sin(np.arange(freq.size)))
    _, worst = model.fit_filter(freq, rippled, z_trans, truth, (2e5, 2e7), 0.05)
    print(f"  2% ripple on Z_in: worst error {worst:.3f}")
    assert 0.005 < worst < 0.05
    with pytest.raises(ModelError):
        model.fit_filter(freq, rippled, z_trans, truth, (2e5, 2e7), 0.01)


@pytest.mark.parametrize("case", ["short", "band without points", "nan", "unsorted"])
def test_fit_filter_refuses_bad_data(case):
    truth = nominal_filter()
    freq = np.logspace(3, 9, 61)
    z_in = truth.input_impedance(freq)
    z_trans = truth.transimpedance(freq)
    arguments = {
        "short": (freq[:10], z_in, z_trans, (2e5, 2e7)),
        "band without points": (freq, z_in, z_trans, (2e10, 3e10)),
        "nan": (freq, np.where(freq > 1e6, np.nan, z_in), z_trans, (2e5, 2e7)),
        "unsorted": (freq[::-1], z_in[::-1], z_trans[::-1], (2e5, 2e7)),
    }[case]
    print(f"  {case} is refused")
    with pytest.raises(ModelError):
        model.fit_filter(*arguments[:3], truth, arguments[3], 0.05)


# Tuning and pump

def test_tuning_takes_its_sign_from_the_curve():
    vctrl = np.linspace(0.3, 1.5, 7)
    rising = Tuning(vctrl, 2.38e9 + 60e6 * vctrl)
    falling = Tuning(vctrl, 2.5e9 - 60e6 * vctrl)
    print(f"  rising slope {rising.slope(0.77) / 1e6:+.3f} MHz/V, falling {falling.slope(0.77) / 1e6:+.3f} MHz/V")
    assert rising.slope(0.77) == pytest.approx(60e6, rel=1e-9)
    assert falling.slope(0.77) == pytest.approx(-60e6, rel=1e-9)
    assert rising.lock_point(2.44e9) == pytest.approx(1.0, abs=1e-9)
    assert falling.lock_point(2.44e9) == pytest.approx(1.0, abs=1e-9)

    # Extrapolate a little beyond the ends, and no further
    assert rising.frequency(1.6) == pytest.approx(2.38e9 + 96e6, rel=1e-12)
    assert np.allclose(rising.frequency([0.25, 0.8]), 2.38e9 + 60e6 * np.array([0.25, 0.8]), rtol=1e-12)
    with pytest.raises(ModelError):
        rising.frequency(2.5)
    with pytest.raises(ModelError):
        rising.lock_point(2.6e9)


@pytest.mark.parametrize("freq", [[2.40e9, 2.41e9, 2.40e9, 2.42e9], [2.4e9] * 4, [2.4e9, np.nan, 2.41e9, 2.42e9]])
def test_tuning_refuses_curves_that_do_not_tune_one_way(freq):
    print(f"  {freq} is refused")
    with pytest.raises(ModelError):
        Tuning([0.4, 0.7, 1.0, 1.3], freq)


def test_pump_signed_table():
    pump = Pump([0.0, 0.4, 0.9, 1.4, 1.8], [0.0, 520e-6, 500e-6, 470e-6, 0.0],
                [0.0, -470e-6, -500e-6, -540e-6, -20e-6])
    print(f"  up(1.15) = {pump.up(1.15) * 1e6:.2f} uA, dn(1.15) = {pump.dn(1.15) * 1e6:.2f} uA")
    assert pump.up(1.15) == pytest.approx(485e-6, rel=1e-12, abs=0)
    assert pump.dn(0.65) == pytest.approx(-485e-6, rel=1e-12, abs=0)
    assert pump.icp(0.9) == pytest.approx(500e-6, rel=1e-12, abs=0)
    assert pump.output(0.9, True, False) == pytest.approx(500e-6, rel=1e-12, abs=0)
    assert pump.output(0.4, False, True) == pytest.approx(-470e-6, rel=1e-12, abs=0)
    assert pump.output(1.4, True, True) == pytest.approx(-70e-6, rel=1e-9, abs=0)
    assert pump.output(2.5, False, True) == pytest.approx(-20e-6, rel=1e-12, abs=0)
    assert np.allclose(pump.up(np.array([0.2, 1.6])), [260e-6, 235e-6], rtol=1e-12)
    with pytest.raises(ModelError):
        Pump([0.9, 0.4], [1e-4, 1e-4], [-1e-4, -1e-4])


def test_detector_current_of_an_ideal_pfd():
    pump = Pump([0.9], [520e-6], [-480e-6])
    offsets = np.array([-5e-9, 0.0, 2e-9])
    current = model.detector_current(pump, 0.9, offsets, F_REF, 0.5e-9)
    print("  mean currents (uA):", current * 1e6)
    assert current == pytest.approx([F_REF * (520e-6 * 0.5e-9 - 480e-6 * 5.5e-9),
                                     F_REF * 40e-6 * 0.5e-9,
                                     F_REF * (520e-6 * 2.5e-9 - 480e-6 * 0.5e-9)], rel=1e-12, abs=0)


# Phase domain

def test_bandwidth_and_margin_of_second_order_loop():
    network = Filter(r1=10e3, c1=50e-12, c2=1e-18, r3=1e-3, c3=1e-18)
    loop = Loop(network, even_pump(), straight_tuning())

    # Solve |K (1 + s tau) / (s^2 C1)| = 1 by hand
    gain = ICP * KVCO / N_DIV
    tau = network.r1 * network.c1
    omega_squared = (gain ** 2 * tau ** 2
                     + math.sqrt(gain ** 4 * tau ** 4 + 4 * network.c1 ** 2 * gain ** 2)) / (2 * network.c1 ** 2)
    omega = math.sqrt(omega_squared)
    expected_fc = omega / (2 * math.pi)
    expected_margin = math.degrees(math.atan(omega * tau))

    fc, margin = loop.bandwidth_and_margin(V_LOCK)
    print(f"  second order: fc = {fc / 1e6:.4f} MHz (hand {expected_fc / 1e6:.4f}), "
          f"margin = {margin:.3f} deg (hand {expected_margin:.3f})")
    assert fc == pytest.approx(expected_fc, rel=1e-4)
    assert margin == pytest.approx(expected_margin, abs=0.01)

    s = 1j * omega
    hand = gain * (1 + s * tau) / (s ** 2 * network.c1)
    assert loop.open_loop(expected_fc, V_LOCK) == pytest.approx(hand, rel=1e-5)


def test_nominal_loop_figures():
    fc, margin = nominal_loop().bandwidth_and_margin(V_LOCK)
    print(f"  nominal loop: fc = {fc / 1e6:.3f} MHz, margin = {margin:.2f} deg")
    assert 1.6e6 < fc < 2.0e6
    assert 55 < margin < 62


def test_swapped_polarity_gives_negative_margin():
    for name, loop in (("pump swapped", nominal_loop(pump=even_pump(-ICP))),
                       ("tuning swapped", nominal_loop(tuning=straight_tuning(kvco=-KVCO)))):
        fc, margin = loop.bandwidth_and_margin(V_LOCK)
        print(f"  {name}: fc = {fc / 1e6:.3f} MHz, margin = {margin:.1f} deg")
        assert margin < -90
    fc, margin = nominal_loop(pump=even_pump(-ICP), tuning=straight_tuning(kvco=-KVCO)).bandwidth_and_margin(V_LOCK)
    print(f"  both swapped: margin = {margin:.2f} deg")
    assert 55 < margin < 62


def test_tuning_dynamics_cost_margin():
    dynamics = Dynamics(pole_hz=0.3e6, zero_hz=0.33e6)
    assert dynamics.ratio == pytest.approx(0.3 / 0.33)
    assert abs(dynamics.response(1e3)) == pytest.approx(1.0, abs=1e-4)
    assert abs(dynamics.response(1e9)) == pytest.approx(0.3 / 0.33, rel=1e-4)
    assert control.evalfr(dynamics.system(), 2j * np.pi * 0.3e6) == pytest.approx(dynamics.response(0.3e6), rel=1e-9)
    plain = nominal_loop().bandwidth_and_margin(V_LOCK)
    slowed = nominal_loop(dynamics=dynamics).bandwidth_and_margin(V_LOCK)
    print(f"  without dynamics {plain[0] / 1e6:.3f} MHz {plain[1]:.2f} deg, "
          f"with {slowed[0] / 1e6:.3f} MHz {slowed[1]:.2f} deg")
    assert slowed[0] < plain[0] and slowed[1] < plain[1]


def test_closed_loop_systems_against_open_loop():
    loop = nominal_loop(dynamics=Dynamics(pole_hz=1e6, zero_hz=1.2e6))
    systems = loop.closed_loop(V_LOCK)
    for f in (1e4, 1e6, 3e6, 1e8):
        g = loop.open_loop(f, V_LOCK)
        s = 2j * np.pi * f
        reference = control.evalfr(systems["reference"], s)
        oscillator = control.evalfr(systems["oscillator"], s)
        pump = control.evalfr(systems["pump"], s)
        print(f"  {f / 1e6:7.2f} MHz: |ref| = {abs(reference):8.3f}, |osc| = {abs(oscillator):.3e}")
        assert reference == pytest.approx(N_DIV * g / (1 + g), rel=1e-6)
        assert oscillator == pytest.approx(1 / (1 + g), rel=1e-6)
        expected = (loop.filter.transimpedance(f) * loop.dynamics.response(f) * 2 * np.pi * KVCO / s / (1 + g))
        assert pump == pytest.approx(expected, rel=1e-6)

    # Check the shapes: reference low-pass to N, oscillator high-pass
    assert abs(control.evalfr(systems["reference"], 2j * np.pi * 1e3)) == pytest.approx(N_DIV, rel=1e-3)
    assert abs(control.evalfr(systems["oscillator"], 2j * np.pi * 1e3)) < 1e-3
    assert abs(control.evalfr(systems["oscillator"], 2j * np.pi * 1e9)) == pytest.approx(1.0, rel=1e-2)


# Band search

def unequal_bands():
    """Eight bands with unequal steps and gains, code 0 the highest, rising with vctrl."""
    steps = [0.012, 0.019, 0.014, 0.017, 0.013, 0.018, 0.015]
    gains = [70e6, 66e6, 63e6, 61e6, 58e6, 57e6, 55e6, 52e6]
    vctrl = np.linspace(0.2, 1.6, 15)
    top = 2.4e9 * 1.045
    tunings = []
    for code in range(8):
        f_centre = top * np.prod([1 - step for step in steps[:code]])
        tunings.append(Tuning(vctrl, f_centre + gains[code] * (vctrl - V_LOCK)))
    return tunings


def test_band_search_both_outcomes_of_each_bit():
    tunings = unequal_bands()
    v_park = 1.2
    for code in range(1, 8):
        edge = tunings[code].frequency(v_park)
        below = model.search_band(tunings, edge * (1 - 1e-6), v_park)
        above = model.search_band(tunings, edge * (1 + 1e-6), v_park)
        print(f"  band {code} edge {edge / 1e9:.5f} GHz: just below picks {below}, just above picks {above}")
        assert below == code
        assert above == code - 1


def test_band_search_lands_nearest_the_centre():
    tunings = unequal_bands()
    centre = V_LOCK
    for f_target in np.linspace(2.25e9, 2.49e9, 25):
        locks = {}
        for code, tuning in enumerate(tunings):
            try:
                locks[code] = tuning.lock_point(f_target)
            except ModelError:
                continue

        # Park half of the local band step above the centre, because the lock lies below vpark
        lower = max(v for v in locks.values() if v <= centre)
        upper = min(v for v in locks.values() if v > centre)
        v_park = centre + 0.5 * (upper - lower)
        nearest = min(locks, key=lambda code: abs(locks[code] - centre))
        code = model.search_band(tunings, f_target, v_park)
        print(f"  {f_target / 1e9:.3f} GHz: park {v_park:.3f} V, code {code} locks at {locks[code]:.3f} V, "
              f"nearest code {nearest}")
        assert code == nearest
        assert locks[code] <= v_park


def test_band_search_needs_every_band():
    with pytest.raises(ModelError):
        model.search_band(unequal_bands()[:7], 2.4e9, 0.6)


# Time domain

def test_simulation_speed():
    loop = nominal_loop()
    start = time.perf_counter()
    trace = model.simulate(loop, 2e-6)
    elapsed = time.perf_counter() - start
    print(f"  2 us at lock: {elapsed:.3f} s, {trace.ref_edges.size} reference and {trace.fb_edges.size} feedback edges, "
          f"worst error {np.max(np.abs(trace.phase_error)) * 1e15:.3f} fs")
    assert elapsed < 1.0
    assert trace.ref_edges.size == 200
    assert np.max(np.abs(trace.phase_error)) < 1e-15


def test_step_response_against_linear_model():
    for dynamics in (None, Dynamics(pole_hz=0.35e6, zero_hz=0.39e6)):
        loop = nominal_loop(dynamics=dynamics)
        step = 20e-12
        times, errors = model.phase_step_response(loop, step, cycles=200)
        assert errors[0] == pytest.approx(-step, rel=1e-9, abs=0)

        # Compare half a period later as well, because the pump delivers each
        # cycle's charge at its start while the linear model spreads it over the cycle
        linear = loop.closed_loop_step(times, step, V_LOCK)
        shifted = loop.closed_loop_step(times + 0.5 / F_REF, step, V_LOCK)
        plain_pct = model.model_error_pct(times, errors, times, linear, step)
        shifted_pct = model.model_error_pct(times, errors, times, shifted, step)
        print(f"  {step * 1e12:.0f} ps step, dynamics {dynamics and dynamics.ratio}: {plain_pct:.2f} % of the step "
              f"from the linear model, {shifted_pct:.2f} % half a period later")
        assert plain_pct < 6.0
        assert shifted_pct < 1.0


def test_open_loop_edge_count_over_long_run():
    loop = Loop(nominal_filter(), Pump([0.9], [0.0], [0.0]), straight_tuning())

    # Run 600 ppm fast so that the count ends mid-way between two edges
    f_osc = F_LOCK * (1 + 600e-6)
    vctrl0 = V_LOCK + (f_osc - F_LOCK) / KVCO
    phase0 = 0.3
    t_stop = 20e-6
    trace = model.simulate(loop, t_stop, vctrl0=vctrl0, fb_phase0=phase0, max_step=1e-6)

    expected = math.floor(phase0 + f_osc * t_stop / N_DIV)
    last = (expected - phase0) * N_DIV / f_osc
    print(f"  {trace.fb_edges.size} feedback edges (expected {expected}), "
          f"last edge off by {(trace.fb_edges[-1] - last) * 1e18:.2f} as")
    assert trace.fb_edges.size == expected
    assert trace.fb_edges[-1] == pytest.approx(last, abs=1e-16)
    assert np.allclose(np.diff(trace.fb_edges), N_DIV / f_osc, rtol=0, atol=1e-17)


def test_late_feedback_gives_positive_error_and_is_pulled_back():
    loop = nominal_loop()
    for offset in (1e-9, -1e-9):
        # Start the oscillator so that the first feedback edge lands offset after the first reference edge
        first_ref = 5e-9
        phase0 = 1 - (first_ref + offset) * F_LOCK / N_DIV
        trace = model.simulate(loop, 1.5e-6, ref_first_edge=first_ref, fb_phase0=phase0)
        error = trace.phase_error
        print(f"  feedback {offset * 1e9:+.0f} ns: errors {error[0] * 1e12:+.1f}, {error[1] * 1e12:+.1f}, "
              f"{error[10] * 1e12:+.1f} ps ... {error[-1] * 1e12:+.3f} ps, "
              f"vctrl after one cycle {trace.vctrl[1]:.4f} V")
        # Allow a little for the dn pulse slowing the oscillator before a leading feedback edge
        assert error[0] == pytest.approx(offset, abs=1e-12)
        assert abs(error[-1]) < 0.02 * abs(offset)
        if offset > 0:
            assert trace.vctrl[1] > V_LOCK and trace.osc_freq[1] > F_LOCK
        else:
            assert trace.vctrl[1] < V_LOCK and trace.osc_freq[1] < F_LOCK


def test_model_error_pct_known_gap():
    times = np.arange(50) / F_REF
    errors_a = np.zeros(50)
    errors_b = np.zeros(50)
    errors_b[7] = -3e-12
    gap = model.model_error_pct(times, errors_a, times + 5e-12, errors_b, 20e-12)
    print(f"  3 ps gap on a 20 ps step: {gap:.3f} %")
    assert gap == pytest.approx(15.0, rel=1e-9)

    # Compare only where both records run
    assert model.model_error_pct(times, errors_a, times[:5], errors_b[:5], 20e-12) == 0.0


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "shifted", "unsorted", "zero step"])
def test_model_error_pct_refuses_bad_records(case):
    times = np.arange(20) / F_REF
    errors = np.zeros(20)
    arguments = {
        "empty": ([], [], times, errors, 1e-12),
        "lengths": (times, errors[:-1], times, errors, 1e-12),
        "nan": (times, np.where(times > 5e-8, np.nan, 0.0), times, errors, 1e-12),
        "shifted": (times, errors, times + 0.5 / F_REF, errors, 1e-12),
        "unsorted": (times[::-1], errors, times, errors, 1e-12),
        "zero step": (times, errors, times, errors, 0.0),
    }[case]
    print(f"  {case} record is refused")
    with pytest.raises(ModelError):
        model.model_error_pct(*arguments)


def measured_pump(freq, idle_capacitance=1.5e-12, idle_conductance=2e-6):
    """An idle pump of a capacitor and a conductance; up adds 20 pF and 40 uS, dn 8 pF and 10 uS."""
    s = 2j * np.pi * freq
    idle = idle_conductance + s * idle_capacitance
    return model.Admittance(freq, idle + 40e-6 + s * 20e-12, idle + 10e-6 + s * 8e-12, idle)


def test_pump_admittance_is_idle_plus_the_duty_share_of_the_switches():
    freq = np.logspace(4, 9, 101)
    admittance = measured_pump(freq)
    loop = Loop(nominal_filter(), even_pump(), straight_tuning(), both_on=0.5e-9, admittance=admittance)
    duty = 0.5e-9 * F_REF

    # Solve the shunt at vpump by nodal analysis at measured points
    network = nominal_filter()
    for f in freq[[20, 46, 70]]:
        s = 2j * np.pi * f
        shunt = 2e-6 + s * 1.5e-12 + duty * (50e-6 + s * 28e-12)
        g1, g3 = 1 / network.r1, 1 / network.r3
        nodal = np.array([[s * network.c1 + g1, -g1, 0],
                          [-g1, g1 + g3 + s * network.c2 + shunt, -g3],
                          [0, -g3, g3 + s * network.c3]])
        z_trans = np.linalg.solve(nodal, np.array([0, 1, 0], dtype=complex))[2]
        expected = ICP * KVCO / N_DIV * z_trans / s
        print(f"  {f / 1e6:7.2f} MHz: |G| {abs(loop.open_loop(f, V_LOCK)):.4g} (nodal {abs(expected):.4g})")
        assert loop.shunt(f) == pytest.approx(shunt, rel=1e-9)
        assert loop.open_loop(f, V_LOCK) == pytest.approx(expected, rel=1e-9)

    # Check that the shunt costs margin, and that beyond its span each curve keeps the end's G and C
    plain = nominal_loop().bandwidth_and_margin(V_LOCK)
    loaded = loop.bandwidth_and_margin(V_LOCK)
    print(f"  margin {plain[1]:.2f} deg without the pump's shunt, {loaded[1]:.2f} deg with it")
    assert loaded[1] < plain[1]
    for f in (1e3, 1e10):
        assert admittance.conducting(f) == pytest.approx(50e-6 + 2j * np.pi * f * 28e-12, rel=1e-9)
        assert admittance.idle_admittance(f) == pytest.approx(2e-6 + 2j * np.pi * f * 1.5e-12, rel=1e-9)


def test_time_filter_takes_the_idle_capacitance_at_the_crossover():
    # Give the idle pump a capacitance that doubles per decade, so a value taken elsewhere shows
    freq = np.logspace(4, 8, 81)
    idle = 2j * np.pi * freq * 1e-12 * (freq / 1e6) ** math.log10(2)
    admittance = model.Admittance(freq, idle + 40e-6, idle - 40e-6, idle)
    loop = Loop(nominal_filter(), even_pump(), straight_tuning(), both_on=0.5e-9, admittance=admittance)
    crossover, _ = loop.bandwidth_and_margin(V_LOCK)
    added = loop.time_filter.c2 - loop.filter.c2
    expected = 1e-12 * (crossover / 1e6) ** math.log10(2)
    print(f"  crossover {crossover / 1e6:.3f} MHz, idle pump {added * 1e12:.4f} pF on C2 "
          f"(expected {expected * 1e12:.4f})")
    assert added == pytest.approx(expected, rel=1e-3, abs=0)
    assert loop.time_filter.values()[:2] == loop.filter.values()[:2]
    assert loop.time_filter.values()[3:] == loop.filter.values()[3:]

    # Check that the state-space loop and the event-driven model step on it
    assert control.evalfr(loop.open_loop_system(V_LOCK), 2j * np.pi * 1e6) == pytest.approx(
        loop.gain(V_LOCK) * loop.time_filter.transimpedance(1e6) / (2j * np.pi * 1e6), rel=1e-9)
    bare = Loop(nominal_filter(), even_pump(), straight_tuning(), both_on=0.5e-9)
    loaded = model.phase_step_response(loop, 100e-12, cycles=60, v_lock=V_LOCK)[1]
    plain = model.phase_step_response(bare, 100e-12, cycles=60, v_lock=V_LOCK)[1]
    gap = np.max(np.abs(loaded - plain))
    print(f"  largest gap of the step responses with and without the idle pump {gap * 1e12:.2f} ps")
    assert gap > 1e-12


def test_time_filter_refuses_an_idle_pump_that_takes_c2_below_zero():
    freq = np.logspace(4, 8, 41)
    idle = -2j * np.pi * freq * 5e-12
    loop = Loop(nominal_filter(), even_pump(), straight_tuning(), both_on=0.5e-9,
                admittance=model.Admittance(freq, idle, idle, idle))
    with pytest.raises(ModelError):
        loop.time_filter


@pytest.mark.parametrize("case", ["idle missing", "idle short", "idle nan", "frequencies falling"])
def test_admittance_refuses_garbled_sweeps(case):
    freq = np.logspace(4, 8, 41)
    values = 2j * np.pi * freq * 1e-12
    arguments = {
        "idle missing": (freq, values, values, None),
        "idle short": (freq, values, values, values[:-1]),
        "idle nan": (freq, values, values, np.where(freq > 1e6, np.nan, values)),
        "frequencies falling": (freq[::-1], values, values, values),
    }[case]
    print(f"  {case} is refused")
    with pytest.raises((ModelError, TypeError)):
        model.Admittance(*arguments)


# Detector skew

def test_detector_current_with_a_skew_crosses_zero_at_the_skew():
    offsets = np.array([-20e-12, 0.0, 10e-12, 20e-12])
    currents = model.detector_current(even_pump(), V_LOCK, offsets, F_REF, 0.5e-9, skew=10e-12)
    print("  currents (uA):", np.round(currents * 1e6, 4))
    assert currents[2] == pytest.approx(0.0, abs=1e-15)
    assert currents[1] < 0 < currents[3]


def test_a_loop_with_a_skew_settles_with_the_feedback_that_much_behind():
    loop = Loop(nominal_filter(), even_pump(), straight_tuning(), n_div=N_DIV, f_ref=F_REF, both_on=0.5e-9,
                skew=12e-12)
    trace = model.simulate(loop, 3e-6)
    print(f"  last errors {np.round(trace.phase_error[-5:] * 1e12, 3)} ps")
    assert trace.ref_edges[:3] == pytest.approx(np.arange(1, 4) / F_REF, abs=1e-18)
    assert trace.phase_error[-20:] == pytest.approx(12e-12, abs=0.5e-12)


def test_loop_refuses_a_skew_past_five_percent_of_the_period():
    with pytest.raises(ModelError, match="skew"):
        Loop(nominal_filter(), even_pump(), straight_tuning(), skew=0.6e-9)


def test_a_conducting_branch_takes_its_share_of_the_pulse_and_keeps_it():
    # With R1 and R3 far above the pulse's time scale, vpump sees C2 alone
    isolated = Filter(r1=1e12, c1=50e-12, c2=1e-12, r3=1e12, c3=2e-12)
    times = np.arange(0, 3e-9, 5e-12)
    width, conducting = 0.5e-9, (0.1e-12, 0.25e-12)
    for windows, current, share in ((([], [(1e-9, 1e-9 + width)]), -ICP, conducting[1]),
                                    (([(1e-9, 1e-9 + width)], []), ICP, conducting[0])):
        vpump = model.pumped_vpump(isolated, even_pump(), conducting, times, *windows, V_LOCK)
        expected = current * width / (1e-12 + share)
        print(f"  step {(vpump[-1] - V_LOCK) * 1e3:.3f} mV, expected {expected * 1e3:.3f} mV")
        assert vpump[-1] - V_LOCK == pytest.approx(expected, rel=1e-6)
        assert vpump[times > 1.6e-9] == pytest.approx(vpump[-1], abs=1e-6)


def test_conducting_branches_slow_the_large_step_and_leave_the_lock():
    plain = Loop(nominal_filter(), even_pump(), straight_tuning(), n_div=N_DIV, f_ref=F_REF, both_on=0.5e-9)
    loaded = Loop(nominal_filter(), even_pump(), straight_tuning(), n_div=N_DIV, f_ref=F_REF, both_on=0.5e-9,
                  conducting=(0.3e-12, 0.3e-12))
    times, errors = model.phase_step_response(plain, 300e-12, cycles=300)
    _, slowed = model.phase_step_response(loaded, 300e-12, cycles=300)
    _, unloaded = model.phase_step_response(Loop(nominal_filter(), even_pump(), straight_tuning(), n_div=N_DIV,
                                                 f_ref=F_REF, both_on=0.5e-9, conducting=(0.0, 0.0)),
                                            300e-12, cycles=300)
    print(f"  error after 10 cycles {errors[10] * 1e12:.1f} ps plain, {slowed[10] * 1e12:.1f} ps loaded")
    assert np.array_equal(unloaded, errors)
    assert errors[10] > slowed[10]
    assert abs(slowed[-1]) < 1e-12


def test_core_refuses_a_negative_branch_capacitance():
    loop = Loop(nominal_filter(), even_pump(), straight_tuning(), n_div=N_DIV, f_ref=F_REF,
                conducting=(0.1e-12, -0.1e-12))
    with pytest.raises(ModelError, match="conducting"):
        model.simulate(loop, 100e-9)

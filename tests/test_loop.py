# Loop bench tests

import math
import types

import numpy as np
import pytest

from nerquad import loop, spice
from nerquad.measure import MeasurementError
from nerquad.spice import SimulationError


def test_reference_lands_the_offset_after_the_feedback_edge():
    starts = 2e-9 + np.arange(3) * 1e-8
    for delay in (0.45e-9, 1.3e-9):
        edges = starts + delay
        tref = loop.reference_time(15.2e-9, starts, edges)
        print(f"  delay {delay * 1e9:.2f} ns: source edge at {tref * 1e9:.3f} ns, "
              f"at the PFD {((tref + delay) - 15.2e-9) * 1e12:.1f} ps after feedback")
        assert tref + delay == pytest.approx(15.2e-9 + loop.OFFSET, abs=1e-18)

    # Check the sign of the offset: a negative one puts the reference first
    assert loop.reference_time(15.2e-9, starts, starts + 0.5e-9, offset=-300e-12) + 0.5e-9 == \
        pytest.approx(14.9e-9, abs=1e-18)


def test_reference_ignores_an_edge_still_in_the_receiver():
    starts = 2e-9 + np.arange(3) * 1e-8
    edges = (starts + 0.6e-9)[:2]
    assert loop.reference_time(15e-9, starts, edges) == pytest.approx(15e-9 + loop.OFFSET - 0.6e-9, abs=1e-18)


@pytest.mark.parametrize("edges", [[], [2.5e-9, 12.7e-9, 22.5e-9], [1.5e-9, 11.5e-9], [9e-9, 19e-9]])
def test_reference_refuses_missing_or_unsteady_delays(edges):
    starts = 2e-9 + np.arange(3) * 1e-8
    print(f"  edges {edges} are refused")
    with pytest.raises(MeasurementError):
        loop.reference_time(15e-9, starts, edges)


def test_model_start_reproduces_a_run_from_its_own_waveforms():
    import types

    from nerquad import model
    from test_model import nominal_loop

    loop_model = nominal_loop()
    period = 1e-8
    first_reference, phase0, stop = 10e-9, 0.03, 400e-9
    truth = model.simulate(loop_model, stop, vctrl0=0.9, ref_first_edge=first_reference, fb_phase0=phase0)

    # Write the run as the deck would: square feedback from its edges, filter held until the first edge
    time = np.arange(0, stop, 2e-12)
    feedback = np.zeros_like(time)
    for edge in truth.fb_edges:
        rise = np.clip((time - edge) / 50e-12 + 0.5, 0, 1) - np.clip((time - edge - period / 2) / 50e-12 + 0.5, 0, 1)
        feedback = np.maximum(feedback, 1.8 * rise)
    table = {"time": time, "v(xpll.fb)": feedback}
    for name in loop.STATE:
        table[name] = np.full(time.size, 0.9)
    corner = types.SimpleNamespace(vdd=1.8)

    start = truth.fb_edges[0] - 0.5e-9
    trace, _ = loop.model_run(loop_model, corner, table, start, first_reference, stop)
    errors = trace.phase_error[np.isfinite(trace.phase_error)]
    expected = truth.phase_error[np.isfinite(truth.phase_error)][-errors.size:]
    print(f"  first error {errors[0] * 1e12:.3f} ps (run {expected[0] * 1e12:.3f} ps), "
          f"largest gap {np.max(np.abs(errors - expected)) * 1e15:.3f} fs")
    assert np.max(np.abs(errors - expected)) < 2e-15
    assert trace.ref_edges[0] + start == pytest.approx(first_reference, abs=1e-18)


# Start in frequency lock

def test_held_frequency_reads_twice_the_clock_and_the_mean_control():
    time = np.arange(0, 48e-9, 2e-12)
    period = 1 / 1.2003e9
    clock = square(time, np.arange(1e-9, 48e-9, period), period / 2)
    table = {"time": time, "v(clk_i)": clock, "v(xpll.vctrl)": 1.0 + 1e-3 * np.sin(2 * np.pi * time / period)}
    f_held, v_held = loop.held_frequency(table, 0.9, 28e-9)
    print(f"  {f_held / 1e9:.6f} GHz at {v_held:.5f} V")
    assert f_held == pytest.approx(2 * 1.2003e9, rel=1e-5, abs=0)
    assert v_held == pytest.approx(1.0, abs=2e-4)


def test_held_frequency_refuses_a_stopped_clock():
    time = np.arange(0, 48e-9, 2e-12)
    table = {"time": time, "v(clk_i)": square(time, [1e-9, 2e-9], 0.4e-9), "v(xpll.vctrl)": np.ones(time.size)}
    with pytest.raises(MeasurementError):
        loop.held_frequency(table, 0.9, 28e-9)


def test_start_tuning_moves_the_curve_onto_the_held_oscillator():
    from nerquad import model
    tuning = model.Tuning([0.4, 0.9, 1.4], [2.37e9, 2.40e9, 2.43e9])
    moved, v_start, offset = loop.start_tuning(tuning, 2.4005e9, 0.9, 2.4e9)
    print(f"  offset {offset / 1e6:+.3f} MHz, start at {v_start:.5f} V")
    assert offset == pytest.approx(0.5e6, rel=1e-9, abs=0)
    assert moved.frequency(v_start) == pytest.approx(2.4e9, rel=1e-12, abs=0)
    assert v_start == pytest.approx(0.9 - 0.5e6 / 60e6, abs=1e-6)
    assert moved.slope(0.9) == pytest.approx(tuning.slope(0.9), rel=1e-12, abs=0)


def test_start_tuning_refuses_an_oscillator_far_from_the_curve():
    from nerquad import model
    tuning = model.Tuning([0.4, 0.9, 1.4], [2.37e9, 2.40e9, 2.43e9])
    with pytest.raises(MeasurementError):
        loop.start_tuning(tuning, 2.41e9, 0.9, 2.4e9)


# Run until settled

def square(time, edges, high, level=1.8, edge=30e-12):
    """Clock of the given rising edges, each held high for `high`."""
    wave = np.zeros_like(time)
    for rise in edges:
        wave = np.maximum(wave, np.clip((time - rise) / edge + 0.5, 0, 1)
                          - np.clip((time - rise - high) / edge + 0.5, 0, 1))
    return level * wave


def step_table(stop, errors_of, clock=True):
    """Reference and feedback, and clk_i unless clock is False, of a loop whose error is errors_of(time from the
    first reference edge)."""
    period = 1e-8
    reference = 5e-9 + np.arange(int(stop / period) + 1) * period
    feedback = reference + errors_of(reference - reference[0])
    time = np.arange(0, stop, 5e-12 if clock else 20e-12)
    table = {"time": time, "v(xpll.ref)": square(time, reference, 5e-9), "v(xpll.fb)": square(time, feedback, 5e-9)}
    if clock:
        edges = np.concatenate([edge + np.arange(12) * period / 12 for edge in feedback])
        table.update({"v(clk_i)": square(time, edges, period / 24), "i(vsup)": np.full(time.size, -5e-3)})
    return table


def flat_tail(times, final=10e-12, tail_at_500=30e-12, tau=0.78e-6):
    """-300 ps at the first edge, then a single tail that holds tail_at_500 at 500 ns."""
    return np.where(times > 0, final + tail_at_500 * np.exp(-(times - 500e-9) / tau), -300e-12)


@pytest.mark.parametrize("stop, expected", [(505e-9, False), (3.5e-6, True)])
def test_judge_waits_for_the_tail_that_a_window_mean_misses(stop, expected):
    corner = types.SimpleNamespace(vdd=1.8)
    table = step_table(stop, flat_tail, clock=not expected)
    end = float(table["time"][-1])
    judged = loop.judge(corner, table, end, 0.78e-6)
    print(f"  run to {end * 1e9:.0f} ns: final {judged.final * 1e12:+.2f} ps, tail {judged.tail * 1e12:+.2f} ps, "
          f"spread {judged.spread * 1e12:.2f} ps, settled {judged.settled}")
    assert judged.settled is expected
    if not expected:
        assert judged.tail == pytest.approx(30e-12, abs=0.5e-12)

        # Check that the last 20 cycles pass the old rule, 2% of the step about their own mean
        _, _, errors, _, _, _ = loop.lock_figures(corner, table, end)
        assert np.max(np.abs(errors[-20:] - np.mean(errors[-20:]))) <= 0.02 * 300e-12
    else:
        assert judged.final == pytest.approx(10e-12, abs=0.05e-12)


def test_judge_gives_nothing_on_a_record_too_short_to_fit():
    table = step_table(200e-9, flat_tail)
    assert loop.judge(types.SimpleNamespace(vdd=1.8), table, float(table["time"][-1]), 0.78e-6) is None


def test_judge_refuses_a_table_without_the_feedback():
    table = step_table(500e-9, flat_tail)
    del table["v(xpll.fb)"]
    with pytest.raises(KeyError):
        loop.judge(types.SimpleNamespace(vdd=1.8), table, float(table["time"][-1]), 0.78e-6)


def test_model_tail_decays_with_its_slowest_pole():
    from test_model import nominal_loop
    from nerquad import model

    loop_model = nominal_loop()
    v_lock = loop_model.lock_point()
    tau = model.slowest_time_constant(loop_model, v_lock)
    final, settle, times, errors = model_record(loop_model, v_lock)

    # Take the local decay over 100 ns steps of the late tail, where the faster poles have gone
    late = np.nonzero(times >= 1e-6)[0][:60:10]
    tail = errors[late] - final
    decays = np.diff(times[late]) / np.log(tail[:-1] / tail[1:])
    print(f"  slowest pole {tau * 1e9:.2f} ns, tail decays with {decays.min() * 1e9:.2f} to {decays.max() * 1e9:.2f} ns, "
          f"settled error {final * 1e15:.3f} fs, within 2% from {settle * 1e9:.0f} ns")
    assert np.all(np.abs(decays / tau - 1) < 1e-3)

    # Check the settled error of an even pump without skew, and the settling time about it
    assert abs(final) < 1e-15
    assert abs(errors[times == settle][0] - final) > 0.02 * loop.OFFSET
    assert np.all(np.abs(errors[times > settle] - final) <= 0.02 * loop.OFFSET)


def test_plan_caps_the_run_past_the_model_meeting_the_rule():
    from test_model import nominal_loop
    from nerquad import measure

    loop_model = nominal_loop()
    v_lock = loop_model.lock_point()
    expected = loop.plan(loop_model, v_lock)
    print(f"  slowest pole {expected.tau * 1e9:.0f} ns, final {expected.final * 1e12:+.3f} ps, within 2% from "
          f"{expected.settle_2pct * 1e9:.0f} ns, rule met at {expected.stop * 1e9:.0f} ns, cap {expected.cap * 1e9:.0f} ns")
    assert expected.settle >= expected.settle_2pct
    assert expected.settle >= expected.stop - loop.TAIL_CYCLES / loop.F_REF - 1e-15
    assert expected.cap == pytest.approx(expected.settle + loop.CAP_CYCLES / loop.F_REF, abs=1e-15)

    # Check the rule on the model's record: not met one cycle before the planned stop, met at it
    _, _, times, errors = model_record(loop_model, v_lock)
    count = int(np.searchsorted(times, expected.stop)) + 1
    settings = (loop.FIT_CYCLES, loop.TAIL_CYCLES, loop.TAIL_SHARE, loop.SETTLED_SHARE)
    assert measure.settling(times[:count], errors[:count], errors[0], expected.tau, *settings).settled
    assert not measure.settling(times[:count - 1], errors[:count - 1], errors[0], expected.tau, *settings).settled


def model_record(loop_model, v_lock):
    from nerquad import model
    return model.settled_step(loop_model, v_lock, loop.OFFSET, loop.SETTLED_SHARE)


def test_pipe_session_pauses_and_resumes_a_known_rc_charge(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* RC charge in pipe mode\nv1 in 0 pulse(0 1 1n 1p 1p 20n 40n)\nr1 in out 1k\nc1 out 0 1p\n.end\n")
    session = loop._Session(deck, tmp_path, "rc")
    session.send("stop when time > 2n", "tran 10p 8n 0 10p", "wrdata first.txt v(out)")
    session.wait_for()
    first = spice.read_table(tmp_path / "first.txt")
    session.send("delete all", "resume", "wrdata whole.txt v(out)")
    session.wait_for()
    session.close()
    whole = spice.read_table(tmp_path / "whole.txt")
    print(f"  paused at {first['time'][-1] * 1e9:.3f} ns with {first['v(out)'][-1]:.4f} V, "
          f"ended at {whole['time'][-1] * 1e9:.3f} ns")
    assert first["time"][-1] == pytest.approx(2e-9, abs=20e-12)
    assert first["v(out)"][-1] == pytest.approx(1 - math.exp(-1), abs=0.01)
    assert whole["time"][-1] == pytest.approx(8e-9, abs=1e-15)
    late = whole["time"] >= 6e-9
    assert whole["v(out)"][late] == pytest.approx(1 - np.exp(-(whole["time"][late] - 1e-9) / 1e-9), abs=0.005)


def test_pipe_session_reads_its_own_cpu_while_paused(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* RC charge in pipe mode\nv1 in 0 pulse(0 1 1n 1p 1p 20n 40n)\nr1 in out 1k\nc1 out 0 1p\n.end\n")
    session = loop._Session(deck, tmp_path, "rc")
    session.send("stop when time > 200n", "tran 1p 400n 0 1p")
    session.wait_for()
    paused = session.cpu()
    session.send("delete all", "resume")
    session.wait_for()
    ended = session.cpu()
    before = spice.child_cpu()
    session.close()
    total = spice.child_cpu() - before
    print(f"  {paused:.2f} CPU s at the pause, {ended:.2f} at the end, {total:.2f} once ngspice has quit")
    assert 0 < paused <= ended <= total + 0.02
    assert ended > 1.5 * paused


def test_pipe_session_fails_on_a_missing_subcircuit(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text("* RC charge in pipe mode\nv1 in 0 dc 1\nx1 in out absent_block\nc1 out 0 1p\n.end\n")
    session = loop._Session(deck, tmp_path, "rc")
    session.send("tran 10p 1n 0 10p")
    with pytest.raises(SimulationError):
        session.wait_for()
        session.close()

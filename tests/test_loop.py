# Loop bench tests

import numpy as np
import pytest

from nerquad import loop
from nerquad.measure import MeasurementError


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
    result = types.SimpleNamespace(loop=loop_model, corner=types.SimpleNamespace(vdd=1.8))

    start = truth.fb_edges[0] - 0.5e-9
    trace, _ = loop.model_run(result, table, start, first_reference, stop)
    errors = trace.phase_error[np.isfinite(trace.phase_error)]
    expected = truth.phase_error[np.isfinite(truth.phase_error)][-errors.size:]
    print(f"  first error {errors[0] * 1e12:.3f} ps (run {expected[0] * 1e12:.3f} ps), "
          f"largest gap {np.max(np.abs(errors - expected)) * 1e15:.3f} fs")
    assert np.max(np.abs(errors - expected)) < 2e-15
    assert trace.ref_edges[0] + start == pytest.approx(first_reference, abs=1e-18)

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

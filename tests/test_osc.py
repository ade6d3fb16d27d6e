# Oscillator bench helper tests

import numpy as np
import pytest

from nerquad import osc
from nerquad.measure import MeasurementError


def test_lock_point_on_a_falling_line():
    print("a 67 MHz/V line through 2.4 GHz at 0.87 V")
    vctrl = np.linspace(0.4, 1.4, 11)
    freq = 2.4e9 - 67e6 * (vctrl - 0.87)
    assert osc.lock_point(vctrl, freq, 2.4e9, (0.4, 1.4)) == pytest.approx(0.87, abs=1e-9)


def test_lock_point_outside_the_curve_or_window_is_none():
    vctrl = np.linspace(0.4, 1.4, 11)
    freq = 2.4e9 - 67e6 * (vctrl - 0.87)
    assert osc.lock_point(vctrl, freq, 2.5e9, (0.4, 1.4)) is None
    assert osc.lock_point(vctrl, freq, 2.4e9, (0.9, 1.4)) is None


def test_lock_point_refuses_a_rising_curve():
    vctrl = np.linspace(0.4, 1.4, 11)
    with pytest.raises(MeasurementError):
        osc.lock_point(vctrl, 2.4e9 + 67e6 * vctrl, 2.45e9, (0.4, 1.4))


def test_nearest_centre_in_either_order():
    print("the band locking nearest 0.9 V wins whatever its position")
    assert osc.nearest_centre({2: 1.25, 3: 0.95, 4: 0.55}, (0.4, 1.4)) == 3
    assert osc.nearest_centre({4: 0.55, 3: 0.95, 2: 1.25}, (0.4, 1.4)) == 3
    assert osc.nearest_centre({1: None, 2: 0.6}, (0.4, 1.4)) == 2
    with pytest.raises(MeasurementError):
        osc.nearest_centre({1: None}, (0.4, 1.4))

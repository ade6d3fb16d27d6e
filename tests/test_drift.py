# Drift model tests

import types

import numpy as np
import pytest

from nerquad import drift, spice
from nerquad.model import ModelError, Tuning

GAIN = 60e6
VCTRL = np.linspace(0.4, 1.4, 11)
WINDOW = (0.4, 1.4)


def bands(shift):
    """Eight linear bands 1.5% apart, band 3 at 2.4 GHz at 0.85 V, all moved by shift (a share)."""
    return [Tuning(VCTRL, 2.4e9 * 1.015 ** (3 - code) * (1 + shift) + GAIN * (VCTRL - 0.85), reach=0.5)
            for code in range(8)]


def hand_margin(shift_hot, shift_cold, vpark_hot, vpark_cold):
    """The same worst case from the straight lines, by hand."""
    centres = {drift.HOT: [2.4e9 * 1.015 ** (3 - code) * (1 + shift_hot) for code in range(8)],
               drift.COLD: [2.4e9 * 1.015 ** (3 - code) * (1 + shift_cold) for code in range(8)]}
    vparks = {drift.HOT: vpark_hot, drift.COLD: vpark_cold}
    worst = np.inf
    for first, second in ((drift.HOT, drift.COLD), (drift.COLD, drift.HOT)):
        at_park = [centre + GAIN * (vparks[first] - 0.85) for centre in centres[first]]
        own = max(code for code in range(8) if at_park[code] >= 2.4e9)
        for boundary in (at_park[own], at_park[own + 1]):
            for target in (boundary - drift.OFFSET, boundary + drift.OFFSET):
                band = max(code for code in range(8) if at_park[code] >= target)
                for share in np.linspace(0, 1, drift.RAMP_STEPS):
                    centre = (1 - share) * centres[first][band] + share * centres[second][band]
                    lock = 0.85 + (target - centre) / GAIN
                    worst = min(worst, lock - WINDOW[0], WINDOW[1] - lock)
    return worst


@pytest.mark.parametrize("shift_hot, shift_cold", [(-0.004, 0.002), (0.002, -0.004), (0.0, 0.0)])
def test_drift_margin_against_straight_lines(shift_hot, shift_cold):
    tunings = {drift.HOT: bands(shift_hot), drift.COLD: bands(shift_cold)}
    vparks = {drift.HOT: 1.19, drift.COLD: 1.21}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    expected = hand_margin(shift_hot, shift_cold, 1.19, 1.21)
    print(f"  hot {shift_hot:+.3f}, cold {shift_cold:+.3f}: margin {result.margin * 1e3:.2f} mV "
          f"(hand {expected * 1e3:.2f}), calibrated at {result.calibrated:g} C, band {result.band}, "
          f"{result.cases} cases")
    assert result.margin == pytest.approx(expected, abs=1e-6)


def test_drift_margin_turns_negative_when_the_lock_leaves_the_window():
    tunings = {drift.HOT: bands(-0.012), drift.COLD: bands(0.012)}
    result = drift.drift_margin(tunings, {drift.HOT: 1.2, drift.COLD: 1.2}, WINDOW)
    print(f"  2.4% swing: margin {result.margin * 1e3:.1f} mV")
    assert result.margin < 0


def test_bands_are_measured_once_and_on_demand(monkeypatch):
    sweeps, points = [], []

    def line(band, v):
        return 2.4e9 * 1.015 ** (3 - band) + GAIN * (v - 0.85)

    def curves(corner, folder, bands, points):
        sweeps.extend(bands)
        return {band: (VCTRL, line(band, VCTRL)) for band in bands}

    def point(corner, folder, band, vctrl):
        points.append((band, vctrl))
        return line(band, vctrl)

    monkeypatch.setattr(drift.osc, "tuning_curves", curves)
    monkeypatch.setattr(drift.osc, "start_frequency", point)
    bands = drift.Bands(types.SimpleNamespace(), "unused", 6)
    result = drift.drift_margin({drift.HOT: bands, drift.COLD: bands}, {drift.HOT: 1.2, drift.COLD: 1.2}, WINDOW)
    print(f"  bands swept {sorted(set(sweeps))}, points run {sorted(set(points))}, each once: "
          f"{len(sweeps) == len(set(sweeps)) and len(points) == len(set(points))}, margin {result.margin * 1e3:.1f} mV")
    assert len(sweeps) == len(set(sweeps)) and len(sweeps) < 4
    assert len(points) == len(set(points)) and len(points) < 8
    assert result.margin == pytest.approx(hand_margin(0.0, 0.0, 1.2, 1.2), abs=1e-6)
    with pytest.raises(IndexError):
        bands[8]
    with pytest.raises(IndexError):
        bands.frequency_at(-1, 1.2)


def test_lock_beyond_the_band_uses_its_end_slope_once():
    # Let the band flatten toward its top, so that a second extrapolation would differ from the end slope
    vctrl = np.linspace(0.4, 1.4, 11)
    curve = Tuning(vctrl, 2.4e9 + 60e6 * (vctrl - 0.4) - 20e6 * (vctrl - 0.4) ** 2)
    top, slope = curve.frequency_and_slope(1.4)
    for target, side in ((top + 5e6, "above"), (curve.frequency(0.4) - 6e6, "below")):
        lock, reached, shortfall = drift._lock(curve, curve, 0.5, target)
        edge = 1.4 if side == "above" else 0.4
        expected = edge + (target - curve.frequency(edge)) / curve.slope(edge)
        print(f"  target {side} the band: lock {lock:.4f} V (expected {expected:.4f}), "
              f"short by {shortfall / 1e6:+.1f} MHz")
        assert not reached and lock == pytest.approx(expected, abs=1e-9)
        assert shortfall == pytest.approx(5e6 if side == "above" else -6e6, rel=1e-9)
    lock, reached, shortfall = drift._lock(curve, curve, 0.5, curve.frequency(0.9))
    assert reached and shortfall == 0 and lock == pytest.approx(0.9, abs=1e-7)


def test_worst_case_says_when_the_band_falls_short():
    tunings = {drift.HOT: bands(-0.012), drift.COLD: bands(0.012)}
    result = drift.drift_margin(tunings, {drift.HOT: 1.2, drift.COLD: 1.2}, WINDOW)
    print(f"  2.4% swing: band {result.band} short by {result.shortfall / 1e6:.1f} MHz, "
          f"margin {result.margin * 1e3:.1f} mV")
    assert not result.reached and result.margin < 0
    assert abs(result.shortfall) == pytest.approx(-result.margin * GAIN, rel=1e-6)


def test_drift_needs_two_temperatures():
    with pytest.raises(ModelError):
        drift.drift_margin({drift.HOT: bands(0)}, {drift.HOT: 1.2}, WINDOW)


def test_header_at_another_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include models.spice\n.temp 27\n.param vdd=1.8\n")
    corner = types.SimpleNamespace(header=header, temp=27.0, name="tt", vdd=1.8)
    cold = drift.at_temperature(corner, -40, tmp_path / "cold")
    print("  header at -40 C:", cold.header.read_text().split("\n")[1])
    assert ".temp -40\n" in cold.header.read_text() and cold.temp == -40 and corner.temp == 27
    assert cold.name == "tt_at_-40C"

    for text in (".include models.spice\n", ".temp 27\n.temp 85\n"):
        header.write_text(text)
        with pytest.raises(spice.SimulationError):
            drift.at_temperature(corner, 85, tmp_path / "hot")

# Drift model tests

import types

import numpy as np
import pytest

from nerquad import characterise, drift, spice
from nerquad.model import ModelError, Tuning

GAIN = 60e6
VCTRL = np.linspace(0.4, 1.4, 11)
WINDOW = (0.4, 1.4)

# Margin of a band that leaves the window
OUTSIDE = WINDOW[0] - WINDOW[1]


def centres(shift):
    """Band frequencies at 0.85 V, 1.5% apart with band 3 at 2.4 GHz, all moved by shift (a share)."""
    return [2.4e9 * 1.015 ** (3 - code) * (1 + shift) for code in range(8)]


def bands(shift, gain=GAIN):
    """Eight straight bands about centres(shift)."""
    return [Tuning(VCTRL, centre + gain * (VCTRL - 0.85), reach=0.5) for centre in centres(shift)]


def by_hand(shifts, vparks, gain=GAIN):
    """Margin and shortfall of the worst case from the straight lines, by hand."""
    lines = {temp: centres(shift) for temp, shift in shifts.items()}
    reached, missed = np.inf, 0.0
    for first, second in ((drift.HOT, drift.COLD), (drift.COLD, drift.HOT)):
        at_park = [centre + gain * (vparks[first] - 0.85) for centre in lines[first]]
        own = max(code for code in range(8) if at_park[code] >= 2.4e9)
        for boundary in (at_park[own], at_park[own + 1]):
            for target in (boundary - drift.OFFSET, boundary + drift.OFFSET):
                band = max(code for code in range(8) if at_park[code] >= target)
                for share in np.linspace(0, 1, drift.RAMP_STEPS):
                    centre = (1 - share) * lines[first][band] + share * lines[second][band]
                    lock = 0.85 + (target - centre) / gain
                    if WINDOW[0] <= lock <= WINDOW[1]:
                        reached = min(reached, lock - WINDOW[0], WINDOW[1] - lock)
                    else:
                        edge = min(max(lock, WINDOW[0]), WINDOW[1])
                        missed = max(missed, abs(target - centre - gain * (edge - 0.85)))
    return (OUTSIDE, missed) if missed else (reached, 0.0)


@pytest.mark.parametrize("shift_hot, shift_cold", [(-0.002, 0.001), (0.001, -0.002), (0.0, 0.0)])
def test_margin_inside_the_window_against_straight_lines(shift_hot, shift_cold):
    tunings = {drift.HOT: bands(shift_hot), drift.COLD: bands(shift_cold)}
    vparks = {drift.HOT: 1.19, drift.COLD: 1.21}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    margin, shortfall = by_hand({drift.HOT: shift_hot, drift.COLD: shift_cold}, vparks)
    print(f"  hot {shift_hot:+.3f}, cold {shift_cold:+.3f}: margin {result.margin * 1e3:.2f} mV "
          f"(hand {margin * 1e3:.2f}), calibrated at {result.calibrated:g} C, band {result.band}, "
          f"lock {result.lock:.4f} V, {result.cases} cases")
    assert shortfall == 0 and result.shortfall == 0 and result.reached
    assert result.margin == pytest.approx(margin, abs=1e-6)
    assert result.margin == pytest.approx(min(result.lock - WINDOW[0], WINDOW[1] - result.lock), abs=1e-12)


@pytest.mark.parametrize("shift_hot, shift_cold", [(-0.012, 0.010), (0.010, -0.012), (-0.004, 0.006)])
def test_band_that_leaves_the_window_gives_minus_the_window_and_its_shortfall(shift_hot, shift_cold):
    tunings = {drift.HOT: bands(shift_hot), drift.COLD: bands(shift_cold)}
    vparks = {drift.HOT: 1.2, drift.COLD: 1.2}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    margin, shortfall = by_hand({drift.HOT: shift_hot, drift.COLD: shift_cold}, vparks)
    print(f"  hot {shift_hot:+.3f}, cold {shift_cold:+.3f}: margin {result.margin * 1e3:.1f} mV, band "
          f"{result.band} gives {result.reach / 1e9:.4f} GHz at {result.edge:.2f} V, misses by "
          f"{result.shortfall / 1e6:.3f} MHz (hand {shortfall / 1e6:.3f}), calibrated at {result.calibrated:g} C")
    assert shortfall > 0 and not result.reached and result.lock is None
    assert result.margin == OUTSIDE
    assert result.shortfall == pytest.approx(shortfall, abs=1.0)
    assert result.edge in WINDOW and abs(result.target - result.reach) == result.shortfall


def test_worst_case_follows_the_larger_shortfall_in_either_order():
    # Park high, so that the lock points lie nearer the top edge and the slower end gives the larger shortfall
    vparks = {drift.HOT: 1.3, drift.COLD: 1.3}
    for shifts, slower in (({drift.HOT: -0.006, drift.COLD: 0.012}, drift.HOT),
                           ({drift.HOT: 0.012, drift.COLD: -0.006}, drift.COLD)):
        result = drift.drift_margin({temp: bands(shift) for temp, shift in shifts.items()}, vparks, WINDOW)
        _, shortfall = by_hand(shifts, vparks)
        print(f"  slower at {slower:g} C: calibrated at {result.calibrated:g} C, leaves at {result.edge:.2f} V, "
              f"misses by {result.shortfall / 1e6:.3f} MHz (hand {shortfall / 1e6:.3f})")
        assert result.drifted == slower and result.edge == WINDOW[1] and result.reach < result.target
        assert result.shortfall == pytest.approx(shortfall, abs=1.0) and result.share == 1


def test_falling_band_leaves_through_the_other_edge():
    # Park low, so that with a falling gain the lock points lie nearer the bottom edge
    shifts = {drift.HOT: -0.012, drift.COLD: 0.010}
    tunings = {temp: bands(shift, gain=-GAIN) for temp, shift in shifts.items()}
    vparks = {drift.HOT: 0.5, drift.COLD: 0.5}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    _, shortfall = by_hand(shifts, vparks, gain=-GAIN)
    print(f"  falling gain: calibrated at {result.calibrated:g} C, band {result.band} leaves at {result.edge:.2f} V, "
          f"misses by {result.shortfall / 1e6:.3f} MHz (hand {shortfall / 1e6:.3f})")
    assert result.margin == OUTSIDE and result.edge == WINDOW[0] and result.calibrated == drift.COLD
    assert result.reach < result.target and result.shortfall == pytest.approx(shortfall, abs=1.0)


def test_edge_check_and_lock_point():
    # Let the band flatten toward its top, so that the lock point is not a straight-line estimate
    curve = Tuning(VCTRL, 2.4e9 + 60e6 * (VCTRL - 0.4) - 20e6 * (VCTRL - 0.4) ** 2)
    bottom, top = curve.frequency(0.4), curve.frequency(1.4)
    assert drift._beyond(WINDOW, (bottom, top), top + 5e6) == (1.4, top)
    assert drift._beyond(WINDOW, (bottom, top), bottom - 6e6) == (0.4, bottom)
    assert drift._beyond(WINDOW, (top, bottom), bottom - 6e6) == (1.4, bottom)
    assert drift._beyond(WINDOW, (bottom, top), 0.5 * (bottom + top)) is None
    assert drift._lock(curve, curve, 0.5, top + 5e6, WINDOW) is None

    # Solve the quadratic 60 x - 20 x^2 = df for x = v - 0.4
    target = curve.frequency(0.9)
    lock = drift._lock(curve, curve, 0.5, target, WINDOW)
    df = (target - 2.4e9) / 1e6
    expected = 0.4 + (60 - np.sqrt(60 ** 2 - 80 * df)) / 40
    print(f"  lock {lock:.6f} V, by hand {expected:.6f} V")
    assert lock == pytest.approx(expected, abs=1e-7) and lock == pytest.approx(0.9, abs=2e-3)

    # Blend two bands 10 MHz apart halfway
    higher = Tuning(VCTRL, curve.freq + 10e6)
    lock = drift._lock(curve, higher, 0.5, target, WINDOW)
    print(f"  halfway to a band 10 MHz higher: lock {lock:.6f} V")
    assert curve.frequency(lock) + 5e6 == pytest.approx(target, abs=1.0) and lock < 0.9


def test_curve_narrower_than_the_window_fails():
    short = Tuning(np.linspace(0.5, 1.4, 10), 2.4e9 + 60e6 * (np.linspace(0.5, 1.4, 10) - 0.85))
    with pytest.raises(ModelError):
        drift._lock(short, short, 0.0, 2.4e9, WINDOW)


def fake_runs(monkeypatch, shifts, edge_error=lambda temp, v: 0.0):
    """Straight bands in place of ngspice, with a log of each sweep and short run.

    edge_error(temp, v) is added to what a short run reads at a window edge.
    """
    log = {"sweeps": [], "points": []}
    lines = {temp: centres(shift) for temp, shift in shifts.items()}

    def line(corner, band, v):
        return lines[corner.temp][band] + GAIN * (v - 0.85)

    def curves(corner, folder, bands, points):
        log["sweeps"].extend((corner.temp, band) for band in bands)
        return {band: (VCTRL, line(corner, band, VCTRL)) for band in bands}

    def point(corner, folder, band, vctrl):
        log["points"].append((corner.temp, band, vctrl))
        return line(corner, band, vctrl) + (edge_error(corner.temp, vctrl) if vctrl in WINDOW else 0.0)

    monkeypatch.setattr(drift.osc, "tuning_curves", curves)
    monkeypatch.setattr(drift.osc, "start_frequency", point)
    tunings = {temp: drift.Bands(types.SimpleNamespace(temp=temp), "unused", 6) for temp in shifts}
    return tunings, log


def test_short_runs_judge_the_edges_and_only_the_worst_bands_are_swept(monkeypatch):
    # Park high, so that the cases drifting hot miss by about 18 MHz more than the rest
    shifts = {drift.HOT: -0.012, drift.COLD: 0.010}
    tunings, log = fake_runs(monkeypatch, shifts)
    vparks = {drift.HOT: 1.35, drift.COLD: 1.35}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    edges = [entry for entry in log["points"] if entry[2] in WINDOW]
    print(f"  sweeps {log['sweeps']}, {len(log['points'])} short runs, {len(edges)} at the edges, "
          f"bands {result.bands}, misses by {result.shortfall / 1e6:.3f} MHz")
    assert (result.drifted, result.band) in log["sweeps"] and len(log["sweeps"]) <= 2
    assert all(temp == result.drifted == drift.HOT for temp, _ in log["sweeps"])
    assert len(log["points"]) == len(set(log["points"])) and len(edges) == 2 * len(WINDOW) * len(result.bands)
    assert result.margin == OUTSIDE
    assert result.shortfall == pytest.approx(by_hand(shifts, vparks)[1], abs=1.0)


@pytest.mark.parametrize("error", [4e6, 20e6])
def test_worst_miss_comes_from_sweeps_when_short_runs_read_high(monkeypatch, error):
    # Park high, so that the cases drifting hot miss by more than those drifting cold
    shifts = {drift.HOT: -0.012, drift.COLD: 0.010}
    tunings, log = fake_runs(monkeypatch, shifts, lambda temp, v: error)
    vparks = {drift.HOT: 1.25, drift.COLD: 1.25}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    _, shortfall = by_hand(shifts, vparks)
    print(f"  edges read {error / 1e6:.0f} MHz high: sweeps {log['sweeps']}, drifted to {result.drifted:g} C, "
          f"misses by {result.shortfall / 1e6:.3f} MHz (hand {shortfall / 1e6:.3f})")
    assert result.drifted == drift.HOT and result.margin == OUTSIDE
    assert result.shortfall == pytest.approx(shortfall, abs=1.0)


def test_band_that_reaches_is_not_taken_for_a_miss_from_short_runs(monkeypatch):
    # Let short runs read both edges 5 MHz inside the band, so that a 0.9 MHz margin reads as a miss
    shifts = {drift.HOT: -0.003, drift.COLD: 0.002}
    tunings, log = fake_runs(monkeypatch, shifts, lambda temp, v: 5e6 if v == WINDOW[0] else -5e6)
    vparks = {drift.HOT: 1.2, drift.COLD: 1.2}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    margin, shortfall = by_hand(shifts, vparks)
    print(f"  sweeps {sorted(log['sweeps'])}, margin {result.margin * 1e3:.2f} mV (hand {margin * 1e3:.2f})")
    assert shortfall == 0 and result.reached and result.shortfall == 0
    assert result.margin == pytest.approx(margin, abs=1e-6)
    assert len(log["sweeps"]) == len(set(log["sweeps"])) == 2 * len(result.bands) < 16


@pytest.mark.parametrize("error", [5e6, 30e6])
def test_band_that_misses_is_not_taken_for_a_reach_from_short_runs(monkeypatch, error):
    # Let short runs read both edges outside the band, so that a 1.5 MHz miss reads as a reach
    shifts = {drift.HOT: -0.003, drift.COLD: 0.003}
    tunings, log = fake_runs(monkeypatch, shifts, lambda temp, v: -error if v == WINDOW[0] else error)
    vparks = {drift.HOT: 1.2, drift.COLD: 1.2}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    _, shortfall = by_hand(shifts, vparks)
    print(f"  edges read {error / 1e6:.0f} MHz outside: sweeps {sorted(log['sweeps'])}, misses by "
          f"{result.shortfall / 1e6:.3f} MHz (hand {shortfall / 1e6:.3f})")
    assert 0 < shortfall < 2e6 and not result.reached and result.margin == OUTSIDE
    assert result.shortfall == pytest.approx(shortfall, abs=1.0)


def test_bands_that_stay_are_swept_once_and_only_where_asked(monkeypatch):
    shifts = {drift.HOT: 0.0, drift.COLD: 0.0}
    tunings, log = fake_runs(monkeypatch, shifts)
    vparks = {drift.HOT: 1.2, drift.COLD: 1.2}
    result = drift.drift_margin(tunings, vparks, WINDOW)
    print(f"  sweeps {sorted(log['sweeps'])}, {len(log['points'])} short runs, bands {result.bands}, "
          f"margin {result.margin * 1e3:.1f} mV")
    assert len(log["sweeps"]) == len(set(log["sweeps"])) == 2 * len(result.bands) < 8
    assert len(log["points"]) == len(set(log["points"]))
    assert result.reached and result.margin == pytest.approx(by_hand(shifts, vparks)[0], abs=1e-6)
    with pytest.raises(IndexError):
        tunings[drift.HOT][8]
    with pytest.raises(IndexError):
        tunings[drift.HOT].frequency_at(-1, 1.2)


def test_band_that_cannot_be_swept_fails(monkeypatch):
    tunings, _ = fake_runs(monkeypatch, {drift.HOT: -0.012, drift.COLD: 0.010})
    monkeypatch.setattr(drift.Bands, "measure", lambda self, band: None)
    with pytest.raises(ModelError):
        drift.drift_margin(tunings, {drift.HOT: 1.2, drift.COLD: 1.2}, WINDOW)


def test_drift_needs_two_temperatures():
    with pytest.raises(ModelError):
        drift.drift_margin({drift.HOT: bands(0)}, {drift.HOT: 1.2}, WINDOW)


@pytest.mark.parametrize("worst", [
    drift.Drift(OUTSIDE, 125.5e6, drift.COLD, drift.HOT, 2.3853e9, 6, 1.0, edge=1.4, reach=2.2598e9),
    drift.Drift(0.0375, 0.0, drift.HOT, drift.COLD, 2.41e9, 2, 1.0, lock=1.3625)])
def test_report_prints_margin_in_mv_and_shortfall_in_mhz(monkeypatch, capsys, worst):
    monkeypatch.setattr(drift, "measure_drift", lambda corner, folder, tunings, vpark: worst)
    characterise.drift_report(types.SimpleNamespace(corner=None, tunings=None, vpark=None), "unused")
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    print("  " + "\n  ".join(lines))
    assert float(figures["drift_margin_mv"]) == pytest.approx(worst.margin * 1e3, abs=1e-3)
    assert float(figures["drift_shortfall_mhz"]) == pytest.approx(worst.shortfall / 1e6, abs=1e-4)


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

# Lock point drift over temperature

import copy
import dataclasses
import pathlib
import re

import numpy as np
import scipy.optimize

from nerquad import model, osc, spice

COLD, HOT = -40.0, 85.0
OFFSET = 1e6
RAMP_STEPS = 11

# A short run read a band up to 10.3 MHz off its sweep at the window edges (ss_hot at -40 C, 7.4 MHz
# at tt), because the varactor gates are still settling 5 ns after the start. A band is swept wherever
# a case read from short runs could lie within this much of the worst miss, or within the largest gap seen.
SHORT_RUN_ERROR = 15e6


def at_temperature(corner, temp, folder):
    """A copy of the corner whose header sets another temperature, same process and supply."""
    text = corner.header.read_text()
    text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise spice.SimulationError(f"{corner.header} sets the temperature {count} times, once expected")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / f"header_{temp:g}C.spice"
    header.write_text(text)
    other = copy.copy(corner)
    other.header = header
    other.temp = float(temp)
    other.name = f"{corner.name}_at_{temp:g}C"
    return other


def vpark_at(corner, folder):
    """vpark from the bias block's operating point."""
    log = spice.run(spice.render("model_vpark", corner), "model_vpark", folder)
    values = spice.measures(log)
    if "v(vpark)" not in values:
        raise spice.SimulationError("model_vpark printed no v(vpark)")
    return values["v(vpark)"]


def _at(bands, code, v):
    """Frequency of one band at one vctrl, from a short run where the band has no curve yet."""
    if hasattr(bands, "frequency_at"):
        return bands.frequency_at(code, v)
    return bands[code].frequency(v)


def _beyond(window, frequencies, target):
    """Window edge and its frequency where a target beyond the band's reach in the window misses, or None."""
    (low, high), (f_low, f_high) = window, frequencies
    if min(f_low, f_high) <= target <= max(f_low, f_high):
        return None
    return (low, f_low) if abs(target - f_low) < abs(target - f_high) else (high, f_high)


def _lock(curve_start, curve_end, share, target, window):
    """vctrl inside the window where (1 - share) f_start(v) + share f_end(v) = target, or None."""
    low, high = window
    for curve in (curve_start, curve_end):
        if curve.low > low + 1e-9 or curve.high < high - 1e-9:
            raise model.ModelError(f"a curve measured from {curve.low:.3f} V to {curve.high:.3f} V "
                                   f"does not cover the window, {low:.3f} V to {high:.3f} V")

    def blend(v):
        return (1 - share) * curve_start.frequency(v) + share * curve_end.frequency(v)

    if _beyond(window, (blend(low), blend(high)), target):
        return None
    return scipy.optimize.brentq(lambda v: blend(v) - target, low, high, xtol=1e-9)


@dataclasses.dataclass
class Drift:
    """Worst case of the thermal ramp.

    margin is the control window left in V, from the lock point to the
    nearer window edge. Where the band no longer reaches the target inside
    the window there is no lock point, and margin is minus the window's
    width. shortfall is then how far in Hz the band's frequency at the
    nearer window edge (reach, at edge) lies from the target, and is zero
    while the band reaches it.
    """
    margin: float
    shortfall: float
    calibrated: float
    drifted: float
    target: float
    band: int
    share: float
    lock: float = None
    edge: float = None
    reach: float = None
    cases: int = 0
    bands: tuple = ()

    @property
    def reached(self):
        return self.lock is not None


def _plan(tunings, vparks, f_target, offset):
    """(calibrated end, drifted end, target, band) for each target the drift tries.

    At the end where it calibrates, the band that the search picks for
    f_target is bounded by its own frequency at vpark and the next band's,
    and each boundary gives two targets, offset either side of it.
    """
    plan = []
    for calibrated, drifted in (tuple(tunings), tuple(tunings)[::-1]):
        start, vpark = tunings[calibrated], vparks[calibrated]

        def at_park(code):
            return _at(start, code, vpark)

        own = model.search_codes(at_park, f_target)
        boundaries = [at_park(code) for code in (own, own + 1) if code < len(start)]
        for target in [boundary + sign * offset for boundary in boundaries for sign in (-1, 1)]:
            plan.append((calibrated, drifted, target, model.search_codes(at_park, target)))
    return plan


def _swept(bands, band):
    return not isinstance(bands, Bands) or band in bands.measured


@dataclasses.dataclass
class _Judged:
    excess: float
    edge: float
    reach: float
    settled: bool
    case: tuple


def _judge(tunings, case, window):
    """How far the target lies beyond the blended band's reach in the window, in Hz, negative inside it.

    settled says whether every end that the blend weighs has the band swept.
    """
    calibrated, drifted, target, band, share = case
    start, end = ([_at(tunings[temp], band, v) for v in window] for temp in (calibrated, drifted))
    blend = [(1 - share) * a + share * b for a, b in zip(start, end)]
    nearer = 0 if abs(target - blend[0]) < abs(target - blend[1]) else 1
    weighed = [temp for temp, weight in ((calibrated, 1 - share), (drifted, share)) if weight > 0]
    return _Judged(max(min(blend) - target, target - max(blend)), window[nearer], blend[nearer],
                   all(_swept(tunings[temp], band) for temp in weighed), case)


def drift_margin(tunings, vparks, window, f_target=2.4e9, offset=OFFSET, steps=RAMP_STEPS, error=SHORT_RUN_ERROR):
    """Worst case of the lock point while the temperature ramps from one end to the other.

    tunings and vparks hold the eight bands and vpark at each temperature
    end; tunings may measure a band when it is first asked for. The search
    picks the band for each target at the calibrating end, and the lock
    point then follows that band as its curve moves linearly to the other
    end. The loop follows a thermal ramp quasi-statically, so the lock
    point is where the moving curve meets the target.

    Bands are judged at the window edges first, from short runs where they
    have no sweep, and a band is swept only where a case could be the worst
    miss. Only when no case misses is every lock point solved on whole curves.
    """
    if set(tunings) != set(vparks) or len(tunings) != 2:
        raise model.ModelError("drift needs the bands and vpark at two temperatures")
    low, high = window
    plan = _plan(tunings, vparks, f_target, offset)
    cases = [(*entry, share) for entry in plan for share in np.linspace(0, 1, steps)]

    def judge(among):
        judged = [_judge(tunings, case, window) for case in among]
        return judged, [item for item in judged if item.settled and item.excess > 0]

    # Sweep the bands of the open case with the largest excess until no open case can beat the worst miss
    # Only the ramp's ends are judged here. With the band rising, or falling, at both ends the excess
    # beyond each edge is linear in the share, so the largest miss lies at one end of the ramp.
    ends = [case for case in cases if case[-1] in (0, 1)]
    while True:
        judged, misses = judge(ends)
        floor = max([item.excess for item in misses], default=0.0) - error
        opened = [item for item in judged if not item.settled and item.excess > floor]
        if not opened:
            break
        calibrated, drifted, _, band, share = max(opened, key=lambda item: item.excess).case
        ends_to_sweep = [temp for temp, weight in ((calibrated, 1 - share), (drifted, share))
                         if weight > 0 and not _swept(tunings[temp], band)]
        for temp in ends_to_sweep:
            tunings[temp].measure(band)
            error = max(error, tunings[temp].short_run_error(band))
        if not ends_to_sweep or not all(_swept(tunings[temp], band) for temp in ends_to_sweep):
            raise model.ModelError(f"band {band} stays open after its sweep")

    # Sweep every band the plan uses if nothing misses yet, and judge again
    if not misses:
        for calibrated, drifted, _, band in plan:
            for temp in (calibrated, drifted):
                if not _swept(tunings[temp], band):
                    tunings[temp].measure(band)
        judged, misses = judge(cases)

    # Give the largest miss, or else the lock point nearest a window edge
    if misses:
        worst = max(misses, key=lambda item: item.excess)
        result = Drift(low - high, worst.excess, *worst.case, edge=worst.edge, reach=worst.reach)
    else:
        result = None
        for calibrated, drifted, target, band, share in cases:
            lock = _lock(tunings[calibrated][band], tunings[drifted][band], share, target, window)
            margin = min(lock - low, high - lock)
            if result is None or margin < result.margin:
                result = Drift(margin, 0.0, calibrated, drifted, target, band, share, lock)
    result.cases = len(cases)
    result.bands = tuple(sorted({band for *_, band in plan}))
    return result


class Bands:
    """The eight bands at one temperature, each swept when its curve is first asked for.

    A band asked for only at one vctrl, as the band search asks at vpark,
    gets one short run there instead.
    """

    def __init__(self, corner, folder, points, count=8):
        self.corner, self.folder, self.points, self.count = corner, pathlib.Path(folder), points, count
        self.measured = {}
        self.points_run = {}

    def __len__(self):
        return self.count

    def __getitem__(self, band):
        return self.measure(band)

    def measure(self, band):
        """The band's curve, swept on the first call."""
        if not 0 <= band < self.count:
            raise IndexError(band)
        if band not in self.measured:
            curve = osc.tuning_curves(self.corner, self.folder, bands=[band], points=self.points)[band]
            self.measured[band] = model.Tuning(*curve)
        return self.measured[band]

    def short_run_error(self, band):
        """Largest gap in Hz between the band's sweep and its short runs, zero without either."""
        if band not in self.measured:
            return 0.0
        return max([abs(self.measured[band].frequency(v) - value) for (code, v), value in self.points_run.items()
                    if code == band], default=0.0)

    def frequency_at(self, band, v):
        if not 0 <= band < self.count:
            raise IndexError(band)
        if band in self.measured:
            return self.measured[band].frequency(v)
        if (band, v) not in self.points_run:
            self.points_run[band, v] = osc.start_frequency(self.corner, self.folder, band, v)
        return self.points_run[band, v]


def measure_drift(corner, folder, tunings, vpark, points=6):
    """Drift margin at this corner's process and supply, from bands and vpark measured at both ends.

    The corner's own tunings and vpark serve at its own temperature if that
    is one of the ends. Elsewhere only what the search and the drift ask
    for is measured. Prints each band's frequency at both window edges at
    both ends.
    """
    folder = pathlib.Path(folder)
    curves, parks = {}, {}
    for temp in (COLD, HOT):
        if corner.temp == temp:
            curves[temp], parks[temp] = tunings, vpark
            continue
        other = at_temperature(corner, temp, folder)
        curves[temp] = Bands(other, folder / f"osc_{temp:g}C", points)
        parks[temp] = vpark_at(other, folder / f"vpark_{temp:g}C")
        print(f"at {temp:g} C: vpark {parks[temp]:.3f} V", flush=True)
    worst = drift_margin(curves, parks, corner.window)
    for temp, bands in curves.items():
        if isinstance(bands, Bands):
            print(f"at {temp:g} C: bands {sorted(bands.measured)} swept, "
                  f"{len(bands.points_run)} short runs of bands {sorted(set(band for band, _ in bands.points_run))}",
                  flush=True)
            for band in sorted(bands.measured):
                print(f"band {band} at {temp:g} C: sweep and short runs at most "
                      f"{bands.short_run_error(band) / 1e6:.2f} MHz apart", flush=True)

    # Show the temperature drift of each band at the window edges
    for band in worst.bands:
        for v in corner.window:
            cold, hot = (_at(curves[temp], band, v) for temp in (COLD, HOT))
            print(f"band {band} at {v:.2f} V: {cold / 1e9:.4f} GHz at {COLD:g} C, {hot / 1e9:.4f} GHz at "
                  f"{HOT:g} C, {(hot - cold) / 1e6:+.1f} MHz", flush=True)
    return worst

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


def _lock(curve_start, curve_end, share, target):
    """vctrl where (1 - share) f_start(v) + share f_end(v) = target, and whether the band reaches it.

    Inside the span that both curves measure the point is solved on them.
    A target beyond what the band reaches there is carried past the span's
    nearer end by the blend's slope at that end, once, so a band that has
    left the window gives a negative margin and the frequency it falls short.
    """
    low, high = max(curve_start.low, curve_end.low), min(curve_start.high, curve_end.high)
    if not low < high:
        raise model.ModelError("the two curves of the band share no span of vctrl")

    def blend(v):
        start, end = curve_start.frequency_and_slope(v), curve_end.frequency_and_slope(v)
        return (1 - share) * start[0] + share * end[0], (1 - share) * start[1] + share * end[1]

    (f_low, slope_low), (f_high, slope_high) = blend(low), blend(high)
    if min(f_low, f_high) <= target <= max(f_low, f_high):
        return scipy.optimize.brentq(lambda v: blend(v)[0] - target, low, high, xtol=1e-9), True, 0.0
    edge, f_edge, slope = (low, f_low, slope_low) if abs(target - f_low) < abs(target - f_high) \
        else (high, f_high, slope_high)
    if slope == 0:
        raise model.ModelError("the band's end slope is zero")
    return edge + (target - f_edge) / slope, False, target - f_edge


@dataclasses.dataclass
class Drift:
    margin: float
    calibrated: float
    drifted: float
    target: float
    band: int
    lock: float
    cases: int
    reached: bool = True
    shortfall: float = 0.0


def drift_margin(tunings, vparks, window, f_target=2.4e9, offset=OFFSET, steps=RAMP_STEPS):
    """Smallest distance inside the window of the lock point while the temperature ramps, negative outside.

    tunings and vparks hold the eight bands and vpark at each temperature
    end; tunings may measure a band when it is first asked for. At the end
    where it calibrates, the band that the search picks for f_target is
    bounded by its own frequency at vpark and the next band's, and each of
    those two boundaries gives two targets, offset either side. The search
    picks the band for each, and the lock point then follows that band as
    its curve moves linearly to the other end. The loop follows a thermal
    ramp quasi-statically, so the lock point is where the moving curve
    meets the target. Returns the worst case, which says whether the band
    still reached its target inside its measured span.
    """
    if set(tunings) != set(vparks) or len(tunings) != 2:
        raise model.ModelError("drift needs the bands and vpark at two temperatures")
    low, high = window
    worst = None
    cases = 0
    for calibrated, drifted in (tuple(tunings), tuple(tunings)[::-1]):
        start, end = tunings[calibrated], tunings[drifted]
        vpark = vparks[calibrated]

        def at_park(code):
            return _at(start, code, vpark)

        own = model.search_codes(at_park, f_target)
        boundaries = [at_park(code) for code in (own, own + 1) if code < len(start)]
        for target in [boundary + sign * offset for boundary in boundaries for sign in (-1, 1)]:
            band = model.search_codes(at_park, target)
            for share in np.linspace(0, 1, steps):
                lock, reached, shortfall = _lock(start[band], end[band], share, target)
                margin = min(lock - low, high - lock)
                cases += 1
                if worst is None or margin < worst.margin:
                    worst = Drift(margin, calibrated, drifted, target, band, lock, 0, reached, shortfall)
    worst.cases = cases
    return worst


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
        if not 0 <= band < self.count:
            raise IndexError(band)
        if band not in self.measured:
            curve = osc.tuning_curves(self.corner, self.folder, bands=[band], points=self.points)[band]
            self.measured[band] = model.Tuning(*curve)
        return self.measured[band]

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
    is one of the ends. Elsewhere only the bands that the search and the
    drift ask for are measured. Prints the frequency at the window's centre
    of each band measured at both ends.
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
                  f"{sorted(set(band for band, _ in bands.points_run))} run at vpark only", flush=True)

    # Show the temperature drift of each band measured at both ends
    centre = 0.5 * sum(corner.window)
    swept = [set(bands.measured) if isinstance(bands, Bands) else set(range(len(bands))) for bands in curves.values()]
    for band in sorted(set.intersection(*swept)):
        cold, hot = (curves[temp][band].frequency(centre) for temp in (COLD, HOT))
        print(f"band {band} at {centre:.2f} V: {cold / 1e9:.4f} GHz at {COLD:g} C, {hot / 1e9:.4f} GHz at "
              f"{HOT:g} C, {(hot - cold) / 1e6:+.1f} MHz", flush=True)
    return worst

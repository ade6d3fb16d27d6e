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


def _extended(curve, v):
    """f(v) on the measured curve, continued beyond it as a straight line with the end slope."""
    inside = min(max(v, curve.low), curve.high)
    frequency, slope = curve.frequency_and_slope(inside)
    return frequency + slope * (v - inside)


def _lock(curve_start, curve_end, share, target):
    """vctrl where (1 - share) f_start(v) + share f_end(v) = target.

    A lock point beyond the measured curves is where their end slopes
    carry them, so a band that has left the window gives a negative margin.
    """
    def error(v):
        return (1 - share) * _extended(curve_start, v) + share * _extended(curve_end, v) - target

    low, high = min(curve_start.low, curve_end.low) - 10.0, max(curve_start.high, curve_end.high) + 10.0
    if error(low) * error(high) > 0:
        raise model.ModelError(f"the band does not tune through {target / 1e9:.4f} GHz")
    return scipy.optimize.brentq(error, low, high, xtol=1e-9)


@dataclasses.dataclass
class Drift:
    margin: float
    calibrated: float
    drifted: float
    target: float
    band: int
    lock: float
    cases: int


def drift_margin(tunings, vparks, window, f_target=2.4e9, offset=OFFSET, steps=RAMP_STEPS):
    """Smallest distance from the window's edges of the lock point while the temperature ramps.

    tunings and vparks hold the eight bands and vpark at each temperature
    end; tunings may measure a band when it is first asked for. At the end
    where it calibrates, the band that the search picks for f_target is
    bounded by its own frequency at vpark and the next band's, and each of
    those two boundaries gives two targets, offset either side. The search
    picks the band for each, and the lock point then follows that band as
    its curve moves linearly to the other end. The loop follows a thermal
    ramp quasi-statically, so the lock point is where the moving curve
    meets the target. Returns the worst case.
    """
    if set(tunings) != set(vparks) or len(tunings) != 2:
        raise model.ModelError("drift needs the bands and vpark at two temperatures")
    low, high = window
    worst = None
    cases = 0
    for calibrated, drifted in (tuple(tunings), tuple(tunings)[::-1]):
        start, end = tunings[calibrated], tunings[drifted]
        vpark = vparks[calibrated]
        own = model.search_band(start, f_target, vpark)
        boundaries = [start[code].frequency(vpark) for code in (own, own + 1) if code < len(start)]
        for target in [boundary + sign * offset for boundary in boundaries for sign in (-1, 1)]:
            band = model.search_band(start, target, vpark)
            for share in np.linspace(0, 1, steps):
                lock = _lock(start[band], end[band], share, target)
                margin = min(lock - low, high - lock)
                cases += 1
                if worst is None or margin < worst.margin:
                    worst = Drift(margin, calibrated, drifted, target, band, lock, 0)
    worst.cases = cases
    return worst


class Bands:
    """The eight bands at one temperature, each measured when it is first asked for."""

    def __init__(self, corner, folder, points, count=8):
        self.corner, self.folder, self.points, self.count = corner, pathlib.Path(folder), points, count
        self.measured = {}

    def __len__(self):
        return self.count

    def __getitem__(self, band):
        if not 0 <= band < self.count:
            raise IndexError(band)
        if band not in self.measured:
            curve = osc.tuning_curves(self.corner, self.folder, bands=[band], points=self.points)[band]
            self.measured[band] = model.Tuning(*curve)
        return self.measured[band]


def measure_drift(corner, folder, tunings, vpark, points=6):
    """Drift margin at this corner's process and supply, from bands and vpark measured at both ends.

    The corner's own tunings and vpark serve at its own temperature if that
    is one of the ends. Elsewhere only the bands that the search and the
    drift ask for are measured.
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
            print(f"at {temp:g} C: bands {sorted(bands.measured)} measured", flush=True)
    return worst

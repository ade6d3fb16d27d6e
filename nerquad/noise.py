# Nerquad random-jitter estimate

import dataclasses
import math
import pathlib

import control
import numpy as np
import scipy.optimize

from nerquad import measure, model, spice

F_OUT = 1.2e9
BAND = (10e3, 100e6)
GRID = (1e3, 1e9, 40)

# Reference crystal, (offset in Hz, single-sideband phase noise in dBc/Hz), flat above the last
CRYSTAL = ((100.0, -95.0), (1e3, -125.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0))

# Oscillator runs
KICKS = 24
KICK_SPACING = 10
KICK_STRIDE = 7
RECOVERY = 5
KICK_CHARGE = 10e-15
KICK_EDGE = 2e-12
KICK_WIDTH = 6e-12
SETTLE = 12e-9
PUSH_WINDOW = (6e-9, 12e-9)
PUSH_SHARE = 0.05
BIAS_CURRENT = 20e-6
BIAS_POINTS = 16
HARMONICS = 5
STEPS_PER_CYCLE = 200

# Shares of the varactor drive, by top-level instance of the baseband deck
DRIVE_GROUPS = {"xlf": "filter", "xvco": "gate", "xcoil": "gate", "xcp": "pump", "xbias": "bias"}


class NoiseError(spice.SimulationError):
    """A noise run or fit gave no usable result."""


def grid():
    """Offset frequencies of every spectrum, evenly spaced in log f."""
    low, high, per_decade = GRID
    return np.logspace(math.log10(low), math.log10(high), int(round(per_decade * math.log10(high / low))) + 1)


def _spectrum(f, psd, name):
    f = np.asarray(f, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if f.ndim != 1 or f.shape != psd.shape or f.size < 2:
        raise NoiseError(f"{name}: frequency and density must be equal arrays of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(psd))):
        raise NoiseError(f"{name}: the spectrum holds values that are not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError(f"{name}: frequencies must be positive and rise strictly")
    if np.any(psd < 0):
        raise NoiseError(f"{name}: a power density cannot be negative")
    return f, psd


def resample(f, psd, points, name="spectrum"):
    """A power density on new frequencies, straight lines in log-log between its points."""
    f, psd = _spectrum(f, psd, name)
    points = np.asarray(points, dtype=float)
    if points.min() < f[0] * (1 - 1e-9) or points.max() > f[-1] * (1 + 1e-9):
        raise NoiseError(f"{name}: covers {f[0]:.3g} to {f[-1]:.3g} Hz, not {points.min():.3g} to {points.max():.3g} Hz")
    floor = np.max(psd) * 1e-30
    return np.exp(np.interp(np.log(points), np.log(f), np.log(np.maximum(psd, floor))))


def integrated_jitter(f, psd, band=BAND):
    """rms time jitter in s of a one-sided timing density (s^2/Hz) over the band.

    The integral of S df is taken as the integral of S f d(ln f), by the
    trapezoid rule on the spectrum's own points, which suits log spacing.
    """
    f, psd = _spectrum(f, psd, "jitter")
    low, high = band
    if not 0 < low < high:
        raise NoiseError("the band must run from a positive frequency upward")
    inside = np.concatenate(([low], f[(f > low) & (f < high)], [high]))
    density = resample(f, psd, inside, "jitter")
    return math.sqrt(np.trapezoid(density * inside, np.log(inside)))


def timing_density(phase_density, carrier):
    """Timing density S_t = S_phi / (2 pi f_c)^2 of a phase density at a carrier."""
    return np.asarray(phase_density) / (2 * np.pi * carrier) ** 2


def phase_noise_dbc(timing, carrier=F_OUT):
    """Single-sideband phase noise L = 10 log10(S_phi / 2) in dBc/Hz of a timing density at a carrier."""
    timing = np.asarray(timing, dtype=float)
    return 10 * np.log10(np.maximum((2 * np.pi * carrier) ** 2 * timing / 2, 1e-300))


class Crystal:
    """Phase noise of the reference crystal oscillator, as filtered white noise.

    S_phi(f) = S_floor * prod_k |(z_k + j f) / (p_k + j f)|^4. Each section
    falls at 40 dB/decade from its double pole p_k to its double zero z_k
    and is flat elsewhere, so alternating segments follow any slope from 0
    to 40 dB/decade. One section is placed in each decade between the
    figures, with its fall centred in the decade, and the corners are then
    moved by least squares onto the straight-line trend through the
    figures. The slope below the first figure continues for one decade so
    that the first corner does not bend it.
    """

    def __init__(self, figures=CRYSTAL):
        figures = np.asarray(figures, dtype=float)
        if figures.ndim != 2 or figures.shape[1] != 2 or figures.shape[0] < 2:
            raise NoiseError("the crystal needs two or more (offset, dBc/Hz) figures")
        if not np.all(np.isfinite(figures)):
            raise NoiseError("the crystal figures hold values that are not finite")
        offsets, levels = figures[:, 0], figures[:, 1]
        if np.any(offsets <= 0) or np.any(np.diff(offsets) <= 0):
            raise NoiseError("the crystal offsets must be positive and rise")
        decades = np.diff(np.log10(offsets))
        drops = -np.diff(levels)
        if np.any(drops < 0) or np.any(drops > 40 * decades):
            raise NoiseError("the crystal trend must fall by 0 to 40 dB a decade between figures")

        # Extend the first slope one decade down
        first_slope = drops[0] / decades[0]
        corners = np.concatenate(([offsets[0] / 10], offsets))
        trend = np.concatenate(([levels[0] + first_slope], levels))
        self.figures = figures
        self.floor_dbc = float(levels[-1])

        # Place one section in each decade, its fall centred
        start = []
        for index in range(corners.size - 1):
            span = math.log10(corners[index + 1] / corners[index])
            count = max(1, int(round(span)))
            width = span / count
            fall = (trend[index] - trend[index + 1]) / count / 40
            for step in range(count):
                pole = math.log10(corners[index]) + step * width + 0.5 * (width - fall)
                start += [pole, pole + fall]

        # Move the corners onto the trend
        points = np.logspace(math.log10(corners[0]), math.log10(corners[-1]) + 1, 400)
        target = np.interp(np.log10(points), np.log10(corners), trend)
        result = scipy.optimize.least_squares(lambda logs: self._dbc(points, logs) - target, np.array(start))
        if not result.success:
            raise NoiseError(f"the crystal fit failed: {result.message}")
        self.sections = 10 ** result.x.reshape(-1, 2)
        self.fit_error_db = float(np.max(np.abs(result.fun)))

    def _dbc(self, f, logs):
        f = np.asarray(f, dtype=float)
        level = np.full(f.shape, self.floor_dbc)
        for pole, zero in 10 ** np.reshape(logs, (-1, 2)):
            level = level + 20 * np.log10(np.abs((zero + 1j * f) / (pole + 1j * f)) ** 2)
        return level

    def dbc(self, f):
        """Single-sideband phase noise L(f) in dBc/Hz."""
        return self._dbc(f, np.log10(self.sections))

    def phase_density(self, f):
        """One-sided phase density S_phi(f) = 2 * 10^(L/10) in rad^2/Hz."""
        return 2 * 10 ** (self.dbc(f) / 10)


def kick_response(time, differential, kicks, charge, recovery=RECOVERY, window=KICK_SPACING - RECOVERY):
    """Phase of each kick in the cycle and the phase it adds per coulomb.

    Up to window rising zero crossings of the differential tank voltage on
    each side of a kick, less the recovery crossings that follow it, are
    fitted with a quadratic in the crossing count plus a step at the kick. The step over
    the local period is the phase shift in cycles, positive when the
    crossings come earlier. The kick's phase is taken from the same fit,
    in radians after the last rising crossing before it.
    """
    edges = measure.edge_times(time, differential, 0.0, "rise")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("the kick times must rise")
    if charge <= 0:
        raise NoiseError("the kick charge must be positive")
    count = np.arange(edges.size)
    after = np.searchsorted(edges, kicks)
    phases, sensitivities = [], []
    for index, (kick, first) in enumerate(zip(kicks, after)):
        previous = after[index - 1] + recovery if index else 0
        following = after[index + 1] if index + 1 < kicks.size else edges.size
        before = count[max(previous, first - window):first]
        later = count[first + recovery:min(following, first + recovery + window)]
        if before.size < 3 or later.size < 3:
            raise NoiseError(f"kick {index} at {kick * 1e9:.3f} ns has too few clean crossings around it")
        used = np.concatenate((before, later))
        offset = used - first
        design = np.column_stack((np.ones(used.size), offset, offset ** 2, (used >= first).astype(float)))
        (start, period, bend, step), *_ = np.linalg.lstsq(design, edges[used], rcond=None)
        if period <= 0:
            raise NoiseError(f"kick {index}: the crossings do not advance")

        # Cycles from the crossing before the kick, on the fitted line
        cycles = (kick - start) / period + 1
        phases.append(2 * np.pi * (cycles % 1.0))
        sensitivities.append(-2 * np.pi * step / period / charge)
    return np.asarray(phases), np.asarray(sensitivities)


def fourier_fit(phase, values, harmonics=HARMONICS):
    """Coefficients (c0, a1, b1, ..., aN, bN) of c0 + sum a_m cos(m x) + b_m sin(m x), by least squares."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.shape != values.shape:
        raise NoiseError("phases and values must be equal one-dimensional arrays")
    if phase.size < 2 * harmonics + 2:
        raise NoiseError(f"{phase.size} points cannot fix {harmonics} harmonics")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise NoiseError("the sensitivity points hold values that are not finite")
    design = _fourier_design(phase, harmonics)
    coefficients, *_ = np.linalg.lstsq(design, values, rcond=None)
    return coefficients


def _fourier_design(phase, harmonics):
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns)


def fourier_value(coefficients, phase):
    """Value of a Fourier series from fourier_fit at the given phases."""
    harmonics = (len(coefficients) - 1) // 2
    phase = np.asarray(phase, dtype=float)
    return _fourier_design(np.atleast_1d(phase), harmonics) @ np.asarray(coefficients)


def phase_rate_density(h_p, h_n, s_pp, s_nn, s_difference):
    """Mean one-sided density of the phase rate dphi/dt = h_p i_p + h_n i_n over the cycle, (rad/s)^2/Hz.

    At each bias point, s_pp and s_nn are the densities of the noise
    currents into the two tank nodes and s_difference that of i_p - i_n,
    which gives their correlation: 2 Re S_pn = s_pp + s_nn - s_difference.
    """
    values = [np.asarray(value, dtype=float) for value in (h_p, h_n, s_pp, s_nn, s_difference)]
    if any(value.shape != values[0].shape or value.ndim != 1 or value.size < 1 for value in values):
        raise NoiseError("the bias points need equal one-dimensional arrays")
    h_p, h_n, s_pp, s_nn, s_difference = values
    if np.any(s_pp < 0) or np.any(s_nn < 0) or np.any(s_difference < 0):
        raise NoiseError("a noise density cannot be negative")
    cross = 0.5 * (s_pp + s_nn - s_difference)
    rate = h_p ** 2 * s_pp + h_n ** 2 * s_nn + 2 * h_p * h_n * cross
    return float(np.mean(rate))


def gated_density(f, psd, duty, f_ref):
    """Density of a noise current that flows for a share duty of each reference period.

    The gate's mean, duty, passes the current's own spectrum as duty^2,
    and its harmonics fold the rest of its power, duty - duty^2 of a
    density taken as white at f_ref and above, onto every offset.
    """
    f, psd = _spectrum(f, psd, "gated")
    if not 0 < duty <= 1:
        raise NoiseError(f"the duty {duty} must lie in (0, 1]")
    white = float(resample(f, psd, [f_ref], "gated")[0])
    return duty ** 2 * psd + (duty - duty ** 2) * white


class Shaping:
    """Noise transfers of the loop from its open-loop gain, through python-control.

    low is |H|^2 with H = G / (1 + G), from the reference, pump and feedback
    divider to the output; high is |1 - H|^2 = |1 / (1 + G)|^2, from the
    oscillator to the output.
    """

    def __init__(self, loop, v_lock, f):
        f = np.asarray(f, dtype=float)
        omega = 2 * np.pi * f
        gain = control.frd(np.asarray(loop.open_loop(f, v_lock), dtype=complex), omega)
        self.f = f
        self.low = np.abs(control.feedback(gain, 1).eval(omega)) ** 2
        self.high = np.abs(control.feedback(1, gain).eval(omega)) ** 2
        if not (np.all(np.isfinite(self.low)) and np.all(np.isfinite(self.high))):
            raise model.ModelError("the loop's noise transfers are not finite")


@dataclasses.dataclass
class Oscillator:
    """What the oscillator's transients give the noise estimate."""

    frequency: float
    kick_phases: np.ndarray
    kick_sensitivities: np.ndarray
    isf: np.ndarray
    tank_p: np.ndarray
    tank_n: np.ndarray
    supply_current: float
    tail_sensitivity: float

    def sensitivity(self, phase):
        """Phase added per coulomb into osc_p at a phase of the cycle, rad/C."""
        return fourier_value(self.isf, phase)

    def bias_phases(self):
        return 2 * np.pi * np.arange(self.tank_p.size) / self.tank_p.size


def _window_figures(table, window):
    """Frequency and mean oscillator supply current over a window of one run."""
    time = table["time"]
    edges = measure.edge_times(time, table["v(osc_p)"] - table["v(osc_n)"], 0.0, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if edges.size < 10:
        raise NoiseError(f"only {edges.size} oscillator cycles between {window[0] * 1e9:.1f} and "
                         f"{window[1] * 1e9:.1f} ns; the oscillator has not started")
    return measure.frequency(edges), measure.cycle_average(time, table["i(vivco)"], edges[0], edges[-1])


def oscillator_runs(corner, folder, band, v_lock, f_osc):
    """Impulse sensitivity, the cycle's bias points and the tail sensitivity from one deck."""
    folder = pathlib.Path(folder)
    # Step each kick KICK_STRIDE / KICKS of a cycle on, so that the kicks cover the cycle
    # even when the oscillator runs a little off f_osc
    period = 1 / f_osc
    kick_period = (KICK_SPACING + KICK_STRIDE / KICKS) * period
    kick_stop = SETTLE + KICKS * kick_period
    params = {"band": band, "vlock": v_lock, "vcm": 0.5 * corner.vdd,
              "kick_current": KICK_CHARGE / (KICK_WIDTH + KICK_EDGE), "kick_start": SETTLE,
              "kick_edge": KICK_EDGE, "kick_width": KICK_WIDTH, "kick_period": kick_period,
              "kick_stop": kick_stop, "push_current": PUSH_SHARE * BIAS_CURRENT,
              "push_stop": PUSH_WINDOW[1], "max_step": period / STEPS_PER_CYCLE}
    for name in ("noise_kicks.txt", "noise_push.txt"):
        if (folder / name).exists():
            (folder / name).unlink()
    spice.run(spice.render("noise_osc", corner, params), "noise_osc", folder)
    kicked = spice.read_table(folder / "noise_kicks.txt")
    pushed = spice.read_table(folder / "noise_push.txt")

    # Sensitivity at each kick, then its Fourier series
    time = kicked["time"]
    differential = kicked["v(osc_p)"] - kicked["v(osc_n)"]
    centres = SETTLE + np.arange(KICKS) * kick_period + KICK_EDGE + 0.5 * KICK_WIDTH
    phases, sensitivities = kick_response(time, differential, centres, KICK_CHARGE)
    isf = fourier_fit(phases, sensitivities)
    residual = np.max(np.abs(fourier_value(isf, phases) - sensitivities)) / np.max(np.abs(sensitivities))
    print(f"impulse sensitivity: {KICKS} kicks, peak {np.max(np.abs(sensitivities)):.3g} rad/C, "
          f"Fourier fit within {100 * residual:.1f}% of the peak", flush=True)
    if residual > 0.1:
        raise NoiseError(f"the impulse sensitivity does not fit {HARMONICS} harmonics ({100 * residual:.0f}% off)")

    # Tank voltages over the last cycle before the first kick
    edges = measure.edge_times(time, differential, 0.0, "rise")
    before = edges[edges < SETTLE]
    if before.size < 2:
        raise NoiseError("no whole oscillator cycle before the first kick")
    points = before[-2] + (before[-1] - before[-2]) * np.arange(BIAS_POINTS) / BIAS_POINTS
    tank_p = np.interp(points, time, kicked["v(osc_p)"])
    tank_n = np.interp(points, time, kicked["v(osc_n)"])

    # Tail sensitivity from the same start with more bias current
    frequency, current = _window_figures(kicked, PUSH_WINDOW)
    pushed_frequency, pushed_current = _window_figures(pushed, PUSH_WINDOW)
    if abs(pushed_current - current) < 1e-3 * current:
        raise NoiseError("the extra bias current did not reach the oscillator's tail")
    tail = (pushed_frequency - frequency) / (pushed_current - current)
    print(f"oscillator at {frequency / 1e9:.5f} GHz with {current * 1e3:.3f} mA; "
          f"tail sensitivity {tail / 1e9:.3g} MHz/mA", flush=True)
    return Oscillator(frequency, phases, sensitivities, isf, tank_p, tank_n, current, tail)


def tank_density(corner, folder, band, v_lock, oscillator, f_osc):
    """Mean phase-rate density of the tank's noise currents over the cycle, (rad/s)^2/Hz.

    Each bias point holds osc_p and osc_n at their voltages at one phase of
    the cycle and takes the densities at f_osc of the noise currents into
    them, which the impulse sensitivity at that phase then weighs.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if oscillator.tank_p.size != BIAS_POINTS:
        raise NoiseError(f"the tank deck holds {BIAS_POINTS} bias points, not {oscillator.tank_p.size}")
    include = folder / "noise_tank_points.inc"
    include.write_text("* tank voltages at the bias points\n" + "".join(
        f".param tank_p{index}={p:.9g} tank_n{index}={n:.9g}\n"
        for index, (p, n) in enumerate(zip(oscillator.tank_p, oscillator.tank_n))))
    output = folder / "noise_tank.txt"
    if output.exists():
        output.unlink()
    text = spice.render("noise_tank", corner, {"band": band, "vlock": v_lock, "fosc": f_osc}, includes=[include])
    spice.run(text, "noise_tank", folder)
    values = _blocks(output, 3 * BIAS_POINTS)
    densities = np.asarray(values).reshape(BIAS_POINTS, 3) ** 2
    phases = oscillator.bias_phases()
    return phase_rate_density(oscillator.sensitivity(phases), oscillator.sensitivity(phases + np.pi),
                              densities[:, 0], densities[:, 1], densities[:, 2])


def _blocks(path, count):
    """The single noise density of each block that appendwrite left in a wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    values = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] == "frequency":
            continue
        if len(fields) != 2:
            raise NoiseError(f"{path} holds a garbled line: {line.strip()}")
        values.append(float(fields[1]))
    if len(values) != count or not np.all(np.isfinite(values)):
        raise NoiseError(f"{path} holds {len(values)} usable densities, {count} expected")
    return values


def contributions(path):
    """Frequency, total density and the density from each top-level instance of a noise run.

    The file is wrdata of every vector of ngspice's noise plot, whose
    per-device vectors hold each device's share of the output density
    (V/sqrt(Hz)). A vector whose name is another's followed by a part
    (.id, _thermal) is a part of that device's total and is not counted
    again. Elements of the bench itself sit under None.
    """
    table = spice.read_table(path)
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise NoiseError(f"{path} holds no {name}")
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(other != name and name.startswith((other + ".", other + "_")) for other in names)]
    groups = {}
    for name in totals:
        element = name[len("onoise") + 1:]
        parts = element.split(".")
        instance = parts[1] if len(parts) > 2 else None
        groups[instance] = groups.get(instance, 0.0) + table[name] ** 2
    total = table["onoise_spectrum"] ** 2
    if not groups or np.max(np.abs(sum(groups.values()) / total - 1)) > 1e-3:
        raise NoiseError(f"the device densities of {path} do not add up to its total")
    return table["frequency"], total, groups


def baseband(corner, folder, band, v_lock):
    """Densities of the varactor drive (V^2/Hz) by share, and of the oscillator's supply current (A^2/Hz)."""
    folder = pathlib.Path(folder)
    for name in ("noise_drive.txt", "noise_supply.txt"):
        if (folder / name).exists():
            (folder / name).unlink()
    spice.run(spice.render("noise_loop", corner, {"band": band, "vlock": v_lock}), "noise_loop", folder)
    f, total, groups = contributions(folder / "noise_drive.txt")
    drive = {}
    for instance, density in groups.items():
        if instance not in DRIVE_GROUPS:
            if np.max(density / total) > 1e-3:
                raise NoiseError(f"{instance or 'the bench'} sets {100 * np.max(density / total):.1f}% "
                                 "of the varactor drive's noise and belongs to no block")
            continue
        share = DRIVE_GROUPS[instance]
        drive[share] = drive.get(share, 0.0) + density
    f_supply, supply, _ = contributions(folder / "noise_supply.txt")
    if not np.array_equal(f, f_supply):
        raise NoiseError("the two baseband runs have different frequencies")
    return f, drive, supply


def pump_density(corner, folder, v_lock):
    """Density of the pump's output current with both switches on, A^2/Hz."""
    folder = pathlib.Path(folder)
    output = folder / "noise_pump.txt"
    if output.exists():
        output.unlink()
    spice.run(spice.render("noise_pump", corner, {"vlock": v_lock}), "noise_pump", folder)
    table = spice.read_table(output)
    return table["frequency"], table["onoise_spectrum"] ** 2


@dataclasses.dataclass
class Jitter:
    """Random-jitter estimate at the 1.2 GHz output and its spectra by source.

    spectra holds one-sided timing densities at the output in s^2/Hz on
    frequency, shares the rms jitter in s of each over BAND, and total
    their root sum of squares. fits holds the figures that the spectra rest on.
    """

    corner: str
    frequency: np.ndarray
    spectra: dict
    shares: dict
    total: float
    fits: dict

    @property
    def total_ps(self):
        return self.total * 1e12

    def phase_noise_dbc(self, source=None):
        """L(f) at the output in dBc/Hz, of one source or of all together."""
        density = self.spectra[source] if source else sum(self.spectra.values())
        return phase_noise_dbc(density)


def assemble(corner_name, f, loop, v_lock, crystal, oscillator, tank_rate, drive, supply, pump):
    """Output timing densities of every source and the jitter they give.

    Sources that enter at the phase detector (the reference, the pump while
    it conducts) reach the output low-pass through H. Sources that move the
    oscillator (its tank, the varactor drive, the tail current) reach it
    high-pass through 1 - H. Every density is resampled onto f first.
    """
    f_osc = loop.f_target
    f_ref = loop.f_ref
    kvco = loop.kvco(v_lock)
    icp = loop.icp(v_lock)
    shaping = Shaping(loop, v_lock, f)

    # Convert a frequency density at the oscillator (Hz^2/Hz) to its timing density
    def from_frequency(density):
        return density / f ** 2 / (2 * np.pi * f_osc) ** 2

    # Reference through the loop
    spectra = {"ref": timing_density(crystal.phase_density(f), f_ref) * shaping.low}

    # Oscillator sources through the loop
    spectra["osc"] = tank_rate / (2 * np.pi * f) ** 2 / (2 * np.pi * f_osc) ** 2 * shaping.high
    for share in ("gate", "filter", "bias"):
        spectra[share] = from_frequency(kvco ** 2 * resample(*drive[share], f, share)) * shaping.high
    spectra["tail"] = from_frequency(oscillator.tail_sensitivity ** 2 * resample(*supply, f, "tail")) * shaping.high

    # Pump while it conducts, and between pulses
    duty = loop.both_on * f_ref
    conducting = resample(pump[0], gated_density(*pump, duty, f_ref), f, "pump")
    spectra["pump"] = (conducting / (icp * f_ref) ** 2 * shaping.low
                       + from_frequency(kvco ** 2 * resample(*drive["pump"], f, "pump")) * shaping.high)

    shares = {name: integrated_jitter(f, density) for name, density in spectra.items()}
    total = math.sqrt(sum(share ** 2 for share in shares.values()))
    free = (tank_rate / (2 * np.pi * 1e6) ** 2) / 2
    fits = {"osc_white_nv": 1e9 * math.sqrt(tank_rate) / (2 * np.pi * kvco),
            "osc_free_dbc_1mhz": 10 * math.log10(free),
            "osc_isf_peak": float(np.max(np.abs(oscillator.kick_sensitivities))),
            "tail_mhz_per_ma": oscillator.tail_sensitivity / 1e9,
            "pump_duty_pct": 100 * duty,
            "crystal_fit_db": crystal.fit_error_db}
    return Jitter(corner_name, f, spectra, shares, total, fits)


def jitter_estimate(corner, folder, loop, band, v_lock):
    """Random-jitter estimate of the loop at a corner from its own noise runs.

    loop is the model's Loop fitted at the corner, band and v_lock its lock
    point. Raises spice.SimulationError (NoiseError) when a run or a fit
    fails and model.ModelError when the loop cannot be shaped.
    """
    folder = pathlib.Path(folder)
    f_osc = loop.f_target
    f = grid()
    print(f"noise at {corner.name}: band {band}, vctrl {v_lock:.3f} V", flush=True)
    crystal = Crystal()
    oscillator = oscillator_runs(corner, folder / "osc", band, v_lock, f_osc)
    tank_rate = tank_density(corner, folder / "tank", band, v_lock, oscillator, f_osc)
    drive_f, drive, supply = baseband(corner, folder / "loop", band, v_lock)
    pump = pump_density(corner, folder / "pump", v_lock)
    jitter = assemble(corner.name, f, loop, v_lock, crystal, oscillator, tank_rate,
                      {share: (drive_f, density) for share, density in drive.items()},
                      (drive_f, supply), pump)
    for name, share in sorted(jitter.shares.items(), key=lambda item: -item[1]):
        print(f"  {name:8s} {share * 1e12:7.3f} ps", flush=True)
    print(f"random-jitter estimate {jitter.total_ps:.3f} ps rms, {BAND[0] / 1e3:.0f} kHz to "
          f"{BAND[1] / 1e6:.0f} MHz at {F_OUT / 1e9:.1f} GHz", flush=True)
    return jitter


def report(jitter):
    """Print the estimate and its shares as signoff figures."""
    spice.emit("jitter_ps", jitter.total_ps)
    for name, share in jitter.shares.items():
        spice.emit(f"jitter_{name}_ps", share * 1e12)
    for name, value in jitter.fits.items():
        spice.emit(name, value)

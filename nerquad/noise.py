# Nerquad random-jitter estimate

import dataclasses
import json
import math
import pathlib
import sys

import control
import numpy as np
import scipy.optimize

from nerquad import measure, model, spice

F_OUT = 1.2e9
BAND = (10e3, 100e6)
GRID = (1e3, 1e9, 40)

# Reference crystal, (offset in Hz, single-sideband phase noise in dBc/Hz), flat above the last
CRYSTAL = ((100.0, -95.0), (1e3, -125.0), (1e4, -140.0), (1e5, -150.0), (1e6, -155.0))

# Oscillator runs, kicks after start-up and bias points on the last cycle before them
# The amplitude settles within 5 ns of the start pulse, and after a kick it recovers with a time constant
# of 2.1 to 2.3 cycles (a loaded Q near 7), so the five recovery crossings leave about a tenth of it.
KICKS = 20
KICK_SPACING = 8
KICK_STRIDE = 7
RECOVERY = 5
KICK_CHARGE = 10e-15
KICK_EDGE = 2e-12
KICK_WIDTH = 6e-12
# The kicks start after the oscillator's start has settled, the off bank plates' divider included (about
# 10 ns), because the first kick's crossings then lie on a steady frequency
KICK_START = 20e-9
PERIOD_WINDOW = (12e-9, 20e-9)
PUSH_WINDOW = (4e-9, 9e-9)
PUSH_SHARE = 0.05
BIAS_CURRENT = 20e-6
BIAS_POINTS = 16
HARMONICS = 3
STEPS_PER_CYCLE = 200
SUMMARY = "noise_summary.json"

# Operating-point figures that stand in for the bias block and the buffers in the transients
LOADS = ("bias_vco", "bias_div", "bias_bufi", "bias_bufq", "park", "buffer_c")

# Shares of the varactor drive, by top-level instance of the baseband deck
DRIVE_GROUPS = {"xlf": "filter", "xvco": "gate", "xcoil": "gate", "xcp": "pump", "xbias": "bias"}


class NoiseError(spice.SimulationError):
    """A noise run or fit gave no usable result."""


def _run(corner, bench, folder, params=None, includes=()):
    """Render and run one noise deck, and return its log."""
    return spice.run(spice.render(bench, corner, params, includes=includes), bench, folder)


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


def kick_response(time, differential, kicks, charge, lead=0.0, recovery=RECOVERY, window=KICK_SPACING - RECOVERY):
    """Phase of each kick in the cycle and the phase it adds per coulomb.

    Up to window rising zero crossings of the differential tank voltage on
    each side of a kick, less the recovery crossings that follow it, are
    fitted with a quadratic in the crossing count plus a step at the kick.
    A crossing less than lead before the kick's centre falls inside the
    pulse and counts as after it. The step over the local period is the
    phase shift in cycles, positive when the crossings come earlier. The
    kick's phase is taken from the same fit, in radians after the last
    rising crossing before it.
    """
    edges = measure.edge_times(time, differential, 0.0, "rise")
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("the kick times must rise")
    if charge <= 0:
        raise NoiseError("the kick charge must be positive")
    count = np.arange(edges.size)
    after = np.searchsorted(edges, kicks - lead)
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
        phases.append(2 * np.pi * (((kick - start) / period) % 1.0))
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


def operating_loads(corner, folder, band, v_lock):
    """What the oscillator and edge transients take in place of the bias block and the buffers.

    Returns the bias block's output currents into their consumers (A),
    vpark (V) and one buffer pin's input capacitance on top of the divider
    (F), all at the operating point, keyed as the decks' parameters.
    """
    log = _run(corner, "noise_loads", folder, {"band": band, "vlock": v_lock})
    values = spice.measures(log)
    missing = [name for name in LOADS if name not in values]
    if missing:
        raise NoiseError(f"noise_loads printed no {', '.join(missing)}")
    loads = {name: values[name] for name in LOADS}
    for name in ("bias_vco", "bias_div", "bias_bufi", "bias_bufq"):
        if not 0 < loads[name] < 10 * BIAS_CURRENT:
            raise NoiseError(f"the bias block gives {loads[name] * 1e6:.2f} uA as {name}")
    if not 0 < loads["park"] < corner.vdd:
        raise NoiseError(f"vpark sits at {loads['park']:.3f} V")
    if not 0 < loads["buffer_c"] < 1e-12:
        raise NoiseError(f"the buffer's input shows {loads['buffer_c'] * 1e15:.1f} fF")
    return loads


def oscillator_runs(corner, folder, band, v_lock, f_osc, loads):
    """Impulse sensitivity, the cycle's bias points and the tail sensitivity.

    loads, from operating_loads, stand in for the bias block and the
    buffers. A first run without kicks finds the oscillator's own
    period. The second spaces the kicks KICK_SPACING + KICK_STRIDE / KICKS
    of that period apart, so that they step evenly through the cycle, and
    then starts again with more bias current for the tail sensitivity.
    """
    folder = pathlib.Path(folder)
    for name in ("noise_kicks.txt", "noise_push.txt"):
        if (folder / name).exists():
            (folder / name).unlink()

    # Find the period without kicks
    step = 1 / (STEPS_PER_CYCLE * f_osc)
    fixed = {"band": band, "vlock": v_lock, "max_step": step,
             **{name: loads[name] for name in ("bias_vco", "bias_div", "park", "buffer_c")}}
    _run(corner, "noise_osc", folder, {**fixed, "kick_current": 0, "kick_stop": KICK_START, "push_current": 0})
    nominal = spice.read_table(folder / "noise_kicks.txt")
    frequency, current = _window_figures(nominal, PUSH_WINDOW)
    period = 1 / _window_figures(nominal, PERIOD_WINDOW)[0]

    # Kick through the cycle, then start again with more bias current
    kick_period = (KICK_SPACING + KICK_STRIDE / KICKS) * period
    params = {**fixed, "kick_current": KICK_CHARGE / (KICK_WIDTH + KICK_EDGE),
              "kick_start": KICK_START, "kick_edge": KICK_EDGE, "kick_width": KICK_WIDTH,
              "kick_period": kick_period, "kick_stop": KICK_START + KICKS * kick_period,
              "push_current": PUSH_SHARE * BIAS_CURRENT, "push_stop": PUSH_WINDOW[1]}
    _run(corner, "noise_osc", folder, params)
    kicked = spice.read_table(folder / "noise_kicks.txt")
    pushed = spice.read_table(folder / "noise_push.txt")

    # Sensitivity at each kick, then its Fourier series
    time = kicked["time"]
    differential = kicked["v(osc_p)"] - kicked["v(osc_n)"]
    centres = KICK_START + np.arange(KICKS) * kick_period + KICK_EDGE + 0.5 * KICK_WIDTH
    phases, sensitivities = kick_response(time, differential, centres, KICK_CHARGE, lead=KICK_EDGE + 0.5 * KICK_WIDTH)
    gap = np.max(np.diff(np.sort(np.append(phases, phases.min() + 2 * np.pi))))
    if gap > 3 * 2 * np.pi / KICKS:
        raise NoiseError(f"the kicks leave {gap:.2f} rad of the cycle uncovered")
    isf = fourier_fit(phases, sensitivities)
    residual = np.max(np.abs(fourier_value(isf, phases) - sensitivities)) / np.max(np.abs(sensitivities))
    print(f"impulse sensitivity: {KICKS} kicks, peak {np.max(np.abs(sensitivities)):.3g} rad/C, "
          f"Fourier fit within {100 * residual:.1f}% of the peak", flush=True)
    if residual > 0.1:
        raise NoiseError(f"the impulse sensitivity does not fit {HARMONICS} harmonics ({100 * residual:.0f}% off)")

    # Check the series between the kicks against the kicks' own mean square
    even = 2 * np.pi * np.arange(4 * KICKS) / (4 * KICKS)
    spread = np.mean(fourier_value(isf, even) ** 2) / np.mean(sensitivities ** 2)
    if not 0.8 < spread < 1.25:
        raise NoiseError(f"the Fourier series swings between the kicks ({spread:.2f} of their mean square)")

    # Tank voltages over the last cycle before the first kick
    edges = measure.edge_times(time, differential, 0.0, "rise")
    before = edges[edges < KICK_START]
    if before.size < 2:
        raise NoiseError("no whole oscillator cycle before the first kick")
    points = before[-2] + (before[-1] - before[-2]) * np.arange(BIAS_POINTS) / BIAS_POINTS
    tank_p = np.interp(points, time, kicked["v(osc_p)"])
    tank_n = np.interp(points, time, kicked["v(osc_n)"])

    # Tail sensitivity against the run without kicks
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
    _run(corner, "noise_tank", folder, {"band": band, "vlock": v_lock, "fosc": f_osc}, [include])
    values = _blocks(output, 3 * BIAS_POINTS)
    densities = np.asarray(values).reshape(BIAS_POINTS, 3) ** 2
    phases = oscillator.bias_phases()
    return phase_rate_density(oscillator.sensitivity(phases), oscillator.sensitivity(phases + np.pi),
                              densities[:, 0], densities[:, 1], densities[:, 2])


def _rows(path, count, width):
    """The rows of numbers that appendwrite left in a wrdata file, one under each header."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            continue
        if len(numbers) != width or not np.all(np.isfinite(numbers)):
            raise NoiseError(f"{path} holds a garbled line: {line.strip()}")
        rows.append(numbers)
    if len(rows) != count:
        raise NoiseError(f"{path} holds {len(rows)} rows, {count} expected")
    return rows


def _blocks(path, count):
    """The single noise density of each block that appendwrite left in a wrdata file."""
    return [row[1] for row in _rows(path, count, 2)]


def contributions(path):
    """Frequency, total density and the density from each top-level instance of a noise run.

    The file is wrdata of every vector of ngspice's noise plot, whose
    per-device vectors hold each device's share of the output density
    (V/sqrt(Hz)). A vector whose name is another's followed by a part
    (.id, _thermal) is a part of that device's total and is not counted
    again. Elements of the bench itself sit under None.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    names = path.read_text().split("\n", 1)[0].split()
    data = np.genfromtxt(path, skip_header=1, ndmin=2)
    if not names or data.shape[1] != len(names) or data.shape[0] < 2:
        raise NoiseError(f"{path} is empty or garbled")
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in ("frequency", "onoise_spectrum"):
        if name not in table:
            raise NoiseError(f"{path} holds no {name}")
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = [name for name in names
              if not any(other != name and name.startswith((other + ".", other + "_")) for other in names)]

    # The kit gives some fully-on switches a thermal part that reads NaN, and ngspice counts it as nothing
    unread = sorted({name for name in names if name not in totals and not np.all(np.isfinite(table[name]))})
    if unread:
        print(f"{path.name}: {len(unread)} device noise parts read NaN and count as none, "
              f"for example {unread[0]}", flush=True)
    for name in totals + ["frequency", "onoise_spectrum"]:
        if not np.all(np.isfinite(table[name])):
            raise NoiseError(f"{path}: {name} holds values that are not finite")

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
    _run(corner, "noise_loop", folder, {"band": band, "vlock": v_lock})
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
    _run(corner, "noise_pump", folder, {"vlock": v_lock})
    table = spice.read_table(output)
    return table["frequency"], table["onoise_spectrum"] ** 2


# Edge paths, each from its first switching node to the edge that it ends on.
# A pair is a differential node that switches where its two halves cross.
PATH_I = [("i_p", "i_n"), ("xbufi.amp_p", "xbufi.amp_n"), "xbufi.gate_p", "xbufi.first_n",
          "xbufi.second_p", "xbufi.third_n", "clk_i"]
PATH_FEEDBACK = PATH_I + ["xtspc1.b", "xtspc1.q", "xtspc1.qb", "div2", "xtspc2.b", "xtspc2.q", "xtspc2.qb", "div4",
                          "xdiv3.xout.a_27_47#", "xdiv3.xout.a_193_47#", "xdiv3.xout.a_1108_47#",
                          "xdiv3.xout.a_1283_21#", "fb"]
PATH_REFERENCE = ["xrx.ref_b", "ref"]

# Nodes held with the switching nodes, so that each switching point keeps the run's state
STATE = (["osc_p", "osc_n", "q_p", "q_n", "ref_in", "xrx.xinput.up", "xrx.xinput.down", "xdiv3.q0", "xdiv3.q1", "xdiv3.next0"]
         + [f"{buffer}.{node}" for buffer in ("xbufi", "xbufq")
            for node in ("tail", "gate_n", "first_p", "second_n", "third_p")]
         + [f"{stage}.{node}" for stage in ("xtspc1", "xtspc2") for node in ("a", "p1", "n2", "n4")]
         + [f"xdiv3.xout.{node}" for node in ("a_448_47#", "a_543_47#", "a_639_47#", "a_651_413#", "a_761_289#",
                                              "a_805_47#", "a_1217_47#", "a_1270_413#", "a_1462_47#")])

# Block of each switching node, for the shares
EDGE_BLOCKS = (("xbuf", "buffer"), ("clk_", "buffer"), ("xrx", "receiver"), ("ref", "receiver"))
EDGE_STEPS_PER_CYCLE = 100


def divider_state(netlist):
    """Inner nodes of the divider's latches, held with the rest of STATE."""
    # The extracted divider is flat, so the schematic's xmaster.track is xmaster_track there.
    flat = ".subckt cml_div2_latch" not in pathlib.Path(netlist).read_text().lower()
    joint = "_" if flat else "."
    return [f"xdiv.{latch}{joint}{node}" for latch in ("xmaster", "xslave") for node in ("track", "hold", "tail")]


def _halves(node):
    return node if isinstance(node, tuple) else (node,)


def edge_block(node):
    """Block that a switching node belongs to: buffer, receiver or divider."""
    name = _halves(node)[0]
    for prefix, block in EDGE_BLOCKS:
        if name.startswith(prefix):
            return block
    return "divider"


def _waveform(table, node):
    halves = [table.get(half) for half in _halves(node)]
    if any(half is None for half in halves):
        raise NoiseError(f"the edge run saved no {' or '.join(_halves(node))}")
    return halves[0] - halves[1] if len(halves) == 2 else halves[0]


@dataclasses.dataclass
class Edge:
    """One switching node at the instant it crosses on its way to a path's last edge."""

    node: object
    time: float
    slope: float
    half_swing: float


def walk_path(table, path, longest_delay=3e-9):
    """Switching instants along a path, from its last rising edge back to its first node.

    Each node's crossing is its last one, in either direction, before the
    crossing of the node after it, and must lie within longest_delay of
    it. A single node crosses the middle of its swing over the run's
    second half, and a pair crosses zero.
    """
    time = table["time"]
    second_half = time >= 0.5 * time[-1]
    edges = []
    for node in reversed(path):
        wave = _waveform(table, node)
        low, high = float(np.min(wave[second_half])), float(np.max(wave[second_half]))
        if high - low < 0.05:
            raise NoiseError(f"{node} swings only {1e3 * (high - low):.0f} mV; its block has stopped")
        level = 0.0 if isinstance(node, tuple) else 0.5 * (low + high)
        if edges:
            crossings = np.concatenate([measure.edge_times(time, wave, level, direction)
                                        for direction in ("rise", "fall")])
            crossings = np.sort(crossings[(crossings < edges[-1].time) & (crossings > edges[-1].time - longest_delay)])
        else:
            crossings = measure.edge_times(time, wave, level, "rise", start=time[second_half][0])
        if crossings.size == 0:
            raise NoiseError(f"{node} does not switch on its way to the path's last edge")
        instant = float(crossings[-1])
        slope = abs(float(np.interp(instant, time, np.gradient(wave, time))))
        edges.append(Edge(node, instant, slope, 0.5 * (high - low)))
    return edges[::-1]


def detector_load(corner, folder):
    """Capacitance of the detector's ref and fb pins at mid-supply, F."""
    folder = pathlib.Path(folder)
    output = folder / "noise_pfd_load.txt"
    if output.exists():
        output.unlink()
    _run(corner, "noise_pfd_load", folder)
    ref_c, fb_c = (row[1] for row in _rows(output, 2, 2))
    if not (0 < ref_c < 1e-12 and 0 < fb_c < 1e-12):
        raise NoiseError(f"the detector's pins show {ref_c * 1e15:.1f} fF and {fb_c * 1e15:.1f} fF")
    return ref_c, fb_c


def edge_runs(corner, folder, band, v_lock, f_osc, loads, pins):
    """Switching instants of the I output, feedback and reference paths from one transient.

    The I path is taken on the clk_i edge that makes the last feedback edge.
    The bias block stands as its currents in loads, from operating_loads,
    and the detector as pins, the capacitance of its ref and fb inputs.
    Returns {path name: [Edge]}, the run's table and the saved nodes.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    nodes = sorted({half for path in (PATH_FEEDBACK, PATH_REFERENCE) for node in path
                    for half in _halves(node)} | set(STATE) | set(divider_state(corner.netlist)))
    saves = folder / "noise_edges_saves.inc"
    saves.write_text("* nodes of the edge paths and their state\n"
                     + "".join(f".save v({node})\n" for node in nodes))
    output = folder / "noise_edges.txt"
    if output.exists():
        output.unlink()
    params = {"band": band, "vlock": v_lock, "max_step": 1 / (EDGE_STEPS_PER_CYCLE * f_osc),
              "pfd_ref_c": pins[0], "pfd_fb_c": pins[1],
              **{name: loads[name] for name in ("bias_vco", "bias_div", "bias_bufi", "bias_bufq", "park")}}
    _run(corner, "noise_edges", folder, params, [saves])
    table = spice.read_table(output)
    feedback = walk_path(table, PATH_FEEDBACK)
    paths = {"i": feedback[:len(PATH_I)],
             "feedback": feedback[len(PATH_I):],
             "reference": walk_path(table, PATH_REFERENCE)}
    return paths, table, nodes


@dataclasses.dataclass
class EdgeNoise:
    """A switching node as it crosses: its conductance (S), capacitance (F) and noise current density (A^2/Hz)."""

    edge: Edge
    conductance: float
    capacitance: float
    frequency: np.ndarray
    density: np.ndarray

    def timing(self, f, white_at=1e9):
        """Variance in s^2 of each crossing from white noise, and the timing density of the slower rest on f.

        The node integrates its noise current on C, against its conductance
        g, for the time t = half swing / slope that it takes to reach the
        crossing. White noise then leaves a voltage variance
        S t / (2 C^2) * (1 - exp(-x)) / x with x = 2 g t / C, and noise slower
        than t moves the node by t di / C * (1 - exp(-x/2)) / (x/2). Both turn
        into time over the slope.
        """
        if self.capacitance <= 0 or self.edge.slope <= 0:
            raise NoiseError(f"{self.edge.node} shows no capacitance or no slope at its switching point")
        duration = self.edge.half_swing / self.edge.slope
        ratio = self.conductance * duration / self.capacitance

        def settled(x):
            return 1.0 if abs(x) < 1e-9 else -math.expm1(-x) / x

        white = float(resample(self.frequency, self.density, [white_at], str(self.edge.node))[0])

        # Take off the white part before resampling, so that a power law above it stays exact
        excess = np.maximum(self.density - white, 0.0)
        if np.any(excess > 0):
            slow = resample(self.frequency, excess, f, str(self.edge.node))
        else:
            slow = np.zeros(np.shape(f))
        voltage = white * duration / (2 * self.capacitance ** 2) * settled(2 * ratio)
        gain = duration / self.capacitance * settled(ratio) / self.edge.slope
        return voltage / self.edge.slope ** 2, gain ** 2 * slow


def switching_noise(corner, folder, edges, table, nodes, pins):
    """Conductance, capacitance and noise density of each switching node with the whole state held as it crosses.

    The detector stands as pins, the capacitance of its ref and fb inputs.
    """
    folder = pathlib.Path(folder)
    time = table["time"]
    index = {node: position for position, node in enumerate(nodes)}
    lines = ["* every saved node at each switching point, and the current into each switching node"]
    for position, node in enumerate(nodes):
        if node not in table:
            raise NoiseError(f"the edge run saved no {node}")
        values = np.interp([edge.time for edge in edges], time, table[node])
        points = ", ".join(f"{point},{value:.9g}" for point, value in enumerate(values))
        lines += [f"bforce{position} force{position} 0 v = pwl(v(point), {points})",
                  f"vsense{position} {node} force{position} 0"]
    for point, edge in enumerate(edges):
        halves = [index[half] for half in _halves(edge.node)]
        if len(halves) == 2:
            lines.append(f"hedge{point} edge{point} 0 poly(2) vsense{halves[0]} vsense{halves[1]} 0 1 -1")
        else:
            lines.append(f"hedge{point} edge{point} 0 vsense{halves[0]} 1")
        minus = halves[1] if len(halves) == 2 else -1
        lines += [f".param edge_plus{point}={halves[0]} edge_minus{point}={minus}",
                  f".csparam edge_plus{point}={{edge_plus{point}}}", f".csparam edge_minus{point}={{edge_minus{point}}}"]
    include = folder / "noise_edge_points.inc"
    include.write_text("\n".join(lines) + "\n")
    for name in ("noise_edge_admittance.txt", "noise_edge_points.txt"):
        if (folder / name).exists():
            (folder / name).unlink()

    # Hold each switching point
    _run(corner, "noise_edge_points", folder, {"points": len(edges), "pfd_ref_c": pins[0], "pfd_fb_c": pins[1]},
         [include])
    admittances = _rows(folder / "noise_edge_admittance.txt", len(edges), 3)
    spectra = _spectra(folder / "noise_edge_points.txt", len(edges))
    return [EdgeNoise(edge, conductance, capacitance, f, density ** 2)
            for edge, (_, conductance, capacitance), (f, density) in zip(edges, admittances, spectra)]


def _spectra(path, count):
    """(frequency, density) of each block that appendwrite left in a wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} was not written")
    blocks = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "frequency":
            blocks.append([])
        elif not blocks or len(fields) != 2:
            raise NoiseError(f"{path} holds a garbled line: {line.strip()}")
        else:
            blocks[-1].append([float(field) for field in fields])
    if len(blocks) != count:
        raise NoiseError(f"{path} holds {len(blocks)} spectra, {count} expected")
    spectra = []
    for block in blocks:
        data = np.asarray(block)
        f, density = _spectrum(data[:, 0], data[:, 1], str(path))
        spectra.append((f, density))
    return spectra


@dataclasses.dataclass
class Jitter:
    """Random-jitter estimate at the 1.2 GHz output and its spectra by source.

    spectra holds one-sided timing densities at clk_i in s^2/Hz on
    frequency, shares the rms jitter in s of each over BAND, and total their
    root sum of squares. fits holds the figures that the spectra rest on.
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


def path_density(f, noises, rate):
    """Timing density of a path's edges that come at rate, each carrying the noise of every node on the path.

    The white part of each crossing, sampled once an edge, spreads 2 sigma^2 / rate
    over the offsets below rate / 2; the slow part adds as it is.
    """
    density = np.zeros(f.size)
    for node in noises:
        variance, slow = node.timing(f)
        density = density + 2 * variance / rate + slow
    return density


def output_edges(f, shaping, edges, f_ref):
    """Timing densities at clk_i from the divider, buffer and receiver edges, by block.

    The I path reaches the pin directly at the output rate, and through the
    loop, as the feedback path and the receiver do, sampled at the reference
    rate. The two ways add in power, which leaves out their cancellation
    inside the loop band. The Q path is the mirror of the I path, so clk_q
    carries the same edge noise.
    """
    spectra = {"divider": np.zeros(f.size), "buffer": np.zeros(f.size), "receiver": np.zeros(f.size)}
    for node in edges["i"]:
        spectra[edge_block(node.edge.node)] += path_density(f, [node], F_OUT)
    for name in ("i", "feedback", "reference"):
        for node in edges[name]:
            spectra[edge_block(node.edge.node)] += path_density(f, [node], f_ref) * shaping.low
    return spectra


def assemble(corner_name, f, loop, v_lock, crystal, oscillator, tank_rate, drive, supply, pump, edges):
    """Output timing densities of every source and the jitter they give at clk_i.

    Sources that enter at the phase detector (the reference, the pump while
    it conducts, the feedback edges) reach the output low-pass through H.
    Sources that move the oscillator (its tank, the varactor drive, the
    tail current) reach it high-pass through 1 - H. Every density is
    resampled onto f first.
    """
    f_osc = loop.f_target
    f_ref = loop.f_ref
    kvco = abs(loop.kvco(v_lock))
    icp = abs(loop.icp(v_lock))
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

    # Divider, buffer and receiver edges
    spectra.update(output_edges(f, shaping, edges, f_ref))
    shares = {name: integrated_jitter(f, density) for name, density in spectra.items()}
    total = math.sqrt(sum(share ** 2 for share in shares.values()))

    free = (tank_rate / (2 * np.pi * 1e6) ** 2) / 2
    fits = {"osc_white_nv": 1e9 * math.sqrt(tank_rate) / (2 * np.pi * kvco),
            "osc_free_dbc_1mhz": 10 * math.log10(free),
            "osc_isf_peak_rad_per_pc": 1e-12 * float(np.max(np.abs(oscillator.kick_sensitivities))),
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
    loads = operating_loads(corner, folder / "loads", band, v_lock)
    oscillator = oscillator_runs(corner, folder / "osc", band, v_lock, f_osc, loads)
    tank_rate = tank_density(corner, folder / "tank", band, v_lock, oscillator, f_osc)
    drive_f, drive, supply = baseband(corner, folder / "loop", band, v_lock)
    pump = pump_density(corner, folder / "pump", v_lock)
    pins = detector_load(corner, folder / "edges")
    paths, table, nodes = edge_runs(corner, folder / "edges", band, v_lock, f_osc, loads, pins)
    noises = iter(switching_noise(corner, folder / "edges", sum(paths.values(), []), table, nodes, pins))
    edges = {name: [next(noises) for _ in path] for name, path in paths.items()}
    jitter = assemble(corner.name, f, loop, v_lock, crystal, oscillator, tank_rate,
                      {share: (drive_f, density) for share, density in drive.items()},
                      (drive_f, supply), pump, edges)
    write_summary(jitter, folder / SUMMARY)
    for name, share in sorted(jitter.shares.items(), key=lambda item: -item[1]):
        print(f"  {name:8s} {share * 1e12:7.3f} ps", flush=True)
    print(f"random-jitter estimate {jitter.total_ps:.3f} ps rms at clk_i, {BAND[0] / 1e3:.0f} kHz to "
          f"{BAND[1] / 1e6:.0f} MHz", flush=True)
    return jitter


def report(jitter):
    """Print the estimate and its shares as signoff figures."""
    spice.emit("jitter_ps", jitter.total_ps)
    for name, share in jitter.shares.items():
        spice.emit(f"jitter_{name}_ps", share * 1e12)
    for name, value in jitter.fits.items():
        spice.emit(name, value)


def write_summary(jitter, path):
    """Keep an estimate as JSON, for the plots."""
    summary = {"corner": jitter.corner, "frequency": jitter.frequency.tolist(),
               "spectra": {name: density.tolist() for name, density in jitter.spectra.items()},
               "shares": jitter.shares, "total": jitter.total, "fits": jitter.fits}
    pathlib.Path(path).write_text(json.dumps(summary))


def read_summary(path):
    """An estimate kept by write_summary."""
    try:
        summary = json.loads(pathlib.Path(path).read_text())
        return Jitter(summary["corner"], np.asarray(summary["frequency"], dtype=float),
                      {name: np.asarray(density, dtype=float) for name, density in summary["spectra"].items()},
                      {name: float(share) for name, share in summary["shares"].items()},
                      float(summary["total"]), summary["fits"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NoiseError(f"{path} holds no noise summary: {error}") from error


def plot(jitter, path):
    """Phase noise at clk_i by source, with the integration band shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.0, 4.4), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    axes.axvspan(*BAND, color="0.93", zorder=0)
    order = sorted(jitter.spectra, key=lambda name: -jitter.shares[name])
    for name in order:
        axes.semilogx(jitter.frequency, jitter.phase_noise_dbc(name), linewidth=1.0,
                      label=f"{name}, {jitter.shares[name] * 1e12:.3f} ps")
    axes.semilogx(jitter.frequency, jitter.phase_noise_dbc(), color="k", linewidth=1.8,
                  label=f"total, {jitter.total_ps:.3f} ps")
    total = jitter.phase_noise_dbc()
    axes.set_ylim(max(total.min() - 10, -190), total.max() + 10)
    axes.set_xlabel("offset from 1.2 GHz (Hz)")
    axes.set_ylabel("phase noise at clk_i (dBc/Hz)")
    axes.set_title(f"Random-jitter estimate by source, model from schematic noise, {jitter.corner}", fontsize=10)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m nerquad.noise RUN_FOLDER PLOT_FOLDER", file=sys.stderr)
        return 2
    found = sorted(pathlib.Path(argv[1]).glob(f"**/{SUMMARY}"))
    if not found:
        print(f"no {SUMMARY} under {argv[1]}", file=sys.stderr)
        return 1
    output = pathlib.Path(argv[2])
    output.mkdir(parents=True, exist_ok=True)
    for path in found:
        jitter = read_summary(path)
        print(f"drawing the phase noise of {path}", flush=True)
        plot(jitter, output / f"phase_noise_{jitter.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

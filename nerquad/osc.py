"""Oscillator bench: tuning, start drift, pushing, oxide stress and the tank by part."""

import pathlib

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import curve_fit

from nerquad import measure
from nerquad.spice import Corner, SimulationError, emit, read_table, render, run

F_LOCK = 2.4e9
MAX_STEP = 1 / (50 * 2.4e9)
CURVE_POINTS = 11
KICK = 0.01
HOLD = 14e-9
RAMP = 22e-9
EXTEND = 0.1
REGRESSION_CYCLES = 12
STATIC_STOP = 20e-9
STATIC_SPAN = 5e-9
STEP = 0.02
STEP_AT = 30e-9
STEP_AFTER = 40e-9
WELL_SETTLE = 2e-9
DRIFT_FROM = 20e-9
DRIFT_TO = 1e-6
DRIFT_SPAN = 5e-9
CAL_FALL = 60e-9
CAL_DRIFT_TO = 200e-9
TANK_SPAN = 5e-9
PUSH = 0.025
OPEN = 1e9
MIN_CYCLES = 10
POINT_STOP = 5e-9
POINT_SPAN = 2.5e-9
TIE = 1.3
BANK_UNITS = ("xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d")
UNIT_BIT = {"xu0": 0, "xu1a": 1, "xu1b": 1, "xu2a": 2, "xu2b": 2, "xu2c": 2, "xu2d": 2}

# Devices for the oxide check: gate node and the nodes its channel can take
# The band drivers and the mirror sit between their rails, so they see at most vdd and are left out.
OXIDE_DEVICES = {
    "varactor_p": ("xvco.gate_p", ("vctrl",)),
    "varactor_n": ("xvco.gate_n", ("vctrl",)),
    "nfet_pair_p": ("osc_n", ("osc_p", "0")),
    "nfet_pair_n": ("osc_p", ("osc_n", "0")),
    "pfet_pair_p": ("osc_n", ("osc_p", "xvco.tail")),
    "pfet_pair_n": ("osc_p", ("osc_n", "xvco.tail")),
    "fixed_p": ("osc_p", ("0",)),
    "fixed_n": ("osc_n", ("0",)),
    "tail": ("xvco.tail_diode", ("vdd", "xvco.tail")),
}


class Point:
    """Frequency and state of the oscillator at one control voltage."""

    def __init__(self, code, vctrl, freq, slope, amplitude, current, vcm):
        self.code = code
        self.vctrl = vctrl
        self.freq = freq
        self.slope = slope
        self.amplitude = amplitude
        self.current = current
        self.vcm = vcm


def lock_point(vctrl, freq, target, window):
    """Control voltage at which a monotonic tuning curve meets the target, or None outside the window."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.size < 2 or vctrl.shape != freq.shape or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError("the control points must rise and match the frequencies")
    steps = np.diff(freq)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasurementError("the tuning curve is not monotonic")
    if not freq.min() <= target <= freq.max():
        return None
    order = np.argsort(freq)
    point = float(PchipInterpolator(freq[order], vctrl[order])(target))
    return point if window[0] <= point <= window[1] else None


def nearest_centre(points, window):
    """Key of the lock point nearest the window centre, from {key: vctrl or None}."""
    centre = 0.5 * (window[0] + window[1])
    found = {key: value for key, value in points.items() if value is not None}
    if not found:
        raise measure.MeasurementError("no band has its lock point inside the window")
    return min(found, key=lambda key: abs(found[key] - centre))


def cycle_means(time, value, edges):
    """Time average of a waveform over each interval between successive edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if time.shape != value.shape or time.size < 2 or edges.size < 2:
        raise measure.MeasurementError("cycle means need a waveform and two or more edges")
    if edges[0] < time[0] or edges[-1] > time[-1] or np.any(np.diff(edges) <= 0):
        raise measure.MeasurementError("the edges must rise and lie inside the waveform")
    integral = np.concatenate(([0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(time))))

    # Integrate to each edge through the linear waveform between samples
    index = np.clip(np.searchsorted(time, edges, side="right") - 1, 0, time.size - 2)
    fraction = edges - time[index]
    slope = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    at_edges = integral[index] + fraction * (value[index] + 0.5 * slope * fraction)
    return np.diff(at_edges) / np.diff(edges)


def cycles(table, start=0.0):
    """Rising zero crossings of the tank's differential voltage after start."""
    edges = measure.edge_times(table["time"], table["osc_p"] - table["osc_n"], 0.0, "rise", start=start)
    if edges.size < 2:
        raise SimulationError("the oscillator gave fewer than two cycles")
    return edges


def effective_control(table, edges):
    """Control voltage that the varactor sees in each cycle.

    The varactor tunes with its gate-to-channel voltage. Its gates return
    to the tail through resistors and settle there, so a gate still away
    from the tail acts as a shift of vctrl by the same amount. The cycle's
    vctrl less that shift is the static control voltage with the same
    frequency.
    """
    gates = 0.5 * (table["xvco.gate_p"] + table["xvco.gate_n"])
    offset = cycle_means(table["time"], gates - table["xvco.tail"], edges)
    return cycle_means(table["time"], table["vctrl"], edges) - offset


def local_fit(control, freq, targets, count=REGRESSION_CYCLES):
    """Frequency and slope at each target, by a parabola through the nearest cycles.

    Returns two arrays. A target outside the span of its nearest cycles
    fails, so an extrapolation is never returned.
    """
    control = np.asarray(control, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if control.shape != freq.shape or control.size < count or count < 4:
        raise measure.MeasurementError(f"a local fit needs at least {max(count, 4)} matched cycles")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(freq))):
        raise measure.MeasurementError("the cycles hold values that are not finite")
    values, slopes = [], []
    for target in np.atleast_1d(targets):
        nearest = np.argsort(np.abs(control - target))[:count]
        spread = np.ptp(control[nearest])
        if spread <= 0:
            raise measure.MeasurementError(f"the cycles near {target:.3f} V do not move in control voltage")
        if not control[nearest].min() - 0.005 <= target <= control[nearest].max() + 0.005:
            raise measure.MeasurementError(f"the cycles do not reach {target:.3f} V")
        _, slope, value = np.polyfit(control[nearest] - target, freq[nearest], 2)
        values.append(value)
        slopes.append(slope)
    return np.asarray(values), np.asarray(slopes)


def step_response(time, step_time, freq0, step, ratio, tau):
    """Frequency after a control step through a single gate pole.

    The frequency jumps by ratio times the static step when the control
    steps, then reaches the whole step with time constant tau.
    """
    after = np.clip(time - step_time, 0.0, None)
    return freq0 + np.where(time >= step_time, step * (1.0 - (1.0 - ratio) * np.exp(-after / tau)), 0.0)


def fit_step(time, freq, step_time):
    """Fit step_response to cycle frequencies; returns freq0, step, ratio and tau in s."""
    time = np.asarray(time, dtype=float)
    freq = np.asarray(freq, dtype=float)
    before = time < step_time
    after = time >= step_time
    if time.shape != freq.shape or before.sum() < 5 or after.sum() < 20:
        raise measure.MeasurementError("a step fit needs cycles on both sides of the step")
    freq0 = float(np.mean(freq[before]))
    step = float(np.mean(freq[after][-10:])) - freq0
    if step == 0:
        raise measure.MeasurementError("the frequency did not move with the step")

    def model(t, f0, size, ratio, tau_ns):
        return step_response(t, step_time, f0, size, ratio, tau_ns * 1e-9)

    guess = (freq0, step, 0.9, 3.0)
    bounds = ([freq0 - abs(step), -3 * abs(step), -1.0, 0.01], [freq0 + abs(step), 3 * abs(step), 2.0, 1e3])
    try:
        fitted, _ = curve_fit(model, time, freq, p0=guess, bounds=bounds)
    except (RuntimeError, ValueError) as error:
        raise measure.MeasurementError(f"the step fit did not converge: {error}")
    freq0, step, ratio, tau_ns = fitted
    residual = freq - model(time, *fitted)
    if np.std(residual[after]) > 0.2 * abs(step):
        raise measure.MeasurementError("the step response is not a single pole")
    return float(freq0), float(step), float(ratio), float(tau_ns * 1e-9)


def oxide_stress(table, inside=None):
    """Largest gate-to-terminal voltage of each oscillator device over a run, {device: volts}.

    inside selects the samples to take, all of them by default.
    """
    inside = np.ones_like(table["time"], dtype=bool) if inside is None else inside
    if not np.any(inside):
        raise measure.MeasurementError("no sample to check the oxide on")

    def node(name):
        return np.zeros(inside.sum()) if name == "0" else table[name][inside]

    stress = {}
    for device, (gate, others) in OXIDE_DEVICES.items():
        stress[device] = max(float(np.max(np.abs(node(gate) - node(other)))) for other in others)
    for unit in BANK_UNITS:
        gate = node(f"xvco.switch{UNIT_BIT[unit]}")
        plates = (f"xvco.{unit}.plate_p", f"xvco.{unit}.plate_n", "0")
        stress[f"switch_{unit}"] = max(float(np.max(np.abs(gate - node(plate)))) for plate in plates)
    return stress


def _bits(code):
    if not 0 <= code <= 7:
        raise ValueError(f"band code {code} is outside 0 to 7")
    return {f"band{bit}": (code >> bit) & 1 for bit in range(3)}


def _simulate(corner, folder, name, probe=0, **params):
    """One transient of the bench, returned as a table of its saved vectors.

    probe 1 adds the bank's nodes for the oxide check, probe 2 also the tank's branch currents.
    """
    values = {"kick": KICK, "max_step": MAX_STEP, "probe": probe}
    values.update(params)
    folder = pathlib.Path(folder)
    output = folder / "osc_run.txt"
    if output.exists():
        output.unlink()
    run(render("osc", corner, values), name, folder)
    table = read_table(output)
    missing = [key for key in ("time", "osc_p", "osc_n", "vctrl", "xvco.tail", "xvco.gate_p") if key not in table]
    if missing:
        raise SimulationError(f"{name} saved no {', '.join(missing)}")
    return table


def _state(table, start, stop):
    """Amplitude, current and tank DC level between two instants."""
    inside = (table["time"] >= start) & (table["time"] <= stop)
    amplitude = min(measure.swing(table["osc_p"][inside]), measure.swing(table["osc_n"][inside]))
    current = measure.cycle_average(table["time"], table["vivco#branch"], start, stop)
    vcm = 0.5 * (measure.cycle_average(table["time"], table["osc_p"], start, stop)
                 + measure.cycle_average(table["time"], table["osc_n"], start, stop))
    return amplitude, current, vcm


_SWEEPS = {}


def _sweep(corner, folder, band, points, probe=0):
    """One transient that ramps vctrl across the window and back after a start at its bottom.

    The frequency lags a moving vctrl by about 0.6 ns, so each point is the
    mean of the rising and the falling ramp, whose lags cancel. The ramps run 0.1 V beyond the window,
    so that the lag has settled at its edges. Returns the points and the
    table, which holds the bank's nodes with probe 1. A bench that asks
    again for a band it has swept in the same folder gets the same run.
    """
    key = (str(pathlib.Path(folder).resolve()), corner.name, tuple(corner.window), band, points, probe)
    if key not in _SWEEPS:
        _SWEEPS[key] = _run_sweep(corner, folder, band, points, probe)
    return _SWEEPS[key]


def _run_sweep(corner, folder, band, points, probe):
    low, high = corner.window
    table = _simulate(corner, folder, f"osc_band{band}", probe=probe, **_bits(band), vctrl_start=low - EXTEND,
                      vctrl_top=high + EXTEND, vctrl_end=low - EXTEND, hold_time=HOLD, ramp_time=RAMP,
                      top_time=0, drive=50, stop_time=HOLD + 2 * RAMP, vcm=0.42 * corner.vdd)
    edges = cycles(table, HOLD)
    if edges.size < MIN_CYCLES:
        raise SimulationError(f"band {band}: {edges.size} cycles, the oscillator has stopped")
    control = effective_control(table, edges)
    freq = 1.0 / np.diff(edges)
    rising = edges[:-1] < HOLD + RAMP
    targets = np.linspace(low, high, points)
    up, up_slopes = local_fit(control[rising], freq[rising], targets)
    down, down_slopes = local_fit(control[~rising], freq[~rising], targets)
    values, slopes = 0.5 * (up + down), 0.5 * (up_slopes + down_slopes)
    amplitude, current, vcm = _state(table, HOLD - 4e-9, HOLD)
    sweep = [Point(band, target, value, slope, amplitude, current, vcm)
             for target, value, slope in zip(targets, values, slopes)]
    print(f"band {band}: {values[0] / 1e9:.4f} GHz at {low:.2f} V to {values[-1] / 1e9:.4f} GHz at {high:.2f} V",
          flush=True)
    return sweep, table


def _curve(points):
    return np.array([point.vctrl for point in points]), np.array([point.freq for point in points])


def tuning_curves(corner, folder, bands=range(8), points=CURVE_POINTS):
    """Tuning curve of each band over the window of a nerquad.spice.Corner.

    Each band is one transient in which vctrl starts below the window and
    ramps across it and back. Returns {band: (vctrl in V, frequency in Hz)}
    with vctrl rising; the frequency rises or falls as measured.
    """
    if points < 5:
        raise ValueError("a tuning curve needs at least five control points")
    return {band: _curve(_sweep(corner, folder, band, points)[0]) for band in bands}


def _lock(corner, curves):
    low, high = corner.window
    estimates = {band: lock_point(volts, freq, F_LOCK, (low, high)) for band, (volts, freq) in curves.items()}
    band = nearest_centre(estimates, (low, high))
    return band, estimates[band]


def start_frequency(corner, folder, band, vctrl):
    """Frequency of one band over the last POINT_SPAN of a short run from its start at a fixed vctrl."""
    table = _simulate(corner, folder, f"osc_start{band}", **_bits(band), vctrl_start=vctrl, vctrl_top=vctrl,
                      vctrl_end=vctrl, drive=50, stop_time=POINT_STOP, vcm=0.42 * corner.vdd)
    edges = cycles(table, POINT_STOP - POINT_SPAN)
    if edges.size < 4:
        raise SimulationError(f"band {band}: {edges.size} cycles after the start, the oscillator has not started")
    return measure.frequency(edges)


def nearest_bands(frequencies, target):
    """Bands nearest the target in frequency from above and from below, the nearer one first.

    frequencies is {band: Hz} at one control voltage. Either side may be
    missing, so one or two bands are returned.
    """
    if not frequencies or not all(np.isfinite(value) for value in frequencies.values()):
        raise measure.MeasurementError("the band frequencies must be finite")
    above = {band: value for band, value in frequencies.items() if value >= target}
    below = {band: value for band, value in frequencies.items() if value < target}
    bands = []
    if above:
        bands.append(min(above, key=above.get))
    if below:
        bands.append(max(below, key=below.get))
    return sorted(bands, key=lambda band: abs(frequencies[band] - target))


def oscillator_gain(corner, folder):
    """(band, vctrl at 2.4 GHz, gain in Hz/V) for the band whose lock point lies nearest the window centre.

    A short run of each band at the window centre finds the bands nearest
    2.4 GHz there from above and from below, and the nearer one is swept
    over the window as the osc bench sweeps it. Its curve, moved by the two
    bands' difference at the centre, estimates the other's lock point, and
    the other band is swept too unless that estimate lies more than TIE
    times as far from the centre. Neighbouring bands differ in gain by a few
    percent, so the margin holds for gains up to 30% apart. The gain is
    signed as measured; it is positive when the frequency rises with vctrl.
    """
    low, high = corner.window
    centre = 0.5 * (low + high)
    print("oscillator gain: every band at the window centre, then the nearest over the window", flush=True)
    starts = {band: start_frequency(corner, folder, band, centre) for band in range(8)}
    print("oscillator gain: " + ", ".join(f"band {band} {value / 1e9:.4f} GHz" for band, value in starts.items()),
          flush=True)
    bands = nearest_bands(starts, F_LOCK)
    sweeps = {bands[0]: _sweep(corner, folder, bands[0], CURVE_POINTS)[0]}
    if len(bands) > 1:
        volts, freq = _curve(sweeps[bands[0]])
        first = lock_point(volts, freq, F_LOCK, (low, high))
        other = lock_point(volts, freq + starts[bands[1]] - starts[bands[0]], F_LOCK, (low, high))
        if first is None or (other is not None and abs(other - centre) < TIE * abs(first - centre)):
            sweeps[bands[1]] = _sweep(corner, folder, bands[1], CURVE_POINTS)[0]
    band, vctrl = _lock(corner, {band: _curve(points) for band, points in sweeps.items()})
    volts, freq = _curve(sweeps[band])
    slopes = np.array([point.slope for point in sweeps[band]])
    gain = float(np.interp(vctrl, volts, slopes))
    print(f"oscillator gain: band {band} locks at {vctrl:.3f} V with {gain / 1e6:.1f} MHz/V", flush=True)
    return int(band), float(vctrl), gain


def _static(corner, folder, name, band, vctrl, slope, supply_scale=1.0):
    """Frequency at a fixed control voltage, from its own start.

    A gate not yet settled at the end is taken out with the local slope.
    Returns the point and the table.
    """
    table = _simulate(corner, folder, name, **_bits(band), vctrl_start=vctrl, vctrl_top=vctrl, vctrl_end=vctrl,
                      drive=50, stop_time=STATIC_STOP, supply_scale=supply_scale, vcm=0.42 * corner.vdd)
    edges = cycles(table, STATIC_STOP - STATIC_SPAN)
    if edges.size < MIN_CYCLES:
        raise SimulationError(f"{name}: {edges.size} cycles, the oscillator has stopped")
    control = effective_control(table, edges)
    freq = measure.frequency(edges) + slope * (vctrl - float(np.mean(control)))
    amplitude, current, vcm = _state(table, edges[0], edges[-1])
    return Point(band, vctrl, freq, slope, amplitude, current, vcm), table


def tail_margin(table, start, stop):
    """Mean source-drain voltage of the tail less its saturation voltage between two instants."""
    drain = measure.cycle_average(table["time"], table["vdd"] - table["xvco.tail"], start, stop)
    saturation = measure.cycle_average(table["time"], table["@m.xvco.xtail.msky130_fd_pr__pfet_01v8[vdsat]"],
                                       start, stop)
    return drain - abs(saturation)


def _step(corner, folder, band, vctrl, probe=0):
    """The step run of tuning_dynamics; returns its dict and the table."""
    table = _simulate(corner, folder, "osc_step", probe=probe, **_bits(band), vctrl_start=vctrl,
                      vctrl_top=vctrl + STEP, vctrl_end=vctrl + STEP, hold_time=STEP_AT, ramp_time=10e-12,
                      top_time=1.0, drive=50, stop_time=STEP_AT + STEP_AFTER, vcm=0.42 * corner.vdd)
    edges = cycles(table, STEP_AT - 8e-9)
    freq = 1.0 / np.diff(edges)
    middle = 0.5 * (edges[1:] + edges[:-1])
    keep = (edges[1:] < STEP_AT) | (edges[:-1] > STEP_AT + WELL_SETTLE)
    _, size, ratio, tau = fit_step(middle[keep], freq[keep], STEP_AT)
    applied = float(np.mean(table["vctrl"][table["time"] > STEP_AT + 5e-9])
                    - np.mean(table["vctrl"][(table["time"] > STEP_AT - 5e-9) & (table["time"] < STEP_AT)]))
    if abs(applied) < 0.5 * STEP:
        raise SimulationError(f"vctrl moved by {applied * 1e3:.1f} mV for a {STEP * 1e3:.0f} mV step")
    static = size / applied
    result = {"static_gain": static, "fast_gain": ratio * static, "tau_s": tau,
              "pole_hz": 1.0 / (2 * np.pi * tau),
              "zero_hz": 1.0 / (2 * np.pi * ratio * tau) if ratio > 0 else float("inf")}
    print(f"tuning dynamics: static {static / 1e6:.1f} MHz/V, fast {ratio * static / 1e6:.1f} MHz/V, "
          f"tau {tau * 1e9:.2f} ns", flush=True)
    return result, table


def tuning_dynamics(corner, folder, band, vctrl):
    """Tuning gain just after a small vctrl step and at DC, with the gates' time constant.

    The gates settle first, then vctrl steps by STEP through a small
    resistance. Most of the step reaches the frequency within about 0.6 ns,
    far above any loop, so the first 2 ns after the step are left out and
    the rest is fitted with the gates' single pole. Returns a dict of static_gain and
    fast_gain (Hz/V, signed), pole_hz, zero_hz and tau_s of
    K(s) = static_gain (1 + s tau fast/static) / (1 + s tau).
    """
    return _step(corner, folder, band, vctrl)[0]


def start_drift(corner, folder, band, vctrl, cal_fall=None):
    """Frequency drift in ppm at fixed vctrl after the start, and the run's table.

    With cal low, vctrl is held at vctrl through the loop filter's R3 and
    C3, with the pump's side of the filter held, and the drift runs from
    20 ns after the start to 1 us. With cal_fall, cal is high from the
    start, so the filter is parked at vpark, and falls at cal_fall; the
    filter then floats, and the drift runs from 20 ns to 200 ns after cal
    falls, which holds every time constant that cal touches several times
    over. Both runs keep the bench's 50 steps a cycle, because at 25 the
    drift moved by 20 ppm at ss_hot.
    """
    if cal_fall is None:
        name, start, stop, hold = "osc_drift", DRIFT_FROM, DRIFT_TO, 1.0
    else:
        name, start, stop, hold = "osc_drift_cal", cal_fall + DRIFT_FROM, cal_fall + CAL_DRIFT_TO, OPEN
    table = _simulate(corner, folder, name, **_bits(band), vctrl_start=vctrl, vctrl_top=vctrl, vctrl_end=vctrl,
                      drive=OPEN, hold=hold, cal_until=cal_fall or 0, stop_time=stop, vcm=0.42 * corner.vdd)
    early = cycles(table, start)
    early = early[early <= start + DRIFT_SPAN]
    late = cycles(table, stop - DRIFT_SPAN)
    if early.size < MIN_CYCLES or late.size < MIN_CYCLES:
        raise SimulationError(f"{name}: the oscillator has stopped")
    first, last = measure.frequency(early), measure.frequency(late)
    drift = 1e6 * (last - first) / last
    print(f"{name}: {first / 1e9:.6f} GHz at {start * 1e9:.0f} ns, {last / 1e9:.6f} GHz at "
          f"{stop * 1e9:.0f} ns, {drift:+.1f} ppm", flush=True)
    return drift, table


DIVIDER_DECK = """* Nerquad divider input capacitance
.param vcm=0.9 fac=2.4g
.include $ROOT/benches/bias_loads.sp

* supply and bias, the oscillator's and the pump's outputs into copies of their inputs
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xnextvco vdd 0 ibias_vco vco_bias_load
xnextcp vdd 0 icp charge_pump_bias_load

* divider with both output buffers, driven differentially at the tank's DC level
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
xbufi vdd 0 i_p i_n clk_i ibias_bufi out_buffer
xbufq vdd 0 q_p q_n clk_q ibias_bufq out_buffer
cpini clk_i 0 100f
cpinq clk_q 0 100f
xtspci vdd 0 clk_i div_i tspc_div2
xtspcq vdd 0 clk_q div_q tspc_div2
vacp osc_p 0 dc {vcm} ac 0.5
vacn osc_n 0 dc {vcm} ac 0.5 180
.ac lin 1 {fac} {fac}

.control
run
let divider = -imag(i(vacp) - i(vacn))
wrdata osc_divider.txt divider
.endc

.end
"""


def _divider_capacitance(corner, folder, vcm):
    """Differential input capacitance of cml_div2 at the tank's DC level, small signal."""
    folder = pathlib.Path(folder)
    template = folder / "osc_divider_template.sp"
    template.write_text(DIVIDER_DECK)
    output = folder / "osc_divider.txt"
    if output.exists():
        output.unlink()
    run(render(template, corner, {"vcm": vcm, "fac": F_LOCK}), "osc_divider", folder)
    table = read_table(output)
    return float(table["divider"][0]) / (2 * 2 * np.pi * F_LOCK)


def _tank(corner, folder, table, freq, vcm, start, stop):
    """Differential tank capacitance by part at the lock point.

    Each part's capacitance is the imaginary part of its current over the
    tank voltage at the oscillation tone. The total is what resonates with
    the coil, the divider's share comes from .ac at the tank's DC level,
    and the devices are what is left. The MIM share is the energy stored
    in the MIMs over that of the whole tank, so it tells how strongly the
    frequency follows the MIM corner.
    """
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    omega = 2 * np.pi * freq

    def tone(name):
        return measure.phasor(time[inside], table[name][inside], freq)

    differential = tone("osc_p") - tone("osc_n")

    def capacitance(plus, minus):
        return float(np.imag((sum(map(tone, plus)) - sum(map(tone, minus))) / differential) / (2 * omega))

    coil = tone("l.xcoil.l1#branch")
    bank_p = [f"@c.xvco.{unit}.xcp.c1[i]" for unit in BANK_UNITS]
    bank_n = [f"@c.xvco.{unit}.xcn.c1[i]" for unit in BANK_UNITS]
    parts = {"coil": float(np.imag(differential / coil) / omega),
             "total": float(-np.imag(coil / differential) / omega),
             "varactor": capacitance(["@c.xvco.xcvp.c1[i]"], ["@c.xvco.xcvn.c1[i]"]),
             "bank": capacitance(bank_p, bank_n),
             "fixed_mim": capacitance(["@c.xvco.xfixmimp.c1[i]"], ["@c.xvco.xfixmimn.c1[i]"]),
             "load": capacitance(["@c.xvco.cwirep[i]", "@c.xcoil.coxp[i]"], ["@c.xvco.cwiren[i]", "@c.xcoil.coxn[i]"])
             + _divider_capacitance(corner, folder, vcm)}
    parts["devices"] = parts["total"] - parts["varactor"] - parts["bank"] - parts["fixed_mim"] - parts["load"]

    mims = [("osc_p", "xvco.gate_p", "@c.xvco.xcvp.c1[i]"), ("osc_n", "xvco.gate_n", "@c.xvco.xcvn.c1[i]"),
            ("osc_p", None, "@c.xvco.xfixmimp.c1[i]"), ("osc_n", None, "@c.xvco.xfixmimn.c1[i]")]
    for unit in BANK_UNITS:
        mims.append(("osc_p", f"xvco.{unit}.plate_p", f"@c.xvco.{unit}.xcp.c1[i]"))
        mims.append(("osc_n", f"xvco.{unit}.plate_n", f"@c.xvco.{unit}.xcn.c1[i]"))
    mim = sum(measure.stored_energy(tone(top) - (tone(bottom) if bottom else 0.0), tone(current), freq)
              for top, bottom, current in mims)
    parts["mim_pct"] = 100 * mim / (parts["total"] * abs(differential) ** 2)
    return parts


def top(corner, folder):
    """Highest frequency of band 0, the highest band, inside the window, from the osc bench's sweep."""
    points, _ = _sweep(corner, folder, 0, CURVE_POINTS)
    best = max(points, key=lambda point: point.freq)
    print(f"band 0: highest {best.freq / 1e9:.4f} GHz at {best.vctrl:.3f} V", flush=True)
    return best.freq


def main(bench):
    corner = Corner()
    folder = corner.folder
    low, high = corner.window
    print(f"{bench} bench at {corner.name}, {corner.vdd:.2f} V, {corner.temp:.0f} C: "
          f"window {low:.2f} V to {high:.2f} V", flush=True)

    # sweep band 0 alone for the short bench
    if bench == "osc_top":
        emit("band0_max_ghz", top(corner, folder) / 1e9)
        return 0

    # sweep every band over the window
    sweeps, stress = {}, {}
    for band in range(8):
        sweeps[band], table = _sweep(corner, folder, band, CURVE_POINTS, probe=1)
        inside = (table["vctrl"] >= low) & (table["vctrl"] <= high)
        for device, volts in oxide_stress(table, inside).items():
            stress[device] = max(volts, stress.get(device, 0.0))
    curves = {band: _curve(points) for band, points in sweeps.items()}
    frequencies = np.concatenate([freq for _, freq in curves.values()])
    overlap = measure.band_overlap_pct([(freq.min(), freq.max()) for _, freq in curves.values()])
    spread = max(measure.slope_spread_pct(volts, freq) for volts, freq in curves.values())
    amplitude = min(points[0].amplitude for points in sweeps.values())

    # find the lock point and the band step there
    band, vctrl = _lock(corner, curves)
    volts, freq = curves[band]
    gain = float(np.interp(vctrl, volts, [point.slope for point in sweeps[band]]))
    neighbour = band - 1 if band > 0 else band + 1
    step_hz = abs(float(np.interp(vctrl, *curves[neighbour])) - F_LOCK)
    print(f"lock: band {band} at {vctrl:.3f} V, {gain / 1e6:.1f} MHz/V, band {neighbour} "
          f"{step_hz / 1e6:.1f} MHz away", flush=True)

    # push the supply at the band centre
    centre = 0.5 * (low + high)
    pushed, tables = [], []
    for index, scale in enumerate((1 - PUSH, 1 + PUSH)):
        point, table = _static(corner, folder, f"osc_supply{index}", band, centre, gain, supply_scale=scale)
        pushed.append(point)
        tables.append(table)
    pushing = (pushed[1].freq - pushed[0].freq) / (2 * PUSH * corner.vdd)
    margin = tail_margin(tables[0], STATIC_STOP - STATIC_SPAN, STATIC_STOP)
    print(f"pushing: {pushed[0].freq / 1e9:.5f} GHz to {pushed[1].freq / 1e9:.5f} GHz", flush=True)

    # step vctrl at the lock point, and take the tank by part before the step
    dynamics, table = _step(corner, folder, band, vctrl, probe=2)
    edges = cycles(table, STEP_AT - TANK_SPAN)
    edges = edges[edges < STEP_AT]
    amplitude_lock, current, vcm = _state(table, edges[0], edges[-1])
    tank = _tank(corner, folder, table, measure.frequency(edges), vcm, edges[0], edges[-1])

    # measure the start drift
    drift, _ = start_drift(corner, folder, band, vctrl)
    cal_drift, _ = start_drift(corner, folder, band, vctrl, cal_fall=CAL_FALL)
    worst = max(stress, key=stress.get)
    print(f"oxide: largest on {worst}", flush=True)

    # report
    emit("f_min_ghz", frequencies.min() / 1e9)
    emit("f_max_ghz", frequencies.max() / 1e9)
    emit("overlap_min_pct", overlap.min())
    emit("slope_spread_pct", spread)
    emit("drift_ppm", abs(drift))
    emit("cal_drift_ppm", abs(cal_drift))
    emit("pushing_mhz_per_v", abs(pushing) / 1e6)
    emit("oxide_max_v", stress[worst])
    emit("fast_to_static", dynamics["fast_gain"] / dynamics["static_gain"])
    emit("gate_tau_ns", dynamics["tau_s"] * 1e9)
    emit("kvco_mhz_per_v", gain / 1e6)
    emit("lock_band", band)
    emit("lock_vctrl_v", vctrl)
    emit("band_step_v", step_hz / abs(gain))
    emit("vpark_fraction", (centre + 0.5 * step_hz / abs(gain)) / corner.vdd)
    emit("amplitude_min_v", min(amplitude, amplitude_lock))
    emit("tail_margin_v", margin)
    emit("tank_coil_nh", tank["coil"] * 1e9)
    emit("tank_total_ff", tank["total"] * 1e15)
    emit("tank_varactor_ff", tank["varactor"] * 1e15)
    emit("tank_bank_ff", tank["bank"] * 1e15)
    emit("tank_fixed_mim_ff", tank["fixed_mim"] * 1e15)
    emit("tank_devices_ff", tank["devices"] * 1e15)
    emit("tank_load_ff", tank["load"] * 1e15)
    emit("tank_mim_pct", tank["mim_pct"])
    emit("vco_current_ma", current * 1e3)
    return 0

"""Waveform measurements of the benches."""

import dataclasses

import numpy as np


class MeasurementError(ValueError):
    """The input cannot give the figure asked for."""


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be equal one-dimensional arrays")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("the waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, value


def edge_times(time, value, level, direction="rise", start=0.0):
    """Times at which a waveform crosses a level, by linear interpolation."""
    time, value = _waveform(time, value)
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction {direction!r} is neither rise nor fall")
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return edges[edges >= start]


def frequency(edges):
    """Mean frequency of a train of like edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a frequency needs at least two edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges must rise strictly")
    return (edges.size - 1) / (edges[-1] - edges[0])


def paired_phase_errors(reference_edges, feedback_edges):
    """Reference edges that have a feedback edge within half a period, and the error at each.

    The error is the feedback edge minus the reference edge, so a positive
    value means that the feedback clock lags the reference.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("phase error needs two reference edges and a feedback edge")
    period = np.median(np.diff(reference))
    times, errors = [], []
    for edge in reference:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) <= period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    if not errors:
        raise MeasurementError("no feedback edge lies within half a period of a reference edge")
    return np.asarray(times), np.asarray(errors)


def phase_error_per_cycle(reference_edges, feedback_edges):
    """Feedback edge minus the nearest reference edge, one value a reference cycle."""
    return paired_phase_errors(reference_edges, feedback_edges)[1]


def frequency_error_ppm(edges, target_hz):
    """Deviation of a mean frequency from its target, in ppm."""
    if target_hz <= 0:
        raise MeasurementError("the target frequency must be positive")
    return (frequency(edges) / target_hz - 1.0) * 1e6


def band_overlap_pct(bands):
    """Overlap of adjacent bands, each as a share of the narrower band.

    bands holds (low, high) frequency pairs in band-code order.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise MeasurementError("bands must be two or more (low, high) pairs")
    if np.any(bands[:, 1] <= bands[:, 0]):
        raise MeasurementError("every band needs its high edge above its low edge")
    overlaps = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrower = min(high_a - low_a, high_b - low_b)
        overlaps.append(100.0 * shared / narrower)
    return np.asarray(overlaps)


def slope_spread_pct(control, freq, middle=0.8):
    """Largest departure of the local tuning slope from the band's mean slope.

    The mean slope is taken between the ends of the sweep, and local slopes
    between neighbouring points whose midpoints lie in the middle share of it.
    """
    control, freq = _waveform(control, freq)
    if control.size < 3:
        raise MeasurementError("a slope spread needs at least three points")
    nominal = (freq[-1] - freq[0]) / (control[-1] - control[0])
    if nominal == 0:
        raise MeasurementError("the band does not tune")
    local = np.diff(freq) / np.diff(control)
    centres = 0.5 * (control[1:] + control[:-1])
    span = control[-1] - control[0]
    margin = 0.5 * (1.0 - middle) * span
    inside = (centres >= control[0] + margin - 1e-12) & (centres <= control[-1] - margin + 1e-12)
    if not np.any(inside):
        raise MeasurementError("no slope lies in the middle of the sweep")
    return 100.0 * np.max(np.abs(local[inside] / nominal - 1.0))


def phasor(time, value, freq, periods=None):
    """Complex amplitude of one tone over the whole periods at the end of a waveform.

    The waveform is resampled on a uniform grid, so uneven simulator steps
    carry no weight. value(t) holds Re(phasor * exp(j*2*pi*freq*t)) plus
    its other tones.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal arrays of two or more points")
    if freq <= 0:
        raise MeasurementError("the tone frequency must be positive")
    whole = int(np.floor((time[-1] - time[0]) * freq + 1e-9))
    if periods is not None:
        whole = min(whole, periods)
    if whole < 1:
        raise MeasurementError("the waveform is shorter than one period of the tone")
    grid = np.linspace(time[-1] - whole / freq, time[-1], 64 * whole, endpoint=False)
    sampled = np.interp(grid, time, value)
    return 2.0 * np.mean(sampled * np.exp(-2j * np.pi * freq * grid))


def swing(value):
    """Single-ended peak swing, half the peak-to-peak excursion."""
    value = np.asarray(value, dtype=float)
    if value.size < 2:
        raise MeasurementError("a swing needs at least two points")
    if not np.all(np.isfinite(value)):
        raise MeasurementError("the waveform holds values that are not finite")
    return 0.5 * (value.max() - value.min())


def tone_amplitude(time, value, freq, periods=None):
    """Amplitude of one tone in a waveform, over the whole periods at its end (at most periods)."""
    _waveform(time, value)
    return abs(phasor(time, value, freq, periods))


def cycle_average(time, value, start, stop):
    """Time average of a waveform between two instants, by the trapezoid rule on its own steps."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the averaging span must lie inside the waveform")
    inside = (time > start) & (time < stop)
    span = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(span, time, value)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(span)) / (stop - start))


def stored_energy(voltage, current, freq):
    """C |V|^2 of a capacitive element from its voltage and current phasors at one tone."""
    return float(np.imag(np.conj(voltage) * current)) / (2 * np.pi * freq)


def spur_dbc(ripple_volts, gain_hz_per_volt, offset_hz):
    """Narrow-band FM sideband of a control-voltage tone, relative to the carrier."""
    if ripple_volts < 0 or offset_hz <= 0:
        raise MeasurementError("ripple must be positive and the offset above zero")
    modulation_index = abs(gain_hz_per_volt) * ripple_volts / offset_hz
    if modulation_index == 0:
        return -np.inf
    return 20.0 * np.log10(modulation_index / 2.0)


def zero_crossing(offsets, values):
    """Offset at which a monotonic measured quantity passes through zero."""
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.shape != values.shape or offsets.size < 2:
        raise MeasurementError("zero crossing needs two or more matched points")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise MeasurementError("the points hold values that are not finite")
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    sign = np.sign(values)
    change = np.nonzero(sign[:-1] * sign[1:] <= 0)[0]
    if change.size == 0:
        raise MeasurementError("the quantity never changes sign over the offsets")
    index = change[0]
    x0, x1, y0, y1 = offsets[index], offsets[index + 1], values[index], values[index + 1]
    if y1 == y0:
        return 0.5 * (x0 + x1)
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def static_phase_error(offsets, net_charge):
    """Static phase error: the reference-to-feedback offset at which net charge per cycle is zero."""
    return zero_crossing(offsets, net_charge)


def worst(values, key=abs):
    """The value of largest magnitude, signed as measured."""
    values = list(values)
    if not values:
        raise MeasurementError("nothing to take the worst of")
    return max(values, key=key)


def _cycles(times, errors, least):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasurementError("times and errors must be equal one-dimensional arrays")
    if errors.size < least:
        raise MeasurementError(f"a step response needs {least} or more cycles, not {errors.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasurementError("the step response holds values that are not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise strictly")
    return times, errors


def _step_record(times, errors, step, tail):
    times, errors = _cycles(times, errors, tail + 1)
    if not np.isfinite(step):
        raise MeasurementError("the step is not finite")
    final = float(np.mean(errors[-tail:]))
    if abs(step - final) == 0:
        raise MeasurementError("the step equals the settled error")
    return times, errors, final


def settling_time(times, errors, step, tail=20, band=0.1, final=None):
    """Last time the error lies more than band times the step from its final value.

    The final value is the mean of the last tail cycles unless it is given.
    """
    times, errors, mean = _step_record(times, errors, step, tail)
    if final is None:
        final = mean
    elif not np.isfinite(final):
        raise MeasurementError("the final value is not finite")
    outside = np.nonzero(np.abs(errors - final) > band * abs(step))[0]
    return float(times[outside[-1]]) if outside.size else float(times[0])


def overshoot_pct(errors, step, tail=20):
    """Largest swing of the error past its settled value, as a share of the step from that value."""
    errors = np.asarray(errors, dtype=float)
    _, errors, final = _step_record(np.arange(errors.size), errors, step, tail)
    beyond = -(errors - final) / (step - final)
    return float(max(0.0, 100.0 * np.max(beyond)))


def overshoot_past_zero_pct(errors, step):
    """Largest error past zero on the far side from the step, as a share of the step.

    A type-2 loop ends at zero error less its static offset, so the offset
    counts in this figure.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasurementError("an overshoot needs two or more finite errors")
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError("the step must be finite and not zero")
    beyond = -np.sign(step) * errors
    return float(max(0.0, 100.0 * np.max(beyond) / abs(step)))


@dataclasses.dataclass
class Settling:
    """A step response judged for settling.

    final is F and tail A of F + A exp(-(t - t_end)/tau) fitted to the
    last cycles, t_end the last of them, misfit the largest gap between
    that curve and those cycles, and spread the largest |error - F| over
    the held cycles at the end.
    """

    settled: bool
    final: float
    tail: float
    misfit: float
    spread: float


def tail_fit(times, errors, tau, count=40):
    """Final value F, what is left of the tail A, and the misfit of F + A exp(-(t - t_end)/tau) over the last
    count errors.

    tau is held, so the fit is linear in F and A. It is taken from the
    loop's slowest closed-loop pole, because near its end the tail is too
    flat for a fit to find tau as well. The misfit is the largest gap
    between the curve and the errors.
    """
    times, errors = _cycles(times, errors, count)
    if not (np.isfinite(tau) and tau > 0):
        raise MeasurementError("the tail's time constant must be positive")
    times, errors = times[-count:], errors[-count:]
    design = np.column_stack([np.ones(count), np.exp(-(times - times[-1]) / tau)])
    (final, tail), *_ = np.linalg.lstsq(design, errors, rcond=None)
    misfit = np.max(np.abs(design @ np.array([final, tail]) - errors))
    return float(final), float(tail), float(misfit)


def settling(times, errors, step, tau, fit=40, held=20, tail_share=0.01, band=0.02):
    """Judge a step response settled once its last held cycles lie within band of the step from the fitted
    final value, and the fitted tail and the fit's misfit are both under tail_share of the step (see tail_fit).

    The misfit bound keeps the rule from passing on the flat top of the
    overshoot, where a curve with a small tail and a wrong final value can
    hold the last held cycles within the band.
    """
    if not 2 <= held <= fit:
        raise MeasurementError("the held cycles must lie inside the fitted ones")
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError("the step must be finite and not zero")
    final, tail, misfit = tail_fit(times, errors, tau, fit)
    spread = float(np.max(np.abs(np.asarray(errors, dtype=float)[-held:] - final)))
    limit = tail_share * abs(step)
    settled = abs(tail) < limit and misfit < limit and spread <= band * abs(step)
    return Settling(bool(settled), final, tail, misfit, spread)


def cycles_per_period(fast_edges, slow_edges):
    """Number of fast edges in each whole period between consecutive slow edges."""
    fast = np.asarray(fast_edges, dtype=float)
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2 or fast.size < 2:
        raise MeasurementError("counting needs two slow edges and two fast edges")
    if np.any(np.diff(slow) <= 0) or np.any(np.diff(fast) <= 0):
        raise MeasurementError("edges must rise strictly")
    inside = (slow >= fast[0]) & (slow <= fast[-1])
    slow = slow[inside]
    if slow.size < 2:
        raise MeasurementError("no whole slow period lies inside the fast edges")
    return np.diff(np.searchsorted(fast, slow))


def correction_sign(charge_step, gain, error, threshold):
    """1 when a net charge moves the frequency so that it shrinks the phase error, -1 when it grows it.

    charge_step is the change of a filter voltage that follows the net
    charge, gain the signed tuning gain, and error the feedback edge minus
    the reference edge, so a lagging feedback clock needs a higher frequency.
    A step smaller than threshold is no correction and gives 0.
    """
    if not all(np.isfinite(value) for value in (charge_step, gain, error, threshold)) or threshold <= 0:
        raise MeasurementError("the correction sign needs finite values and a positive threshold")
    if gain == 0 or error == 0:
        raise MeasurementError("the correction sign needs a tuning gain and a phase error")
    if abs(charge_step) < threshold:
        return 0
    return int(np.sign(charge_step) * np.sign(gain) * np.sign(error))


def lock_figures(reference_edges, feedback_edges, clock_edges, stop, clock_hz, count=20):
    """Phase and frequency error over the last count reference edges before a run's stop.

    The reference edges taken are the last count that lie at least half a
    reference period before stop, and each must have a feedback edge within
    half a period. The feedback must run to within 1.5 reference periods of
    stop, and the clock to within two of its own periods, so a stalled
    divider or oscillator fails. Returns the largest |feedback - reference|
    (s), the clock's frequency error over the span from the first of those
    reference edges to the stop (ppm), and the span's start.
    """
    reference = np.asarray(reference_edges, dtype=float)
    feedback = np.asarray(feedback_edges, dtype=float)
    clock = np.asarray(clock_edges, dtype=float)
    for name, edges in (("reference", reference), ("feedback", feedback), ("clock", clock)):
        if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"the {name} edges must be two or more finite times that rise strictly")
    if not (np.isfinite(stop) and clock_hz > 0 and count >= 2):
        raise MeasurementError("the stop, clock frequency and count must be finite and positive")
    period = float(np.median(np.diff(reference)))

    # Require every edge train to run up to the stop
    if stop < reference[-1]:
        raise MeasurementError("a reference edge lies after the stop")
    if stop - feedback[-1] > 1.5 * period:
        raise MeasurementError(f"the feedback stops {(stop - feedback[-1]) * 1e9:.1f} ns before the run does")
    if stop - clock[-1] > 2.0 / clock_hz:
        raise MeasurementError(f"the clock stops {(stop - clock[-1]) * 1e9:.1f} ns before the run does")

    # Pair the last reference edges with their feedback edges
    taken = reference[reference <= stop - 0.5 * period][-count:]
    if taken.size < count:
        raise MeasurementError(f"only {taken.size} reference edges before the stop, {count} needed")
    nearest = feedback[np.argmin(np.abs(feedback[None, :] - taken[:, None]), axis=1)]
    errors = nearest - taken
    if np.any(np.abs(errors) > 0.5 * period):
        raise MeasurementError(f"{np.count_nonzero(np.abs(errors) > 0.5 * period)} of the last {count} "
                               "reference edges have no feedback edge within half a period")
    span = clock[clock >= taken[0]]
    return float(np.max(np.abs(errors))), frequency_error_ppm(span, clock_hz), float(taken[0])

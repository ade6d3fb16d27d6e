"""Settle bench: transistor PFD, pump, filter and bias around the phase integrator."""

import pathlib
import sys

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from nerquad import measure, osc, spice

F_REF = 100e6
RATIO = 24
F_LOCK = RATIO * F_REF
TABLE_POINTS = 21
FIRST = 20e-9
OFFSET = 300e-12
# Four of the slowest tail's time constants at ss_hot (516 ns in the loop bench) after the overshoot
STOP_CYCLES = 200
SETTLED_SHARE = 0.02
TAIL_CYCLES = 20
MAX_STEP = 50e-12
ROUT = 100.0



def tuning_table(vctrl, freq, window, points=TABLE_POINTS):
    """Lock point, its signed gain and a table of one band's tuning, for the integrator.

    The measured points are joined by a monotone cubic, as in the model, and
    sampled evenly over their span, beyond which the integrator carries the
    end slopes on. Returns v_lock, the gain there in Hz/V and the (vctrl,
    freq) table; the curve may rise or fall with vctrl.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != freq.shape or vctrl.size < 3:
        raise measure.MeasurementError("a tuning curve needs three or more matched points")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq))):
        raise measure.MeasurementError("the tuning curve holds values that are not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError("the control points must rise")
    steps = np.diff(freq)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasurementError("the tuning curve is not monotonic")
    curve = PchipInterpolator(vctrl, freq)
    table_v = np.linspace(vctrl[0], vctrl[-1], points)
    table_f = curve(table_v)
    if not min(freq[0], freq[-1]) <= F_LOCK <= max(freq[0], freq[-1]):
        raise measure.MeasurementError(f"the band does not reach {F_LOCK / 1e9:.2f} GHz")
    v_lock = brentq(lambda v: float(curve(v)) - F_LOCK, vctrl[0], vctrl[-1], xtol=1e-9)
    if not window[0] <= v_lock <= window[1]:
        raise measure.MeasurementError(f"the band reaches {F_LOCK / 1e9:.2f} GHz at {v_lock:.3f} V, outside the window")
    return v_lock, float(curve.derivative()(v_lock)), table_v, table_f


def edge_fit(corner, folder):
    """Feedback edge of div3 into the PFD and the receiver's delay, from their own deck."""
    folder = pathlib.Path(folder)
    values = spice.measures(spice.run(spice.render("settle_fit", corner), "settle_fit", folder))
    missing = [name for name in ("fb_rise_ps", "fb_fall_ps", "rx_delay_ps") if name not in values]
    if missing:
        raise spice.SimulationError(f"settle_fit printed no {', '.join(missing)}")
    rise, delay = values["fb_rise_ps"] * 1e-12, values["rx_delay_ps"] * 1e-12
    if not (20e-12 < rise < 1e-9 and 0 < delay < 3e-9):
        raise spice.SimulationError(f"settle_fit gave a rise of {rise * 1e12:.0f} ps and a delay of {delay * 1e12:.0f} ps")
    return rise, values["fb_fall_ps"] * 1e-12, delay


def step_capacitance(time, current, start, stop, step):
    """Capacitance that draws the charge of a voltage step from a source current.

    The current's mean over the 5 ns before start is the steady load and is
    taken off, and the charge is integrated from start to stop.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start - 5e-9 < start < stop <= time[-1] or step == 0:
        raise measure.MeasurementError("the step and its baseline must lie inside the run")
    steady = measure.cycle_average(time, current, start - 5e-9, start)
    charge = measure.cycle_average(time, current - steady, start, stop) * (stop - start)
    return -charge / step


def control_capacitance(corner, folder, band, v_lock, step=20e-3, start=30e-9, stop=45e-9, ripple=0.6e-12):
    """Capacitance at the oscillator's control input, from a small step in a transient at the lock point."""
    folder = pathlib.Path(folder)
    params = {"band": band, "vlock": v_lock, "step": step, "tstep": start, "tstop": stop, "tmax": osc.MAX_STEP,
              "cripple": ripple}
    spice.run(spice.render("settle_vctrl", corner, params=params), "settle_vctrl", folder)
    table = spice.read_table(folder / "settle_vctrl.txt")
    capacitance = step_capacitance(table["time"], table["i(vset)"], start, stop, step) - ripple
    if not 0 < capacitance < 20e-12:
        raise measure.MeasurementError(f"the control input reads {capacitance * 1e15:.0f} fF")
    return capacitance


def integrator_params(v_lock, table_v, table_f, dynamics, capacitance, rise):
    """Deck parameters of the integrator."""
    params = {f"v{index}": value for index, value in enumerate(table_v)}
    params.update({f"f{index}": value for index, value in enumerate(table_f)})
    ratio = dynamics["fast_gain"] / dynamics["static_gain"]
    if not (0.2 < ratio < 5 and dynamics["pole_hz"] > 0):
        raise measure.MeasurementError(f"tuning dynamics out of range: fast to static {ratio:.3f}, "
                                       f"pole {dynamics['pole_hz']:.3g} Hz")
    params.update({"vlock": v_lock, "fast": ratio, "pole": dynamics["pole_hz"], "cin": capacitance,
                   "first": FIRST, "edge": rise, "rout": ROUT})
    return params


def settle_deck(corner, params, tref, tstop):
    """The settling deck, run for its whole length."""
    timing = {"tref": tref, "tstop": tstop, "tmax": MAX_STEP}
    return spice.render("settle", corner, params={**params, **timing})


def main(bench):
    corner = spice.Corner()
    folder = corner.folder
    try:
        # Fit the integrator to this corner's oscillator and dividers
        band, _, _ = osc.oscillator_gain(corner, folder / "osc")
        curves = osc.tuning_curves(corner, folder / "osc", bands=[band])
        v_lock, slope, table_v, table_f = tuning_table(*curves[band], corner.window)
        dynamics = osc.tuning_dynamics(corner, folder / "osc", band, v_lock)
        capacitance = control_capacitance(corner, folder / "vctrl", band, v_lock)
        rise, _, delay = edge_fit(corner, folder / "fit")
        params = integrator_params(v_lock, table_v, table_f, dynamics, capacitance, rise)
        print(f"band {band}, lock at {v_lock:.3f} V, fast to static {params['fast']:.3f}, "
              f"pole {params['pole'] / 1e6:.3g} MHz, control input {capacitance * 1e15:.0f} fF, "
              f"fb rise {rise * 1e12:.0f} ps, receiver delay {delay * 1e12:.0f} ps", flush=True)

        # Place the reference OFFSET ahead of the first feedback edge at the PFD, from the middle of its 300 ps rise
        tref = FIRST - OFFSET - delay - 150e-12
        tstop = FIRST + STOP_CYCLES / F_REF
        before = spice.child_cpu()
        spice.run(settle_deck(corner, params, tref, tstop), "settle", folder / "settle")
        cpu = spice.child_cpu() - before
        table = spice.read_table(folder / "settle" / "settle_waves.txt")

        # Read the edges at the PFD
        level = corner.vdd / 2
        reference = measure.edge_times(table["time"], table["v(ref)"], level, "rise")
        feedback = measure.edge_times(table["time"], table["v(fb)"], level, "rise")
        times, errors = measure.paired_phase_errors(reference, feedback)
        step = errors[0]

        # Take the lock figures with the feedback as the clock, which is all that the integrator emits
        stop = table["time"][-1]
        lock_phase, ppm, tail_start = measure.lock_figures(reference, feedback, feedback, stop, F_REF, TAIL_CYCLES)
        still = measure.settling_time(times, errors, step, TAIL_CYCLES, SETTLED_SHARE)
        if still >= tail_start:
            raise measure.MeasurementError(f"the error still moves by more than {100 * SETTLED_SHARE:.0f}% of the "
                                           f"step at {still * 1e9:.0f} ns, inside the last 20 reference cycles")
        settled = measure.settling_time(times, errors, step, TAIL_CYCLES)
        overshoot = measure.overshoot_pct(errors, step)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        return 1

    spice.emit("lock_band", band)
    spice.emit("lock_vctrl_v", v_lock)
    spice.emit("kvco_mhz_per_v", slope / 1e6)
    spice.emit("fast_to_static", params["fast"])
    spice.emit("fb_rise_ps", rise * 1e12)
    spice.emit("initial_offset_ps", step * 1e12)
    spice.emit("overshoot_pct", overshoot)
    spice.emit("settle_ns", (settled - times[0]) * 1e9)
    spice.emit("lock_phase_ps", lock_phase * 1e12)
    spice.emit("lock_freq_ppm", abs(ppm))
    spice.emit("ngspice_cpu_s", cpu)
    return 0

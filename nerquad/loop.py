"""Loop bench: the whole transistor deck against the model."""

import json
import pathlib
import resource
import sys
import time

import numpy as np

from nerquad import characterise, measure, model, osc, spice

TOP = "spice/nerquad_pll.spice"
RELEASE = 3e-9
PRERUN = 60e-9
OFFSET = 300e-12
STOP = 2e-6
TAIL_CYCLES = 20
F_REF = 100e6
STATE = ("v(xpll.xlf.c1top)", "v(xpll.vpump)", "v(xpll.vctrl)")
SAVED = ("v(xpll.ref)", "v(xpll.fb)", "v(clk_i)", "i(vsup)") + STATE


def _deck(corner, band, v_lock, tref, tstop):
    params = {"band": band, "vlock": v_lock, "trel": RELEASE, "tref": tref,
              "tstop": tstop, "tmax": osc.MAX_STEP}
    return spice.render("loop", corner, params=params, includes=[TOP])


def _edges(table, name, level, start=0.0):
    return measure.edge_times(table["time"], table[name], level, "rise", start=start)


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def place_reference(corner, folder, band, v_lock):
    """Reference edge at the receiver input that lands OFFSET after the first feedback edge.

    A first short run without reference finds the first feedback edge after
    reset; a second finds the receiver's delay, which is then taken off.
    """
    folder = pathlib.Path(folder)
    level = corner.vdd / 2
    spice.run(_deck(corner, band, v_lock, 1.0, RELEASE + PRERUN), "loop_first_edge", folder)
    table = spice.read_table(folder / "loop_waves.txt")

    # Stop before the long run if the deck does not save what the bench reads
    missing = [name for name in SAVED if name not in table]
    if missing:
        raise spice.SimulationError(f"the loop deck does not save {', '.join(missing)}")
    feedback = _edges(table, "v(xpll.fb)", level, RELEASE)
    if feedback.size == 0:
        raise spice.SimulationError("no feedback edge after reset release")
    first = feedback[0]
    spice.run(_deck(corner, band, v_lock, first + OFFSET, first + OFFSET + 5e-9), "loop_receiver", folder)
    reference = _edges(spice.read_table(folder / "loop_waves.txt"), "v(xpll.ref)", level, first)
    if reference.size == 0:
        raise spice.SimulationError("the reference did not pass the receiver")
    delay = reference[0] - (first + OFFSET)
    print(f"first feedback edge {first * 1e9:.3f} ns, receiver delay {delay * 1e12:.0f} ps", flush=True)
    return first + OFFSET - delay


def transistor_run(corner, folder, band, v_lock, tref):
    """The 2 us run of the whole deck; returns its waveforms and ngspice's CPU seconds."""
    folder = pathlib.Path(folder)
    before = _child_cpu()
    spice.run(_deck(corner, band, v_lock, tref, STOP), "loop", folder)
    cpu = _child_cpu() - before
    return spice.read_table(folder / "loop_waves.txt"), cpu


def model_run(result, table, start, first_reference):
    """The event-driven model started from the transistors' state at `start`."""
    time_axis = table["time"]
    state = [float(np.interp(start, time_axis, table[name])) for name in STATE]

    # Take the feedback phase from the first feedback edge, which follows start
    level = result.corner.vdd / 2
    feedback = _edges(table, "v(xpll.fb)", level, start)
    f_feedback = result.loop.tuning.frequency(state[2]) / result.loop.n_div
    fb_phase0 = 1.0 - (feedback[0] - start) * f_feedback
    if not 0 <= fb_phase0 < 1:
        raise spice.SimulationError(f"feedback phase {fb_phase0:.3f} at the model's start is not one cycle")
    before = time.process_time()
    trace = model.simulate(result.loop, STOP - start, state0=state,
                           ref_first_edge=first_reference - start, fb_phase0=fb_phase0)
    cpu = time.process_time() - before
    return trace, cpu


def tail(values, count=TAIL_CYCLES):
    values = np.asarray(values)
    if values.size < count:
        raise measure.MeasurementError(f"only {values.size} cycles, not {count}")
    return values[-count:]


def lock_figures(corner, table):
    """Phase and frequency error over the last 20 reference cycles, and supply power."""
    level = corner.vdd / 2
    reference = _edges(table, "v(xpll.ref)", level)
    feedback = _edges(table, "v(xpll.fb)", level)
    reference, errors = measure.paired_phase_errors(reference, feedback)
    last = tail(errors)
    window_start = reference[-TAIL_CYCLES - 1]
    clock = _edges(table, "v(clk_i)", level, window_start)
    ppm = measure.frequency_error_ppm(clock, 1.2e9)
    current = -measure.cycle_average(table["time"], table["i(vsup)"], window_start, table["time"][-1])
    return reference, feedback, errors, np.max(np.abs(last)), ppm, current * corner.vdd


def main(bench):
    corner = spice.Corner()
    folder = corner.folder
    try:
        result = characterise.characterise(corner, folder / "model")
        characterise.report(result)
        tref = place_reference(corner, folder / "loop", result.band, result.v_lock)
        table, ngspice_cpu = transistor_run(corner, folder / "loop", result.band, result.v_lock, tref)
        reference, feedback, errors, lock_phase, ppm, power = lock_figures(corner, table)

        # Compare with the model from the state just before the first feedback edge
        start = feedback[0] - 0.5e-9
        trace, model_cpu = model_run(result, table, start, reference[0])
        model_times = trace.ref_edges + start
        step = errors[0]
        paired = np.isfinite(trace.phase_error)
        agreement = model.model_error_pct(reference, errors, model_times[paired],
                                          trace.phase_error[paired], step)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    spice.emit("initial_offset_ps", step * 1e12)
    spice.emit("lock_phase_ps", lock_phase * 1e12)
    spice.emit("lock_freq_ppm", abs(ppm))
    spice.emit("power_mw", power * 1e3)
    spice.emit("model_error_pct", agreement)
    spice.emit("ngspice_cpu_s", ngspice_cpu)
    spice.emit("model_cpu_s", model_cpu)
    spice.emit("cpu_ratio", ngspice_cpu / max(model_cpu, 1e-6))

    # Keep a small summary for the plots
    summary = {
        "corner": corner.name,
        "band": result.band,
        "v_lock": result.v_lock,
        "transistor": {"times": (reference - reference[0]).tolist(), "errors": errors.tolist()},
        "model": {"times": (model_times[paired] - reference[0]).tolist(),
                  "errors": trace.phase_error[paired].tolist()},
        "vctrl": {"times": (0.5 * (reference[1:] + reference[:-1])).tolist(),
                  "values": [measure.cycle_average(table["time"], table["v(xpll.vctrl)"], start, stop)
                             for start, stop in zip(reference[:-1], reference[1:])]},
        "tuning": {str(band): [tuning.vctrl.tolist(), tuning.freq.tolist()]
                   for band, tuning in enumerate(result.tunings)},
        "window": list(corner.window),
        "cpu_s": {"ngspice": ngspice_cpu, "model": model_cpu},
    }
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    return 0

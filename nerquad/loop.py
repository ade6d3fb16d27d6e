"""Loop bench: the whole transistor deck against the model."""

import json
import pathlib
import subprocess
import sys
import time

import numpy as np

from nerquad import characterise, measure, model, osc, spice
from nerquad.pump import with_control

TOP = "spice/nerquad_pll.spice"
RELEASE = 3e-9
# The pre-run lasts long enough for the varactor gates (time constants 4 to 7 ns) to settle after the
# oscillator's start, and its last 20 ns give the oscillator's frequency at the held vctrl.
PRERUN = 45e-9
PRERUN_SOURCE = 2e-9
PRERUN_SPAN = 20e-9
# A start further than this from the model bench's tuning curve means the two benches do not hold the same oscillator
START_OFFSET_LIMIT = 2e-3
OFFSET = 300e-12
F_REF = 100e6
F_CLOCK = 1.2e9
TAIL_CYCLES = 20
# The error settles within 10% of the step by 170 to 210 ns and then decays on the R1-C1 zero's slow tail
# toward the detector's skew, as the model does once it carries the pulsed pump and the skew. The first
# check comes once the settling time and the 25 cycles after it can have passed.
FIRST_CHECK = 500e-9
CHECK_EVERY = 50e-9
SETTLED_CYCLES = TAIL_CYCLES + 5
STOP_LONGEST = 1.2e-6
STATE = ("v(xpll.xlf.c1top)", "v(xpll.vpump)", "v(xpll.vctrl)")
SAVED = ("v(xpll.ref)", "v(xpll.fb)", "v(clk_i)", "i(vsup)") + STATE


def _deck(corner, band, v_lock, tref, tstop, clear=0):
    params = {"band": band, "vlock": v_lock, "trel": RELEASE, "tref": tref,
              "tstop": tstop, "tmax": osc.MAX_STEP, "clear": clear}
    return spice.render("loop", corner, params=params, includes=[TOP])


def _edges(table, name, level, start=0.0):
    return measure.edge_times(table["time"], table[name], level, "rise", start=start)



def reference_time(feedback_edge, source_starts, reference_edges, offset=OFFSET):
    """Start of the reference source's first edge that puts the reference at the PFD offset after feedback_edge.

    source_starts are the pre-run's source edge starts and reference_edges
    its edges at the PFD, the first of them following the first start. Their
    difference is the delay of the source, the pad and the receiver, which
    must be one steady value, and the run's source edge starts that much
    before the wanted edge.
    """
    source_starts = np.asarray(source_starts, dtype=float)
    reference_edges = np.asarray(reference_edges, dtype=float)
    if source_starts.size == 0 or reference_edges.size == 0:
        raise measure.MeasurementError("the reference did not pass the receiver")
    count = min(source_starts.size, reference_edges.size)
    delays = reference_edges[:count] - source_starts[:count]
    if np.any(delays <= 0) or np.any(delays > 5e-9) or np.ptp(delays) > 20e-12:
        raise measure.MeasurementError(f"reference delays {np.round(delays * 1e12)} ps are not one steady delay")
    return feedback_edge + offset - float(np.mean(delays))


def held_frequency(table, level, start):
    """Oscillator frequency and mean vctrl from start to the table's end, from clk_i's rising edges (half the oscillator)."""
    edges = _edges(table, "v(clk_i)", level, start)
    if edges.size < 10:
        raise measure.MeasurementError(f"{edges.size} clk_i edges in the pre-run's last {PRERUN_SPAN * 1e9:.0f} ns")
    return 2 * measure.frequency(edges), measure.cycle_average(table["time"], table["v(xpll.vctrl)"], edges[0],
                                                                edges[-1])


def start_tuning(tuning, f_held, v_held, f_target):
    """The model's tuning curve moved onto the loop deck's oscillator, and the vctrl at which that runs at f_target.

    The loop deck starts from an operating point with cal low, and as the
    oscillation builds, the tail node falls and pulls the filtered tail gate
    down through the gate-drain capacitance; the filter holds the change for
    tens of microseconds. In the chip the sequencer keeps cal high through
    the start, so the bypass holds the gate. The deck's oscillator runs a
    little off the model bench's curve, in part for that reason; the offset
    is measured, not derived. The offset measured at the held vctrl moves
    the whole curve, so that the run starts in frequency
    lock and the step is a phase step alone, and the model sees the same
    oscillator.
    """
    offset = f_held - tuning.frequency(v_held)
    if abs(offset) > START_OFFSET_LIMIT * f_target:
        raise measure.MeasurementError(f"the loop deck's oscillator runs {offset / 1e6:+.2f} MHz from the model "
                                       f"bench's curve at {v_held:.4f} V")
    moved = model.Tuning(tuning.vctrl, tuning.freq + offset)
    return moved, moved.lock_point(f_target), offset


def with_tuning(loop, tuning):
    """The same loop with another tuning curve."""
    return model.Loop(loop.filter, loop.pump, tuning, n_div=loop.n_div, f_ref=loop.f_ref, both_on=loop.both_on,
                      dynamics=loop.dynamics, admittance=loop.admittance, skew=loop.skew,
                      conducting=loop.conducting)


def place_reference(corner, folder, band, v_lock):
    """Reference source edge time that lands OFFSET after the first feedback edge at the PFD, and the oscillator's
    frequency and vctrl over the last PRERUN_SPAN.

    One short pre-run with pfd_clear held high, so that the pump stays idle,
    finds the first feedback edge after reset release and the receiver's delay.
    """
    folder = pathlib.Path(folder)
    level = corner.vdd / 2
    spice.run(_deck(corner, band, v_lock, PRERUN_SOURCE, RELEASE + PRERUN, clear=1), "loop_first_edge", folder)
    table = spice.read_table(folder / "loop_waves.txt")

    # Stop before the long run if the deck does not save what the bench reads
    missing = [name for name in SAVED if name not in table]
    if missing:
        raise spice.SimulationError(f"the loop deck does not save {', '.join(missing)}")
    feedback = _edges(table, "v(xpll.fb)", level, RELEASE)
    if feedback.size == 0:
        raise spice.SimulationError("no feedback edge after reset release")
    starts = PRERUN_SOURCE + np.arange(int((RELEASE + PRERUN - PRERUN_SOURCE) * F_REF) + 1) / F_REF
    tref = reference_time(feedback[0], starts, _edges(table, "v(xpll.ref)", level, PRERUN_SOURCE))
    f_held, v_held = held_frequency(table, level, RELEASE + PRERUN - PRERUN_SPAN)
    print(f"first feedback edge {feedback[0] * 1e9:.3f} ns, reference source edge at {tref * 1e9:.3f} ns, "
          f"oscillator {f_held / 1e9:.6f} GHz at {v_held:.4f} V", flush=True)
    return tref, f_held, v_held


def settled(corner, table, stop):
    """True once the phase error has stayed within 10% of the step for SETTLED_CYCLES before stop."""
    try:
        reference, _, errors, _, _, _ = lock_figures(corner, table, stop)
        _, settle = characterise.step_figures(reference - reference[0], errors, errors[0])
    except measure.MeasurementError:
        return False
    return bool(settle <= stop - reference[0] - SETTLED_CYCLES / F_REF)


class _Session:
    """ngspice in pipe mode, fed one command at a time."""

    def __init__(self, deck, folder, name):
        self.folder = folder
        self.name = name
        self.log_path = folder / f"{name}.log"
        self.marks = 0
        (folder / ".spiceinit").write_text(spice.SPICEINIT)
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=open(self.log_path, "w"), stderr=subprocess.STDOUT, text=True)

    def send(self, *lines):
        self.process.stdin.write("".join(line + "\n" for line in lines))
        self.process.stdin.flush()

    def wait_for(self):
        """Block until ngspice has carried out every command sent so far."""
        self.marks += 1
        mark = self.folder / f"{self.name}.mark{self.marks}"
        mark.unlink(missing_ok=True)
        self.send(f"shell touch {mark.name}")
        while not mark.exists():
            if self.process.poll() is not None:
                raise spice.SimulationError(f"ngspice stopped during {self.name}; see {self.log_path.name}")
            time.sleep(0.5)
        mark.unlink()

    def close(self):
        """Quit ngspice and refuse a log that voids the run."""
        if self.process.poll() is None:
            self.send("quit")
            self.process.stdin.close()
        code = self.process.wait()
        if code != 0:
            raise spice.SimulationError(f"ngspice exited {code} on {self.name}; see {self.log_path.name}")
        spice.check_log(self.log_path.read_text(), self.name)


def transistor_run(corner, folder, band, v_lock, tref):
    """The run of the whole deck until its phase error has settled; returns its waveforms and ngspice's CPU seconds.

    ngspice runs in pipe mode and pauses at FIRST_CHECK and every
    CHECK_EVERY after it, where the waveforms so far are read. The run
    ends once the error has settled, or at STOP_LONGEST.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.sp"
    deck.write_text(with_control(_deck(corner, band, v_lock, tref, STOP_LONGEST), ".control\n.endc"))
    print(f"ngspice {deck} in pipe mode", flush=True)
    saved = " ".join(SAVED)
    output = folder / "loop_waves.txt"
    before = spice.child_cpu()
    session = _Session(deck, folder, "loop")
    try:
        session.send(f"save {saved}", f"stop when time > {FIRST_CHECK:.6g}",
                     f"tran {osc.MAX_STEP:.6g} {STOP_LONGEST:.6g} 0 {osc.MAX_STEP:.6g}")
        while True:
            output.unlink(missing_ok=True)
            session.send(f"wrdata {output.name} {saved}")
            session.wait_for()
            table = spice.read_table(output)
            stop = float(table["time"][-1])
            if stop >= STOP_LONGEST * (1 - 1e-6) or settled(corner, table, stop):
                break
            print(f"not settled at {stop * 1e9:.0f} ns, running on", flush=True)
            session.send("delete all", f"stop when time > {stop + CHECK_EVERY:.6g}", "resume")
    finally:
        session.close()
    return table, spice.child_cpu() - before


def model_run(loop, corner, table, start, first_reference, stop):
    """The event-driven model started from the transistors' state at `start`."""
    time_axis = table["time"]
    state = [float(np.interp(start, time_axis, table[name])) for name in STATE]

    # Take the feedback phase from the first feedback edge, which follows start
    level = corner.vdd / 2
    feedback = _edges(table, "v(xpll.fb)", level, start)
    f_feedback = loop.tuning.frequency(state[2]) / loop.n_div
    fb_phase0 = 1.0 - (feedback[0] - start) * f_feedback
    if not 0 <= fb_phase0 < 1:
        raise spice.SimulationError(f"feedback phase {fb_phase0:.3f} at the model's start is not one cycle")
    before = time.process_time()
    trace = model.simulate(loop, stop - start, state0=state,
                           ref_first_edge=first_reference - start, fb_phase0=fb_phase0)
    cpu = time.process_time() - before
    return trace, cpu


def lock_figures(corner, table, stop):
    """Phase errors of every reference edge, the lock figures of the last 20 before stop, and supply power."""
    level = corner.vdd / 2
    reference = _edges(table, "v(xpll.ref)", level)
    feedback = _edges(table, "v(xpll.fb)", level)
    clock = _edges(table, "v(clk_i)", level)
    lock_phase, ppm, window_start = measure.lock_figures(reference, feedback, clock, stop, F_CLOCK,
                                                         count=TAIL_CYCLES)
    reference, errors = measure.paired_phase_errors(reference[reference <= stop - 0.5 / F_REF], feedback)
    current = -measure.cycle_average(table["time"], table["i(vsup)"], window_start, stop)
    return reference, feedback, errors, lock_phase, ppm, current * corner.vdd


def main(bench):
    corner = spice.Corner()
    folder = corner.folder
    try:
        result = characterise.fit_loop(corner, folder / "model", every_band=False)
        # Start where the deck's own oscillator runs at the target; the first feedback edge moves by
        # about a picosecond with that start, and the step is taken as measured
        tref, f_held, v_held = place_reference(corner, folder / "loop", result.band, result.v_lock)
        tuning, v_start, offset = start_tuning(result.loop.tuning, f_held, v_held, result.loop.f_target)
        loop = with_tuning(result.loop, tuning)
        print(f"oscillator {offset / result.loop.f_target * 1e6:+.1f} ppm from the model bench's curve, "
              f"start at {v_start:.4f} V", flush=True)
        table, ngspice_cpu = transistor_run(corner, folder / "loop", result.band, v_start, tref)
        stop = float(table["time"][-1])
        reference, feedback, errors, lock_phase, ppm, power = lock_figures(corner, table, stop)

        # Compare with the model from the state just before the first feedback edge
        start = feedback[0] - 0.5e-9
        trace, model_cpu = model_run(loop, result.corner, table, start, reference[0], stop)
        model_times = trace.ref_edges + start
        step = errors[0]
        paired = np.isfinite(trace.phase_error)
        agreement = model.model_error_pct(reference, errors, model_times[paired],
                                          trace.phase_error[paired], step)
        overshoot, settle = characterise.step_figures(reference - reference[0], errors, step)
        model_overshoot, model_settle = characterise.step_figures(model_times[paired] - reference[0],
                                                                  trace.phase_error[paired], step)
        if settle > stop - reference[0] - TAIL_CYCLES / F_REF:
            raise measure.MeasurementError(f"the phase error has not settled within 10% of the step "
                                           f"{TAIL_CYCLES} cycles before the run's end")
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1

    spice.emit("initial_offset_ps", step * 1e12)
    spice.emit("overshoot_pct", overshoot)
    spice.emit("settle_ns", settle * 1e9)
    spice.emit("lock_phase_ps", lock_phase * 1e12)
    spice.emit("lock_freq_ppm", abs(ppm))
    spice.emit("power_mw", power * 1e3)
    spice.emit("model_error_pct", agreement)
    spice.emit("model_overshoot_pct", model_overshoot)
    spice.emit("model_settle_ns", model_settle * 1e9)
    spice.emit("start_offset_ppm", offset / result.loop.f_target * 1e6)
    spice.emit("start_vctrl_v", v_start)
    spice.emit("run_ns", stop * 1e9)
    spice.emit("ngspice_cpu_s", ngspice_cpu)
    spice.emit("model_cpu_s", model_cpu)

    # Keep a small summary for the plots
    summary = {
        "corner": corner.name,
        "band": result.band,
        "v_lock": result.v_lock,
        "v_start": v_start,
        "start_offset_hz": offset,
        "transistor": {"times": (reference - reference[0]).tolist(), "errors": errors.tolist()},
        "model": {"times": (model_times[paired] - reference[0]).tolist(),
                  "errors": trace.phase_error[paired].tolist()},
        "vctrl": {"times": (0.5 * (reference[1:] + reference[:-1])).tolist(),
                  "values": [measure.cycle_average(table["time"], table["v(xpll.vctrl)"], start, stop)
                             for start, stop in zip(reference[:-1], reference[1:])]},
        "tuning": {str(band): [tuning.vctrl.tolist(), tuning.freq.tolist()]
                   for band, tuning in result.tunings.items()},
        "window": list(corner.window),
        "cpu_s": {"ngspice": ngspice_cpu, "model": model_cpu},
        "run_s": stop,
    }
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    return 0

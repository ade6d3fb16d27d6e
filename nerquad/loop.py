"""Loop bench: the whole transistor deck against the model."""

import dataclasses
import json
import os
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
FIT_CYCLES = 40
TAIL_SHARE = 0.01
SETTLED_SHARE = 0.02
SETTLE_SHARE = 0.1
# The run stops once the tail fitted with the model's slowest pole and the fit's misfit are under 1% of the
# step and the last 20 cycles lie within 2% of the fitted final value. Checks start 10 cycles before the
# model meets that rule, and the cap lies 25 cycles past the model's settling time.
CHECK_LEAD = 10 / F_REF
CHECK_EVERY = 20e-9
CAP_CYCLES = 25
# Earlier CI runs stopped the loop at 500 ns, so the CPU there sets this run's machine against theirs
SPEED_MARK = 500e-9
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


def held_frequency(table, level, start, vctrl="v(xpll.vctrl)"):
    """Oscillator frequency and mean vctrl from start to the table's end, from clk_i's rising edges (half the oscillator)."""
    edges = _edges(table, "v(clk_i)", level, start)
    if edges.size < 10:
        raise measure.MeasurementError(f"{edges.size} clk_i edges in the pre-run's last "
                                       f"{(table['time'][-1] - start) * 1e9:.0f} ns")
    return 2 * measure.frequency(edges), measure.cycle_average(table["time"], table[vctrl], edges[0], edges[-1])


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


def judge(corner, table, stop, tau):
    """The stopping rule on the run up to stop (see measure.settling), or None while the record cannot give it."""
    level = corner.vdd / 2
    reference = _edges(table, "v(xpll.ref)", level)
    feedback = _edges(table, "v(xpll.fb)", level)
    try:
        times, errors = measure.paired_phase_errors(reference[reference <= stop - 0.5 / F_REF], feedback)
        return measure.settling(times, errors, errors[0], tau, FIT_CYCLES, TAIL_CYCLES, TAIL_SHARE, SETTLED_SHARE)
    except measure.MeasurementError:
        return None


@dataclasses.dataclass
class Plan:
    """What the model expects of the transistor run, started as the run starts.

    Times count from the first reference edge. settle is the model's
    settling time, the later of its last time outside 2% of the step and
    the start of the 20 cycles over which its own record first meets the
    stopping rule, and cap is settle plus CAP_CYCLES.
    """

    tau: float
    final: float
    settle_2pct: float
    stop: float
    settle: float
    cap: float


def plan(loop, v_start):
    """Run the model from the start that the transistor run takes and find where the stopping rule passes."""
    tau = model.slowest_time_constant(loop, v_start)
    final, settle_2pct, times, errors = model.settled_step(loop, v_start, OFFSET, SETTLED_SHARE)
    stop = None
    for count in range(FIT_CYCLES, times.size + 1):
        judged = measure.settling(times[:count], errors[:count], errors[0], tau, FIT_CYCLES, TAIL_CYCLES,
                                  TAIL_SHARE, SETTLED_SHARE)
        if judged.settled:
            stop = float(times[count - 1])
            break
    if stop is None:
        raise model.ModelError("the model's own step response never meets the stopping rule")
    settle = max(settle_2pct, stop - TAIL_CYCLES / F_REF)
    return Plan(tau, final, settle_2pct, stop, settle, settle + CAP_CYCLES / F_REF)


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

    def cpu(self):
        """User and system CPU seconds of the running ngspice."""
        fields = pathlib.Path(f"/proc/{self.process.pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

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


def transistor_run(corner, folder, band, v_lock, tref, cap, tau=None, first_check=None):
    """The run of the whole deck until its phase error has settled or cap is reached.

    Returns the waveforms and ngspice's CPU seconds. ngspice runs in pipe
    mode and pauses at first_check and every CHECK_EVERY after it, where
    the reference and feedback so far are read and judged with tau (see
    judge). Without tau the run goes to cap.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "loop.sp"
    deck.write_text(with_control(_deck(corner, band, v_lock, tref, cap), ".control\n.endc"))
    print(f"ngspice {deck} in pipe mode to {cap * 1e9:.0f} ns at most", flush=True)
    saved = " ".join(SAVED)
    judged_names = " ".join(SAVED[:2])
    output, check = folder / "loop_waves.txt", folder / "loop_check.txt"
    pause = min(cap, first_check) if tau is not None and first_check is not None else cap
    before = spice.child_cpu()
    session = _Session(deck, folder, "loop")
    try:
        marked = SPEED_MARK < pause
        session.send(f"save {saved}", f"stop when time > {SPEED_MARK if marked else pause:.6g}",
                     f"tran {osc.MAX_STEP:.6g} {cap:.6g} 0 {osc.MAX_STEP:.6g}")

        # Read the CPU at the speed mark, then run on to the first check
        if marked:
            session.wait_for()
            mark_cpu = session.cpu()
            print(f"ngspice CPU at {SPEED_MARK * 1e9:.0f} ns: {mark_cpu:.1f} s", flush=True)
            spice.emit("cpu_at_mark_s", mark_cpu)
            session.send("delete all", f"stop when time > {pause:.6g}", "resume")
        while tau is not None:
            check.unlink(missing_ok=True)
            session.send(f"wrdata {check.name} {judged_names}")
            session.wait_for()
            table = spice.read_table(check)
            stop = float(table["time"][-1])
            if stop >= cap * (1 - 1e-6):
                break
            judged = judge(corner, table, stop, tau)
            if judged is not None and judged.settled:
                break
            if judged is not None:
                print(f"not settled at {stop * 1e9:.0f} ns: tail {judged.tail * 1e12:+.2f} ps, misfit "
                      f"{judged.misfit * 1e12:.2f} ps, last {TAIL_CYCLES} cycles within {judged.spread * 1e12:.2f} ps "
                      f"of {judged.final * 1e12:+.2f} ps", flush=True)
            session.send("delete all", f"stop when time > {min(stop + CHECK_EVERY, cap):.6g}", "resume")
        output.unlink(missing_ok=True)
        session.send(f"wrdata {output.name} {saved}")
        session.wait_for()
    finally:
        session.close()
    return spice.read_table(output), spice.child_cpu() - before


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

        # Plan the run on the model, counted from the reference source's first edge
        expected = plan(loop, v_start)
        print(f"model: slowest pole {expected.tau * 1e9:.0f} ns, settled error {expected.final * 1e12:+.2f} ps, "
              f"within 2% from {expected.settle_2pct * 1e9:.0f} ns, rule met at {expected.stop * 1e9:.0f} ns, "
              f"cap {expected.cap * 1e9:.0f} ns", flush=True)
        first_check = tref + max(expected.stop - CHECK_LEAD, FIT_CYCLES / F_REF)
        table, ngspice_cpu = transistor_run(corner, folder / "loop", result.band, v_start, tref,
                                            tref + expected.cap, expected.tau, first_check)
        stop = float(table["time"][-1])
        reference, feedback, errors, lock_phase, ppm, power = lock_figures(corner, table, stop)
        step = errors[0]
        judged = measure.settling(reference, errors, step, expected.tau, FIT_CYCLES, TAIL_CYCLES, TAIL_SHARE,
                                  SETTLED_SHARE)
        print(f"stopped at {stop * 1e9:.0f} ns: final {judged.final * 1e12:+.2f} ps (model {expected.final * 1e12:+.2f}"
              f" ps), tail {judged.tail * 1e12:+.2f} ps, misfit {judged.misfit * 1e12:.2f} ps, last {TAIL_CYCLES} "
              f"cycles within {judged.spread * 1e12:.2f} ps of it", flush=True)
        if not judged.settled:
            raise measure.MeasurementError(f"the phase error has not settled by the cap at {stop * 1e9:.0f} ns")

        # Compare with the model from the state just before the first feedback edge
        start = feedback[0] - 0.5e-9
        trace, model_cpu = model_run(loop, result.corner, table, start, reference[0], stop)
        model_times = trace.ref_edges + start
        paired = np.isfinite(trace.phase_error)
        agreement = model.model_error_pct(reference, errors, model_times[paired],
                                          trace.phase_error[paired], step)
        times = reference - reference[0]
        overshoot = measure.overshoot_past_zero_pct(errors, step)
        settle = measure.settling_time(times, errors, step, band=SETTLE_SHARE, final=judged.final)
        settle_2pct = measure.settling_time(times, errors, step, band=SETTLED_SHARE, final=judged.final)
        model_overshoot = measure.overshoot_past_zero_pct(trace.phase_error[paired], step)
        model_settle = measure.settling_time(model_times[paired] - reference[0], trace.phase_error[paired], step,
                                             band=SETTLE_SHARE, final=expected.final)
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

    # Final value and settling beside the model's
    spice.emit("final_ps", judged.final * 1e12)
    spice.emit("model_final_ps", expected.final * 1e12)
    spice.emit("final_tail_ps", judged.tail * 1e12)
    spice.emit("final_misfit_ps", judged.misfit * 1e12)
    spice.emit("final_spread_ps", judged.spread * 1e12)
    spice.emit("tail_tau_ns", expected.tau * 1e9)
    spice.emit("settle_2pct_ns", settle_2pct * 1e9)
    spice.emit("model_settle_2pct_ns", expected.settle_2pct * 1e9)
    spice.emit("model_stop_ns", expected.stop * 1e9)
    spice.emit("cap_ns", (tref + expected.cap) * 1e9)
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
        "transistor": {"times": times.tolist(), "errors": errors.tolist()},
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
        "stop": {"final": judged.final, "model_final": expected.final, "step": step,
                 "held_from": float(times[-TAIL_CYCLES]), "last": float(times[-1]),
                 "run_end": stop - reference[0], "cap": tref + expected.cap - reference[0],
                 "settle": settle, "settle_2pct": settle_2pct},
    }
    (folder / "loop_summary.json").write_text(json.dumps(summary))
    return 0

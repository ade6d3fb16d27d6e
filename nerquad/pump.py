"""Pump bench: static phase error, detector characteristic, lock window, admittance and spur."""

import pathlib
import re

import numpy as np

from nerquad import measure, model
from nerquad.osc import oscillator_gain
from nerquad.spice import Corner, SimulationError, emit, read_table, render, run

F_REF = 100e6
PERIOD = 1.0 / F_REF
MAX_STEP = 8e-12
FIRST_EDGE = 1.5e-9
CYCLE_START = 1e-9
# With the receiver's and the counter's edges, the charge slope lay within 22% of FILTER_SLOPE times the
# current at the three points of each corner, so a first estimate within 1 ps of its run is good to 0.2 ps.
MATCH_SPAN = 1e-12
SEARCH_RUNS = 4
FILTER_SLOPE = 0.6
CHARGE_TOLERANCE = 0.15e-15
# A one-run estimate is taken to lie within this share of its distance from the run, above the 22% seen
SLOPE_MARGIN = 0.3
# Runs with the receiver and the counter: the earlier edge at the detector comes at EDGE_FIRST, and the
# detector is let go EDGE_RELEASE before it. The counter's first edge after reset comes 3.2 to 3.5 ns after
# its clock starts over the corners, and the clock must not start before CLOCK_EARLIEST.
EDGE_DECK = "pump_edges"
EDGE_LOAD = "benches/pump_cap.sp"
EDGE_FIRST = 4.5e-9
EDGE_RELEASE = 0.504e-9
CLOCK_EARLIEST = 0.45e-9
PLACE_REFERENCE = 3e-9
LATE_START = 5e-9
FLAG_DELAY = 4e-9
SPUR_CYCLES = 6
SPUR_PERIODS = 4
SPUR_SPAN = 1e-9
OSCILLATOR_LOAD = "benches/pump_vco.sp"
DETECTOR_OFFSETS = (-9e-9, -5e-9, -1.5e-9, -0.5e-9, 0.0, 0.5e-9, 1.5e-9, 5e-9, 9e-9)
DETECTOR_LINEAR = 5e-9
WINDOW_CASES = {0.0: (0, 0), 0.5e-9: (0, 0), -0.5e-9: (0, 0), 1.5e-9: (1, 0), -1.5e-9: (0, 1)}
SHORT_PULSE = 4e-9
LOOP_BAND = (0.3e6, 10e6)
NUMBER = r"([-+0-9.eE]+)"
WAVES = "v(ref) v(fb) v(up) v(dn) v(up_late) v(dn_late) v(vpump) v(xload.vctrl) i(vsense)"
POINT_LINE = re.compile(r"^pump_point " + r"\s+".join([NUMBER] * 4) + r"\s*$", re.MULTILINE)
STATE_LINE = re.compile(r"^pump_state (\w+)\s+" + r"\s+".join([NUMBER] * 4) + r"\s*$", re.MULTILINE)
PUMP_STATES = ("idle", "up", "dn")
STATE_CURRENTS = ("output", "source", "sink", "reference")
# The sink is ten units of the reference diode, and the replica sets the source to match it.
PUMP_UNITS = 10
# Over the window at the three corners the held states gave 0.96 to 1.01 Icp into vpump, and each branch
# carried at least 0.078 Icp on dump. A source cut by a wrong state carried none, and its dn state gave
# 0.89 to 0.94 Icp.
STATE_TOLERANCE = 0.05
CONDUCTING_SHARE = 0.02


def cycle_charge(time, current, start, period=PERIOD):
    """Charge that a current carries over one period from start, by the trapezoid rule."""
    return measure.cycle_average(time, current, start, start + period) * period


def secant_zero(offsets, charges):
    """Offset at which the line through two (offset, charge) points crosses zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != (2,) or charges.shape != (2,):
        raise measure.MeasurementError("the zero needs exactly two runs")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise measure.MeasurementError("the runs hold values that are not finite")
    if offsets[1] == offsets[0] or charges[1] == charges[0]:
        if charges[0] == 0:
            return float(offsets[0])
        raise measure.MeasurementError("the two runs do not set a slope")
    slope = (charges[1] - charges[0]) / (offsets[1] - offsets[0])
    if slope <= 0:
        raise measure.MeasurementError("the charge does not rise with the offset")
    return float(offsets[1] - charges[1] / slope)


def zero_offset(charge, up_current, dn_current):
    """Offset at which the net charge a cycle would be zero, from the charge at zero offset.

    The feedback lags the reference by the offset. A later feedback edge
    lengthens up, which adds up_current for each second of offset, and an
    earlier one lengthens dn, which takes away dn_current, so the slope
    depends on the side on which the zero lies.
    """
    values = np.array([charge, up_current, dn_current], dtype=float)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError("the charge and currents must be finite")
    if up_current <= 0 or dn_current <= 0:
        raise measure.MeasurementError("up and dn currents must be positive magnitudes")
    return -charge / (up_current if charge < 0 else dn_current)


def overlap_time(time, first, second, level, start=0.0):
    """Mean length of the pulses during which both waveforms lie above level, from start on."""
    both = np.minimum(np.asarray(first, dtype=float), np.asarray(second, dtype=float))
    rises = measure.edge_times(time, both, level, "rise", start)
    falls = measure.edge_times(time, both, level, "fall", start)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise measure.MeasurementError("the waveforms are never high together")
    return float(np.mean(widths))


def flags_after(time, flag, edges, delay, level):
    """Logic value (0 or 1) of a flag a fixed delay after each edge."""
    times = np.asarray(edges, dtype=float) + delay
    if times.size == 0 or times[-1] > time[-1]:
        raise measure.MeasurementError("a flag sample lies outside the waveform")
    return (np.interp(times, time, flag) > level).astype(int)


def ripple_tone(time, value, freq, periods, span=0.0):
    """Amplitude of the tone at freq over the last whole periods, with the drift taken out first.

    The mean of each period, interpolated linearly between the period centres
    and extrapolated beyond them, is subtracted before the tone is measured,
    so that a filter still settling does not read as ripple. With span > 0, the waveform is first averaged
    over a sliding span, which keeps ripple far above freq out of the result.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / freq
    points = 256
    step = period / points
    stop = time[-1]
    start = stop - periods * period
    width = int(round(span / step))
    if periods < 2 or start - width * step < time[0]:
        raise measure.MeasurementError(f"the waveform is shorter than {periods} periods and the span")
    grid = start + step * np.arange(-width, periods * points)
    sampled = np.interp(grid, time, value)
    if width:
        total = np.concatenate([[0.0], np.cumsum(sampled)])
        sampled = (total[width + 1:] - total[1:-width]) / width
        grid = grid[width:]
    means = sampled.reshape(periods, points).mean(axis=1)
    centres = start + period * (np.arange(periods) + 0.5)
    # Linear between the centres, and carried on along the nearest pair of
    # centres beyond them, since holding the end means would read a ramp as ripple
    drift = np.interp(grid, centres, means)
    before, after = grid < centres[0], grid > centres[-1]
    drift[before] = means[0] + (grid[before] - centres[0]) * (means[1] - means[0]) / period
    drift[after] = means[-1] + (grid[after] - centres[-1]) * (means[-1] - means[-2]) / period
    return measure.tone_amplitude(grid, sampled - drift, freq, periods)


def peak_admittance(freq, admittance, band=LOOP_BAND):
    """Largest magnitude of an admittance between the edges of a band."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if freq.shape != admittance.shape or freq.size < 2:
        raise measure.MeasurementError("frequencies and admittances must be equal arrays")
    inside = (freq >= band[0]) & (freq <= band[1])
    if freq[0] > band[0] or freq[-1] < band[1] or not np.any(inside):
        raise measure.MeasurementError("the sweep does not cover the band")
    return float(np.max(np.abs(admittance[inside])))


class Testbench:
    """Detector and pump with bench edges and one output load, at one corner."""

    def __init__(self, corner, load, band=0, folder=None):
        self.corner = corner
        self.load = load
        self.bits = {f"band{index}": (band >> index) & 1 for index in range(3)}
        self.folder = pathlib.Path(folder) if folder is not None else corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)

    def transient(self, name, offset, vstart, stop_time):
        """One run from a cleared detector, with the earlier of the first edges at FIRST_EDGE."""
        params = {"offset": offset, "first": FIRST_EDGE, "vstart": vstart, "stop_time": stop_time,
                  "max_step": MAX_STEP, **self.bits}
        output = self.folder / "pump_wave.txt"
        if output.exists():
            output.unlink()
        run(render("pump", self.corner, params, includes=(self.load,)), name, self.folder)
        return self._edges(read_table(output), name)

    def _edges(self, table, name):
        level = 0.5 * self.corner.vdd
        table["ref_edges"] = measure.edge_times(table["time"], table["v(ref)"], level)
        table["fb_edges"] = measure.edge_times(table["time"], table["v(fb)"], level)
        if table["ref_edges"].size < 1 or table["fb_edges"].size < 1:
            raise SimulationError(f"{name}: a clock has no edge")
        return table

    def window_flags(self, table):
        """up_late and dn_late read FLAG_DELAY after the last reference edge that allows it."""
        edges = table["ref_edges"]
        edges = edges[edges + FLAG_DELAY <= table["time"][-1]][-1:]
        level = 0.5 * self.corner.vdd
        return (int(flags_after(table["time"], table["v(up_late)"], edges, FLAG_DELAY, level)[0]),
                int(flags_after(table["time"], table["v(dn_late)"], edges, FLAG_DELAY, level)[0]))


def with_control(text, control):
    """Deck text with its one control section replaced by control."""
    text, count = re.subn(r"^\.control$.*?^\.endc$", lambda _: control, text, flags=re.S | re.M)
    if count != 1:
        raise SimulationError(f"the deck holds {count} control sections, one expected")
    return text


def pump_currents(corner, points=None):
    """Control points, and the up (source) and dn (sink) current magnitudes at each.

    The pump is held in each state with its output on a source and its trim
    held where the servo leaves it in idle.
    """
    points = list(control_points(corner).values()) if points is None else list(points)
    step = points[1] - points[0] if len(points) > 1 else 0.0
    if len(points) < 2 or not np.allclose(np.diff(points), step) or step <= 0:
        raise SimulationError("the current points must rise in equal steps")
    log = run(render("pump_dc", corner, {"first": points[0], "step": step, "count": len(points)}),
              "pump_dc", corner.folder)
    table = read_points(log, points)
    return table[:, 0], table[:, 1], table[:, 2]


def read_points(log, points):
    """Rows of point, up current, dn current and trim from the pump_point lines of a pump_dc log."""
    rows = []
    for match in POINT_LINE.finditer(log):
        try:
            rows.append([float(field) for field in match.groups()])
        except ValueError:
            raise measure.MeasurementError(f"garbled line: {match.group(0)!r}") from None
    if len(rows) != len(points):
        raise measure.MeasurementError(f"pump_dc printed {len(rows)} of {len(points)} points")
    table = np.array(rows)
    if not np.allclose(table[:, 0], points, atol=1e-6) or not np.all(np.isfinite(table)):
        raise measure.MeasurementError("the printed points are not the ones asked for")
    return table


def control_points(corner):
    return {"lo": 0.5, "mid": 0.5 * corner.vdd, "hi": corner.vdd - 0.5}


def edge_latencies(table, refstart, clockstart, level, first=EDGE_FIRST, earliest=CLOCK_EARLIEST):
    """Delays from the reference source's first rise to the detector's ref input, and from the clock's first
    rise to the counter's first feedback edge at the detector, from a placement run.

    The counter's delay must leave room for the clock to start at earliest and still bring the feedback
    edge to first.
    """
    reference = measure.edge_times(table["time"], table["v(ref)"], level, "rise", refstart)
    feedback = measure.edge_times(table["time"], table["v(fb)"], level, "rise", clockstart)
    if reference.size == 0 or feedback.size == 0:
        raise measure.MeasurementError("the placement run holds no reference or no feedback edge")
    delays = float(reference[0] - refstart), float(feedback[0] - clockstart)
    if delays[0] > 2e-9 or delays[1] > first - earliest:
        raise measure.MeasurementError(f"source delays of {delays[0] * 1e9:.3f} and {delays[1] * 1e9:.3f} ns "
                                       "leave no room to place the edges")
    return delays


def source_starts(offset, latencies, first=EDGE_FIRST, earliest=CLOCK_EARLIEST):
    """Reference and clock source starts that put the earlier edge at the detector at first, with the
    feedback offset after the reference."""
    reference_delay, feedback_delay = latencies
    reference = first + max(-offset, 0.0)
    refstart, clockstart = reference - reference_delay, reference + offset - feedback_delay
    if clockstart < earliest or refstart < PERIOD / 4:
        raise SimulationError(f"an offset of {offset * 1e12:+.2f} ps needs the clock to start at "
                              f"{clockstart * 1e9:.3f} ns and the reference at {refstart * 1e9:.3f} ns")
    return refstart, clockstart


def pin_offset(table, level, first=EDGE_FIRST, slack=20e-12):
    """Feedback edge less reference edge at the detector, for the first of each from just before first.

    The earlier of the two must come within slack of first, where the run's detector was let go for it.
    """
    edges = [measure.edge_times(table["time"], table[name], level, "rise", first - slack)
             for name in ("v(ref)", "v(fb)")]
    if edges[0].size == 0 or edges[1].size == 0:
        raise measure.MeasurementError("a clock has no edge at the detector after its release")
    reference, feedback = float(edges[0][0]), float(edges[1][0])
    if abs(min(reference, feedback) - first) > slack:
        raise measure.MeasurementError(f"the earlier edge comes at {min(reference, feedback) * 1e9:.4f} ns, "
                                       f"not at {first * 1e9:.4f} ns")
    return feedback - reference


def edge_control(name, runs, level, latencies=None, first=EDGE_FIRST):
    """Control section that runs each (vstart, offset) in turn and writes {name}{index}.txt for each.

    The sources start where source_starts puts them for the source delays.
    Without latencies, a placement run with the detector held clear comes
    first, writes {name}_place.txt, and the script measures the delays
    from it.
    """
    if not runs:
        raise SimulationError("a batch needs at least one run")
    stop = first - (FIRST_EDGE - CYCLE_START) + PERIOD + 0.1e-9
    lines = [".control", f"save time {WAVES}"]
    if latencies is None:
        lines += [f"alter vrefstart dc = {PLACE_REFERENCE:.12g}", f"alter vclockstart dc = {CLOCK_EARLIEST:.12g}",
                  f"tran {MAX_STEP:.12g} {first:.12g} 0 {MAX_STEP:.12g}",
                  f"wrdata {name}_place.txt v(ref) v(fb)",
                  f"meas tran placeref when v(ref)={level:.12g} rise=1 td={PLACE_REFERENCE:.12g}",
                  f"meas tran placefb when v(fb)={level:.12g} rise=1 td={CLOCK_EARLIEST:.12g}",
                  f"let delay = placeref - {PLACE_REFERENCE:.12g}", "set referencedelay = \"$&delay\"",
                  f"let delay = placefb - {CLOCK_EARLIEST:.12g}", "set feedbackdelay = \"$&delay\""]
    else:
        lines += [f"set referencedelay = {latencies[0]:.12g}", f"set feedbackdelay = {latencies[1]:.12g}"]
    # Keep the delays in variables, since each tran makes a new current plot that holds no earlier vector
    for index, (vstart, offset) in enumerate(runs):
        reference = first + max(-offset, 0.0)
        lines += [f"alter v.xload.vc1 dc = {vstart:.12g}",
                  f"let start = {reference:.12g} - $referencedelay", "set start = \"$&start\"",
                  "alter vrefstart dc = $start",
                  f"let start = {reference + offset:.12g} - $feedbackdelay", "set start = \"$&start\"",
                  "alter vclockstart dc = $start",
                  f"tran {MAX_STEP:.12g} {stop:.12g} 0 {MAX_STEP:.12g}",
                  f"wrdata {name}{index}.txt {WAVES}"]
    return "\n".join(lines + [".endc"])


class EdgeTestbench:
    """Detector and pump driven by the reference receiver and the feedback counter, filter on the output."""

    def __init__(self, corner, folder=None):
        self.corner = corner
        self.folder = pathlib.Path(folder) if folder is not None else corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        self.level = 0.5 * corner.vdd
        self.latencies = None

    def batch(self, name, runs):
        """Tables of several (vstart, offset) runs in one ngspice call, each with its offset at the detector.

        The first batch places the edges, and later ones reuse its source delays.
        """
        stop = EDGE_FIRST - (FIRST_EDGE - CYCLE_START) + PERIOD + 0.1e-9
        params = {"first": EDGE_FIRST, "release": EDGE_RELEASE, "vstart": runs[0][0] if runs else 0.0,
                  "stop_time": stop, "max_step": MAX_STEP}
        text = with_control(render(EDGE_DECK, self.corner, params, includes=(EDGE_LOAD,)),
                            edge_control(name, runs, self.level, self.latencies))
        outputs = [self.folder / f"{name}{index}.txt" for index in range(len(runs))]
        placement = self.folder / f"{name}_place.txt"
        for output in outputs + [placement]:
            if output.exists():
                output.unlink()
        run(text, name, self.folder)

        # Check the script's placement against the run, and that every clock could start where it was put
        if self.latencies is None:
            self.latencies = edge_latencies(read_table(placement), PLACE_REFERENCE, CLOCK_EARLIEST, self.level)
            print(f"edges: the receiver delays the reference {self.latencies[0] * 1e9:.4f} ns and the counter "
                  f"puts out its first edge {self.latencies[1] * 1e9:.4f} ns after its clock", flush=True)
        for _, offset in runs:
            source_starts(offset, self.latencies)
        tables = []
        for index, output in enumerate(outputs):
            table = read_table(output)
            table["offset"] = pin_offset(table, self.level)
            tables.append(table)
        return tables


def next_runs(runs_of, slopes, span, last=False):
    """Errors that the runs so far settle, and the offset of the next run for every other point.

    runs_of holds each point's (offset, charge) runs in order and slopes
    its (up, dn) charge per second of offset. One run settles a point
    whose charge is below CHARGE_TOLERANCE or whose zero the slopes put
    within span of the run's offset; later runs take the zero of the line
    through the last two, and settle once the last charge is below
    CHARGE_TOLERANCE. With last, every point settles. Returns
    ({label: error}, {label: offset}).
    """
    settled, following = {}, {}
    for label, done in runs_of.items():
        if not done:
            raise measure.MeasurementError(f"the {label} point has no run")
        offsets, charges = zip(*done)
        if len(charges) == 1:
            estimate = offsets[0] + zero_offset(charges[0], *slopes[label])
            close = abs(charges[0]) < CHARGE_TOLERANCE or abs(estimate - offsets[0]) <= span
        else:
            estimate = secant_zero(offsets[-2:], charges[-2:])
            close = abs(charges[-1]) < CHARGE_TOLERANCE
        if close or last:
            settled[label] = estimate
        else:
            following[label] = estimate
    return settled, following


def beyond_worst(settled, following, runs_of, margin=SLOPE_MARGIN):
    """The points of following that cannot be the worst, each with its one-run estimate.

    A point with one run lies within margin of its distance from that run
    of the estimate. It cannot be the worst once the largest magnitude
    that it could have stays below the smallest that another point has.
    """
    bounds = {label: (abs(error), abs(error)) for label, error in settled.items()}
    for label, estimate in following.items():
        if len(runs_of[label]) != 1:
            raise measure.MeasurementError(f"the {label} point is past its first run")
        spread = margin * abs(estimate - runs_of[label][0][0])
        bounds[label] = (max(abs(estimate) - spread, 0.0), abs(estimate) + spread)
    clear = {}
    for label, estimate in following.items():
        others = [low for other, (low, _) in bounds.items() if other != label]
        if others and bounds[label][1] < max(others):
            clear[label] = estimate
    return clear


def edge_errors(corner, currents, span, runs, worst_only=False):
    """Static phase error at each control point with the receiver's and the counter's edges at the detector.

    Each run starts from a cleared detector with C1 preset to its point,
    and takes the charge of the first cycle from the pump's own output
    current and the offset at the detector's inputs. The first batch runs
    every point at zero offset. With the filter on the output, vpump moves
    during the pulses, and the charge follows the offset at only 0.47 to
    0.70 times the up or dn current, and not quite on a line. The next run
    of a point therefore goes where FILTER_SLOPE times the measured
    currents put its zero, and further runs step along the line through
    the last two, until the charge is below CHARGE_TOLERANCE or runs have
    been made. A first estimate within span of its run's offset is kept
    without a second run. Without worst_only, all the points' runs of one
    round share one ngspice call. With worst_only, which asks for the
    worst alone, the point whose first estimate lies farthest from zero
    runs next, and every point that the runs so far show cannot be the
    worst keeps its one-run estimate.
    """
    vpump, up, dn = currents
    points = control_points(corner)
    slopes = {label: (FILTER_SLOPE * np.interp(point, vpump, up), FILTER_SLOPE * np.interp(point, vpump, dn))
              for label, point in points.items()}
    bench = EdgeTestbench(corner)
    start = EDGE_FIRST - (FIRST_EDGE - CYCLE_START)
    runs_of = {label: [] for label in points}
    batches = []

    # Run the given points, one ngspice call for the batch
    def run_points(wanted):
        tables = bench.batch(f"edges{len(batches)}", [(points[label], offset) for label, offset in wanted.items()])
        batches.append(list(wanted))
        for label, table in zip(wanted, tables):
            runs_of[label].append((table["offset"], cycle_charge(table["time"], table["i(vsense)"], start)))
            print(f"{label} point, {points[label]:.3f} V: offset {runs_of[label][-1][0] * 1e12:+.2f} ps leaves "
                  f"{runs_of[label][-1][1] * 1e15:+.3f} fC", flush=True)

    # Settle each point or place its next run
    def settle(labels):
        return next_runs({label: runs_of[label] for label in labels}, slopes, span,
                         all(len(runs_of[label]) >= runs for label in labels))

    errors, wanted = {}, {label: 0.0 for label in points}
    if not worst_only:
        while wanted:
            run_points(wanted)
            settled, wanted = settle(wanted)
            errors.update(settled)
    else:
        run_points(wanted)
        errors, wanted = settle(wanted)
        while wanted:
            for label, estimate in beyond_worst(errors, wanted, runs_of).items():
                print(f"{label} point: one run puts it at {estimate * 1e12:+.2f} ps, clear of the worst", flush=True)
                errors[label] = wanted.pop(label)
            if not wanted:
                break
            label = max(wanted, key=lambda name: abs(wanted[name]))
            following = {label: wanted.pop(label)}
            while following:
                run_points(following)
                settled, following = settle(following)
                errors.update(settled)

    errors = {label: errors[label] for label in points}
    for label, error in errors.items():
        print(f"{label} point: static phase error {error * 1e12:+.2f} ps", flush=True)
    return errors


def detector_characteristic(corner, folder=None, vhold=None):
    """Offsets in s and the pump's average output current in A at each, with vpump held."""
    offsets, currents, _ = detector_runs(corner, folder, vhold)
    return offsets, currents


def detector_runs(corner, folder=None, vhold=None):
    """Offsets, average output currents and the run at each offset, with vpump held at vhold.

    A positive offset means that the feedback lags the reference. Offsets
    up to SHORT_PULSE take the first cycle after the detector is cleared.
    Longer ones run a second cycle and average one period from LATE_START
    after the first edge, where the run has become periodic. A clock edge
    that falls in the reset after the previous pulse is lost, so near ±9 ns
    the average shows where the detector's range ends.
    """
    vhold = 0.5 * corner.vdd if vhold is None else vhold
    bench = Testbench(corner, "benches/pump_hold.sp", folder=folder)
    currents, runs = [], {}
    for offset in DETECTOR_OFFSETS:
        start = CYCLE_START if abs(offset) <= SHORT_PULSE else FIRST_EDGE + LATE_START
        table = bench.transient(f"pump_detector_{offset * 1e9:+.1f}ns", offset, vhold, start + PERIOD + 0.5e-9)
        currents.append(measure.cycle_average(table["time"], table["i(vsense)"], start, start + PERIOD))
        runs[offset] = table
        print(f"detector: offset {offset * 1e9:+.1f} ns gives {currents[-1] * 1e6:+.2f} uA", flush=True)
    return np.array(DETECTOR_OFFSETS), np.array(currents), runs


def model_detector_gap(vpump, up, dn, vhold, offsets, average, both_on):
    """Gap between the loop model's type-4 detector and the measured mean currents, in % of Icp at vhold.

    up and dn are the measured magnitudes at the control points; the model
    takes dn as the current out of vpump.
    """
    pump = model.Pump(vpump, up, -np.asarray(dn, dtype=float))
    ideal = model.detector_current(pump, vhold, offsets, F_REF, both_on)
    return 100 * np.abs(ideal - np.asarray(average)) / abs(pump.icp(vhold))


def read_states(log):
    """Currents of each pump state from the pump_state lines of a pump_ac log.

    Each state maps to its current into vpump (output), the source's and
    the sink's currents, and the reference current at the pump's icp pin.
    """
    states = {}
    for match in STATE_LINE.finditer(log):
        name = match.group(1)
        try:
            values = [float(field) for field in match.groups()[1:]]
        except ValueError:
            raise measure.MeasurementError(f"garbled line: {match.group(0)!r}") from None
        if name not in PUMP_STATES or name in states or not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"unexpected line: {match.group(0)!r}")
        states[name] = dict(zip(STATE_CURRENTS, values))
    missing = [name for name in PUMP_STATES if name not in states]
    if missing:
        raise measure.MeasurementError("pump_ac printed no operating point for " + ", ".join(missing))
    return states


def check_states(states, units=PUMP_UNITS, tolerance=STATE_TOLERANCE, share=CONDUCTING_SHARE):
    """Icp of the up state, after checking that every state gives its share of Icp.

    Icp is units times each state's own reference current. vpump must take
    +Icp with up on, -Icp with dn on and nothing idle, within tolerance of
    Icp, and the source and the sink must each carry at least share of Icp,
    to vpump or to dump, in every state.
    """
    signs = {"idle": 0.0, "up": 1.0, "dn": -1.0}
    faults = []
    for name, sign in signs.items():
        currents = states[name]
        icp = units * currents["reference"]
        if not icp > 0:
            faults.append(f"{name} has a reference current of {currents['reference'] * 1e6:.2f} uA")
            continue
        if abs(currents["output"] / icp - sign) > tolerance:
            faults.append(f"{name} gives {currents['output'] * 1e6:+.1f} uA against {sign * icp * 1e6:+.1f} uA")
        for branch in ("source", "sink"):
            if not currents[branch] >= share * icp:
                faults.append(f"{name} {branch} carries {currents[branch] * 1e6:.2f} uA")
    if faults:
        raise measure.MeasurementError("the pump is not in its states: " + "; ".join(faults))
    return units * states["up"]["reference"]


def output_admittance(corner, folder=None, vpump=None):
    """Frequencies, and the pump's output admittance with up on, with dn on and idle, at vpump.

    The run fails unless each state's operating point gives its share of
    Icp (check_states).
    """
    folder = pathlib.Path(folder) if folder is not None else corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    vpump = 0.5 * corner.vdd if vpump is None else vpump
    for branch in PUMP_STATES:
        path = folder / f"pump_ac_{branch}.txt"
        if path.exists():
            path.unlink()
    log = run(render("pump_ac", corner, {"vhold": vpump}), "pump_ac", folder)

    # Check each state's currents
    states = read_states(log)
    icp = check_states(states)
    print(f"pump states at {vpump:.3f} V: " + ", ".join(f"{name} {states[name]['output'] * 1e6:+.1f} uA"
                                                        for name in PUMP_STATES)
          + f" into vpump against Icp {icp * 1e6:.1f} uA", flush=True)

    # Read the sweeps
    tables = {branch: read_table(folder / f"pump_ac_{branch}.txt") for branch in PUMP_STATES}
    freq = tables["up"]["frequency"]
    if not all(np.array_equal(freq, table["frequency"]) for table in tables.values()):
        raise SimulationError("the up, dn and idle sweeps have different frequencies")
    admittance = {branch: table["yr"] + 1j * table["yi"] for branch, table in tables.items()}
    return freq, admittance["up"], admittance["dn"], admittance["idle"]


def oscillator_run(corner, band, offset, vstart, stop_time, folder=None):
    """One run from a cleared detector into the filter and the oscillator, whose divider takes the bias's outputs.

    The deck's copies of the divider's and buffers' inputs are left out, as
    the divider and buffers load those outputs themselves.
    """
    folder = pathlib.Path(folder) if folder is not None else corner.folder
    folder.mkdir(parents=True, exist_ok=True)
    params = {"offset": offset, "first": FIRST_EDGE, "vstart": vstart, "stop_time": stop_time,
              "max_step": MAX_STEP, "copies": 0, **{f"band{index}": (band >> index) & 1 for index in range(3)}}
    output = folder / "pump_wave.txt"
    if output.exists():
        output.unlink()
    run(render("pump", corner, params, includes=(OSCILLATOR_LOAD,)), "pump_spur", folder)
    return read_table(output)


def main(bench_name):
    corner = Corner()
    print(f"{bench_name} bench at {corner.name}, vdd {corner.vdd} V", flush=True)

    # Static phase error over the window
    currents = pump_currents(corner)
    if bench_name == "match":
        errors = edge_errors(corner, currents, MATCH_SPAN, 2, worst_only=True)
        emit("static_phase_error_ps", abs(measure.worst(errors.values())) * 1e12)
        return 0

    # Pump currents at the control points
    vpump, up, dn = currents
    points = control_points(corner)
    up_at = {label: float(np.interp(point, vpump, up)) for label, point in points.items()}
    dn_at = {label: float(np.interp(point, vpump, dn)) for label, point in points.items()}
    if min(up_at.values()) <= 0 or min(dn_at.values()) <= 0:
        raise SimulationError("the pump does not source on up and sink on dn")
    mismatch = [100 * (up_at[label] - dn_at[label]) / (0.5 * (up_at[label] + dn_at[label])) for label in points]
    print("pump currents, up / dn: " + ", ".join(f"{label} {up_at[label] * 1e6:.1f} / {dn_at[label] * 1e6:.1f} uA"
                                                 for label in points), flush=True)
    errors = edge_errors(corner, currents, 0.0, SEARCH_RUNS)

    # Output admittance in the loop band
    freq, admittance_up, admittance_dn, _ = output_admittance(corner, vpump=points["mid"])
    peak_up = peak_admittance(freq, admittance_up)
    peak_dn = peak_admittance(freq, admittance_dn)
    print(f"admittance: largest |Y| from 0.3 to 10 MHz is {peak_up * 1e6:.1f} uS with up on, "
          f"{peak_dn * 1e6:.1f} uS with dn on", flush=True)

    # Detector characteristic, lock window and both-on time
    offsets, average, runs = detector_runs(corner, vhold=points["mid"])
    gain = (np.interp(0.5e-9, offsets, average) - np.interp(-0.5e-9, offsets, average)) / 1e-9
    faults = 0
    for offset, expected in WINDOW_CASES.items():
        flags = Testbench(corner, "benches/pump_hold.sp").window_flags(runs[offset])
        wrong = flags != expected
        faults += int(wrong)
        print(f"window: offset {offset * 1e9:+.1f} ns gives up_late {flags[0]}, dn_late {flags[1]}"
              + (" (wrong)" if wrong else ""), flush=True)
    middle = runs[0.0]
    both_on = overlap_time(middle["time"], middle["v(up)"], middle["v(dn)"], 0.5 * corner.vdd,
                           CYCLE_START)

    # Check the loop model's detector against the characteristic
    detector_gap = model_detector_gap(vpump, up, dn, points["mid"], offsets, average, both_on)

    # Oscillator gain and band at this corner
    band, _, kvco = oscillator_gain(corner, corner.folder / "osc")

    # Reference spur at the static offset, middle of the window, with the oscillator running on vctrl
    table = oscillator_run(corner, band, errors["mid"], points["mid"], (SPUR_CYCLES + 0.5) * PERIOD)
    ripple = ripple_tone(table["time"], table["v(xload.vctrl)"], F_REF, SPUR_PERIODS, SPUR_SPAN)
    spur = measure.spur_dbc(ripple, kvco, F_REF)
    print(f"spur: {ripple * 1e6:.1f} uV at {F_REF / 1e6:.0f} MHz on vctrl", flush=True)

    emit("static_phase_error_ps", abs(measure.worst(errors.values())) * 1e12)
    for label, error in errors.items():
        emit(f"static_phase_error_{label}_ps", error * 1e12)
    emit("spur_dbc", spur)
    emit("kvco_mhz_per_v", abs(kvco) / 1e6)
    emit("window_faults", faults)
    emit("up_ua", up_at["mid"] * 1e6)
    emit("dn_ua", dn_at["mid"] * 1e6)
    emit("mismatch_pct", measure.worst(mismatch))
    emit("both_on_ns", both_on * 1e9)
    emit("admittance_up_us", peak_up * 1e6)
    emit("admittance_dn_us", peak_dn * 1e6)
    emit("detector_gain_ua_per_ns", gain * 1e-3)
    emit("detector_gap_pct", float(np.max(detector_gap)))
    emit("detector_gap_5ns_pct", float(np.max(detector_gap[np.abs(offsets) <= DETECTOR_LINEAR])))
    for offset, current in zip(offsets, average):
        if abs(offset) in (5e-9, 9e-9):
            side = "plus" if offset > 0 else "minus"
            emit(f"detector_{side}{abs(offset) * 1e9:.0f}ns_ua", current * 1e6)
    return 0

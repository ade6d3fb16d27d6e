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
MATCH_FIRST = 0.704e-9
# Release 62 steps short of 1 ns, so that the edges meet the step grid as 1 ns after release does.
# Half a step more moved the static phase error by up to 0.4 ps.
MATCH_RELEASE = 0.504e-9
# The filter's charge slope came within 11% of FILTER_SLOPE times the current over five samples at ss_hot,
# so a first estimate within 2 ps of zero offset is good to about 0.2 ps.
MATCH_SPAN = 2e-12
SEARCH_RUNS = 4
FILTER_LOAD = "benches/pump_cap.sp"
FILTER_SLOPE = 0.6
CHARGE_TOLERANCE = 0.15e-15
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

    def batch(self, name, runs, stop_time, first=FIRST_EDGE, release=1e-9):
        """Several runs in one ngspice call, each (vstart, offset) from its own operating point.

        The detector is cleared until release before the earlier first edge,
        which comes at first. The load must be pump_cap.sp, whose C1 source
        the runs move. Returns the tables in order.
        """
        if self.load != FILTER_LOAD:
            raise SimulationError("a batch moves C1's source, so it needs the filter load")
        params = {"offset": runs[0][1], "first": first, "release": release, "vstart": runs[0][0],
                  "stop_time": stop_time, "max_step": MAX_STEP, **self.bits}
        text = with_control(render("pump", self.corner, params, includes=(self.load,)),
                            batch_control(name, runs, stop_time, first))
        outputs = [self.folder / f"{name}{index}.txt" for index in range(len(runs))]
        for output in outputs:
            if output.exists():
                output.unlink()
        run(text, name, self.folder)
        return [self._edges(read_table(output), f"{name} run {index}") for index, output in enumerate(outputs)]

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


def batch_control(name, runs, stop_time, first):
    """Control section that runs each (vstart, offset) in turn and writes {name}{index}.txt for each.

    The earlier of the two first edges comes at first, and the feedback
    follows the reference by offset.
    """
    if not runs:
        raise SimulationError("a batch needs at least one run")
    lines = [".control", f"save time {WAVES}"]
    for index, (vstart, offset) in enumerate(runs):
        reference = first + max(-offset, 0.0)
        lines += [f"alter v.xload.vc1 dc = {vstart:.12g}", f"alter vrefstart dc = {reference:.12g}",
                  f"alter vfbstart dc = {reference + offset:.12g}",
                  f"tran {MAX_STEP:.12g} {stop_time:.12g} 0 {MAX_STEP:.12g}",
                  f"wrdata {name}{index}.txt {WAVES}"]
    return "\n".join(lines + [".endc"])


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


def static_errors(corner, currents, load=FILTER_LOAD, runs=SEARCH_RUNS):
    """Static phase error and the last run at each control point.

    Each run starts from a cleared detector with the output load preset to
    its point, and takes the charge of the first cycle from the pump's own
    output current. The first run sits at zero offset. With the filter on
    the output, vpump moves during the pulses, and the charge follows the
    offset at only 0.55 to 0.65 times the up or dn current (pump bench
    searches at the three corners), and not quite on a line. The second run
    therefore goes where FILTER_SLOPE times the measured currents put the
    zero, and further runs step along the line through the last two until
    the charge is below CHARGE_TOLERANCE. Near the zero the pulses leave
    the filter as they found it, so the first cycle there stands for the
    locked one.
    """
    vpump, up, dn = currents
    slope = FILTER_SLOPE if load == FILTER_LOAD else 1.0
    bench = Testbench(corner, load)
    errors, last = {}, {}
    for label, point in control_points(corner).items():
        up_at, dn_at = slope * np.interp(point, vpump, up), slope * np.interp(point, vpump, dn)
        offsets, charges = [0.0], []
        for attempt in range(runs):
            table = bench.transient(f"pump_{label}_{attempt}", offsets[-1], point, CYCLE_START + PERIOD + 0.1e-9)
            charges.append(cycle_charge(table["time"], table["i(vsense)"], CYCLE_START))
            print(f"{label} point, {point:.3f} V: offset {offsets[-1] * 1e12:+.2f} ps leaves "
                  f"{charges[-1] * 1e15:+.3f} fC", flush=True)
            if abs(charges[-1]) < CHARGE_TOLERANCE or attempt == runs - 1:
                break
            if attempt == 0:
                offsets.append(zero_offset(charges[0], up_at, dn_at))
            else:
                offsets.append(secant_zero(offsets[-2:], charges[-2:]))
        if len(charges) == 1:
            errors[label] = zero_offset(charges[0], up_at, dn_at)
        else:
            errors[label] = secant_zero(offsets[-2:], charges[-2:])
        last[label] = table
        print(f"{label} point: static phase error {errors[label] * 1e12:+.2f} ps", flush=True)
    return errors, last


def next_offsets(charges, slopes, span=MATCH_SPAN):
    """Errors that one run settles, and the offsets of the second runs that the rest need.

    charges holds each point's charge at zero offset, slopes its (up, dn)
    charge per second of offset. A zero that the slopes put within span of
    zero offset is taken at once. Returns ({label: error}, {label: offset}).
    """
    settled, second = {}, {}
    for label, charge in charges.items():
        estimate = zero_offset(charge, *slopes[label])
        if abs(estimate) <= span:
            settled[label] = estimate
        else:
            second[label] = estimate
    return settled, second


def match_errors(corner, currents):
    """Static phase error at each control point, from the runs of static_errors but fewer of them.

    The first runs of the three points share one ngspice call and the
    second runs another, so the deck is read twice and not six times. A
    point whose first run puts its zero within MATCH_SPAN of zero offset
    keeps that estimate, and only the others take a second run.
    """
    vpump, up, dn = currents
    bench = Testbench(corner, FILTER_LOAD)
    points = control_points(corner)
    slopes = {label: (FILTER_SLOPE * np.interp(point, vpump, up), FILTER_SLOPE * np.interp(point, vpump, dn))
              for label, point in points.items()}
    start = MATCH_FIRST - (FIRST_EDGE - CYCLE_START)
    stop = start + PERIOD + 0.1e-9
    timing = {"first": MATCH_FIRST, "release": MATCH_RELEASE}

    # Take every point at zero offset
    tables = bench.batch("match_first", [(point, 0.0) for point in points.values()], stop, **timing)
    charges = {label: cycle_charge(table["time"], table["i(vsense)"], start)
               for label, table in zip(points, tables)}
    for label, charge in charges.items():
        print(f"{label} point, {points[label]:.3f} V: offset +0.00 ps leaves {charge * 1e15:+.3f} fC", flush=True)
    errors, second = next_offsets(charges, slopes)

    # Run again near each zero that one run leaves open
    if second:
        tables = bench.batch("match_second", [(points[label], offset) for label, offset in second.items()], stop,
                             **timing)
        for (label, offset), table in zip(second.items(), tables):
            charge = cycle_charge(table["time"], table["i(vsense)"], start)
            print(f"{label} point, {points[label]:.3f} V: offset {offset * 1e12:+.2f} ps leaves {charge * 1e15:+.3f} fC",
                  flush=True)
            errors[label] = secant_zero([0.0, offset], [charges[label], charge])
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
        errors = match_errors(corner, currents)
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
    errors, _ = static_errors(corner, currents)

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

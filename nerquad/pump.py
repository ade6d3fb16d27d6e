"""Pump bench: static phase error, reference spur, lock window and pump currents."""

import numpy as np

from nerquad import measure
from nerquad.osc import oscillator_gain
from nerquad.spice import Corner, SimulationError, emit, read_table, render, run

F_REF = 100e6
PERIOD = 1.0 / F_REF
MAX_STEP = 8e-12
CYCLES = 6
MEASURED = 2
SAMPLE_LEAD = 1e-9
SAMPLE_SPAN = 2e-9
SEARCH_RUNS = 4
PROBE = 5e-12
NOMINAL_ICP = 500e-6
WINDOW_CYCLES = 2.2
FLAG_DELAY = 4e-9
SPUR_CYCLES = 6
SPUR_PERIODS = 4
SPUR_SPAN = 1e-9
WINDOW_CASES = ((0.5e-9, 0, 0), (-0.5e-9, 0, 0), (1.5e-9, 1, 0), (-1.5e-9, 0, 1))

# Capacitance at each filter node: C1, then C2 with the pump output, then C3 with the oscillator input
NODE_CAPACITANCE = (("v(xlf.c1top)", 60e-12), ("v(vpump)", 1.2e-12), ("v(vctrl)", 1.2e-12))


def charge_per_cycle(sample_times, time, voltages, capacitances, cycles, span=0.0):
    """Mean net charge that the pump leaves in the filter each cycle, over the last cycles.

    The filter holds sum(C * V) at each sample, so charge that moves between
    its capacitors through R1 and R3 cancels. Samples must fall at the same
    phase of each reference cycle. With span > 0, each voltage is averaged
    over the span that ends at the sample, which suppresses ripple far above
    the reference frequency.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    if len(voltages) != len(capacitances):
        raise measure.MeasurementError("every voltage needs its capacitance")
    if cycles < 1 or sample_times.size < cycles + 1:
        raise measure.MeasurementError(f"{cycles} cycles need {cycles + 1} samples")
    time = np.asarray(time, dtype=float)
    if sample_times[0] - span < time[0] or sample_times[-1] > time[-1]:
        raise measure.MeasurementError("a sample lies outside the waveform")
    offsets = np.linspace(-span, 0.0, 65)
    grid = sample_times[:, None] + offsets[None, :]
    held = sum(capacitance * np.interp(grid, time, np.asarray(voltage, dtype=float)).mean(axis=1)
               for voltage, capacitance in zip(voltages, capacitances))
    return float(np.mean(np.diff(held)[-cycles:]))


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


class Testbench:
    """Detector, pump and filter with bench edges, at one corner."""

    def __init__(self, corner, load, band=0):
        self.corner = corner
        self.load = load
        self.bits = {f"band{index}": (band >> index) & 1 for index in range(3)}

    def transient(self, name, offset, vstart, cycles):
        params = {"offset": offset, "vstart": vstart, "stop_time": (cycles + 0.5) * PERIOD,
                  "max_step": MAX_STEP, **self.bits}
        output = self.corner.folder / "pump_wave.txt"
        if output.exists():
            output.unlink()
        run(render("pump", self.corner, params, includes=(self.load,)), name, self.corner.folder)
        table = read_table(output)
        table["ref_edges"] = measure.edge_times(table["time"], table["v(ref)"], 0.5 * self.corner.vdd)
        if table["ref_edges"].size < int(cycles):
            raise SimulationError(f"{name}: {table['ref_edges'].size} reference edges in {cycles} cycles")
        return table

    def net_charge(self, table, cycles=CYCLES):
        first = table["ref_edges"][0]
        samples = first + PERIOD * np.arange(1, cycles + 1) - SAMPLE_LEAD
        return charge_per_cycle(samples, table["time"], [table[name] for name, _ in NODE_CAPACITANCE],
                                [capacitance for _, capacitance in NODE_CAPACITANCE], MEASURED, SAMPLE_SPAN)

    def static_phase_error(self, label, vstart, icp=NOMINAL_ICP):
        """Offset at which the pump leaves no net charge, and the run at zero offset.

        The first run sits at zero offset. Each further run aims a little past
        the zero that the last charge and the pump current predict, until two
        runs bracket it.
        """
        offsets, charges, first = [], [], None
        offset = 0.0
        for attempt in range(SEARCH_RUNS):
            table = self.transient(f"pump_{label}_{attempt}", offset, vstart, CYCLES)
            first = table if first is None else first
            charge = self.net_charge(table)
            print(f"{label} point, {vstart:.3f} V: offset {offset * 1e12:+.2f} ps leaves "
                  f"{charge * 1e15:+.3f} fC a cycle", flush=True)
            if charge == 0:
                return offset, first
            offsets.append(offset)
            charges.append(charge)
            if min(charges) < 0 < max(charges):
                return measure.static_phase_error(offsets, charges), first
            offset += 1.3 * charge / icp + np.sign(charge) * PROBE
        raise SimulationError(f"{label} point: no zero of the net charge in {SEARCH_RUNS} runs")

    def window_flags(self, table, cycles=2):
        edges = table["ref_edges"]
        edges = edges[edges + FLAG_DELAY <= table["time"][-1]][-cycles:]
        level = 0.5 * self.corner.vdd
        return (flags_after(table["time"], table["v(up_late)"], edges, FLAG_DELAY, level),
                flags_after(table["time"], table["v(dn_late)"], edges, FLAG_DELAY, level))


def pump_currents(corner):
    """Up (sink) and dn (source) currents over vpump, from the pump held in each state."""
    folder = corner.folder
    for branch in ("up", "dn"):
        path = folder / f"pump_{branch}.txt"
        if path.exists():
            path.unlink()
    run(render("pump_dc", corner), "pump_dc", folder)
    up = read_table(folder / "pump_up.txt")
    dn = read_table(folder / "pump_dn.txt")
    vpump = up[next(iter(up))]
    # The forcing source takes current in at its positive end, so up reads negative
    return vpump, -up["i(vforce)"], dn["i(vforce)"]


def control_points(corner):
    return {"lo": 0.5, "mid": 0.5 * corner.vdd, "hi": corner.vdd - 0.5}


def static_errors(bench, corner):
    errors, runs = {}, {}
    for label, vstart in control_points(corner).items():
        errors[label], runs[label] = bench.static_phase_error(label, vstart)
    return errors, runs


def main(bench_name):
    corner = Corner()
    print(f"{bench_name} bench at {corner.name}, vdd {corner.vdd} V", flush=True)

    # Static phase error with the 1 pF stand-in for the oscillator input
    # The oscillator takes no DC current from vctrl, so its load cannot move the static phase error,
    # and its 2.4 GHz ripple would double the run time.
    bench = Testbench(corner, "benches/pump_cap.sp")
    if bench_name == "match":
        errors, _ = static_errors(bench, corner)
        emit("static_phase_error_ps", abs(measure.worst(errors.values())) * 1e12)
        return 0

    # Pump currents over the window
    vpump, up, dn = pump_currents(corner)
    points = control_points(corner)
    up_at = {label: float(np.interp(point, vpump, up)) for label, point in points.items()}
    dn_at = {label: float(np.interp(point, vpump, dn)) for label, point in points.items()}
    if min(up_at.values()) <= 0 or min(dn_at.values()) <= 0:
        raise SimulationError("the pump does not sink on up and source on dn")
    mismatch = [100 * (dn_at[label] - up_at[label]) / (0.5 * (dn_at[label] + up_at[label])) for label in points]
    print("pump currents, up / dn: " + ", ".join(f"{label} {up_at[label] * 1e6:.1f} / {dn_at[label] * 1e6:.1f} uA"
                                                 for label in points), flush=True)

    # Static phase error at the three control points
    errors, runs = static_errors(bench, corner)

    # Both-on time and window flags at zero offset, from the middle point's first run
    middle = runs["mid"]
    start = middle["ref_edges"][-MEASURED]
    both_on = overlap_time(middle["time"], middle["v(up)"], middle["v(dn)"], 0.5 * corner.vdd, start)
    up_late, dn_late = bench.window_flags(middle)
    faults = int(np.any(up_late != 0) or np.any(dn_late != 0))
    print(f"window: offset +0.0 ns gives up_late {up_late[-1]}, dn_late {dn_late[-1]}", flush=True)

    # Lock window flags
    for offset, up_expected, dn_expected in WINDOW_CASES:
        table = bench.transient(f"pump_window_{offset * 1e9:+.1f}ns", offset, points["mid"], WINDOW_CYCLES)
        up_late, dn_late = bench.window_flags(table, cycles=1)
        wrong = np.any(up_late != up_expected) or np.any(dn_late != dn_expected)
        faults += int(wrong)
        print(f"window: offset {offset * 1e9:+.1f} ns gives up_late {up_late[-1]}, dn_late {dn_late[-1]}"
              + (" (wrong)" if wrong else ""), flush=True)

    # Oscillator gain and band at this corner
    band, _, gain = oscillator_gain(corner, corner.folder / "osc")

    # Reference spur at the static offset, middle of the window, with the oscillator running on vctrl
    table = Testbench(corner, "benches/pump_vco.sp", band).transient("pump_spur", errors["mid"], points["mid"],
                                                                    SPUR_CYCLES)
    ripple = ripple_tone(table["time"], table["v(vctrl)"], F_REF, SPUR_PERIODS, SPUR_SPAN)
    spur = measure.spur_dbc(ripple, gain, F_REF)
    print(f"spur: {ripple * 1e6:.1f} uV at {F_REF / 1e6:.0f} MHz on vctrl", flush=True)

    emit("static_phase_error_ps", abs(measure.worst(errors.values())) * 1e12)
    for label, error in errors.items():
        emit(f"static_phase_error_{label}_ps", error * 1e12)
    emit("spur_dbc", spur)
    emit("kvco_mhz_per_v", abs(gain) / 1e6)
    emit("window_faults", faults)
    emit("up_ua", up_at["mid"] * 1e6)
    emit("dn_ua", dn_at["mid"] * 1e6)
    emit("mismatch_pct", measure.worst(mismatch))
    emit("both_on_ns", both_on * 1e9)
    return 0

"""Model bench: block characterisation and loop fit."""

import dataclasses
import math
import pathlib
import subprocess
import sys

import numpy as np
import scipy.optimize

from nerquad import cold_start, drift, icarus, measure, model, noise, osc, spice
from nerquad import pump as pump_bench
from nerquad.plant import PlantCase

F_TARGET = 2.4e9
F_REF = 100e6
FIRST_CUT = model.Filter(10e3, 60e-12, 0.5e-12, 6e3, 1.2e-12)
FIT_DECADES = 1.0
STEP = 300e-12
STEP_CYCLES = 200

# Detector timing run: a clean cycle, then lags and leads of rising size in turn
TIMING_FIRST = 10e-9
TIMING_LAGS = np.arange(0.5e-9, 1.95e-9, 0.2e-9)
TIMING_OFFSETS = np.concatenate([[0.0], np.ravel(np.column_stack([TIMING_LAGS, -TIMING_LAGS]))])
TIMING_EDGE = 80e-12
TIMING_HIGH = 4e-9
TIMING_READ = 6e-9
CHARGE_BEFORE = 3e-9
BOTH_ON_OFFSET = 0.75e-9

# Conducting run: three pulses that dn leads and three that up leads, one a reference period, each leading by
# the step and then with the other for the both-on time, from a filter released at 15 ns
CONDUCTING_FIRST = 25e-9
CONDUCTING_PULSES = 3
CONDUCTING_LEAD = STEP
CONDUCTING_EDGE = 50e-12
CONDUCTING_LARGEST = 5e-12
CONDUCTING_SAMPLE = 10e-12

# Edge run: the receiver's and divider's second edges, clear of the start
EDGES_FROM = 12e-9

# Start-up run, in step with benches/model_start.sp
START_ENABLE = 20e-9
START_CAL = 1.2e-6
START_SETTLED = 0.01


@dataclasses.dataclass
class Characterisation:
    """What the model takes from the block benches at one corner."""

    corner: spice.Corner
    tunings: list
    pump: model.Pump
    pump_dc: model.Pump
    skew: float
    input_skew: float
    vpark: float
    both_on: float
    sample_delays: tuple
    band: int
    v_lock: float
    impedance: tuple
    filter: model.Filter
    fit_error: float
    fit_band: tuple
    dynamics: dict
    source: str
    loop: model.Loop
    timing: dict = None
    park_tau: float = None
    start_delay: float = None
    ref_ok_delay: float = None
    detector: tuple = None
    conducting_residual: float = None

    @property
    def window_position(self):
        """Lock point as a share of the control window, 0 at its bottom."""
        low, high = self.corner.window
        return (self.v_lock - low) / (high - low)


def pump_currents(corner, folder):
    """Up and down currents into vpump against vpump, and vpark."""
    folder = pathlib.Path(folder)
    log = spice.run(spice.render("model_pump", corner), "model_pump", folder)
    values = spice.measures(log)
    if "v(vpark)" not in values:
        raise spice.SimulationError("model_pump printed no v(vpark)")
    tables = {branch: spice.read_table(folder / f"pump_{branch}.txt") for branch in ("up", "dn")}
    return pump_from_sweeps(tables["up"], tables["dn"]), values["v(vpark)"]


def pump_from_sweeps(up, dn):
    """Pump model from the DC sweeps of vpump with up alone and dn alone on.

    The forcing source's current runs into its positive node, vpump, so it
    is the pump's current into vpump with its sign.
    """
    for name, table in (("up", up), ("dn", dn)):
        if "v-sweep" not in table or "i(vout)" not in table:
            raise measure.MeasurementError(f"the {name} sweep lacks v-sweep or i(vout)")
    sweep = up["v-sweep"]
    if sweep.shape != dn["v-sweep"].shape or np.any(sweep != dn["v-sweep"]):
        raise measure.MeasurementError("the up and dn sweeps do not share their points")
    pump = model.Pump(sweep, up["i(vout)"], dn["i(vout)"])
    middle = 0.5 * (sweep[0] + sweep[-1])
    if not (pump.up(middle) * pump.dn(middle) < 0):
        raise measure.MeasurementError(f"up ({pump.up(middle) * 1e6:.1f} uA) and dn ({pump.dn(middle) * 1e6:.1f} uA) "
                                       f"do not push vpump opposite ways at {middle:.2f} V")
    return pump


def timing_source(vdd, offsets=TIMING_OFFSETS):
    """Feedback source for the timing run: one edge offset from each reference edge."""
    points = [(0.0, 0.0)]
    for index, offset in enumerate(offsets):
        rise = TIMING_FIRST + index / F_REF + offset
        fall = rise + TIMING_EDGE + TIMING_HIGH
        points += [(rise, 0.0), (rise + TIMING_EDGE, vdd), (fall, vdd), (fall + TIMING_EDGE, 0.0)]
    pairs = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"vfb fbsrc 0 pwl({pairs})\n"


def _pulse(rises, falls, start, stop):
    """Width of the first pulse that rises between start and stop."""
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size == 0:
        return None
    later = falls[falls > inside[0]]
    return later[0] - inside[0] if later.size else None


def _threshold(offsets, flags, name):
    """Offset between the largest one with the flag low and the smallest with it high."""
    order = np.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    if not np.any(flags) or np.all(flags):
        raise measure.MeasurementError(f"{name} does not change over the offsets "
                                       f"{offsets[0] * 1e9:.2f} to {offsets[-1] * 1e9:.2f} ns")
    first = np.argmax(flags)
    if not np.all(flags[first:]):
        raise measure.MeasurementError(f"{name} falls again as the offset grows")
    return 0.5 * (offsets[first - 1] + offsets[first])


def detector_timing(table, vdd, count=TIMING_OFFSETS.size, windows=True):
    """Both-on time and the lock window of each flag from the timing run.

    For each reference edge the feedback edge within 3 ns gives the
    offset (positive when feedback lags). The later of the up and dn
    pulses lasts the both-on time. Each flag is read 6 ns after its
    reference edge, and its window is the offset at which it turns on.
    Returns both_on and, with windows, the windows of up_late (lags) and
    dn_late (leads).
    """
    level = vdd / 2
    names = ("v(ref)", "v(fb)", "v(up)", "v(dn)", "v(up_late)", "v(dn_late)")
    missing = [name for name in ("time",) + names if name not in table]
    if missing:
        raise measure.MeasurementError(f"the timing run lacks {', '.join(missing)}")
    time = table["time"]
    edges = {name: (measure.edge_times(time, table[name], level, "rise"),
                    measure.edge_times(time, table[name], level, "fall")) for name in names[:4]}
    reference, feedback = edges["v(ref)"][0], edges["v(fb)"][0]
    if reference.size != count or feedback.size != count:
        raise measure.MeasurementError(f"{reference.size} reference and {feedback.size} feedback edges, "
                                       f"{count} expected")
    offsets = feedback - reference
    if np.any(np.abs(offsets) > 3e-9):
        raise measure.MeasurementError("a feedback edge lies more than 3 ns from its reference edge")

    widths, up_flags, dn_flags = [], [], []
    for ref, offset in zip(reference, offsets):
        later = "v(dn)" if offset > 0 else "v(up)"
        width = _pulse(*edges[later], ref + min(offset, 0.0) - 0.2e-9, ref + max(offset, 0.0) + 1.5e-9)
        if width is None:
            raise measure.MeasurementError(f"no {later} pulse at the edge pair near {ref * 1e9:.1f} ns")
        widths.append(width)
        read = ref + TIMING_READ
        up_flags.append(np.interp(read, time, table["v(up_late)"]) > level)
        dn_flags.append(np.interp(read, time, table["v(dn_late)"]) > level)
    widths, up_flags, dn_flags = np.array(widths), np.array(up_flags), np.array(dn_flags)

    lags, leads = offsets > 0.3e-9, offsets < -0.3e-9
    if np.any(dn_flags[lags]) or np.any(up_flags[leads]):
        raise measure.MeasurementError("a flag turned on for an offset of the other sign")
    result = {"both_on": float(np.mean(widths[lags | leads])),
              "input_skew": input_skew(reference, edges["v(up)"][0], feedback, edges["v(dn)"][0])}
    if windows:
        result["window_up"] = float(_threshold(offsets[lags], up_flags[lags], "up_late"))
        result["window_dn"] = float(_threshold(-offsets[leads], dn_flags[leads], "dn_late"))
    return result


def input_skew(reference, up_rises, feedback, dn_rises):
    """Delay from the reference to up, less the delay from the feedback to dn, each from its input's edge.

    Each delay is the median over the cycles, from an input's rising edge
    to the first rise of its output within 2 ns after it.
    """
    def delay(inputs, outputs, name):
        delays = []
        for edge in inputs:
            after = outputs[(outputs >= edge) & (outputs < edge + 2e-9)]
            if after.size:
                delays.append(after[0] - edge)
        if len(delays) < max(1, inputs.size // 2):
            raise measure.MeasurementError(f"{name} rose after {len(delays)} of {inputs.size} input edges")
        return float(np.median(delays))

    return delay(reference, up_rises, "up") - delay(feedback, dn_rises, "dn")


def edge_skew(corner, folder, vhold):
    """The detector's input skew with the real reference receiver and divider edges, from model_edges."""
    folder = pathlib.Path(folder)
    spice.run(spice.render("model_edges", corner, params={"vhold": vhold}), "model_edges", folder)
    table = spice.read_table(folder / "pfd_edges.txt")
    level = corner.vdd / 2
    missing = [name for name in ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)") if name not in table]
    if missing:
        raise measure.MeasurementError(f"the edge run lacks {', '.join(missing)}")
    rises = {name: measure.edge_times(table["time"], table[name], level, "rise", start=EDGES_FROM)
             for name in ("v(ref)", "v(fb)", "v(up)", "v(dn)")}
    return input_skew(rises["v(ref)"], rises["v(up)"], rises["v(fb)"], rises["v(dn)"])


def conducting_windows(both_on, lead=CONDUCTING_LEAD):
    """The up and dn windows of the conducting run, each a list of (start, stop) between the middles of its edges."""
    up, dn = [], []
    for index in range(2 * CONDUCTING_PULSES):
        start = CONDUCTING_FIRST + index / F_REF + 0.5 * CONDUCTING_EDGE
        stop = start + lead + both_on
        leading, following = (start, stop), (start + lead, stop)
        if index < CONDUCTING_PULSES:
            dn.append(leading)
            up.append(following)
        else:
            up.append(leading)
            dn.append(following)
    return up, dn


def conducting_source(vdd, both_on, lead=CONDUCTING_LEAD):
    """Sources of up, upb, dn and dnb for the conducting run."""
    lines = []
    for name, windows in zip(("up", "dn"), conducting_windows(both_on, lead)):
        points = [(0.0, 0.0)]
        for start, stop in windows:
            rise, fall = start - 0.5 * CONDUCTING_EDGE, stop - 0.5 * CONDUCTING_EDGE
            points += [(rise, 0.0), (rise + CONDUCTING_EDGE, vdd), (fall, vdd), (fall + CONDUCTING_EDGE, 0.0)]
        for suffix, level in (("", lambda value: value), ("b", lambda value: vdd - value)):
            pairs = " ".join(f"{time:.6e} {level(value):.4g}" for time, value in points)
            lines.append(f"v{name}{suffix} {name}{suffix} 0 pwl({pairs})")
    return "\n".join(lines) + "\n"


def conducting_from_table(table, filter, pump, both_on, v_start, lead=CONDUCTING_LEAD):
    """Capacitances that the up and dn branches add to vpump while they conduct, from the conducting run.

    The model's filter and pulsed pump, started at v_start, run the same
    pulses, and the two capacitances are fitted by least squares so that
    vpump follows the run's from the first pulse to one period after the
    last. Returns (up, dn, rms of vpump's residual).
    """
    if "time" not in table or "v(vpump)" not in table:
        raise measure.MeasurementError("the conducting run lacks time or v(vpump)")
    up, dn = conducting_windows(both_on, lead)
    start, stop = CONDUCTING_FIRST, CONDUCTING_FIRST + (2 * CONDUCTING_PULSES + 1) / F_REF
    if table["time"][-1] < stop:
        raise measure.MeasurementError(f"the conducting run ends at {table['time'][-1] * 1e9:.1f} ns, "
                                       f"before {stop * 1e9:.1f} ns")
    times = np.arange(start, stop, CONDUCTING_SAMPLE)
    measured = np.interp(times, table["time"], table["v(vpump)"])

    def residual(values):
        return model.pumped_vpump(filter, pump, values * 1e-12, times, up, dn, v_start) - measured

    fit = scipy.optimize.least_squares(residual, [0.1, 0.1], bounds=([0.0, 0.0], [CONDUCTING_LARGEST * 1e12] * 2),
                                       x_scale=0.1)
    if not fit.success:
        raise measure.MeasurementError(f"the conducting fit failed: {fit.message}")
    return float(fit.x[0] * 1e-12), float(fit.x[1] * 1e-12), float(np.sqrt(np.mean(fit.fun ** 2)))


def conducting(corner, folder, filter, pump, both_on, band, v_lock):
    """Run pump pulses into the filter and the oscillator in band from v_lock, and return conducting_from_table's fit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drive.inc").write_text(conducting_source(corner.vdd, both_on))
    stop = CONDUCTING_FIRST + (2 * CONDUCTING_PULSES + 1) / F_REF + 1e-9
    spice.run(spice.render("model_conducting", corner, params={"vstart": v_lock, "tstop": stop, "band": band}),
              "model_conducting", folder)
    return conducting_from_table(spice.read_table(folder / "pump_conducting.txt"), filter, pump, both_on, v_lock)


def pulsed_pump(pump, offsets, currents, both_on, v_lock, f_ref=F_REF, span=BOTH_ON_OFFSET):
    """The pump as it runs in short pulses, and the skew that its charge at zero offset makes.

    The DC sweeps hold one switch on while the replica amplifier settles, so
    their currents and mismatch are not those of pulses a few hundred
    picoseconds long. The timing run's mean currents within span of zero
    give, by least squares, charge = q0 + i_up * max(offset, 0) + i_dn * min(offset, 0),
    the pulsed up and dn currents and the charge q0 at zero offset. Each DC
    curve is scaled to its pulsed current at v_lock, which keeps its shape
    in vpump. A detector with these currents gives (i_up - i_dn) both_on
    at zero offset; the rest of q0 is put as a skew of the reference edge.
    Returns the pulsed pump, the skew and the fitted (q0, i_up, i_dn).
    """
    offsets, currents = np.asarray(offsets, dtype=float), np.asarray(currents, dtype=float)
    inside = np.abs(offsets) <= span
    if np.count_nonzero(offsets[inside] > 0) < 2 or np.count_nonzero(offsets[inside] < 0) < 2:
        raise measure.MeasurementError("the pulsed fit needs two lags and two leads within "
                                       f"{span * 1e9:.2f} ns")
    x, charge = offsets[inside], currents[inside] / f_ref
    design = np.column_stack([np.ones_like(x), np.maximum(x, 0.0), np.minimum(x, 0.0)])
    (q0, i_up, i_dn), *_ = np.linalg.lstsq(design, charge, rcond=None)
    up_dc, dn_dc = pump.up(v_lock), -pump.dn(v_lock)
    if not (i_up > 0 and i_dn > 0 and up_dc > 0 and dn_dc > 0):
        raise measure.MeasurementError(f"pulsed currents {i_up * 1e6:.1f} and {i_dn * 1e6:.1f} uA against DC "
                                       f"{up_dc * 1e6:.1f} and {dn_dc * 1e6:.1f} uA")
    for name, pulsed, dc in (("up", i_up, up_dc), ("dn", i_dn, dn_dc)):
        if abs(pulsed / dc - 1) > 0.25:
            raise measure.MeasurementError(f"the pulsed {name} current {pulsed * 1e6:.1f} uA lies more than 25% "
                                           f"from its DC sweep's {dc * 1e6:.1f} uA")
    pulsed = model.Pump(pump.vpump, pump.up_amps * (i_up / up_dc), pump.dn_amps * (i_dn / dn_dc))
    skew = ((i_up - i_dn) * both_on - q0) / i_up
    return pulsed, float(skew), (float(q0), float(i_up), float(i_dn))


def cycle_currents(table, vdd, count=TIMING_OFFSETS.size):
    """Offset and mean pump current of each cycle of the timing run.

    Each cycle's charge is taken from CHARGE_BEFORE ahead of its reference
    edge over one reference period, which holds the whole of a pulse for
    offsets up to CHARGE_BEFORE either way. The current is i(vout), the
    pump's current into the held vpump.
    """
    missing = [name for name in ("time", "v(ref)", "v(fb)", "i(vout)") if name not in table]
    if missing:
        raise measure.MeasurementError(f"the timing run lacks {', '.join(missing)}")
    level = vdd / 2
    reference = measure.edge_times(table["time"], table["v(ref)"], level, "rise")
    feedback = measure.edge_times(table["time"], table["v(fb)"], level, "rise")
    if reference.size != count or feedback.size != count:
        raise measure.MeasurementError(f"{reference.size} reference and {feedback.size} feedback edges, "
                                       f"{count} expected")
    offsets = feedback - reference
    if np.any(np.abs(offsets) >= CHARGE_BEFORE):
        raise measure.MeasurementError(f"an offset reaches {CHARGE_BEFORE * 1e9:.0f} ns, past the charge window")
    currents = [measure.cycle_average(table["time"], table["i(vout)"], edge - CHARGE_BEFORE,
                                      edge - CHARGE_BEFORE + 1 / F_REF) for edge in reference]
    return offsets, np.array(currents)


def timing(corner, folder, vhold, windows=True):
    """Both-on time, flag sample delays after their edges and the detector's currents, from one run.

    vpump is held at vhold. Returns detector_timing's figures with
    sample_delays, and offsets and currents of every cycle, and the
    detector's input skew. Without windows the run takes only the offsets
    up to BOTH_ON_OFFSET either way and gives no windows.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    offsets = TIMING_OFFSETS if windows else TIMING_OFFSETS[np.abs(TIMING_OFFSETS) <= BOTH_ON_OFFSET]
    (folder / "fb_source.inc").write_text(timing_source(corner.vdd, offsets))
    stop = TIMING_FIRST + offsets.size / F_REF
    spice.run(spice.render("model_timing", corner, params={"tstop": stop, "vhold": vhold}), "model_timing", folder)
    table = spice.read_table(folder / "pfd_timing.txt")
    result = detector_timing(table, corner.vdd, offsets.size, windows)
    if windows:
        result["sample_delays"] = (result["window_up"] + result["both_on"], result["window_dn"] + result["both_on"])
    result["offsets"], result["currents"] = cycle_currents(table, corner.vdd, offsets.size)
    return result


def start_timing(table, vdd, enable=START_ENABLE, cal=START_CAL):
    """Bias start, park time constant and ref_ok's fall delay from the start-up run.

    The bias has started when the oscillator's bias current last enters 1%
    of its value at cal. C1 then parks from its value at cal toward vpark,
    and the park time constant is when it has covered 1 - 1/e of the way.
    ref_ok's delay runs from the last reference edge to its fall.
    """
    names = ("i(vmvco)", "v(vpark)", "v(xlf.c1top)", "v(ref)", "v(ref_ok)")
    missing = [name for name in ("time",) + names if name not in table]
    if missing:
        raise measure.MeasurementError(f"the start-up run lacks {', '.join(missing)}")
    time = table["time"]
    if not time[0] <= enable < cal < time[-1]:
        raise measure.MeasurementError("the start-up run does not span en and cal")

    # Time the bias start
    current = table["i(vmvco)"]
    final = np.interp(cal, time, current)
    if final <= 0:
        raise measure.MeasurementError("the oscillator's bias carries no current at cal")
    outside = np.nonzero((time < cal) & (np.abs(current - final) > START_SETTLED * abs(final)))[0]
    settled = time[outside[-1] + 1] if outside.size else time[0]
    bias_start = settled - enable
    if bias_start <= 0:
        raise measure.MeasurementError("the bias settled before en rose")

    # Time the park from cal
    after = time >= cal
    vpark = table["v(vpark)"][-1]
    start = np.interp(cal, time, table["v(xlf.c1top)"])
    share = (table["v(xlf.c1top)"][after] - start) / (vpark - start)
    crossed = np.nonzero(share >= 1 - math.exp(-1))[0]
    if abs(vpark - start) < 0.1 or crossed.size == 0:
        raise measure.MeasurementError("C1 does not park toward vpark after cal")
    park_tau = time[after][crossed[0]] - cal

    # Time ref_ok after the last reference edge
    level = vdd / 2
    reference = measure.edge_times(time, table["v(ref)"], level, "rise")
    if reference.size < 2:
        raise measure.MeasurementError("the reference gave no edges")
    falls = measure.edge_times(time, table["v(ref_ok)"], level, "fall", start=reference[0])
    if np.interp(reference[-1], time, table["v(ref_ok)"]) < level or falls.size == 0:
        raise measure.MeasurementError("ref_ok was not high at the last reference edge or never fell")
    return {"bias_start": float(bias_start), "park_tau": float(park_tau),
            "ref_ok_delay": float(falls[-1] - reference[-1]), "vpark": float(vpark)}


def start_up(corner, folder):
    folder = pathlib.Path(folder)
    spice.run(spice.render("model_start", corner), "model_start", folder)
    return start_timing(spice.read_table(folder / "start_waves.txt"), corner.vdd)


def filter_impedance(corner, folder, band, v_lock):
    """Input impedance and transimpedance of the filter with the oscillator's input on vctrl, without the pump."""
    folder = pathlib.Path(folder)
    text = spice.render("model_filter", corner, params={"band": band, "vlock": v_lock})
    spice.run(text, "model_filter", folder)
    table = spice.read_table(folder / "filter_ac.txt")
    z_in = table["zin_re"] + 1j * table["zin_im"]
    z_trans = table["zt_re"] + 1j * table["zt_im"]
    return table["frequency"], z_in, z_trans


def measured_margins(loop, impedance, v_lock):
    """Bandwidth and phase margin with the measured impedances in place of the fitted filter.

    Only the frequencies at which the pump's admittance is measured too are taken.
    """
    freq, z_in, z_trans = impedance
    if loop.admittance is not None:
        inside = (freq >= loop.admittance.freq[0]) & (freq <= loop.admittance.freq[-1])
        freq, z_in, z_trans = freq[inside], z_in[inside], z_trans[inside]
    return model.margins(freq, loop.open_loop(freq, v_lock, impedance=(z_in, z_trans)))


def _source(corner):
    """Name of the run that made this characterisation."""
    try:
        commit = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=spice.ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "outside git"
    return (f"model bench at {corner.name} ({corner.process or 'process unnamed'}, {corner.vdd:g} V, "
            f"{corner.temp:g} C), commit {commit}, schematic")


def park_frequency(corner, folder, band, vpark):
    """Frequency of one band at vpark, from a short run started there."""
    frequency = osc.start_frequency(corner, folder, band, vpark)
    print(f"band {band} at vpark: {frequency / 1e9:.4f} GHz", flush=True)
    return frequency


def fit_loop(corner, folder, every_band=True):
    """Measure what the loop model needs at this corner and fit it: tuning, pump, detector and filter.

    With every_band False, each code that the band search tries is measured
    by one short run at vpark, and only the band it ends in is swept, so
    tunings then holds that band alone, and the detector's timing run
    gives the both-on time alone.
    """
    folder = pathlib.Path(folder)
    print(f"characterising at {corner.name}", flush=True)

    # Measure the pump, then pick the band as the band search will, then the lock point
    pump, vpark = pump_currents(corner, folder / "pump")
    if every_band:
        curves = osc.tuning_curves(corner, folder / "osc")
        tunings = [model.Tuning(*curves[band]) for band in range(8)]
        band = model.search_band(tunings, F_TARGET, vpark)
    else:
        band = model.search_codes(lambda code: park_frequency(corner, folder / "osc", code, vpark), F_TARGET)
        tunings = {band: model.Tuning(*osc.tuning_curves(corner, folder / "osc", bands=[band])[band])}
    v_lock = tunings[band].lock_point(F_TARGET)
    print(f"band {band}, lock at {v_lock:.3f} V", flush=True)

    # Time the detector with vpump held at the lock point, its flags only where every band is measured
    detector = timing(corner, folder / "timing", v_lock, windows=every_band)
    print(f"both-on {detector['both_on'] * 1e9:.3f} ns", flush=True)
    if every_band:
        print(f"windows {detector['window_up'] * 1e9:.2f} and {detector['window_dn'] * 1e9:.2f} ns", flush=True)

    # The pump as it runs in pulses, and the detector's skew: its charge at zero offset, and how much
    # later it acts on the receiver's reference edge than on the divider's feedback edge, against the
    # timing run's sources
    pump_dc = pump
    pump, charge_skew, pulsed = pulsed_pump(pump_dc, detector["offsets"], detector["currents"],
                                            detector["both_on"], v_lock)
    input_skew = edge_skew(corner, folder / "edges", v_lock) - detector["input_skew"]
    skew = charge_skew + input_skew
    print(f"pulsed pump: up {pulsed[1] * 1e6:.1f} uA, dn {pulsed[2] * 1e6:.1f} uA (DC {pump_dc.up(v_lock) * 1e6:.1f} "
          f"and {-pump_dc.dn(v_lock) * 1e6:.1f} uA), {pulsed[0] * 1e15:+.3f} fC at zero offset; skew "
          f"{charge_skew * 1e12:+.1f} ps from that charge and {input_skew * 1e12:+.1f} ps from the real edges",
          flush=True)

    # Measure the tuning's pole and zero and the pump's admittance at the lock point, idle and conducting
    dynamics = osc.tuning_dynamics(corner, folder / "dynamics", band, v_lock)
    admittance = model.Admittance(*pump_bench.output_admittance(corner, folder / "admittance", v_lock))
    pole_zero = model.Dynamics(dynamics["pole_hz"], dynamics["zero_hz"])

    # Fit the filter to its own impedance near the crossover of the loop with the pump's shunt
    impedance = filter_impedance(corner, folder / "filter", band, v_lock)
    measured = model.Loop(FIRST_CUT, pump, tunings[band], both_on=detector["both_on"], dynamics=pole_zero,
                          admittance=admittance, skew=skew)
    crossover, _ = measured_margins(measured, impedance, v_lock)
    fit_band = (crossover / 10 ** FIT_DECADES, crossover * 10 ** FIT_DECADES)
    fitted, fit_error = model.fit_filter(*impedance, FIRST_CUT, fit_band)
    loop = model.Loop(fitted, pump, tunings[band], both_on=detector["both_on"], dynamics=pole_zero,
                      admittance=admittance, skew=skew)

    # Fit the capacitance that each branch adds to vpump while it conducts, on the time-domain filter
    *branches, residual = conducting(corner, folder / "conducting", loop.time_filter, pump, detector["both_on"],
                                     band, v_lock)
    print(f"conducting branches: up {branches[0] * 1e12:.3f} pF, dn {branches[1] * 1e12:.3f} pF, "
          f"vpump within {residual * 1e3:.2f} mV rms", flush=True)
    loop = model.Loop(fitted, pump, tunings[band], both_on=detector["both_on"], dynamics=pole_zero,
                      admittance=admittance, skew=skew, conducting=tuple(branches))
    return Characterisation(corner=corner, tunings=tunings, pump=pump, pump_dc=pump_dc, skew=skew,
                            input_skew=input_skew, vpark=vpark,
                            both_on=detector["both_on"], sample_delays=detector.get("sample_delays"),
                            band=band, v_lock=v_lock, impedance=impedance, filter=fitted,
                            fit_error=fit_error, fit_band=fit_band, dynamics=dynamics,
                            source=_source(corner), loop=loop, timing=detector, conducting_residual=residual)


def characterise(corner, folder):
    """The loop model's fit with the start-up and park timing that the plant needs."""
    folder = pathlib.Path(folder)
    result = fit_loop(corner, folder)
    start = start_up(corner, folder / "start")
    print(f"bias start {start['bias_start'] * 1e9:.0f} ns, park {start['park_tau'] * 1e9:.1f} ns, "
          f"ref_ok {start['ref_ok_delay'] * 1e9:.1f} ns", flush=True)
    result.start_delay = start["bias_start"]
    result.park_tau = start["park_tau"]
    result.ref_ok_delay = start["ref_ok_delay"]
    order = np.argsort(result.timing["offsets"])
    result.detector = result.timing["offsets"][order], result.timing["currents"][order]
    return result


def _meeting_point(tuning, f):
    """vctrl at which a band meets f, extrapolated as far as the tuning allows."""
    low, high = tuning.low - tuning.reach, tuning.high + tuning.reach
    if (tuning.frequency(low) - f) * (tuning.frequency(high) - f) > 0:
        raise model.ModelError(f"the band does not reach {f / 1e9:.4f} GHz")
    return scipy.optimize.brentq(lambda v: tuning.frequency(v) - f, low, high, xtol=1e-12)


def lock_range(tunings, vpark, f_target=F_TARGET):
    """Lowest and highest lock point that the band search can leave, for any target near f_target.

    The search ends in the lowest band that is still fast at vpark. For a
    target between the next band's frequency at vpark and this band's, the
    lock point lies between vpark and where this band meets the next one's
    frequency, below vpark for a positive gain. Only the pairs of bands
    whose boundary lies within 2.5% of f_target count.
    """
    points = [vpark]
    for code in range(len(tunings) - 1):
        boundary = tunings[code + 1].frequency(vpark)
        if abs(boundary / f_target - 1) <= 0.025:
            points.append(_meeting_point(tunings[code], boundary))
    if len(points) == 1:
        raise model.ModelError("no band boundary lies within 2.5% of the target at vpark")
    return min(points), max(points)


def step_figures(times, errors, step):
    """Overshoot and settling of a phase-step response.

    The overshoot is the largest error past zero, on the far side from the
    first error, as a share of the step, because a type-2 loop ends at zero
    error. The settling time is the last time the error lies more than 10%
    of the step from the mean of the last 20 cycles.
    """
    times, errors = np.asarray(times), np.asarray(errors)
    if times.size < 40 or times.shape != errors.shape or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("a step response needs 40 or more finite cycles")
    if errors[0] == 0:
        raise measure.MeasurementError("the step response starts at zero error")
    final = np.mean(errors[-20:])
    overshoot = 100.0 * max(0.0, np.max(-math.copysign(1.0, errors[0]) * errors)) / abs(step)
    outside = np.nonzero(np.abs(errors - final) > 0.1 * abs(step))[0]
    if not outside.size:
        return overshoot, float(times[0])
    return overshoot, float(times[min(outside[-1] + 1, times.size - 1)])


def report(result):
    """Print the model's figures for signoff."""
    loop, v_lock = result.loop, result.v_lock
    bandwidth, margin = measured_margins(loop, result.impedance, v_lock)
    fit_bandwidth, fit_margin = loop.bandwidth_and_margin(v_lock)
    icp = result.pump.icp(v_lock)
    up, dn = result.pump.up(v_lock), result.pump.dn(v_lock)
    low, high = lock_range(result.tunings, result.vpark)
    window_low, window_high = result.corner.window
    centre = 0.5 * (window_low + window_high)

    # Loop rows
    spice.emit("bandwidth_mhz", bandwidth / 1e6)
    spice.emit("phase_margin_deg", margin)
    spice.emit("filter_fit_error_pct", 100 * result.fit_error)
    spice.emit("fit_bandwidth_mhz", fit_bandwidth / 1e6)
    spice.emit("fit_phase_margin_deg", fit_margin)

    # Gains at lock
    spice.emit("icp_ua", icp * 1e6)
    spice.emit("icp_r1_v", icp * result.filter.r1)
    spice.emit("pump_mismatch_pct", 100 * (up + dn) / (2 * icp))
    spice.emit("kvco_mhz_per_v", loop.kvco(v_lock) / 1e6)
    spice.emit("lock_band", result.band)
    spice.emit("lock_vctrl_v", v_lock)
    spice.emit("lock_window_pct", 100 * result.window_position)

    # Park voltage against the lock points the search can leave
    spice.emit("vpark_v", result.vpark)
    spice.emit("lock_range_low_v", low)
    spice.emit("lock_range_high_v", high)
    spice.emit("lock_range_centre_offset_mv", 1e3 * (0.5 * (low + high) - centre))
    spice.emit("lock_range_margin_mv", 1e3 * min(low - window_low, window_high - high))

    # Tuning dynamics
    spice.emit("fast_to_static", loop.dynamics.ratio)
    spice.emit("tuning_pole_mhz", loop.dynamics.pole_hz / 1e6)

    # Detector against the timing run's mean currents, start-up and filter
    # The pump bench checks the same detector over its whole range.
    offsets, currents = result.detector
    gap = 100 * np.abs(model.detector_current(result.pump, v_lock, offsets, F_REF, result.both_on, result.skew)
                       - currents) / abs(icp)
    spice.emit("detector_gap_2ns_pct", float(np.max(gap)))
    spice.emit("detector_skew_ps", result.skew * 1e12)
    spice.emit("input_skew_ps", result.input_skew * 1e12)
    spice.emit("dc_pump_mismatch_pct", 100 * (result.pump_dc.up(v_lock) + result.pump_dc.dn(v_lock))
               / (result.pump_dc.up(v_lock) - result.pump_dc.dn(v_lock)))
    spice.emit("both_on_ns", result.both_on * 1e9)
    spice.emit("window_up_ns", (result.sample_delays[0] - result.both_on) * 1e9)
    spice.emit("window_dn_ns", (result.sample_delays[1] - result.both_on) * 1e9)
    spice.emit("start_delay_ns", result.start_delay * 1e9)
    spice.emit("park_tau_ns", result.park_tau * 1e9)
    spice.emit("ref_ok_delay_ns", result.ref_ok_delay * 1e9)
    for name, value, scale in zip(("r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"),
                                  result.filter.values(), (1e-3, 1e12, 1e12, 1e-3, 1e12)):
        spice.emit(name, value * scale)
    spice.emit("idle_pump_pf", (loop.time_filter.c2 - result.filter.c2) * 1e12)
    spice.emit("conducting_up_pf", loop.conducting[0] * 1e12)
    spice.emit("conducting_dn_pf", loop.conducting[1] * 1e12)
    spice.emit("conducting_fit_mv", result.conducting_residual * 1e3)

    # Step response of the event-driven model
    times, errors = model.phase_step_response(loop, STEP, cycles=STEP_CYCLES, v_lock=v_lock)
    overshoot, settle = step_figures(times, errors, STEP)
    spice.emit("step_overshoot_pct", overshoot)
    spice.emit("step_settle_ns", settle * 1e9)


def drift_report(result, folder):
    """Print the window left when calibration at one temperature end drifts to the other."""
    worst = drift.measure_drift(result.corner, folder, result.tunings, result.vpark)
    where = f"at {worst.share:.0%} of the ramp to {worst.drifted:g} C"
    print(f"worst drift: calibrated at {worst.calibrated:g} C for {worst.target / 1e9:.4f} GHz in band "
          f"{worst.band}, {worst.cases} cases", flush=True)
    if worst.reached:
        print(f"band {worst.band} locks at {worst.lock:.3f} V {where}", flush=True)
    else:
        print(f"band {worst.band} no longer reaches {worst.target / 1e9:.4f} GHz inside the window {where}: "
              f"it gives {worst.reach / 1e9:.4f} GHz at {worst.edge:.2f} V, {worst.shortfall / 1e6:.1f} MHz "
              f"{'below' if worst.reach < worst.target else 'above'} it", flush=True)

    # Window left in mV, minus the whole window once the band leaves it
    spice.emit("drift_margin_mv", worst.margin * 1e3)

    # Frequency the band misses the target by at the nearer window edge, zero while it reaches it
    spice.emit("drift_shortfall_mhz", worst.shortfall / 1e6)


def cold_start_report(case, folder):
    """Print whether the calibration logic, run around this corner's plant from reset, ends in lock."""
    started = cold_start.cold_start(case, folder)
    print(f"cold start: band {started.band}, vctrl {started.vctrl:.3f} V, cal_fail {int(started.cal_fail)}"
          + (f", failures {'; '.join(started.failures)}" if started.failures else ""), flush=True)
    spice.emit("cold_start_locked", int(started.locked))
    if started.locked:
        spice.emit("cold_lock_us", started.lock_time_s * 1e6)
        spice.emit("cold_start_band", started.band)


def main(bench):
    corner = spice.Corner()
    try:
        result = characterise(corner, corner.folder)
        case = PlantCase.from_characterisation(result)
        case.save(corner.folder / "plant_case.json")
        report(result)
        noise.report(noise.jitter_estimate(corner, corner.folder / "noise", result.loop, result.band, result.v_lock))
        cold_start_report(case, corner.folder / "cold_start")
        drift_report(result, corner.folder / "drift")
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, icarus.SimulationError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0

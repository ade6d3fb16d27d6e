"""Oscillator bench: tuning curves, gain at lock and the tank by part."""

import pathlib

import numpy as np
from scipy.interpolate import PchipInterpolator

from nerquad import measure
from nerquad.spice import Corner, SimulationError, emit, read_table, render, run

F_LOCK = 2.4e9
SETTLE = 3e-9
MEASURE = 6e-9
MAX_STEP = 1 / (50 * 2.4e9)
CURVE_POINTS = 11
PROBE = 0.1
MIN_CYCLES = 10
BANK_UNITS = ("xu0", "xu1a", "xu1b", "xu2a", "xu2b", "xu2c", "xu2d")


class Point:
    """What one oscillator run showed after start-up."""

    def __init__(self, code, vctrl, freq, amplitude, current, vcm):
        self.code = code
        self.vctrl = vctrl
        self.freq = freq
        self.amplitude = amplitude
        self.current = current
        self.vcm = vcm


def lock_point(vctrl, freq, target, window):
    """Control voltage at which a falling tuning curve meets the target, or None outside the window."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.size < 2 or vctrl.shape != freq.shape or np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError("the control points must rise and match the frequencies")
    if np.any(np.diff(freq) >= 0):
        raise measure.MeasurementError("the tuning curve does not fall")
    if not freq[-1] <= target <= freq[0]:
        return None
    point = float(PchipInterpolator(freq[::-1], vctrl[::-1])(target))
    return point if window[0] <= point <= window[1] else None


def nearest_centre(points, window):
    """Key of the lock point nearest the window centre, from {key: vctrl or None}."""
    centre = 0.5 * (window[0] + window[1])
    found = {key: value for key, value in points.items() if value is not None}
    if not found:
        raise measure.MeasurementError("no band has its lock point inside the window")
    return min(found, key=lambda key: abs(found[key] - centre))


def _read_runs(path, count):
    """Tables of a wrdata file that holds one block, with its own header, for each run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    blocks = []
    names = None
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "time":
            if names is not None:
                blocks.append((names, rows))
            names, rows = fields, []
        elif names is None:
            raise SimulationError(f"{path} has data before its first header")
        else:
            rows.append([float(field) for field in fields])
    if names is not None:
        blocks.append((names, rows))
    if len(blocks) != count:
        raise SimulationError(f"{path} holds {len(blocks)} runs, {count} expected")
    tables = []
    for names, rows in blocks:
        data = np.array(rows)
        if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
            raise SimulationError(f"{path} has an empty or garbled run")
        tables.append({name: data[:, index] for index, name in enumerate(names)})
    return tables


def _points(corner, folder, name, count, tank=False, **steps):
    """Run the oscillator at a row of band codes and control voltages."""
    params = {"first_code": 0, "code_step": 0, "code_repeat": 1, "first_vctrl": 0.5 * corner.vdd,
              "vctrl_step": 0, "vctrl_alternate": 0, "point_count": count, "settle_time": SETTLE,
              "measure_time": MEASURE, "max_step": MAX_STEP, "tank_probe": 1 if tank else 0,
              "vcm": 0.5 * corner.vdd}
    params.update(steps)
    folder = pathlib.Path(folder)
    output = folder / "osc_points.txt"
    if output.exists():
        output.unlink()
    run(render("osc", corner, params), name, folder)
    tables = _read_runs(output, count)
    points = []
    for index, table in enumerate(tables):
        time = table["time"]
        inside = time >= SETTLE
        positive, negative = table["v(osc_p)"][inside], table["v(osc_n)"][inside]
        edges = measure.edge_times(time[inside], positive - negative, 0.0, "rise")
        if edges.size < MIN_CYCLES:
            raise SimulationError(f"{name}: {edges.size} cycles at point {index}, the oscillator has stopped")

        def average(vector):
            return measure.cycle_average(time, table[vector], edges[0], edges[-1])

        points.append(Point(code=int(round(table["band_code"][-1])),
                            vctrl=average("v(vctrl)"),
                            freq=measure.frequency(edges),
                            amplitude=min(measure.swing(positive), measure.swing(negative)),
                            current=average("i(vivco)"),
                            vcm=0.5 * (average("v(osc_p)") + average("v(osc_n)"))))
    return points, tables


def _curve(points):
    return np.array([point.vctrl for point in points]), np.array([point.freq for point in points])


def _sweep(corner, folder, bands, count):
    if count < 5:
        raise ValueError("a tuning curve needs at least five control points")
    low, high = corner.window
    sweeps = {}
    for band in bands:
        points, _ = _points(corner, folder, f"osc_band{band}", count, first_code=band,
                            first_vctrl=low, vctrl_step=(high - low) / (count - 1))
        if any(point.code != band for point in points):
            raise SimulationError(f"band {band} ran with another code")
        sweeps[band] = points
        print(f"band {band}: {points[0].freq / 1e9:.4f} GHz at {points[0].vctrl:.2f} V down to "
              f"{points[-1].freq / 1e9:.4f} GHz at {points[-1].vctrl:.2f} V", flush=True)
    return sweeps


def tuning_curves(corner, folder, bands=range(8), points=CURVE_POINTS):
    """Tuning curve of each band over the window of a nerquad.spice.Corner.

    Every point starts from its own operating point, so the slow bias nodes
    hold no history. Returns {band: (vctrl in V, frequency in Hz)} with
    vctrl rising.
    """
    return {band: _curve(row) for band, row in _sweep(corner, folder, bands, points).items()}


def _probe(corner, folder, band, estimate, tank=False):
    """Probe one band at a lock estimate and either side of it.

    Returns the lock vctrl, the signed gain there in Hz/V, the points and their tables.
    """
    points, tables = _points(corner, folder, f"osc_lock{band}", 3, tank=tank, first_code=band,
                             first_vctrl=estimate - PROBE, vctrl_step=PROBE)
    volts, freq = _curve(points)
    fit = np.polyfit(volts - estimate, freq - F_LOCK, 2)
    roots = np.roots(fit)
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise SimulationError(f"band {band} does not reach {F_LOCK / 1e9:.2f} GHz near {estimate:.3f} V")
    offset = roots[np.argmin(np.abs(roots))]
    if abs(offset) > PROBE:
        raise SimulationError(f"band {band} reaches {F_LOCK / 1e9:.2f} GHz outside its probe")
    return estimate + offset, 2 * fit[0] * offset + fit[1], points, tables


def oscillator_gain(corner, folder):
    """(band, vctrl at 2.4 GHz, gain in Hz/V) for the band whose lock point lies nearest the window centre.

    One deck runs every band at two control points either side of the window
    centre and estimates each lock point, and a second one probes the chosen
    band around its estimate. The gain is signed, so it is negative because
    the frequency falls as vctrl rises.
    """
    low, high = corner.window
    centre = 0.5 * (low + high)
    print("oscillator gain: each band either side of the window centre", flush=True)
    points, _ = _points(corner, folder, "osc_bands", 16, first_code=0, code_step=1, code_repeat=2,
                        first_vctrl=centre - PROBE, vctrl_alternate=2 * PROBE)
    estimates = {}
    for band in range(8):
        below, above = points[2 * band], points[2 * band + 1]
        if below.code != band or above.code != band:
            raise SimulationError(f"points {2 * band} and {2 * band + 1} ran codes {below.code} and {above.code}")
        slope = (above.freq - below.freq) / (above.vctrl - below.vctrl)
        if slope >= 0:
            raise SimulationError(f"band {band} does not tune down near the window centre")
        point = below.vctrl + (F_LOCK - below.freq) / slope
        estimates[band] = point if low <= point <= high else None
    band = nearest_centre(estimates, (low, high))
    vctrl, gain, _, _ = _probe(corner, folder, band, estimates[band])
    print(f"oscillator gain: band {band} locks at {vctrl:.3f} V with {gain / 1e6:.1f} MHz/V", flush=True)
    return int(band), float(vctrl), float(gain)


DIVIDER_DECK = """* Nerquad divider input capacitance
.param vcm=0.9 fac=2.4g

* supply, bias and the consumers of its outputs
vsupply vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en ibias_vco ibias_div ibias_bufi ibias_bufq icp vpark bias
xmvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufi ibias_bufi ibias_bufi 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbufq ibias_bufq ibias_bufq 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* divider driven differentially at the tank's common mode
xdiv vdd 0 osc_p osc_n i_p i_n q_p q_n ibias_div cml_div2
cip i_p 0 20f
cin i_n 0 20f
cqp q_p 0 20f
cqn q_n 0 20f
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
    """Differential input capacitance of cml_div2 at the tank's common mode, small signal."""
    folder = pathlib.Path(folder)
    template = folder / "osc_divider_template.sp"
    template.write_text(DIVIDER_DECK)
    output = folder / "osc_divider.txt"
    if output.exists():
        output.unlink()
    run(render(template, corner, {"vcm": vcm, "fac": F_LOCK}), "osc_divider", folder)
    table = read_table(output)
    return float(table["divider"][0]) / (2 * 2 * np.pi * F_LOCK)


def _tank(corner, folder, table, freq, vcm):
    """Differential tank capacitance by part at the lock point.

    Each part's capacitance is the imaginary part of its current over the
    tank voltage at the oscillation tone, from the same transient. The total
    is what resonates with the coil, the divider's share comes from .ac at
    the tank's common mode, and the devices are what is left. The MIM share
    is the energy stored in the MIMs over that of the whole tank, so it
    tells how strongly the frequency follows the MIM corner.
    """
    time = table["time"]
    inside = time >= SETTLE
    omega = 2 * np.pi * freq

    def tone(name):
        return measure.phasor(time[inside], table[name][inside], freq)

    differential = tone("v(osc_p)") - tone("v(osc_n)")

    def capacitance(plus, minus):
        return float(np.imag((sum(map(tone, plus)) - sum(map(tone, minus))) / differential) / (2 * omega))

    coil = tone("l.xcoil.l1#branch")
    bank_p = [f"@c.xvco.{unit}.xcp.c1[i]" for unit in BANK_UNITS]
    bank_n = [f"@c.xvco.{unit}.xcn.c1[i]" for unit in BANK_UNITS]
    parts = {"coil": float(np.imag(differential / coil) / omega),
             "total": float(-np.imag(coil / differential) / omega),
             "varactor": capacitance(["@c.xvco.xcvp.c1[i]"], ["@c.xvco.xcvn.c1[i]"]),
             "bank": capacitance(bank_p, bank_n),
             "load": capacitance(["@c.xvco.cwirep[i]", "@c.xcoil.coxp[i]"], ["@c.xvco.cwiren[i]", "@c.xcoil.coxn[i]"])
             + _divider_capacitance(corner, folder, vcm)}
    parts["devices"] = parts["total"] - parts["varactor"] - parts["bank"] - parts["load"]

    mims = [("v(osc_p)", "v(xvco.gate_p)", "@c.xvco.xcvp.c1[i]"), ("v(osc_n)", "v(xvco.gate_n)", "@c.xvco.xcvn.c1[i]")]
    for unit in BANK_UNITS:
        mims.append(("v(osc_p)", f"v(xvco.{unit}.plate_p)", f"@c.xvco.{unit}.xcp.c1[i]"))
        mims.append(("v(osc_n)", f"v(xvco.{unit}.plate_n)", f"@c.xvco.{unit}.xcn.c1[i]"))
    mim = sum(measure.stored_energy(tone(top) - tone(bottom), tone(current), freq) for top, bottom, current in mims)
    parts["mim_pct"] = 100 * mim / (parts["total"] * abs(differential) ** 2)
    return parts


def main(bench):
    corner = Corner()
    folder = corner.folder
    low, high = corner.window
    print(f"{bench} bench at {corner.name}: window {low:.2f} V to {high:.2f} V", flush=True)

    # measure every band over the window
    sweeps = _sweep(corner, folder, range(8), CURVE_POINTS)
    curves = {band: _curve(row) for band, row in sweeps.items()}
    frequencies = np.concatenate([freq for _, freq in curves.values()])
    overlap = measure.band_overlap_pct([(curves[band][1].min(), curves[band][1].max()) for band in range(8)])
    spread = max(measure.slope_spread_pct(volts, freq) for volts, freq in curves.values())
    amplitude = min(point.amplitude for row in sweeps.values() for point in row)

    # probe the lock point for its gain, tank and current
    estimates = {band: lock_point(volts, freq, F_LOCK, (low, high)) for band, (volts, freq) in curves.items()}
    band = nearest_centre(estimates, (low, high))
    print(f"lock: band {band} near {estimates[band]:.3f} V", flush=True)
    vctrl, gain, points, tables = _probe(corner, folder, band, estimates[band], tank=True)
    amplitude = min([amplitude] + [point.amplitude for point in points])
    lock = points[1]
    tank = _tank(corner, folder, tables[1], lock.freq, lock.vcm)

    # report
    emit("f_min_ghz", frequencies.min() / 1e9)
    emit("f_max_ghz", frequencies.max() / 1e9)
    emit("overlap_min_pct", overlap.min())
    emit("slope_spread_pct", spread)
    emit("kvco_mhz_per_v", abs(gain) / 1e6)
    emit("lock_band", band)
    emit("lock_vctrl_v", vctrl)
    emit("amplitude_min_v", amplitude)
    emit("tank_coil_nh", tank["coil"] * 1e9)
    emit("tank_total_ff", tank["total"] * 1e15)
    emit("tank_varactor_ff", tank["varactor"] * 1e15)
    emit("tank_bank_ff", tank["bank"] * 1e15)
    emit("tank_devices_ff", tank["devices"] * 1e15)
    emit("tank_load_ff", tank["load"] * 1e15)
    emit("tank_mim_pct", tank["mim_pct"])
    emit("vco_current_ma", lock.current * 1e3)
    return 0

"""Model bench: block characterisation and loop fit."""

import dataclasses
import pathlib
import sys

import numpy as np

from nerquad import measure, model, osc, spice

F_TARGET = 2.4e9
FIRST_CUT = model.Filter(10e3, 60e-12, 1.2e-12, 6e3, 1.2e-12)
FIT_BOUND = 0.05


@dataclasses.dataclass
class Characterisation:
    """What the model takes from the block benches at one corner."""

    corner: spice.Corner
    tunings: list
    pump: model.Pump
    vpark: float
    both_on: float
    band: int
    v_lock: float
    filter: model.Filter
    fit_error: float
    loop: model.Loop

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
    sweep = tables["up"]["v-sweep"]
    if sweep.size != tables["dn"]["v-sweep"].size or np.any(sweep != tables["dn"]["v-sweep"]):
        raise spice.SimulationError("the up and dn sweeps do not share their points")

    # The source's current runs into its positive node, vpump, so it is the pump's current into vpump
    return model.Pump(sweep, tables["up"]["i(vout)"], tables["dn"]["i(vout)"]), values["v(vpark)"]


def both_on_time(corner, folder):
    """PFD both-on time with reference and feedback edges together."""
    folder = pathlib.Path(folder)
    spice.run(spice.render("model_pfd", corner), "model_pfd", folder)
    table = spice.read_table(folder / "pfd_edges.txt")
    level = corner.vdd / 2
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.edge_times(table["time"], table[name], level, "rise", start=14e-9)
        falls = measure.edge_times(table["time"], table[name], level, "fall", start=14e-9)
        if rises.size < 2 or falls.size < 2:
            raise spice.SimulationError(f"{name} gave no pulses")
        widths += [fall - rise for rise, fall in zip(rises, falls[falls > rises[0]])]
    return float(np.mean(widths))


def filter_impedance(corner, folder, band, v_lock):
    """Input impedance and transimpedance of the filter with its real loads."""
    folder = pathlib.Path(folder)
    text = spice.render("model_filter", corner, params={"band": band, "vlock": v_lock})
    spice.run(text, "model_filter", folder)
    table = spice.read_table(folder / "filter_ac.txt")
    z_in = table["zin_re"] + 1j * table["zin_im"]
    z_trans = table["zt_re"] + 1j * table["zt_im"]
    return table["frequency"], z_in, z_trans


def characterise(corner, folder):
    """Measure the blocks at this corner and fit the loop model to them."""
    folder = pathlib.Path(folder)
    print(f"characterising at {corner.name}", flush=True)

    # Measure the oscillator, pump and detector
    curves = osc.tuning_curves(corner, folder / "osc")
    tunings = [model.Tuning(*curves[band]) for band in range(8)]
    pump, vpark = pump_currents(corner, folder / "pump")
    both_on = both_on_time(corner, folder / "pfd")

    # Pick the band as the band search will, then the lock point
    band = model.search_band(tunings, F_TARGET, vpark)
    v_lock = tunings[band].lock_point(F_TARGET)
    print(f"band {band}, lock at {v_lock:.3f} V", flush=True)

    # Fit the filter to its impedance with the real loads at the lock point, bounded near crossover
    freq, z_in, z_trans = filter_impedance(corner, folder / "filter", band, v_lock)
    measured = model.Loop(FIRST_CUT, pump, tunings[band], both_on=both_on)
    crossover, _ = model.margins(freq, measured.open_loop(freq, v_lock, transimpedance=z_trans))
    fitted, fit_error = model.fit_filter(freq, z_in, z_trans, FIRST_CUT, (crossover / 10, crossover * 10), FIT_BOUND)
    loop = model.Loop(fitted, pump, tunings[band], both_on=both_on)
    return Characterisation(corner, tunings, pump, vpark, both_on, band, v_lock,
                            fitted, fit_error, loop)


def report(result):
    """Print the model's figures for signoff."""
    bandwidth, margin = result.loop.bandwidth_and_margin(result.v_lock)
    icp = result.pump.icp(result.v_lock)
    up, dn = result.pump.up(result.v_lock), result.pump.dn(result.v_lock)
    spice.emit("bandwidth_mhz", bandwidth / 1e6)
    spice.emit("phase_margin_deg", margin)
    spice.emit("icp_r1_v", icp * result.filter.r1)
    spice.emit("icp_ua", icp * 1e6)
    spice.emit("pump_mismatch_pct", 100 * (up + dn) / icp)
    spice.emit("kvco_mhz_per_v", result.loop.kvco(result.v_lock) / 1e6)
    spice.emit("lock_band", result.band)
    spice.emit("lock_vctrl_v", result.v_lock)
    spice.emit("lock_window_pct", 100 * result.window_position)
    spice.emit("vpark_v", result.vpark)
    spice.emit("both_on_ns", result.both_on * 1e9)
    for name, value, scale in zip(("r1_kohm", "c1_pf", "c2_pf", "r3_kohm", "c3_pf"),
                                  result.filter.values(), (1e-3, 1e12, 1e12, 1e-3, 1e12)):
        spice.emit(name, value * scale)
    spice.emit("filter_fit_error_pct", 100 * result.fit_error)

    # Step response of the event-driven model
    step = 300e-12
    times, errors = model.phase_step_response(result.loop, step, cycles=200, v_lock=result.v_lock)
    outside = np.nonzero(np.abs(errors) > 0.05 * step)[0]
    if outside.size and outside[-1] + 1 >= times.size:
        raise model.ModelError("the step response does not settle within 5% in 200 cycles")
    spice.emit("step_settle_ns", (times[outside[-1] + 1] if outside.size else times[0]) * 1e9)


def main(bench):
    corner = spice.Corner()
    try:
        result = characterise(corner, corner.folder)
        report(result)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0

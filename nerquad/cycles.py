"""Cycles bench: ten reference cycles of the whole transistor deck, started in lock."""

import pathlib
import sys

import numpy as np

from nerquad import measure, osc, settle, spice

TOP = "spice/nerquad_pll.spice"
RATIO = 24
RELEASE = 15e-9
OFFSET = 100e-12
CYCLES = 10
SAVED = ("v(xpll.ref)", "v(xpll.fb)", "v(xpll.osc_p)", "v(xpll.osc_n)", "v(xpll.xlf.c1top)")

# A step of C1 below 0.2 mV counts as no net charge. Ten cycles from a 100 ps offset move it by a few mV.
NO_CHARGE_V = 0.2e-3



def figures(corner, table, gain):
    """Divide ratio, correction sign and the offsets at the first and last reference edges."""
    missing = [name for name in SAVED if name not in table]
    if missing:
        raise spice.SimulationError(f"the cycles deck does not save {', '.join(missing)}")
    time = table["time"]
    level = corner.vdd / 2
    feedback = measure.edge_times(time, table["v(xpll.fb)"], level, "rise")
    oscillator = measure.edge_times(time, table["v(xpll.osc_p)"] - table["v(xpll.osc_n)"], 0.0, "rise")
    reference = measure.edge_times(time, table["v(xpll.ref)"], level, "rise")
    if reference.size < CYCLES:
        raise measure.MeasurementError(f"{reference.size} reference edges, {CYCLES} expected")
    counts = measure.cycles_per_period(oscillator, feedback)
    ratio = measure.worst(counts, key=lambda count: abs(count - RATIO))

    # Compare the filter's charge before the first reference edge with its charge at the end
    edges, errors = measure.paired_phase_errors(reference, feedback)
    if edges.size < CYCLES or edges[0] != reference[0]:
        raise measure.MeasurementError("a reference edge in the ten cycles has no feedback edge")
    before = float(np.interp(reference[0] - 1e-9, time, table["v(xpll.xlf.c1top)"]))
    step = float(table["v(xpll.xlf.c1top)"][-1]) - before
    sign = measure.correction_sign(step, gain, errors[0], NO_CHARGE_V)
    return ratio, counts, sign, errors[0], errors[CYCLES - 1], step


def main(bench):
    corner = spice.Corner()
    folder = corner.folder
    try:
        band, v_lock, gain = osc.oscillator_gain(corner, folder / "osc")
        _, _, delay = settle.edge_fit(corner, folder / "fit")
        lead = OFFSET + delay + 150e-12
        params = {"band": band, "vlock": v_lock, "trel": RELEASE, "lead": lead, "cycles": CYCLES,
                  "tmax": osc.MAX_STEP}
        before = spice.child_cpu()
        spice.run(spice.render("cycles", corner, params=params, includes=[TOP]), "cycles", folder / "cycles")
        cpu = spice.child_cpu() - before
        table = spice.read_table(folder / "cycles" / "cycles_waves.txt")
        ratio, counts, sign, first, last, step = figures(corner, table, gain)
        print(f"band {band} at {v_lock:.3f} V, {gain / 1e6:.1f} MHz/V; oscillator cycles per feedback cycle "
              f"{', '.join(str(int(count)) for count in counts)}; C1 moved {step * 1e3:.2f} mV", flush=True)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        return 1

    spice.emit("divide_ratio", ratio)
    spice.emit("correction_sign", sign)
    spice.emit("initial_offset_ps", first * 1e12)
    spice.emit("final_offset_ps", last * 1e12)
    spice.emit("c1_step_mv", step * 1e3)
    spice.emit("ngspice_cpu_s", cpu)
    return 0

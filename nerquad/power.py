"""Power bench: supply power of each block in lock."""

import argparse
import sys

import numpy as np

from nerquad import loop, measure, osc, spice

BLOCKS = ("rx", "pfd", "cp", "lf", "vco", "div", "bufi", "bufq", "tspc1", "tspc2", "div3", "tspcq", "bias")
NAMES = {"rx": "ref_rx", "pfd": "pfd", "cp": "charge_pump", "lf": "loop_filter", "vco": "vco", "div": "cml_div2",
         "bufi": "out_buffer_i", "bufq": "out_buffer_q", "tspc1": "tspc_div2_1", "tspc2": "tspc_div2_2",
         "div3": "div3", "tspcq": "tspc_div2_q", "bias": "bias"}

# Lock band and vctrl that the model bench printed in the CI run of commit 4939ba2, with the divider extracted.
# The run measures the deck's own oscillator there and moves its start to 2.4 GHz.
LOCK_POINTS = {"tt": (3, 0.835), "ss_hot": (2, 0.769), "ff_cold": (5, 0.967)}

RELEASE = 3e-9
PRERUN_SOURCE = 2e-9
PRERUN = 27e-9
HELD_SPAN = 15e-9
GAIN_STEP = 0.04
# Reference at the detector this long after the first feedback edge, zero because the loop holds it within
# a few picoseconds in lock
OFFSET = 0.0
RUN = 75e-9
WINDOW = 50e-9
F_REF = loop.F_REF
F_CLOCK = loop.F_CLOCK


def _deck(corner, band, v_lock, tref, tstop, clear=0):
    params = {"band": band, "vlock": v_lock, "trel": RELEASE, "tref": tref,
              "tstop": tstop, "tmax": osc.MAX_STEP, "clear": clear}
    return spice.render("power", corner, params=params)


def lock_point(corner, band=None, vctrl=None):
    """Band and vctrl from the arguments, or else from the CI run's model bench at this corner."""
    if band is not None and vctrl is not None:
        return band, vctrl, "arguments"
    if corner.name not in LOCK_POINTS:
        raise spice.SimulationError(f"no lock point stored for {corner.name}; give --band and --vctrl")
    stored_band, stored_vctrl = LOCK_POINTS[corner.name]
    return (stored_band if band is None else band, stored_vctrl if vctrl is None else vctrl,
            "the CI run's model bench")


def place_reference(corner, folder, band, v_lock):
    """Reference source edge time that puts the reference OFFSET after the first feedback edge, and the
    oscillator's frequency and mean vctrl over the last HELD_SPAN, from a short run with the detector held clear."""
    level = corner.vdd / 2
    spice.run(_deck(corner, band, v_lock, PRERUN_SOURCE, RELEASE + PRERUN, clear=1), "power_first_edge", folder)
    table = spice.read_table(folder / "power_waves.txt")
    feedback = measure.edge_times(table["time"], table["v(fb)"], level, "rise", start=RELEASE)
    if feedback.size == 0:
        raise spice.SimulationError("no feedback edge after reset release")
    starts = PRERUN_SOURCE + np.arange(int((RELEASE + PRERUN - PRERUN_SOURCE) * F_REF) + 1) / F_REF
    reference = measure.edge_times(table["time"], table["v(ref)"], level, "rise", start=PRERUN_SOURCE)
    tref = loop.reference_time(feedback[0], starts, reference, offset=OFFSET)

    f_held, v_held = loop.held_frequency(table, level, RELEASE + PRERUN - HELD_SPAN, vctrl="v(vctrl)")
    print(f"first feedback edge {feedback[0] * 1e9:.3f} ns, reference source edge at {tref * 1e9:.3f} ns, "
          f"oscillator {f_held / 1e9:.6f} GHz at {v_held:.4f} V", flush=True)
    return tref, f_held, v_held


def start_vctrl(corner, folder, band, f_held, v_held):
    """vctrl at which the deck's oscillator runs at 2.4 GHz, one secant step from the held point.

    The slope comes from two short starts of the osc deck GAIN_STEP either
    side of the held vctrl, so it holds the drawn divider's load as this
    deck does.
    """
    low = osc.start_frequency(corner, folder, band, v_held - GAIN_STEP)
    high = osc.start_frequency(corner, folder, band, v_held + GAIN_STEP)
    gain = (high - low) / (2 * GAIN_STEP)
    if gain <= 0:
        raise measure.MeasurementError(f"band {band} falls with vctrl near {v_held:.3f} V")
    v_start = v_held + (osc.F_LOCK - f_held) / gain
    print(f"oscillator {(f_held / osc.F_LOCK - 1) * 1e6:+.0f} ppm at {v_held:.4f} V, {gain / 1e6:.1f} MHz/V, "
          f"start at {v_start:.4f} V", flush=True)
    return v_start


def block_power(corner, table, start, stop):
    """Average power of each block and of the supply from start to stop, in W."""
    missing = [f"i(v{block})" for block in BLOCKS + ("sup",) if f"i(v{block})" not in table]
    if missing:
        raise spice.SimulationError(f"the power deck does not save {', '.join(missing)}")
    power = {block: measure.cycle_average(table["time"], table[f"i(v{block})"], start, stop) * corner.vdd
             for block in BLOCKS}
    total = -measure.cycle_average(table["time"], table["i(vsup)"], start, stop) * corner.vdd
    return power, total


def lock_state(corner, table, start, stop):
    """Phase errors at the detector and the clock's offset from 1.2 GHz over the window."""
    level = corner.vdd / 2
    reference = measure.edge_times(table["time"], table["v(ref)"], level, "rise", start=start)
    feedback = measure.edge_times(table["time"], table["v(fb)"], level, "rise", start=start - 2e-9)
    clock = measure.edge_times(table["time"], table["v(clk_i)"], level, "rise", start=start)
    _, errors = measure.paired_phase_errors(reference[reference <= stop - 0.5 / F_REF], feedback)
    return errors, measure.frequency_error_ppm(clock, F_CLOCK)


def main(bench, *argv):
    parser = argparse.ArgumentParser(prog=f"python3 -m nerquad {bench}")
    parser.add_argument("--band", type=int, help="band code in lock")
    parser.add_argument("--vctrl", type=float, help="vctrl in lock, V")
    args = parser.parse_args(argv)

    corner = spice.Corner()
    folder = corner.folder / "power"
    try:
        band, v_lock, source = lock_point(corner, args.band, args.vctrl)
        print(f"band {band} at {v_lock:.3f} V from {source}", flush=True)
        before = spice.child_cpu()

        # Place the reference on the first feedback edge, start where the oscillator runs at 2.4 GHz, and
        # run the closed loop
        tref, f_held, v_held = place_reference(corner, folder, band, v_lock)
        v_start = start_vctrl(corner, folder / "gain", band, f_held, v_held)
        spice.run(_deck(corner, band, v_start, tref, tref + RUN), "power", folder)
        cpu = spice.child_cpu() - before
        table = spice.read_table(folder / "power_waves.txt")
        stop = float(table["time"][-1])
        start = stop - WINDOW
        power, total = block_power(corner, table, start, stop)
        errors, ppm = lock_state(corner, table, start, stop)
        vctrl = measure.cycle_average(table["time"], table["v(vctrl)"], start, stop)
        print(f"over {start * 1e9:.1f} to {stop * 1e9:.1f} ns: phase errors "
              f"{', '.join(f'{error * 1e12:+.1f}' for error in errors)} ps, clk_i {ppm:+.0f} ppm, "
              f"vctrl {vctrl:.4f} V", flush=True)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"power bench failed: {error}", file=sys.stderr)
        return 1

    # Round to 0.1 uW, because the loop filter's supply carries only leakage and prints as noise
    for block in BLOCKS:
        spice.emit(f"power_{NAMES[block]}_mw", round(power[block] * 1e3, 4) + 0.0)
    spice.emit("power_blocks_mw", sum(power.values()) * 1e3)
    spice.emit("power_mw", total * 1e3)
    spice.emit("band", band)
    spice.emit("lock_vctrl_v", v_lock)
    spice.emit("start_vctrl_v", v_start)
    spice.emit("window_vctrl_v", vctrl)
    spice.emit("window_phase_error_ps", float(np.max(np.abs(errors))) * 1e12)
    spice.emit("window_clock_ppm", ppm)
    spice.emit("ngspice_cpu_s", cpu)
    return 0

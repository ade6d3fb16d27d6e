"""Loop closure at tt with behavioural blocks swapped for transistors one at a time."""

import os
import pathlib
import sys

from nerquad import loop, measure, spice

BLOCKS = ["loop_filter", "bias", "pfd", "charge_pump", "ref_rx", "div3", "tspc_div2",
          "out_buffer", "cml_div2", "vco", "coil"]

STOP = 2e-6

# Behavioural tuning law, as in spice/behavioural/vco.spice
F0, KVCO, BAND_STEP, VMID = 2.374e9, 72e6, 0.015, 0.9

HEADER = """* tt for the swap runs
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
"""


def behavioural_lock_point(band):
    """vctrl at 2.4 GHz for the behavioural oscillator."""
    return VMID + (2.4e9 - F0 * (1 + BAND_STEP * (3.5 - band))) / KVCO


def step(folder, transistors, band, v_lock):
    """One closure with the named blocks as transistors and the rest behavioural."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(HEADER.format(pdk=os.environ.get("PDK_ROOT", "/opt/pdk")))
    parts = []
    for block in BLOCKS:
        source = spice.ROOT / "spice" / (f"{block}.spice" if block in transistors
                                         else f"behavioural/{block}.spice")
        parts.append(source.read_text())
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    parts.append(kit.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    corner = spice.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt",
                           "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
    tref, _, _ = loop.place_reference(corner, folder, band, v_lock)
    table, cpu = loop.transistor_run(corner, folder, band, v_lock, tref, STOP)
    _, _, errors, lock_phase, ppm, power = loop.lock_figures(corner, table, STOP)
    return errors[0], lock_phase, ppm, power, cpu


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m nerquad.swap FOLDER BAND [VLOCK] BLOCK ...", file=sys.stderr)
        return 2
    folder, band = pathlib.Path(argv[1]), int(argv[2])
    rest = argv[3:]
    try:
        v_lock = float(rest[0])
        rest = rest[1:]
    except (IndexError, ValueError):
        v_lock = behavioural_lock_point(band)
    unknown = [block for block in rest if block not in BLOCKS]
    if unknown:
        print(f"unknown blocks: {unknown}", file=sys.stderr)
        return 2
    print(f"transistors: {', '.join(rest) or 'none'}; band {band}, vctrl {v_lock:.3f} V", flush=True)
    try:
        offset, lock_phase, ppm, power, cpu = step(folder, rest, band, v_lock)
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"swap run failed: {error}", file=sys.stderr)
        return 1
    print(f"initial offset {offset * 1e12:.0f} ps, lock phase {lock_phase * 1e12:.1f} ps, "
          f"frequency {ppm:.1f} ppm, power {power * 1e3:.2f} mW, ngspice {cpu:.0f} CPU s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

# Cold start run

import os

import cocotb

from cocotb.utils import get_sim_time

from harness import CAL_FAIL, CALIBRATION_CYCLES, LOCK, CaseStopped, Harness, Record, delayed, load_case


@cocotb.test()
async def cold_start(dut):
    # clk_cfg and en follow the reference, so the oscillator's start moves with it
    phase = float(os.environ.get("NERQUAD_REF_PHASE", "0"))
    record = Record("cold_start")
    harness = Harness(dut, delayed(load_case(), phase), record, ref_phase=phase)
    harness.start()
    await harness.reset()
    # Bounded by clk_cfg cycles, as every wait of the logic bench
    # A plant that leaves its model stops the run, which then ends without lock.
    status = 0
    try:
        status = await harness.calibrate(int(os.environ.get("NERQUAD_CYCLES", CALIBRATION_CYCLES)))
    except CaseStopped:
        record.stopped = round((get_sim_time("ns") - record.started) / 1e3, 3)

    # Lock as the pin shows it, with vctrl where it rose
    sample = harness.first(lambda s: s.lock, after=harness.release)
    locked = bool(status & LOCK) and sample is not None and harness.last.lock
    if sample is not None:
        record.check(harness.low <= sample.vctrl <= harness.high,
                     f"vctrl {sample.vctrl:.3f} V at lock lies outside the window")
    record.note("locked", locked)
    record.note("lock_time_s", sample.time - harness.release if sample is not None else None)
    record.note("band", harness.last.band)
    record.note("vctrl", sample.vctrl if sample is not None else harness.last.vctrl)
    record.note("cal_fail", bool(status & CAL_FAIL))
    harness.stop()
    record.write()

"""Cold start of the calibration logic around the plant, for the model bench."""

import dataclasses
import math
import pathlib

from nerquad import icarus
from nerquad.logic import read_results


@dataclasses.dataclass
class ColdStart:
    locked: bool
    lock_time_s: float
    band: int
    vctrl: float
    cal_fail: bool
    failures: tuple = ()


def cold_start(case, folder, ref_phase=0.0, cycles=None):
    """Release reset with the plant from case and run to lock, cal_fail or cycles clk_cfg cycles.

    ref_phase places the first reference edge and delays the oscillator's
    start by the same share of a reference period, because clk_cfg and en
    follow the reference and the phase would otherwise move nothing. locked needs the lock pin held at the end with vctrl inside the control
    window when it rose; lock_time_s runs from reset release and is NaN
    without lock. cycles defaults to the harness's bound on a whole
    calibration (search, two lock waits at LOCK_COUNT 255 and the park). Raises icarus.SimulationError when Icarus or cocotb cannot run.
    """
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_path = folder / "cold_start_case.json"
    case.save(case_path)
    results = folder / "cold_start.jsonl"
    results.unlink(missing_ok=True)
    environment = {"NERQUAD_CASE": str(case_path), "NERQUAD_RESULTS": str(results),
                   "NERQUAD_REF_PHASE": repr(float(ref_phase))}
    if cycles is not None:
        environment["NERQUAD_CYCLES"] = str(int(cycles))

    runner = icarus.build(folder / "sim")
    tests, failed = icarus.run(runner, folder / "sim", "cold_start_run", environment)
    if tests != 1 or failed:
        raise icarus.SimulationError(f"the cold start did not run, see {folder / 'sim' / 'cold_start_run.log'}")
    notes = read_results(results, ("cold_start",))["cold_start"]
    failures = tuple(notes["failures"])
    notes = notes["notes"]
    locked = bool(notes["locked"]) and not failures
    return ColdStart(locked=locked,
                     lock_time_s=notes["lock_time_s"] if locked else math.nan,
                     band=int(notes["band"]), vctrl=float(notes["vctrl"]),
                     cal_fail=bool(notes["cal_fail"]), failures=failures)

"""Logic bench: the calibration logic in Icarus under cocotb, closed around the plant."""

import json
import os
import pathlib
import sys
import time

from nerquad import icarus

CASE = icarus.ROOT / "tests" / "cases" / "plant_tt.json"
CASES = ("cold_start", "phase_sweep", "no_band", "lock_count_255", "lock_count_1", "lock_count_wait",
         "lock_count_lowered", "reference_lost", "enable_low_return", "manual_band", "auto_recal", "registers")


class ResultError(ValueError):
    """The results file is missing, garbled or short of a case."""


def read_results(path, expected):
    """One record for each expected case, from the JSON lines that the cocotb tests append."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ResultError(f"no results file {path}")
    records = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name = record["case"]
            failures = record["failures"]
        except (ValueError, KeyError, TypeError) as error:
            raise ResultError(f"{path}, line {number}: {error}") from error
        if not isinstance(failures, list) or record.get("finished") is not True:
            raise ResultError(f"{path}, line {number}: case {name} did not finish")
        if record.get("stopped") is not None and not failures:
            raise ResultError(f"{path}, line {number}: case {name} stopped early without a failure")
        if name in records:
            raise ResultError(f"{path}: case {name} written twice")
        records[name] = record
    missing = [name for name in expected if name not in records]
    if missing:
        raise ResultError(f"{path}: no result for {', '.join(missing)}")
    extra = [name for name in records if name not in expected]
    if extra:
        raise ResultError(f"{path}: unexpected cases {', '.join(extra)}")
    unknown = records.get("reset", {}).get("unknown_outputs", 0)
    if "reset" in expected and not (isinstance(unknown, int) and unknown >= 0):
        raise ResultError(f"{path}: unknown_outputs of the reset test is {unknown!r}")
    return records


def run_bench(folder):
    """Run the reset test and the cases; return their records."""
    if not CASE.is_file():
        raise ResultError(f"no plant case {CASE}")
    folder = pathlib.Path(folder).resolve()
    results = folder / "results.jsonl"
    results.unlink(missing_ok=True)
    environment = {"NERQUAD_CASE": str(CASE), "NERQUAD_RESULTS": str(results)}

    print("building the logic in Icarus", flush=True)
    runner = icarus.build(folder / "sim")
    for module, count in (("reset", 1), ("cases", len(CASES))):
        print(f"running {module}", flush=True)
        tests, failed = icarus.run(runner, folder / "sim", module, environment)
        if tests != count or failed:
            raise icarus.SimulationError(f"{module}: {failed} of {tests} cocotb tests failed to run, "
                                         f"{count} expected, see {folder / 'sim' / module}.log")
    return read_results(results, ("reset",) + CASES)


def main(name="logic"):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.process_time()
    try:
        records = run_bench(folder)
    except (icarus.SimulationError, ResultError) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        return 1

    # Report each case
    failures = 0
    for case, record in records.items():
        failures += len(record["failures"])
        stopped = record.get("stopped")
        print(f"case {case}: {record.get('checks', record.get('samples'))} checks, "
              f"{len(record['failures'])} failed"
              + ("" if stopped is None else f", stopped {stopped} us into the case, after its first failure"))
        for message in record["failures"]:
            print(f"  {message}")
    children = os.times()
    print(f"CPU time {time.process_time() - started + children.children_user + children.children_system:.1f} s")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {records['reset']['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

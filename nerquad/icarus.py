"""Icarus and cocotb runs of the calibration logic."""

import os
import pathlib
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "nerquad_logic"


class SimulationError(RuntimeError):
    """Icarus or cocotb did not run, or a test did not finish."""


def _runner():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SimulationError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SimulationError(f"cocotb is not installed: {error}") from error
    return get_runner("icarus")


def _paths():
    # The simulator's Python takes its path from this process.
    for path in (str(ROOT), str(ROOT / "verif")):
        if path not in sys.path:
            sys.path.insert(0, path)


def build(folder, sources=None):
    """Compile the RTL into folder and return the runner."""
    sources = RTL if sources is None else sources
    if not sources:
        raise SimulationError(f"no SystemVerilog in {ROOT / 'rtl'}")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"Icarus could not build the logic, see {folder / 'build.log'}") from error
    return runner


def run(runner, folder, module, environment):
    """Run one cocotb module on the built logic; return (tests, failed)."""
    from cocotb_tools.runner import get_results

    # The plant's small matrix steps run far slower spread over threads
    for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
        os.environ.setdefault(variable, "1")

    # The tests use no assert, and rewriting every imported module for one
    # costs about 7 s of start-up
    os.environ.setdefault("COCOTB_REWRITE_ASSERTION_FILES", "")
    _paths()
    folder = pathlib.Path(folder).resolve()
    log = folder / f"{module}.log"
    results = folder / f"{module}.xml"
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, test_dir=folder,
                    results_xml=str(results), extra_env=environment,
                    timescale=("1ns", "1ps"), log_file=log)
    except (RuntimeError, SystemExit) as error:
        raise SimulationError(f"cocotb run {module} crashed, see {log}") from error
    try:
        return get_results(results)
    except RuntimeError as error:
        raise SimulationError(f"cocotb left no results for {module}, see {log}") from error

"""Flow bench: the calibration logic through the kit's stock OpenROAD flow."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
RUN = ROOT / "flow" / "run.sh"
RESULTS = pathlib.Path("results") / "sky130hd" / "nerquad_logic" / "base"
ROUTE_LOG = pathlib.Path("logs") / "sky130hd" / "nerquad_logic" / "base" / "5_2_route.json"
REPORT = "nerquad_logic.rpt"
ROUTE_METRIC = "detailedroute__route__drc_errors"
SIGNED_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"

# A worst slack this large means that no path was timed at all
UNCONSTRAINED_NS = 1e3

NUMBER = r"(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)"
PATTERNS = {
    "corners": re.compile(rf"corner (\w+) setup_slack_ns {NUMBER} hold_slack_ns {NUMBER}"),
    "cells": re.compile(r"cells ([0-9]+)"),
    "core_area_um2": re.compile(rf"core_area_um2 {NUMBER}"),
    "power": re.compile(rf"power (\w+) ref_ok_steady_mw {NUMBER} ref_ok_clocked_mw {NUMBER}"),
}


class ReportError(ValueError):
    """A flow report is missing, garbled or short of a line."""


class FlowError(RuntimeError):
    """The flow stopped before its reports were written."""


def finite(text, path, number):
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{path}, line {number}: {text} is not a finite number")
    return value


def read_text(path, what):
    """Text of a file that the flow must have written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"no {what} {path}")
    return path, path.read_text()


def read_report(path):
    """Slack at each corner, cells, core area and power from the report of flow/report.tcl."""
    path, text = read_text(path, "report")
    report = {"corners": {}, "power": {}}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        for key, pattern in PATTERNS.items():
            match = pattern.fullmatch(line.strip())
            if match:
                break
        else:
            raise ReportError(f"{path}, line {number}: cannot read {line.strip()!r}")

        # Keep each line once
        if key in ("corners", "power"):
            table, name = report[key], match.group(1)
        else:
            table, name = report, key
        if name in table:
            raise ReportError(f"{path}, line {number}: {name} written twice")
        if key == "corners":
            setup, hold = (finite(match.group(index), path, number) for index in (2, 3))
            if max(abs(setup), abs(hold)) >= UNCONSTRAINED_NS:
                raise ReportError(f"{path}, line {number}: corner {name} has no timed path")
            table[name] = {"setup_ns": setup, "hold_ns": hold}
        elif key == "power":
            table[name] = {"steady_mw": finite(match.group(2), path, number),
                           "clocked_mw": finite(match.group(3), path, number)}
        elif key == "cells":
            table[name] = int(match.group(1))
        else:
            table[name] = finite(match.group(1), path, number)

    missing = [f"corner {name}" for name in SIGNED_CORNERS if name not in report["corners"]]
    missing += [key for key in ("cells", "core_area_um2") if key not in report]
    if POWER_CORNER not in report["power"]:
        missing.append(f"power {POWER_CORNER}")
    if missing:
        raise ReportError(f"{path}: no line for {', '.join(missing)}")
    return report


def read_route_violations(path):
    """Violations left by the detailed router, from the flow's metrics of its route step."""
    path, text = read_text(path, "route metrics")
    try:
        count = json.loads(text)[ROUTE_METRIC]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: no {ROUTE_METRIC} ({error})") from error
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{path}: {ROUTE_METRIC} is {count!r}, not a count")
    return count


def figures(report, violations):
    """The bench's figures: worst slack over the signed corners and power at the typical corner."""
    corners = [report["corners"][name] for name in SIGNED_CORNERS]
    return {
        "route_violations": violations,
        "setup_slack_ns": min(corner["setup_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_ns"] for corner in corners),
        "power_mw": report["power"][POWER_CORNER]["steady_mw"],
    }


def run_flow(folder):
    """Run flow/run.sh into the folder and read its reports."""
    log = folder / "run.log"
    print(f"running {RUN} into {folder}, log in {log}", flush=True)
    with open(log, "w") as output:
        status = subprocess.run(["bash", str(RUN), str(folder)], cwd=ROOT, stdout=output,
                                stderr=subprocess.STDOUT).returncode
    if status:
        raise FlowError(f"{RUN.name} exited with {status}, see {log}")
    return read_report(folder / REPORT), read_route_violations(folder / ROUTE_LOG)


def main(name="flow"):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        report, violations = run_flow(folder)
    except (FlowError, ReportError, OSError) as error:
        print(f"flow bench did not run: {error}", file=sys.stderr)
        return 1

    # Report each corner, the size and the power
    for corner, slack in report["corners"].items():
        role = "signed" if corner in SIGNED_CORNERS else "shown only"
        print(f"{corner} corner ({role}): setup slack {slack['setup_ns']:.3f} ns, hold slack {slack['hold_ns']:.3f} ns")
    print(f"{report['cells']} cells without taps and fill, core area {report['core_area_um2']:.1f} um2")
    power = report["power"][POWER_CORNER]
    print(f"power at the {POWER_CORNER} corner: {power['steady_mw']:.4f} mW with ref_ok held high, "
          f"{power['clocked_mw']:.4f} mW with ref_ok clocked at 50 MHz")
    children = os.times()
    print(f"wall time {time.time() - started:.0f} s, CPU time {children.children_user + children.children_system:.0f} s")
    for key, value in figures(report, violations).items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

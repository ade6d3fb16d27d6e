# Flow bench tests: report and route metrics parsing, the bench's figures and exit

import shutil

import pytest

from nerquad import flow
from nerquad.flow import ReportError, figures, read_report, read_route_violations

CASES = flow.ROOT / "tests" / "cases" / "flow"
GOOD = (CASES / "nerquad_logic.rpt").read_text()


def write(path, text):
    path.write_text(text)
    return path


# Timing and power report

def test_report_gives_each_corner_cells_area_and_power():
    print("hand-written report with three corners")
    report = read_report(CASES / "nerquad_logic.rpt")
    assert report["corners"]["slow"] == {"setup_ns": 11.25, "hold_ns": 0.41}
    assert report["corners"]["fast"]["hold_ns"] == 0.18
    assert report["cells"] == 780
    assert report["core_area_um2"] == 22915.7
    assert report["power"]["typical"] == {"steady_mw": 0.64, "clocked_mw": 0.76}


def test_figures_take_the_worst_signed_corner_and_typical_power():
    print("the typical corner's lower hold slack must not count")
    values = figures(read_report(CASES / "nerquad_logic.rpt"), 0)
    assert values == {"route_violations": 0, "setup_slack_ns": 11.25, "hold_slack_ns": 0.18,
                      "power_mw": 0.64}


def test_a_missing_report_fails(tmp_path):
    print("no report in the folder")
    with pytest.raises(ReportError, match="no report"):
        read_report(tmp_path / "nerquad_logic.rpt")


def test_a_garbled_report_fails():
    print("fast corner line cut short")
    with pytest.raises(ReportError, match="line 2: cannot read"):
        read_report(CASES / "nerquad_logic_garbled.rpt")


@pytest.mark.parametrize("drop", ["corner slow", "corner fast", "cells", "core_area_um2", "power typical"])
def test_a_missing_line_fails(tmp_path, drop):
    print(f"report without its {drop} line")
    text = "".join(line + "\n" for line in GOOD.splitlines() if not line.startswith(drop))
    with pytest.raises(ReportError, match=f"no line for {drop}"):
        read_report(write(tmp_path / "nerquad_logic.rpt", text))


def test_a_repeated_line_fails(tmp_path):
    print("slow corner written twice")
    text = GOOD + "corner slow setup_slack_ns 19.0 hold_slack_ns 1.0\n"
    with pytest.raises(ReportError, match="slow written twice"):
        read_report(write(tmp_path / "nerquad_logic.rpt", text))


@pytest.mark.parametrize("value", ["nan", "inf", "-", "0.18ns"])
def test_a_value_that_is_no_number_fails(tmp_path, value):
    print(f"hold slack of the fast corner printed as {value}")
    text = GOOD.replace("hold_slack_ns 0.1800", f"hold_slack_ns {value}")
    with pytest.raises(ReportError, match="cannot read"):
        read_report(write(tmp_path / "nerquad_logic.rpt", text))


def test_an_untimed_corner_fails(tmp_path):
    print("setup slack of 1e30 ns, as OpenSTA gives when no path is timed")
    text = GOOD.replace("setup_slack_ns 14.5000", "setup_slack_ns 1e+30")
    with pytest.raises(ReportError, match="fast has no timed path"):
        read_report(write(tmp_path / "nerquad_logic.rpt", text))


# Route metrics

def test_route_metrics_give_the_last_count():
    print("router metrics with 285 violations at the first pass and 2 at the end")
    assert read_route_violations(CASES / "5_2_route.json") == 2


def test_missing_route_metrics_fail(tmp_path):
    print("no route metrics in the folder")
    with pytest.raises(ReportError, match="no route metrics"):
        read_route_violations(tmp_path / "5_2_route.json")


def test_garbled_route_metrics_fail():
    print("route metrics cut short")
    with pytest.raises(ReportError, match="no detailedroute__route__drc_errors"):
        read_route_violations(CASES / "5_2_route_garbled.json")


@pytest.mark.parametrize("text", ['{"detailedroute__route__net": 826}', '{"detailedroute__route__drc_errors": "N/A"}',
                                  '{"detailedroute__route__drc_errors": -1}', '{"detailedroute__route__drc_errors": 0.5}',
                                  '[0]'])
def test_route_metrics_without_a_count_fail(tmp_path, text):
    print(f"route metrics {text}")
    with pytest.raises(ReportError):
        read_route_violations(write(tmp_path / "5_2_route.json", text))


# The bench

def fake_flow(tmp_path, monkeypatch, report, status=0):
    """Stand in for flow/run.sh with a script that copies the case files into its folder."""
    script = write(tmp_path / "run.sh", f"""#!/bin/bash
mkdir -p "$1/{flow.ROUTE_LOG.parent}"
{"cp " + str(report) + ' "$1/' + flow.REPORT + '"' if report else ":"}
cp {CASES / "5_2_route.json"} "$1/{flow.ROUTE_LOG}"
exit {status}
""")
    folder = tmp_path / "bench"
    monkeypatch.setattr(flow, "RUN", script)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return folder


def figure_lines(text):
    return [line for line in text.splitlines() if " = " in line]


def test_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    print("the bench around a stand-in flow that leaves the good case files")
    fake_flow(tmp_path, monkeypatch, CASES / "nerquad_logic.rpt")
    assert flow.main() == 0
    assert figure_lines(capsys.readouterr().out) == ["route_violations = 2", "setup_slack_ns = 11.25",
                                                     "hold_slack_ns = 0.18", "power_mw = 0.64"]


@pytest.mark.parametrize("report, status", [(CASES / "nerquad_logic_garbled.rpt", 0), (None, 0),
                                            (CASES / "nerquad_logic.rpt", 2)])
def test_bench_fails_without_a_figure(tmp_path, monkeypatch, capsys, report, status):
    print(f"the bench around a stand-in flow that leaves {report} and exits with {status}")
    fake_flow(tmp_path, monkeypatch, report, status)
    assert flow.main() == 1
    output = capsys.readouterr()
    assert figure_lines(output.out) == []
    assert "flow bench did not run" in output.err


def test_run_script_is_executable():
    print("flow/run.sh, called by make flow")
    assert shutil.which(str(flow.RUN))

# ngspice run and reader tests

import math
import pathlib

import numpy as np
import pytest

from nerquad import spice
from nerquad.spice import SimulationError

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def environment(folder, **changes):
    header = folder / "header.spice"
    netlist = folder / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    values = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
              "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "ss_hot",
              "SIGNOFF_VDD": "1.71", "SIGNOFF_TEMP": "85"}
    values.update(changes)
    return {key: value for key, value in values.items() if value is not None}


# Table reader

def test_table_columns_by_name(tmp_path):
    print("three columns read back by their header names")
    path = write_table(tmp_path / "waves.txt", ["time", "v(a)", "v(b)"],
                       [[0.0, 0.1, -1.0], [1e-9, 0.2, -2.0], [2e-9, 0.3, -3.0]])
    table = spice.read_table(path)
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9], rel=1e-6, abs=0)
    assert table["v(a)"] == pytest.approx([0.1, 0.2, 0.3])
    assert table["v(b)"] == pytest.approx([-1.0, -2.0, -3.0])


def test_table_drops_repeated_time_points_and_keeps_the_last(tmp_path):
    print("a time point written twice keeps its second value")
    path = write_table(tmp_path / "waves.txt", ["time", "v(a)"],
                       [[0.0, 0.0], [1e-9, 0.5], [1e-9, 0.7], [2e-9, 1.0]])
    table = spice.read_table(path)
    assert table["time"] == pytest.approx([0.0, 1e-9, 2e-9], rel=1e-6, abs=0)
    assert table["v(a)"] == pytest.approx([0.0, 0.7, 1.0])


def test_table_without_time_keeps_every_row(tmp_path):
    path = write_table(tmp_path / "ac.txt", ["frequency", "zin_re"], [[1e6, 5.0], [1e6, 6.0]])
    assert spice.read_table(path)["zin_re"] == pytest.approx([5.0, 6.0])


def test_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="was not written"):
        spice.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0.0 1.0 2.0\n1.0 1.0 2.0\n",
    "time v(a) v(b)\n0.0 1.0\n1.0 2.0\n",
    "time v(a)\n0.0 nan\n1.0 1.0\n",
    "time v(a)\n0.0 inf\n1.0 1.0\n",
])
def test_table_refuses_garbled_files(tmp_path, text):
    print("garbled table", repr(text))
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        spice.read_table(path)


def test_table_refuses_text_in_the_data(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0.0 1.0\n1.0 abc\n")
    with pytest.raises(SimulationError):
        spice.read_table(path)


# Measure reader

def test_measures_read_names_and_numbers():
    print("meas, print and echo lines in one log")
    log = ("Circuit: * deck\n"
           "delay               =  1.250000e-10 targ=  2.1e-09 trig=  1.975e-09\n"
           "v(vpark) = 1.18800e+00\n"
           "Quad_Error_PS = -3.5\n"
           "count = 12\n"
           "No. of Data Rows : 82\n")
    values = spice.measures(log)
    assert values["delay"] == pytest.approx(1.25e-10, rel=1e-6, abs=0)
    assert values["v(vpark)"] == pytest.approx(1.188)
    assert values["quad_error_ps"] == pytest.approx(-3.5)
    assert values["count"] == 12
    assert "no. of data rows" not in values


def test_measures_skip_garbled_numbers_so_the_caller_finds_no_value():
    values = spice.measures("delay = 1.2.3\nwidth = --\nswing = 0.4\n")
    assert "delay" not in values and "width" not in values
    assert values["swing"] == pytest.approx(0.4)


def test_measures_of_an_empty_log_are_empty():
    assert spice.measures("") == {}


# Parameters

def test_set_params_replaces_each_named_value_once():
    print("vlock replaced without touching vlock_low, band replaced on a shared line")
    deck = ".param band=3 vlock=0.9 vlock_low=0.4\n.param tstop=2u\nr1 a b {vlock}\n"
    text = spice.set_params(deck, band=5, vlock=1.0123456789, tstop="1.5u")
    assert ".param band=5 vlock=1.01234568 vlock_low=0.4" in text
    assert ".param tstop=1.5u" in text
    assert "r1 a b {vlock}" in text


def test_set_params_ignores_lines_that_are_not_params():
    deck = "* vlock=0.5 in a comment\n.param vlock=0.9\n"
    assert spice.set_params(deck, vlock=0.7) == "* vlock=0.5 in a comment\n.param vlock=0.7\n"


def test_set_params_refuses_a_missing_or_repeated_name():
    with pytest.raises(SimulationError, match="found 0 times"):
        spice.set_params(".param band=3\n", vlock=0.9)
    with pytest.raises(SimulationError, match="found 2 times"):
        spice.set_params(".param band=3\n.param band=4\n", band=1)


# Deck rendering

def test_render_puts_the_corner_after_the_title(tmp_path):
    print("title, header, cells, upper levels, then the deck")
    bench = tmp_path / "probe.sp"
    bench.write_text("* Probe deck\n.param vlock=0.9\nr1 a b 1k\n.include $ROOT/spice/extra.spice\n")
    corner = spice.Corner(environment(tmp_path))
    text = spice.render(str(bench), corner, params={"vlock": 1.1}, includes=["spice/nerquad_pll.spice"])
    lines = text.splitlines()
    assert lines[0] == "* Probe deck"
    assert lines[1] == f".include {corner.header}"
    assert lines[2] == f".include {corner.netlist}"
    assert lines[3] == f".include {spice.ROOT / 'spice/nerquad_pll.spice'}"
    assert ".param vlock=1.1" in lines
    assert f".include {spice.ROOT}/spice/extra.spice" in lines
    assert "$ROOT" not in text


def test_render_finds_a_bench_by_name(tmp_path):
    text = spice.render("chain", spice.Corner(environment(tmp_path)))
    assert text.splitlines()[0] == "* Nerquad feedback divider chain"


def test_render_refuses_a_deck_without_a_title(tmp_path):
    bench = tmp_path / "untitled.sp"
    bench.write_text("\nr1 a b 1k\n")
    with pytest.raises(SimulationError, match="no title line"):
        spice.render(str(bench), spice.Corner(environment(tmp_path)))


# Corner

def test_corner_reads_the_signoff_environment(tmp_path):
    corner = spice.Corner(environment(tmp_path))
    assert corner.name == "ss_hot"
    assert corner.vdd == pytest.approx(1.71)
    assert corner.temp == pytest.approx(85.0)
    assert corner.window == pytest.approx((0.4, 1.31))


def test_corner_refuses_a_missing_variable_or_file(tmp_path):
    with pytest.raises(SimulationError, match="SIGNOFF_VDD"):
        spice.Corner(environment(tmp_path, SIGNOFF_VDD=None))
    with pytest.raises(SimulationError, match="does not exist"):
        spice.Corner(environment(tmp_path, SIGNOFF_NETLIST=str(tmp_path / "absent.spice")))


# Figures

def test_emit_prints_name_and_value(capsys):
    spice.emit("lock_phase_ps", 12.3456789)
    assert capsys.readouterr().out == "lock_phase_ps = 12.3457\n"


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_emit_refuses_a_figure_without_a_value(value):
    with pytest.raises(SimulationError):
        spice.emit("lock_phase_ps", value)


# ngspice runs

def test_run_of_a_known_rc_charge(tmp_path):
    print("ngspice charges 1 kOhm into 1 pF: 63.2% one time constant after the step")
    log = spice.run((CASES / "rc_charge.sp").read_text(), "rc_charge", tmp_path)
    values = spice.measures(log)
    assert values["vout_tau"] == pytest.approx(1 - math.exp(-1), abs=0.005)
    table = spice.read_table(tmp_path / "rc_charge.txt")
    late = table["time"] >= 6e-9
    expected = 1 - np.exp(-(table["time"][late] - 1e-9) / 1e-9)
    assert table["v(out)"][late] == pytest.approx(expected, abs=0.005)


def test_run_fails_on_a_failed_measure(tmp_path):
    deck = (CASES / "rc_charge.sp").read_text().replace("meas tran vout_tau find v(out) at=2n",
                                                        "meas tran vout_tau when v(out)=5")
    with pytest.raises(SimulationError, match="failed"):
        spice.run(deck, "rc_failed", tmp_path)


def test_run_fails_on_a_missing_subcircuit(tmp_path):
    deck = (CASES / "rc_charge.sp").read_text().replace("r1 in out 1k", "x1 in out absent_block")
    with pytest.raises(SimulationError):
        spice.run(deck, "rc_missing", tmp_path)


def test_child_cpu_counts_a_finished_child():
    import subprocess
    import sys
    before = spice.child_cpu()
    subprocess.run([sys.executable, "-c", "sum(i * i for i in range(3_000_000))"], check=True)
    spent = spice.child_cpu() - before
    print(f"  child took {spent:.3f} CPU s")
    assert spent > 0.01

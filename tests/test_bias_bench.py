# Bias bench measurement tests

import math

import numpy as np
import pytest

from nerquad import spice
from nerquad.spice import SimulationError

BENCH = spice.ROOT / "benches" / "bias.sp"
ENABLE = 200e-9
STOP = 4e-6
ONE_PERCENT = math.log(100)
OUTPUTS = {"vco": 20e-6, "div": 20e-6, "bufi": 20e-6, "bufq": 20e-6, "icp": 50e-6}


def pwl(final, tau, creep=0.0):
    """Points of final * (1 - exp(-(t - en) / tau)) from en, plus a ramp of creep (share of final a second)."""
    time = np.concatenate([[0.0, ENABLE], np.arange(ENABLE + 2e-9, STOP + 1e-12, 2e-9)])
    value = np.where(time > ENABLE, final * (1 - np.exp(-(time - ENABLE) / tau)), 0.0)
    value = value + final * creep * np.clip(time - ENABLE, 0, None)
    return "pwl(" + " ".join(f"{t:.6g} {v:.9g}" for t, v in zip(time, value)) + ")"


def deck(taus, creep=None, leave_out=()):
    """The bench's parameters and control section over sources of known shape in place of the blocks."""
    creep = creep or {}
    text = BENCH.read_text()
    params = [line for line in text.splitlines() if line.startswith((".param", ".csparam"))]
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    lines = ["* bias bench measurement on known waveforms"] + params
    lines += ["vsupply vdd 0 1.8", "bload vdd 0 i = 300u", "vnext vdd_next 0 1.8"]

    # Currents into ammeters, as the bias outputs into their next stages
    for name, final in OUTPUTS.items():
        lines += [f"i{name} 0 n{name} {pwl(final, taus[name], creep.get(name, 0.0))}",
                  f"vm{name} n{name} 0 0"]

    # Park voltage, and the filter's vctrl behind it
    lines += [f"vpk vpark 0 {pwl(1.19, taus['park'], creep.get('park', 0.0))}",
              "vmpark vpark dpark 0", "rpark dpark 0 1g"]
    if "filter" not in leave_out:
        lines += [f"vfilter vctrl 0 {pwl(1.19, taus['filter'], creep.get('filter', 0.0))}"]
    lines += ["itest 0 rtest 50u", "rtest rtest 0 4k", control, ".end"]
    return "\n".join(lines) + "\n"


def figures(tmp_path, taus, **options):
    log = spice.run(deck(taus, **options), "bias_known", tmp_path)
    found = spice.measures(log)
    print("  figures:", {key: round(found[key], 3) for key in
                         ("startup_ns", "park_ns", "creep_pct", "icp_r1_v") if key in found})
    return found


def start_ns(tau):
    return tau * ONE_PERCENT * 1e9


def taus_with(**changes):
    taus = {name: 60e-9 for name in OUTPUTS}
    taus.update(park=100e-9, filter=150e-9)
    taus.update(changes)
    return taus


def test_start_times_of_known_exponentials(tmp_path):
    print("vpark settles last of the bias outputs (tau 100 ns), vctrl behind it with tau 150 ns")
    found = figures(tmp_path, taus_with())
    assert found["startup_ns"] == pytest.approx(start_ns(100e-9), abs=3)
    assert found["park_ns"] == pytest.approx(start_ns(150e-9), abs=3)
    assert found["creep_pct"] < 0.01
    assert found["icp_r1_v"] == pytest.approx(50e-6 * 4e3, rel=1e-3)


@pytest.mark.parametrize("slowest", ["vco", "icp", "park"])
def test_start_time_takes_the_slowest_output(tmp_path, slowest):
    print(f"{slowest} is given tau 200 ns and the rest at most 100 ns")
    found = figures(tmp_path, taus_with(**{slowest: 200e-9, "filter": 80e-9}))
    assert found["startup_ns"] == pytest.approx(start_ns(200e-9), abs=3)
    assert found["park_ns"] == pytest.approx(start_ns(80e-9), abs=3)


@pytest.mark.parametrize("creeping", ["filter", "bufq"])
def test_start_times_withheld_while_an_output_creeps(tmp_path, creeping):
    print(f"{creeping} still rises by 0.3% a microsecond at the stop")
    found = figures(tmp_path, taus_with(), creep={creeping: 3e3})
    assert found["creep_pct"] == pytest.approx(0.3 / (1 + 0.3e-2 * 3.6), rel=0.05)
    assert "startup_ns" not in found and "park_ns" not in found


def test_start_times_kept_for_a_creep_under_a_tenth_of_the_band(tmp_path):
    print("bufq still rises by 0.05% a microsecond at the stop")
    found = figures(tmp_path, taus_with(), creep={"bufq": 0.5e3})
    assert found["creep_pct"] == pytest.approx(0.05, rel=0.05)
    assert found["startup_ns"] == pytest.approx(start_ns(100e-9), abs=3)
    assert found["park_ns"] == pytest.approx(start_ns(150e-9), abs=3)


def test_missing_filter_node_fails(tmp_path):
    with pytest.raises(SimulationError):
        figures(tmp_path, taus_with(), leave_out=("filter",))

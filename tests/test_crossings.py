# Crossing configuration tests

import pytest

from nerquad import crossings
from nerquad.crossings import CrossingError

MAIN = {"library": {"cells": ["tspc_div2", "div3"], "schematic": "spice/{cell}.spice"},
        "spice": {"init": ["set num_threads=1"]},
        "bench": [{"name": "chain", "cell": ["tspc_div2", "div3"], "deck": "benches/chain.sp"},
                  {"name": "loop", "cell": ["div3"], "command": "python3 -m nerquad loop", "minutes": 60}],
        "spec": [{"name": "divide_chain", "figure": "chain.divide_ratio", "min": 12, "max": 12, "about": "ratio"}]}
LIMITS = {"kind": "models", "kit": "sky130", "models": {"no_liberty": "a reason"},
          "corner": [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}],
          "spec": [{"name": "lock", "figure": "loop.lock_phase_ps", "max": 50, "about": "lock"},
                   {"name": "chain_tt", "figure": "chain.divide_ratio", "min": 12, "corners": ["tt"],
                    "reason": "typical only", "about": "ratio at tt"},
                   {"name": "chain_mismatch", "figure": "chain.divide_ratio", "min": 12, "samples": 30,
                    "about": "ratio over mismatch"}]}
CROSSINGS = {"blocks": {"div3": "chain"},
             "corner": [{"name": "sf", "process": "sf", "vdd": 1.8, "temp": 27},
                        {"name": "tt_passives_low", "process": "tt", "vdd": 1.8, "temp": 27,
                         "res": "low", "cap": "low"}]}


def test_configuration_holds_the_crossing_corners_and_the_blocks_rows():
    print("chain rows at sf and tt_passives_low, the loop and the mismatch row left out")
    text, benches, rows = crossings.configuration(MAIN, LIMITS, CROSSINGS)
    assert benches == ["chain"]
    assert [row["name"] for row in rows] == ["chain_tt", "divide_chain"]
    assert "corners" not in rows[0] and "reason" not in rows[0]
    assert text.count("[[corner]]") == 2 and 'name = "tt_passives_low"' in text
    assert 'res = "low"' in text and 'name = "tt"' not in text
    assert text.count("[[bench]]") == 1 and "nerquad loop" not in text


def test_configuration_refuses_a_bench_that_the_main_configuration_lacks():
    with pytest.raises(CrossingError, match="no bench osc"):
        crossings.configuration(MAIN, LIMITS, {"blocks": {"vco": "osc"}, "corner": CROSSINGS["corner"]})


def test_limits_read_as_written():
    assert crossings._limit({"min": 12, "max": 12}) == "exactly 12"
    assert crossings._limit({"min": 45, "max": 55, "unit": "%"}) == "45 to 55 %"
    assert crossings._limit({"max": 100, "unit": "ns"}) == "at most 100 ns"
    assert crossings._limit({"min": 2.46, "unit": "GHz"}) == "at least 2.46 GHz"

# Power bench tests

import pathlib
import types

import numpy as np
import pytest

from nerquad import power
from nerquad.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_block_power_takes_each_ammeter_as_a_load():
    corner = types.SimpleNamespace(vdd=1.8, name="tt")
    time = np.linspace(0, 100e-9, 1001)
    table = {"time": time}
    for index, block in enumerate(power.BLOCKS):
        table[f"i(v{block})"] = np.full(time.shape, (index + 1) * 1e-4)
    table["i(vsup)"] = -sum(table[f"i(v{block})"] for block in power.BLOCKS)
    blocks, total = power.block_power(corner, table, 50e-9, 100e-9)
    print(f"  total {total * 1e3:.3f} mW")
    assert blocks["rx"] / 1.8e-4 == pytest.approx(1, rel=1e-9, abs=0)
    assert sum(blocks.values()) / total == pytest.approx(1, rel=1e-9, abs=0)

    # Refuse a table without one of the ammeters
    del table["i(vbias)"]
    with pytest.raises(SimulationError):
        power.block_power(corner, table, 50e-9, 100e-9)


def test_lock_point_comes_from_the_arguments_or_the_stored_run():
    corner = types.SimpleNamespace(name="ss_hot")
    assert power.lock_point(corner) == (*power.LOCK_POINTS["ss_hot"], "the CI run's model bench")
    assert power.lock_point(corner, 5, 0.8) == (5, 0.8, "arguments")
    with pytest.raises(SimulationError):
        power.lock_point(types.SimpleNamespace(name="sf"))


def test_power_deck_holds_the_top_level_with_a_supply_for_each_block():
    # The deck copies spice/nerquad_pll.spice block by block, so a change there must show here
    def instances(path, supply):
        found = {}
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith("x"):
                nodes = [supply(node) for node in fields[1:-1]]
                found[fields[0]] = (fields[-1], tuple("0" if node == "vss" else node for node in nodes))
        return found

    top = instances(ROOT / "spice" / "nerquad_pll.spice", lambda node: node)
    deck = instances(ROOT / "benches" / "power.sp", lambda node: "vdd" if node.startswith("vdd_") else node)
    assert deck == {name: (cell, tuple(node.replace("xpll.", "") for node in nodes))
                    for name, (cell, nodes) in top.items()}
    assert sorted(f"v{block}" for block in power.BLOCKS) == sorted(
        line.split()[0] for line in (ROOT / "benches" / "power.sp").read_text().splitlines()
        if line.startswith("v") and line.split()[1:4] == ["vdd", f"vdd_{line.split()[0][1:]}", "0"])

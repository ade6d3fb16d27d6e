# Power bench tests

import types

import numpy as np
import pytest

from nerquad import power
from nerquad.spice import SimulationError


def test_block_power_takes_each_ammeter_as_a_load():
    corner = types.SimpleNamespace(vdd=1.8, name="tt")
    time = np.linspace(0, 100e-9, 1001)
    table = {"time": time}
    for index, block in enumerate(power.BLOCKS):
        table[f"i(v{block})"] = np.full(time.shape, (index + 1) * 1e-4)
    table["i(vsup)"] = -sum(table[f"i(v{block})"] for block in power.BLOCKS)
    blocks, total = power.block_power(corner, table, 50e-9, 100e-9)
    print(f"  total {total * 1e3:.3f} mW")
    assert blocks["rx"] == pytest.approx(1.8e-4)
    assert sum(blocks.values()) == pytest.approx(total)

    # Refuse a table without one of the ammeters
    del table["i(vbias)"]
    with pytest.raises(SimulationError):
        power.block_power(corner, table, 50e-9, 100e-9)


def test_lock_point_comes_from_the_arguments_or_the_stored_run():
    corner = types.SimpleNamespace(name="ss_hot")
    assert power.lock_point(corner) == (2, 0.667, "the CI run's model bench")
    assert power.lock_point(corner, 5, 0.8) == (5, 0.8, "arguments")
    with pytest.raises(SimulationError):
        power.lock_point(types.SimpleNamespace(name="sf"))

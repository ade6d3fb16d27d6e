# Area estimate tests

import pathlib

import pytest

from nerquad import area

CASE = pathlib.Path(__file__).parent / "cases" / "area_tiny.spice"
CELLS = {"sky130_fd_sc_hd__inv_1": 1.38 * 2.72}


def test_parameters_and_continuations_are_read():
    subcircuits = area.read_netlist(CASE.read_text())
    print(f"  subcircuits {sorted(subcircuits)}")
    assert set(subcircuits) == {"unit", "top"}
    assert subcircuits["unit"].params == {"size": "2"}
    assert "l=5" in subcircuits["unit"].lines[1]
    assert area.evaluate("{0.29*8*scale}", {"scale": 3.0}) == pytest.approx(6.96)
    assert area.evaluate("4n", {}) == pytest.approx(4e-9)
    with pytest.raises(area.NetlistError):
        area.evaluate("{2*width}", {})


def test_instances_are_multiplied_out():
    subcircuits = area.read_netlist(CASE.read_text())
    areas = area.block_area(subcircuits, "top", CELLS)

    # Check each kind against the sums worked by hand
    unit_mos = lambda size: size * 0.5 + 0.5 * size
    mos = 2 * unit_mos(2) + unit_mos(4) + 6 * 0.15 + 3 * 3 * area.DIFFUSION_LENGTH
    print(f"  areas {dict(areas)}")
    assert areas["mos"] == pytest.approx(mos)
    assert areas["resistor"] == pytest.approx(3 * 5)
    assert areas["mim"] == pytest.approx(400)
    assert areas["cells"] == pytest.approx(CELLS["sky130_fd_sc_hd__inv_1"])
    assert area.estimate(areas, 3.0) == pytest.approx(3 * (mos + 15 + 400) + CELLS["sky130_fd_sc_hd__inv_1"])


def test_top_blocks_are_counted(tmp_path):
    netlist = tmp_path / "pair.spice"
    netlist.write_text(CASE.read_text() + "\n.subckt pair a b\nxa a b top\nxb b a top\n.ends pair\n")
    subcircuits = area.read_netlist(netlist.read_text())
    assert area.top_blocks(subcircuits, "pair") == {"top": 2}


def test_cell_sizes_come_from_the_lef(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sky130_fd_sc_hd__inv_1\n  CLASS CORE ;\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_1\n")
    sizes = area.read_cell_sizes(lef)
    print(f"  sizes {sizes}")
    assert sizes == {"sky130_fd_sc_hd__inv_1": pytest.approx(1.38 * 2.72)}

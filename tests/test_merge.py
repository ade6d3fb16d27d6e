"""Merge of an extraction's parallel fingers."""

import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def devices(lines):
    found = {}
    for line in lines:
        if line[:1] == "X":
            fields = line.split()
            found[tuple(fields[1:6])] = {key: float(value) for key, value in re.findall(r"(\w+)=(\S+)", line)}
    return found


def test_fingers_in_parallel_become_one_device_with_their_areas():
    lines, fingers, count = merge.merge(CASE.read_text().splitlines())
    assert (fingers, count) == (4, 3)
    pair = devices(lines)[("a", "g", "tail", "vss", "sky130_fd_pr__nfet_01v8")]
    assert pair["m"] == 2 and pair["mult"] == 2
    assert pair["m"] * pair["ad"] == pytest.approx(1.16, abs=0)
    assert pair["m"] * pair["as"] == pytest.approx(0.58, abs=0)


def test_merge_keeps_the_total_width_and_diffusion():
    original = devices(CASE.read_text().splitlines())
    lines, _, _ = merge.merge(CASE.read_text().splitlines())
    merged = devices(lines)
    for keys in (("w",), ("ad", "as"), ("pd", "ps")):
        before = sum(device[key] for device in original.values() for key in keys)
        after = sum(device[key] * device.get("m", 1) for device in merged.values() for key in keys)
        assert after / before == pytest.approx(1, rel=1e-9, abs=0)


def test_other_lines_pass_unchanged():
    lines, _, _ = merge.merge(CASE.read_text().splitlines())
    assert "C0 a vss 1.5f" in lines
    assert lines[-1] == ".ends"


def test_a_multiplied_device_is_refused():
    with pytest.raises(ValueError):
        merge.merge(["X0 a g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2"])

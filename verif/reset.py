# Reset test

import json
import os
import random

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

INPUTS = ("clk_cfg", "rst_n", "ref_ok", "up_late", "dn_late", "reg_addr", "reg_wdata", "reg_we")
OUTPUTS = ("en", "cal", "pfd_clear", "band", "lock", "reg_rdata")
RESET_VALUES = {"en": 0, "cal": 1, "pfd_clear": 1, "band": 0, "lock": 0, "reg_rdata": 0}
HALF_PERIOD_NS = 10


class Watch:
    """Output bits seen unknown or floating, and failed checks."""

    def __init__(self, dut):
        self.dut = dut
        self.unknown = set()
        self.failures = []
        self.samples = 0

    def sample(self, where):
        self.samples += 1
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            text = str(value)
            for index, bit in enumerate(reversed(text)):
                if bit not in "01" and (name, index) not in self.unknown:
                    self.unknown.add((name, index))
                    cocotb.log.error("%s[%d] is %s %s", name, index, bit, where)

    def expect_reset(self, where):
        for name, expected in RESET_VALUES.items():
            value = getattr(self.dut, name).value
            if not value.is_resolvable or int(value) != expected:
                message = f"{name} is {value} {where}, not {expected}"
                self.failures.append(message)
                cocotb.log.error(message)


async def cycle(dut, watch, where, count=1):
    for _ in range(count):
        dut.clk_cfg.value = 1
        await Timer(HALF_PERIOD_NS, "ns")
        watch.sample(where)
        dut.clk_cfg.value = 0
        await Timer(HALF_PERIOD_NS, "ns")
        watch.sample(where)


@cocotb.test()
async def reset_unknown(dut):
    watch = Watch(dut)
    chance = random.Random(7)

    # Every input unknown
    for name in INPUTS:
        port = getattr(dut, name)
        port.value = LogicArray("X" * len(port))
    await Timer(50, "ns")

    # Reset asserted with every other input still unknown
    dut.rst_n.value = 0
    await Timer(1, "ns")
    watch.sample("in reset with unknown inputs")
    watch.expect_reset("in reset with unknown inputs")
    await cycle(dut, watch, "in reset with unknown inputs", 4)
    watch.expect_reset("after clocks in reset with unknown inputs")

    # Inputs driven, reset released
    dut.ref_ok.value = 1
    dut.up_late.value = 0
    dut.dn_late.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    await cycle(dut, watch, "in reset", 3)
    dut.rst_n.value = 1
    cocotb.log.info("reset released")

    # Random flags and reads through the start-up and the search
    for index in range(1200):
        dut.up_late.value = int(chance.random() < 0.3)
        dut.dn_late.value = int(chance.random() < 0.3)
        dut.reg_addr.value = index % 16
        await cycle(dut, watch, f"in cycle {index} after release")

    # Reset asserted between clock edges acts at once
    await Timer(3, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    watch.expect_reset("1 ns after reset asserted between clock edges")
    await Timer(HALF_PERIOD_NS - 4, "ns")
    await cycle(dut, watch, "in the second reset", 3)

    # Reset released, outputs stay known
    dut.rst_n.value = 1
    await cycle(dut, watch, "after the second release", 200)

    cocotb.log.info("reset test: %d samples, %d unknown output bits, %d failed checks",
                    watch.samples, len(watch.unknown), len(watch.failures))
    line = {"case": "reset", "unknown_outputs": len(watch.unknown), "failures": watch.failures,
            "samples": watch.samples, "finished": True}
    with open(os.environ["NERQUAD_RESULTS"], "a") as f:
        f.write(json.dumps(line) + "\n")

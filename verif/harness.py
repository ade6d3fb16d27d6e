# Plant harness

import bisect
import dataclasses
import functools
import json
import math
import os

import cocotb
from cocotb.triggers import Event, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from nerquad.model import ModelError
from nerquad.plant import Plant, PlantCase

CTRL, BAND, STATUS, LOCK_COUNT, DCC = range(5)
ENABLE, RESTART, AUTO_RECAL, MANUAL_BAND = 0x01, 0x02, 0x04, 0x08
LOCK, LOL, CAL_DONE, CAL_FAIL = 0x01, 0x02, 0x04, 0x08

FLAG_DELAY_PS = 2000
OUTPUTS = ("en", "cal", "pfd_clear", "band", "lock", "reg_rdata")

# Sequence lengths in clk_cfg cycles
START_CYCLES = 100
WAIT_CYCLES = 160
COUNT_CYCLES = 64
TRIAL_CYCLES = 1 + WAIT_CYCLES + COUNT_CYCLES
PARK_CYCLES = 160
LOCK_WAIT = 192
SEARCH_CYCLES = START_CYCLES + 3 * TRIAL_CYCLES

# Bounds of the waits: the search, and a whole calibration with two lock
# waits at LOCK_COUNT 255 and the park between them, each with a few cycles
# more for the synchronisers and the register bus
SLACK_CYCLES = 10
CALIBRATION_CYCLES = SEARCH_CYCLES + 2 * (LOCK_WAIT + 255) + PARK_CYCLES + SLACK_CYCLES

# The logic acts at a clk_cfg edge on the flags it sampled two edges before,
# which the trace holds five samples before that edge's own sample
FLAG_LAG = 5

# Near the target the phase left at a trial's start decides its count, so a
# trial within this share of the target (7 MHz at 2.4 GHz) may go either way
SEARCH_TOLERANCE = 0.003


def load_case():
    return PlantCase.load(os.environ["NERQUAD_CASE"])


def delayed(case, phase):
    """Copy of case whose oscillator starts a share of a reference period later."""
    record = case.to_json()
    record["start_delay"] = case.start_delay + phase / case.f_ref
    record["source"] = f"{case.source}, oscillator start {phase:g} of a reference period later"
    return type(case)(**record)


@dataclasses.dataclass
class Sample:
    time: float
    clock: int
    en: int
    cal: int
    pfd_clear: int
    band: int
    lock: int
    vctrl: float
    frequency: float
    up_late: int
    dn_late: int
    ref_ok: int
    phase_error: float
    reference: int


class CaseStopped(Exception):
    """A case that has failed a check stops at its next wait."""


class Record:
    """Checks of one case, written as one line of the results file."""

    def __init__(self, name):
        self.name = name
        self.checks = 0
        self.failures = []
        self.notes = {}
        self.started = get_sim_time("ns")
        self.stopped = None
        self.failed = Event()
        self.running = set()
        self._failed_keys = set()
        cocotb.log.info("case %s", name)

    def check(self, condition, message, key=None):
        self.checks += 1
        condition = bool(condition)
        if not condition and (key is None or key not in self._failed_keys):
            self._failed_keys.add(key)
            self.failures.append(message)
            self.failed.set()
            cocotb.log.error("%s: %s", self.name, message)
        return condition

    def stop_if_failed(self):
        """Raise CaseStopped once a check has failed."""
        if self.failures:
            raise CaseStopped(self.failures[0])

    def note(self, key, value):
        self.notes[key] = value
        cocotb.log.info("%s: %s %s", self.name, key, value)

    def write(self):
        line = {"case": self.name, "checks": self.checks, "failures": self.failures,
                "notes": self.notes, "stopped": self.stopped, "finished": True}
        with open(os.environ["NERQUAD_RESULTS"], "a") as f:
            f.write(json.dumps(line) + "\n")
        stopped = "" if self.stopped is None else f", stopped {self.stopped} us into the case"
        cocotb.log.info("case %s: %d checks, %d failed%s", self.name, self.checks, len(self.failures), stopped)


def bench_case(body):
    """cocotb test that runs body(dut, record) and writes the record, also when
    the case stops on a failed check."""

    @cocotb.test()
    @functools.wraps(body)
    async def test(dut):
        record = Record(body.__name__)
        try:
            await body(dut, record)
        except CaseStopped:
            record.stopped = round((get_sim_time("ns") - record.started) / 1e3, 3)
        finally:
            for harness in list(record.running):
                harness.stop()
        record.write()
    return test


def band_frequencies(case, settle_s=3e-6):
    """Oscillator frequency of each band with the filter parked, from a probe plant."""
    probe = Plant(case, 0.0)
    frequencies = []
    t = 0.0
    for band in range(8):
        t += settle_s if band == 0 else 0.2e-6
        probe.advance(t, en=1, cal=1, band=band, pfd_clear=1, reference=1)
        frequencies.append(probe.frequency)
    return frequencies


def search_result(case, frequencies):
    """Bands that the search may end in: the lowest band still fast at vpark, and a
    neighbour where a trial lies within the tolerance of the target."""
    target = case.n_div * case.f_ref
    fast = [band for band in range(8) if frequencies[band] >= target]
    best = max(fast) if fast else 0
    allowed = {best}
    if best + 1 < 8 and abs(frequencies[best + 1] / target - 1) < SEARCH_TOLERANCE:
        allowed.add(best + 1)
    if abs(frequencies[best] / target - 1) < SEARCH_TOLERANCE and best > 0:
        allowed.add(best - 1)
    return best, allowed


class Harness:
    """Drives clk_cfg with the reference and closes the logic's loops around the plant."""

    def __init__(self, dut, case, record, ref_phase=0.0):
        self.dut = dut
        self.case = case
        self.record = record
        self.ref_phase = ref_phase
        self.plant = Plant(case, ref_phase)
        self.period_ps = 1e12 / case.f_ref
        self.origin_ps = get_sim_time("ps")
        self.low, self.high = case.window
        self.reference = 1
        self.forced = {}
        self.trace = []
        self.clock = 0
        self.held = {"en": 0, "cal": 1, "band": 0, "pfd_clear": 1}
        self.release = None
        self._task = None
        self._waiting = None

    @property
    def now(self):
        return (get_sim_time("ps") - self.origin_ps) * 1e-12

    @property
    def last(self):
        return self.trace[-1]

    @property
    def cycle(self):
        return 2.0 / self.case.f_ref

    # Start and stop
    def start(self):
        dut = self.dut
        dut.clk_cfg.value = 0
        dut.rst_n.value = 0
        dut.ref_ok.value = 1
        dut.up_late.value = 0
        dut.dn_late.value = 0
        dut.reg_we.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        self._task = cocotb.start_soon(self._ticks())
        self.record.running.add(self)

    def stop(self):
        if self._task is not None:
            self._task.cancel()
            self._task = None
        self.record.running.discard(self)

    async def pause(self, *triggers):
        """Wait for the first of triggers, and stop the case once it has failed a check."""
        self.record.stop_if_failed()
        await First(*triggers, self.record.failed.wait())
        self.record.stop_if_failed()

    def cycle_timer(self, count):
        return Timer(round(count * self.cycle * 1e12), "ps")

    async def reset(self, cycles=5):
        self.dut.rst_n.value = 0
        await self.pause(Timer(round(cycles * self.cycle * 1e12 + 3000), "ps"))
        self.dut.rst_n.value = 1
        self.release = self.now

        # The bus takes writes once the reset synchroniser has let go
        await self.pause(self.cycle_timer(3))

    # Clock and plant, one step each reference edge
    async def _ticks(self):
        dut = self.dut
        k = 0
        while True:
            edge = self.origin_ps + round((self.ref_phase + k) * self.period_ps)
            wait = edge - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, "ps")
            reference = self.reference
            if reference:
                self.clock ^= 1
                dut.clk_cfg.value = self.clock
            await Timer(FLAG_DELAY_PS, "ps")

            outputs = self._outputs()
            # A loop that runs vctrl off its tuning curve ends the case as a failure
            try:
                self.plant.advance(self.now, reference=reference, **self.held)
            except ModelError as error:
                self.record.check(False, f"the plant left its model at {self.now * 1e6:.3f} us: {error}",
                                  key="plant")
                return
            up = int(self.plant.up_late or self.forced.get("up_late", 0) > self.now)
            dn = int(self.plant.dn_late or self.forced.get("dn_late", 0) > self.now)
            dut.up_late.value = up
            dut.dn_late.value = dn
            dut.ref_ok.value = int(self.plant.ref_ok)
            self.held = {name: outputs[name] for name in ("en", "cal", "band", "pfd_clear")}

            sample = Sample(self.now, self.clock, outputs["en"], outputs["cal"], outputs["pfd_clear"],
                            outputs["band"], outputs["lock"], self.plant.vctrl, self.plant.frequency,
                            up, dn, int(self.plant.ref_ok),
                            self.plant.phase_error, reference)
            self._watch(sample)
            self.trace.append(sample)
            if self._waiting is not None:
                predicate, met, found = self._waiting
                if not found and predicate(sample):
                    found.append(sample)
                    met.set()
            k += 1

    def _outputs(self):
        return {name: self.peek(name) for name in OUTPUTS}

    def peek(self, name):
        """Value of a port or of a net of the top level, 0 and a failed check if unknown."""
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            self.record.check(False, f"{name} is {value} at {self.now * 1e6:.3f} us", key="unknown " + name)
            return 0
        return int(value)

    # Rules that hold in every case
    def _watch(self, sample):
        record = self.record
        if self.trace:
            previous = self.trace[-1]
            if sample.band != previous.band:
                record.check(sample.cal and previous.cal,
                             f"band moved from {previous.band} to {sample.band} with cal low "
                             f"at {sample.time * 1e6:.3f} us", key="band with cal low")
        if sample.lock:
            record.check(not sample.cal, f"lock with cal high at {sample.time * 1e6:.3f} us",
                         key="lock with cal")
        if sample.lock and not (self.trace and self.trace[-1].lock):
            record.check(self.low <= sample.vctrl <= self.high,
                         f"lock with vctrl {sample.vctrl:.3f} V outside the window "
                         f"{self.low:.2f} to {self.high:.2f} V at {sample.time * 1e6:.3f} us",
                         key="lock outside window")

    # Register bus
    async def _after_edge(self):
        await self.pause(RisingEdge(self.dut.clk_cfg))
        await self.pause(Timer(1, "ns"))

    async def write(self, address, data):
        dut = self.dut
        await self._after_edge()
        dut.reg_addr.value = address
        dut.reg_wdata.value = data
        dut.reg_we.value = 1
        await self._after_edge()
        dut.reg_we.value = 0

    async def read(self, address):
        dut = self.dut
        await self._after_edge()
        dut.reg_addr.value = address
        await self._after_edge()
        value = dut.reg_rdata.value
        if not value.is_resolvable:
            self.record.check(False, f"reg_rdata is {value} reading {address:#x}", key="unknown read")
            return 0
        return int(value)

    # Waiting
    async def run(self, seconds):
        await self.pause(Timer(round(seconds * 1e12), "ps"))

    async def run_until(self, predicate, cycles):
        """Run until a new sample meets predicate, for at most cycles clk_cfg cycles;
        return that sample, or None. cycles must be a whole count, so that a
        limit given in seconds fails here instead of ending the wait at once."""
        if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 1:
            raise ValueError(f"a wait is bounded by a whole count of clk_cfg cycles, not {cycles!r}")
        met = Event()
        found = []
        self._waiting = (predicate, met, found)
        try:
            await self.pause(met.wait(), self.cycle_timer(cycles))
        finally:
            self._waiting = None
        return found[0] if found else None

    async def calibrate(self, cycles=CALIBRATION_CYCLES):
        """Run until lock or cal_fail; return the STATUS register at the end."""
        await self.run_until(lambda sample: sample.lock or self.peek("cal_fail"), cycles)
        return await self.read(STATUS)

    # Disturbances
    async def force(self, flag, cycles):
        """Hold a lock-window flag high for whole clk_cfg cycles, as a disturbance would."""
        await self.pause(RisingEdge(self.dut.clk_cfg))
        self.forced[flag] = self.now + cycles * self.cycle
        await self.pause(self.cycle_timer(cycles))

    async def lose_reference(self, seconds):
        self.reference = 0
        await self.run(seconds)
        self.reference = 1

    # Trace queries
    def first(self, predicate, after=0.0):
        for sample in self.trace:
            if sample.time >= after and predicate(sample):
                return sample
        return None

    def samples(self, after=0.0, before=math.inf):
        return [sample for sample in self.trace if after <= sample.time < before]

    def rising(self, name, after=0.0):
        """Times at which an output rose, on clock samples."""
        times = []
        previous = None
        for sample in self.trace:
            value = getattr(sample, name)
            if sample.time >= after and previous is not None and value and not previous:
                times.append(sample.time)
            previous = value
        return times

    def trials(self, after=0.0):
        """Band of each search trial and the time at which its PFD clear ended."""
        found = []
        previous = None
        for sample in self.samples(after):
            if previous is not None and previous.pfd_clear and not sample.pfd_clear and sample.cal:
                found.append((sample.time, sample.band))
            previous = sample
        return found

    def lock_waits(self, after=0.0):
        """Start, length in clk_cfg cycles and band of each stretch with cal low."""
        found = []
        previous = None
        for sample in self.samples(after):
            if not sample.cal:
                if previous is not None and not previous.cal:
                    start, length, band = found[-1]
                    found[-1] = (start, length + 0.5, band)
                else:
                    found.append((sample.time, 0.5, sample.band))
            previous = sample
        return found

    def index(self, time):
        """Position in the trace of the sample taken at time."""
        position = bisect.bisect_left([sample.time for sample in self.trace], time)
        if position == len(self.trace) or self.trace[position].time != time:
            raise ValueError(f"no sample at {time * 1e6:.4f} us")
        return position

    def acted_on(self, index, count):
        """Flags that the logic acted on at count clk_cfg edges, the first of them
        the edge of trace sample index, oldest first."""
        return [self.trace[index + 2 * k - FLAG_LAG] for k in range(count)]

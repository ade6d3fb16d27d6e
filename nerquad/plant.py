# Nerquad plant for the calibration logic

import dataclasses
import json
import math
import pathlib
import shutil
import sys

import numpy as np

from nerquad.model import Core, Dynamics, Filter, ModelError, Pump, Tuning

RAIL_REACH = 0.5

BANDS = 8


def _number(record, key, positive=False):
    value = record.get(key) if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"case field {key} is missing or not a number")
    if positive and value <= 0:
        raise ModelError(f"case field {key} must be positive")
    return float(value)


def _array(values, name):
    if not isinstance(values, (list, tuple)) or not values or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
        raise ModelError(f"case field {name} is missing, empty or not a list of numbers")
    array = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(array)):
        raise ModelError(f"case field {name} holds values that are not finite")
    return array


def _numbers(record, key):
    return _array(record.get(key) if isinstance(record, dict) else None, key)


@dataclasses.dataclass
class PlantCase:
    """Everything the plant needs at one corner, in SI units.

    tunings holds eight (vctrl, frequency) pairs of lists, band code 0
    first. pump holds vpump, up and dn lists, the currents into vpump
    with up alone and with dn alone asserted. dynamics holds pole_hz and
    zero_hz of the tuning (None for none) with static_gain and fast_gain
    at the point where they were measured. filter holds the time-domain
    model's values, whose c2 carries the idle pump's capacitance at the
    loop's crossover. sample_delay holds the flag
    samplers' delays after the reference edge (up) and the feedback edge (dn).
    """

    corner: str
    vdd: float
    window: tuple
    tunings: list
    dynamics: dict
    pump: dict
    both_on: float
    filter: dict
    vpark: float
    park_tau: float
    sample_delay: dict
    start_delay: float
    ref_ok_delay: float
    source: str
    f_ref: float = 100e6
    n_div: int = 24

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a case that the plant cannot run."""
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("the case names no corner")
        if not isinstance(self.source, str) or not self.source:
            raise ModelError("the case names no source run")
        _number(vars(self), "vdd", positive=True)
        if not (isinstance(self.window, (list, tuple)) and len(self.window) == 2
                and 0 <= self.window[0] < self.window[1] <= self.vdd):
            raise ModelError("the window must be (low, high) inside the supply")
        self.window = tuple(float(value) for value in self.window)
        if not isinstance(self.tunings, list) or len(self.tunings) != BANDS:
            raise ModelError(f"the case needs {BANDS} tuning curves")
        for name in ("both_on", "park_tau", "start_delay", "ref_ok_delay", "f_ref", "vpark"):
            _number(vars(self), name, positive=name != "start_delay")
        if int(self.n_div) != self.n_div or self.n_div < 1:
            raise ModelError("n_div must be a positive whole number")
        for key in ("up", "dn"):
            _number(self.sample_delay, key, positive=True)
        self.build_tunings()
        self.build_pump()
        self.build_filter()
        self.build_dynamics()

    def build_tunings(self):
        """Tuning curves that reach RAIL_REACH beyond 0 V and vdd, outside the window by their end slopes.

        A loop that cannot lock rails. The core shortens its steps where the
        pump's current falls toward a rail, so vpump stops within a few
        millivolts of it, and the reach past the rails is a margin only.
        """
        curves = []
        for band, curve in enumerate(self.tunings):
            if not isinstance(curve, (list, tuple)) or len(curve) != 2:
                raise ModelError(f"tuning curve {band} is not a (vctrl, frequency) pair")
            vctrl = _array(curve[0], f"tunings[{band}] vctrl")
            freq = _array(curve[1], f"tunings[{band}] frequency")
            span = vctrl.max() - vctrl.min()
            reach = (max(vctrl.min(), self.vdd - vctrl.max()) + RAIL_REACH) / span if span > 0 else 0.0
            curves.append(Tuning(vctrl, freq, reach=reach))
        return curves

    def build_pump(self):
        return Pump(_numbers(self.pump, "vpump"), _numbers(self.pump, "up"), _numbers(self.pump, "dn"))

    def build_filter(self):
        return Filter(*(_number(self.filter, name, positive=True) for name in Filter.NAMES))

    def build_dynamics(self):
        if not isinstance(self.dynamics, dict):
            raise ModelError("case field dynamics is missing")
        pole, zero = self.dynamics.get("pole_hz"), self.dynamics.get("zero_hz")
        if pole is None and zero is None:
            return Dynamics()
        return Dynamics(_number(self.dynamics, "pole_hz", True), _number(self.dynamics, "zero_hz", True))

    def to_json(self):
        record = dataclasses.asdict(self)
        record["window"] = list(self.window)
        record["tunings"] = [[list(map(float, vctrl)), list(map(float, freq))] for vctrl, freq in self.tunings]
        return record

    def save(self, path):
        pathlib.Path(path).write_text(json.dumps(self.to_json(), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ModelError(f"{path} does not exist")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ModelError(f"{path} is not JSON: {error}") from None
        if not isinstance(record, dict):
            raise ModelError(f"{path} holds no case")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = set(record) - names
        missing = {field.name for field in dataclasses.fields(cls)
                   if field.default is dataclasses.MISSING} - set(record)
        if unknown or missing:
            raise ModelError(f"{path}: unknown fields {sorted(unknown)}, missing fields {sorted(missing)}")
        return cls(**record)

    @classmethod
    def from_characterisation(cls, result):
        """Case from the model bench's fit at one corner (nerquad.characterise.Characterisation)."""
        return cls(
            corner=result.corner.name,
            vdd=result.corner.vdd,
            window=tuple(result.corner.window),
            tunings=[[tuning.vctrl.tolist(), tuning.freq.tolist()] for tuning in result.tunings],
            dynamics=dict(result.dynamics),
            pump={"vpump": result.pump.vpump.tolist(), "up": result.pump.up_amps.tolist(),
                  "dn": result.pump.dn_amps.tolist()},
            both_on=result.both_on,
            filter=dict(zip(Filter.NAMES, result.loop.time_filter.values())),
            vpark=result.vpark,
            park_tau=result.park_tau,
            sample_delay={"up": result.sample_delays[0], "dn": result.sample_delays[1]},
            start_delay=result.start_delay,
            ref_ok_delay=result.ref_ok_delay,
            source=result.source,
            f_ref=result.loop.f_ref,
            n_div=result.loop.n_div,
        )

    def scaled(self, factor):
        """A copy with every band's frequency multiplied by factor, for cases the tuning cannot reach."""
        record = self.to_json()
        record["tunings"] = [[vctrl, [f * factor for f in freq]] for vctrl, freq in record["tunings"]]
        record["source"] = f"{self.source}, every band's frequency scaled by {factor:g}"
        return PlantCase(**record)


class Plant:
    """The analog loop as the calibration logic sees it, on the model's event-driven core.

    The filter starts discharged at vctrl0, with en low and no feedback
    edges. Reference edges fall at (k + ref_phase) / f_ref for k = 0, 1, ...
    while the reference input is 1.
    """

    def __init__(self, case, ref_phase=0.0, vctrl0=0.0):
        if not 0 <= ref_phase < 1:
            raise ModelError("ref_phase must lie in [0, 1)")
        self.case = case
        period = 1.0 / case.f_ref

        def reference_edge(index):
            return (index + ref_phase) * period

        self.core = Core(case.build_filter(), case.build_pump(), case.build_tunings(), case.n_div,
                         case.f_ref, case.both_on, reference_edge, dynamics=case.build_dynamics(),
                         vpark=case.vpark, park_tau=case.park_tau, start_delay=case.start_delay,
                         sample_delays=(case.sample_delay["up"], case.sample_delay["dn"]),
                         state0=np.full(3, float(vctrl0)))
        self.core.en = False

    def advance(self, t, en=1, cal=1, band=7, pfd_clear=0, reference=1):
        """Run to time t (s) with these inputs held since the last call."""
        self.core.set_inputs(en=en, cal=cal, band=band, pfd_clear=pfd_clear, reference=reference)
        self.core.advance(t)

    @property
    def time(self):
        return self.core.time

    @property
    def up_late(self):
        return self.core.up_late

    @property
    def dn_late(self):
        return self.core.dn_late

    @property
    def vctrl(self):
        return float(self.core.state[2])

    @property
    def frequency(self):
        return self.core.frequency()

    @property
    def ref_ok(self):
        edges = self.core.ref_edges
        return int(bool(edges) and self.time - edges[-1] < self.case.ref_ok_delay)

    @property
    def phase_error(self):
        """Last feedback edge minus its reference edge, NaN if unpaired or older than 1.5 periods."""
        core = self.core
        if core.fb_edges and core.time - core.fb_edges[-1] <= 1.5 * core.period:
            return core.last_error
        return math.nan


def export(run_folder, destination):
    """Copy a model run's plant_case.json into the project, checked, with its source text."""
    run_folder = pathlib.Path(run_folder)
    found = [run_folder] if run_folder.is_file() else sorted(run_folder.rglob("plant_case.json"))
    if len(found) != 1:
        raise ModelError(f"{len(found)} plant_case.json files under {run_folder}, one expected")
    case = PlantCase.load(found[0])
    destination = pathlib.Path(destination)
    destination.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(found[0], destination)
    print(f"copied {found[0]} to {destination}: {case.corner}, {case.source}", flush=True)


def main(argv):
    if len(argv) != 4 or argv[1] != "export":
        print("usage: python3 -m nerquad.plant export RUN_FOLDER tests/cases/plant_CORNER.json", file=sys.stderr)
        return 2
    try:
        export(argv[2], argv[3])
    except ModelError as error:
        print(f"export failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

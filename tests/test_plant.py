# Plant tests

import json
import math
import pathlib

import numpy as np
import pytest

from nerquad import plant as plant_module
from nerquad.model import ModelError
from nerquad.plant import Plant, PlantCase

F_REF = 100e6
PERIOD = 1 / F_REF
VPARK = 1.2
START = 101.5e-9


def synthetic_case(pump_amps=500e-6, **changes):
    """Eight bands 1.5% apart rising 60 MHz/V, band 3 at 2.4 GHz near 0.85 V, with a pump that
    runs out of compliance near the rails."""
    vctrl = np.linspace(0.4, 1.4, 11)
    tunings = []
    for band in range(8):
        centre = 2.4e9 * 1.015 ** (3 - band)
        tunings.append([vctrl.tolist(), (centre + 60e6 * (vctrl - 0.85)).tolist()])
    vpump = [0.0, 0.2, 0.4, 1.4, 1.6, 1.8]
    up = [0.0, 0.5, 1.0, 1.0, 0.5, 0.0]
    record = dict(
        corner="tt", vdd=1.8, window=(0.4, 1.4), tunings=tunings,
        dynamics={"pole_hz": None, "zero_hz": None},
        pump={"vpump": vpump, "up": [pump_amps * share for share in up],
              "dn": [-pump_amps * share for share in up]},
        both_on=0.5e-9, filter={"r1": 10e3, "c1": 60e-12, "c2": 0.7e-12, "r3": 6e3, "c3": 0.6e-12},
        vpark=VPARK, park_tau=60e-9, sample_delay={"up": 1.5e-9, "dn": 1.5e-9},
        start_delay=START, ref_ok_delay=40e-9, source="synthetic case of the plant tests")
    record.update(changes)
    return PlantCase(**record)


def run(plant, stop, step=10e-9, **inputs):
    """Advance in steps of the logic's clock, as the cocotb bench does."""
    while plant.time < stop - 1e-15:
        plant.advance(min(plant.time + step, stop), **inputs)


# Case

def test_case_round_trip(tmp_path):
    case = synthetic_case()
    path = tmp_path / "plant_tt.json"
    case.save(path)
    again = PlantCase.load(path)
    print(f"  saved and loaded {path.name}: {again.source}")
    assert again.to_json() == case.to_json()


@pytest.mark.parametrize("damage", ["not json", "seven bands", "missing vpark", "unknown field",
                                    "nan pump", "text delay", "falling and rising"])
def test_case_refuses_garbled_files(tmp_path, damage):
    record = synthetic_case().to_json()
    if damage == "seven bands":
        record["tunings"] = record["tunings"][:7]
    elif damage == "missing vpark":
        del record["vpark"]
    elif damage == "unknown field":
        record["vbias"] = 1.0
    elif damage == "nan pump":
        record["pump"]["up"][2] = math.nan
    elif damage == "text delay":
        record["sample_delay"]["up"] = "1 ns"
    elif damage == "falling and rising":
        record["tunings"][4][1][5] = 1e9
    path = tmp_path / "case.json"
    path.write_text("{vpark: 1" if damage == "not json" else json.dumps(record))
    print(f"  {damage} is refused")
    with pytest.raises(ModelError):
        PlantCase.load(path)


def test_export_copies_the_run_case(tmp_path):
    run_folder = tmp_path / "run" / "tt"
    run_folder.mkdir(parents=True)
    synthetic_case().save(run_folder / "plant_case.json")
    destination = tmp_path / "cases" / "plant_tt.json"
    assert plant_module.main(["plant", "export", str(tmp_path / "run"), str(destination)]) == 0
    assert PlantCase.load(destination).source == "synthetic case of the plant tests"

    # Refuse a folder with two cases, or none
    (tmp_path / "run" / "ss_hot").mkdir()
    synthetic_case(corner="ss_hot").save(tmp_path / "run" / "ss_hot" / "plant_case.json")
    assert plant_module.main(["plant", "export", str(tmp_path / "run"), str(destination)]) == 1
    assert plant_module.main(["plant", "export", str(tmp_path / "empty"), str(destination)]) == 1


def test_scaled_case_moves_every_band():
    case = synthetic_case()
    scaled = case.scaled(1.1)
    assert scaled.tunings[5][1][0] == pytest.approx(1.1 * case.tunings[5][1][0])
    assert "scaled by 1.1" in scaled.source


# Start-up and park

def test_oscillator_starts_after_the_delay_and_parks_at_vpark():
    plant = Plant(synthetic_case())
    plant.advance(50e-9, en=0, cal=1, band=3)
    print(f"  en low: frequency {plant.frequency}, vctrl {plant.vctrl}")
    assert plant.frequency == 0 and plant.vctrl == 0

    # Start: nothing until the start delay has passed
    plant.advance(50e-9 + START - 1e-12, en=1, cal=1, band=3)
    assert plant.frequency == 0 and not plant.core.fb_edges
    plant.advance(50e-9 + START + 60e-9, en=1, cal=1, band=3)
    share = plant.core.state[0] / VPARK
    print(f"  one park time constant after the start: C1 at {plant.core.state[0]:.4f} V, {100 * share:.1f}% of vpark, "
          f"vctrl {plant.vctrl:.4f} V")
    assert share == pytest.approx(1 - math.exp(-1), abs=0.03)
    assert plant.frequency > 2e9 and plant.core.fb_edges
    run(plant, 2e-6, en=1, cal=1, band=3)
    assert plant.vctrl == pytest.approx(VPARK, abs=1e-6)
    assert plant.frequency == pytest.approx(2.4e9 + 60e6 * (VPARK - 0.85), rel=1e-9)


def test_band_change_takes_effect_at_once():
    plant = Plant(synthetic_case(), vctrl0=0.85)
    run(plant, 300e-9, en=1, cal=0, band=3, pfd_clear=1)
    low = plant.frequency
    plant.advance(plant.time, en=1, cal=0, band=2, pfd_clear=1)
    print(f"  band 3 {low / 1e9:.4f} GHz, band 2 {plant.frequency / 1e9:.4f} GHz at the same instant")
    assert plant.frequency / low == pytest.approx(1.015, rel=1e-6)


# Flags and phase

@pytest.mark.parametrize("lag, up_late, dn_late", [(1.5e-9, 1, 0), (0.4e-9, 0, 0), (-0.4e-9, 0, 0),
                                                   (-1.5e-9, 0, 1)])
def test_flags_follow_the_offset(lag, up_late, dn_late):
    # A pump without current keeps the offset: feedback edges fall at START + k/f_ref
    ref_phase = ((START - lag) / PERIOD) % 1
    plant = Plant(synthetic_case(pump_amps=0.0), ref_phase=ref_phase, vctrl0=0.85)

    # Release the PFD 2 ns before the leading edge, so that the pair is taken in its own order
    leading = START if lag < 0 else ref_phase * PERIOD
    release = leading - 2e-9 + 50 * PERIOD
    run(plant, release, en=1, cal=0, band=3, pfd_clear=1)
    run(plant, 1e-6, en=1, cal=0, band=3)
    print(f"  feedback {lag * 1e9:+.1f} ns: up_late {plant.up_late}, dn_late {plant.dn_late}, "
          f"phase error {plant.phase_error * 1e9:+.4f} ns")
    assert (plant.up_late, plant.dn_late) == (up_late, dn_late)
    assert plant.phase_error == pytest.approx(lag, abs=1e-15)


def test_pfd_clear_holds_both_flags_low():
    ref_phase = ((START - 3e-9) / PERIOD) % 1
    plant = Plant(synthetic_case(pump_amps=0.0), ref_phase=ref_phase, vctrl0=0.85)
    release = ref_phase * PERIOD - 2e-9 + 100 * PERIOD
    run(plant, release, en=1, cal=0, band=3, pfd_clear=1)
    print(f"  pfd_clear with 3 ns lag: up_late {plant.up_late}, dn_late {plant.dn_late}")
    assert (plant.up_late, plant.dn_late) == (0, 0)
    run(plant, release + 100e-9, en=1, cal=0, band=3, pfd_clear=0)
    assert (plant.up_late, plant.dn_late) == (1, 0)


def test_reference_loss_drops_ref_ok_and_stops_edges():
    plant = Plant(synthetic_case(), ref_phase=0.25)
    assert plant.ref_ok == 0
    run(plant, 500e-9, en=1, cal=1, band=3)
    assert plant.ref_ok == 1
    last = plant.core.ref_edges[-1]
    run(plant, last + 39e-9, en=1, cal=1, band=3, reference=0)
    assert plant.ref_ok == 1
    run(plant, last + 41e-9, en=1, cal=1, band=3, reference=0)
    assert plant.ref_ok == 0
    run(plant, 1.5e-6, en=1, cal=1, band=3, reference=0)
    assert plant.core.ref_edges[-1] == last
    run(plant, 1.52e-6, en=1, cal=1, band=3, reference=1)
    print(f"  last edge {last * 1e9:.1f} ns, first edge back {plant.core.ref_edges[-2] * 1e9:.1f} ns")
    assert plant.ref_ok == 1
    assert plant.core.ref_edges[-2] == pytest.approx(1.5025e-6, abs=1e-15)


def test_time_runs_forward_only():
    plant = Plant(synthetic_case())
    plant.advance(20e-9)
    with pytest.raises(ModelError):
        plant.advance(10e-9)


# Whole sequence

def search(plant, case):
    """Band search as the logic runs it: more up flags mean the oscillator is slow, so the bit is cleared."""
    code = 0
    for bit in (4, 2, 1):
        trial = code | bit
        plant.advance(plant.time + 20e-9, en=1, cal=1, band=trial, pfd_clear=1)
        run(plant, plant.time + 1.6e-6, en=1, cal=1, band=trial)
        ups = dns = 0
        for _ in range(64):
            plant.advance(plant.time + 20e-9, en=1, cal=1, band=trial)
            ups += plant.up_late
            dns += plant.dn_late
        if ups <= dns:
            code = trial
    return code


def test_search_then_lock_is_deterministic():
    outputs = []
    for _ in range(2):
        case = synthetic_case()
        plant = Plant(case, ref_phase=0.37)
        run(plant, 2e-6, en=1, cal=1, band=7)
        band = search(plant, case)
        run(plant, plant.time + 5e-6, en=1, cal=0, band=band)
        outputs.append((band, plant.vctrl, plant.phase_error, plant.up_late, plant.dn_late, plant.frequency))
    band, vctrl, error, up_late, dn_late, frequency = outputs[0]
    lock = case.build_tunings()[band].lock_point(2.4e9)
    print(f"  band {band}, vctrl {vctrl:.4f} V (lock point {lock:.4f} V), error {error * 1e12:.3f} ps")
    assert band == 3
    assert lock <= VPARK
    assert vctrl == pytest.approx(lock, abs=1e-4)
    assert abs(error) < 1e-12 and (up_late, dn_late) == (0, 0)
    assert frequency == pytest.approx(2.4e9, rel=1e-7)
    assert outputs[0] == outputs[1]


def test_committed_cases_load_and_run():
    paths = sorted((pathlib.Path(__file__).parent / "cases").glob("plant_*.json"))
    assert paths, "no committed plant case"
    for path in paths:
        case = PlantCase.load(path)
        plant = Plant(case)
        run(plant, 3e-6, en=1, cal=1, band=3)
        print(f"  {path.name}: {case.source}; parked at {plant.vctrl:.3f} V, {plant.frequency / 1e9:.4f} GHz")
        assert plant.vctrl == pytest.approx(case.vpark, abs=1e-3)
        assert plant.frequency > 0


@pytest.mark.parametrize("factor, rail", [(1.1, 0.0), (0.9, 1.8)])
def test_a_loop_that_cannot_lock_stops_at_its_rail(factor, rail):
    case = synthetic_case().scaled(factor)
    plant = Plant(case, vctrl0=0.9)
    lowest, highest = math.inf, -math.inf
    while plant.time < 5e-6:
        plant.advance(plant.time + 10e-9, en=1, cal=0, band=3)
        lowest, highest = min(lowest, plant.core.state[1]), max(highest, plant.core.state[1])
    print(f"  bands scaled by {factor}: vpump from {lowest:.3f} to {highest:.3f} V, vctrl ends at {plant.vctrl:.3f} V")
    assert -0.01 <= lowest and highest <= 1.81
    assert plant.vctrl == pytest.approx(rail, abs=0.12)

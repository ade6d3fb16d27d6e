# Random-jitter estimate tests

import math
import pathlib

import numpy as np
import pytest

from nerquad import noise
from nerquad.model import Filter, Loop, Pump, Tuning
from nerquad.noise import NoiseError

DEVICE_COLUMNS = ("frequency", "inoise_spectrum",
                  "onoise.m.xlf.xtg.msky130_fd_pr__nfet_01v8", "onoise.m.xlf.xtg.msky130_fd_pr__nfet_01v8.id",
                  "onoise.m.xlf.xtg.msky130_fd_pr__nfet_01v8.1overf",
                  "onoise_r.xlf.xr1.rbody", "onoise_r.xlf.xr1.rbody_thermal",
                  "onoise_r.xvco.xgatep.rbody", "onoise_r.xvco.xgatep.rbody_thermal",
                  "onoise_rdummy", "onoise_rdummy_thermal", "onoise_spectrum")


def nominal_loop():
    vctrl = np.linspace(0.2, 1.6, 15)
    tuning = Tuning(vctrl, 2.4e9 + 60e6 * (vctrl - 0.9))
    pump = Pump([0.4, 0.9, 1.4], [500e-6] * 3, [-500e-6] * 3)
    return Loop(Filter(10e3, 60e-12, 1.2e-12, 6e3, 1.2e-12), pump, tuning, both_on=0.5e-9)


# Integration and units

def test_flat_floor_integrates_to_its_known_jitter():
    print("a flat -150 dBc/Hz floor at 1.2 GHz from 10 kHz to 100 MHz is 59.3 fs")
    f = noise.grid()
    timing = noise.timing_density(np.full(f.size, 2 * 10 ** (-150 / 10)), 1.2e9)
    expected = math.sqrt(2e-15 * (100e6 - 10e3)) / (2 * math.pi * 1.2e9)
    assert noise.integrated_jitter(f, timing) == pytest.approx(expected, rel=1e-3, abs=0)
    assert expected == pytest.approx(59.3e-15, rel=1e-3, abs=0)


def test_falling_density_integrates_to_its_closed_form():
    print("a 1/f^2 timing density integrates to k (1/f1 - 1/f2)")
    f = noise.grid()
    k = 1e-20
    expected = math.sqrt(k * (1 / 10e3 - 1 / 100e6))
    assert noise.integrated_jitter(f, k / f ** 2) == pytest.approx(expected, rel=2e-3, abs=0)


def test_phase_noise_and_timing_density_round_trip():
    print("L = -120 dBc/Hz at 1.2 GHz goes to timing density and back")
    timing = noise.timing_density(2 * 10 ** (-120 / 10), 1.2e9)
    assert noise.phase_noise_dbc(timing) == pytest.approx(-120, abs=1e-9)


def test_integration_rejects_garbled_spectra():
    print("a negative density, unsorted or non-finite frequencies and a short grid all fail")
    f = noise.grid()
    with pytest.raises(NoiseError):
        noise.integrated_jitter(f, -np.ones(f.size))
    with pytest.raises(NoiseError):
        noise.integrated_jitter(f[::-1], np.ones(f.size))
    with pytest.raises(NoiseError):
        noise.integrated_jitter(f, np.full(f.size, np.nan))
    with pytest.raises(NoiseError):
        noise.integrated_jitter(np.array([1e6, 2e6]), np.ones(2))


def test_resample_is_exact_on_a_power_law():
    print("a 1/f^3 density resampled in log-log stays exact")
    f = np.logspace(3, 9, 13)
    points = np.logspace(3.3, 8.7, 7)
    assert noise.resample(f, 1 / f ** 3, points) == pytest.approx(1 / points ** 3, rel=1e-9, abs=0)


# Reference crystal

def test_crystal_meets_its_figures():
    print("the crystal model lies within 1 dB of each figure and is flat at -155 dBc/Hz far out")
    crystal = noise.Crystal()
    for offset, level in noise.CRYSTAL:
        print(f"  {offset:9.0f} Hz  {crystal.dbc(offset):8.2f} dBc/Hz against {level}")
        assert crystal.dbc(offset) == pytest.approx(level, abs=1.0)
    assert crystal.dbc(100e6) == pytest.approx(-155, abs=0.05)


def test_crystal_first_decade_falls_at_thirty_db():
    print("the 1/f^3 region from 100 Hz to 1 kHz falls close to 30 dB in the decade")
    crystal = noise.Crystal()
    assert crystal.dbc(100.0) - crystal.dbc(1e3) == pytest.approx(30, abs=1.5)


def test_crystal_segments_alternate_between_forty_and_zero():
    print("every section falls by no more than 40 dB a decade and the trend never rises")
    crystal = noise.Crystal()
    assert np.all(crystal.sections[:, 1] > crystal.sections[:, 0])
    f = np.logspace(1, 8, 2000)
    slope = np.diff(crystal.dbc(f)) / np.diff(np.log10(f))
    assert slope.min() > -40.5
    assert slope.max() < 0.01


def test_crystal_rejects_impossible_figures():
    print("a rising trend, a fall of 50 dB a decade, unsorted offsets and one figure all fail")
    with pytest.raises(NoiseError):
        noise.Crystal(((100, -95), (1e3, -90)))
    with pytest.raises(NoiseError):
        noise.Crystal(((100, -95), (1e3, -145)))
    with pytest.raises(NoiseError):
        noise.Crystal(((1e3, -125), (100, -95)))
    with pytest.raises(NoiseError):
        noise.Crystal(((100, -95),))


# Impulse sensitivity

def kicked_waveform(sensitivity, charge, kicks, frequency=2.4e9, drift=2e13, step=2e-12):
    """Differential tank voltage whose phase jumps by sensitivity(x) * charge at each kick.

    The frequency also drifts linearly, as an oscillator still settling does.
    """
    time = np.arange(0, kicks[-1] + 20 / frequency, step)
    phase = 2 * np.pi * (frequency * time + 0.5 * drift * time ** 2)
    for kick in kicks:
        x = float(np.interp(kick, time, phase)) % (2 * np.pi)
        phase = phase + np.where(time > kick, sensitivity(x) * charge, 0.0)
    return time, np.sin(phase)


def test_kick_response_recovers_a_known_sensitivity():
    print("kicks on a sine whose phase steps by h(x) q give back h at the kick phases")

    def sensitivity(x):
        return 3e11 * np.sin(x + 0.3) + 4e10 * np.cos(2 * x)

    period = 1 / 2.4e9
    kicks = 5e-9 + np.arange(12) * (10 + 7 / 12) * period + 1.3e-12
    time, wave = kicked_waveform(sensitivity, 10e-15, kicks)
    phases, values = noise.kick_response(time, wave, kicks, 10e-15, lead=5e-12)
    for x, value in zip(phases, values):
        print(f"  phase {x:6.3f} rad  h {value:10.4g} rad/C  against {sensitivity(x):10.4g}")
    assert values == pytest.approx(sensitivity(phases), abs=0.01 * 3e11)
    assert np.ptp(phases) > 4


def test_kick_response_sign_follows_the_phase():
    print("a kick that makes the crossings come earlier has a positive sensitivity, a late one negative")
    period = 1 / 2.4e9
    kicks = 5e-9 + np.arange(4) * (10 + 0.25) * period
    for sign in (1, -1):
        time, wave = kicked_waveform(lambda x: sign * 2e11, 10e-15, kicks, drift=0)
        _, values = noise.kick_response(time, wave, kicks, 10e-15)
        assert np.all(np.sign(values) == sign)


def test_kick_response_needs_crossings_around_each_kick():
    print("kicks closer together than the recovery fail")
    period = 1 / 2.4e9
    kicks = 5e-9 + np.arange(4) * 3 * period
    time, wave = kicked_waveform(lambda x: 2e11, 10e-15, kicks, drift=0)
    with pytest.raises(NoiseError):
        noise.kick_response(time, wave, kicks, 10e-15)


def test_fourier_fit_recovers_its_coefficients():
    print("a three-harmonic series sampled at 20 uneven phases is recovered")
    coefficients = np.array([0.1, 1.0, -0.5, 0.2, 0.0, 0.0, 0.05])
    phases = np.sort(np.random.default_rng(3).uniform(0, 2 * np.pi, 20))
    values = noise.fourier_value(coefficients, phases)
    assert noise.fourier_fit(phases, values, 3) == pytest.approx(coefficients, abs=1e-12)
    with pytest.raises(NoiseError):
        noise.fourier_fit(phases[:7], values[:7], 3)


def test_isf_of_a_sinusoid_has_the_known_rms():
    print("h = h0 sin(x) into one node has a mean square of h0^2 / 2 over the cycle")
    phases = 2 * np.pi * np.arange(16) / 16
    h = 2e11 * np.sin(phases)
    rate = noise.phase_rate_density(h, np.zeros(16), np.full(16, 1e-22), np.zeros(16), np.full(16, 1e-22))
    assert rate == pytest.approx(0.5 * 2e11 ** 2 * 1e-22, rel=1e-12)


def test_phase_rate_counts_a_differential_source_once():
    print("a source from osc_p to osc_n, with h_n(x) = h_p(x + pi), weighs (h_p - h_n)^2")
    phases = 2 * np.pi * np.arange(16) / 16
    h_p, h_n = 2e11 * np.sin(phases), 2e11 * np.sin(phases + np.pi)
    density = np.full(16, 1e-22)
    rate = noise.phase_rate_density(h_p, h_n, density, density, 4 * density)
    assert rate == pytest.approx(np.mean((h_p - h_n) ** 2) * 1e-22, rel=1e-12)
    assert rate == pytest.approx(2 * 2e11 ** 2 * 1e-22, rel=1e-12)


def test_phase_rate_rejects_mismatched_points():
    print("bias points of unequal length fail")
    with pytest.raises(NoiseError):
        noise.phase_rate_density(np.ones(16), np.ones(15), np.ones(16), np.ones(16), np.ones(16))


# Pump gating

def test_gated_white_noise_scales_by_the_duty():
    print("white noise flowing 5% of the time has 5% of its density")
    f = noise.grid()
    assert noise.gated_density(f, np.full(f.size, 1e-22), 0.05, 100e6) == pytest.approx(0.05e-22, rel=1e-9, abs=0)


def test_gated_slow_noise_scales_by_the_duty_squared():
    print("noise far below the reference rate, flowing 5% of the time, keeps 0.25% of its density")
    f = noise.grid()
    slow = 1e-16 / f
    gated = noise.gated_density(f, slow, 0.05, 100e6)
    assert gated[0] == pytest.approx(0.05 ** 2 * slow[0], rel=1e-3, abs=0)
    with pytest.raises(NoiseError):
        noise.gated_density(f, slow, 1.5, 100e6)


# Loop shaping

def test_shaping_is_low_pass_for_the_reference_and_high_pass_for_the_oscillator():
    print("H passes the reference below the loop and stops it above; 1 - H does the opposite")
    loop = nominal_loop()
    f = noise.grid()
    shaping = noise.Shaping(loop, 0.9, f)
    gain = loop.open_loop(f, 0.9)
    assert shaping.low == pytest.approx(np.abs(gain / (1 + gain)) ** 2, rel=1e-9, abs=0)
    assert shaping.high == pytest.approx(np.abs(1 / (1 + gain)) ** 2, rel=1e-9, abs=0)
    assert shaping.low[0] == pytest.approx(1, abs=1e-3) and shaping.low[-1] < 1e-4
    assert shaping.high[0] < 1e-4 and shaping.high[-1] == pytest.approx(1, abs=1e-3)


# Noise files

def device_file(folder, total_scale=1.0, id_part=2e-9, transistor=3e-9):
    """A noise plot as wrdata writes it: a transistor and a resistor in xlf, a resistor in xvco."""
    rows = [[1e3, 1.0, transistor, id_part, 2.2e-9, 4e-9, 4e-9, 6e-9, 6e-9, 0.0, 0.0, math.sqrt(61e-18)],
            [1e6, 1.0, 1e-9, 1e-9, 0.0, 1e-9, 1e-9, 2e-9, 2e-9, 0.0, 0.0, total_scale * math.sqrt(6e-18)]]
    path = pathlib.Path(folder) / "noise_devices.txt"
    path.write_text(" ".join(DEVICE_COLUMNS) + "\n" + "".join(" ".join(f"{value:.15e}" for value in row) + "\n"
                                                           for row in rows))
    return path


def test_contributions_group_devices_by_block(tmp_path):
    print("per-device densities add up by top-level instance, parts of a device counted once")
    f, total, groups = noise.contributions(device_file(tmp_path))
    assert f == pytest.approx([1e3, 1e6])
    assert groups["xlf"] == pytest.approx([9e-18 + 16e-18, 1e-18 + 1e-18], rel=1e-6, abs=0)
    assert groups["xvco"] == pytest.approx([36e-18, 4e-18], rel=1e-6, abs=0)
    assert groups[None] == pytest.approx([0, 0], abs=0)
    assert total == pytest.approx(groups["xlf"] + groups["xvco"], rel=1e-6, abs=0)


def test_contributions_count_an_unread_part_as_nothing(tmp_path):
    print("a device part that reads NaN, as a fully-on switch's can, leaves the totals as they are")
    _, total, groups = noise.contributions(device_file(tmp_path, id_part=float("nan")))
    assert groups["xlf"] == pytest.approx([9e-18 + 16e-18, 2e-18], rel=1e-6, abs=0)


def test_contributions_with_an_unread_total_fail(tmp_path):
    print("a device total that reads NaN fails")
    with pytest.raises(NoiseError):
        noise.contributions(device_file(tmp_path, transistor=float("nan")))


def test_contributions_that_miss_the_total_fail(tmp_path):
    print("device densities that do not add up to the total fail, as does a missing file")
    with pytest.raises(NoiseError):
        noise.contributions(device_file(tmp_path, total_scale=2.0))
    with pytest.raises(noise.spice.SimulationError):
        noise.contributions(tmp_path / "no_such_file.txt")


# Loads of the transients

class Corner:
    vdd = 1.8


LOADS_LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
bias_vco = 1.988e-05
bias_div = 2.007e-05
bias_bufi = 2.009e-05
bias_bufq = 2.009e-05
park = 1.189e+00
buffer_c = 1.457e-14
"""


def fake_deck(monkeypatch, name, text, log=""):
    """Stand in for ngspice: the named deck writes text to its output, or nothing when text is None, and prints log."""
    def run(corner, bench, folder, params=None, includes=()):
        assert bench == name
        if text is not None:
            (pathlib.Path(folder) / f"{name}.txt").write_text(text)
        return log
    monkeypatch.setattr(noise, "_run", run)


def test_operating_loads_read_the_printed_figures(tmp_path, monkeypatch):
    print("the bias currents, vpark and the buffer's input capacitance come back in SI units")
    fake_deck(monkeypatch, "noise_loads", None, LOADS_LOG)
    loads = noise.operating_loads(Corner(), tmp_path, 3, 0.9)
    assert loads == pytest.approx({"bias_vco": 1.988e-05, "bias_div": 2.007e-05, "bias_bufi": 2.009e-05,
                                   "bias_bufq": 2.009e-05, "park": 1.189, "buffer_c": 1.457e-14}, rel=1e-6, abs=0)


@pytest.mark.parametrize("line, replacement", [
    ("bias_div = 2.007e-05\n", ""),
    ("bias_vco = 1.988e-05", "bias_vco = 0"),
    ("bias_bufq = 2.009e-05", "bias_bufq = 3e-3"),
    ("park = 1.189e+00", "park = 1.85"),
    ("buffer_c = 1.457e-14", "buffer_c = -1e-15"),
    ("buffer_c = 1.457e-14", "buffer_c = 2e-12"),
])
def test_operating_loads_fail_on_a_missing_or_impossible_figure(tmp_path, monkeypatch, line, replacement):
    print(f"'{line.strip()}' read as '{replacement.strip()}' fails")
    fake_deck(monkeypatch, "noise_loads", None, LOADS_LOG.replace(line, replacement))
    with pytest.raises(NoiseError):
        noise.operating_loads(Corner(), tmp_path, 3, 0.9)


def test_detector_load_reads_both_pins(tmp_path, monkeypatch):
    print("the detector deck's ref and fb capacitances are read back in order, and a missing one fails")
    fake_deck(monkeypatch, "noise_pfd_load", " frequency ref_c\n 1.0e+09 2.6e-14\n frequency fb_c\n 1.0e+09 2.5e-14\n")
    assert noise.detector_load(None, tmp_path) == pytest.approx((2.6e-14, 2.5e-14), rel=1e-6, abs=0)
    fake_deck(monkeypatch, "noise_pfd_load", " frequency ref_c\n 1.0e+09 2.6e-14\n")
    with pytest.raises(NoiseError):
        noise.detector_load(None, tmp_path)
    fake_deck(monkeypatch, "noise_pfd_load", " frequency ref_c\n 1.0e+09 2.6e-14\n frequency fb_c\n 1.0e+09 0\n")
    with pytest.raises(NoiseError):
        noise.detector_load(None, tmp_path)


# Edge noise

def ramp_edge(slope=20e9, half_swing=0.9, capacitance=10e-15, conductance=0.0, white=1e-23, flicker=0.0):
    """A switching node whose noise current is white plus flicker / f."""
    f = np.logspace(3, 10, 36)
    edge = noise.Edge("xstage.out", 1e-9, slope, half_swing)
    return noise.EdgeNoise(edge, conductance, capacitance, f, white + flicker / f)


def test_edge_without_conductance_integrates_its_noise_over_the_ramp():
    print("white noise on 10 fF for the 45 ps to the crossing gives sigma^2 = S t / (2 C^2 slope^2)")
    node = ramp_edge()
    variance, slow = node.timing(noise.grid())
    duration = 0.9 / 20e9
    assert variance == pytest.approx(1e-23 * duration / (2 * (10e-15) ** 2 * (20e9) ** 2), rel=1e-6, abs=0)
    assert np.max(slow) < 1e-40


def test_edge_with_large_conductance_settles_to_its_steady_noise():
    print("a node held by 10 mS settles to S / (4 g C) before it crosses")
    node = ramp_edge(conductance=10e-3)
    variance, _ = node.timing(noise.grid())
    assert variance == pytest.approx(1e-23 / (4 * 10e-3 * 10e-15) / (20e9) ** 2, rel=1e-3, abs=0)


def test_edge_slow_noise_moves_the_crossing_by_t_over_the_charge():
    print("flicker far below the edge moves the crossing by t di / (C slope)")
    node = ramp_edge(flicker=1e-17)
    f = noise.grid()
    _, slow = node.timing(f)
    duration = 0.9 / 20e9
    expected = (duration / (10e-15 * 20e9)) ** 2 * 1e-17 / f
    assert slow[f < 1e6] == pytest.approx(expected[f < 1e6], rel=1e-3, abs=0)


def test_edge_without_capacitance_fails():
    print("a switching node that shows no capacitance fails")
    with pytest.raises(NoiseError):
        ramp_edge(capacitance=0.0).timing(noise.grid())


def test_path_density_spreads_each_crossing_over_the_edge_rate():
    print("white crossings sampled at 100 MHz give 2 sigma^2 / 100 MHz")
    node = ramp_edge()
    variance, _ = node.timing(noise.grid())
    density = noise.path_density(noise.grid(), [node, node], 100e6)
    assert density == pytest.approx(np.full(density.size, 4 * variance / 100e6), rel=1e-9, abs=0)



def test_path_density_carries_slow_noise_as_it_is():
    print("flicker on a node reaches the path density unchanged beside its sampled white part")
    node = ramp_edge(flicker=1e-17)
    f = noise.grid()
    variance, slow = node.timing(f)
    assert slow[0] > 2 * variance / 100e6
    density = noise.path_density(f, [node], 100e6)
    assert density == pytest.approx(2 * variance / 100e6 + slow, rel=1e-12, abs=0)

def stage_table():
    """Three stages toggling twice: a rises at 15 ns, b falls 40 ps later, c rises 30 ps after b, 20 ps tanh edges."""
    time = np.arange(0, 20e-9, 1e-12)

    def edge(at, rising):
        shape = 0.9 * (np.tanh((time - at + 3e-9) / 20e-12) - np.tanh((time - at) / 20e-12))
        return 1.8 - shape if rising else shape

    return {"time": time, "a": edge(15e-9, True), "b": edge(15.04e-9, False), "c": edge(15.07e-9, True),
            "flat": np.full(time.size, 0.9)}


def test_walk_path_finds_each_stage_before_the_next():
    print("a chain of three edges is walked back from the last rising edge of c")
    edges = noise.walk_path(stage_table(), ["a", "b", "c"])
    assert [edge.time for edge in edges] == pytest.approx([15e-9, 15.04e-9, 15.07e-9], abs=0.5e-12)
    assert [edge.slope for edge in edges] == pytest.approx([0.9 / 20e-12] * 3, rel=1e-3)
    assert [edge.half_swing for edge in edges] == pytest.approx([0.9] * 3, rel=1e-3)


def test_walk_path_fails_on_a_stalled_or_missing_node():
    print("a node that never switches, or one the run did not save, fails")
    with pytest.raises(NoiseError):
        noise.walk_path(stage_table(), ["a", "flat", "c"])
    with pytest.raises(NoiseError):
        noise.walk_path(stage_table(), ["a", "missing", "c"])


def test_edge_blocks():
    print("switching nodes belong to the buffer, the receiver or the divider")
    assert noise.edge_block(("xbufi.amp_p", "xbufi.amp_n")) == "buffer"
    assert noise.edge_block("clk_i") == "buffer"
    assert noise.edge_block("xrx.ref_b") == "receiver"
    assert noise.edge_block(("i_p", "i_n")) == "divider"
    assert noise.edge_block("xdiv3.xout.a_27_47#") == "divider"


# Assembly

CROSSOVER = 1e6


class FirstOrderLoop:
    """A loop with G = f_c / (j f), so that |H|^2 = f_c^2 / (f_c^2 + f^2) and |1 - H|^2 = f^2 / (f_c^2 + f^2)."""

    f_target = 2.4e9
    f_ref = 100e6
    both_on = 0.5e-9

    def kvco(self, v_lock):
        return 60e6

    def icp(self, v_lock):
        return 500e-6

    def open_loop(self, f, v_lock):
        return CROSSOVER / (1j * np.asarray(f, dtype=float))


class FlatCrystal:
    fit_error_db = 0.25

    def __init__(self, density):
        self.density = density

    def phase_density(self, f):
        return np.full(np.shape(f), self.density)


def flat_edge(node, capacitance):
    """A switching node with white noise current alone and no conductance."""
    f = noise.grid()
    return noise.EdgeNoise(noise.Edge(node, 1e-9, 20e9, 0.9), 0.0, capacitance, f, np.full(f.size, 1e-23))


def edge_variance(node):
    duration = node.edge.half_swing / node.edge.slope
    return 1e-23 * duration / (2 * node.capacitance ** 2 * node.edge.slope ** 2)


def flat_sources():
    """Inputs of assemble with a white density for every source, and the densities themselves."""
    f = noise.grid()
    white = {"ref": 2e-15, "tank": 250.0, "gate": (42e-9) ** 2, "filter": (20e-9) ** 2, "bias": (10e-9) ** 2,
             "idle": (5e-9) ** 2, "tail": (10e-12) ** 2, "pump": (20e-12) ** 2}
    oscillator = noise.Oscillator(2.4e9, np.linspace(0, 6, 20), 3e11 * np.sin(np.linspace(0, 6, 20)),
                                  np.zeros(7), np.zeros(16), np.zeros(16), 1.5e-3, -94e9)
    drive = {share: (f, np.full(f.size, white[key]))
             for share, key in (("gate", "gate"), ("filter", "filter"), ("bias", "bias"), ("pump", "idle"))}
    edges = {"i": [flat_edge(("i_p", "i_n"), 10e-15), flat_edge("xbufi.gate_p", 6e-15)],
             "feedback": [flat_edge("xtspc1.q", 8e-15)],
             "reference": [flat_edge("xrx.ref_b", 12e-15)]}
    inputs = dict(loop=FirstOrderLoop(), v_lock=0.9, crystal=FlatCrystal(white["ref"]), oscillator=oscillator,
                  tank_rate=white["tank"], drive=drive, supply=(f, np.full(f.size, white["tail"])),
                  pump=(f, np.full(f.size, white["pump"])), edges=edges)
    return inputs, white


def test_assemble_gives_each_flat_source_its_closed_form_share():
    print("white sources through a first-order loop against the integrals of |H|^2 and |1 - H|^2 / f^2")
    inputs, white = flat_sources()
    jitter = noise.assemble("tt", noise.grid(), **inputs)
    loop, oscillator, edges = inputs["loop"], inputs["oscillator"], inputs["edges"]

    # Integrate |H|^2 and |1 - H|^2 / f^2 over the band
    low, high = noise.BAND
    arc = math.atan(high / CROSSOVER) - math.atan(low / CROSSOVER)
    passed, rising = CROSSOVER * arc, arc / CROSSOVER

    # Convert frequency noise at the oscillator to timing at the output
    per_hertz = 1 / (2 * math.pi * loop.f_target) ** 2
    per_rate = per_hertz / (2 * math.pi) ** 2
    per_volt = loop.kvco(0.9) ** 2 * per_hertz
    duty = loop.both_on * loop.f_ref
    squares = {"ref": white["ref"] / (2 * math.pi * loop.f_ref) ** 2 * passed,
               "osc": white["tank"] * per_rate * rising,
               "gate": white["gate"] * per_volt * rising,
               "filter": white["filter"] * per_volt * rising,
               "bias": white["bias"] * per_volt * rising,
               "tail": oscillator.tail_sensitivity ** 2 * white["tail"] * per_hertz * rising,
               "pump": (duty * white["pump"] / (loop.icp(0.9) * loop.f_ref) ** 2 * passed
                        + white["idle"] * per_volt * rising)}

    # Add the edges at the pin and through the loop
    blocks = {"divider": 0.0, "buffer": 0.0, "receiver": 0.0}
    for node in edges["i"]:
        blocks[noise.edge_block(node.edge.node)] += 2 * edge_variance(node) / noise.F_OUT * (high - low)
    for node in edges["i"] + edges["feedback"] + edges["reference"]:
        blocks[noise.edge_block(node.edge.node)] += 2 * edge_variance(node) / loop.f_ref * passed
    squares.update(blocks)

    assert sorted(jitter.shares) == sorted(squares)
    for name, square in squares.items():
        ratio = jitter.shares[name] / math.sqrt(square)
        print(f"  {name:8s} {jitter.shares[name] * 1e15:8.3f} fs against {math.sqrt(square) * 1e15:8.3f} fs")
        assert ratio == pytest.approx(1, rel=1e-3)
    total = math.sqrt(sum(squares.values()))
    print(f"  total    {jitter.total * 1e15:8.3f} fs against {total * 1e15:8.3f} fs")
    assert jitter.total / total == pytest.approx(1, rel=1e-3)
    assert jitter.total_ps / (total * 1e12) == pytest.approx(1, rel=1e-3)


def test_assemble_states_the_oscillator_at_its_own_frequency():
    print("the free-running figures read at 2.4 GHz, and a gate source at osc_white_nv matches the tank")
    inputs, _ = flat_sources()
    f = noise.grid()
    jitter = noise.assemble("tt", f, **inputs)
    tank = inputs["tank_rate"]

    # Read the free-running phase noise at 1 MHz
    shaping = noise.Shaping(inputs["loop"], 0.9, f)
    free = noise.phase_noise_dbc(jitter.spectra["osc"] / shaping.high, carrier=2.4e9)
    at = int(np.argmin(np.abs(f - 1e6)))
    assert f[at] / 1e6 == pytest.approx(1, rel=1e-9)
    assert jitter.fits["osc_free_dbc_1mhz"] == pytest.approx(free[at], abs=1e-6)
    assert jitter.fits["osc_free_dbc_1mhz"] == pytest.approx(10 * math.log10(tank / (2 * math.pi * 1e6) ** 2 / 2),
                                                             abs=1e-9)

    # Match a white gate source to the tank
    white = (1e-9 * jitter.fits["osc_white_nv"]) ** 2
    inputs["drive"]["gate"] = (f, np.full(f.size, white))
    matched = noise.assemble("tt", f, **inputs)
    assert matched.shares["gate"] / matched.shares["osc"] == pytest.approx(1, rel=1e-9)

    # Check the figures passed through
    assert jitter.fits["pump_duty_pct"] == pytest.approx(5.0, rel=1e-12)
    assert jitter.fits["tail_mhz_per_ma"] == pytest.approx(-94.0, rel=1e-12)
    assert jitter.fits["osc_isf_peak_rad_per_pc"] == pytest.approx(
        1e-12 * np.max(np.abs(inputs["oscillator"].kick_sensitivities)), rel=1e-9, abs=0)
    assert jitter.fits["crystal_fit_db"] == 0.25


# Summary

def test_summary_round_trip(tmp_path):
    print("an estimate written and read back is unchanged, and a garbled summary fails")
    f = noise.grid()
    jitter = noise.Jitter("tt", f, {"ref": 1e-33 / f, "osc": np.full(f.size, 1e-36)},
                          {"ref": 1e-13, "osc": 2e-13}, math.sqrt(5) * 1e-13, {"osc_white_nv": 15.0})
    noise.write_summary(jitter, tmp_path / "summary.json")
    back = noise.read_summary(tmp_path / "summary.json")
    assert back.total_ps == pytest.approx(jitter.total_ps)
    assert back.spectra["ref"] == pytest.approx(jitter.spectra["ref"], rel=1e-6, abs=0)
    assert back.phase_noise_dbc() == pytest.approx(jitter.phase_noise_dbc())
    (tmp_path / "garbled.json").write_text('{"corner": "tt"}')
    with pytest.raises(NoiseError):
        noise.read_summary(tmp_path / "garbled.json")

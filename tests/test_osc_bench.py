#------------------------------------------------------------------------------
# test_osc_bench.py  Known answers for the oscillator bench measurements
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import osc_bench  # noqa: E402
import vco_tune  # noqa: E402

BenchError = osc_bench.BenchError


# Waves

def sine(frequency=3.9e9, amplitude=0.4, stop=10e-9, growth=0.0):
    rng = np.random.default_rng(7)
    steps = rng.uniform(1e-12, 5e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= stop]
    return time, amplitude * np.exp(growth * time) * np.sin(2 * math.pi * frequency * time + 0.3)


def test_oscillation_known_sine():
    time, diff = sine()
    frequency, amplitude = osc_bench.oscillation(time, diff, 2e-9)
    assert frequency == pytest.approx(3.9e9, rel=2e-5)
    assert amplitude == pytest.approx(0.4, rel=2e-3)


def test_oscillation_needs_cycles():
    time, diff = sine(frequency=0.5e9)
    with pytest.raises(BenchError, match="crossings"):
        osc_bench.oscillation(time, diff, 2e-9)


def test_oscillation_window_outside():
    time, diff = sine()
    with pytest.raises(BenchError, match="window"):
        osc_bench.oscillation(time, diff, 12e-9)


def test_read_waves_missing(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        osc_bench.read_waves(tmp_path / "none.txt", 3)


@pytest.mark.parametrize("text", ["1 2 3\n4 5 x\n", "1 2\n" * 20, ""])
def test_read_waves_garbled(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        osc_bench.read_waves(path, 3)


def test_tone_amplitude_known():
    time, diff = sine(frequency=3.4e9, amplitude=0.01, stop=10e-9)
    assert osc_bench.tone_amplitude(time, diff, 2e-9, 8e-9, 3.5e9) == pytest.approx(0.01, rel=0.03)


def test_tone_amplitude_leaves_a_far_tone_out():
    time, diff = sine(frequency=4.45e9, amplitude=0.01, stop=10e-9)
    assert osc_bench.tone_amplitude(time, diff, 2e-9, 8e-9, 3.4e9) < 0.001


def test_tone_amplitude_leaves_a_near_tone_above_out():
    time, diff = sine(frequency=4.0e9, amplitude=0.015, stop=25e-9)
    assert osc_bench.tone_amplitude(time, diff, 18e-9, 23e-9, 3.486e9) < 0.003
    time, diff = sine(frequency=3.2e9, amplitude=0.015, stop=25e-9)
    assert osc_bench.tone_amplitude(time, diff, 18e-9, 23e-9, 3.486e9) == pytest.approx(0.015, rel=0.05)


def test_growth_rate_sign():
    time, diff = sine(growth=2e8, stop=30e-9)
    rate, early, late = osc_bench.growth_rate(time, diff, (5e-9, 8e-9), (25e-9, 28e-9), 3.9e9)
    assert rate == pytest.approx(2e8, rel=0.05)
    assert early == pytest.approx(0.4 * math.exp(2e8 * 6.5e-9), rel=0.05)
    assert late == pytest.approx(0.4 * math.exp(2e8 * 26.5e-9), rel=0.05)
    time, diff = sine(growth=-2e8, stop=30e-9)
    assert osc_bench.growth_rate(time, diff, (5e-9, 8e-9), (25e-9, 28e-9), 3.9e9)[0] < 0


def test_growth_rate_ignores_a_steady_far_tone():
    time, tank = sine(frequency=3.3e9, amplitude=1e-3, growth=-1e8, stop=30e-9)
    _, divider = sine(frequency=4.45e9, amplitude=8e-3, stop=30e-9)
    assert osc_bench.growth_rate(time, tank + divider, (3e-9, 6e-9), (18e-9, 21e-9), 3.3e9)[0] < 0


def test_growth_rate_empty_window():
    time, diff = sine(stop=30e-9)
    with pytest.raises(BenchError, match="too few"):
        osc_bench.growth_rate(time, diff, (5e-9, 5.001e-9), (25e-9, 28e-9), 3.9e9)


# Bands

BANDS = [(4.30e9, 4.50e9), (4.14e9, 4.34e9), (3.98e9, 4.18e9), (3.83e9, 4.03e9), (3.70e9, 3.88e9)]


@pytest.mark.parametrize("order", [1, -1])
def test_band_cover_known(order):
    low, high, overlap = osc_bench.band_cover(BANDS[::order])
    assert (low, high) == (3.70e9, 4.50e9)
    # steps 160, 160, 150, 140 MHz; overlaps 40, 40, 50, 50 MHz
    assert overlap == pytest.approx(100 * 40 / 160)


def test_band_cover_stops_at_a_gap():
    bands = BANDS[:3] + [(3.70e9, 3.95e9)]
    low, high, overlap = osc_bench.band_cover(bands)
    assert (low, high) == (3.98e9, 4.50e9)
    assert overlap < 0


def test_band_cover_least_overlap_either_order():
    bands = [(4.0e9, 4.2e9), (3.85e9, 4.05e9), (3.70e9, 3.95e9)]
    forward = osc_bench.band_cover(bands)[2]
    backward = osc_bench.band_cover(bands[::-1])[2]
    assert forward == backward == pytest.approx(100 * 50 / 150)


def test_band_cover_without_centre():
    with pytest.raises(BenchError, match="reaches"):
        osc_bench.band_cover([(4.2e9, 4.4e9), (4.3e9, 4.5e9)])


@pytest.mark.parametrize("bands", [[(4.1e9, 3.9e9), (4.0e9, 4.2e9)], [(3.9e9, float("nan")), (4.0e9, 4.2e9)],
                                   [(3.9e9, 4.1e9)]])
def test_band_cover_garbled(bands):
    with pytest.raises(BenchError):
        osc_bench.band_cover(bands)


# Tank and A-cell

def test_parallel_rlc_known():
    resistance, inductance, capacitance = 600.0, 3.2e-9, 0.5e-12
    frequency = np.linspace(3.5e9, 4.5e9, 41)
    omega = 2 * math.pi * frequency
    admittance = 1 / resistance + 1j * (omega * capacitance - 1 / (omega * inductance))
    fitted = osc_bench.parallel_rlc(frequency, admittance, 4.0e9)
    assert fitted[0] == pytest.approx(resistance, rel=1e-6)
    assert fitted[1] == pytest.approx(inductance, rel=1e-6)
    assert fitted[2] == pytest.approx(capacitance, rel=1e-6)
    assert fitted[3] == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=1e-6)


def test_parallel_rlc_rejects_a_capacitor():
    frequency = np.linspace(3.5e9, 4.5e9, 11)
    with pytest.raises(BenchError):
        osc_bench.parallel_rlc(frequency, 1e-3 + 1j * 2 * math.pi * frequency * 1e-12, 4.0e9)


def test_single_pole_known():
    frequency = np.array([1e9, 2e9, 4e9, 6e9])
    gain = 4.0 / np.sqrt(1 + (frequency / 5e9) ** 2)
    a0, corner = osc_bench.single_pole(frequency, gain)
    assert a0 == pytest.approx(4.0, rel=1e-9)
    assert corner == pytest.approx(5e9, rel=1e-9)


def test_phase_balance_known():
    # wc R C = 10, so the frequency is 1/sqrt(1.1) of the tank's own resonance
    inductance, resistance, capacitance = 1.6e-9, 250.0, 1.0e-12
    corner = 10 / (2 * math.pi * resistance * capacitance)
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    expected = resonance / math.sqrt(1.1)
    assert osc_bench.phase_balance(inductance, resistance, capacitance, corner) == pytest.approx(expected, rel=1e-12)


def test_startup_excess_known():
    # needed gm R = (1 + 1/4)(1 + 0.25) = 1.5625; gm A R = 3.125 is twice that
    assert osc_bench.startup_excess(12.5e-3, 250.0, 2e9, 4e9, 0.25) == pytest.approx(1.0)
    assert osc_bench.startup_excess(6.25e-3, 250.0, 2e9, 4e9, 0.25) == pytest.approx(0.0)


@pytest.mark.parametrize("order", [1, -1])
def test_threshold_either_order(order):
    currents = [20e-6, 40e-6, 80e-6]
    values = [-0.5, -0.25, 0.75]
    found = osc_bench.threshold(currents[::order], values[::order])
    assert found == pytest.approx(math.exp(math.log(40e-6) + 0.25 * math.log(2)))


def test_threshold_without_crossing():
    with pytest.raises(BenchError):
        osc_bench.threshold([20e-6, 40e-6], [0.1, 0.2])


@pytest.mark.parametrize("order", [1, -1])
def test_least_start_either_order(order):
    results = [(10e-6, False), (20e-6, False), (40e-6, True), (80e-6, True)]
    middle, below, above = osc_bench.least_start(results[::order])
    assert (below, above) == (20e-6, 40e-6)
    assert middle == pytest.approx(math.sqrt(800e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_least_start_keeps_above_the_highest_failure(order):
    results = [(10e-6, False), (20e-6, True), (40e-6, False), (80e-6, True)]
    assert osc_bench.least_start(results[::order])[1:] == (40e-6, 80e-6)


@pytest.mark.parametrize("results", [[(10e-6, True), (20e-6, True)], [(10e-6, False), (20e-6, False)],
                                     [(10e-6, True), (20e-6, False)]])
def test_least_start_unbracketed(results):
    with pytest.raises(BenchError):
        osc_bench.least_start(results)


# Varactor live range

def test_live_range_known():
    vtunes = np.linspace(0.3, 1.2, 19)
    frequencies = 3.9e9 - 0.15e9 * np.tanh((vtunes - 0.75) / 0.15)
    low, high, mean, peak = vco_tune.live_range(vtunes, frequencies)
    swing = frequencies[0] - frequencies[-1]
    assert np.interp(low, vtunes, frequencies) == pytest.approx(frequencies[0] - 0.1 * swing, rel=1e-4)
    assert low == pytest.approx(1.5 - high, abs=1e-3)
    assert low < 0.75 < high
    assert peak > mean > 0


@pytest.mark.parametrize("frequencies", [np.linspace(3.7e9, 4.1e9, 19), np.full(19, 4e9)])
def test_live_range_rejects_a_rising_or_flat_curve(frequencies):
    with pytest.raises(ValueError):
        vco_tune.live_range(np.linspace(0.3, 1.2, 19), frequencies)


# Enable settling

def step_response(peak=-0.03, tau=5e-9, start=5e-9):
    time = np.linspace(0, 100e-9, 2001)
    value = 0.3 + np.where(time < start, 0.0, peak * np.exp(-(time - start) / tau))
    return time, value


def test_settling_known_exponential():
    time, value = step_response()
    peak, settled = vco_tune.settling(time, value, 5e-9, 2e-3)
    assert peak == pytest.approx(0.03, rel=2e-2)
    assert settled == pytest.approx(5e-9 * math.log(0.03 / 2e-3), abs=0.1e-9)


def test_settling_either_sign():
    time, value = step_response(peak=+0.03)
    assert vco_tune.settling(time, value, 5e-9, 2e-3)[1] == pytest.approx(5e-9 * math.log(15), abs=0.1e-9)


def test_settling_unsettled_fails():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(ValueError):
        vco_tune.settling(time, 0.3 + 0.01 * np.sin(2 * math.pi * 1e8 * time), 5e-9, 2e-3)


def test_settling_start_outside_fails():
    time, value = step_response()
    with pytest.raises(ValueError):
        vco_tune.settling(time, value, 200e-9, 2e-3)


# Mismatch header

@pytest.mark.parametrize("corner, sections", [("tt", ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch")),
                                              ("slow", ("mos_ss_mismatch", "res_wcs_mismatch", "cap_wcs_mismatch"))])
def test_mismatch_header_sections(corner, sections):
    header = vco_tune.mismatch_header(corner, 3)
    for section in sections:
        assert f" {section}\n" in header
    assert ".option seed=3" in header
    assert "hbt_" in header and "hbt_typ_mismatch" not in header


# Small-signal helpers

def test_zero_crossings_both_directions():
    frequency = np.linspace(1e9, 5e9, 401)
    values = (frequency - 2.01e9) * (frequency - 3.99e9)
    found = osc_bench.zero_crossings(frequency, values)
    assert found == pytest.approx([2.01e9, 3.99e9], abs=1e6)


def test_cm_loop_gain_picks_the_worst_point():
    frequency = np.array([1e9, 2e9, 3e9])
    core = np.array([-1e-3, -4e-3, 2e-3]) + 0j
    tank = np.array([10e-3, 2e-3j + 4e-3, 1e-3])
    gain, where = osc_bench.cm_loop_gain(frequency, core, tank)
    assert gain == pytest.approx(4e-3 / abs(4e-3 + 2e-3j))
    assert where == 2e9
    reversed_gain, _ = osc_bench.cm_loop_gain(frequency[::-1], core[::-1], tank[::-1])
    assert reversed_gain == pytest.approx(gain)


def test_cm_loop_gain_positive_core_is_zero():
    frequency = np.array([1e9, 2e9])
    assert osc_bench.cm_loop_gain(frequency, np.array([1e-3, 2e-3]) + 0j, np.array([1e-3, 1e-3]) + 0j)[0] == 0


def test_cm_loop_gain_garbled():
    with pytest.raises(BenchError):
        osc_bench.cm_loop_gain(np.array([1e9, 2e9]), np.array([1e-3, np.nan]) + 0j, np.array([1e-3, 1e-3]) + 0j)


def test_paper_figures_known():
    # per node: R = 1 / (2/400 + (1e-3 + 1e-3) * 0.64) = 1 / 6.28e-3, L = 1.6 nH, C = 0.8 pF
    found = {"r_diff": 400.0, "l_diff": 3.2e-9, "c_diff": 0.4e-12, "c2_share": 0.8, "acell_fc": 5e9,
             "gain_n": 2.0, "gain_p": 2.0}
    op = {"m3_gds": 1e-3, "m4_gds": 1e-3, "m3_gm": 5e-3, "m4_gm": 5e-3}
    paper = osc_bench.paper_figures(found, op)
    resistance = 1 / 6.28e-3
    assert paper["r_node"] == pytest.approx(resistance)
    expected_f = osc_bench.phase_balance(1.6e-9, resistance, 0.8e-12, 5e9)
    assert paper["f_balance"] == pytest.approx(expected_f)
    needed = (1 + (expected_f / 5e9) ** 2) * 1.25
    assert paper["startup_excess"] == pytest.approx(20e-3 * resistance / needed - 1)


def test_paper_figures_bad_share():
    found = {"r_diff": 400.0, "l_diff": 3.2e-9, "c_diff": 0.4e-12, "c2_share": 1.2, "acell_fc": 5e9,
             "gain_n": 2.0, "gain_p": 2.0}
    with pytest.raises(BenchError):
        osc_bench.paper_figures(found, {"m3_gds": 1e-3, "m4_gds": 1e-3, "m3_gm": 5e-3, "m4_gm": 5e-3})


# CPU tally

def test_cpu_seconds_counts_a_finished_child():
    import subprocess
    before = osc_bench.cpu_seconds()
    subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end: pass"],
                   check=True)
    spent = osc_bench.cpu_seconds() - before
    assert 0.25 <= spent < 1.5

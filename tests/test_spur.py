#------------------------------------------------------------------------------
# test_spur.py  Known answers for the spur bench measurements
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import spur_bench  # noqa: E402

F_LANE = 2.0e9
F_REF = 125e6
T_REF = 8e-9
PERIODS = 4


def tones(low, high, stop=6 * T_REF, step=0.5e-12):
    """A 2 GHz carrier with sidebands 125 MHz below and above it, amplitudes relative
    to the carrier."""
    time = np.arange(0.0, stop, step)
    value = (np.sin(2 * np.pi * F_LANE * time) + low * np.sin(2 * np.pi * (F_LANE - F_REF) * time + 0.3)
             + high * np.sin(2 * np.pi * (F_LANE + F_REF) * time + 1.1))
    return time, value


# Spur from the spectrum

@pytest.mark.parametrize("low, high", [(0.01, 0.004), (0.004, 0.01)])
def test_worse_sideband_in_either_order(low, high):
    time, value = tones(low, high)
    worst, lower, upper = spur_bench.spur_dbc(time, value, 0.7e-9, PERIODS)
    assert worst == pytest.approx(-40.0, abs=0.05)
    assert lower == pytest.approx(20 * np.log10(low), abs=0.05)
    assert upper == pytest.approx(20 * np.log10(high), abs=0.05)


def test_a_factor_of_two_shows():
    time, value = tones(0.02, 0.0)
    assert spur_bench.spur_dbc(time, value, 0.0, PERIODS)[0] == pytest.approx(-33.98, abs=0.05)


def test_sawtooth_phase_of_a_square_clock_follows_the_offset_rule():
    # An offset df drifts df * t_ref cycles of 4 GHz a period, half that at 2 GHz;
    # the spur is then near 20 log(df / f_ref) - 6 dB.
    offset = 0.5e6
    time = np.arange(0.0, 6 * T_REF, 0.25e-12)
    sawtooth = (time / T_REF) % 1.0 - 0.5
    phase = 2 * np.pi * F_LANE * time - 2 * np.pi * (offset * T_REF / 2) * sawtooth
    value = 0.6 + 0.6 * np.tanh(np.sin(phase) / 0.1)
    worst = spur_bench.spur_dbc(time, value, 0.0, PERIODS)[0]
    assert worst == pytest.approx(20 * np.log10(offset / F_REF) - 6.02, abs=0.3)


def test_window_outside_the_waveform_fails():
    time, value = tones(0.01, 0.01, stop=3 * T_REF)
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time, value, 0.0, PERIODS)


def test_garbled_waveform_fails():
    time, value = tones(0.01, 0.01)
    value[1000] = np.nan
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time, value, 0.0, PERIODS)
    time, value = tones(0.01, 0.01)
    time[500], time[501] = time[501], time[500]
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time, value, 0.0, PERIODS)


def test_unequal_or_short_arrays_fail():
    time, value = tones(0.01, 0.01)
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time, value[:-1], 0.0, PERIODS)
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time[:8], value[:8], 0.0, PERIODS)


def test_a_carrier_off_the_reference_grid_fails():
    time, value = tones(0.01, 0.01)
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time, value, 0.0, PERIODS, carrier=2.01e9)


@pytest.mark.parametrize("low, high, worst", [(2.0, 0.5, 6.02), (0.5, 2.0, 6.02), (1.5, 0.01, 3.52),
                                               (0.01, 1.5, 3.52)])
def test_a_carrier_below_another_line_is_a_spur_above_0_dbc(low, high, worst):
    time, value = tones(low, high)
    found, lower, upper = spur_bench.spur_dbc(time, value, 0.0, PERIODS)
    assert found == pytest.approx(worst, abs=0.05)
    assert lower == pytest.approx(20 * np.log10(low), abs=0.05)
    assert upper == pytest.approx(20 * np.log10(high), abs=0.05)


def test_a_line_off_the_sidebands_above_the_carrier_is_the_spur():
    time, value = tones(0.01, 0.01)
    value = value + 3.0 * np.sin(2 * np.pi * (F_LANE + 2 * F_REF) * time)
    found, lower, upper = spur_bench.spur_dbc(time, value, 0.0, PERIODS)
    assert found == pytest.approx(20 * np.log10(3.0), abs=0.05)
    assert lower == pytest.approx(-40.0, abs=0.05) and upper == pytest.approx(-40.0, abs=0.05)


def test_a_carrier_just_above_its_sidebands_stays_below_0_dbc():
    time, value = tones(0.9, 0.45)
    assert spur_bench.spur_dbc(time, value, 0.0, PERIODS)[0] == pytest.approx(20 * np.log10(0.9), abs=0.05)


def test_a_missing_carrier_fails():
    time = np.arange(0.0, 6 * T_REF, 0.5e-12)
    value = np.sin(2 * np.pi * (F_LANE + F_REF) * time)
    with pytest.raises(measure.MeasureError):
        spur_bench.spur_dbc(time, value, 0.0, PERIODS)


# Lane edge settling

def test_lags_wrap_round_the_lane_period():
    assert spur_bench.spread([499.9e-12, 0.1e-12, 499.8e-12]) == pytest.approx(0.3e-12, abs=1e-15)


def test_lags_of_a_locked_clock():
    time = np.arange(0.0, 5 * T_REF, 0.5e-12)
    lane = 0.6 + 0.6 * np.tanh(np.sin(2 * np.pi * F_LANE * (time - 37e-12)) / 0.1)
    ref = 0.6 + 0.6 * np.tanh(np.sin(2 * np.pi * F_REF * (time - 0.5e-9)) / 0.1)
    edges, lags = spur_bench.edge_lags(time, lane, ref, 1.2)
    assert lags == pytest.approx(np.full(lags.size, 37e-12), abs=0.05e-12)
    assert spur_bench.spread(lags) < 0.05e-12


def test_a_lone_lag_fails():
    with pytest.raises(measure.MeasureError):
        spur_bench.spread([1e-12])


# DTC step

@pytest.mark.parametrize("reverse", [False, True])
def test_largest_step_in_either_order(reverse):
    codes = [319, 320, 383, 384, 511, 512]
    delays = [100e-12, 100.9e-12, 160e-12, 161.4e-12, 300e-12, 300.5e-12]
    if reverse:
        codes, delays = codes[::-1], delays[::-1]
        codes = [1023 - code for code in codes]
    assert spur_bench.largest_step(codes, delays) == pytest.approx(1.4e-12)


def test_a_coarse_carry_is_left_out():
    codes = [254, 255, 256, 257]
    delays = [100e-12, 101e-12, 80e-12, 80.8e-12]
    assert spur_bench.largest_step(codes, delays, 256) == pytest.approx(1e-12)
    assert spur_bench.largest_step(codes, delays) == pytest.approx(21e-12)


def test_largest_step_needs_neighbours():
    with pytest.raises(measure.MeasureError):
        spur_bench.largest_step([100, 200, 300], [1e-12, 2e-12, 3e-12])


def test_offset_per_picosecond():
    assert spur_bench.HZ_PER_SECOND * 1e-12 == pytest.approx(0.5e6)


# Gain that places the locked runs

def test_tune_gain_takes_the_secant_of_the_locked_runs():
    assert spur_bench.tune_gain([(0.836, 7.33e6)], -417e6) == -417e6
    secant = spur_bench.tune_gain([(0.836, 7.33e6), (0.852, 0.37e6)], -417e6)
    assert secant == pytest.approx(-435e6, rel=1e-3)
    assert spur_bench.tune_gain([(0.852, 0.37e6), (0.836, 7.33e6)], -417e6) == pytest.approx(secant)


def test_tune_gain_keeps_the_free_gain_against_a_wild_secant():
    assert spur_bench.tune_gain([(0.80, 1e6), (0.81, 2e6)], -417e6) == -417e6
    assert spur_bench.tune_gain([(0.80, 1e6), (0.81, -40e6)], -417e6) == -417e6


# Run costs

def test_ledger_sums_the_steps_of_each_run(tmp_path):
    (tmp_path / "band0.log").write_text("Transient timepoints = 6447\n")
    (tmp_path / "band15.log").write_text("Transient timepoints = 5736\n")
    (tmp_path / "dac.log").write_text("dac_code 0 0.7\n")
    ledger = spur_bench.Ledger(tmp_path)
    assert ledger("band0+band15", lambda value: value * 2, 3) == 6
    ledger("dac", lambda: None)
    assert [(name, steps) for name, _, steps in ledger.rows] == [("band0+band15", 12183), ("dac", 0)]
    assert all(cpu >= 0 for _, cpu, _ in ledger.rows)


# When the bench stops

RESIDUAL = 0.5e6
ON_TARGET = 1.15 * RESIDUAL


def test_a_settled_run_on_target_gives_its_spur():
    assert spur_bench.stop_reason(-52.3, ON_TARGET, RESIDUAL, 0.1e-12) is None


@pytest.mark.parametrize("offset, moved", [(ON_TARGET, 372e-12), (2.0e6, 0.1e-12), (2.0e6, 372e-12)])
def test_an_unlocked_clock_with_a_clean_spectrum_stops_the_bench(offset, moved):
    assert spur_bench.stop_reason(-52.3, offset, RESIDUAL, moved)


@pytest.mark.parametrize("offset, moved", [(ON_TARGET, 372e-12), (2.0e6, 0.1e-12), (2.0e6, 372e-12)])
def test_a_wrong_spectrum_is_printed_whatever_the_lock(offset, moved):
    assert spur_bench.stop_reason(10.66, offset, RESIDUAL, moved) is None
    assert spur_bench.stop_reason(0.0, offset, RESIDUAL, moved) is None


def test_the_offset_window_in_either_direction():
    assert spur_bench.stop_reason(-52.3, ON_TARGET + 0.07e6, RESIDUAL, 0.1e-12) is None
    assert spur_bench.stop_reason(-52.3, ON_TARGET - 0.07e6, RESIDUAL, 0.1e-12) is None
    assert spur_bench.stop_reason(-52.3, ON_TARGET + 0.08e6, RESIDUAL, 0.1e-12)
    assert spur_bench.stop_reason(-52.3, ON_TARGET - 0.08e6, RESIDUAL, 0.1e-12)


def test_a_garbled_spur_or_offset_stops_the_bench():
    assert spur_bench.stop_reason(float("nan"), ON_TARGET, RESIDUAL, 0.1e-12)
    assert spur_bench.stop_reason(float("inf"), ON_TARGET, RESIDUAL, 0.1e-12)
    assert spur_bench.stop_reason(-52.3, float("nan"), RESIDUAL, 0.1e-12)
    assert spur_bench.stop_reason(-52.3, ON_TARGET, RESIDUAL, float("nan"))

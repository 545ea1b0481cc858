#------------------------------------------------------------------------------
# test_measure.py  Known answers for the loop bench measurements
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

F_OSC = 4.0e9
T_REF = 8e-9


def sine(freq, delay=0.0, stop=20e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * freq * (time - delay))


# Crossings

def test_rising_crossings_of_a_sine():
    time, value = sine(F_OSC, delay=30e-12)
    rises = measure.crossings(time, value, 0.0, "rise")
    assert rises[0] == pytest.approx(30e-12, abs=0.05e-12)
    assert np.diff(rises) == pytest.approx(np.full(rises.size - 1, 250e-12), abs=0.05e-12)


def test_falling_crossings_lie_half_a_period_after():
    time, value = sine(F_OSC, delay=30e-12)
    falls = measure.crossings(time, value, 0.0, "fall")
    assert falls[0] == pytest.approx(155e-12, abs=0.05e-12)


def test_crossing_level_is_honoured():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, value, 1.5, "rise") == pytest.approx([1.5])
    assert measure.crossings(time, value, 1.5, "fall").size == 0


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, np.nan]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0], [0.0]),
])
def test_garbled_waveforms_fail(time, value):
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, value, 0.5)


def test_unknown_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# Grid phase error

def grid_case(late, pulse_delay=60e-12):
    ref = np.arange(10) * T_REF
    pulses = ref + pulse_delay
    rises = np.arange(0, 10 * 32) * 250e-12 + 20e-12
    for number in range(10):
        rises[number * 32] += late[number]
    return rises, pulses, ref


def test_grid_error_of_a_late_oscillator():
    late = np.linspace(0, 9e-12, 10)
    rises, pulses, ref = grid_case(late)
    errors = measure.grid_errors(rises, pulses, ref)
    assert errors == pytest.approx(20e-12 + late, abs=1e-16)


def test_grid_error_sign_of_an_early_oscillator():
    rises, pulses, ref = grid_case(np.full(10, -50e-12))
    errors = measure.grid_errors(rises, pulses, ref)
    assert errors == pytest.approx(np.full(10, -30e-12), abs=1e-16)


def test_grid_error_wraps_into_half_a_period():
    rises, pulses, ref = grid_case(np.full(10, 120e-12), pulse_delay=200e-12)
    errors = measure.grid_errors(rises, pulses, ref)
    assert errors == pytest.approx(np.full(10, -110e-12), abs=1e-16)


@pytest.mark.parametrize("late", [np.array([95, 100, 110, 115, 120, 110, 100, 105, 112, 118]) * 1e-12,
                                  np.array([-135, -140, -150, -155, -160, -150, -140, -145, -152, -158]) * 1e-12])
def test_grid_error_follows_a_lock_across_the_wrap(late):
    rises, pulses, ref = grid_case(late, pulse_delay=200e-12)
    errors = measure.grid_errors(rises, pulses, ref)
    expected = 20e-12 + late
    expected -= 250e-12 * np.round(expected[0] / 250e-12)
    assert errors == pytest.approx(expected, abs=1e-16)
    assert np.ptp(errors) < 30e-12


def test_grid_without_a_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.grid_errors([5e-9], [1e-9, 9e-9], [0.0, 8e-9])


def test_grid_needs_two_reference_edges():
    with pytest.raises(measure.MeasureError):
        measure.grid_errors([1e-9], [2e-9], [0.0])


# Peak-to-peak

@pytest.mark.parametrize("errors", [[1.0, 5.0, 2.0, 3.0], [5.0, 1.0, 3.0, 2.0]])
def test_peak_to_peak_takes_both_orders(errors):
    assert measure.peak_to_peak([100.0] + errors, last=4) == pytest.approx(4.0)


def test_peak_to_peak_ignores_early_cycles():
    assert measure.peak_to_peak([-50.0, 0.0, 1.0, 2.0], last=3) == pytest.approx(2.0)


def test_peak_to_peak_needs_enough_values():
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak([1.0, 2.0], last=10)


# Supply power

def test_power_of_a_steady_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full(time.size, -5e-3)
    assert measure.average_power(time, current, 1.2, 2e-9, 8e-9) == pytest.approx(6e-3)


def test_power_window_is_honoured():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.average_power(time, current, 1.2, 5e-9, 10e-9) == pytest.approx(3.6e-3, rel=5e-3)
    assert measure.average_power(time, current, 1.2, 0.0, 5e-9) == pytest.approx(1.2e-3, rel=5e-3)


def test_power_window_outside_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros(11), 1.2, 5e-9, 20e-9)


# FTL sign

def test_ftl_sign_met():
    assert measure.ftl_sign([-1, -1], 512.5, 512.25, cancel=-1) == 1


def test_ftl_sign_wrong_decision():
    assert measure.ftl_sign([-1, 1], 512.5, 512.25, cancel=-1) == 0
    assert measure.ftl_sign([1, -1], 512.5, 512.25, cancel=-1) == 0


def test_ftl_sign_accumulator_wrong_way():
    assert measure.ftl_sign([1, 1], 512.5, 512.25, cancel=1) == 0


def test_ftl_sign_needs_a_decision():
    with pytest.raises(measure.MeasureError):
        measure.ftl_sign([], 0, 1, cancel=1)


def test_ftl_sign_garbled_decision_fails():
    with pytest.raises(measure.MeasureError):
        measure.ftl_sign([0], 0, 1, cancel=1)


def test_worst_takes_both_orders():
    assert measure.worst([3.1, 4.7]) == pytest.approx(4.7)
    assert measure.worst([4.7, 3.1]) == pytest.approx(4.7)


@pytest.mark.parametrize("values", [[], [1.0, np.nan]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.worst(values)


# FTL sign over both presets

def test_ftl_sign_runs_met():
    runs = [([-1, -1], 512.5, 512.25, -1), ([1], 300.0, 300.1, 1)]
    assert measure.ftl_sign_runs(runs) == 1
    assert measure.ftl_sign_runs(runs[::-1]) == 1


def test_ftl_sign_runs_one_bad_run_fails_the_pair():
    good = ([-1, -1], 512.5, 512.25, -1)
    bad = ([1, -1], 300.0, 300.1, 1)
    assert measure.ftl_sign_runs([good, bad]) == 0
    assert measure.ftl_sign_runs([bad, good]) == 0


def test_ftl_sign_runs_needs_both_sides():
    with pytest.raises(measure.MeasureError):
        measure.ftl_sign_runs([([-1], 1.0, 0.5, -1), ([-1], 2.0, 1.5, -1)])


def test_ftl_sign_runs_with_an_empty_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.ftl_sign_runs([([-1], 1.0, 0.5, -1), ([], 2.0, 2.5, 1)])


# Phase-domain crossings

def test_phase_rises_of_a_steady_offset():
    time = np.linspace(0, 2e-9, 101)
    theta = np.full(time.size, -np.pi / 2)
    rises = measure.phase_rises(time, theta, F_OSC)
    # a quarter cycle late: rising crossings at 62.5 ps plus whole periods
    assert rises == pytest.approx(62.5e-12 + 250e-12 * np.arange(8), abs=1e-16)


def test_phase_rises_follow_a_frequency_offset():
    time = np.linspace(0, 100e-9, 2001)
    theta = 2 * np.pi * 2e6 * time
    rises = measure.phase_rises(time, theta, F_OSC)
    assert np.mean(np.diff(rises)) == pytest.approx(1 / (F_OSC + 2e6), rel=1e-7)


def test_phase_pulled_back_counts_each_crossing_once():
    time = np.linspace(0, 1e-9, 1001)
    theta = np.zeros(time.size)
    # a kick at 300 ps pulls the phase back by a third of a cycle within 10 ps
    kick = (time > 300e-12) & (time < 310e-12)
    theta[kick] = -2 * np.pi / 3 * (time[kick] - 300e-12) / 10e-12
    theta[time >= 310e-12] = -2 * np.pi / 3
    rises = measure.phase_rises(time, theta, F_OSC)
    assert rises == pytest.approx([250e-12, 500e-12 + 250e-12 / 3, 750e-12 + 250e-12 / 3], abs=0.5e-12)


def test_phase_that_never_advances_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.phase_rises(time, -2 * np.pi * F_OSC * 2 * time, F_OSC)


def test_phase_with_a_bad_point_fails():
    time = np.linspace(0, 1e-9, 11)
    theta = np.zeros(11)
    theta[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.phase_rises(time, theta, F_OSC)


# Cycle slips

def test_cycle_slips_of_a_clean_lock():
    pulses = np.arange(5) * T_REF + 60e-12
    rises = np.arange(5 * 32 + 8) * 250e-12 + 20e-12
    assert measure.cycle_slips(rises, pulses) == 0


def test_cycle_slips_counts_a_lost_and_a_gained_cycle():
    pulses = np.arange(6) * T_REF + 60e-12
    rises = list(np.arange(6 * 32 + 8) * 250e-12 + 20e-12)
    del rises[40]
    rises.insert(100, rises[99] + 100e-12)
    assert measure.cycle_slips(rises, pulses) == 2


def test_cycle_slips_ignore_a_crossing_that_sits_on_the_pulse():
    pulses = np.arange(8) * T_REF + 60e-12
    rises = np.arange(8 * 32 + 8) * 250e-12 + 60e-12
    # each crossing at a pulse wanders 1 ps either side of it
    for number in range(8):
        rises[number * 32] += (-1) ** number * 1e-12
    assert measure.cycle_slips(rises, pulses) == 0


@pytest.mark.parametrize("rises, pulses", [
    (np.arange(100) * 250e-12, [1e-9]),
    (np.arange(100) * 250e-12, [2e-9, 1e-9]),
    (np.arange(10) * 250e-12 + 1e-9, [0.5e-9, 2e-9]),
])
def test_cycle_slips_garbled_input_fails(rises, pulses):
    with pytest.raises(measure.MeasureError):
        measure.cycle_slips(rises, pulses)


# Step left and model agreement

def test_step_left_of_a_decaying_step():
    base = 3e-12
    errors = [base, base, base - 20e-12, base - 14e-12, base - 9.8e-12, base - 6e-12]
    assert measure.step_left_pct(errors, 2, 20e-12) == pytest.approx(30.0)


def test_step_left_of_a_wrong_sign_correction_exceeds_the_step():
    errors = [0.0, -20e-12, -26e-12, -33e-12]
    assert measure.step_left_pct(errors, 1, 20e-12) == pytest.approx(165.0)


@pytest.mark.parametrize("errors, index, step", [
    ([0.0, 1.0], 0, 20e-12),
    ([0.0, 1.0], 2, 20e-12),
    ([0.0, 1.0], 1, 0.0),
    ([0.0, np.nan], 1, 20e-12),
])
def test_step_left_garbled_input_fails(errors, index, step):
    with pytest.raises(measure.MeasureError):
        measure.step_left_pct(errors, index, step)


def test_model_agreement_takes_the_largest_difference_in_both_orders():
    measured = np.array([-20.0, -14.0, -10.0, -7.0]) * 1e-12
    model = np.array([-20.0, -15.0, -11.0, -8.2]) * 1e-12
    assert measure.model_agree_pct(measured, model, 20e-12) == pytest.approx(6.0)
    assert measure.model_agree_pct(measured[::-1], model[::-1], 20e-12) == pytest.approx(6.0)
    assert measure.model_agree_pct(model, measured, -20e-12) == pytest.approx(6.0)


@pytest.mark.parametrize("measured, model", [([1.0, 2.0], [1.0]), ([], []), ([np.nan], [0.0])])
def test_model_agreement_garbled_input_fails(measured, model):
    with pytest.raises(measure.MeasureError):
        measure.model_agree_pct(measured, model, 20e-12)

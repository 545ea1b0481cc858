#------------------------------------------------------------------------------
# test_injector.py  Known answers for the injector bench measurements
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import r7_injector  # noqa: E402

F_OSC = 4.0e9
T_REF = 8e-9


def stepped_sine(pulses, steps, dips=None, freq=F_OSC, stop=None, step=1e-12, tau=0.3e-9):
    """A sine whose phase jumps by steps[k] cycles (advance positive) at each pulse, and
    whose amplitude dips by dips[k] there and recovers with tau."""
    stop = stop or pulses[-1] + 8e-9
    time = np.arange(0.0, stop, step)
    phase = freq * time
    amplitude = np.ones_like(time)
    for index, pulse in enumerate(pulses):
        after = time >= pulse
        phase[after] += steps[index]
        if dips is not None:
            amplitude[after] -= dips[index] * np.exp(-(time[after] - pulse) / tau)
    return time, amplitude * np.sin(2 * np.pi * phase)


def curve_of(function, count=40):
    landing = (np.arange(count) + 0.37) / count * 0.5
    return np.column_stack([landing, function(landing), np.full(count, 0.1)])


# Phase steps from crossings

def test_phase_steps_recover_known_steps_and_landings():
    pulses = 10e-9 + np.arange(6) * 8.1e-9
    steps = np.array([0.05, -0.08, 0.02, -0.01, 0.11, 0.0])
    time, diff = stepped_sine(pulses, steps)
    rows = r7_injector.phase_steps(time, diff, pulses, F_OSC)
    assert rows[:, 1] == pytest.approx(steps[:-1], abs=2e-4)
    expected = np.array([pulse * F_OSC + steps[:index].sum() for index, pulse in enumerate(pulses[:-1])])
    apart = (rows[:, 0] - expected + 0.5) % 1.0 - 0.5
    assert apart == pytest.approx(np.zeros(5), abs=2e-4)


def test_a_delay_reads_negative():
    pulses = 10e-9 + np.arange(3) * 8e-9
    time, diff = stepped_sine(pulses, [-0.1, -0.1, -0.1])
    rows = r7_injector.phase_steps(time, diff, pulses, F_OSC)
    assert np.all(rows[:, 1] == pytest.approx(-0.1, abs=2e-4))


def test_phase_steps_read_the_dip():
    pulses = 10e-9 + np.arange(3) * 8e-9
    time, diff = stepped_sine(pulses, [0.0, 0.0, 0.0], dips=[0.3, 0.1, 0.2], tau=1e-9)
    rows = r7_injector.phase_steps(time, diff, pulses, F_OSC)
    assert rows[:, 2] == pytest.approx([0.3, 0.1], abs=0.02)


def test_phase_steps_need_two_pulses():
    time, diff = stepped_sine([10e-9], [0.0])
    with pytest.raises(measure.MeasureError):
        r7_injector.phase_steps(time, diff, [10e-9], F_OSC)


def test_a_stopped_oscillator_fails():
    time = np.arange(0.0, 30e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        r7_injector.phase_steps(time, 1e-3 * np.ones_like(time), [10e-9, 18e-9, 26e-9], F_OSC)


def test_a_missing_crossing_fails():
    pulses = 10e-9 + np.arange(3) * 8e-9
    time, diff = stepped_sine(pulses, [0.0, 0.0, 0.0])
    diff[(time > 7.6e-9) & (time < 7.9e-9)] = 0.5
    with pytest.raises(measure.MeasureError):
        r7_injector.phase_steps(time, diff, pulses, F_OSC)


# Free-running frequency

def test_free_frequency_of_a_sine():
    time, diff = stepped_sine([1.0], [0.0], freq=3.98e9, stop=30e-9)
    frequency, amplitude, drift = r7_injector.free_frequency(time, 0.4 * diff, 10e-9)
    assert frequency == pytest.approx(3.98e9, rel=1e-6)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    assert abs(drift) < 1e3


def test_free_frequency_without_oscillation_fails():
    time = np.arange(0.0, 30e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        r7_injector.free_frequency(time, np.zeros_like(time), 10e-9)


# Lock point, beta and lock edges

def test_sine_curve_gives_its_edges_and_beta():
    found = r7_injector.lock_figures(curve_of(lambda x: 0.05 * np.sin(4 * np.pi * (0.2 - x))), T_REF)
    assert found["lock_low_hz"] == pytest.approx(-0.05 / T_REF, rel=0.01)
    assert found["lock_high_hz"] == pytest.approx(0.05 / T_REF, rel=0.01)
    assert found["beta"] == pytest.approx(0.05 * 4 * np.pi, rel=0.03)
    assert found["lock_phase"] == pytest.approx(0.2, abs=0.003)
    assert found["null_share"] == pytest.approx(0.5, abs=0.01)


def test_an_advancing_offset_moves_both_edges_down():
    found = r7_injector.lock_figures(curve_of(lambda x: 0.05 * np.sin(4 * np.pi * (0.2 - x)) + 0.02), T_REF)
    assert found["lock_low_hz"] == pytest.approx(-0.07 / T_REF, rel=0.01)
    assert found["lock_high_hz"] == pytest.approx(0.03 / T_REF, rel=0.02)
    # a line through 14 degrees either side of the lock point reads a sine a few % low
    assert found["beta"] == pytest.approx(0.05 * 4 * np.pi * np.sqrt(1 - 0.4 ** 2), rel=0.05)


def test_scattered_points_near_the_lock_point_still_give_one_lock_point():
    curve = curve_of(lambda x: 0.05 * np.sin(4 * np.pi * (0.2 - x)), 60)
    curve[:, 1] += 0.004 * np.where(np.arange(60) % 2, 1, -1)
    found = r7_injector.lock_figures(curve, T_REF)
    assert found["lock_phase"] == pytest.approx(0.2, abs=0.005)
    assert found["beta"] == pytest.approx(0.05 * 4 * np.pi, rel=0.1)


def test_a_curve_below_zero_has_no_lock_point():
    found = r7_injector.lock_figures(curve_of(lambda x: 0.02 * np.sin(4 * np.pi * x) - 0.05), T_REF)
    assert np.isnan(found["beta"])
    assert found["lock_low_hz"] > 0


def test_sawtooth_gives_beta_one_and_quarter_cycle_edges():
    def sawtooth(x):
        return (0.3 - x + 0.25) % 0.5 - 0.25
    found = r7_injector.lock_figures(curve_of(sawtooth, 60), T_REF)
    assert found["beta"] == pytest.approx(1.0, rel=0.02)
    assert found["lock_low_hz"] == pytest.approx(-0.25 / T_REF, rel=0.03)
    assert found["lock_high_hz"] == pytest.approx(0.25 / T_REF, rel=0.03)


@pytest.mark.parametrize("reverse", [False, True])
def test_edges_do_not_depend_on_row_order(reverse):
    curve = curve_of(lambda x: 0.04 * np.sin(4 * np.pi * (0.1 - x)) - 0.01)
    curve[5, 1], curve[30, 1] = 0.07, -0.09
    rows = curve[::-1] if reverse else curve
    found = r7_injector.lock_figures(rows, T_REF)
    assert found["lock_low_hz"] == pytest.approx(-0.07 / T_REF)
    assert found["lock_high_hz"] == pytest.approx(0.09 / T_REF)


def test_a_mirrored_curve_swaps_and_negates_the_edges():
    def shape(x):
        return 0.04 * np.sin(4 * np.pi * (0.1 - x)) - 0.015
    ahead = r7_injector.lock_figures(curve_of(shape), T_REF)
    behind = r7_injector.lock_figures(curve_of(lambda x: -shape(x)), T_REF)
    assert ahead["lock_low_hz"] == pytest.approx(-0.025 / T_REF, rel=0.02)
    assert ahead["lock_high_hz"] == pytest.approx(0.055 / T_REF, rel=0.02)
    assert behind["lock_low_hz"] == pytest.approx(-ahead["lock_high_hz"], rel=1e-9)
    assert behind["lock_high_hz"] == pytest.approx(-ahead["lock_low_hz"], rel=1e-9)
    assert ahead["null_share"] == pytest.approx(0.025 / 0.08, abs=0.01)


def test_a_short_or_empty_curve_fails():
    with pytest.raises(measure.MeasureError):
        r7_injector.lock_figures(np.empty((0, 3)), T_REF)
    with pytest.raises(measure.MeasureError):
        r7_injector.lock_figures(curve_of(lambda x: 0.05 * np.sin(4 * np.pi * x))[:5], T_REF)


def whole_cycle(function, count=48):
    landing = (np.arange(count) + 0.37) / count
    return np.column_stack([landing, function(landing), np.full(count, 0.1)])


def test_a_charge_kick_locks_once_a_cycle():
    found = r7_injector.lock_figures(whole_cycle(lambda x: 0.08 * np.sin(2 * np.pi * (0.3 - x))), T_REF, fold=1.0)
    assert found["lock_low_hz"] == pytest.approx(-0.08 / T_REF, rel=0.01)
    assert found["lock_high_hz"] == pytest.approx(0.08 / T_REF, rel=0.01)
    assert found["beta"] == pytest.approx(0.08 * 2 * np.pi, rel=0.03)
    assert found["lock_phase"] == pytest.approx(0.3, abs=0.003)


def test_of_two_lock_points_in_a_cycle_the_weaker_is_kept():
    def shape(x):
        return 0.05 * np.sin(4 * np.pi * (0.1 - x)) + 0.02 * np.sin(2 * np.pi * (0.1 - x))
    found = r7_injector.lock_figures(whole_cycle(shape, 96), T_REF, fold=1.0)
    assert found["lock_phase"] == pytest.approx(0.6, abs=0.005)
    assert found["beta"] == pytest.approx(0.05 * 4 * np.pi - 0.02 * 2 * np.pi, rel=0.05)


def test_a_fold_of_neither_half_nor_a_whole_cycle_fails():
    with pytest.raises(measure.MeasureError):
        r7_injector.lock_figures(curve_of(lambda x: 0.05 * np.sin(4 * np.pi * x)), T_REF, fold=0.25)


def test_a_gap_in_landing_fails():
    curve = curve_of(lambda x: 0.05 * np.sin(4 * np.pi * x))
    keep = (curve[:, 0] < 0.1) | (curve[:, 0] > 0.3)
    with pytest.raises(measure.MeasureError):
        r7_injector.lock_figures(curve[keep], T_REF)


def test_a_garbled_curve_fails():
    curve = curve_of(lambda x: 0.05 * np.sin(4 * np.pi * x))
    curve[3, 1] = np.nan
    with pytest.raises(measure.MeasureError):
        r7_injector.lock_figures(curve, T_REF)
    with pytest.raises(measure.MeasureError):
        r7_injector.lock_figures(curve[:4, :2], T_REF)


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        r7_injector.waves(tmp_path / "none.txt")


def test_a_short_data_file_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 0 0\n")
    with pytest.raises(measure.MeasureError):
        r7_injector.waves(path)


# Reference plan

def test_sweep_edges_are_32_cycles_and_under_half_a_cycle_apart():
    edges = r7_injector.sweep_edges(F_OSC, 50)
    extra = np.diff(edges) * F_OSC - 32
    assert np.all(extra >= 0) and np.all(extra < 0.5)
    assert np.ptp(extra) > 0.3
    assert np.array_equal(edges, r7_injector.sweep_edges(F_OSC, 50))
    whole = np.diff(r7_injector.sweep_edges(F_OSC, 50, fold=1.0)) * F_OSC - 32
    assert np.all(whole >= 0) and np.all(whole < 1.0) and np.ptp(whole) > 0.6


# Skipped pulses

def pulse_train(edges, pulsed, vdd=1.2, delay=150e-12, width=40e-12):
    time = np.arange(0.0, edges[-1] + 2e-9, 1e-12)
    ref = np.zeros_like(time)
    inj = np.zeros_like(time)
    for edge, on in zip(edges, pulsed):
        ref[(time >= edge) & (time < edge + 4e-9)] = vdd
        if on:
            inj[(time >= edge + delay) & (time < edge + delay + width)] = vdd
    return time, inj, ref


def test_skip_plan_drops_exactly_the_planned_edge():
    edges = 2e-9 + 8e-9 * np.arange(6)
    plan = dict(r7_injector.skip_plan(edges, [3]))
    low = [moment for moment, level in plan.items() if level == 0]
    assert min(low) > edges[2] and min(low) < edges[2] + 4e-9
    assert max(low) > edges[3] and max(low) < edges[3] + 4e-9


def test_pulse_plan_finds_the_skipped_edge_and_the_delay():
    edges = 2e-9 + 8e-9 * np.arange(6)
    time, inj, ref = pulse_train(edges, [1, 1, 1, 0, 1, 1])
    found, pulsed, delay = r7_injector.pulse_plan(time, inj, ref, 1.2, [3])
    assert list(pulsed) == [True, True, True, False, True, True]
    assert delay == pytest.approx(150e-12, abs=2e-12)


def test_a_pulse_that_should_have_been_skipped_fails():
    edges = 2e-9 + 8e-9 * np.arange(6)
    time, inj, ref = pulse_train(edges, [1, 1, 1, 1, 1, 1])
    with pytest.raises(measure.MeasureError):
        r7_injector.pulse_plan(time, inj, ref, 1.2, [3])

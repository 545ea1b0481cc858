#------------------------------------------------------------------------------
# test_timing_measures.py  Known answers for the DTC and detector measurements
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd_offset  # noqa: E402
import measure  # noqa: E402
import r2_dtc_step  # noqa: E402
import r8_dtc_update  # noqa: E402
import spice  # noqa: E402

VDD = 1.2
STEP = 1e-12


def edge(time, at, rise=30e-12, falling=False):
    """A full-swing ramp that crosses half supply at time at."""
    wave = np.clip((time - at) / rise + 0.5, 0.0, 1.0) * VDD
    return VDD - wave if falling else wave


# DTC delay table

def delay_table(delays, ref_at=1e-9):
    time = np.arange(0, 5e-9, STEP)
    columns = [time]
    for delay in delays:
        columns += [edge(time, ref_at), edge(time, ref_at + delay)]
    return np.column_stack(columns)


def test_delays_of_two_instances():
    found = r2_dtc_step.edge_delays(delay_table([800e-12, 1234.5e-12]), 2, VDD)
    assert found == pytest.approx([800e-12, 1234.5e-12], abs=1e-15)


def test_swapped_columns_fail():
    table = delay_table([800e-12])[:, [0, 2, 1]]
    with pytest.raises(measure.MeasureError):
        r2_dtc_step.edge_delays(table, 1, VDD)


def test_missing_refd_edge_fails():
    table = delay_table([800e-12])
    table[:, 2] = 0.0
    with pytest.raises(measure.MeasureError):
        r2_dtc_step.edge_delays(table, 1, VDD)


def test_table_of_the_wrong_width_fails():
    with pytest.raises(measure.MeasureError):
        r2_dtc_step.edge_delays(delay_table([800e-12]), 2, VDD)


def linear_table(unit=0.8e-12, bump=None):
    found = {code: 1e-9 + code * unit for code in r2_dtc_step.step_codes()}
    if bump:
        code, extra = bump
        for other in found:
            if other >= code:
                found[other] += extra
    return found


def test_steps_of_a_linear_line():
    figures = r2_dtc_step.steps(linear_table())
    assert figures["gain"] == pytest.approx(0.8e-12)
    assert figures["range"] == pytest.approx(1023 * 0.8e-12)
    assert figures["step_max"] == pytest.approx(0.8e-12)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("code", [2, 512, 1023])
def test_largest_step_is_found_wherever_it_lies(code):
    figures = r2_dtc_step.steps(linear_table(bump=(code, 0.5e-12)))
    assert figures["step_max"] == pytest.approx(1.3e-12)
    assert figures["step_max_code"] == code


@pytest.mark.parametrize("code", [4, 768])
def test_a_step_back_is_not_monotonic(code):
    figures = r2_dtc_step.steps(linear_table(bump=(code, -1.0e-12)))
    assert figures["monotonic"] == 0
    assert figures["step_min"] == pytest.approx(-0.2e-12)
    assert figures["step_min_code"] == code


def test_missing_code_fails():
    table = linear_table()
    del table[512]
    with pytest.raises(measure.MeasureError):
        r2_dtc_step.steps(table)


def test_a_run_without_its_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda deck, folder, name: "")
    with pytest.raises(spice.SimulationError):
        r2_dtc_step.delays(tmp_path, "", VDD, [0, 1])


# DTC code update

def update_waves(first, second, extra=None):
    time = np.arange(0, r8_dtc_update.STOP, STEP)
    ref = np.zeros_like(time)
    refd = np.zeros_like(time)
    for cycle in range(3):
        start = r8_dtc_update.FIRST_EDGE + cycle * r8_dtc_update.PERIOD
        ref += edge(time, start) - edge(time, start + r8_dtc_update.PERIOD / 2)
        delay = (1.5e-9, first, second)[cycle]
        if delay is not None:
            refd += edge(time, start + delay) - edge(time, start + r8_dtc_update.PERIOD / 2 + 0.1e-9)
    if extra is not None:
        refd += edge(time, extra) - edge(time, extra + 0.2e-9)
    return time, ref, refd


def test_one_edge_a_cycle():
    edges, delay, later = r8_dtc_update.cycle_edges(*update_waves(1.5e-9, 1.6e-9), VDD)
    assert edges == 1
    assert delay == pytest.approx(1.5e-9, abs=1e-15)
    assert later == pytest.approx(1.6e-9, abs=1e-15)


def test_a_glitch_while_ref_is_low_counts():
    glitch = r8_dtc_update.CHANGED + 5e-9
    edges, _, _ = r8_dtc_update.cycle_edges(*update_waves(1.5e-9, 1.5e-9, glitch), VDD)
    assert edges == 2


def test_a_missing_edge_fails():
    with pytest.raises(measure.MeasureError):
        r8_dtc_update.cycle_edges(*update_waves(1.5e-9, None), VDD)


def judged(delay_a, delay_b):
    rows = [("carry", 255, 255, "static_pin", 0.0), ("carry", 256, 256, "static_pin", 0.0),
            ("carry", 255, 256, "pin", 0.1e-9), ("carry", 255, 256, "pin", 1e-9)]
    found = [(1, 1000e-12, 1000e-12), (1, 1010e-12, 1010e-12), (1, delay_a, 1010.3e-12), (2, delay_b, 1009e-12)]
    return r8_dtc_update.judge(found, rows)[0]["pin"]


@pytest.mark.parametrize("first, second", [(1000.4e-12, 1007e-12), (1007e-12, 1000.4e-12)])
def test_worst_update_error_in_either_order(first, second):
    worst = judged(first, second)
    assert worst["err"] == pytest.approx(3e-12)
    assert worst["next_err"] == pytest.approx(1e-12)
    assert worst["edges"] == 2 and worst["fewest_edges"] == 1


def test_update_without_static_reference_fails():
    rows = [("fine", 300, 301, "pin", 0.1e-9)]
    with pytest.raises(measure.MeasureError):
        r8_dtc_update.judge([(1, 1e-9, 1e-9)], rows)


# Detector decisions

def decision_table(skew, early_at=None, early_level=None, history=0.0):
    time = np.arange(0, bbpd_offset.STOP, STEP)
    refd = np.zeros_like(time)
    for start in (bbpd_offset.FIRST_EDGE, bbpd_offset.REFD_EDGE):
        refd += edge(time, start) - edge(time, start + bbpd_offset.PERIOD / 2)
    div = edge(time, bbpd_offset.REFD_EDGE + skew)
    early = np.full_like(time, history)
    if early_at is not None:
        early = edge(time, early_at, falling=history > 0)
    if early_level is not None:
        early[time > bbpd_offset.REFD_EDGE] = early_level
    return np.column_stack([time, refd, div, early])


def test_an_early_decision():
    table = decision_table(-3e-12, early_at=bbpd_offset.REFD_EDGE + 200e-12)
    skew, decision, resolve = bbpd_offset.decisions(table, 1, VDD)[0]
    assert skew == pytest.approx(-3e-12, abs=1e-15)
    assert decision is True
    assert resolve == pytest.approx(200e-12, abs=1e-15)


def test_a_late_decision_after_an_early_one():
    table = decision_table(4e-12, early_at=bbpd_offset.REFD_EDGE + 300e-12, history=VDD)
    skew, decision, resolve = bbpd_offset.decisions(table, 1, VDD)[0]
    assert skew == pytest.approx(4e-12, abs=1e-15)
    assert decision is False
    assert resolve == pytest.approx(300e-12, abs=1e-15)


def test_a_late_decision_that_never_moves():
    _, decision, resolve = bbpd_offset.decisions(decision_table(4e-12), 1, VDD)[0]
    assert decision is False and resolve is None


def test_an_unsettled_decision():
    _, decision, _ = bbpd_offset.decisions(decision_table(0.0, early_level=0.5 * VDD), 1, VDD)[0]
    assert decision is None


def test_a_missing_div_edge_fails():
    table = decision_table(0.0)
    table[:, 2] = 0.0
    with pytest.raises(measure.MeasureError):
        bbpd_offset.decisions(table, 1, VDD)


def test_repeated_time_points_are_dropped(tmp_path):
    table = decision_table(0.0)
    table = np.insert(table, 100, table[100], axis=0)
    np.savetxt(tmp_path / "table.txt", table)
    read = bbpd_offset.read_table(tmp_path / "table.txt", 4)
    assert np.all(np.diff(read[:, 0]) > 0)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bbpd_offset.read_table(tmp_path / "none.txt", 4)


def test_div_slope_of_a_ramp():
    table = decision_table(0.0)
    assert bbpd_offset.div_slope(table, 1, VDD) == pytest.approx(VDD / 30e-12, rel=1e-3)


# Regeneration and noise

def test_regeneration_fit():
    distances = [0.3e-12, 1e-12, 3e-12, 10e-12]
    resolves = [100e-12 - 40e-12 * math.log(d) for d in distances]
    tau, t0 = bbpd_offset.fit_regeneration(distances, resolves)
    assert tau == pytest.approx(40e-12)
    assert t0 == pytest.approx(100e-12)


def test_regeneration_that_does_not_slow_fails():
    with pytest.raises(measure.MeasureError):
        bbpd_offset.fit_regeneration([1e-12, 2e-12, 3e-12], [100e-12, 110e-12, 120e-12])


def test_regeneration_needs_three_points():
    with pytest.raises(measure.MeasureError):
        bbpd_offset.fit_regeneration([1e-12, 2e-12], [100e-12, 90e-12])


def test_window_meets_the_fit_at_the_read_time():
    tau, t0 = 40e-12, -800e-12
    width = bbpd_offset.window(tau, t0, 400e-12)
    # a distance of half the window resolves exactly at the read time
    assert t0 - tau * math.log(width / 2) == pytest.approx(400e-12)


def test_white_noise_integrates_as_its_band():
    freq = np.geomspace(1e3, 1e11, 200)
    density = np.full_like(freq, 10e-9)
    assert bbpd_offset.integrated(freq, density, 1e4, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e4), rel=1e-3)


def test_noise_band_outside_the_spectrum_fails():
    freq = np.geomspace(1e4, 1e9, 50)
    with pytest.raises(measure.MeasureError):
        bbpd_offset.integrated(freq, np.ones_like(freq), 1e4, 1e10)


def test_garbled_spectrum_fails():
    freq = np.array([1e4, 1e6, 1e5, 1e9])
    with pytest.raises(measure.MeasureError):
        bbpd_offset.integrated(freq, np.ones_like(freq), 1e4, 1e8)


def test_balance_level():
    level = np.linspace(0.3, 0.9, 601)
    table = np.column_stack([level, level, 1.234 - level])
    assert bbpd_offset.balance_level(table) == pytest.approx(0.617, abs=1e-6)


def test_balance_without_a_crossing_fails():
    level = np.linspace(0.3, 0.9, 61)
    with pytest.raises(measure.MeasureError):
        bbpd_offset.balance_level(np.column_stack([level, level, level - 1.0]))


def test_unregistered_change_uses_the_pin_references():
    rows = [("carry", 255, 255, "static_pin", 0.0), ("carry", 256, 256, "static_pin", 0.0),
            ("carry", 255, 256, "unregistered", -3.7e-9)]
    found = [(1, 1000e-12, 1000e-12), (1, 1010e-12, 1010e-12), (1, 1080e-12, 1010e-12)]
    worst = r8_dtc_update.judge(found, rows)[0]["unregistered"]
    assert worst["err"] == pytest.approx(70e-12)

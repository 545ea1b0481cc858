#------------------------------------------------------------------------------
# test_injector_strength.py  Known answers for the switch's conductance integral
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import r7_injector  # noqa: E402

ACROSS = 0.01
STEP = 0.5e-12


def trapezoids(pulses, stop=3e-9):
    """Conduction current (A) of trapezoidal conductance pulses, each (start, edge,
    top, peak siemens), with ACROSS across the pair."""
    time = np.arange(0.0, stop, STEP)
    conductance = np.zeros_like(time)
    for start, edge, top, peak in pulses:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((start + 2 * edge + top - time) / edge, 0, 1)
        conductance += peak * np.minimum(rise, fall)
    return time, conductance * ACROSS


# Integral

def test_integral_of_a_trapezoid_is_its_area():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)])
    found = r7_injector.conductance_integrals(time, current, ACROSS, [0.1e-9])
    assert found[0] == pytest.approx(10e-3 * 30e-12, rel=1e-3)


def test_each_edge_takes_its_own_pulse_in_order():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3), (1.2e-9, 10e-12, 50e-12, 20e-3)])
    found = r7_injector.conductance_integrals(time, current, ACROSS, [1.1e-9, 0.1e-9])
    assert found == pytest.approx([20e-3 * 60e-12, 10e-3 * 30e-12], rel=1e-3)


def test_the_voltage_across_scales_the_integral():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)])
    found = r7_injector.conductance_integrals(time, current, 2 * ACROSS, [0.1e-9])
    assert found[0] == pytest.approx(10e-3 * 15e-12, rel=1e-3)


@pytest.mark.parametrize("across", [0.0, -0.01, float("nan")])
def test_a_bad_voltage_across_fails(across):
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)])
    with pytest.raises(measure.MeasureError):
        r7_injector.conductance_integrals(time, current, across, [0.1e-9])


def test_a_run_that_ends_inside_the_window_fails():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)], stop=0.5e-9)
    with pytest.raises(measure.MeasureError):
        r7_injector.conductance_integrals(time, current, ACROSS, [0.1e-9])


def test_garbled_waveforms_fail():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)])
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasureError):
        r7_injector.conductance_integrals(time, broken, ACROSS, [0.1e-9])
    with pytest.raises(measure.MeasureError):
        r7_injector.conductance_integrals(time[:-1], current, ACROSS, [0.1e-9])
    with pytest.raises(measure.MeasureError):
        r7_injector.conductance_integrals(time, current, ACROSS, [])


# Width at the switch

def test_widths_at_turn_on_and_half_peak():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)])
    conductance = current / ACROSS
    assert r7_injector.on_width(time, conductance, 0.1e-9) == pytest.approx(38e-12, abs=0.5e-12)
    assert r7_injector.on_width(time, conductance, 0.1e-9, 0.5) == pytest.approx(30e-12, abs=0.5e-12)


def test_two_pulses_in_one_window_fail():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3), (0.4e-9, 10e-12, 20e-12, 10e-3)])
    with pytest.raises(measure.MeasureError):
        r7_injector.on_width(time, current / ACROSS, 0.1e-9)


def test_no_pulse_or_a_bad_share_fails():
    time, current = trapezoids([(0.2e-9, 10e-12, 20e-12, 10e-3)])
    with pytest.raises(measure.MeasureError):
        r7_injector.on_width(time, np.zeros_like(time), 0.1e-9)
    with pytest.raises(measure.MeasureError):
        r7_injector.on_width(time, current / ACROSS, 0.1e-9, 1.5)


# Lock point that the FTL holds

T_REF = 8e-9


def sine_curve(count=40):
    landing = (np.arange(count) + 0.37) / count * 0.5
    return np.column_stack([landing, 0.05 * np.sin(4 * np.pi * (0.2 - landing)), np.full(count, 0.1)])


@pytest.mark.parametrize("level", [0.03, -0.03])
def test_an_offset_moves_the_lock_point_along_the_slope(level):
    found = r7_injector.lock_figures(sine_curve(), T_REF, offset_hz=-level / T_REF)
    assert found["beta"] == pytest.approx(0.05 * 4 * np.pi * 0.8, rel=0.05)
    assert found["lock_phase"] == pytest.approx(0.2 - np.arcsin(level / 0.05) / (4 * np.pi), abs=0.004)
    assert found["lock_low_hz"] == pytest.approx(-0.05 / T_REF, rel=0.01)


def test_an_offset_outside_the_lock_range_has_no_lock_point():
    found = r7_injector.lock_figures(sine_curve(), T_REF, offset_hz=-0.06 / T_REF)
    assert np.isnan(found["beta"])

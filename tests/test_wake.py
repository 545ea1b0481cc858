#------------------------------------------------------------------------------
# test_wake.py  Known answers for the wake bench measurements
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wake  # noqa: E402


def test_window_average_of_a_ramp():
    time = np.linspace(0, 10e-9, 1001)
    assert wake.window_average(time, 2 * time / 10e-9, 2e-9, 4e-9) == pytest.approx(0.6, rel=1e-6)


def test_window_average_of_an_empty_window_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        wake.window_average(time, time, 20e-9, 30e-9)


def test_value_at_interpolates_and_refuses_outside():
    time = np.array([0.0, 1e-9, 2e-9])
    assert wake.value_at(time, np.array([0.0, 1.0, 3.0]), 1.5e-9) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        wake.value_at(time, np.array([0.0, 1.0, 3.0]), 3e-9)


@pytest.mark.parametrize("first, second", [(+3e-3, -5e-3), (-5e-3, +3e-3)])
def test_largest_deviation_keeps_sign_and_size_in_either_order(first, second):
    time = np.linspace(0, 10e-9, 1001)
    value = np.full_like(time, 0.7)
    value[(time > 2e-9) & (time < 3e-9)] += first
    value[(time > 6e-9) & (time < 7e-9)] += second
    assert wake.largest_deviation(time, value, 0.7, 0, 10e-9) == pytest.approx(-5e-3)


def test_swing_of_a_sine():
    time = np.linspace(0, 10e-9, 10001)
    assert wake.swing(time, 0.4 * np.sin(2 * np.pi * 4e9 * time), 0, 10e-9) == pytest.approx(0.8, rel=1e-3)


def wake_columns(drift_mv=0.0, step_mv=0.0):
    """vtune steady, drifting slowly through standby, with a step at wake."""
    time = np.concatenate([np.linspace(0, wake.STOP_NS * 1e-9, 200001)])
    sleep, awake = wake.SLEEP_NS * 1e-9, wake.WAKE_NS * 1e-9
    vtune = np.full_like(time, 0.7)
    standby = (time > sleep) & (time < awake)
    vtune[standby] += drift_mv * 1e-3 * (time[standby] - sleep) / (awake - sleep)
    vtune[time >= awake] += (drift_mv + step_mv) * 1e-3
    running = (time < sleep) | (time > awake + 20e-9)
    swing = np.where(running, 0.5 * np.sin(2 * np.pi * 4e9 * time), 0.0)
    return {"time": time, "v(vtune)": vtune, "v(xvco.ct)": np.full_like(time, 0.3),
            "v(tank_p)": 0.3 + swing / 2, "v(tank_n)": 0.3 - swing / 2}


def test_figures_of_a_known_drift():
    found = wake.figures(wake_columns(drift_mv=1.0))
    held = wake.HOLD_NS / (wake.WAKE_NS - wake.SLEEP_NS)
    assert found["wake_vtune_hold_mv"] == pytest.approx(1.0 * (1 - held), rel=0.01)
    assert found["wake_vtune_step_mv"] == pytest.approx(1.0, rel=0.01)
    assert found["wake_swing_after_v"] == pytest.approx(1.0, rel=0.01)


def test_figures_of_a_step_after_wake():
    found = wake.figures(wake_columns(step_mv=-2.0))
    assert found["wake_vtune_late_mv"] == pytest.approx(-2.0, rel=0.01)
    assert found["wake_vtune_relock_mv"] == pytest.approx(-2.0, rel=0.01)


def test_figures_without_vtune_fail():
    columns = wake_columns()
    del columns["v(vtune)"]
    with pytest.raises(ValueError):
        wake.figures(columns)

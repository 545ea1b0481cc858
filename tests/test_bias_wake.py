#------------------------------------------------------------------------------
# test_bias_wake.py  Known answers for the bias bench's wake errors
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias_restart  # noqa: E402

WAKE = (bias_restart.WAKE_NS + bias_restart.EDGE_PS * 0.5e-3) * 1e-9
EARLY = WAKE + bias_restart.EARLY_NS * 1e-9
SETTLED = ((bias_restart.ACTIVE_NS - bias_restart.SETTLED_WINDOW_NS) * 1e-9, bias_restart.ACTIVE_NS * 1e-9)


def wake_columns(vref_dip=0.0, gblc_dip=0.0, tau=20e-9, ringing=0.0):
    """A wake at WAKE with 50 uA outputs after a 2 ns rise, vref dipping by vref_dip (V)
    and gblc's current by the fraction gblc_dip, both decaying with tau."""
    time = np.arange(0, bias_restart.STOP_NS * 1e-9, 50e-12)
    on = (time >= WAKE) & (time < bias_restart.SLEEP_NS * 1e-9)
    since = np.clip(time - WAKE, 0, None)
    tail = np.where(on, np.exp(-since / tau), 0.0)
    current = np.where(on, 50e-6 * (1 - np.exp(-since / 2e-9)), 0.0)
    gblc = current * (1 - gblc_dip * tail)
    # trap's step-to-step ringing: every other sample high
    gblc = gblc * (1 + ringing * (-1.0) ** np.arange(time.size) * on)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(vref)": 0.3 - vref_dip * tail,
               "i(vsupply)": -(9 * current + np.where(on, 100e-6, 5e-6))}
    for name in bias_restart.OUTPUTS:
        columns[f"i(vsense_{name})"] = gblc if name == "gblc" else current
    return columns


def test_early_error_of_a_known_tail():
    found = bias_restart.restart(wake_columns(vref_dip=5e-3, gblc_dip=0.02, tau=20e-9))
    decay = np.exp(-bias_restart.EARLY_NS / 20)
    assert found["vref_early_v"] == pytest.approx(-5e-3 * decay, rel=2e-3)
    assert found["gblc_early"] == pytest.approx(-0.02 * decay, rel=2e-3)


def test_early_error_keeps_its_sign():
    found = bias_restart.restart(wake_columns(vref_dip=-2e-3, gblc_dip=-0.01, tau=30e-9))
    decay = np.exp(-bias_restart.EARLY_NS / 30)
    assert found["vref_early_v"] == pytest.approx(2e-3 * decay, rel=2e-3)
    assert found["gblc_early"] == pytest.approx(0.01 * decay, rel=2e-3)


def test_early_error_halves_with_the_dip():
    full = bias_restart.restart(wake_columns(vref_dip=4e-3, gblc_dip=0.04, tau=40e-9))
    half = bias_restart.restart(wake_columns(vref_dip=2e-3, gblc_dip=0.02, tau=40e-9))
    assert half["vref_early_v"] == pytest.approx(0.5 * full["vref_early_v"], rel=1e-3)
    assert half["gblc_early"] == pytest.approx(0.5 * full["gblc_early"], rel=1e-3)


def test_step_to_step_ringing_averages_out():
    found = bias_restart.restart(wake_columns(ringing=2e-3))
    assert abs(found["gblc_early"]) < 2e-5


def test_restart_is_judged_against_the_value_2_us_after_wake():
    # a 5 % tail of 180 ns lies within 1 % of its end after ln 5 time constants
    found = bias_restart.restart(wake_columns(gblc_dip=0.05, tau=180e-9))
    assert bias_restart.OUTPUTS[found["slowest"]] == "gblc"
    assert found["restart_ns"] == pytest.approx(180 * np.log(5), rel=0.02)


def test_early_window_after_the_settled_window_fails():
    columns = wake_columns()
    with pytest.raises(ValueError):
        bias_restart.early_error(columns["time"], columns["v(vref)"], SETTLED[1], SETTLED)


def test_early_window_outside_the_run_fails():
    columns = wake_columns()
    with pytest.raises(ValueError):
        bias_restart.early_error(columns["time"], columns["v(vref)"], -1e-9, SETTLED)


def test_early_error_of_a_garbled_trace_fails():
    columns = wake_columns()
    vref = columns["v(vref)"].copy()
    vref[(columns["time"] > EARLY - 1e-9) & (columns["time"] < EARLY + 1e-9)] = np.nan
    with pytest.raises(ValueError):
        bias_restart.early_error(columns["time"], vref, EARLY, SETTLED)


def test_restart_without_vref_fails():
    columns = wake_columns()
    del columns["v(vref)"]
    with pytest.raises(KeyError):
        bias_restart.restart(columns)


def test_restart_is_not_held_by_ringing_about_the_settled_value():
    # 0.6 % either way of the mean stays inside 1 %, so only the 2 ns rise's low samples count,
    # while against the last sample alone the ringing itself would leave 1 % to the end
    found = bias_restart.restart(wake_columns(ringing=6e-3))
    assert found["restart_ns"] == pytest.approx(2 * np.log(1 / (1 - 0.99 / 0.994)), rel=0.02)

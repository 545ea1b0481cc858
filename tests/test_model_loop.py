#------------------------------------------------------------------------------
# test_model_loop.py  Phase equation, step response and settling
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from model import laws, loop
from test_model_cases import synthetic


def test_step_response_is_one_less_beta_to_the_n():
    params = synthetic(beta=0.3)
    step = 0.05e-12
    response = loop.step_response(params, step, 12)
    expected = -step * (1 - 0.3) ** np.arange(12)
    assert response == pytest.approx(expected, rel=2e-3, abs=1e-18)


def test_step_response_sign_and_size_follow_the_step():
    params = synthetic(beta=0.5)
    later = loop.step_response(params, 0.05e-12, 4)
    earlier = loop.step_response(params, -0.1e-12, 4)
    assert later[0] == pytest.approx(-0.05e-12)
    assert earlier[0] == pytest.approx(0.1e-12)
    assert later[1] == pytest.approx(-0.025e-12, rel=2e-3)


def test_locked_error_is_drift_over_beta():
    params = synthetic(beta=0.25)
    injection = loop.Injection(params)
    drift = laws.offset_drift(params, params.f_target + 0.1e6)
    assert loop.locked_error(injection, drift) == pytest.approx(drift / 0.25, rel=1e-2)


def test_out_of_range_offset_fails():
    params = synthetic(beta=0.3)
    with pytest.raises(ValueError):
        loop.step_response(params, 1e-12, 5, df_hz=50e6)


def test_settle_cycles_count():
    params = synthetic(beta=0.5)
    # 16 ps halves each pulse: 8, 4, 2 (still outside), 1 within 2 ps
    assert loop.settle_cycles(params, 16.2e-12) == 4
    assert loop.settle_cycles(synthetic(beta=0.25), 16.2e-12) > 4


def test_lfsr_matches_the_rtl_sequence():
    state, seen = 1, set()
    for _ in range(255):
        seen.add(state)
        state = loop.lfsr_step(state)
    assert state == 1 and len(seen) == 255


def test_track_ftl_cancels_a_positive_offset():
    params = synthetic(beta=0.3, detector_offset_s=0.0)
    band, acc = 8, 512 << loop.FRAC_BITS
    track = loop.Track(params, band, acc, dtc=500, path_s=600e-12 + 500 * 0.7e-12, df_extra_hz=2e6)
    start_df = track.df()
    for _ in range(4000):
        track.edge()
    assert start_df > 1.9e6
    assert track.acc < acc
    assert abs(track.df()) < abs(start_df)


def test_track_ftl_cancels_a_negative_offset():
    params = synthetic(beta=0.3)
    acc = 512 << loop.FRAC_BITS
    track = loop.Track(params, 8, acc, dtc=500, path_s=600e-12 + 500 * 0.7e-12, df_extra_hz=-2e6)
    for _ in range(4000):
        track.edge()
    assert track.acc > acc


def test_track_loses_lock_at_a_dac_end_and_never_hops():
    params = synthetic(beta=0.3)
    acc = (loop.DAC_MAX << loop.FRAC_BITS) - 8
    track = loop.Track(params, 8, acc, dtc=500, path_s=600e-12 + 500 * 0.7e-12, df_extra_hz=-2e6)
    track.locked = True
    for _ in range(4000):
        track.edge()
    assert track.band == 8
    assert track.dac_ends >= 1 and track.losses == 1 and not track.locked


def test_track_slips_away_from_the_low_end():
    params = synthetic(beta=0.3)
    track = loop.Track(params, 8, 512 << loop.FRAC_BITS, dtc=20, path_s=600e-12 + 20 * 0.7e-12)
    for _ in range(200):
        track.edge()
    assert track.slips >= 1
    assert track.dtc_code > track.margin_low


def test_wake_drift_is_recovered_from_its_errors():
    params = synthetic(beta=0.5)
    injection = loop.Injection(params)
    amount, tau = 0.02, 30e-9
    error, leads = 0.01, []
    for number in range(12):
        leads.append(error)
        error = loop.next_error(error, injection.beta(error), amount * math.exp(-number * params.t_ref / tau))
    found = loop.wake_drift(params, [loop.seconds(params, lead) for lead in leads], skip=0)
    assert found[0] == pytest.approx(amount, rel=1e-3)
    assert found[1] == pytest.approx(tau, rel=1e-3)
    assert found[2] == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError):
        loop.wake_drift(params, [0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12])


def test_wake_drift_about_a_measured_end():
    params = synthetic(beta=0.5)
    injection = loop.Injection(params)
    end, amount, tau = 0.01, -0.03, 200e-9
    error, leads = 0.0, []
    for number in range(20):
        leads.append(error)
        error = loop.next_error(error, injection.beta(error), end + amount * math.exp(-number * params.t_ref / tau))
    errors = [loop.seconds(params, lead) for lead in leads]
    found = loop.wake_drift(params, errors, end, skip=0)
    assert found == pytest.approx((amount, tau, end), rel=1e-3)
    # a wrong end moves the fitted transient: the end is not refitted
    assert loop.wake_drift(params, errors, end + 0.01, skip=0)[2] == pytest.approx(end + 0.01)


def test_wake_drifts_ignore_a_half_cycle_jump():
    params = synthetic(beta=0.5)
    injection = loop.Injection(params)
    end, amount, tau = 0.2, 0.4, 20e-9
    error, leads = 0.0, []
    for number in range(20):
        leads.append(error)
        error = loop.next_error(error, injection.beta(error), end + amount * math.exp(-number * params.t_ref / tau))
    errors = [loop.seconds(params, lead) for lead in leads]
    jumped = errors[:6] + [loop.seconds(params, lead + math.pi) for lead in leads[6:]]
    assert loop.pulse_drifts(params, jumped)[5] == pytest.approx(loop.pulse_drifts(params, errors)[5], abs=1e-9)
    assert loop.settled_drift(params, errors) == pytest.approx(end, abs=0.01)
    found = loop.wake_drift(params, errors, loop.settled_drift(params, errors), skip=0)
    assert found[0] == pytest.approx(amount, rel=0.05)
    assert found[1] == pytest.approx(tau, rel=0.05)


def test_a_wake_transient_lengthens_the_settling():
    steady = synthetic(beta=0.5)
    # a drift that makes the oscillator later each cycle, as the late start error is
    waking = synthetic(beta=0.5, wake_drift_rad=-0.1, wake_drift_tau_s=40e-9)
    assert loop.settle_cycles(waking, 4e-12, wake=True) > loop.settle_cycles(steady, 4e-12, wake=True)

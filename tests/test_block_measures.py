#------------------------------------------------------------------------------
# test_block_measures.py  Known answers for the block bench measurements
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bbpd_offset  # noqa: E402
import bias_restart  # noqa: E402
import rdac_steps  # noqa: E402


# Detector bracket

@pytest.mark.parametrize("results", [
    [(10.0, True), (20.0, True), (30.0, False), (40.0, False)],
    [(40.0, False), (30.0, False), (20.0, True), (10.0, True)],
])
def test_bracket_finds_the_flip_in_either_order(results):
    assert bbpd_offset.bracket(results) == (20.0, 30.0)


def test_bracket_without_a_flip_fails():
    with pytest.raises(ValueError):
        bbpd_offset.bracket([(10.0, True), (20.0, True)])


def test_bracket_with_a_reversed_flip_fails():
    with pytest.raises(ValueError):
        bbpd_offset.bracket([(10.0, False), (20.0, True)])


# Settling

def exponential(tau, start=1e-9):
    time = np.linspace(0, 200e-9, 4001)
    value = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    return time, value


def test_bias_settling_of_an_exponential():
    time, value = exponential(10e-9)
    settle = bias_restart.settling_time(time, 1e-4 * (1 + value), 1e-9, 200e-9, tolerance=0.01)
    # 1 + (1 - exp) against its final 2 lies within 1 % after ln(50) time constants
    assert settle == pytest.approx(10e-9 * np.log(50), rel=0.02)


def test_bias_settling_needs_a_final_value():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        bias_restart.settling_time(time, np.zeros(101), 0.0, 1e-6)


def test_rdac_settling_scales_with_its_time_constant():
    time, value = exponential(20e-9)
    settle = rdac_steps.settling(time, value, 1e-9, 0.01)
    assert settle == pytest.approx(20e-9 * np.log(100), rel=0.02)


def test_rdac_glitch_area_sign():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.where((time > 2e-9) & (time < 4e-9), 0.5 + 0.01, 0.5)
    peak_mv, area = rdac_steps.glitch(time, volts, 0.0)
    assert peak_mv == pytest.approx(10.0, rel=0.01)
    assert area == pytest.approx(0.01 * 2e-9 * 1e12, rel=0.02)


# DAC transfer figures

def test_rdac_step_figures_of_a_known_curve():
    codes = np.arange(rdac_steps.CODES)
    volts = 0.05 + 0.45 * codes / (rdac_steps.CODES - 1)
    volts[512] += 0.5 * 0.45 / (rdac_steps.CODES - 1)
    found = rdac_steps.step_figures(volts)
    assert found["rdac_lo_v"] == pytest.approx(0.05)
    assert found["rdac_hi_v"] == pytest.approx(0.50)
    assert found["rdac_lsb_max_code"] == 512
    assert found["rdac_dnl_max_lsb"] == pytest.approx(0.5, rel=0.01)
    assert found["rdac_lsb_min_mv"] > 0

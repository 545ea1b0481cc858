#------------------------------------------------------------------------------
# test_model_noise.py  Jitter integral, injection shaping and dither
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402

F_REF = 125e6
T_REF = 1 / F_REF


def test_integral_of_a_known_spectrum():
    freq = np.geomspace(10e3, 100e6, 4000)
    density = 1e-20 / freq ** 2
    expected = math.sqrt(1e-20 * (1 / 10e3 - 1 / 100e6))
    assert noise.integrate(freq, density) == pytest.approx(expected, rel=1e-4)


def test_integral_rejects_garbled_input():
    freq = np.geomspace(10e3, 100e6, 10)
    with pytest.raises(ValueError):
        noise.integrate(freq, -np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(freq[::-1], np.ones(10))
    with pytest.raises(ValueError):
        noise.integrate(freq, np.ones(9))


def test_highpass_asymptotes_and_corner():
    beta = 0.3
    low = 1e3
    assert noise.highpass(low, beta, T_REF) == pytest.approx((2 * math.pi * low * T_REF / beta) ** 2, rel=1e-3)
    assert noise.highpass(F_REF / 2, beta, T_REF) == pytest.approx(4 / (2 - beta) ** 2, rel=1e-9)
    small = 0.02
    corner = noise.corner(small, F_REF)
    assert corner == pytest.approx(-math.log(1 - small) * F_REF / (2 * math.pi))
    assert noise.highpass(corner, small, T_REF) == pytest.approx(0.5, abs=0.02)
    assert noise.highpass(corner / 2, small, T_REF) < 0.25


def test_lowpass_passes_dc_and_keeps_its_variance():
    beta = 0.3
    assert noise.lowpass(0.0, beta, T_REF) == pytest.approx(1.0)
    # a white sequence of unit variance leaves with beta / (2 - beta)
    freq = np.linspace(0, F_REF / 2, 200001)
    variance = np.trapezoid(2 * T_REF * noise.lowpass(freq, beta, T_REF), freq)
    assert variance == pytest.approx(beta / (2 - beta), rel=1e-4)


def test_reference_floor_gives_its_edge_jitter():
    # the floor over 500 MHz gives 0.40 ps an edge; after the pulse, beta / (2 - beta) of its variance
    floor = 2 * 10 ** (noise.REFERENCE_FLOOR / 10) * noise.REFERENCE_BANDWIDTH
    edge = math.sqrt(floor) / (2 * math.pi * F_REF)
    assert edge == pytest.approx(0.40e-12, rel=0.01)
    assert noise.reference_phase(1e3) == pytest.approx(2e-13, rel=1e-6)
    assert noise.reference_phase(20e6) == pytest.approx(2e-16, rel=1e-6)
    assert noise.reference_phase(600e6) < 1e-30


def test_reference_line_size():
    beta = 0.5
    freq = noise.frequencies((10e3, F_REF / 2))
    rms = noise.integrate(freq, noise.reference_line(freq, beta, F_REF))
    assert 0.8 * 0.40e-12 * math.sqrt(beta / (2 - beta)) < rms < 1.1 * 0.40e-12 * math.sqrt(beta / (2 - beta))


def test_sequence_rms_of_a_tone():
    count = 1 << 17
    n = np.arange(count)
    tone = 2e-12 * np.sin(2 * math.pi * 1e6 * n / F_REF)
    assert noise.sequence_rms(tone, F_REF) == pytest.approx(2e-12 / math.sqrt(2), rel=0.02)
    slow = 2e-12 * np.sin(2 * math.pi * 3e3 * n / F_REF)
    assert noise.sequence_rms(slow, F_REF) < 0.02e-12
    with pytest.raises(ValueError):
        noise.sequence_rms(tone[:1000], F_REF)


def test_free_running_and_edge_lines():
    freq = np.array([1e6, 2e6])
    density = noise.free_running(freq, 4e-18)
    assert density[0] == pytest.approx(4e-18 / (2 * math.pi * 1e6) ** 2)
    assert density[0] / density[1] == pytest.approx(4.0)
    sigma = 1e-13
    band = noise.frequencies()
    rms = noise.integrate(band, noise.edge_line(band, sigma, 2e9))
    assert rms == pytest.approx(sigma * math.sqrt(2 * (100e6 - 10e3) / 2e9), rel=1e-3)
    assert noise.total({"a": 3e-12, "b": 4e-12}) == pytest.approx(5e-12)

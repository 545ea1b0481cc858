#------------------------------------------------------------------------------
# test_phase_noise.py  Free-running phase noise of an ideal tank
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
TEMPERATURE = 300.0
F0 = 4e9
INDUCTANCE = 1e-9
AMPLITUDE = 0.6


def capacitance():
    return 1.0 / ((2 * math.pi * F0) ** 2 * INDUCTANCE)


def ideal_tank(resistance, vtune_v2_hz=0.0):
    """A parallel RLC tank swinging A cos(w0 t), its only noise the resistor's 4kT/R.

    A charge q into the tank moves its voltage by q / C, which shifts the crossings by
    q sin(phi) / (C A w0), so that is the impulse sensitivity in s/C.
    """
    omega = 2 * math.pi * F0
    phases = np.arange(64) * 360.0 / 64
    sensitivity = np.sin(np.radians(phases)) / (capacitance() * AMPLITUDE * omega)
    white = 4 * BOLTZMANN * TEMPERATURE / resistance
    data = {
        "isf_phase_deg": list(phases), "isf_s_per_c": list(sensitivity),
        "snapshot_phase_deg": [45.0 * index for index in range(8)], "snapshot_white_a2_hz": [white] * 8,
        "coil_white_a2_hz": 0.0,
        "flicker_freq_hz": [1e3, 1e6], "snapshot_flicker_a2_hz": [[0.0, 0.0]] * 8,
        "vtune_freq_hz": [1e3, 1e9], "vtune_v2_hz": [vtune_v2_hz, vtune_v2_hz],
    }
    return SimpleNamespace(noise=data, f_target=F0, f_ref=125e6)


def textbook_dbc(resistance, offset):
    """kT / (2 P) (f0 / (Q df))^2 with P = A^2 / 2R and Q = w0 R C."""
    power = AMPLITUDE ** 2 / (2 * resistance)
    quality = 2 * math.pi * F0 * resistance * capacitance()
    return 10 * math.log10(BOLTZMANN * TEMPERATURE / (2 * power) * (F0 / (quality * offset)) ** 2)


def free_dbc(params, offset):
    sources = noise.oscillator_sources(params, np.array([offset]), kvco=-300e6)
    return float(noise.phase_noise_dbc(sum(sources.values()), F0)[0])


@pytest.mark.parametrize("resistance", [250.0, 500.0])
@pytest.mark.parametrize("offset", [100e3, 1e6, 10e6])
def test_ideal_tank_meets_the_textbook(resistance, offset):
    assert free_dbc(ideal_tank(resistance), offset) == pytest.approx(textbook_dbc(resistance, offset), abs=0.05)


def test_ideal_tank_at_one_megahertz():
    # 500 ohm, 1 nH, 0.6 V at 4 GHz: Q = 19.9, P = 0.36 mW
    assert textbook_dbc(500.0, 1e6) == pytest.approx(-126.33, abs=0.02)
    assert free_dbc(ideal_tank(500.0), 1e6) == pytest.approx(-126.33, abs=0.05)
    # twice the resistance halves the noise current and the phase noise, and a
    # decade of offset gives 20 dB
    assert free_dbc(ideal_tank(1000.0), 1e6) == pytest.approx(-126.33 - 3.01, abs=0.05)
    assert free_dbc(ideal_tank(500.0), 10e6) == pytest.approx(-146.33, abs=0.05)


def test_vtune_noise_is_frequency_noise():
    # white S_v through K gives S_f = K^2 S_v, and L(f) = S_f / (2 f^2)
    density = (500e-9) ** 2
    quiet = ideal_tank(1e12, vtune_v2_hz=density)
    expected = 10 * math.log10((300e6) ** 2 * density / (2 * 1e6 ** 2))
    assert free_dbc(quiet, 1e6) == pytest.approx(expected, abs=0.05)
    shares = noise.phase_noise_figures(quiet, kvco=-300e6)
    assert shares["pn_free_1mhz_vtune_share"] == pytest.approx(1.0, abs=1e-3)
    assert shares["pn_free_1mhz_core_share"] < 1e-3


def test_shares_follow_their_sources():
    # equal core and vtune power at 1 MHz split it half and half
    tank = ideal_tank(500.0)
    core = 10 ** (textbook_dbc(500.0, 1e6) / 10) * 2
    tank.noise["vtune_v2_hz"] = [core * 1e12 / 300e6 ** 2] * 2
    shares = noise.phase_noise_figures(tank, kvco=-300e6)
    assert shares["pn_free_1mhz_core_share"] == pytest.approx(0.5, abs=0.01)
    assert shares["pn_free_1mhz_vtune_share"] == pytest.approx(0.5, abs=0.01)
    assert shares["pn_free_1mhz_dbc"] == pytest.approx(textbook_dbc(500.0, 1e6) + 3.01, abs=0.05)


def test_garbled_noise_sets_fail():
    tank = ideal_tank(500.0)
    tank.noise["snapshot_white_a2_hz"] = [-1e-24] * 8
    with pytest.raises(ValueError):
        free_dbc(tank, 1e6)
    tank = ideal_tank(500.0)
    tank.noise["isf_s_per_c"][3] = float("nan")
    with pytest.raises(ValueError):
        free_dbc(tank, 1e6)
    tank = ideal_tank(500.0)
    del tank.noise["coil_white_a2_hz"]
    with pytest.raises(KeyError):
        free_dbc(tank, 1e6)
    with pytest.raises(ValueError):
        noise.phase_noise_dbc(np.array([0.0]), F0)

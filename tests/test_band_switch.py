#------------------------------------------------------------------------------
# test_band_switch.py  Known answers for the band switch time constants
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import band_switch  # noqa: E402
import measure  # noqa: E402

F_OPEN = 3.957e9
F_CLOSED = 3.909e9
STEP = 1e-12


def wave(close_fast, open_fast, close_slow=5e-9, open_slow=3e-9, slow_share=0.05, stop=band_switch.STOP):
    """A tank wave whose frequency steps down at the close edge and back at the open edge, each
    step a fast and a slow exponential."""
    time = np.arange(0.0, stop, STEP)
    freq = np.full(time.size, F_OPEN)
    for edge, until, start, end, fast, slow in ((band_switch.CLOSE_AT, band_switch.OPEN_AT, F_OPEN, F_CLOSED,
                                                 close_fast, close_slow),
                                                (band_switch.OPEN_AT, stop, F_CLOSED, F_OPEN, open_fast, open_slow)):
        inside = (time >= edge) & (time < until)
        t = time[inside] - edge
        freq[inside] = end + (start - end) * ((1 - slow_share) * np.exp(-t / fast)
                                              + slow_share * np.exp(-t / slow))
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * STEP)))
    return time, 0.5 * np.sin(phase)


@pytest.mark.parametrize("close_fast, open_fast", [(0.3e-9, 0.15e-9), (0.15e-9, 0.3e-9)])
def test_the_slower_fast_part_in_either_order(close_fast, open_fast):
    found = band_switch.band_tau(*wave(close_fast, open_fast))
    assert found["close"]["tau_fast_s"] == pytest.approx(close_fast, rel=0.2)
    assert found["open"]["tau_fast_s"] == pytest.approx(open_fast, rel=0.2)
    assert found["band_tau_s"] == pytest.approx(max(close_fast, open_fast), rel=0.2)
    assert found["band_step_hz"] == pytest.approx(F_OPEN - F_CLOSED, rel=0.02)


def test_the_slow_tail_and_its_share():
    found = band_switch.band_tau(*wave(0.2e-9, 0.2e-9, close_slow=6e-9, open_slow=3e-9, slow_share=0.1))
    assert found["close"]["tau_slow_s"] == pytest.approx(6e-9, rel=0.2)
    assert found["open"]["tau_slow_s"] == pytest.approx(3e-9, rel=0.2)
    assert found["close"]["slow_share"] == pytest.approx(0.1, abs=0.03)
    assert found["close"]["step_hz"] == pytest.approx(F_CLOSED - F_OPEN, rel=0.02)


def test_a_wave_without_a_step_fails():
    time = np.arange(0.0, band_switch.STOP, STEP)
    with pytest.raises(band_switch.BandSwitchError):
        band_switch.band_tau(time, 0.5 * np.sin(2 * np.pi * F_OPEN * time))


def test_a_step_the_wrong_way_fails():
    time, diff = wave(0.2e-9, 0.2e-9)
    with pytest.raises(band_switch.BandSwitchError):
        band_switch.band_tau(time, diff, close_at=band_switch.OPEN_AT, open_at=80e-9)


def test_a_garbled_wave_fails(tmp_path):
    time, diff = wave(0.2e-9, 0.2e-9)
    diff[5000] = np.nan
    with pytest.raises((band_switch.BandSwitchError, measure.MeasureError)):
        band_switch.band_tau(time, diff)
    with pytest.raises(band_switch.BandSwitchError):
        band_switch.band_tau(time[:50], diff[:50])
    path = tmp_path / "band_switch.txt"
    np.savetxt(path, np.column_stack([time[:200], diff[:200]]))
    with pytest.raises(band_switch.BandSwitchError):
        band_switch.read(path)

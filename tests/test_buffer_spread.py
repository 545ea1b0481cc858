#------------------------------------------------------------------------------
# test_buffer_spread.py  Known answers for the buffer delay measurement
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import buffer_spread  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 500e-12
TIME = np.arange(0.0, 10e-9, 0.5e-12)


def clock(delay, duty, period=PERIOD):
    """Square-ish clock whose half-supply crossings lie at delay + n T and delay + (n + duty) T."""
    phase = ((TIME - delay) / period) % 1.0
    return np.where(phase < duty, VDD, 0.0) + 0.0 * TIME


def smooth(wave, points=20):
    return np.convolve(wave, np.ones(points) / points, mode="same")


REFERENCE = np.sin(2 * np.pi * TIME / PERIOD)


def test_known_delay_and_duty():
    delay, duty = buffer_spread.path_delay(TIME, REFERENCE, smooth(clock(210e-12, 0.48)), VDD / 2, 2e-9)
    assert delay == pytest.approx(210e-12, abs=0.5e-12)
    assert duty == pytest.approx(48.0, abs=0.2)


@pytest.mark.parametrize("late", [30e-12, 120e-12])
def test_delay_follows_the_output(late):
    delay, _ = buffer_spread.path_delay(TIME, REFERENCE, smooth(clock(late, 0.5)), VDD / 2, 2e-9)
    assert delay == pytest.approx(late, abs=0.5e-12)


def test_inverted_output_moves_by_half_a_period():
    delay, duty = buffer_spread.path_delay(TIME, REFERENCE, VDD - smooth(clock(100e-12, 0.4)), VDD / 2, 2e-9)
    assert delay == pytest.approx(300e-12, abs=0.5e-12)
    assert duty == pytest.approx(60.0, abs=0.2)


def test_stopped_output_fails():
    with pytest.raises(MeasureError, match="too few"):
        buffer_spread.path_delay(TIME, REFERENCE, np.full_like(TIME, VDD), VDD / 2, 2e-9)


def test_wrong_period_fails():
    with pytest.raises(MeasureError, match="period"):
        buffer_spread.path_delay(TIME, REFERENCE, smooth(clock(100e-12, 0.5, PERIOD / 2)), VDD / 2, 2e-9)


def test_quiet_cell_keeps_only_named_mismatch():
    text = ("xn1     bp ap foot vss  sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
            "xp1     bp ap vdd  vdd  sg13_lv_pmos w=10.8u l=0.13u ng=2 as=3.67p ad=2.05p ps=23u pd=11.6u\n"
            "xc1     inp ap cap_cmim w=8u l=8u\n")
    quiet = buffer_spread.quiet_cell(text, {"xp1"}).splitlines()
    assert "mm_ok=0" in quiet[0]
    assert "mm_ok=0" not in quiet[1]
    assert "mm_ok=0" not in quiet[2]

#------------------------------------------------------------------------------
# test_quad.py  Known answers for the lane spacing and duty measurement
#------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import quad  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 500e-12
EDGE = 20e-12
TIME = np.arange(0.0, 10e-9, 1e-12)
START, STOP = 5e-9, 10e-9


def lane(rise, duty, period=PERIOD):
    """Trapezoid clock whose half-supply crossings lie exactly at rise + n T and rise + (n + duty) T."""
    points_t, points_v = [], []
    for number in range(-1, int(TIME[-1] / period) + 2):
        up = rise + number * period
        down = up + duty * period
        points_t += [up - EDGE / 2, up + EDGE / 2, down - EDGE / 2, down + EDGE / 2]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(TIME, points_t, points_v)


def lanes(rises=(0.0, 125e-12, 250e-12, 375e-12), duties=(0.5, 0.5, 0.5, 0.5)):
    return {name: lane(100e-12 + rise, duty) for name, rise, duty in zip(quad.LANES, rises, duties)}


def measured(waves):
    return quad.lane_figures(quad.lane_edges(TIME, waves, VDD / 2), START, STOP, PERIOD)


# Known answers

def test_ideal_quadrature():
    found = measured(lanes())
    assert found["quad_err_deg"] == pytest.approx(0.0, abs=1e-3)
    assert found["duty_min_pct"] == pytest.approx(50.0, abs=1e-3)
    assert found["duty_max_pct"] == pytest.approx(50.0, abs=1e-3)
    assert found["lane_period_ps"] == pytest.approx(500.0, abs=1e-3)


def test_late_lane_gives_both_spacing_errors():
    # clk90 3 ps late: 2.16 degrees too wide after clk0 and too narrow before clk180
    found = measured(lanes(rises=(0.0, 128e-12, 250e-12, 375e-12)))
    assert found["spacing_err_deg"] == pytest.approx([2.16, -2.16, 0.0, 0.0], abs=1e-3)
    assert found["quad_err_deg"] == pytest.approx(2.16, abs=1e-3)


def test_known_duty_of_each_lane():
    found = measured(lanes(duties=(0.48, 0.51, 0.50, 0.495)))
    assert found["duty_pct"] == pytest.approx([48.0, 51.0, 50.0, 49.5], abs=1e-3)
    assert found["duty_min_pct"] == pytest.approx(48.0, abs=1e-3)
    assert found["duty_max_pct"] == pytest.approx(51.0, abs=1e-3)


# Swapped edges and lanes

def test_inverted_lane_is_not_taken_for_its_complement():
    waves = lanes(duties=(0.4, 0.5, 0.5, 0.5))
    waves["clk0"] = VDD - waves["clk0"]
    found = measured(waves)
    assert found["duty_pct"][0] == pytest.approx(60.0, abs=1e-3)
    assert found["quad_err_deg"] > 60


def test_swapped_lanes_give_a_large_error():
    waves = lanes()
    waves["clk90"], waves["clk270"] = waves["clk270"], waves["clk90"]
    assert measured(waves)["quad_err_deg"] == pytest.approx(180.0, abs=1e-3)


# Worst picked in either order

@pytest.mark.parametrize("rises, worst", [
    ((0.0, 128e-12, 251e-12, 375e-12), 2.16),
    ((0.0, 125e-12, 249e-12, 377e-12), 2.16),
    ((0.0, 122e-12, 249e-12, 375e-12), 2.16),
    ((0.0, 125e-12, 251e-12, 372e-12), 2.88),
])
def test_largest_spacing_error_is_picked(rises, worst):
    assert measured(lanes(rises=rises))["quad_err_deg"] == pytest.approx(worst, abs=1e-3)


@pytest.mark.parametrize("duties", [(0.48, 0.51, 0.50, 0.49), (0.49, 0.50, 0.51, 0.48)])
def test_lowest_and_highest_duty_are_picked(duties):
    found = measured(lanes(duties=duties))
    assert found["duty_min_pct"] == pytest.approx(48.0, abs=1e-3)
    assert found["duty_max_pct"] == pytest.approx(51.0, abs=1e-3)


# Missing or garbled input

def test_missing_lane_fails():
    waves = lanes()
    del waves["clk180"]
    with pytest.raises(MeasureError, match="clk180"):
        quad.lane_edges(TIME, waves, VDD / 2)


def test_stopped_lane_fails():
    waves = lanes()
    waves["clk270"] = np.full_like(TIME, VDD)
    with pytest.raises(MeasureError, match="clk270"):
        measured(waves)


def test_lanes_that_do_not_divide_fail():
    waves = {name: lane(100e-12 + shift, 0.5, period=PERIOD / 2)
             for name, shift in zip(quad.LANES, (0.0, 62.5e-12, 125e-12, 187.5e-12))}
    with pytest.raises(MeasureError):
        measured(waves)


def test_drifting_spacing_fails():
    waves = lanes()
    drift = np.interp(TIME, [0.0, TIME[-1]], [0.0, 20e-12])
    waves["clk90"] = np.interp(TIME - drift, TIME, waves["clk90"])
    with pytest.raises(MeasureError, match="drifts"):
        measured(waves)


def test_short_window_fails():
    with pytest.raises(MeasureError, match="three"):
        quad.lane_figures(quad.lane_edges(TIME, lanes(), VDD / 2), START, START + 1e-9, PERIOD)


def test_non_finite_waveform_fails():
    waves = lanes()
    waves["clk0"] = waves["clk0"].copy()
    waves["clk0"][100] = np.nan
    with pytest.raises(MeasureError):
        quad.lane_edges(TIME, waves, VDD / 2)


# Waveform file

def test_wrdata_file_is_read_by_name(tmp_path):
    path = tmp_path / "quad.txt"
    rows = "\n".join(f" {t:.6e}  {0.1 * t:.6e}  {-t:.6e}" for t in np.arange(12))
    path.write_text(" time  v(clk0)  i(vquad)\n" + rows + "\n")
    waves = quad.read_waves(path)
    assert waves["v(clk0)"][3] == pytest.approx(0.3)
    assert waves["i(vquad)"][11] == pytest.approx(-11.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        quad.read_waves(tmp_path / "quad.txt")


@pytest.mark.parametrize("body", [
    " time v(clk0)\n" + "1.0 2.0\n" * 5 + "1.0 nan?\n" + "1.0 2.0\n" * 5,
    " time v(clk0)\n" + "1.0 2.0 3.0\n" * 12,
    " time v(clk0)\n 1.0 2.0\n",
])
def test_garbled_file_fails(tmp_path, body):
    path = tmp_path / "quad.txt"
    path.write_text(body)
    with pytest.raises(MeasureError):
        quad.read_waves(path)


# Input load

def test_input_load_of_a_lossy_capacitor():
    frequency = 4e9
    time = np.arange(0.0, 5e-9, 0.1e-12)
    voltage = 0.3 + 0.2 * np.sin(2 * np.pi * frequency * time)
    capacitance, resistance = 80e-15, 10e3
    current = capacitance * np.gradient(voltage, time) + (voltage - 0.3) / resistance
    found = quad.input_load(time, voltage, current, frequency)
    assert found[0] == pytest.approx(capacitance, rel=1e-3)
    assert found[1] == pytest.approx(resistance, rel=1e-2)


def test_input_load_of_a_wrong_sign_fails():
    frequency = 4e9
    time = np.arange(0.0, 5e-9, 0.1e-12)
    voltage = 0.2 * np.sin(2 * np.pi * frequency * time)
    with pytest.raises(MeasureError):
        quad.input_load(time, voltage, -80e-15 * np.gradient(voltage, time), frequency)


# Drive at the oscillator's own amplitude

def signoff_corner(monkeypatch, process, vdd, temp, corner):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_VDD", str(vdd))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    return quad.drive_corner(corner)


def test_main_corners_keep_their_own_drive(monkeypatch):
    assert signoff_corner(monkeypatch, "tt", 1.2, 27, "tt") == "tt"
    assert signoff_corner(monkeypatch, "ss", 1.14, 105, "slow") == "slow"
    assert signoff_corner(monkeypatch, "ff", 1.26, -40, "fast") == "fast"


def test_cold_slow_row_takes_the_cold_crossing(monkeypatch):
    assert signoff_corner(monkeypatch, "ss", 1.14, -40, "slow") == "slow_cold"


def test_unknown_temperature_fails(monkeypatch):
    with pytest.raises(MeasureError, match="no drive"):
        signoff_corner(monkeypatch, "ss", 1.14, 60, "slow")


def test_missing_signoff_temperature_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/nonexistent")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.14")
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError, match="temperature"):
        quad.drive_corner("slow")


def test_every_corner_has_a_drive():
    for corner in quad.spice.CORNERS:
        assert quad.TANK_PEAK[corner] > 0.5
        assert 1.0 < quad.DRIVE_RATIO[corner] < 3.0


def test_swing_check_fails_both_ways():
    target = quad.TANK_PEAK["slow"] * 1e3
    quad.check_swing({"tank_peak_mv": target * 1.04}, "slow")
    quad.check_swing({"tank_peak_mv": target * 0.96}, "slow")
    with pytest.raises(MeasureError, match="against"):
        quad.check_swing({"tank_peak_mv": target * 1.06}, "slow")
    with pytest.raises(MeasureError, match="against"):
        quad.check_swing({"tank_peak_mv": target / 2}, "slow")


def test_source_peak_reaches_the_deck():
    text = quad.deck(1.2, "* includes", 2.2605)
    assert "sin(0.3 2.2605 4e+09 0 0 0)" in text
    assert "sin(0.3 2.2605 4e+09 0 0 180)" in text

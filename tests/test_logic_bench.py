#------------------------------------------------------------------------------
# test_logic_bench.py  Tests of the logic bench's own computations
#------------------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT))

import closed_loop as bench  # noqa: E402
import logic_bench  # noqa: E402
from closed_loop import BenchError  # noqa: E402
from model import laws  # noqa: E402
from model.params import Parameters  # noqa: E402

FIRST_SET = ROOT / "tests" / "cases" / "plant_tt.json"


@pytest.fixture(scope="module")
def params():
    return Parameters.load(FIRST_SET)


# ------------------------------------------------------------------------------
# Logs and counts
# ------------------------------------------------------------------------------
def test_figure_reads_its_line():
    text = "reset_checked = 7080\nreset_unknowns = 3\n"
    assert logic_bench.figure(text, "reset_unknowns") == 3
    assert logic_bench.figure(text, "reset_checked") == 7080


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 1\n",
                                  "reset_unknowns = -1\n", "reset_unknowns 1\n"])
def test_figure_rejects_missing_or_garbled(text):
    with pytest.raises(BenchError):
        logic_bench.figure(text, "reset_unknowns")


def test_summary_reads_cases(tmp_path):
    path = tmp_path / "checks.txt"
    path.write_text("cold_start_tt 7 1\nhalf_rate 4 0\n")
    assert bench.read_summary(path) == {"cold_start_tt": (7, 1), "half_rate": (4, 0)}


@pytest.mark.parametrize("text", ["cold_start_tt 7\n", "cold_start_tt seven 1\n", "a 1 0\na 1 0\n"])
def test_summary_rejects_garbled(tmp_path, text):
    path = tmp_path / "checks.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        bench.read_summary(path)


def test_failures_add_checks_crashes_and_missing_cases():
    summary = {"a": (10, 2), "b": (5, 0), "c": (3, 0)}
    outcome = {"a": False, "b": True, "c": False}
    total, lines = logic_bench.count_failures(summary, outcome, ("a", "b", "c", "d"))
    # 2 failed checks, c failed outside its checks, d never ran
    assert total == 4
    assert any("d: no checks" in line for line in lines)
    reordered, _ = logic_bench.count_failures(summary, outcome, ("d", "c", "b", "a"))
    assert reordered == total


def test_failures_reject_an_unlisted_case():
    with pytest.raises(BenchError):
        logic_bench.count_failures({"a": (1, 0), "z": (1, 0)}, {"a": True, "z": True}, ("a",))


def test_results_read_pass_and_fail(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="a"/><testcase name="b"><failure/></testcase>'
                    '</testsuite></testsuites>')
    assert logic_bench.results(path) == {"a": True, "b": False}
    (tmp_path / "bad.xml").write_text("<testsuites><testcase")
    with pytest.raises(BenchError):
        logic_bench.results(tmp_path / "bad.xml")
    with pytest.raises(BenchError):
        logic_bench.results(tmp_path / "missing.xml")


# ------------------------------------------------------------------------------
# Pins and plants
# ------------------------------------------------------------------------------
def test_thermometer_count():
    assert bench.thermometer_count(0) == 0
    assert bench.thermometer_count(0b111) == 3
    assert bench.thermometer_count(0x7FFF) == 15
    assert bench.thermometer_count(0b101) is None
    assert bench.thermometer_count(0b110) is None


def test_dtc_settings_follow_the_gain(params):
    gain = laws.dtc_gain(params)
    slip_codes, slip_margin = bench.dtc_settings(params)
    assert slip_codes == round(500e-12 / gain)
    assert slip_margin == round(50e-12 / gain)
    doubled = dataclasses.replace(params, dtc_delay_s=[params.dtc_delay_s[0] + 2 * (delay - params.dtc_delay_s[0])
                                                      for delay in params.dtc_delay_s])
    assert abs(bench.dtc_settings(doubled)[0] - slip_codes / 2) <= 1
    falling = dataclasses.replace(params, dtc_delay_s=list(reversed(params.dtc_delay_s)))
    with pytest.raises(BenchError):
        bench.dtc_settings(falling)


def test_codes_for_lands_on_the_frequency(params):
    target = bench.target_hz(params)
    for offset in (0.0, 2e6, -2e6):
        band, code = bench.codes_for(params, 27.0, target + offset)
        found = float(laws.dac_frequency(params, band, code, 27.0))
        assert abs(found - target - offset) < 0.5e6
    with pytest.raises(BenchError):
        bench.codes_for(params, 27.0, 10e9)


def test_target_follows_the_reference(params):
    assert bench.target_hz(params) == pytest.approx(4e9)
    # the plant shortens the period by ppm
    assert bench.target_hz(params, 300.0) == pytest.approx(4e9 / (1 - 300e-6), rel=1e-12)


@pytest.mark.parametrize("side", ["slow", "fast"])
def test_out_of_reach_moves_every_code_past_the_margin(params, side):
    derived = bench.out_of_reach(params, 27.0, side, margin=0.02)
    table = bench.code_table(derived, 27.0)
    target = bench.target_hz(params)
    if side == "slow":
        assert table.max() == pytest.approx(target * 0.98, rel=1e-9)
    else:
        assert table.min() == pytest.approx(target * 1.02, rel=1e-9)
    with pytest.raises(BenchError):
        bench.out_of_reach(params, 27.0, "sideways")


def test_scaled_moves_every_frequency_by_its_factor(params):
    base = bench.code_table(params, 27.0)
    moved = bench.code_table(bench.scaled(params, 1.05, "test"), 27.0)
    assert np.allclose(moved / base, 1.05)


def test_band_truth_falls_with_the_band(params):
    truth = bench.band_truth(params, 27.0, 512)
    assert len(truth) == params.bands
    assert np.all(np.diff(truth) < 0)


def test_tracking_code_finds_the_crossing(params):
    band, code = bench.codes_for(params, 27.0, bench.target_hz(params))
    assert abs(bench.tracking_code(params, band, 27.0) - code) <= 1
    # warmer runs slower at this set's negative drift, so the code must rise
    assert bench.tracking_code(params, band, 37.0) > bench.tracking_code(params, band, 27.0)


def test_ramp_profile_paces_in_one_band(params):
    band, _ = bench.codes_for(params, -40.0, bench.target_hz(params))
    profile, (low, high), total = bench.ramp_profile(params, band, -40.0, 105.0)
    temperatures = [temp for temp, _ in profile]
    assert temperatures[0] == -40.0 and temperatures[-1] == pytest.approx(105.0)
    assert all(later > earlier for earlier, later in zip(temperatures, temperatures[1:]))
    assert total == sum(cycles for _, cycles in profile)
    # the oscillator slows as it warms, so tracking climbs the DAC in its own band
    assert low == pytest.approx(bench.tracking_code(params, band, -40.0))
    assert high == pytest.approx(bench.tracking_code(params, band, 105.0))
    assert 0 < low < high < 1023
    _, _, quick = bench.ramp_profile(params, band, -40.0, 105.0, slew_share=1.0)
    assert quick < total
    # one code at 85 % of the slew takes 1024 / 0.85 cycles
    assert total == pytest.approx((high - low) * 1024 / 0.85, rel=0.02)


def test_ramp_profile_reports_a_band_that_runs_off_the_dac(params):
    band, _ = bench.codes_for(params, -40.0, bench.target_hz(params))
    moved = bench.end_scaled(params, band, -40.0, 20)
    _, (low, high), _ = bench.ramp_profile(moved, band, -40.0, 105.0)
    assert low == pytest.approx(1003, abs=0.5) and high == 1023


@pytest.mark.parametrize("margin", [24, 60])
def test_end_scaled_puts_the_target_near_the_top(params, margin):
    band, _ = bench.codes_for(params, 27.0, bench.target_hz(params))
    moved = bench.end_scaled(params, band, 27.0, margin)
    assert bench.tracking_code(moved, band, 27.0) == pytest.approx(1023 - margin, abs=0.5)
    bottom = bench.end_scaled(params, band, 27.0, margin, end=0)
    assert bench.tracking_code(bottom, band, 27.0) == pytest.approx(margin, abs=0.5)


def relock_offset(params, start_c, end_c):
    band, dac = bench.codes_for(params, start_c, bench.target_hz(params))
    return float(laws.dac_frequency(params, band, dac, end_c)) - bench.target_hz(params)


def test_relock_step_leaves_the_lock_range(params):
    low, high = laws.lock_range(params)
    start_c, end_c, offset = bench.relock_step(params, margin=1.5)
    assert -40.0 <= start_c <= 105.0 and -40.0 <= end_c <= 105.0
    assert offset == pytest.approx(relock_offset(params, start_c, end_c))
    assert not 1.5 * low <= offset <= 1.5 * high
    # a negative drift slows the oscillator as it warms, past the low edge
    assert end_c > start_c and offset < 1.5 * low
    # twice the margin needs a longer step
    start_wide, end_wide, _ = bench.relock_step(params, margin=2.0)
    assert abs(end_wide - start_wide) > abs(end_c - start_c)


def test_relock_step_follows_the_drift_sign(params):
    turned = dataclasses.replace(params, drift_ppm_per_c=-params.drift_ppm_per_c)
    low, high = laws.lock_range(turned)
    start_c, end_c, offset = bench.relock_step(turned, margin=1.5)
    # the high edge is further out, so a cooling step past the low edge is the shorter one
    assert end_c < start_c and offset < 1.5 * low
    assert offset == pytest.approx(relock_offset(turned, start_c, end_c))


def test_relock_step_fails_without_drift(params):
    still = dataclasses.replace(params, drift_ppm_per_c=0.0)
    with pytest.raises(BenchError):
        bench.relock_step(still)


# ------------------------------------------------------------------------------
# Divider started on another ck edge
# ------------------------------------------------------------------------------
def first_div_edge(plant, params):
    band, dac = bench.codes_for(params, 27.0, bench.target_hz(params))
    controls = dict(band=band, dac=dac, dtc=512, wcode=1, inj_en=0, slip=0, div_rst=1, en=1)
    for _ in range(12):
        plant.cycle(controls)
    controls["div_rst"] = 0
    for number in range(4):
        seen = plant.cycle(controls)
        if seen.div_edges:
            return number * 8e-9 + seen.div_edges[0], seen.f_osc
    raise AssertionError("div never rose")


@pytest.mark.parametrize("counts", [8, 3])
def test_shifted_plant_moves_div_by_whole_ck_cycles(params, counts):
    from model.plant import Plant
    plain, f_osc = first_div_edge(Plant(params, seed=5), params)
    shifted, _ = first_div_edge(bench.shifted_plant(params, 27.0, 5, counts), params)
    # ck is every second oscillator cycle; the latency is untouched
    assert shifted - plain == pytest.approx(counts * 2.0 / f_osc, abs=1e-12)


@pytest.mark.parametrize("counts", [-1, 16])
def test_shifted_plant_rejects_a_shift_beyond_one_div_period(params, counts):
    with pytest.raises(BenchError):
        bench.shifted_plant(params, 27.0, 5, counts)


@pytest.mark.parametrize("move_s, cycles, rest_s", [
    (1.3e-9, 2, 0.3e-9),      # 3 cycles would leave a negative latency
    (1.1e-9, 2, 0.1e-9),
    (-0.7e-9, 14, 0.3e-9),    # 14 cycles later is 1 ns earlier, modulo one period of div
    (0.05e-9, 0, 0.05e-9),
])
def test_divider_move_splits_whole_cycles_from_latency(move_s, cycles, rest_s):
    found, rest = bench.divider_move(move_s, 0.15e-9, 0.5e-9)
    assert found == cycles
    assert rest == pytest.approx(rest_s, abs=1e-15)
    left = found * 0.5e-9 + rest - move_s
    assert left - round(left / 8e-9) * 8e-9 == pytest.approx(0.0, abs=1e-15)


def test_a_missing_plant_set_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "CASES", tmp_path)
    with pytest.raises(BenchError, match="plant_slow.json is missing"):
        bench.load_params("slow")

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


# Bias settling and restart

def exponential(tau, start=1e-9, stop=200e-9):
    time = np.linspace(0, stop, 4001)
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


def test_bias_settling_that_never_ends_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        bias_restart.settling_time(time, 1e-4 * (1 + 0.1 * np.sin(time * 1e8)), 0.0, 1e-6)


def restart_columns(tau, slow=None, slow_tau=None):
    """A wake from 0 to 50 uA at WAKE_NS with one time constant, as a wrdata table."""
    time = np.linspace(0, bias_restart.STOP_NS * 1e-9, 6801)
    wake = (bias_restart.WAKE_NS + bias_restart.EDGE_PS * 0.5e-3) * 1e-9
    on = (time >= wake) & (time < bias_restart.SLEEP_NS * 1e-9)
    current = np.where(on, 50e-6 * (1 - np.exp(-(time - wake) / tau)), 0.0)
    columns = {"time": time, "v(vdd)": np.full_like(time, 1.2), "v(vref)": np.full_like(time, 0.3),
               "i(vsupply)": -(len(bias_restart.OUTPUTS) * current + np.where(on, 100e-6, 5e-6))}
    for name in bias_restart.OUTPUTS:
        columns[f"i(vsense_{name})"] = current
    if slow is not None:
        columns[f"i(vsense_{slow})"] = np.where(on, 50e-6 * (1 - np.exp(-(time - wake) / slow_tau)), 0.0)
    return columns


def test_restart_of_a_known_wake():
    found = bias_restart.restart(restart_columns(4e-9))
    assert found["restart_ns"] == pytest.approx(4 * np.log(100), rel=0.02)
    assert found["out_ua"][0] == pytest.approx(50e-6, rel=1e-3)
    # the supply carries the nine outputs and 100 uA of core current
    assert found["total_uw"] == pytest.approx(1.2 * (9 * 50 + 100), rel=1e-3)
    assert found["core_uw"] == pytest.approx(1.2 * 100, rel=1e-2)
    assert found["standby_uw"] == pytest.approx(1.2 * 5, rel=1e-3)


@pytest.mark.parametrize("slow", ["gblc", "c2cd"])
def test_restart_keeps_the_slowest_output_wherever_it_is(slow):
    found = bias_restart.restart(restart_columns(2e-9, slow=slow, slow_tau=5e-9))
    assert bias_restart.OUTPUTS[found["slowest"]] == slow
    assert found["restart_ns"] == pytest.approx(5 * np.log(100), rel=0.02)


def test_restart_time_doubles_with_the_time_constant():
    short = bias_restart.restart(restart_columns(3e-9))["restart_ns"]
    long = bias_restart.restart(restart_columns(6e-9))["restart_ns"]
    assert long == pytest.approx(2 * short, rel=0.03)


def test_read_table_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "bias_restart.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-9 1.2 7\n2e-9 1.2\n")
    with pytest.raises(ValueError):
        bias_restart.read_table(path)


def dc_text(vref_high=0.3012, vref_low=0.3000):
    return "\n".join([
        "dc nominal 0.3006 1.2 -2.0e-04",
        f"dc high {vref_high} 1.212 -2.0e-04",
        f"dc low {vref_low} 1.188 -2.0e-04",
        "dc standby 0.3005 1.2 -2.0e-05",
    ])


def test_vref_supply_sensitivity_and_its_sign():
    assert bias_restart.dc_figures(dc_text())["vref_supply_mv_per_v"] == pytest.approx(50.0, rel=1e-6)
    reversed_sign = bias_restart.dc_figures(dc_text(0.3000, 0.3012))["vref_supply_mv_per_v"]
    assert reversed_sign == pytest.approx(-50.0, rel=1e-6)


def test_vref_run_with_a_missing_case_fails():
    text = "\n".join(line for line in dc_text().splitlines() if "standby" not in line)
    with pytest.raises(ValueError):
        bias_restart.dc_figures(text)


# rdac settling and carry glitch

def test_rdac_settling_scales_with_its_time_constant():
    time, value = exponential(20e-9)
    settle = rdac_steps.settling(time, value, 1e-9, 200e-9, 0.01)
    assert settle == pytest.approx(20e-9 * np.log(100), rel=0.02)


def test_rdac_glitch_peak_and_signed_area():
    time = np.linspace(0, 10e-9, 1001)
    volts = np.where((time > 2e-9) & (time < 4e-9), 0.5 - 0.01, 0.5)
    peak_mv, area = rdac_steps.glitch(time, volts, 0.0, 10e-9)
    assert peak_mv == pytest.approx(10.0, rel=0.01)
    assert area == pytest.approx(-0.01 * 2e-9 * 1e12, rel=0.02)


def carry_waveform(first_dip_mv, second_dip_mv):
    time = np.arange(0, rdac_steps.STOP_NS * 1e-9, 0.05e-9)
    volts = np.full_like(time, 0.7)
    for at_ns, dip_mv in ((rdac_steps.UP_AT_NS, first_dip_mv), (rdac_steps.DOWN_AT_NS, second_dip_mv)):
        start = (at_ns + 1) * 1e-9
        window = (time > start) & (time < start + 10e-9)
        volts[window] -= dip_mv * 1e-3
    return time, volts


@pytest.mark.parametrize("dips", [(2.0, 5.0), (5.0, 2.0)])
def test_carry_figures_keep_the_worst_step_in_either_order(dips):
    found = rdac_steps.carry_figures(*carry_waveform(*dips), lsb_mv=0.5)
    assert found["rdac_glitch_mv"] == pytest.approx(5.0, rel=0.01)
    assert found["rdac_glitch_mvns"] == pytest.approx(-50.0, rel=0.02)


def carry_run(peak, settle, area):
    return {"rdac_glitch_mv": peak, "rdac_settle_ns": settle, "rdac_glitch_mvns": area}


@pytest.mark.parametrize("order", [(127, 511), (511, 127)])
def test_worst_carry_over_runs_in_either_order(order):
    figures = {127: carry_run(0.6, 700.0, -300.0), 511: carry_run(1.2, 400.0, 150.0)}
    runs = {code: figures[code] for code in order}
    found = rdac_steps.worst_carry(runs)
    assert found["rdac_glitch_mv"] == pytest.approx(1.2)
    assert found["rdac_glitch_code"] == 511
    assert found["rdac_settle_ns"] == pytest.approx(700.0)
    assert found["rdac_glitch_mvns"] == pytest.approx(-300.0)


def test_worst_carry_without_runs_fails():
    with pytest.raises(ValueError):
        rdac_steps.worst_carry({})


def test_carries_are_the_seven_coarse_boundaries():
    assert rdac_steps.CARRIES == (127, 255, 383, 511, 639, 767, 895)
    assert rdac_steps.MAJOR in rdac_steps.CARRIES


def test_read_step_of_a_garbled_run_fails(tmp_path):
    path = tmp_path / "rdac_step_511.txt"
    path.write_text("\n".join(f"{index * 1e-9} 0.7 0.2" for index in range(20)) + "\n")
    with pytest.raises(ValueError):
        rdac_steps.read_step(path)
    path.write_text("0 0.7\n1e-9 nan\n" * 10)
    with pytest.raises(ValueError):
        rdac_steps.read_step(path)


def test_read_step_of_a_run(tmp_path):
    path = tmp_path / "rdac_step_511.txt"
    path.write_text("\n".join(f"{index * 1e-9} {0.7 + index * 1e-4}" for index in range(20)) + "\n")
    time, volts = rdac_steps.read_step(path)
    assert len(time) == 20
    assert volts[-1] == pytest.approx(0.7019)


def test_step_deck_moves_only_the_carry_bits():
    deck = rdac_steps.step_deck("* includes", 383)
    assert "rdac carry step 383 to 384" in deck
    # bit 7 rises, bits 0 to 6 fall, bits 8 and 9 stay at 383's levels
    assert "Vdac7 dac7_source 0 pwl(0 0 20n 0 20.04n {vdd}" in deck
    assert "Vdac0 dac0_source 0 pwl(0 {vdd} 20n {vdd} 20.04n 0" in deck
    assert "Vdac8 dac8_source 0 pwl(0 {vdd} 20n {vdd} 20.04n {vdd}" in deck
    assert "Vdac9 dac9_source 0 pwl(0 0 20n 0 20.04n 0" in deck


# rdac transfer figures

def falling_curve():
    codes = np.arange(rdac_steps.CODES)
    return 0.95 - 0.50 * codes / (rdac_steps.CODES - 1)


def test_rdac_step_figures_of_a_known_curve():
    volts = falling_curve()
    lsb = 0.50 / (rdac_steps.CODES - 1)
    volts[512:] -= 0.5 * lsb
    found = rdac_steps.step_figures(volts)
    assert found["rdac_hi_v"] == pytest.approx(0.95)
    assert found["rdac_lo_v"] == pytest.approx(0.45 - 0.5 * lsb)
    assert found["rdac_lsb_max_code"] == 512
    assert found["rdac_dnl_max_lsb"] == pytest.approx(0.5, rel=0.01)
    assert found["rdac_dnl_coarse_max_lsb"] == pytest.approx(0.5, rel=0.01)
    assert found["rdac_nonmonotonic"] == 0


@pytest.mark.parametrize("coarse, fine", [(384, 300), (300, 384)])
def test_rdac_coarse_dnl_reads_only_the_coarse_boundaries(coarse, fine):
    volts = falling_curve()
    lsb = 0.50 / (rdac_steps.CODES - 1)
    volts[coarse:] += 0.4 * lsb
    volts[fine:] -= 0.2 * lsb
    found = rdac_steps.step_figures(volts)
    if coarse == 384:
        assert found["rdac_dnl_coarse_min_lsb"] == pytest.approx(-0.4, abs=0.01)
    else:
        assert found["rdac_dnl_coarse_max_lsb"] == pytest.approx(0.2, abs=0.01)
    assert found["rdac_dnl_min_lsb"] == pytest.approx(-0.4, abs=0.01)


def test_rdac_step_figures_count_a_reversed_step():
    volts = falling_curve()
    volts[300] = volts[302]
    found = rdac_steps.step_figures(volts)
    assert found["rdac_nonmonotonic"] == 1
    assert found["rdac_lsb_min_mv"] < 0


def test_rdac_rising_curve_fails():
    with pytest.raises(ValueError):
        rdac_steps.step_figures(falling_curve()[::-1])


def transfer_text(skip=None):
    lines = []
    for code, volts in enumerate(falling_curve()):
        if code != skip:
            lines.append(f"code {code} {volts:.6f} -1.5e-05")
    return "\n".join(lines)


def test_rdac_transfer_reads_every_code():
    volts, amps = rdac_steps.transfer(transfer_text())
    assert len(volts) == rdac_steps.CODES
    assert amps.max() == pytest.approx(-1.5e-5)


def test_rdac_transfer_with_a_missing_code_fails():
    with pytest.raises(ValueError):
        rdac_steps.transfer(transfer_text(skip=700))


def sense_text(high_0=0.9510, low_0=0.9490):
    rows = []
    for code, (high, low) in {0: (high_0, low_0), 512: (0.7001, 0.6999), 1023: (0.4502, 0.4498)}.items():
        rows += [f"sense {code} high {high} 1.212", f"sense {code} low {low} 1.188"]
    return "\n".join(rows)


def test_rdac_supply_sensitivity_of_known_values():
    found = rdac_steps.sensitivity(sense_text())
    assert found["rdac_supply_mv_per_v_0"] == pytest.approx(2e-3 / 0.024 * 1e3, rel=1e-6)
    assert found["rdac_supply_mv_per_v_max"] == pytest.approx(2e-3 / 0.024 * 1e3, rel=1e-6)


def test_rdac_supply_sensitivity_keeps_the_largest_magnitude():
    found = rdac_steps.sensitivity(sense_text(0.9490, 0.9510))
    assert found["rdac_supply_mv_per_v_0"] < 0
    assert found["rdac_supply_mv_per_v_max"] == pytest.approx(2e-3 / 0.024 * 1e3, rel=1e-6)


def test_rdac_supply_run_missing_a_code_fails():
    text = "\n".join(line for line in sense_text().splitlines() if not line.startswith("sense 512 low"))
    with pytest.raises(ValueError):
        rdac_steps.sensitivity(text)

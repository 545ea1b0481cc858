#------------------------------------------------------------------------------
# test_model_fit.py  Fits and block-run measurements of the model bench
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_runs  # noqa: E402
from model import fit, laws  # noqa: E402
from test_model_cases import synthetic  # noqa: E402


# ------------------------------------------------------------------------------
# Laws against synthetic curves
# ------------------------------------------------------------------------------


def tuning_points(params):
    points = [(band, 0.3, float(laws.frequency(params, band, 0.3))) for band in (0, 4, 8, 12, 15)]
    points += [(8, vtune, float(laws.frequency(params, 8, vtune))) for vtune in (0.1, 0.2, 0.4, 0.5)]
    return points


def test_tuning_law_is_recovered():
    truth = synthetic(lc_grade=1e-25)
    found = fit.fit_tuning(tuning_points(truth), 8, 0.3)
    for key in ("lc_fixed", "lc_step", "lc_grade"):
        assert found[key] == pytest.approx(getattr(truth, key), rel=1e-6, abs=1e-30)
    assert found["fit_error_pct"] < 1e-6
    trial = synthetic(**{key: value for key, value in found.items() if key != "fit_error_pct"})
    for band, vtune in ((3, 0.25), (14, 0.45), (8, 0.1)):
        assert laws.frequency(trial, band, vtune) == pytest.approx(laws.frequency(truth, band, vtune), rel=1e-4)


def test_tuning_law_rejects_garbled_points():
    points = tuning_points(synthetic())
    with pytest.raises(fit.FitError):
        fit.fit_tuning(points[:3] + points[5:], 8, 0.3)
    with pytest.raises(fit.FitError):
        fit.fit_tuning(points[:6], 8, 0.3)
    with pytest.raises(fit.FitError):
        fit.fit_tuning([(b, v, float("nan")) for b, v, _ in points], 8, 0.3)
    bent = [(b, v, f * (1.05 if b == 12 else 1.0)) for b, v, f in points]
    with pytest.raises(fit.FitError):
        fit.fit_tuning(bent, 8, 0.3)


def test_phase_response_fit_recovers_harmonics():
    landing = np.linspace(0, 180, 17, endpoint=False) + 3.0
    phi = np.radians(landing)
    step = -4.0 + 3.0 * np.cos(2 * phi) - 1.5 * np.sin(2 * phi) + 0.4 * np.sin(4 * phi)
    found = fit.fit_prc(landing, step)
    assert found["prc_mean"] == pytest.approx(-4.0, abs=1e-9)
    assert found["prc_cos"][0] == pytest.approx(3.0, abs=1e-9)
    assert found["prc_sin"][0] == pytest.approx(-1.5, abs=1e-9)
    assert found["prc_sin"][1] == pytest.approx(0.4, abs=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_prc(landing[:5], step[:5])
    with pytest.raises(fit.FitError):
        fit.fit_prc(np.full(17, 10.0) + np.arange(17) * 0.1, step)


def test_drift_sign_and_size():
    assert fit.fit_drift(4.0e9, 3.9e9, 27, 127) == pytest.approx(-250.0)
    assert fit.fit_drift(3.9e9, 4.0e9, 127, 27) == pytest.approx(-250.0 * 4.0 / 3.9, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.fit_drift(4e9, 4e9, 27, 27)


def test_settling_and_time_constant():
    time = np.linspace(0, 200e-9, 4001)
    value = 1.0 - np.exp(-np.maximum(time - 10e-9, 0) / 20e-9)
    assert fit.time_constant(time, value, 10e-9) == pytest.approx(20e-9, rel=1e-2)
    assert fit.settling_time(time, value, 10e-9, 0.01, final=1.0) == pytest.approx(20e-9 * math.log(100), rel=1e-2)
    with pytest.raises(fit.FitError):
        fit.settling_time(time[:2000], value[:2000], 10e-9, 1e-6, final=1.0)
    with pytest.raises(fit.FitError):
        fit.time_constant(time, np.ones_like(time), 0.0)


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------
F0 = 4.0e9


def wave(phase_of_time, stop, step=1e-12):
    # sampled off the exact crossings, as a simulator's steps are
    time = np.arange(0, stop, step) + 0.317 * step
    return time, np.sin(2 * np.pi * phase_of_time(time))


def test_settled_frequency_follows_the_drift_out():
    final, amount, tau = 4.0e9, 4e6, 8e-9
    time = np.arange(0, 30e-9, 0.5e-12)
    phase = final * time + amount * tau * (1 - np.exp(-time / tau))
    rises = np.interp(np.arange(np.ceil(phase[int(9e-9 / 0.5e-12)]), phase[-1]), phase, time)
    found = model_runs.extrapolated_frequency(rises, 9e-9, 3e-9)
    plain = (rises.size - 1) / (rises[-1] - rises[0])
    assert found == pytest.approx(final, abs=0.05e6)
    assert abs(plain - final) > 0.3e6
    with pytest.raises(model_runs.RunError):
        model_runs.extrapolated_frequency(rises[:20], 9e-9, 3e-9)


def pulse_train(times, vdd=1.2, width=60e-12, stop=None):
    def inj(time):
        level = np.zeros_like(time)
        for start in times:
            level += np.clip((time - start) / 10e-12, 0, 1) * np.clip((start + width - time) / 10e-12 + 1, 0, 1)
        return vdd * np.clip(level, 0, 1)
    return inj


def test_impulse_sensitivity_of_known_kicks():
    period = 1 / F0
    kicks = [model_runs.ISF_SETTLE + n * (model_runs.ISF_SPACING + 1 / model_runs.ISF_KICKS) * period
             + model_runs.ISF_WIDTH / 2 for n in range(model_runs.ISF_KICKS)]
    truth = lambda phase: 200.0 * np.cos(np.radians(phase)) + 50.0  # noqa: E731, s per coulomb

    shifts = []
    for kick in kicks:
        landing = ((kick * F0 - sum(shift * F0 for shift in shifts)) % 1.0) * 360
        shifts.append(truth(landing) * model_runs.ISF_CHARGE)

    def phase(time):
        value = F0 * time
        for kick, shift in zip(kicks, shifts):
            value = value - np.where(time > kick, shift * F0, 0.0)
        return value

    time, diff = wave(phase, kicks[-1] + 8 * period, step=0.5e-12)
    phases, shifts = model_runs.impulse_sensitivity(time, diff, F0)
    assert phases.size == model_runs.ISF_KICKS
    assert shifts == pytest.approx(truth(phases), abs=2.0)


def test_startup_time_and_errors():
    wake, grow = 2e-9, 30e-9
    pulses = 1e-9 + 8e-9 * np.arange(1, 12)
    time = np.arange(0, 95e-9, 1e-12)
    amplitude = 0.4 * np.clip((time - wake) / grow, 0.01, 1.0)
    landing0 = 120.0
    inj = pulse_train(pulses)(time)
    crossing = pulses[0] + 5e-12
    # crossings 10 ps later than the natural lock, which lies landing0 before each pulse
    diff = amplitude * np.sin(2 * np.pi * (F0 * (time - crossing) + landing0 / 360.0 - 10e-12 * F0))
    grown, errors = model_runs.startup_figures(time, diff, inj, 1.2, wake, landing0, F0)
    assert grown == pytest.approx(0.9 * grow, abs=0.4e-9)
    assert all(error == pytest.approx(10e-12, abs=0.2e-12) for _, error in errors)


def test_relock_in_run():
    errors = [(8e-9 * n, 20e-12 * 0.5 ** n) for n in range(12)]
    assert model_runs.relock_in_run(errors) == pytest.approx(8e-9 * 4)
    assert model_runs.relock_in_run([(8e-9 * n, 20e-12 * (-1) ** n) for n in range(12)]) is None
    # still drifting by 0.7 ps a pulse: not settled, though the last two lie within 2 ps
    assert model_runs.relock_in_run([(8e-9 * n, 30e-12 - 0.7e-12 * n) for n in range(12)]) is None


def test_rdac_transfer_adds_bit_weights():
    weights = [-0.0005 * 2 ** bit * (1 + 0.01 * bit) for bit in range(10)]

    def volts(code):
        return 0.95 + sum(weight for bit, weight in enumerate(weights) if (code >> bit) & 1)

    text = "\n".join(f"code {code} {volts(code):.7f}" for code in model_runs.DAC_CODES)
    codes, table, misses = model_runs.rdac_transfer(text)
    assert codes == list(range(1024))
    assert table[0] == pytest.approx(0.95) and table[1023] == pytest.approx(volts(1023), abs=1e-6)
    assert table[700] == pytest.approx(volts(700), abs=1e-6)
    assert all(abs(miss) < 0.01 for miss in misses.values())
    bent = text.replace(f"code 511 {volts(511):.7f}", f"code 511 {volts(511) + 0.002:.7f}")
    assert abs(model_runs.rdac_transfer(bent)[2][511]) > 3
    for code in (511, 1023):
        broken = text.replace(f"code {code} {volts(code):.7f}", f"code {code} {volts(code) - 0.01:.7f}")
        with pytest.raises(model_runs.RunError, match=f"code {code}"):
            model_runs.rdac_transfer(broken)
    with pytest.raises(model_runs.RunError):
        model_runs.rdac_transfer(text.replace("code 512 ", "code x "))


def test_bit_table_adds_weights_and_checks_the_top():
    found = {0: 600e-12}
    for bit in range(10):
        found[1 << bit] = 600e-12 + 0.7e-12 * (1 << bit) * (1 + 0.02 * bit)
    table, miss = model_runs.bit_table(found)
    assert table[5] == pytest.approx(found[1] + found[4] - found[0])
    assert table[1023] - table[1022] == pytest.approx(found[1] - found[0])
    assert np.isnan(miss)
    found[1023] = table[1023] + 2 * (table[1023] - table[0]) / 1023
    assert model_runs.bit_table(found)[1] == pytest.approx(2.0)
    with pytest.raises(KeyError):
        model_runs.bit_table({0: 1.0, 1: 2.0})


def test_edge_jitter_of_a_single_pole_node():
    freq = np.geomspace(1e3, 50e9, 400)
    current, capacitance, resistance = 1e-22, 50e-15, 5e3
    density = np.sqrt(current * resistance ** 2 / (1 + (2 * np.pi * freq * resistance * capacitance) ** 2))
    slew, rise = 20e9, 30e-12
    expected = math.sqrt(current * rise / 2) / capacitance / slew
    assert model_runs.edge_jitter(freq, density, slew, rise) == pytest.approx(expected, rel=2e-2)
    assert model_runs.edge_jitter(freq, density, -slew, rise) == pytest.approx(expected, rel=2e-2)
    with pytest.raises(model_runs.RunError):
        model_runs.edge_jitter(freq, density, 0.0, rise)


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "x_noise.txt"
    path.write_text("1e3 1e-9\n1e4 nan\n")
    with pytest.raises(model_runs.RunError):
        model_runs.noise_spectrum(path)
    with pytest.raises(OSError):
        model_runs.noise_spectrum(tmp_path / "missing.txt")


def test_subcircuit_parse(tmp_path):
    (tmp_path / "cells.spice").write_text(
        ".subckt cellx a b\n+ vdd vss w=1\nxm1 a mid vss vss sg13_lv_nmos w=1u l=0.13u\n"
        "xr mid b vss rppd w=0.5u l=2u $ note\nc1 mid vss 2f\n.ends cellx\n")
    assert model_runs.ports(tmp_path, "cellx") == ["a", "b", "vdd", "vss"]
    assert model_runs.inner_nets(tmp_path, "cellx")[1] == ["mid"]
    assert model_runs.instance(tmp_path, "x1", "cellx", a="in", vss="vss") == "x1 in b vdd 0 cellx"
    with pytest.raises(model_runs.RunError):
        model_runs.ports(tmp_path, "nothere")


# ------------------------------------------------------------------------------
# Order of the points
# ------------------------------------------------------------------------------


def test_fits_do_not_depend_on_the_order_of_the_points():
    truth = synthetic(lc_grade=1e-25)
    points = tuning_points(truth)
    forward = fit.fit_tuning(points, 8, 0.3)
    backward = fit.fit_tuning(points[::-1], 8, 0.3)
    for key in ("lc_fixed", "lc_step", "lc_grade"):
        assert backward[key] == pytest.approx(forward[key], rel=1e-9, abs=1e-30)
    assert backward["var_vtune"] == forward["var_vtune"]
    assert backward["var_vtune"] == sorted(backward["var_vtune"])
    landing = np.linspace(0, 180, 17, endpoint=False) + 3.0
    step = -4.0 + 3.0 * np.cos(2 * np.radians(landing))
    order = np.random.default_rng(5).permutation(landing.size)
    assert fit.fit_prc(landing[order], step[order])["prc_cos"][0] == pytest.approx(3.0, abs=1e-9)


def test_a_falling_step_has_the_same_time_constant():
    time = np.linspace(0, 200e-9, 4001)
    rising = 0.4 + 0.1 * (1.0 - np.exp(-time / 20e-9))
    falling = 0.4 - 0.1 * (1.0 - np.exp(-time / 20e-9))
    assert fit.time_constant(time, falling, 0.0) == pytest.approx(fit.time_constant(time, rising, 0.0), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.time_constant(time, np.where(time > 0, np.nan, 0.0), 0.0)


def test_duplicate_sweep_point_fails():
    points = tuning_points(synthetic())
    with pytest.raises(fit.FitError):
        fit.fit_tuning(points + [points[-1]], 8, 0.3)


# ------------------------------------------------------------------------------
# Figures of a set
# ------------------------------------------------------------------------------


def test_relock_is_the_sum_of_its_parts_at_the_worst_residue():
    from model import loop
    params = synthetic(beta=0.5, bias_restart_s=20e-9, startup_s=30e-9, startup_error_s=16.2e-12)
    total, parts, inside = loop.relock(params)
    assert inside == [-1e6, 0.0, 1e6]
    assert total == pytest.approx(sum(parts.values()))
    assert parts["vtune"] == 0.0
    worst = max(loop.settle_cycles(params, 16.2e-12, residue, wake=True) for residue in inside)
    assert parts["settling"] == pytest.approx(worst * params.t_ref)
    drifting = synthetic(beta=0.5, vtune_wake_error_v=1e-3, vtune_settle_s=40e-9)
    assert loop.relock(drifting)[1]["vtune"] == pytest.approx(40e-9)
    with pytest.raises(ValueError):
        loop.relock(synthetic(beta=0.02, prc_mean=-5.0))


def test_figures_name_what_could_not_be_made():
    # a response that retards every pulse holds no residue of the FTL
    params = synthetic(beta=0.02, prc_mean=-5.0)
    params.noise = {"present": True}
    found = model_runs.figures(None, params)
    names = [name for name, _ in found["missing"]]
    assert "relock_ns" in names and "relock_ns" not in found
    with pytest.raises(model_runs.RunError):
        model_runs.figures(None, synthetic())


def test_temperature_drift_of_known_runs():
    params = synthetic()
    vtunes = (0.3, 0.4)
    hot = [(vtune, float(laws.frequency(params, 8, vtune)) * (1 - 100e-6 * 78)) for vtune in vtunes]
    drift, shift = model_runs.fit_temperature(params, 8, hot, 105.0)
    assert drift == pytest.approx(-100.0, rel=1e-6)
    assert shift == 0.0
    cold = [(vtune, float(laws.frequency(params, 8, vtune)) * (1 + 100e-6 * 67)) for vtune in vtunes]
    assert model_runs.fit_temperature(params, 8, cold, -40.0)[0] == pytest.approx(-100.0, rel=1e-6)
    apart = [(0.3, hot[0][1]), (0.4, hot[1][1] * 1.05)]
    with pytest.raises(model_runs.RunError):
        model_runs.fit_temperature(params, 8, apart, 105.0)


def test_settled_frequency_waits_for_the_amplitude(tmp_path):
    time = np.arange(0, 36e-9, 2e-12) + 0.3e-12
    envelope = 0.05 + 0.65 * np.clip((time - 2e-9) / 20e-9, 0, 1)
    # the growing tank runs 20 MHz fast, the grown one at 3.7 GHz
    frequency = 3.7e9 + 20e6 * (envelope < 0.69)
    phase = np.cumsum(frequency) * 2e-12
    path = tmp_path / "tune.txt"
    np.savetxt(path, np.column_stack([time, envelope * np.sin(2 * np.pi * phase)]))
    assert model_runs.grown_time(time, envelope * np.sin(2 * np.pi * phase), 0.7) == pytest.approx(20e-9, abs=1.1e-9)
    found, amplitude = model_runs.settled_frequency(path)
    assert found == pytest.approx(3.7e9, abs=1e6)
    assert amplitude == pytest.approx(0.7, rel=0.01)
    short = tmp_path / "short.txt"
    keep = time < 24e-9
    np.savetxt(short, np.column_stack([time[keep], (envelope * np.sin(2 * np.pi * phase))[keep]]))
    with pytest.raises(model_runs.RunError):
        model_runs.settled_frequency(short)


def test_lead_in_frequency_ignores_the_kicks():
    # 4.0 GHz up to the first kick, then a wave whose crossings move with every kick
    time = np.arange(0, 40e-9, 2e-12)
    phase = 4.0e9 * time + 0.3 * np.floor(np.clip(time - model_runs.ISF_SETTLE, 0, None) / 1.5e-9)
    diff = 0.6 * np.sin(2 * np.pi * phase)
    lead = time <= model_runs.ISF_SETTLE
    found, amplitude = model_runs.wave_frequency(time[lead], diff[lead], "lead-in")
    assert found == pytest.approx(4.0e9, rel=1e-6)
    assert amplitude == pytest.approx(0.6, rel=0.01)
    with pytest.raises(model_runs.RunError):
        model_runs.wave_frequency(time[time < 3e-9], diff[time < 3e-9], "too short")


def test_sweep_plan_and_its_landing_cover():
    import r7_injector
    assert r7_injector.sweep_plan(18) == (25, [11, 19])
    count, skipped = r7_injector.sweep_plan(model_runs.PRC_PULSES, None)
    assert (count, skipped) == (4 + model_runs.PRC_PULSES + 1, [])
    # with no phase response the landings step by the shares alone (38 deg of gap)
    starts = r7_injector.sweep_edges(4.0e9, count, seed=model_runs.PRC_SEED)
    landing = np.sort((np.cumsum(np.diff(starts) * 4.0e9) % 0.5)[3:3 + model_runs.PRC_PULSES])
    gap = np.max(np.diff(np.concatenate([landing, [landing[0] + 0.5]])))
    assert 30.0 < 360 * gap < 40.0

#!/usr/bin/env python3
#------------------------------------------------------------------------------
# vco_tune.py  Oscillator frequency against band, vtune and temperature
#------------------------------------------------------------------------------
"""Free-running vco sweeps at one corner, for the design notes."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc_bench  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
STOP = 16e-9
WINDOW = 8e-9


def one_run(root, corner, band, vtune, temp=None, vdd=None):
    """Frequency, amplitude and supply current of one free run."""
    name = f"b{band:02d}_v{int(round(vtune * 1000)):04d}"
    name += "" if temp is None else f"_t{temp:+d}"
    name += "" if vdd is None else f"_s{int(round(vdd * 1000))}"
    folder = spice.prepare(Path(root) / name, corner)
    run = osc_bench.Run(folder, corner, spice.CORNERS[corner]["vdd"])
    spice.run(osc_bench.free_deck(run, band, vtune, "free", STOP, vdd=vdd, temp=temp), folder, "free")
    waves = osc_bench.read_waves(folder / "free.txt", 3)
    frequency, amplitude = osc_bench.oscillation(waves[:, 0], waves[:, 1], WINDOW)
    current = -waves[waves[:, 0] >= WINDOW, 3].mean()
    return frequency, amplitude, current


def live_range(vtunes, frequencies, share=0.1):
    """vtune where the frequency has moved share and 1 - share of its whole swing.

    The frequency falls as vtune rises. Returns (low end, high end, mean slope in
    Hz/V between them, peak slope in Hz/V).
    """
    vtunes = np.asarray(vtunes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if vtunes.size < 4 or vtunes.shape != frequencies.shape or np.any(np.diff(vtunes) <= 0):
        raise ValueError("need four or more rising vtune points, one frequency each")
    if not np.all(np.isfinite(frequencies)) or np.any(np.diff(frequencies) >= 0):
        raise ValueError("the frequency must fall at every vtune step")
    swing = frequencies[0] - frequencies[-1]
    low = float(np.interp(-(frequencies[0] - share * swing), -frequencies, vtunes))
    high = float(np.interp(-(frequencies[-1] + share * swing), -frequencies, vtunes))
    slopes = -np.diff(frequencies) / np.diff(vtunes)
    return low, high, (1 - 2 * share) * swing / (high - low), float(slopes.max())


ENABLE_AT, ENABLE_STOP = 5e-9, 105e-9


def settling(time, value, start, tolerance):
    """Largest deviation from the final value after start, and the time after start
    from which value stays within tolerance of that final value (the last tenth of
    the wave)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 20 or time.shape != value.shape or not time[0] <= start < time[-1]:
        raise ValueError("settling needs a wave of 20 or more points that spans its start")
    tail = time[-1] - 0.1 * (time[-1] - time[0])
    final = value[time >= tail].mean()
    after = time >= start
    error = np.abs(value[after] - final)
    outside = np.nonzero(error > tolerance)[0]
    if outside.size and time[after][outside[-1]] >= tail:
        raise ValueError("the wave has not settled before its last tenth")
    settled = time[after][outside[-1] + 1] - start if outside.size else 0.0
    return float(error.max()), float(settled)


def enable_common_mode(root, corner, band, vtune):
    """Tank common mode after en rises from standby, with a kick 20 ns later."""
    folder = spice.prepare(Path(root) / "enable", corner)
    run = osc_bench.Run(folder, corner, spice.CORNERS[corner]["vdd"])
    deck = osc_bench.free_deck(run, band, vtune, "enable", ENABLE_STOP, enable_at=ENABLE_AT, kick=2e-15,
                               kick_at=ENABLE_AT + 20e-9)
    spice.run(deck, folder, "enable")
    waves = osc_bench.read_waves(folder / "enable.txt", 3)
    time = waves[:, 0]
    # common mode averaged over 1 ns, which holds four or more cycles of its 2f ripple
    grid = np.arange(time[0], time[-1], 10e-12)
    smooth = np.convolve(np.interp(grid, time, waves[:, 2]), np.ones(100) / 100, mode="same")
    time, common = grid[50:-50], smooth[50:-50]
    before = common[time < ENABLE_AT].mean()
    peak, settled = settling(time, common, ENABLE_AT, 2e-3)
    frequency, amplitude = osc_bench.oscillation(waves[:, 0], waves[:, 1], ENABLE_STOP - 20e-9)
    print(f"cm_standby_v = {before:.4f}")
    print(f"cm_final_v = {common[time >= ENABLE_STOP - 10e-9].mean():.4f}")
    print(f"cm_peak_mv = {peak * 1e3:.1f}")
    print(f"cm_settle_ns = {settled * 1e9:.1f}")
    print(f"amplitude_v = {amplitude:.3f}")


LSB_BANDS = (0, 15)
CARRIES = (0, 127, 255, 383, 511, 639, 767, 895, 1022)


def largest_lsb(root, corner, pool):
    """Peak DAC LSB in MHz: the steepest vtune slope of each end band times the
    rdac's largest code step, from its carries."""
    folder = spice.prepare(Path(root) / "lsb", corner)
    run = osc_bench.Run(folder, corner, spice.CORNERS[corner]["vdd"])
    codes = tuple(sorted({code for carry in CARRIES for code in (carry, carry + 1)}))
    levels, _ = osc_bench.rdac_levels(run, codes)
    step = max(abs(levels[carry + 1] - levels[carry]) for carry in CARRIES)
    low, high = sorted((levels[0], levels[1023]))
    vtunes = list(np.linspace(low, high, 11))
    worst = 0.0
    for band in LSB_BANDS:
        runs = list(pool.map(lambda vtune: osc_bench.free_run(run, band, vtune, f"b{band}_v{int(vtune * 1e4)}",
                                                              kick=osc_bench.BAND_KICK), vtunes))
        frequencies = np.array([result["frequency"] for result in runs])
        slope = float(np.max(np.abs(np.diff(frequencies) / np.diff(vtunes))))
        print(f"band{band}_slope_peak_mhz_per_v = {slope / 1e6:.0f}")
        worst = max(worst, slope * step)
    print(f"rdac_step_max_mv = {step * 1e3:.3f}")
    print(f"lsb_max_mhz = {worst / 1e6:.3f}")


R1_DECK = spice.ROOT / "benches" / "r1_modes.sp"


def mismatch_header(corner, seed):
    """The corner's model lines with the kit's mismatch sections and a fixed seed."""
    lines = []
    for line in spice.corner_header(corner, seed).splitlines():
        for kind in ("mos_", "res_", "cap_"):
            if line.startswith(".lib") and f" {kind}" in line:
                line += "_mismatch"
        lines.append(line)
    return "\n".join(lines) + "\n"


def r1_mismatch(root, corner, seeds, pool):
    """benches/r1_modes.sp on fixed-seed mismatch samples."""
    def one(seed):
        folder = spice.prepare(Path(root) / f"r1_seed{seed}", corner)
        (folder / "header.spice").write_text(mismatch_header(corner, seed))
        return seed, spice.figures(spice.run(spice.with_includes(R1_DECK.read_text()), folder, "r1_modes"))
    results = list(pool.map(one, seeds))
    for seed, found in results:
        for key in ("cm_to_diff_pct", "tank_phase_deg", "freq_ghz", "amp_diff", "startup_ns"):
            if key not in found:
                raise spice.SimulationError(f"r1 seed {seed}: no {key} in the log")
        print(f"seed {seed}: cm_to_diff_pct {found['cm_to_diff_pct']:.3f}, tank_phase_deg "
              f"{found['tank_phase_deg']:.2f}, freq_ghz {found['freq_ghz']:.4f}, amp_diff {found['amp_diff']:.3f}, "
              f"startup_ns {found['startup_ns']:.1f}")
    print(f"cm_to_diff_max_pct = {max(found['cm_to_diff_pct'] for _, found in results):.3f}")
    print(f"phase_error_max_deg = {max(abs(found['tank_phase_deg'] - 180) for _, found in results):.2f}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "vco_tune"))
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vtune", type=float, default=0.70)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mode", default="live", choices=("live", "bands", "drift", "enable", "lsb", "r1"))
    parser.add_argument("--seeds", default="1,2,3", help="mismatch seeds of the r1 mode")
    args = parser.parse_args(argv)
    root = Path(args.run) / args.corner
    pool = ThreadPoolExecutor(max_workers=args.jobs)

    if args.mode == "live":
        vtunes = [round(0.30 + 0.05 * step, 2) for step in range(19)]
        runs = list(pool.map(lambda vtune: one_run(root, args.corner, args.band, vtune), vtunes))
        print(f"{'vtune':>6} {'f_GHz':>8} {'amp_V':>6} {'idd_mA':>7}")
        for vtune, (frequency, amplitude, current) in zip(vtunes, runs):
            print(f"{vtune:>6.2f} {frequency / 1e9:>8.4f} {amplitude:>6.3f} {current * 1e3:>7.2f}")
        low, high, mean, peak = live_range(vtunes, [run[0] for run in runs])
        print(f"live_low_v = {low:.3f}")
        print(f"live_high_v = {high:.3f}")
        print(f"slope_mean_mhz_per_v = {mean / 1e6:.0f}")
        print(f"slope_peak_mhz_per_v = {peak / 1e6:.0f}")
    elif args.mode == "bands":
        cases = [(band, vtune) for band in range(16) for vtune in (osc_bench.VTUNE_LOW, osc_bench.VTUNE_HIGH)]
        runs = list(pool.map(lambda case: one_run(root, args.corner, *case), cases))
        print(f"{'band':>4} {'vtune':>6} {'f_GHz':>8} {'amp_V':>6}")
        for (band, vtune), (frequency, amplitude, _) in zip(cases, runs):
            print(f"{band:>4} {vtune:>6.2f} {frequency / 1e9:>8.4f} {amplitude:>6.3f}")
    elif args.mode == "enable":
        enable_common_mode(root, args.corner, args.band, args.vtune)
    elif args.mode == "lsb":
        largest_lsb(root, args.corner, pool)
    elif args.mode == "r1":
        r1_mismatch(root, args.corner, [int(seed) for seed in args.seeds.split(",")], pool)
    else:
        temps = (-40, 27, 105)
        runs = list(pool.map(lambda temp: one_run(root, args.corner, args.band, args.vtune, temp), temps))
        for temp, (frequency, amplitude, _) in zip(temps, runs):
            print(f"# {temp:+d} C  {frequency / 1e9:.4f} GHz  {amplitude:.3f} V")
        freqs = [run[0] for run in runs]
        print(f"drift_ppm_per_c = {(freqs[2] - freqs[0]) / freqs[1] / (temps[2] - temps[0]) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

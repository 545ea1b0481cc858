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
    time, common = waves[:, 0], waves[:, 2]
    before = common[time < ENABLE_AT].mean()
    peak, settled = settling(time, common, ENABLE_AT, 2e-3)
    frequency, amplitude = osc_bench.oscillation(time, waves[:, 1], ENABLE_STOP - 20e-9)
    print(f"cm_standby_v = {before:.4f}")
    print(f"cm_final_v = {common[time >= ENABLE_STOP - 10e-9].mean():.4f}")
    print(f"cm_peak_mv = {peak * 1e3:.1f}")
    print(f"cm_settle_ns = {settled * 1e9:.1f}")
    print(f"amplitude_v = {amplitude:.3f}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "vco_tune"))
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vtune", type=float, default=0.70)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mode", default="live", choices=("live", "bands", "drift", "enable"))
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

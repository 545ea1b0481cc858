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


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "vco_tune"))
    parser.add_argument("--band", type=int, default=7)
    parser.add_argument("--vtune", type=float, default=0.70)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--mode", default="live", choices=("live", "bands", "drift"))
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

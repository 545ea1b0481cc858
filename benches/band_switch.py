#!/usr/bin/env python3
#------------------------------------------------------------------------------
# band_switch.py  Band bit step on the free-running front end
#------------------------------------------------------------------------------
"""One band bit is closed and opened again through a kit buffer while the front end
runs free at a held vtune. Prints the time constant of the frequency after each
edge and band_tau_s, the slower of the two."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import measure  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
BAND = 8                    # bit 8 stepped, band 8 to 9 and back
CLOSE_AT = 20e-9            # the amplitude has grown by 15 ns
OPEN_AT = 60e-9
STOP = 100e-9
EDGE = 40e-12               # 10 to 90 % at the buffer's input
SOURCE_R = 200              # source impedance, as the code pins of the rdac runs
WIRE_C = "4f"               # estimated wire from the buffer to the tank's bit
MAX_STEP = 5e-12            # the loop run's maximum step
VTUNE = 0.70                # middle of the rdac's range on the committed sets
TAU_FAST = (20e-12, 2e-9)   # bounds of the fitted fast part


class BandSwitchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(run, folder, name, vtune, band=BAND, max_step=MAX_STEP):
    """The tuning run's front end with bit `band` driven by sg13g2_buf_1."""
    import model_runs as runs
    high, low = run.vdd, 0.0
    drive = runs.pwl([(0, low), (CLOSE_AT, low), (CLOSE_AT + EDGE / 0.8, high),
                      (OPEN_AT, high), (OPEN_AT + EDGE / 0.8, low)])
    lines = [
        f"band switch bit {band} at vtune {vtune:.4f}",
        spice.includes(folder),
        ".option method=trap",
    ]
    lines += runs.supplies(run.vdd)
    lines += runs.idle_controls(run, folder)
    lines += [
        "* band bit from the logic's buffer",
        f"vbit bit_s 0 {drive}",
        f"rbit bit_s bit_a {SOURCE_R}",
        f"xbit band_step bit_a vdd 0 sg13g2_buf_1",
        f"cw_band_step band_step 0 {WIRE_C}",
        "* vtune held as the rdac's amplifier holds it once settled",
        f"vvt vt_s 0 {vtune:.5g}",
        "xrvt vt_s vtune 0 rppd w=2u l=0.76u",
        "xcvt vtune 0 cap_cmim w=46u l=46u",
    ]
    nets = runs.band_nets(band)
    nets[f"band{band}"] = "band_step"
    for line in runs.front(folder, band, lanes=False):
        if line.startswith("xvco "):
            line = runs.instance(folder, "xvco", "vco", vtune="vtune", inj="inj", ibias="ibias_gblc", **nets)
        lines.append(line)
    lines += [
        f".ic v(vtune)={vtune:.5g}",
        ".control",
        f"tran 2p {STOP:.6g} 0 {max_step:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(tank_p) - v(tank_n)",
        f"wrdata {name}.txt diff v(band_step)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def frequency_samples(rises):
    """(middle, frequency) of every period between rising crossings."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 20 or not np.all(np.diff(rises) > 0):
        raise BandSwitchError(f"{rises.size} rising crossings, in order, are too few")
    return 0.5 * (rises[1:] + rises[:-1]), 1.0 / np.diff(rises)


def step_response(rises, edge, stop, before_s=2e-9):
    """The frequency step at edge, fitted up to stop to
    f_end + a_fast exp(-t / tau_fast) + a_slow exp(-t / tau_slow)."""
    from scipy.optimize import curve_fit
    rises = np.asarray(rises, dtype=float)
    times, freqs = frequency_samples(rises)
    earlier = (times >= edge - before_s) & (times < edge) & (rises[1:] < edge)
    later = (times > edge) & (times <= stop)
    if earlier.sum() < 4 or later.sum() < 40:
        raise BandSwitchError(f"{earlier.sum()} periods before and {later.sum()} after the edge at {edge * 1e9:.1f} ns")
    if not np.all(np.isfinite(freqs[earlier | later])):
        raise BandSwitchError("the frequencies are not finite")
    before = float(np.mean(freqs[earlier]))
    t, f = times[later] - edge, freqs[later]
    span = stop - edge
    final = float(np.mean(f[t >= 0.75 * span]))
    step = final - before
    if abs(step) < 1e-3 * final:
        raise BandSwitchError(f"the band step moves the frequency by {step / 1e6:.3f} MHz only")

    def law(time, end, fast, tau_fast, slow, tau_slow):
        return end + fast * np.exp(-time / tau_fast) + slow * np.exp(-time / tau_slow)

    size = 4 * abs(step)
    try:
        values, _ = curve_fit(law, t, f, p0=(final, -step, 5 * TAU_FAST[0], -0.05 * step, 0.1 * span),
                              bounds=([final - size, -size, TAU_FAST[0], -size, TAU_FAST[1]],
                                      [final + size, size, TAU_FAST[1], size, span]),
                              max_nfev=20000)
    except (RuntimeError, ValueError) as error:
        raise BandSwitchError(f"no two exponentials fit the step: {error}") from error
    end, fast, tau_fast, slow, tau_slow = (float(value) for value in values)
    if tau_slow >= 0.5 * span:
        raise BandSwitchError(f"the step's tail settles in {tau_slow * 1e9:.1f} ns, too slowly for its window")
    total = end - before
    if total * step <= 0:
        raise BandSwitchError("the fitted end lies on the wrong side of the start")
    return dict(tau_fast_s=tau_fast, tau_slow_s=tau_slow, slow_share=-slow / total, step_hz=total, end_hz=end)


def band_tau(time, diff, close_at=CLOSE_AT, open_at=OPEN_AT, stop=STOP):
    """Step responses after the close and the open edge. band_tau_s is the slower fast part,
    because the model takes the band's response as one exponential and the slow part
    holds a few per cent of the step."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.size != diff.size or time.size < 100:
        raise BandSwitchError("the wave is too short or its columns differ")
    rises = measure.crossings(time, diff, 0.0, "rise")
    closing = step_response(rises, close_at, open_at)
    opening = step_response(rises, open_at, stop)
    if not (closing["step_hz"] < 0 < opening["step_hz"]):
        raise BandSwitchError("closing the unit does not lower the frequency and opening it raise it again")
    return dict(close=closing, open=opening, band_tau_s=max(closing["tau_fast_s"], opening["tau_fast_s"]),
                band_step_hz=opening["step_hz"])


def read(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 100 or data.shape[1] != 3:
        raise BandSwitchError(f"{path}: {data.shape} where 3 columns were expected")
    return data[:, 0], data[:, 1]


def simulate(run, folder, vtune, simulate_deck, name="band_switch", max_step=MAX_STEP):
    """Run the deck through simulate_deck(deck, name) and return band_tau()."""
    simulate_deck(deck(run, folder, name, vtune, max_step=max_step), name)
    return band_tau(*read(Path(folder) / f"{name}.txt"))


# ------------------------------------------------------------------------------
# Hand run
# ------------------------------------------------------------------------------
class HandRun:
    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        self.vdd = spice.CORNERS[corner]["vdd"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--vtune", type=float, default=VTUNE, help="held vtune, V")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step, s")
    parser.add_argument("--run", type=Path, help="run folder (default build/runs/band_switch/CORNER)")
    args = parser.parse_args(argv)
    folder, corner, vdd = spice.bench_folder("band_switch", args.corner, ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "bias"),
                                             args.run)
    run = HandRun(corner, folder)
    found = simulate(run, folder, args.vtune, lambda text, name: spice.run(text, folder, name=name),
                     max_step=args.max_step)
    for edge in ("close", "open"):
        step = found[edge]
        print(f"{edge}_tau_fast_s = {step['tau_fast_s']:.4g}")
        print(f"{edge}_tau_slow_s = {step['tau_slow_s']:.4g}")
        print(f"{edge}_slow_share = {step['slow_share']:.4f}")
    print(f"band_tau_s = {found['band_tau_s']:.4g}")
    print(f"band_step_mhz = {found['band_step_hz'] / 1e6:.3f}")
    return 0 if math.isfinite(found["band_tau_s"]) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

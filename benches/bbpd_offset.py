#!/usr/bin/env python3
#------------------------------------------------------------------------------
# bbpd_offset.py  Detector offset, dead zone, regeneration and noise
#------------------------------------------------------------------------------
"""Offset by bisection of the div edge, dead zone from both decision histories,
regeneration time constant and metastable window, and input-referred noise.

The loop's and the model's benches call measure(), bracket(), offset(),
aperture() and noise() in their own run folders.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------
PERIOD = 8e-9
FIRST_EDGE = 1e-9          # refd edge that sets the previous decision
REFD_EDGE = FIRST_EDGE + PERIOD
EDGE = 30e-12              # refd and div, 0 to 100 %
REFD_R = 100
DIV_R = 500
CLOCK_DELAY = 5.5e-9       # the logic's flip-flop samples early on the next ref edge
READ_AFTER = 5e-9          # early must be settled this long after refd
STOP = REFD_EDGE + CLOCK_DELAY + 0.5e-9
MAX_STEP = 5e-12           # the loop run's maximum step, since the offset sets the DTC preset
FINE_STEP = 1e-12
POINTS = 9
ROUNDS = 4
SPAN = (-40e-12, 80e-12)   # div source time after the refd source, first round
DISTANCES = (0.3e-12, 1e-12, 3e-12, 10e-12)
NOISE_LOW = 1e4
LEAVES = ("bbpd",)


# ------------------------------------------------------------------------------
# Transient deck
# ------------------------------------------------------------------------------
def deck(offsets, includes, vdd, history="late", max_step=MAX_STEP):
    """One detector per offset; div rises at the refd source edge plus the offset.

    history: the decision of the first refd edge, "late" (div low) or "early"
    (div high), so that early moves in the second cycle for the opposite decision.
    """
    if history not in ("late", "early"):
        raise ValueError(f"history must be late or early, not {history!r}")
    lines = ["bbpd decision against div skew", includes, "", "* options", ".option method=trap", "",
             "* sources", f"vsup vdd 0 {vdd}", "", "* devices under test"]
    for index, offset in enumerate(offsets):
        start = REFD_EDGE + offset
        points = [(0, 0)]
        if history == "early":
            points += [(0.5e-9, 0), (0.5e-9 + EDGE, vdd), (6e-9, vdd), (6e-9 + EDGE, 0)]
        points += [(start, 0), (start + EDGE, vdd)]
        pwl = " ".join(f"{t:.15e} {v:.4g}" for t, v in points)
        lines += [
            f"vrefd{index} refd_s{index} 0 pulse(0 {vdd} {FIRST_EDGE:.4g} {EDGE:.4g} {EDGE:.4g} "
            f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
            f"rrefd{index} refd_s{index} refd{index} {REFD_R}",
            f"vdiv{index} div_s{index} 0 pwl({pwl})",
            f"rdiv{index} div_s{index} div{index} {DIV_R}",
            f"xdut{index} refd{index} div{index} early{index} vdd 0 bbpd",
            f"vclk{index} clk_s{index} 0 pulse(0 {vdd} {FIRST_EDGE + CLOCK_DELAY:.4g} {EDGE:.4g} {EDGE:.4g} "
            f"{PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})",
            f"rclk{index} clk_s{index} clk{index} {REFD_R}",
            f"xreg{index} q{index} qn{index} clk{index} early{index} vdd vdd 0 sg13g2_dfrbp_1",
        ]
    saves = " ".join(f"v(refd{i}) v(div{i}) v(early{i})" for i in range(len(offsets)))
    lines += ["", "* analysis", ".control", f"tran 1p {STOP:.4g} 0 {max_step:.4g}", "rusage all",
              "set wr_singlescale", f"wrdata decisions.txt {saves}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """A wrdata table with its repeated time points dropped (ngspice writes the
    last point before a breakpoint twice)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no table")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or data.shape[0] < 10:
        raise MeasureError(f"{path}: table of shape {data.shape}, expected {columns} columns")
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return data[keep]


def decisions(data, count, vdd):
    """(skew, decision, resolve) of each detector from a table of time and
    refd, div, early triples. skew is div 50 % less refd 50 % at the pins; the
    decision is True (early), False (late) or None (not settled at READ_AFTER);
    resolve is the time from refd to early's 50 % crossing, or None."""
    time = data[:, 0]
    found = []
    for index in range(count):
        refd, div, early = (data[:, 1 + 3 * index + k] for k in range(3))
        clock = crossings(time, refd, 0.5 * vdd, "rise")
        clock = clock[clock > REFD_EDGE - PERIOD / 4]
        edge = crossings(time, div, 0.5 * vdd, "rise")
        edge = edge[edge > REFD_EDGE - PERIOD / 4]
        if clock.size != 1 or edge.size != 1:
            raise MeasureError(f"detector {index}: {clock.size} refd and {edge.size} div edges in the judged cycle")
        read = clock[0] + READ_AFTER
        if read > time[-1]:
            raise MeasureError(f"detector {index}: the run ends before the read time")
        level = float(np.interp(read, time, early))
        decision = None if 0.1 * vdd < level < 0.9 * vdd else level > 0.5 * vdd
        moves = [crossings(time, early, 0.5 * vdd, kind) for kind in ("rise", "fall")]
        moves = np.sort(np.concatenate(moves))
        moves = moves[(moves > clock[0]) & (moves < read)]
        resolve = float(moves[0] - clock[0]) if moves.size else None
        found.append((float(edge[0] - clock[0]), decision, resolve))
    return found


def simulate(folder, offsets, name, vdd, includes=None, history="late", max_step=MAX_STEP):
    """Run one deck of detectors and return decisions()."""
    if includes is None:
        text = spice.with_includes(deck(offsets, "", vdd, history, max_step))
    else:
        text = deck(offsets, includes, vdd, history, max_step)
    spice.run(text, folder, name)
    table = Path(folder) / "decisions.txt"
    data = read_table(table, 1 + 3 * len(offsets))
    table.rename(Path(folder) / f"{name}.txt")
    return decisions(data, len(offsets), vdd)


def measure(folder, corner, offsets, name, vdd, includes=None):
    """Skew (ps) and decision of each detector, as [(skew, decision)].

    includes: the deck's include lines; without them the run folder's header and
    cells are used. corner is kept for the callers and not used.
    """
    return [(skew * 1e12, decision) for skew, decision, _ in simulate(folder, offsets, name, vdd, includes)]


def bracket(results):
    """Last early (div ahead) and first late decision, in order of skew."""
    ordered = sorted(results)
    for (skew_a, early_a), (skew_b, early_b) in zip(ordered, ordered[1:]):
        if early_a is True and early_b is False:
            return skew_a, skew_b
    raise ValueError("no single early-to-late flip among " +
                     ", ".join(f"{s:.3f}:{d}" for s, d in ordered))


# ------------------------------------------------------------------------------
# Offset and dead zone
# ------------------------------------------------------------------------------
def offset(folder, includes, vdd, name="bbpd_offset", history="late", span=SPAN, rounds=ROUNDS):
    """Bisect the flip from early to late. Returns a dict in seconds:
    offset (div 50 % after refd 50 % at the pins, mid-bracket), resolved (the last
    bracket's width), source (the div source offset at mid-bracket) and unsettled
    (the count of detectors not settled at the read time)."""
    low, high = span
    unsettled = 0
    for number in range(rounds):
        step = (high - low) / (POINTS - 1)
        offsets = [low + step * k for k in range(POINTS)]
        found = simulate(folder, offsets, f"{name}_{number}", vdd, includes, history)
        unsettled += sum(1 for _, decision, _ in found if decision is None)
        settled = [(skew, decision) for skew, decision, _ in found if decision is not None]
        early, late = bracket(settled)
        by_skew = {skew: source for (skew, _, _), source in zip(found, offsets)}
        low, high = by_skew[early], by_skew[late]
        # The time grid moves a flip by some femtoseconds from run to run, so the
        # next round also covers an eighth of the bracket on either side.
        if number < rounds - 1:
            margin = (high - low) / 8
            low, high = low - margin, high + margin
    return {"offset": 0.5 * (early + late), "resolved": late - early,
            "source": 0.5 * (low + high), "unsettled": unsettled}


# ------------------------------------------------------------------------------
# Regeneration and metastable window
# ------------------------------------------------------------------------------
def fit_regeneration(distances, resolves):
    """Fit resolve = t0 - tau * ln(distance / 1 s) over distances from the flip.

    Returns (tau, t0) in seconds. Needs three or more points and a positive tau.
    """
    distances = np.asarray(distances, dtype=float)
    resolves = np.asarray(resolves, dtype=float)
    if distances.size < 3 or distances.shape != resolves.shape:
        raise MeasureError("the fit needs three or more distances, each with a resolve time")
    if np.any(distances <= 0) or not np.all(np.isfinite(resolves)):
        raise MeasureError("distances must be positive and resolve times finite")
    slope, t0 = np.polyfit(np.log(distances), resolves, 1)
    if slope >= 0:
        raise MeasureError("resolve time does not grow toward the flip")
    return float(-slope), float(t0)


def window(tau, t0, available):
    """Width (s) of the skew window whose decision is not resolved within the
    available time, from the fitted regeneration of both sides."""
    if tau <= 0 or available <= 0:
        raise MeasureError("tau and the available time must be positive")
    return 2.0 * math.exp((t0 - available) / tau)


def aperture(folder, includes, vdd, source, name="bbpd_aperture"):
    """Regeneration and dead zone about a known flip.

    source: the div source offset of the flip, from offset(). Returns a dict in
    seconds: tau (the slower side), window (metastable window at READ_AFTER),
    hysteresis (flip after an early decision less the flip after a late one) and
    dead_zone (|hysteresis| plus window).
    """
    fits = []
    for side, history in ((-1, "late"), (1, "early")):
        offsets = [source + side * distance for distance in DISTANCES]
        found = simulate(folder, offsets, f"{name}_{history}", vdd, includes, history, FINE_STEP)
        for (_, decision, resolve), distance in zip(found, DISTANCES):
            if decision is None or decision != (side < 0) or resolve is None:
                raise MeasureError(f"{name}: no clean decision {distance * 1e12:.2f} ps from the flip")
        fits.append(fit_regeneration(DISTANCES, [resolve for _, _, resolve in found]))
    tau = max(fit[0] for fit in fits)
    width = max(window(fit_tau, fit_t0, READ_AFTER) for fit_tau, fit_t0 in fits)

    narrow = (source - 4e-12, source + 4e-12)
    after_late = offset(folder, includes, vdd, f"{name}_after_late", "late", narrow, 3)
    after_early = offset(folder, includes, vdd, f"{name}_after_early", "early", narrow, 3)
    hysteresis = after_early["offset"] - after_late["offset"]
    return {"tau": tau, "window": width, "hysteresis": hysteresis,
            "dead_zone": abs(hysteresis) + width,
            "resolved": max(after_late["resolved"], after_early["resolved"])}


# ------------------------------------------------------------------------------
# Input-referred noise
# ------------------------------------------------------------------------------
def balance_deck(includes, vdd):
    lines = ["bbpd input balance", includes, "", "* options", ".option sparse", "", "* sources",
             f"vsup vdd 0 {vdd}", f"vrefd refd 0 {vdd}", f"vdiv div 0 {vdd / 2}", "",
             "* device under test", "xdut refd div early vdd 0 bbpd", "", "* analysis", ".control",
             f"dc vdiv {0.25 * vdd:.4g} {0.75 * vdd:.4g} 1m", "set wr_singlescale",
             "wrdata balance.txt v(xdut.divp) v(xdut.divn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_deck(includes, vdd, level):
    """The detector frozen at its decision: refd high, div at the level where
    divp equals divn, and the latch at its balanced point."""
    half = vdd / 2
    lines = ["bbpd input-referred noise", includes, "", "* options",
             "* KLU gives wrong .noise results, so the sparse solver is named here.",
             ".option sparse", "", "* sources", f"vsup vdd 0 {vdd}", f"vrefd refd 0 {vdd}",
             f"vdiv div 0 dc {level:.6f} ac 1", "", "* device under test",
             "xdut refd div early vdd 0 bbpd", f".nodeset v(xdut.outp)={half} v(xdut.outn)={half}", "",
             "* analysis", ".control", "op", "let split = v(xdut.outp) - v(xdut.outn)", "print split",
             f"noise v(xdut.outp, xdut.outn) vdiv dec 20 {NOISE_LOW:.4g} 1e11", "setplot noise1",
             "set wr_singlescale", "wrdata spectrum.txt inoise_spectrum", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def balance_level(table):
    """div level (V) at which divp crosses divn, from a table of div, divp, divn."""
    data = np.asarray(table, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 3:
        raise MeasureError(f"balance table of shape {data.shape}")
    level = data[:, 0]
    split = data[:, 1] - data[:, 2]
    found = crossings(level, split, 0.0, "rise")
    if found.size != 1:
        raise MeasureError(f"divp crosses divn {found.size} times, not once")
    return float(found[0])


def integrated(freq, density, low, high):
    """rms (V) of a noise density (V/rtHz) from low to high (Hz)."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise MeasureError("spectrum must be two equal one-dimensional arrays")
    if np.any(np.diff(freq) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("spectrum must rise in frequency and hold finite, positive densities")
    if not freq[0] <= low < high <= freq[-1]:
        raise MeasureError(f"band {low:.3g} to {high:.3g} Hz lies outside the spectrum")
    grid = np.geomspace(low, high, 2000)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))


def noise(folder, includes, vdd, tau, slope, name="bbpd_noise"):
    """Input-referred noise of the detector at its decision bias point.

    The density from .noise is integrated from NOISE_LOW to 1 / (4 tau), the noise
    bandwidth of a latch that regenerates with time constant tau, and referred to
    time through div's slope at the pin (V/s). Returns a dict: level (V),
    density_1g (V/rtHz at 1 GHz), band (Hz), volts (V rms) and seconds (s rms).
    """
    folder = Path(folder)
    spice.run(balance_deck(includes, vdd), folder, f"{name}_balance")
    level = balance_level(read_table(folder / "balance.txt", 3))
    text = spice.run(noise_deck(includes, vdd, level), folder, name)
    split = spice.figures(text).get("split")
    if split is None or abs(split) > 1e-3:
        raise MeasureError(f"{name}: the latch is not at its balanced point (split {split})")
    spectrum = np.loadtxt(folder / "spectrum.txt", ndmin=2)
    if spectrum.shape[1] != 2:
        raise MeasureError(f"{name}: spectrum of shape {spectrum.shape}")
    band = 1.0 / (4.0 * tau)
    volts = integrated(spectrum[:, 0], spectrum[:, 1], NOISE_LOW, band)
    if slope <= 0:
        raise MeasureError("div slope must be positive")
    return {"level": level, "density_1g": float(np.interp(9.0, np.log10(spectrum[:, 0]), spectrum[:, 1])),
            "band": band, "volts": volts, "seconds": volts / slope}


def div_slope(table, count, vdd):
    """Median slope (V/s) of div at its 50 % rising crossing in the judged cycle."""
    data = np.asarray(table, dtype=float)
    time = data[:, 0]
    slopes = []
    for index in range(count):
        div = data[:, 2 + 3 * index]
        edge = crossings(time, div, 0.5 * vdd, "rise")
        edge = edge[edge > REFD_EDGE - PERIOD / 4]
        if edge.size != 1:
            raise MeasureError(f"detector {index}: {edge.size} div edges in the judged cycle")
        slopes.append(np.interp(edge[0] + 1e-12, time, div) - np.interp(edge[0] - 1e-12, time, div))
    return float(np.median(slopes)) / 2e-12


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/bbpd_offset/CORNER)")
    args = parser.parse_args(argv)
    folder, _, vdd = spice.bench_folder("bbpd_offset", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)

    flip = offset(folder, includes, vdd)
    slope = div_slope(read_table(folder / f"bbpd_offset_{ROUNDS - 1}.txt", 1 + 3 * POINTS), POINTS, vdd)
    found = aperture(folder, includes, vdd, flip["source"])
    noisy = noise(folder, includes, vdd, found["tau"], slope)
    total = math.hypot(noisy["seconds"], found["window"] / math.sqrt(12))

    print(f"bbpd_offset_ps = {flip['offset'] * 1e12:.4f}")
    print(f"bbpd_resolved_ps = {flip['resolved'] * 1e12:.4f}")
    print(f"bbpd_unsettled = {flip['unsettled']}")
    print(f"bbpd_tau_ps = {found['tau'] * 1e12:.2f}")
    print(f"bbpd_window_ps = {found['window'] * 1e12:.3e}")
    print(f"bbpd_hysteresis_ps = {found['hysteresis'] * 1e12:.4f}")
    print(f"bbpd_dead_zone_ps = {found['dead_zone'] * 1e12:.4f}")
    print(f"bbpd_balance_v = {noisy['level']:.4f}")
    print(f"bbpd_noise_density_nv = {noisy['density_1g'] * 1e9:.3f}")
    print(f"bbpd_noise_band_ghz = {noisy['band'] * 1e-9:.3f}")
    print(f"bbpd_noise_mv = {noisy['volts'] * 1e3:.4f}")
    print(f"bbpd_div_slope_mv_ps = {slope * 1e-9:.3f}")
    print(f"bbpd_noise_ps = {noisy['seconds'] * 1e12:.4f}")
    print(f"bbpd_aperture_ps = {total * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

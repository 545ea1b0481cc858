#!/usr/bin/env python3
#------------------------------------------------------------------------------
# r2_dtc_step.py  DTC delay against code, steps and range
#------------------------------------------------------------------------------
"""DTC delay against code: every carry, both ends and a coarse table.

The model's bench calls delays(), steps() and characterise() in its own run folder.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------
BITS = 10
TOP = 2 ** BITS - 1
MAX_STEP = 5e-12           # the loop run's maximum step (ilcm_bench.MAX_STEP)
REF_EDGE = 40e-12          # 10 to 90 %
REF_R = 50
FIRST_EDGE = 1e-9
HALF_PERIOD = 4e-9
PER_DECK = 12
LEAVES = ("dtc", "bbpd")

# The delay is a sum of binary-weighted loads, so a step larger than one unit can
# only come at a carry. Each carry is taken at two settings of the bits above it.
CARRIES = [(2 ** k - 1, 2 ** k) for k in range(1, BITS)]
STEP_PAIRS = sorted({(0, 1), (TOP - 1, TOP), (767, 768)} | set(CARRIES)
                    | {(768 + low, 768 + high) for low, high in CARRIES if high < 256})
TABLE = tuple(range(0, TOP, 128)) + (TOP,)


def step_codes():
    """Codes of every listed step, both ends and the coarse table."""
    return sorted({code for pair in STEP_PAIRS for code in pair} | set(TABLE))


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def deck(codes, includes, vdd, max_step=MAX_STEP):
    """One DTC per code, each from its own 50 ohm source and loaded by a bbpd."""
    rise = REF_EDGE / 0.8
    stop = FIRST_EDGE + HALF_PERIOD
    lines = [
        "dtc delay per code",
        includes,
        "",
        "* options",
        ".option method=trap",
        "",
        "* sources",
        f"vsup vdd 0 {vdd}",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        "vdiv div_s 0 0",
        "rdiv div_s div 1k",
        "",
        "* devices under test",
    ]
    for index, code in enumerate(codes):
        pins = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(BITS))
        lines += [
            f"vref{index} ref_s{index} 0 pulse(0 {vdd} {FIRST_EDGE:.4g} {rise:.4g} {rise:.4g} "
            f"{HALF_PERIOD - rise:.4g} {2 * HALF_PERIOD:.4g})",
            f"rref{index} ref_s{index} ref{index} {REF_R}",
            f"xdut{index} ref{index} {pins} refd{index} vdd 0 dtc",
            f"xpd{index} refd{index} div early{index} vdd 0 bbpd",
        ]
    saves = " ".join(f"v(ref{index}) v(refd{index})" for index in range(len(codes)))
    lines += [
        "",
        "* analysis",
        ".control",
        f"tran 1p {stop:.4g} 0 {max_step:.4g}",
        "rusage all",
        "set wr_singlescale",
        f"wrdata delays.txt {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def edge_delays(table, count, vdd):
    """Delay of each instance from a wrdata table of time, then ref and refd pairs.

    Every ref must rise once and its refd once after it, or the run fails.
    """
    data = np.asarray(table, dtype=float)
    if data.ndim != 2 or data.shape[1] != 1 + 2 * count or data.shape[0] < 10:
        raise measure.MeasureError(f"table of shape {data.shape} for {count} instances")
    time = data[:, 0]
    found = []
    for index in range(count):
        ref = measure.crossings(time, data[:, 1 + 2 * index], 0.5 * vdd, "rise")
        out = measure.crossings(time, data[:, 2 + 2 * index], 0.5 * vdd, "rise")
        if ref.size != 1 or out.size != 1:
            raise measure.MeasureError(f"instance {index}: {ref.size} ref and {out.size} refd edges, not one each")
        if out[0] <= ref[0]:
            raise measure.MeasureError(f"instance {index}: refd rises before ref")
        found.append(out[0] - ref[0])
    return found


def delays(folder, includes, vdd, codes, name="dtc_delays", max_step=MAX_STEP):
    """Delay (s) from ref 50 % rising to refd 50 % rising at each code, as {code: delay}.

    folder: a run folder laid out by spice.prepare() or spice.bench_folder().
    includes: the deck's include lines (corner header, leaves, kit cells).
    vdd: the supply of the corner (V). Runs one ngspice process at a time, in decks
    of PER_DECK codes named NAME_0, NAME_1 and so on.
    """
    folder = Path(folder)
    codes = sorted(set(int(code) for code in codes))
    if not codes or codes[0] < 0 or codes[-1] > TOP:
        raise ValueError(f"codes must lie in 0 to {TOP}")
    result = {}
    for number, start in enumerate(range(0, len(codes), PER_DECK)):
        chunk = codes[start:start + PER_DECK]
        deck_name = f"{name}_{number}"
        spice.run(deck(chunk, includes, vdd, max_step), folder, deck_name)
        table = folder / "delays.txt"
        if not table.is_file():
            raise spice.SimulationError(f"{deck_name}: no delay table")
        data = np.loadtxt(table, ndmin=2)
        table.rename(folder / f"{deck_name}.txt")
        result.update(zip(chunk, edge_delays(data, len(chunk), vdd)))
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def steps(found, pairs=STEP_PAIRS):
    """Figures of a delay table {code: s}: gain, ends, the largest and smallest step.

    Returns seconds, except monotonic (1 when every listed step and every table
    difference is positive, else 0).
    """
    missing = sorted({code for pair in pairs for code in pair} - set(found))
    if missing or 0 not in found or TOP not in found:
        raise measure.MeasureError(f"delay table lacks codes {missing or [0, TOP]}")
    values = [found[high] - found[low] for low, high in pairs]
    ordered = [found[code] for code in sorted(found)]
    worst = int(np.argmax(values))
    least = int(np.argmin(values))
    return {
        "low": found[0],
        "high": found[TOP],
        "range": found[TOP] - found[0],
        "gain": (found[TOP] - found[0]) / TOP,
        "step_max": values[worst],
        "step_max_code": pairs[worst][1],
        "step_min": values[least],
        "step_min_code": pairs[least][1],
        "monotonic": int(min(values) > 0 and bool(np.all(np.diff(ordered) > 0))),
    }


def characterise(folder, includes, vdd, name="dtc_delays"):
    """Run every listed step, both ends and the coarse table, and return
    (delays {code: s}, steps(delays))."""
    found = delays(folder, includes, vdd, step_codes(), name)
    return found, steps(found)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------
POWER_CODE = 512
POWER_CYCLES = 4


def power_deck(includes, vdd, code=POWER_CODE):
    """One DTC and its detector at 125 MHz, each on its own supply, div toggling
    at the reference rate with its edge near refd."""
    rise = REF_EDGE / 0.8
    period = 2 * HALF_PERIOD
    pins = " ".join("high" if (code >> bit) & 1 else "low" for bit in range(BITS))
    stop = FIRST_EDGE + POWER_CYCLES * period
    lines = [
        "dtc and bbpd supply power",
        includes,
        "",
        "* options",
        ".option method=trap",
        "",
        "* sources",
        f"vdtc vdd_dtc 0 {vdd}",
        f"vbbpd vdd_bbpd 0 {vdd}",
        f"vhigh high 0 {vdd}",
        "vlow low 0 0",
        f"vref ref_s 0 pulse(0 {vdd} {FIRST_EDGE:.4g} {rise:.4g} {rise:.4g} {HALF_PERIOD - rise:.4g} {period:.4g})",
        f"rref ref_s ref {REF_R}",
        f"vdiv div_s 0 pulse(0 {vdd} {FIRST_EDGE + 1.7e-9:.4g} {rise:.4g} {rise:.4g} {HALF_PERIOD - rise:.4g} {period:.4g})",
        "rdiv div_s div 500",
        "",
        "* devices under test",
        f"xdut ref {pins} refd vdd_dtc 0 dtc",
        "xpd refd div early vdd_bbpd 0 bbpd",
        "",
        "* analysis",
        ".control",
        f"tran 1p {stop:.4g} 0 {MAX_STEP:.4g}",
        "rusage all",
        f"meas tran dtc_uw avg i(vdtc) from={stop - 2 * period:.4g} to={stop:.4g}",
        f"meas tran bbpd_uw avg i(vbbpd) from={stop - 2 * period:.4g} to={stop:.4g}",
        f"let dtc_power_uw = -dtc_uw * {vdd} * 1e6",
        f"let bbpd_power_uw = -bbpd_uw * {vdd} * 1e6",
        "print dtc_power_uw bbpd_power_uw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power(folder, includes, vdd, name="dtc_power"):
    """Mean supply power (W) of the DTC and of the detector over two reference periods."""
    found = spice.figures(spice.run(power_deck(includes, vdd), folder, name))
    if "dtc_power_uw" not in found or "bbpd_power_uw" not in found:
        raise spice.SimulationError(f"{name}: no power figures")
    return found["dtc_power_uw"] * 1e-6, found["bbpd_power_uw"] * 1e-6


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/r2_dtc_step/CORNER)")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="maximum time step (s), for the check at half the step")
    parser.add_argument("--power", action="store_true", help="also run the supply power deck")
    args = parser.parse_args(argv)
    folder, _, vdd = spice.bench_folder("r2_dtc_step", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)
    found = delays(folder, includes, vdd, step_codes(), max_step=args.max_step)
    figures = steps(found)

    for code in TABLE:
        print(f"dtc_delay_ps_{code} = {found[code] * 1e12:.3f}")
    for low, high in STEP_PAIRS:
        print(f"dtc_step_ps_{high} = {(found[high] - found[low]) * 1e12:.3f}")
    print(f"dtc_low_ps = {figures['low'] * 1e12:.3f}")
    print(f"dtc_high_ps = {figures['high'] * 1e12:.3f}")
    print(f"dtc_range_ps = {figures['range'] * 1e12:.3f}")
    print(f"dtc_gain_ps = {figures['gain'] * 1e12:.4f}")
    print(f"dtc_fine_step_ps = {figures['step_max'] * 1e12:.3f}")
    print(f"dtc_fine_step_code = {figures['step_max_code']}")
    print(f"dtc_fine_step_min_ps = {figures['step_min'] * 1e12:.3f}")
    print(f"dtc_fine_step_min_code = {figures['step_min_code']}")
    print(f"dtc_monotonic = {figures['monotonic']}")
    print(f"dtc_max_step_ps = {args.max_step * 1e12:.2f}")
    if args.power:
        dtc_power, bbpd_power = power(folder, includes, vdd)
        print(f"dtc_power_uw = {dtc_power * 1e6:.1f}")
        print(f"bbpd_power_uw = {bbpd_power * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

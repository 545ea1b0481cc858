#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rdac_steps.py  DAC transfer curve, supply rejection and carry steps
#------------------------------------------------------------------------------
"""Solve every rdac code at DC, then step each coarse carry both ways, and print the rdac figures."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

LEAVES = ["rdac", "bias"]
BITS = 10
CODES = 1 << BITS
COARSE = 128
CARRIES = tuple(range(COARSE - 1, CODES - 1, COARSE))
MAJOR = 511
SENSE_CODES = (0, 512, 1023)
SUPPLY_STEP = 0.01

# Carry timeline (ns)
# Each step gets 100 us, six time constants of the hold filter.
UP_AT_NS = 20
DOWN_AT_NS = 100_020
STOP_NS = 200_020
MAX_STEP_NS = 10
EDGE_PS = 40
SETTLE_LSB = 0.5

LINE = re.compile(r"^code\s+(\d+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SENSE = re.compile(r"^sense\s+(\d+)\s+(high|low)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
SINGLE = re.compile(r"^(supply|standby|vref)\s+(\S+)\s*$", re.MULTILINE)


def code_level(code, bit):
    return "{vdd}" if (code >> bit) & 1 else "0"


def circuit(sources):
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vbias vdd_bias 0 {vdd}",
        "Vground vss 0 0",
        "Venable en 0 {vdd}",
        "",
        "* code from the logic's flops",
    ]
    lines += sources
    lines += [
        "",
        "Xdac " + " ".join(f"dac{bit}" for bit in range(BITS)) + " vtune vref en vdd vss rdac",
        "",
        "* bias on its own supply, so that i(vsupply) is the rdac's alone",
        "Xbias en ibias1 ibias2 ibias3 ibias4 ibias5 ibias6 ibias7 ibias8 ibias9 vref vdd_bias vss bias",
        "XNload ibias1 ibias1 vss vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u",
        "Vtie ibias1 ibias2 0",
        "Rtie3 ibias3 vss 1",
        "Rtie4 ibias4 vss 1",
        "Rtie5 ibias5 vss 1",
        "Rtie6 ibias6 vss 1",
        "Rtie7 ibias7 vss 1",
        "Rtie8 ibias8 vss 1",
        "Rtie9 ibias9 vss 1",
        "",
        "* tank centre tap and the varactor pair, gates on vtune",
        "XRcentre vref centre vss rppd w=2u l=3.6u",
        "XCcentre centre vss cap_cmim w=80u l=80u",
        "XVarp centre vtune centre vss sg13_lv_nmos w=50u l=0.25u ng=5 rfmode=1 as=10.2p ad=10.2p ps=62u pd=62u",
        "XVarn centre vtune centre vss sg13_lv_nmos w=50u l=0.25u ng=5 rfmode=1 as=10.2p ad=10.2p ps=62u pd=62u",
        "",
        ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38",
    ]
    return lines


def transfer_deck(includes):
    sources = [f"Vdac{bit} dac{bit} 0 0" for bit in range(BITS)]
    lines = ["rdac transfer curve", includes, ""] + circuit(sources)
    lines += ["", "* one LSB is about 0.5 mV, far below the default reltol at 0.7 V",
              ".option reltol=1e-6 vntol=1e-9 abstol=1e-15",
              ".control", "save v(vtune) v(vref) i(vsupply) v(vdd)", "op",
              "let supply = v(vdd)", "set level = $&supply",
              'echo "supply $&supply"', 'echo "vref $&v(vref)"', "destroy all"]
    previous = 0
    for code in range(CODES):
        for bit in range(BITS):
            if code == 0 or ((code ^ previous) >> bit) & 1:
                level = "$level" if (code >> bit) & 1 else "0"
                lines.append(f"alter Vdac{bit} dc = {level}")
        lines.append("op")
        lines.append(f'echo "code {code} $&v(vtune) $&i(vsupply)"')
        lines.append("destroy all")
        previous = code

    # supply rejection at fixed codes, both supplies moved together
    high = "{:.6g}".format(1 + SUPPLY_STEP)
    low = "{:.6g}".format(1 - SUPPLY_STEP)
    lines += [f"let high = $level * {high}", f"set high = $&high",
              f"let low = $level * {low}", f"set low = $&low"]
    for code in SENSE_CODES:
        for bit in range(BITS):
            level = "$level" if (code >> bit) & 1 else "0"
            lines.append(f"alter Vdac{bit} dc = {level}")
        for name in ("high", "low"):
            lines += [f"alter Vsupply dc = ${name}", f"alter Vbias dc = ${name}", "op",
                      f'echo "sense {code} {name} $&v(vtune) $&v(vdd)"', "destroy all"]
        lines += ["alter Vsupply dc = $level", "alter Vbias dc = $level"]
    lines += ["alter Venable dc = 0", "op", 'echo "standby $&i(vsupply)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(includes, low=MAJOR):
    edge = EDGE_PS * 1e-3
    high = low + 1
    sources = []
    for bit in range(BITS):
        first, second = code_level(low, bit), code_level(high, bit)
        sources.append(f"Vdac{bit} dac{bit}_source 0 pwl(0 {first} {UP_AT_NS}n {first} "
                       f"{UP_AT_NS + edge}n {second} {DOWN_AT_NS}n {second} {DOWN_AT_NS + edge}n {first})")
        sources.append(f"Rdac{bit} dac{bit}_source dac{bit} 200")
    lines = [f"rdac carry step {low} to {high}", includes, ""] + circuit(sources)
    lines += [
        "",
        ".option method=trap",
        ".control",
        "save v(vtune)",
        f"tran 10p {STOP_NS}n 0 {MAX_STEP_NS}n",
        "set wr_singlescale",
        "option numdgt=7",
        f"wrdata rdac_step_{low}.txt v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def single(text, name):
    found = [value for key, value in SINGLE.findall(text) if key == name]
    if len(found) != 1:
        raise ValueError(f"{name} missing from the transfer run")
    return float(found[0])


def transfer(text):
    found = {}
    for code, volts, amps in LINE.findall(text):
        found[int(code)] = (float(volts), float(amps))
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"{len(missing)} codes missing from the transfer run, first {missing[0]}")
    volts = np.array([found[code][0] for code in range(CODES)])
    amps = np.array([found[code][1] for code in range(CODES)])
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(amps))):
        raise ValueError("transfer run holds a value that is not a number")
    return volts, amps


def step_figures(volts):
    """Figures of a falling transfer curve: code 0 is the top of the range."""
    volts = np.asarray(volts, dtype=float)
    if len(volts) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(volts)}")
    steps = -np.diff(volts)
    lsb = (volts[0] - volts[-1]) / (CODES - 1)
    if not lsb > 0:
        raise ValueError("transfer curve does not fall from code 0 to the last code")
    ideal = volts[0] - lsb * np.arange(CODES)
    return {
        "rdac_hi_v": volts[0],
        "rdac_lo_v": volts[-1],
        "rdac_lsb_mv": lsb * 1e3,
        "rdac_lsb_max_mv": steps.max() * 1e3,
        "rdac_lsb_min_mv": steps.min() * 1e3,
        "rdac_lsb_max_code": float(np.argmax(steps) + 1),
        "rdac_dnl_max_lsb": steps.max() / lsb - 1,
        "rdac_dnl_min_lsb": steps.min() / lsb - 1,
        "rdac_inl_max_lsb": np.abs(volts - ideal).max() / lsb,
        "rdac_nonmonotonic": float(np.sum(steps <= 0)),
        "rdac_dnl_coarse_max_lsb": steps[COARSE - 1::COARSE].max() / lsb - 1,
        "rdac_dnl_coarse_min_lsb": steps[COARSE - 1::COARSE].min() / lsb - 1,
    }


def sensitivity(text):
    """vtune's change per volt of supply at each fixed code, in mV/V."""
    found = {}
    for code, side, volts, supply in SENSE.findall(text):
        found[(int(code), side)] = (float(volts), float(supply))
    figures = {}
    for code in SENSE_CODES:
        if (code, "high") not in found or (code, "low") not in found:
            raise ValueError(f"supply run missing for code {code}")
        (v_high, s_high), (v_low, s_low) = found[(code, "high")], found[(code, "low")]
        if not s_high > s_low:
            raise ValueError(f"supply run for code {code} did not move the supply")
        figures[f"rdac_supply_mv_per_v_{code}"] = (v_high - v_low) / (s_high - s_low) * 1e3
    figures["rdac_supply_mv_per_v_max"] = max(abs(value) for value in figures.values())
    return figures


def settling(time, volts, start, stop, tolerance):
    """Time after start at which volts last leaves tolerance of its value at stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise ValueError("step window holds too few samples")
    t, v = time[window], volts[window]
    outside = np.nonzero(np.abs(v - v[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    settled = t[outside[-1] + 1]
    # a tail shorter than a tenth of the window means the value was still moving
    if t[-1] - settled < 0.1 * (t[-1] - t[0]):
        raise ValueError("output never settles inside the window")
    return settled - start


def glitch(time, volts, start, stop):
    """Peak deviation (mV) and area (mV ns) of the output against its value at stop."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], volts[window]
    if len(t) < 10:
        raise ValueError("step window holds too few samples")
    error = v - v[-1]
    return np.abs(error).max() * 1e3, np.trapezoid(error, t) * 1e12


def carry_figures(time, volts, lsb_mv):
    """Settling, peak and area of both steps of one carry run; the worst of each is kept."""
    tolerance = SETTLE_LSB * lsb_mv * 1e-3
    edges = ((UP_AT_NS, DOWN_AT_NS), (DOWN_AT_NS, STOP_NS))
    settle, peak, area = [], [], []
    for begin, end in edges:
        start = (begin + EDGE_PS * 0.5e-3) * 1e-9
        stop = (end - 1) * 1e-9
        settle.append(settling(time, volts, start, stop, tolerance) * 1e9)
        height, size = glitch(time, volts, start, stop)
        peak.append(height)
        area.append(size)
    return {
        "rdac_settle_ns": max(settle),
        "rdac_glitch_mv": max(peak),
        "rdac_glitch_mvns": max(area, key=abs),
    }


def worst_carry(runs):
    """Worst figures over carry runs given as {low code: carry_figures}, with the code of the worst peak."""
    if not runs:
        raise ValueError("no carry runs")
    codes = sorted(runs)
    worst = max(codes, key=lambda code: runs[code]["rdac_glitch_mv"])
    return {
        "rdac_settle_ns": max(runs[code]["rdac_settle_ns"] for code in codes),
        "rdac_glitch_mv": runs[worst]["rdac_glitch_mv"],
        "rdac_glitch_code": float(worst),
        "rdac_glitch_mvns": max((runs[code]["rdac_glitch_mvns"] for code in codes), key=abs),
    }


def read_step(path):
    """Time and vtune columns of a carry run."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 10 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: not a two-column carry run")
    return data[:, 0], data[:, 1]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/rdac_steps/CORNER)")
    parser.add_argument("--skip-step", action="store_true", help="transfer curve only")
    parser.add_argument("--carries", default=",".join(str(code) for code in CARRIES),
                        help="lower codes of the coarse carries to step (default all seven)")
    args = parser.parse_args(argv)
    carries = [int(code) for code in args.carries.split(",")]
    if any(code not in CARRIES for code in carries):
        parser.error(f"carries must be among {CARRIES}")

    folder, corner, _ = spice.bench_folder("rdac_steps", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)

    text = spice.run(transfer_deck(includes), folder, "rdac_transfer")
    volts, amps = transfer(text)
    vdd = single(text, "supply")
    figures = step_figures(volts)
    figures.update(sensitivity(text))
    figures["rdac_vref_v"] = single(text, "vref")
    figures["rdac_power_uw"] = vdd * np.abs(amps).max() * 1e6
    figures["rdac_standby_uw"] = vdd * abs(single(text, "standby")) * 1e6
    np.savetxt(Path(folder) / "rdac_transfer.txt", np.column_stack([np.arange(CODES), volts]),
               fmt=["%d", "%.9f"], header="code vtune_v")

    runs = {}
    if not args.skip_step:
        for low in carries:
            spice.run(step_deck(includes, low), folder, f"rdac_step_{low}")
            runs[low] = carry_figures(*read_step(Path(folder) / f"rdac_step_{low}.txt"), figures["rdac_lsb_mv"])
        figures.update(worst_carry(runs))

    print(f"corner = {corner}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    for low, found in sorted(runs.items()):
        print(f"carry {low} to {low + 1}: settle {found['rdac_settle_ns']:.4g} ns, "
              f"peak {found['rdac_glitch_mv']:.4g} mV, area {found['rdac_glitch_mvns']:.4g} mV ns")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

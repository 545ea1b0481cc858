#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rdac_steps.py  DAC transfer curve, power and filter settling
#------------------------------------------------------------------------------
"""Solve every rdac code at DC, then step the code, and print the rdac figures."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

BITS = 10
CODES = 1 << BITS
STEP_FROM, STEP_TO = 511, 512
STEP_AT_NS = 20
STOP_NS = 520
EDGE_PS = 40
SETTLE_LSB = 0.5

LINE = re.compile(r"^code\s+(\d+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)
STANDBY = re.compile(r"^standby\s+([-+0-9.eE]+)\s*$", re.MULTILINE)
SUPPLY = re.compile(r"^supply\s+([-+0-9.eE]+)\s*$", re.MULTILINE)


def code_level(code, bit):
    return "{vdd}" if (code >> bit) & 1 else "0"


def circuit(sources):
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "Venable en 0 {vdd}",
        "",
        "* code from the logic's flops",
    ]
    lines += sources
    lines += [
        "",
        "Xdac " + " ".join(f"dac{bit}" for bit in range(BITS)) + " vtune en vdd vss rdac",
        "",
        "* two varactor gates and the route to the tank",
        "Cvtune vtune vss 60f",
    ]
    return lines


def transfer_deck():
    sources = [f"Vdac{bit} dac{bit} 0 0" for bit in range(BITS)]
    lines = ["rdac transfer curve", ""] + circuit(sources)
    lines += ["", "* one LSB is about 0.6 mV, far below the default reltol at 0.5 V",
              ".option reltol=1e-6 vntol=1e-9 abstol=1e-15", ".control", "save v(vtune) i(vsupply) v(vdd)", "op", "let supply = v(vdd)",
              "set level = $&supply", 'echo "supply $&supply"', "destroy all"]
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
    lines += ["alter Venable dc = 0", "op", 'echo "standby $&i(vsupply)"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck():
    edge = EDGE_PS * 1e-3
    sources = []
    for bit in range(BITS):
        before, after = code_level(STEP_FROM, bit), code_level(STEP_TO, bit)
        sources.append(f"Vdac{bit} dac{bit}_source 0 pwl(0 {before} {STEP_AT_NS}n {before} "
                       f"{STEP_AT_NS + edge}n {after})")
        sources.append(f"Rdac{bit} dac{bit}_source dac{bit} 200")
    lines = ["rdac code step", ""] + circuit(sources)
    lines += [
        "",
        ".option method=trap",
        ".control",
        "save v(vtune)",
        f"tran 10p {STOP_NS}n 0 100p",
        "set wr_singlescale",
        "option numdgt=7",
        "wrdata rdac_step.txt v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def single(pattern, text, name):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name} missing from the transfer run")
    return float(found[0])


def transfer(text):
    found = {int(code): (float(volts), float(amps)) for code, volts, amps in LINE.findall(text)}
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"{len(missing)} codes missing from the transfer run, first {missing[0]}")
    volts = np.array([found[code][0] for code in range(CODES)])
    amps = np.array([found[code][1] for code in range(CODES)])
    return volts, amps


def step_figures(volts):
    steps = np.diff(volts)
    lsb = (volts[-1] - volts[0]) / (CODES - 1)
    return {
        "rdac_lo_v": volts[0],
        "rdac_hi_v": volts[-1],
        "rdac_lsb_mv": lsb * 1e3,
        "rdac_lsb_max_mv": steps.max() * 1e3,
        "rdac_lsb_min_mv": steps.min() * 1e3,
        "rdac_lsb_max_code": float(np.argmax(steps) + 1),
        "rdac_dnl_max_lsb": steps.max() / lsb - 1,
        "rdac_inl_max_lsb": np.abs(volts - (volts[0] + lsb * np.arange(CODES))).max() / lsb,
    }


def settling(time, volts, start, tolerance):
    """Time after start at which volts last leaves tolerance of its final value."""
    window = time >= start
    if window.sum() < 10:
        raise ValueError("step window holds too few samples")
    t, v = time[window], volts[window]
    outside = np.nonzero(np.abs(v - v[-1]) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise ValueError("output never settles inside the window")
    return t[outside[-1] + 1] - start


def glitch(time, volts, start):
    """Peak deviation and area of the output against its final value after the step."""
    window = time >= start
    t, v = time[window], volts[window]
    if len(t) < 10:
        raise ValueError("step window holds too few samples")
    error = v - v[-1]
    return np.abs(error).max() * 1e3, np.trapezoid(error, t) * 1e12


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/rdac_steps/CORNER)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header to use instead of the built-in one")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cell netlist to use instead of cells/*.sp")
    args = parser.parse_args(argv)
    args.run = args.run or spice.ROOT / "build" / "runs" / "rdac_steps" / args.corner

    folder = spice.prepare(args.run, args.corner, header=args.header, netlist=args.netlist)

    text = spice.run(spice.with_includes(transfer_deck()), folder, "rdac_transfer")
    volts, amps = transfer(text)
    vdd = single(SUPPLY, text, "supply voltage")
    figures = step_figures(volts)
    figures["rdac_power_uw"] = vdd * np.abs(amps).max() * 1e6
    figures["rdac_standby_uw"] = vdd * abs(single(STANDBY, text, "standby current")) * 1e6

    spice.run(spice.with_includes(step_deck()), folder, "rdac_step")
    data = np.loadtxt(Path(folder) / "rdac_step.txt")
    start = (STEP_AT_NS + EDGE_PS * 0.5e-3) * 1e-9
    tolerance = SETTLE_LSB * figures["rdac_lsb_mv"] * 1e-3
    figures["rdac_settle_ns"] = settling(data[:, 0], data[:, 1], start, tolerance) * 1e9
    figures["rdac_glitch_mv"], figures["rdac_glitch_mvns"] = glitch(data[:, 0], data[:, 1], start)

    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

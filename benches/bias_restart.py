#!/usr/bin/env python3
#------------------------------------------------------------------------------
# bias_restart.py  Bias start-up, standby and restart testbench
#------------------------------------------------------------------------------
"""Toggle the bias enable and print its restart time, power and output current."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

OUTPUTS = ("gblc", "qdl", "qdf", "c2c0", "c2c1", "c2c2", "c2c3", "c2cf", "c2cd")

# Enable timeline (ns)
START_NS = 50
SLEEP_NS = 450
WAKE_NS = 650
STOP_NS = 1000
EDGE_PS = 40
SETTLE_TOLERANCE = 0.01


def deck():
    lines = ["bias restart testbench", ""]
    lines += [
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "",
        "* enable from a logic gate",
        f"Venable enable_source 0 pwl(0 0 {START_NS}n 0 "
        f"{START_NS * 1000 + EDGE_PS}p {{vdd}} {SLEEP_NS}n {{vdd}} {SLEEP_NS * 1000 + EDGE_PS}p 0 "
        f"{WAKE_NS}n 0 {WAKE_NS * 1000 + EDGE_PS}p {{vdd}})",
        "Renable enable_source en 200",
        "Cenable en vss 5f",
        "",
        "Xbias en " + " ".join(f"ibias_{name}" for name in OUTPUTS) + " vref vdd vss bias",
        "",
        "* tank centre tap on vref",
        "XRcentre vref centre vss rppd w=1u l=3.6u",
        "XCcentre centre vss cap_cmim w=26u l=26u",
        "",
        "* consumer diodes, each with 50 fF for its mirror gates and the route",
    ]
    for name in OUTPUTS:
        lines += [
            f"Vsense_{name} ibias_{name} load_{name} 0",
            f"XNload_{name} load_{name} load_{name} vss vss sg13_lv_nmos w=10u l=0.5u ng=2 "
            "as=3.4p ad=1.9p ps=21.4u pd=10.8u",
            f"Cload_{name} load_{name} vss 50f",
        ]
    saves = ["i(vsupply)", "v(vdd)"] + [f"i(vsense_{name})" for name in OUTPUTS]
    lines += [
        "",
        ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38",
        ".option method=trap",
        ".control",
        "save " + " ".join(saves),
        f"tran 10p {STOP_NS}n 0 50p",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "wrdata bias_restart.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def settling_time(time, current, start, stop, tolerance=SETTLE_TOLERANCE):
    """Time after start at which current last leaves tolerance of its value at stop."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 10:
        raise ValueError("settling window holds too few samples")
    t, i = time[window], current[window]
    final = i[-1]
    if not np.isfinite(final) or abs(final) <= 0:
        raise ValueError("no final current to settle to")
    outside = np.nonzero(np.abs(i / final - 1) > tolerance)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise ValueError("current never settles inside the window")
    return t[outside[-1] + 1] - start


def average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


def measure(path):
    rows = path.read_text().split("\n")
    names = [name.lower() for name in rows[0].split()]
    data = np.array([list(map(float, row.split())) for row in rows[1:] if row.strip()])
    column = {name: data[:, index] for index, name in enumerate(names)}
    time = data[:, 0]
    vdd = column["v(vdd)"].mean()
    outputs = np.array([column[f"i(vsense_{name})"] for name in OUTPUTS])

    start = START_NS * 1e-9 + EDGE_PS * 0.5e-12
    wake = WAKE_NS * 1e-9 + EDGE_PS * 0.5e-12
    start_ns = max(settling_time(time, current, start, SLEEP_NS * 1e-9) for current in outputs) * 1e9
    restart_ns = max(settling_time(time, current, wake, STOP_NS * 1e-9) for current in outputs) * 1e9

    active = (SLEEP_NS - 40) * 1e-9, (SLEEP_NS - 5) * 1e-9
    sleep = (WAKE_NS - 40) * 1e-9, (WAKE_NS - 5) * 1e-9
    supply = -column["i(vsupply)"]
    delivered = np.array([average(time, current, *active) for current in outputs])
    total_uw = vdd * average(time, supply, *active) * 1e6
    return {
        "bias_restart_ns": restart_ns,
        "bias_start_ns": start_ns,
        "bias_power_uw": total_uw - vdd * delivered.sum() * 1e6,
        "bias_total_uw": total_uw,
        "bias_standby_uw": vdd * average(time, supply, *sleep) * 1e6,
        "bias_out_ua": delivered.mean() * 1e6,
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/bias_restart/CORNER)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header to use instead of the built-in one")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="cell netlist to use instead of cells/*.sp")
    args = parser.parse_args(argv)
    args.run = args.run or spice.ROOT / "build" / "runs" / "bias_restart" / args.corner

    folder = spice.prepare(args.run, args.corner, header=args.header, netlist=args.netlist)
    spice.run(spice.with_includes(deck()), folder, "bias_restart")
    figures = measure(Path(folder) / "bias_restart.txt")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

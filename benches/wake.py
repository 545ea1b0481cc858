#!/usr/bin/env python3
#------------------------------------------------------------------------------
# wake.py  vtune and the tank's DC through 10 us of standby
#------------------------------------------------------------------------------
"""Run bias, rdac and vco into standby and out again, and print how far vtune and the centre tap moved."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_restart  # noqa: E402
import spice  # noqa: E402

LEAVES = ["bias", "rdac", "gblc", "tank", "injpair", "quaddiv"]
OUTPUTS = ("gblc", "qdl", "qdf", "c2c0", "c2c1", "c2c2", "c2c3", "c2cf", "c2cd")
BAND = 7
DAC = 512

# Timeline (ns)
SLEEP_NS = 60
WAKE_NS = SLEEP_NS + 10_000
STOP_NS = WAKE_NS + 100
EDGE_PS = 40
BEFORE_NS = 10           # vtune before standby is averaged over this window
HOLD_NS = 2000           # standby is judged from here, once the idle tank has settled
RELOCK_NS = 100          # deviation after wake is judged over this window
MAX_STEP = "1n"          # idle standby only; the oscillating windows are held to FINE_STEP_PS
FINE_STEP_PS = 5


def levels(code, width):
    return ["{vdd}" if (code >> bit) & 1 else "0" for bit in range(width)]


def step_marks():
    """A PWL source whose corners cap the time step at FINE_STEP_PS while the oscillator runs."""
    points = []
    for start, stop in ((0, SLEEP_NS + 5), (WAKE_NS, STOP_NS)):
        count = int((stop - start) * 1000 / FINE_STEP_PS)
        for index in range(count + 1):
            points.append(f"{start + index * FINE_STEP_PS * 1e-3:.4f}n {index % 2}m")
    rows = []
    for first in range(0, len(points), 8):
        rows.append("+ " + " ".join(points[first:first + 8]))
    return ["Vmarks marks 0 pwl("] + rows + ["+ )", "Rmarks marks 0 1meg"]


def deck(includes):
    edge = EDGE_PS * 1e-3
    lines = ["wake from standby: bias, rdac and vco", includes, ""]
    lines += [
        "Vsupply vdd 0 {vdd}",
        "Vground vss 0 0",
        "",
        "* standby from the logic's enable: active, standby for 10 us, active",
        f"Venable enable_source 0 pwl(0 {{vdd}} {SLEEP_NS}n {{vdd}} {SLEEP_NS + edge}n 0 "
        f"{WAKE_NS}n 0 {WAKE_NS + edge}n {{vdd}})",
        "Renable enable_source en 200",
        "",
        "* codes held through 1 kOhm",
    ]
    band = ["{vdd}" if bit < BAND else "0" for bit in range(15)]
    lines += [f"Rband{bit} band{bit} band_level{bit} 1k" for bit in range(15)]
    lines += [f"Vband{bit} band_level{bit} 0 {level}" for bit, level in enumerate(band)]
    lines += [f"Rdac{bit} dac{bit} dac_level{bit} 1k" for bit in range(10)]
    lines += [f"Vdac{bit} dac_level{bit} 0 {level}" for bit, level in enumerate(levels(DAC, 10))]
    lines += [
        "",
        "* injection held off by the pulse generator's output stage",
        "Rinj inj 0 100",
        "",
        "* a 40 ps differential kick starts the oscillator, as in the oscillator bench,",
        "* at the start and again once the bias has restarted after wake",
        f"Ikick tank_n tank_p pwl(0 0 20p 0 30p 5m 50p 5m 60p 0 {WAKE_NS + 25}n 0 {WAKE_NS + 25.01}n 5m "
        f"{WAKE_NS + 25.03}n 5m {WAKE_NS + 25.04}n 0)",
        "",
        "Xbias en " + " ".join(f"ibias_{name}" for name in OUTPUTS) + " vref vdd vss bias",
        "Xdac " + " ".join(f"dac{bit}" for bit in range(10)) + " vtune vref en vdd vss rdac",
        "Xvco tank_p tank_n " + " ".join(f"band{bit}" for bit in range(15))
        + " vtune vref inj ibias_gblc en vdd vss vco",
        "",
        "* both dividers on the tank, outputs loaded by their buffers' inputs",
        "Xlane tank_p tank_n lane_ip lane_in lane_qp lane_qn ibias_qdl en vdd vss quaddiv",
        "Xfeed tank_p tank_n feed_ip feed_in feed_qp feed_qn ibias_qdf en vdd vss quaddiv",
    ]
    for node in ("lane_ip", "lane_in", "lane_qp", "lane_qn", "feed_ip", "feed_in", "feed_qp", "feed_qn"):
        lines.append(f"C{node} {node} vss 20f")
    lines += [
        "",
        "* the lane and feedback buffers only terminate their bias lines",
    ]
    for name in ("c2c0", "c2c1", "c2c2", "c2c3", "c2cf", "c2cd"):
        lines.append(f"XNload_{name} ibias_{name} ibias_{name} vss vss sg13_lv_nmos w=4u l=0.26u ng=1 "
                     "as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    lines += ["", "* time-step marks"] + step_marks()
    saves = ["v(vtune)", "v(xvco.ct)", "v(tank_p)", "v(tank_n)", "v(vref)"]
    lines += [
        "",
        ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38",
        "* Gear, with the step held to 5 ps while the oscillator runs and free in idle",
        "* standby, because a 1 ns maximum step failed to converge at fast and a 5 ps one",
        "* makes 10 us of standby too long. No frequency is read from this run.",
        ".option method=gear",
        ".control",
        "save " + " ".join(saves),
        f"tran 2p {STOP_NS}n 0 {MAX_STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "wrdata wake.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def window_average(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError("averaging window holds too few samples")
    return np.trapezoid(value[window], time[window]) / (time[window][-1] - time[window][0])


def value_at(time, value, moment):
    if not time[0] <= moment <= time[-1]:
        raise ValueError("moment lies outside the run")
    return float(np.interp(moment, time, value))


def largest_deviation(time, value, reference, start, stop):
    """Signed value of the largest departure from reference inside the window."""
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError("deviation window holds too few samples")
    error = value[window] - reference
    return float(error[np.argmax(np.abs(error))])


def swing(time, value, start, stop):
    window = (time >= start) & (time <= stop)
    if window.sum() < 3:
        raise ValueError("swing window holds too few samples")
    return float(value[window].max() - value[window].min())


def figures(columns):
    for name in ("time", "v(vtune)", "v(xvco.ct)", "v(tank_p)", "v(tank_n)"):
        if name not in columns:
            raise ValueError(f"{name} missing from the wake run")
    time = columns["time"]
    vtune, centre = columns["v(vtune)"], columns["v(xvco.ct)"]
    differential = columns["v(tank_p)"] - columns["v(tank_n)"]
    sleep, wake, stop = SLEEP_NS * 1e-9, (WAKE_NS + EDGE_PS * 0.5e-3) * 1e-9, STOP_NS * 1e-9
    before = window_average(time, vtune, sleep - BEFORE_NS * 1e-9, sleep)
    centre_before = window_average(time, centre, sleep - BEFORE_NS * 1e-9, sleep)
    held = sleep + HOLD_NS * 1e-9
    return {
        "wake_vtune_before_v": before,
        "wake_vtune_hold_mv": (value_at(time, vtune, wake) - value_at(time, vtune, held)) * 1e3,
        "wake_vtune_step_mv": (value_at(time, vtune, wake) - before) * 1e3,
        "wake_vtune_relock_mv": largest_deviation(time, vtune, before, wake, wake + RELOCK_NS * 1e-9) * 1e3,
        "wake_vtune_late_mv": (window_average(time, vtune, stop - BEFORE_NS * 1e-9, stop) - before) * 1e3,
        "wake_centre_step_mv": (value_at(time, centre, wake) - centre_before) * 1e3,
        "wake_swing_before_v": swing(time, differential, sleep - BEFORE_NS * 1e-9, sleep),
        "wake_swing_after_v": swing(time, differential, stop - 10e-9, stop),
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder (default build/runs/wake/CORNER)")
    args = parser.parse_args(argv)

    folder, corner, _ = spice.bench_folder("wake", args.corner, LEAVES, args.run)
    spice.run(deck(spice.includes(folder)), folder, "wake")
    found = figures(bias_restart.read_table(Path(folder) / "wake.txt"))

    print(f"corner = {corner}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

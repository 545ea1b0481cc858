#!/usr/bin/env python3
#------------------------------------------------------------------------------
# quad.py  Lane quadrature and duty at 2 GHz
#------------------------------------------------------------------------------
"""Quadrature spacing and duty cycle of the four lane clocks.

The lane quaddiv and its four cml2cmos buffers, each into 60 fF of cap_cmim, are
driven from a tank-like source at 4.0 GHz, and the lane clocks' crossings of half
the supply give the spacing and duty figures.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Bench plan
# ------------------------------------------------------------------------------
F_TANK = 4.0e9
TANK_DC = 0.30              # centre tap, from the bias block's reference
SOURCE_R = 1e3              # each side of the drive
SWING_TOLERANCE = 0.05      # largest miss of the tank's differential peak
TANK_C_DIFF = 0.44e-12      # tunes the coil and the divider's input to F_TANK
CT_R = 1e3
MAX_STEP = 5e-12            # the loop run's maximum step
STOP = 40e-9
WINDOW = 5e-9               # last lane cycles that are judged
STEADY_DEG = 0.5            # largest drift of a spacing across the window
LANE_LOAD = "cap_cmim w=6.27u l=6.27u"
LANES = ("clk0", "clk90", "clk180", "clk270")
LEAVES = ("quaddiv", "cml2cmos", "bias")
OTHER_BIAS = ("gblc", "qdf", "c2cf", "c2cd")

# The oscillator bench's differential amplitude in its operating band (schematic).
# A crossing takes the figure of the main corner with its process, because the
# oscillator bench printed none there.
TANK_PEAK = {
    "tt":             1.28,
    "slow":           0.87,
    "fast":           1.54,
    "slow_cold":      0.87,
    "ss_passive_bcs": 0.87,
    "fast_hot_low":   1.54,
    "ff_passive_wcs": 1.54,
}

# Source peak for each volt of tank peak, from the nominal runs at each corner on
# the extracted quaddiv (the schematic's ratios scaled by the tank peak that each
# run printed). The divider's input loads the tank differently at each corner.
# fast_hot_low has no run of its own and takes the fast corner's scaling.
DRIVE_RATIO = {
    "tt":             1.712,
    "slow":           2.009,
    "fast":           1.459,
    "slow_cold":      1.443,
    "ss_passive_bcs": 2.009,
    "fast_hot_low":   1.924,
    "ff_passive_wcs": 1.459,
}

PROBES = LANES + ("ckp", "ckn", "ip", "in", "qp", "qn", "xdut.tailm", "xdut.tails")
SUPPLIES = ("vquad", "vbuf0", "vbuf90", "vbuf180", "vbuf270")
INPUTS = ("vckp", "vckn")


# ------------------------------------------------------------------------------
# Lane measurements
# ------------------------------------------------------------------------------

def lane_edges(time, waves, level):
    """Rising and falling crossings of each lane clock at one level."""
    edges = {}
    for lane in LANES:
        if lane not in waves:
            raise MeasureError(f"no waveform of {lane}")
        edges[lane] = (measure.crossings(time, waves[lane], level, "rise"),
                       measure.crossings(time, waves[lane], level, "fall"))
    return edges


def lane_figures(edges, start, stop, period):
    """Spacing error and duty of the four lanes between start and stop.

    edges: rising and falling crossings of each lane, as lane_edges gives them.
    period: the expected lane period. Each spacing runs from a rising edge of one
    lane to the next rising edge of the lane 90 degrees later, and is averaged over
    the window; so is each lane's high time.
    """
    cycles = int(round((stop - start) / period))
    if cycles < 3:
        raise MeasureError("the window holds fewer than three lane cycles")
    rises = {}
    for lane in LANES:
        r = edges[lane][0]
        rises[lane] = r[(r >= start) & (r < stop)]
        if abs(rises[lane].size - cycles) > 1:
            raise MeasureError(f"{lane} has {rises[lane].size} rising edges in a window of {cycles} cycles")
    measured = np.diff(rises["clk0"]).mean()
    if abs(measured / period - 1) > 0.01:
        raise MeasureError(f"lane period {measured * 1e12:.2f} ps against {period * 1e12:.2f} ps")

    spacing = []
    for lane, later in zip(LANES, LANES[1:] + LANES[:1]):
        steps = []
        for edge in rises[lane][:-1]:
            after = edges[later][0][edges[later][0] > edge]
            if after.size == 0:
                raise MeasureError(f"no {later} rising edge after {lane} at {edge:.4g} s")
            steps.append((after[0] - edge) / measured * 360.0)
        if np.ptp(steps) > STEADY_DEG:
            raise MeasureError(f"{lane} to {later} spacing drifts {np.ptp(steps):.2f} degrees in the window")
        spacing.append(float(np.mean(steps)) - 90.0)

    duty = []
    for lane in LANES:
        highs = []
        for edge in rises[lane][:-1]:
            falls = edges[lane][1][edges[lane][1] > edge]
            if falls.size == 0 or falls[0] - edge > measured:
                raise MeasureError(f"{lane} has no falling edge within a period of {edge:.4g} s")
            highs.append((falls[0] - edge) / measured * 100.0)
        duty.append(float(np.mean(highs)))

    return {
        "quad_err_deg": max(abs(error) for error in spacing),
        "duty_min_pct": min(duty),
        "duty_max_pct": max(duty),
        "spacing_err_deg": spacing,
        "duty_pct": duty,
        "lane_period_ps": measured * 1e12,
    }


def input_load(time, voltage, current, frequency):
    """Parallel C and R that draw the current's fundamental from the voltage's."""
    time, voltage = measure._checked(time, voltage)
    current = np.asarray(current, dtype=float)
    phasor = np.exp(-2j * np.pi * frequency * time)
    admittance = np.trapezoid(current * phasor, time) / np.trapezoid(voltage * phasor, time)
    if admittance.real <= 0 or admittance.imag <= 0:
        raise MeasureError("the input is not a lossy capacitance")
    return admittance.imag / (2 * np.pi * frequency), 1 / admittance.real


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def supplies(vdd):
    """Supplies of the divider, each lane buffer and the bias block, and the enable."""
    return [
        "* supplies",
        f"vquad   vq       0  {vdd}",
        f"vbuf0   vb0      0  {vdd}",
        f"vbuf90  vb90     0  {vdd}",
        f"vbuf180 vb180    0  {vdd}",
        f"vbuf270 vb270    0  {vdd}",
        f"vbias   vbs      0  {vdd}",
        f"ven     en_s     0  {vdd}",
        "ren     en_s     en  1k",
    ]


def bias_block(vref_load=True):
    """The bias block with the loop deck's nodeset, its other outputs on diodes."""
    lines = ["* bias",
             "xbias   en ib_gblc ib_qdl ib_qdf ib_c2c0 ib_c2c1 ib_c2c2 ib_c2c3 ib_c2cf ib_c2cd vref vbs 0 bias"]
    if vref_load:
        lines.append("cw_vref vref 0 5f")
    lines.append(".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38")
    lines += [f"xdummy_{name} ib_{name} ib_{name} 0 0 sg13_lv_nmos w=4u l=0.26u as=1.36p ad=1.36p "
              "ps=8.68u pd=8.68u" for name in OTHER_BIAS]
    return lines


def drive(tank_capacitor):
    """Source resistors into the coil and tank capacitor, and the centre tap."""
    return [
        f"rtp     tank_ps  tank_p  {SOURCE_R:.6g}",
        f"rtn     tank_ns  tank_n  {SOURCE_R:.6g}",
        "xcoil   tank_p   tank_n  ct  coil",
        tank_capacitor,
        f"vct     ct_s     0  {TANK_DC}",
        f"rct     ct_s     ct  {CT_R:.6g}",
        "xcct    ct       0  cap_cmim w=36u l=36u",
        "vckp    tank_p   ckp  0",
        "vckn    tank_n   ckn  0",
    ]


def divider_and_lanes(wire_loads=True):
    """The quaddiv and its four lane buffers, each into its lane load."""
    lines = [
        "* divider and lane buffers",
        "xdut    ckp ckn ip in qp qn ib_qdl en vq 0 quaddiv",
        "xbuf0   ip  in  clk0   ib_c2c0 en vb0   0 cml2cmos",
        "xbuf90  qp  qn  clk90  ib_c2c1 en vb90  0 cml2cmos",
        "xbuf180 in  ip  clk180 ib_c2c2 en vb180 0 cml2cmos",
        "xbuf270 qn  qp  clk270 ib_c2c3 en vb270 0 cml2cmos",
    ]
    if wire_loads:
        lines += [f"cw_{net}   {net}  0  6f" for net in ("ip", "in", "qp", "qn")]
    return lines + [f"xload_{lane} {lane} 0 {LANE_LOAD}" for lane in LANES]


def deck(vdd, includes, source_peak, kick=0.05):
    """Tank-like source, lane quaddiv and four loaded lane buffers."""
    lines = [
        "quad  lane quadrature and duty at 2 GHz",
        includes,
        "",
        *supplies(vdd),
        "",
        "* tank-like source",
        f"vtp     tank_ps  0  sin({TANK_DC} {source_peak:.4f} {F_TANK:.6g} 0 0 0)",
        f"vtn     tank_ns  0  sin({TANK_DC} {source_peak:.4f} {F_TANK:.6g} 0 0 180)",
        *drive(f"ctank   tank_p   tank_n  {TANK_C_DIFF:.6g}"),
        "",
        *bias_block(),
        "",
        *divider_and_lanes(),
    ]
    start = vdd - 0.3
    lines += [
        "",
        "* analysis",
        "* A noiseless divider can stay balanced for tens of ns. A small kick starts it",
        "* without leaving a large charge on the buffers' coupling capacitors.",
        f".ic v(ip)={start + kick / 2:.4f} v(in)={start - kick / 2:.4f}",
        ".option method=trap",
        ".control",
        f"tran 1p {STOP:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata quad.txt " + " ".join(f"v({probe})" for probe in PROBES) + " " +
        " ".join(f"i({source})" for source in SUPPLIES + INPUTS),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_waves(path):
    """Columns of a wrdata file by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 10:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0].split()
    try:
        data = np.array([[float(item) for item in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header")
    return {name: data[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(waves, vdd):
    time = waves["time"]
    lanes = {lane: waves[f"v({lane})"] for lane in LANES}
    start, stop = STOP - WINDOW, STOP
    found = lane_figures(lane_edges(time, lanes, vdd / 2), start, stop, 2 / F_TANK)

    keep = time >= start
    tails = [waves[f"v(xdut.{tail})"][keep] for tail in ("tailm", "tails")]
    found["tail_avg_v"] = min(tail.mean() for tail in tails)
    found["tail_min_v"] = min(tail.min() for tail in tails)
    tank = waves["v(ckp)"][keep] - waves["v(ckn)"][keep]
    found["tank_peak_mv"] = 0.5 * (tank.max() - tank.min()) * 1e3
    output = waves["v(ip)"][keep] - waves["v(in)"][keep]
    found["quaddiv_peak_mv"] = 0.5 * (output.max() - output.min()) * 1e3
    load = input_load(time[keep], waves["v(ckp)"][keep], waves["i(vckp)"][keep], F_TANK)
    found["input_c_ff"] = load[0] * 1e15
    found["input_r_kohm"] = load[1] * 1e-3
    found["p_quaddiv_mw"] = measure.average_power(time, waves["i(vquad)"], vdd, start, stop) * 1e3
    found["p_lane_max_mw"] = max(measure.average_power(time, waves[f"i({source})"], vdd, start, stop)
                                 for source in SUPPLIES[1:]) * 1e3
    return found


def drive_corner(corner):
    """Name in spice.CORNERS of the corner that signoff runs, its temperature and supply
    included, so that a row at another temperature takes that crossing's drive."""
    if not os.environ.get("SIGNOFF_DIR"):
        return corner
    process = os.environ.get("SIGNOFF_PROCESS")
    vdd = os.environ.get("SIGNOFF_VDD")
    temp = os.environ.get("SIGNOFF_TEMP")
    if process is None or vdd is None or temp is None:
        raise MeasureError("signoff gave no process, supply or temperature")
    for name, values in spice.CORNERS.items():
        if (values["process"] == process and abs(values["vdd"] - float(vdd)) < 1e-6
                and abs(values["temp"] - float(temp)) < 1e-6
                and (name == corner or name not in ("tt", "slow", "fast"))):
            return name
    raise MeasureError(f"no drive for {process} at {vdd} V and {temp} C")


def check_swing(found, corner):
    """Stop when the tank's peak misses the oscillator's own amplitude."""
    target = TANK_PEAK[corner] * 1e3
    if abs(found["tank_peak_mv"] / target - 1) > SWING_TOLERANCE:
        raise MeasureError(f"tank peak {found['tank_peak_mv']:.0f} mV against {target:.0f} mV at {corner}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder of a hand run (default build/runs/quad/CORNER)")
    args = parser.parse_args(argv)

    folder, corner, vdd = spice.bench_folder("quad", args.corner, LEAVES, args.run)
    drive = drive_corner(corner)
    peak = TANK_PEAK[drive] * DRIVE_RATIO[drive]
    text = spice.run(deck(vdd, spice.includes(folder), peak), folder, name="quad")
    found = figures(read_waves(folder / "quad.txt"), vdd)
    check_swing(found, drive)

    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    steps = re.search(r"Transient timepoints\s*=\s*([0-9]+)", text)
    if cpu and steps:
        print(f"quad at {corner} ({drive} drive): cpu {float(cpu.group(1)):.1f} s, {steps.group(1)} steps")
    for lane, error, duty in zip(LANES, found.pop("spacing_err_deg"), found.pop("duty_pct")):
        print(f"{lane}: spacing error to the next lane {error:+.3f} deg, duty {duty:.3f} %")
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (MeasureError, spice.SimulationError) as error:
        print(f"quad: {error}", file=sys.stderr)
        sys.exit(1)

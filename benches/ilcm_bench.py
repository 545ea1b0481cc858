#!/usr/bin/env python3
#------------------------------------------------------------------------------
# ilcm_bench.py  Block runs, loop run and figures of one corner
#------------------------------------------------------------------------------
"""The bench script of the loop and the model.

Role loop: simulate the blocks at the corner, find the codes that put the loop near
lock, run the whole transistor deck with the logic in d_cosim, and print its figures.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
PARENTS = ("coil", "vco", "div32", "ilcm")

# ------------------------------------------------------------------------------
# Loop plan
# ------------------------------------------------------------------------------
F_REF = 125e6
T_REF = 1 / F_REF
MULTIPLE = 32
F_TARGET = MULTIPLE * F_REF
DF_PRESET = 2e6            # free-running offset at the start of the loop run
STEP_PS = 20.0             # reference phase step
MAX_STEP = 5e-12           # 50 steps per 4 GHz cycle
REF_EDGE = 40e-12          # reference rise and fall, 10 to 90 %
REF_R = 50                 # reference source impedance
FIRST_EDGE = 2e-9          # first reference rising edge
CYCLES = 40                # reference cycles of the loop run
PROBE_CYCLES = 14          # reference cycles of the alignment run
STEP_CYCLE = 12            # cycle at which the reference steps
MEASURED = 10              # last cycles judged for lock_err_ps
LANE_LOAD = 60e-15

LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "tspc16", "dtc",
          "bbpd", "rdac", "bias")
BENCH_CELL = "gblc"        # the cell that signoff/ilcm.toml names for the loop bench


@dataclass
class Run:
    """A corner's run folder and the files that every deck includes."""
    folder: Path
    corner: str
    vdd: float
    records: list = field(default_factory=list)

    def includes(self):
        """The corner, signoff's netlist, every other leaf and the parents."""
        given = set(re.findall(r"^\.subckt\s+(\S+)", (self.folder / "cells.spice").read_text(),
                               re.IGNORECASE | re.MULTILINE))
        lines = [".include header.spice", ".include cells.spice"]
        lines += [f".include {ROOT / 'cells' / (name + '.sp')}" for name in LEAVES + PARENTS
                  if name not in given]
        lines.append(f".include {spice.STDCELLS}")
        return "\n".join(lines)

    def simulate(self, deck, name):
        text = spice.run(deck, self.folder, name=name)
        self.record(name, text)
        return text

    def record(self, name, text=None):
        """CPU time and step count of a run, from its log."""
        if text is None:
            text = (self.folder / f"{name}.log").read_text(errors="replace")
        cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
        steps = re.search(r"Transient timepoints\s*=\s*([0-9]+)", text)
        self.records.append((name, float(cpu.group(1)) if cpu else float("nan"),
                             int(steps.group(1)) if steps else 0))


def setup(corner, folder=None):
    """Run folder from signoff's environment, or a hand run's own."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", corner)
        spice.prepare(folder, header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        folder = Path(folder) if folder else ROOT / "build" / "runs" / "loop" / corner
        if folder.exists():
            shutil.rmtree(folder)
        spice.prepare(folder, corner)
        (folder / "cells.spice").write_text((ROOT / "cells" / f"{BENCH_CELL}.sp").read_text())
        vdd = spice.CORNERS[corner]["vdd"]
    return Run(folder=folder, corner=corner, vdd=vdd)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def thermometer(band):
    return [1 if index < band else 0 for index in range(15)]


def pins(prefix, levels, vdd, node=None):
    """Bench drivers for static code pins, each through a source resistor."""
    lines = []
    for index, level in enumerate(levels):
        pin = f"{node or prefix}{index}"
        lines.append(f"v_{pin} {pin}_s 0 {level * vdd:.4g}")
        lines.append(f"r_{pin} {pin}_s {pin} 1k")
    return lines


def read_table(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10:
        raise measure.MeasureError(f"{path}: too few rows")
    return data


# ------------------------------------------------------------------------------
# Front-end runs
# ------------------------------------------------------------------------------
# The front end is the IP less rdac, dtc, bbpd and the logic: the oscillator with
# every load that the tank sees in the loop, the pulse generator and both dividers.
# vtune comes from a bench source through the rdac's own output network.
VTUNE_LOW, VTUNE_MID, VTUNE_HIGH = 0.05, 0.28, 0.50
TUNE_STOP = 30e-9


def front_deck(run, band, vtune, name, cycles=None, release_edge=None, wcode=1):
    """Tuning run (no pulses, div held) or, with cycles, an injected run whose divider
    is released on a reference edge as the logic does."""
    injected = cycles is not None
    stop = FIRST_EDGE + cycles * T_REF if injected else TUNE_STOP
    ref = reference_pwl(cycles, STEP_EDGE, STEP_PS * 1e-12) if injected else reference_pwl(2, None, 0.0)
    lines = [
        "ilcm front-end run",
        run.includes(),
        ".option method=trap",
        f"vsup vdd 0 {run.vdd}",
        "vref ref_s 0 pwl(" + " ".join(f"{t:.6g} {v * run.vdd:.4g}" for t, v in ref) + ")",
        f"rref ref_s ref {REF_R}",
        f"ven en_s 0 {run.vdd}",
        "ren en_s en 1k",
        "xbias en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3",
        "+ ibias_c2cf ibias_c2cd vref vdd 0 bias",
        "xvco tank_p tank_n " + " ".join(f"band{i}" for i in range(15)) +
        " vtune vref inj ibias_gblc en vdd 0 vco",
        "xpulse ref wcode0 wcode1 inj_en inj vdd 0 pulsegen",
        "xquad tank_p tank_n lane_ip lane_in lane_qp lane_qn ibias_qdl en vdd 0 quaddiv",
        "xlane0 lane_ip lane_in clk0 ibias_c2c0 en vdd 0 cml2cmos",
        "xlane90 lane_qp lane_qn clk90 ibias_c2c1 en vdd 0 cml2cmos",
        "xlane180 lane_in lane_ip clk180 ibias_c2c2 en vdd 0 cml2cmos",
        "xlane270 lane_qn lane_qp clk270 ibias_c2c3 en vdd 0 cml2cmos",
        "xdiv tank_p tank_n slip div_rst div cnt ibias_qdf ibias_c2cf ibias_c2cd en vdd 0 div32",
        "* wire loads as in the ilcm top",
        "cw_tank_p tank_p 0 12f", "cw_tank_n tank_n 0 12f", "cw_inj inj 0 4f",
        "cw_lane_ip lane_ip 0 6f", "cw_lane_in lane_in 0 6f", "cw_lane_qp lane_qp 0 6f",
        "cw_lane_qn lane_qn 0 6f",
        "* lane loads and the detector's load on div",
        "ccnt cnt 0 5f", "cdiv div 0 3f",
        "* vtune through the rdac's output network",
        f"vvt vt_s 0 {vtune:.5g}",
        "xrvt vt_s vtune 0 rppd w=0.5u l=19.1u",
        "xcvt vtune 0 cap_cmim w=25.8u l=25.8u",
    ]
    lines += [f"xload_{lane} {lane} 0 cap_cmim w=6.27u l=6.27u" for lane in LANES]
    lines += pins("band", thermometer(band), run.vdd)
    lines += pins("wcode", bits(wcode, 2), run.vdd)
    lines += ["vslip slip 0 0", f"vinjen inj_en_s 0 {run.vdd if injected else 0}", "rinjen inj_en_s inj_en 1k"]
    if injected:
        # released 1 ps after the reference crossing, through a 20 ps ramp and a kit
        # inverter, as the logic's bridge and driver do
        edge = FIRST_EDGE + release_edge * T_REF + 0.5 * REF_EDGE / 0.8 + 1e-12
        edge += STEP_PS * 1e-12 if release_edge >= STEP_EDGE else 0.0
        lines += [f"vrst rst_b 0 pwl(0 0 {edge:.6g} 0 {edge + 20e-12:.6g} {run.vdd})",
                  "xdrv_rst div_rst rst_b vdd 0 sg13g2_inv_1"]
    else:
        lines += [f"vrst div_rst 0 {run.vdd}"]
    lines += [
        "* a noiseless quaddiv can sit balanced for tens of ns without a start",
        f".ic v(tank_p)=0.62 v(tank_n)=0.58 v(vtune)={vtune:.5g}",
        ".ic v(lane_ip)=1.2 v(lane_in)=0.8 v(xdiv.ip)=1.2 v(xdiv.in)=0.8",
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(tank_p) - v(tank_n)",
        f"wrdata {name}.txt diff v(inj) v(ref) v(div) i(vsup)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def oscillator_frequency(path, start):
    data = read_table(path)
    time, diff = data[:, 0], data[:, 1]
    keep = time >= start
    rises = measure.crossings(time[keep], diff[keep], 0.0, "rise")
    if rises.size < 10:
        raise measure.MeasureError(f"{path}: the oscillator gave {rises.size} crossings")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    amplitude = 0.5 * (diff[keep].max() - diff[keep].min())
    return 1 / period, amplitude


def frequency(run, band, vtune):
    name = f"tune_b{band}_v{int(round(vtune * 1e4))}"
    run.simulate(front_deck(run, band, vtune, name), name)
    return oscillator_frequency(run.folder / f"{name}.txt", start=TUNE_STOP - 12e-9)[0]


def tune(run, target):
    """Band from the two ends of the bank, then vtune by secant steps within it."""
    ends = {0: frequency(run, 0, VTUNE_MID), 15: frequency(run, 15, VTUNE_MID)}
    # 1/f^2 grows linearly with the switched-in capacitance
    inverse = {band: 1 / f ** 2 for band, f in ends.items()}
    guess = (1 / target ** 2 - inverse[0]) / (inverse[15] - inverse[0]) * 15
    band = min(max(int(round(guess)), 0), 15)
    for _ in range(3):
        low, high = frequency(run, band, VTUNE_LOW), frequency(run, band, VTUNE_HIGH)
        if low > target and band < 15:
            band += 1
        elif high < target and band > 0:
            band -= 1
        else:
            break
    if not low <= target <= high:
        raise measure.MeasureError(f"no band holds {target / 1e9:.4f} GHz: band {band} spans "
                                   f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    points = {VTUNE_LOW: low, VTUNE_HIGH: high}
    for _ in range(4):
        below = max(v for v in points if points[v] <= target)
        above = min(v for v in points if points[v] >= target)
        vtune = below + (target - points[below]) * (above - below) / (points[above] - points[below])
        points[vtune] = frequency(run, band, vtune)
        if abs(points[vtune] - target) < 0.2e6:
            break
    vtune = min(points, key=lambda v: abs(points[v] - target))
    ordered = sorted(points)
    slope = (points[ordered[-1]] - points[ordered[0]]) / (ordered[-1] - ordered[0])
    return band, vtune, points[vtune], slope


# ------------------------------------------------------------------------------
# DAC code
# ------------------------------------------------------------------------------

def rdac_output(run, code):
    name = f"rdac_{code}"
    deck = "\n".join([
        "ilcm rdac operating point",
        run.includes(),
        f"vsup vdd 0 {run.vdd}",
        f"ven en 0 {run.vdd}",
        "xrdac " + " ".join(f"dac{i}" for i in range(10)) + " vtune en vdd 0 rdac",
        *pins("dac", bits(code, 10), run.vdd),
        ".control", "op", 'echo "rdac_vtune = $&v(vtune)"', ".endc", ".end"]) + "\n"
    text = spice.run(deck, run.folder, name=name)
    figures = spice.figures(text)
    if "rdac_vtune" not in figures:
        raise measure.MeasureError(f"{name}: no operating point")
    return figures["rdac_vtune"]


def dac_code_for(run, vtune):
    """The rdac code nearest a vtune, by bisection on its operating points."""
    low, high = 0, 1023
    values = {low: rdac_output(run, low), high: rdac_output(run, high)}
    if not values[low] <= vtune <= values[high]:
        raise measure.MeasureError(f"vtune {vtune:.4f} V lies outside the rdac's "
                                   f"{values[low]:.4f} to {values[high]:.4f} V")
    while high - low > 1:
        middle = (low + high) // 2
        values[middle] = rdac_output(run, middle)
        if values[middle] <= vtune:
            low = middle
        else:
            high = middle
    code = low if vtune - values[low] <= values[high] - vtune else high
    return code, values[code]


# ------------------------------------------------------------------------------
# Loop deck
# ------------------------------------------------------------------------------
# Logic outputs in the order that loop_logic declares them, buses MSB first
LOGIC_OUTPUTS = ([f"band{i}" for i in range(14, -1, -1)] + [f"dac{i}" for i in range(9, -1, -1)] +
                 [f"dtc{i}" for i in range(9, -1, -1)] + ["wcode1", "wcode0", "inj_en", "slip",
                                                          "div_rst", "en"])
IP_PINS = (["ref", "en"] + [f"band{i}" for i in range(15)] + [f"dac{i}" for i in range(10)] +
           [f"dtc{i}" for i in range(10)] + ["wcode0", "wcode1", "inj_en", "slip", "div_rst",
                                             "early", "div", "cnt", "clk0", "clk90", "clk180",
                                             "clk270", "vdd", "0"])
LANES = ("clk0", "clk90", "clk180", "clk270")


@dataclass
class Presets:
    band: int
    dac: int
    frac: int
    dtc: int
    wcode: int
    lfsr: int
    div_release: int
    align_en: int = 1
    ftl_en: int = 1
    skip_en: int = 1
    slip_en: int = 0
    track_cycle: int = 0


def preset_levels(presets):
    """Logic levels of the IP's code pins while the wrapper holds its presets."""
    levels = {f"band{i}": level for i, level in enumerate(thermometer(presets.band))}
    levels.update({f"dac{i}": level for i, level in enumerate(bits(presets.dac, 10))})
    levels.update({f"dtc{i}": level for i, level in enumerate(bits(presets.dtc, 10))})
    levels.update({f"wcode{i}": level for i, level in enumerate(bits(presets.wcode, 2))})
    skip_first = presets.skip_en and presets.track_cycle == 0 and (presets.lfsr or 1) & 15 == 0
    levels.update({"inj_en": 0 if skip_first else 1, "slip": 0, "div_rst": 1, "en": 1})
    return levels


def reference_pwl(cycles, step_cycle, step):
    """Reference edges with a phase step, as a PWL source."""
    points = [(0.0, 0.0)]
    rise = REF_EDGE / 0.8
    for number in range(cycles + 1):
        start = FIRST_EDGE + number * T_REF + (step if step_cycle is not None and number >= step_cycle else 0.0)
        points += [(start, 0.0), (start + rise, 1.0), (start + T_REF / 2, 1.0),
                   (start + T_REF / 2 + rise, 0.0)]
    return points


def compile_logic(run, presets, name):
    """The control logic for d_cosim, compiled with this run's presets."""
    target = run.folder / f"{name}.vvp"
    parameters = {
        "BAND": presets.band, "DAC": presets.dac, "FRAC": presets.frac, "DTC": presets.dtc,
        "WCODE": presets.wcode, "LFSR": presets.lfsr, "DIV_RELEASE": presets.div_release,
        "ALIGN_EN": presets.align_en, "FTL_EN": presets.ftl_en, "SKIP_EN": presets.skip_en,
        "SLIP_EN": presets.slip_en, "TRACK_CYCLE": presets.track_cycle,
        "TRACE": f'"{name}_trace.txt"',
    }
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "loop_logic"]
    command += [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    command.append(str(ROOT / "benches" / "loop_logic.sv"))
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError("iverilog: " + done.stderr.strip())
    return target


def loop_deck(run, presets, vtune, cycles, step_cycle, name):
    vvp = compile_logic(run, presets, name)
    ref = reference_pwl(cycles, step_cycle, STEP_PS * 1e-12)
    pwl = " ".join(f"{t:.6g} {v * run.vdd:.4g}" for t, v in ref)
    stop = FIRST_EDGE + cycles * T_REF
    logic_nodes = " ".join(f"d_{pin}" for pin in LOGIC_OUTPUTS)
    bridged = " ".join(f"a_{pin}" for pin in LOGIC_OUTPUTS)
    lines = [
        "ilcm loop run",
        run.includes(),
        ".option method=trap",
        "* supply of the IP, measured",
        f"vip vdd 0 {run.vdd}",
        "* reference through its source impedance",
        f"vref ref_s 0 pwl({pwl})",
        f"rref ref_s ref {REF_R}",
        "* logic in d_cosim, bridges and kit buffers",
        "aref [ref early] [d_ref d_early] bridge_in",
        f".model bridge_in adc_bridge (in_low={0.5 * run.vdd:.4g} in_high={0.5 * run.vdd:.4g}"
        " rise_delay=1p fall_delay=1p)",
        f"alogic [d_ref d_early] [{logic_nodes}] logic",
        f".model logic d_cosim (simulation=\"ivlng\" sim_args=[\"{vvp.name}\"] delay=1p)",
        "* The bridge inverts and a kit inverter restores each line, so every line",
        "* costs two devices in a deck whose CPU time is set by its device count.",
        f"aout [{logic_nodes}] [{bridged}] bridge_out",
        f".model bridge_out dac_bridge (out_low={run.vdd:.4g} out_high=0 t_rise=20p t_fall=20p)",
    ]
    lines += [f"xdrv_{pin} {pin} a_{pin} vdd 0 sg13g2_inv_1" for pin in LOGIC_OUTPUTS]
    lines += [
        "* the IP",
        "xilcm " + " ".join(IP_PINS) + " ilcm",
        "* lane loads",
    ]
    lines += [f"xload_{lane} {lane} 0 cap_cmim w=6.27u l=6.27u" for lane in LANES]
    lines += [
        "ccnt cnt 0 5f",
        "* The logic's lines are unknown in the operating point, so they are held there",
        "* at their presets, and the bias starts in its working state.",
        ".ic " + " ".join(f"v({pin})={level * run.vdd:.4g}" for pin, level in preset_levels(presets).items()),
        ".nodeset v(xilcm.xbias.vbp)=0.59 v(xilcm.xbias.vbn)=0.38",
        "* a noiseless quaddiv can sit balanced for tens of ns without a start",
        f".ic v(xilcm.tank_p)=0.62 v(xilcm.tank_n)=0.58 v(xilcm.vtune)={vtune:.5g}",
        ".ic v(xilcm.lane_ip)=1.2 v(xilcm.lane_in)=0.8 v(xilcm.xdiv.ip)=1.2 v(xilcm.xdiv.in)=0.8",
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(xilcm.tank_p) - v(xilcm.tank_n)",
        f"wrdata {name}.txt diff v(xilcm.inj) v(ref) v(xilcm.refd) v(div) i(vip) v(early)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_waves(path, vdd):
    data = read_table(path)
    names = ("time", "diff", "inj", "ref", "refd", "div", "supply", "early")
    if data.shape[1] != len(names):
        raise measure.MeasureError(f"{path}: {data.shape[1]} columns, expected {len(names)}")
    return {name: data[:, index] for index, name in enumerate(names)}


def loop_phase(waves, vdd):
    """Grid error at each reference cycle, just before its pulse time."""
    time = waves["time"]
    ref = measure.crossings(time, waves["ref"], 0.5 * vdd, "rise")
    inj = measure.crossings(time, waves["inj"], 0.5 * vdd, "rise")
    osc = measure.crossings(time, waves["diff"], 0.0, "rise")
    lags = [pulse - ref[ref <= pulse][-1] for pulse in inj if np.any(ref <= pulse)]
    if not lags:
        raise measure.MeasureError("the run holds no injection pulse")
    lag = float(np.median(lags))
    pulses = ref + lag
    pulses = pulses[pulses < time[-1]]
    errors = measure.grid_errors(osc, pulses, ref, MULTIPLE)
    return ref, errors, lag


def read_trace(path):
    rows = []
    with open(path) as trace:
        header = trace.readline().split()
        for line in trace:
            fields = line.split()
            if len(fields) != len(header):
                raise measure.MeasureError(f"{path}: garbled line {line!r}")
            rows.append(dict(zip(header, fields)))
    if not rows:
        raise measure.MeasureError(f"{path}: empty trace")
    return rows


# ------------------------------------------------------------------------------
# DTC runs
# ------------------------------------------------------------------------------
DTC_PERIOD = 4e-9


def dtc_deck(run, codes, name):
    """The DTC alone, one code a reference cycle, codes changed on the falling edge."""
    cycles = len(codes)
    stop = FIRST_EDGE + cycles * DTC_PERIOD
    ref = [(0.0, 0.0)]
    rise = REF_EDGE / 0.8
    for number in range(cycles):
        start = FIRST_EDGE + number * DTC_PERIOD
        ref += [(start, 0.0), (start + rise, run.vdd), (start + DTC_PERIOD / 2, run.vdd),
                (start + DTC_PERIOD / 2 + rise, 0.0)]
    lines = [
        "ilcm dtc run",
        run.includes(),
        ".option method=trap",
        f"vsup vdd 0 {run.vdd}",
        "vref ref_s 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in ref) + ")",
        f"rref ref_s ref {REF_R}",
        "xdtc ref " + " ".join(f"dtc{i}" for i in range(10)) + " refd vdd 0 dtc",
        "xbbpd refd div early vdd 0 bbpd",
        "vdiv div_s 0 0",
        "rdiv div_s div 1k",
    ]
    for index in range(10):
        points = []
        for number, code in enumerate(codes):
            level = ((code >> index) & 1) * run.vdd
            change = FIRST_EDGE + (number - 0.5) * DTC_PERIOD if number else 0.0
            if number == 0:
                points += [(0.0, level)]
            else:
                points += [(change, points[-1][1]), (change + 30e-12, level)]
        lines.append(f"vc{index} c{index}_s 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")")
        lines.append(f"rc{index} c{index}_s dtc{index} 1k")
    lines += [
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        f"wrdata {name}.txt v(ref) v(refd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dtc_delays(run, codes, name):
    run.simulate(dtc_deck(run, codes, name), name)
    data = read_table(run.folder / f"{name}.txt")
    time, ref, refd = data[:, 0], data[:, 1], data[:, 2]
    rises = measure.crossings(time, ref, 0.5 * run.vdd, "rise")
    outs = measure.crossings(time, refd, 0.5 * run.vdd, "rise")
    if rises.size != len(codes) or outs.size != len(codes):
        raise measure.MeasureError(f"{name}: {rises.size} ref and {outs.size} refd edges for {len(codes)} codes")
    delays = outs - rises
    if np.any(delays <= 0) or np.any(delays >= DTC_PERIOD / 2):
        raise measure.MeasureError(f"{name}: a delay lies outside the half period")
    return dict(zip(codes, delays))


def dtc_code_for(run, target):
    """The DTC code whose delay lies nearest a target, by a sweep and a fine pass."""
    sweep = list(range(0, 1024, 64)) + [1023]
    delays = dtc_delays(run, sweep, "dtc_sweep")
    low, high = delays[0], delays[1023]
    if not low < target < high:
        return None, low, high
    below = max(code for code in sweep if delays[code] <= target)
    fine = list(range(below, min(below + 72, 1024), 4))
    delays.update(dtc_delays(run, fine, "dtc_fine"))
    candidates = sorted(delays, key=lambda code: abs(delays[code] - target))
    best = candidates[0]
    # local step from the fine pass, to land within one code
    step = (delays[fine[-1]] - delays[fine[0]]) / (fine[-1] - fine[0])
    if step > 0:
        best = int(round(best + (target - delays[best]) / step))
    return min(max(best, 0), 1023), low, high


# ------------------------------------------------------------------------------
# Loop runs
# ------------------------------------------------------------------------------
DIV_RELEASE = 1            # active edge after which tspc16 is released
TRACK_CYCLE = 4            # first active cycle whose decision is used
STEP_EDGE = 3              # reference edge that carries the phase step
FIRST_SKIP = 12            # first active cycle whose pulse may be skipped
HELD_EDGES = 2             # reference edges held by the wrapper's reset


def skip_cycles(seed, cycles):
    """Skipped active cycles for an LFSR seed, as ilcm_ctrl picks them."""
    state = seed or 1
    found = []
    for window in range(cycles // 16 + 1):
        slot = 16 * window + (state & 15)
        if slot < cycles:
            found.append(slot)
        state = ((state << 1) & 0xFF) | (((state >> 7) ^ (state >> 5) ^ (state >> 4) ^ (state >> 3)) & 1)
    return found


def choose_seed(active, first, last_clear):
    """An LFSR seed whose skips in the run all fall from first on, two or more of
    them with their FTL decision inside the run, and none after last_clear."""
    for seed in range(1, 256):
        skips = [slot for slot in skip_cycles(seed, active) if slot >= TRACK_CYCLE]
        decided = [slot for slot in skips if slot + 2 < active]
        if len(decided) >= 2 and min(skips) >= first and max(skips) <= last_clear:
            return seed, skips
    raise RuntimeError("no LFSR seed meets the skip plan")


def probe(run, band, vtune):
    """An injected front-end run with the logic's release: where div's edge lands."""
    name = "probe"
    run.simulate(front_deck(run, band, vtune, name, cycles=PROBE_CYCLES,
                            release_edge=HELD_EDGES + DIV_RELEASE), name)
    data = read_table(run.folder / f"{name}.txt")
    time, ref_wave, div_wave = data[:, 0], data[:, 3], data[:, 4]
    ref = measure.crossings(time, ref_wave, 0.5 * run.vdd, "rise")
    div = measure.crossings(time, div_wave, 0.5 * run.vdd, "rise")
    offsets = []
    for edge in ref[-3:]:
        near = div[np.abs(div - edge) < T_REF / 2]
        if near.size:
            offsets.append(near[0] - edge)
    if len(offsets) < 3:
        raise measure.MeasureError("probe: div gave too few rising edges near the reference")
    return float(np.median(offsets)), float(np.ptp(offsets))


def detector_offset(run):
    """Time by which div may follow refd and still read early, in two bisection rounds."""
    import bbpd_offset
    low, high = -20e-12, 60e-12
    for round_index in range(2):
        offsets = list(np.linspace(low, high, 9))
        name = f"bbpd_round{round_index}"
        results = bbpd_offset.measure(run.folder, run.corner, offsets, name, run.vdd, run.includes())
        run.record(name)
        settled = [(skew, decision) for skew, decision in results if decision is not None]
        early, late = bbpd_offset.bracket(settled)
        by_skew = {skew: offset for (skew, _), offset in zip(results, offsets)}
        low, high = by_skew[early], by_skew[late]
    return 0.5 * (early + late) * 1e-12


def loop_figures(run, presets, name, waves):
    ref, errors, lag = loop_phase(waves, run.vdd)
    lock_err = measure.peak_to_peak(errors, MEASURED) * 1e12
    stop = ref[-1] + T_REF if ref[-1] + T_REF <= waves["time"][-1] else waves["time"][-1]
    start = stop - MEASURED * T_REF
    power = measure.average_power(waves["time"], waves["supply"], run.vdd, start, stop) * 1e3
    trace = read_trace(run.folder / f"{name}_trace.txt")
    decisions = [-1 if row["early"] == "1" else 1 for row in trace if row["kind"] == "ftl"]
    first, last = trace[0], trace[-1]
    scale = 2.0 ** 6
    acc_start = int(first["dac"]) + int(first["frac"]) / scale
    acc_end = int(last["dac"]) + int(last["frac"]) / scale
    cancel = -1 if DF_PRESET > 0 else 1
    sign = measure.ftl_sign(decisions, acc_start, acc_end, cancel)
    return {"lock_err_ps": lock_err, "ftl_sign": sign, "power_mw": power,
            "ftl_decisions": len(decisions), "pulse_lag_ps": lag * 1e12}, errors, trace


def plot(path, errors, trace, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(np.arange(errors.size), errors * 1e12, "o-", markersize=3)
    top.set_ylabel("grid error (ps)")
    top.set_title(f"Loop run, schematic transistors at {corner}: oscillator edge before each pulse", fontsize=9)
    top.grid(True, alpha=0.3)
    edges = [int(row["edge"]) for row in trace]
    bottom.step(edges, [int(row["dtc_code"]) for row in trace], where="post")
    bottom.set_ylabel("DTC code")
    bottom.set_xlabel("reference cycle")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def loop(run, plot_path=None):
    band, vtune_target, freq, slope = tune(run, F_TARGET + DF_PRESET)
    dac, vtune = dac_code_for(run, vtune_target)
    offset, spread = probe(run, band, vtune)
    detector = detector_offset(run)
    code, low, high = dtc_code_for(run, offset - detector)
    if code is None:
        raise measure.MeasureError(f"div lands {offset * 1e12:.0f} ps after ref, outside the DTC's "
                                   f"{low * 1e12:.0f} to {high * 1e12:.0f} ps")
    active = CYCLES - HELD_EDGES
    seed, skips = choose_seed(active, first=FIRST_SKIP, last_clear=active - MEASURED - 1)
    presets = Presets(band=band, dac=dac, frac=32, dtc=code, wcode=1, lfsr=seed,
                      div_release=DIV_RELEASE, track_cycle=TRACK_CYCLE)
    name = "loop"
    run.simulate(loop_deck(run, presets, vtune, CYCLES, STEP_EDGE, name), name)
    waves = loop_waves(run.folder / f"{name}.txt", run.vdd)
    figures, errors, trace = loop_figures(run, presets, name, waves)
    if plot_path:
        plot(plot_path, errors, trace, run.corner)
    figures.update({"tune_band": band, "tune_dac": dac, "tune_f_ghz": freq / 1e9,
                    "tune_vtune_v": vtune, "tune_slope_mhz_per_mv": slope / 1e9,
                    "div_offset_ps": offset * 1e12, "div_offset_spread_ps": spread * 1e12,
                    "bbpd_offset_ps": detector * 1e12,
                    "dtc_preset": code, "lfsr_seed": seed, "skip_count": len(skips)})
    return figures


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(run, figures):
    for name, cpu, steps in run.records:
        print(f"{name}: cpu {cpu:.1f} s, {steps} steps")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("role", choices=("loop", "tune", "model"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--plot", help="PNG of the loop run's phase error and DTC code")
    parser.add_argument("--run", help="run folder of a hand run (default build/runs/loop/CORNER)")
    args = parser.parse_args(argv)
    if args.role == "model":
        import model_runs
        folder, corner, vdd = spice.bench_folder("model", args.corner, LEAVES, args.run)
        return model_runs.bench(Run(folder=folder, corner=corner, vdd=vdd))
    run = setup(args.corner, args.run)
    if args.role == "tune":
        band, vtune, freq, slope = tune(run, F_TARGET + DF_PRESET)
        dac, dac_vtune = dac_code_for(run, vtune)
        figures = {"tune_band": band, "tune_vtune_v": vtune, "tune_f_ghz": freq / 1e9,
                   "tune_dac": dac, "tune_dac_vtune_v": dac_vtune}
    else:
        figures = loop(run, args.plot)
    report(run, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

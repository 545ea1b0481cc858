#!/usr/bin/env python3
#------------------------------------------------------------------------------
# osc_bench.py  Oscillator bench: bands, start-up and the paper's equations
#------------------------------------------------------------------------------
"""Oscillator bench of one corner, as signoff's command bench osc or by hand."""

import argparse
import math
import sys
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spice  # noqa: E402
from ilcm_bench import MAX_STEP  # noqa: E402

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
LEAVES = ("gblc", "tank", "injpair", "quaddiv", "bias")
F_CENTRE = 4.0e9
VREF = 0.30                # stands in for the bias block's vref until it lands
VTUNE_LOW, VTUNE_HIGH = 0.45, 0.95
TAIL_RATIO = 1.43e-3 / 50e-6
WORKERS = 4


class BenchError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    corner: str
    vdd: float
    workers: int = WORKERS


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Every deck holds the vco with both quaddiv copies on the tank, each with its
# outputs on 20 fF (the cml2cmos input), and the tank wires of the ilcm top.
# The quaddiv inputs are AC-coupled here with their own 0.6 V bias, standing in
# for the coupling that the divider cell will carry itself.
LOADS = """* quaddiv loads, AC-coupled
vqbias  qbias 0     0.6
xcqlp   tank_p qlp        cap_cmim w=18u l=18u
xcqln   tank_n qln        cap_cmim w=18u l=18u
xrqlp   qlp   qbias 0     rppd  w=0.5u l=40u
xrqln   qln   qbias 0     rppd  w=0.5u l=40u
xqdl    qlp qln qdl_i qdl_ib qdl_q qdl_qb ibias_qdl en vdd 0  quaddiv
xcqfp   tank_p qfp        cap_cmim w=18u l=18u
xcqfn   tank_n qfn        cap_cmim w=18u l=18u
xrqfp   qfp   qbias 0     rppd  w=0.5u l=40u
xrqfn   qfn   qbias 0     rppd  w=0.5u l=40u
xqdf    qfp qfn qdf_i qdf_ib qdf_q qdf_qb ibias_qdf en vdd 0  quaddiv
cqdl1   qdl_i  0    20f
cqdl2   qdl_ib 0    20f
cqdl3   qdl_q  0    20f
cqdl4   qdl_qb 0    20f
cqdf1   qdf_i  0    20f
cqdf2   qdf_ib 0    20f
cqdf3   qdf_q  0    20f
cqdf4   qdf_qb 0    20f
cwtp    tank_p 0    12f
cwtn    tank_n 0    12f"""

BIAS = """* bias block, with the loop deck's nodeset
xbias   en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3
+       ibias_c2cf ibias_c2cd vdd 0  bias
.nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38"""


def thermometer(band):
    return " ".join(f"band{index}" for index in range(15)), [1 if index < band else 0 for index in range(15)]


def pins(names, levels, vdd):
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v_{name} {name}_s 0 {level * vdd:.4g}")
        lines.append(f"r_{name} {name}_s {name} 1k")
    return lines


def free_deck(run, band, vtune, name, stop, vdd=None, temp=None, gm_bias=None, kick=0.2e-12,
              vtune_step=None):
    """Free-running vco with its loads.

    kick is the differential charge (C) of a 40 ps bench current pulse at 20 ps:
    0.2 pC starts the tank near 0.2 V and skips most of the start-up, 1 fC gives
    the 1 mV kick of a start-up run. The pulse source loads nothing once it ends. gm_bias replaces the bias block's
    feed to gblc by a bench current, for the start-up search. vtune_step (time,
    volts) moves vtune once during the run.
    """
    vdd = run.vdd if vdd is None else vdd
    band_pins, levels = thermometer(band)
    lines = [f"vco free run, band {band}", spice.includes(run.folder), ".option method=trap"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f"vsup    vdd   0     {vdd:.5g}",
        f"ven     en_s  0     {vdd:.5g}",
        "ren     en_s  en    1k",
        "vinj    inj_s 0     0",
        "rinj    inj_s inj   1k",
        "* vref, standing in for the bias block's output",
        f"vvref   vref_s 0    {VREF}",
        "xrvref  vref_s vref 0  rppd w=1u l=3.6u",
    ]
    if vtune_step is None:
        lines += ["* vtune through the rdac's output network",
                  f"vvt     vt_s  0     {vtune:.5g}"]
    else:
        moment, value = vtune_step
        lines += ["* vtune through the rdac's output network, stepped once",
                  f"vvt     vt_s  0     pwl(0 {vtune:.5g} {moment:.4g} {vtune:.5g} {moment + 20e-12:.4g} {value:.5g})"]
    lines += ["xrvt    vt_s  vtune 0  rppd w=0.5u l=19.1u",
              "xcvt    vtune 0       cap_cmim w=25.8u l=25.8u"]
    lines += pins([f"band{index}" for index in range(15)], levels, vdd)
    lines.append(BIAS)
    if gm_bias is not None:
        lines += ["* bench feed of the core's diode in place of the bias block's",
                  f"iib     vdd   ibias 0 {gm_bias:.6g}"]
        core_bias = "ibias"
        lines.append("cib     ibias_gblc 0 10f")
    else:
        core_bias = "ibias_gblc"
    lines.append(LOADS)
    lines.append(f"xvco    tank_p tank_n {band_pins} vtune vref inj {core_bias} en vdd 0  vco")
    pulse = kick / 40e-12
    lines += [
        "* differential kick",
        f"ikick   tank_n tank_p pwl(0 0 20p 0 30p {pulse:.4g} 50p {pulse:.4g} 60p 0)",
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let vd = v(tank_p) - v(tank_n)",
        "let vc = (v(tank_p) + v(tank_n)) / 2",
        f"wrdata {name}.txt vd vc i(vsup)",
        ".endc",
        ".end",
    ]
    return "\n".join(line for line in lines if line) + "\n"


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def read_waves(path, columns):
    """A wrdata table with the given number of value columns."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns + 1 or data.shape[0] < 10:
        raise BenchError(f"{path}: expected {columns + 1} columns and 10 rows, got {data.shape}")
    return data


def oscillation(time, diff, start, stop=None, least_cycles=10):
    """Frequency and peak amplitude of a differential wave over a window.

    The frequency spans whole periods between the first and last rising zero
    crossings, so it needs least_cycles cycles in the window.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("measurement window lies outside the wave")
    keep = (time >= start) & (time <= stop)
    rises = measure.crossings(time[keep], diff[keep], 0.0, "rise")
    if rises.size < least_cycles + 1:
        raise BenchError(f"{rises.size} rising crossings in the window, {least_cycles + 1} needed")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    amplitude = 0.5 * (diff[keep].max() - diff[keep].min())
    return float(frequency), float(amplitude)


def band_cover(ranges, centre=F_CENTRE):
    """Contiguous range that holds centre over every band's tuning range.

    ranges: (low, high) frequency of each band over the whole DAC, in band order.
    Returns (cover low, cover high, least overlap of adjacent bands in per cent of
    the band step). The band step is the distance between adjacent band centres,
    and the overlap of two adjacent bands is the span that both reach.
    """
    ranges = np.asarray(ranges, dtype=float)
    if ranges.ndim != 2 or ranges.shape[1] != 2 or ranges.shape[0] < 2:
        raise BenchError("band cover needs a low and a high frequency for two or more bands")
    if not np.all(np.isfinite(ranges)) or np.any(ranges[:, 1] <= ranges[:, 0]):
        raise BenchError("every band needs a finite range with its high end above its low end")
    order = np.argsort(ranges.mean(axis=1))
    ordered = ranges[order]
    centres = ordered.mean(axis=1)
    overlaps = []
    for lower, upper, step in zip(ordered[:-1], ordered[1:], np.diff(centres)):
        overlaps.append(100 * (lower[1] - upper[0]) / step)
    holding = [index for index, (low, high) in enumerate(ordered) if low <= centre <= high]
    if not holding:
        raise BenchError(f"no band reaches {centre / 1e9:.3f} GHz")
    first = last = holding[0]
    while first > 0 and ordered[first - 1][1] >= ordered[first][0]:
        first -= 1
    while last < len(ordered) - 1 and ordered[last + 1][0] <= ordered[last][1]:
        last += 1
    low = ordered[first:last + 1, 0].min()
    high = ordered[first:last + 1, 1].max()
    return float(low), float(high), float(min(overlaps))


def parallel_rlc(frequency, admittance, centre):
    """R, L and C of a parallel tank from its admittance near centre.

    Im(Y) = wC - 1/(wL) is fitted by least squares over the points given, and R is
    1/Re(Y) at the resonance that the fit finds.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.size < 3 or frequency.shape != admittance.shape:
        raise BenchError("the tank fit needs three or more admittance points")
    if not (frequency.min() < centre < frequency.max()):
        raise BenchError("the tank fit's points must span its centre")
    omega = 2 * math.pi * frequency
    scale = 2 * math.pi * centre
    basis = np.column_stack([omega / scale, -scale / omega])
    (c_scaled, l_scaled), *_ = np.linalg.lstsq(basis, admittance.imag, rcond=None)
    capacitance, inverse_l = c_scaled / scale, l_scaled * scale
    if capacitance <= 0 or inverse_l <= 0:
        raise BenchError("the admittance is not that of a parallel tank")
    inductance = 1 / inverse_l
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    if not frequency.min() <= resonance <= frequency.max():
        raise BenchError(f"the fitted resonance {resonance / 1e9:.3f} GHz lies outside the points")
    conductance = float(np.interp(resonance, frequency, admittance.real))
    if conductance <= 0:
        raise BenchError("the tank has no loss at its resonance")
    return 1 / conductance, float(inductance), float(capacitance), float(resonance)


def single_pole(frequency, gain):
    """Mid-band gain and corner of |A| = A0 / sqrt(1 + (f/fc)^2), by least squares in f^2."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=complex))
    if frequency.size < 2 or frequency.shape != gain.shape or np.any(gain <= 0):
        raise BenchError("the A-cell fit needs two or more nonzero gains")
    scale = frequency.max()
    basis = np.column_stack([np.ones_like(frequency), (frequency / scale) ** 2])
    (inverse_a0, slope), *_ = np.linalg.lstsq(basis, 1 / gain ** 2, rcond=None)
    if inverse_a0 <= 0 or slope <= 0:
        raise BenchError("the A-cell response is not a single falling pole")
    return float(1 / math.sqrt(inverse_a0)), float(scale * math.sqrt(inverse_a0 / slope))


def phase_balance(inductance, resistance, capacitance, corner_frequency):
    """Oscillation frequency of the paper's phase-balance equation, section III.A (11)."""
    if min(inductance, resistance, capacitance, corner_frequency) <= 0:
        raise BenchError("phase balance needs positive L, R, C and f_c")
    omega_c = 2 * math.pi * corner_frequency
    return math.sqrt(omega_c * resistance / (inductance * (1 + omega_c * resistance * capacitance))) / (2 * math.pi)


def startup_excess(gm_gain, resistance, frequency, corner_frequency, c1_over_c2):
    """Loop gain over the start-up condition of section III.B (17), less one.

    gm_gain is the Gm-cell's transconductance times the A-cell's mid-band gain from
    the tank node to the Gm gates. Zero is the least condition for oscillation.
    """
    if min(resistance, frequency, corner_frequency) <= 0 or c1_over_c2 < 0:
        raise BenchError("the start-up condition needs positive R, f and f_c")
    needed = (1 + (frequency / corner_frequency) ** 2) * (1 + c1_over_c2)
    return gm_gain * resistance / needed - 1


def threshold(currents, values):
    """Current at which values (rising with current) cross zero, interpolated in log current."""
    currents = np.asarray(currents, dtype=float)
    values = np.asarray(values, dtype=float)
    if currents.size < 2 or currents.shape != values.shape or np.any(currents <= 0):
        raise BenchError("the threshold needs two or more positive currents")
    order = np.argsort(currents)
    currents, values = currents[order], values[order]
    for index in range(currents.size - 1):
        if values[index] < 0 <= values[index + 1]:
            share = -values[index] / (values[index + 1] - values[index])
            return float(math.exp(math.log(currents[index]) + share *
                                  math.log(currents[index + 1] / currents[index])))
    raise BenchError("the values do not cross zero upward over the currents given")


def growth_rate(time, diff, early, late):
    """Envelope growth rate (1/s) between two windows, from the peak |diff| in each."""
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    peaks = []
    for start, stop in (early, late):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise BenchError(f"window {start:.3g} to {stop:.3g} s holds too few points")
        peaks.append(np.abs(diff[inside]).max())
    if min(peaks) <= 0:
        raise BenchError("a window holds no signal")
    return math.log(peaks[1] / peaks[0]) / (0.5 * (late[0] + late[1]) - 0.5 * (early[0] + early[1]))


def least_start(results):
    """Geometric middle of the bracket between the highest current that does not
    start and the lowest that does. results: (current, starts) pairs, any order."""
    results = sorted(results)
    if len(results) < 2:
        raise BenchError("the start-up search needs two or more runs")
    starts = [started for _, started in results]
    if not starts[-1] or starts[0]:
        raise BenchError("the search does not bracket the start-up current")
    edge = starts.index(True)
    if not all(starts[edge:]) or any(starts[:edge]):
        raise BenchError("start-up is not monotonic in the current")
    return math.sqrt(results[edge - 1][0] * results[edge][0]), results[edge - 1][0], results[edge][0]

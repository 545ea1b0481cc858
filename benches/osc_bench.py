#!/usr/bin/env python3
#------------------------------------------------------------------------------
# osc_bench.py  Oscillator bench: bands, start-up and the paper's equations
#------------------------------------------------------------------------------
"""Oscillator bench of one corner, as signoff's command bench osc or by hand."""

import argparse
import math
import re
import resource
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
LEAVES = ("gblc", "tank", "injpair", "quaddiv", "bias", "rdac")
F_CENTRE = 4.0e9
VREF = 0.30                # DC of the core copies' tank nodes; the core is AC-coupled to the tank
DAC_CODES = (0, 511, 512, 1023)
DAC_MID = 512
TAIL_RATIO = 1.43e-3 / 50e-6
WORKERS = spice.workers("OSC_WORKERS")
F_AC = (2.5e9, 6.0e9)
F_WIDE = (5e7, 3e10)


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
LOADS = """* quaddiv loads
xqdl    tank_p tank_n qdl_i qdl_ib qdl_q qdl_qb ibias_qdl en vdd 0  quaddiv
xqdf    tank_p tank_n qdf_i qdf_ib qdf_q qdf_qb ibias_qdf en vdd 0  quaddiv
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

BIAS = """* bias block and vref, with the loop deck's nodeset
xbias   en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3
+       ibias_c2cf ibias_c2cd vref vdd 0  bias
.nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38"""

# The rdac's output network, for runs that take vtune from a bench source at a
# voltage that the rdac gives at some code
VTUNE_NETWORK = """xrvt    vt_s  vtune 0  rppd w=1u l=38.56u
xcvt    vtune 0       cap_cmim w=46u l=46u"""


def thermometer(band):
    return " ".join(f"band{index}" for index in range(15)), [1 if index < band else 0 for index in range(15)]


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def pins(names, levels, vdd):
    lines = []
    for name, level in zip(names, levels):
        lines.append(f"v_{name} {name}_s 0 {level * vdd:.4g}")
        lines.append(f"r_{name} {name}_s {name} 1k")
    return lines


@dataclass(frozen=True)
class Code:
    """A DAC code, for runs that hold the rdac itself."""
    value: int


def frame(run, band, vtune, title, vdd=None, temp=None):
    """Supplies, bias and vref, vtune, and the band pins of every deck.

    vtune is a voltage from a bench source through the rdac's output network, or a
    Code that the rdac itself turns into vtune.
    """
    vdd = run.vdd if vdd is None else vdd
    lines = [title, spice.includes(run.folder), ".option method=trap"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [
        f"vsup    vdd   0     {vdd:.5g}",
        f"ven     en_s  0     {vdd:.5g}",
        "ren     en_s  en    1k",
        "vinj    inj_s 0     0",
        "rinj    inj_s inj   1k",
        BIAS,
    ]
    if isinstance(vtune, Code):
        names = [f"dac{index}" for index in range(10)]
        lines += ["* rdac at a fixed code", f"xrdac   {' '.join(names)} vtune vref en vdd 0  rdac"]
        lines += pins(names, bits(vtune.value, 10), vdd)
    else:
        lines += ["* vtune from a bench source through the rdac's output network",
                  f"vvt     vt_s  0     {vtune:.5g}", VTUNE_NETWORK]
    lines += pins([f"band{index}" for index in range(15)], thermometer(band)[1], vdd)
    return lines


def core_feed(lines, gm_bias, node="ibias"):
    """The core's bias feed: the bias block's output, or a bench current for the search."""
    if gm_bias is None:
        return "ibias_gblc"
    lines += ["* bench feed of the core's diode in place of the bias block's",
              f"i{node}   vdd   {node} {gm_bias:.6g}",
              "cib     ibias_gblc 0 10f"]
    return node


def free_deck(run, band, vtune, name, stop, vdd=None, temp=None, gm_bias=None, kick=0.2e-12,
              enable_at=None, kick_at=20e-12):
    """Free-running vco with its loads.

    kick is the differential charge (C) of a 40 ps bench current pulse at 20 ps:
    0.2 pC starts the tank near 0.2 V and skips most of the start-up, 1 fC gives
    the 1 mV kick of a start-up run. The pulse source loads nothing once it ends.
    gm_bias replaces the bias block's feed to gblc by a bench current, for the
    start-up search. enable_at starts the run in standby and raises en then,
    with a 50 ps edge.
    """
    lines = frame(run, band, vtune, f"vco free run, band {band}", vdd, temp)
    if enable_at is not None:
        high = run.vdd if vdd is None else vdd
        lines = [line if not line.startswith("ven ") else
                 f"ven     en_s  0     pwl(0 0 {enable_at:.4g} 0 {enable_at + 50e-12:.4g} {high:.5g})"
                 for line in lines]
    feed = core_feed(lines, gm_bias)
    lines.append(LOADS)
    lines.append(f"xvco    tank_p tank_n {thermometer(band)[0]} vtune vref inj {feed} en vdd 0  vco")
    pulse = kick / 40e-12
    lines += [
        "* differential kick",
        f"ikick   tank_n tank_p pwl(0 0 {kick_at:.4g} 0 {kick_at + 10e-12:.4g} {pulse:.4g} "
        f"{kick_at + 30e-12:.4g} {pulse:.4g} {kick_at + 40e-12:.4g} 0)",
        ".control",
        "op",
        "let gm_current = @n.xvco.xcore.xm4p.nsg13_lv_pmos[ids] + @n.xvco.xcore.xm4n.nsg13_lv_pmos[ids]",
        'echo "gm_current = $&gm_current"',
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let vd = v(tank_p) - v(tank_n)",
        "let vc = (v(tank_p) + v(tank_n)) / 2",
        f"wrdata {name}.txt vd vc i(vsup)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tank_copy(suffix, bands, feeds):
    """The tank, coil, injection pair and quaddiv loads on nodes tp{suffix}, tn{suffix}."""
    text = LOADS.replace("tank_p", f"tp{suffix}").replace("tank_n", f"tn{suffix}")
    for old in ("xqdl", "xqdf", "cwtp", "cwtn"):
        text = re.sub(rf"\b{old}\b", f"{old}{suffix}", text)
    text = re.sub(r"\b(qd[lf]_i|qd[lf]_ib|qd[lf]_q|qd[lf]_qb|cqd[lf]\d)\b", lambda match: match.group(1) + suffix, text)
    text = text.replace("ibias_qdl", feeds[0]).replace("ibias_qdf", feeds[1])
    return "\n".join([text,
                      f"xtank{suffix} tp{suffix} tn{suffix} ct{suffix} {bands} vtune vref vdd 0  tank",
                      f"xcoil{suffix} tp{suffix} tn{suffix} ct{suffix}  coil",
                      f"xinj{suffix}  tp{suffix} tn{suffix} inj 0  injpair"])


DEVICES = {"m3": "xm3p.nsg13_lv_nmos", "m4": "xm4p.nsg13_lv_pmos"}


def ac_deck(run, band, vtune, name, gm_bias=None, off_bias=0.5e-6):
    """Small-signal copies at the operating point.

    xcore and xcorec are the core with its tank nodes held by sources at vref,
    driven in differential and in common mode. tp/tn and tp2/tn2 are the tank with
    its loads and no core, fed by currents. xoff is the whole vco with the Gm-cell
    starved to off_bias, whose admittance gives the paper's L, C and R.
    """
    bands = thermometer(band)[0]
    lines = frame(run, band, vtune, f"vco small-signal copies, band {band}")
    feed = core_feed(lines, gm_bias)
    lines += [
        "* core, differential and common mode",
        f"vcp     cp    0     dc {VREF} ac 0.5",
        f"vcn     cn    0     dc {VREF} ac -0.5",
        "vmcore  vdd   vddc  0",
        f"xcore   cp cn {feed} en vddc 0  gblc",
    ]
    if gm_bias is None:
        lines.append("xcorec  cpc cnc ibias_c2c0 en vdd 0  gblc")
    else:
        lines += [f"ifeedc  vdd   feedc {gm_bias:.6g}", "xcorec  cpc cnc feedc en vdd 0  gblc"]
    lines += [
        f"vcpc    cpc   0     dc {VREF} ac 0.5",
        f"vcnc    cnc   0     dc {VREF} ac 0.5",
        "* passive tank, differential and common mode",
        tank_copy("1", bands, ("ibias_c2c1", "ibias_c2c2")),
        "itp1    0     tp1   dc 0 ac 0.5",
        "itn1    tn1   0     dc 0 ac 0.5",
        tank_copy("2", bands, ("ibias_c2c3", "ibias_c2cf")),
        "itp2    0     tp2   dc 0 ac 0.5",
        "itn2    0     tn2   dc 0 ac 0.5",
        "* whole vco with the Gm-cell starved",
        tank_copy("3", bands, ("ibias_c2cd", "ibias_qdl")).split("\nxtank3")[0],
        f"ioff    vdd   feedoff {off_bias:.6g}",
        f"xoff    tp3 tn3 {bands} vtune vref inj feedoff en vdd 0  vco",
        "itp3    0     tp3   dc 0 ac 0.5",
        "itn3    tn3   0     dc 0 ac 0.5",
        ".control",
        "op",
    ]
    lines += ["let core_current = i(vmcore)", 'echo "core_current = $&core_current"']
    for key, device in DEVICES.items():
        for quantity in ("gm", "gds", "ids"):
            lines += [f"let {key}_{quantity} = @n.xcore.{device}[{quantity}]",
                      f'echo "{key}_{quantity} = $&{key}_{quantity}"']
    lines += [
        "set wr_singlescale",
        f"ac lin 141 {F_AC[0]:.4g} {F_AC[1]:.4g}",
        "let ycore = -i(vcp)",
        "let ytank = 0.5 / (v(tp1) - v(tn1))",
        "let yoff = 0.5 / (v(tp3) - v(tn3))",
        "let ratio_c2 = v(xoff.xcore.gmo_p) / v(tp3)",
        f"wrdata {name}_dm.txt real(ycore) imag(ycore) real(ytank) imag(ytank) real(yoff) imag(yoff)"
        " real(ratio_c2) imag(ratio_c2)",
        f"ac dec 40 {F_WIDE[0]:.4g} {F_WIDE[1]:.4g}",
        "let ycm = -(i(vcpc) + i(vcnc))",
        "let ytcm = 1 / v(tp2)",
        "let again = v(xcore.ax_p) / v(xcore.ain_p)",
        "let an = v(xcore.bn_p) / v(cp)",
        "let ap = v(xcore.bp_p) / v(cp)",
        f"wrdata {name}_wide.txt real(ycm) imag(ycm) real(ytcm) imag(ytcm) real(again) imag(again)"
        " real(an) imag(an) real(ap) imag(ap)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def tone_amplitude(time, value, start, stop, frequency, below=0.15, above=0.05, points=31):
    """Largest Hann-windowed Fourier amplitude of value from (1 - below) to
    (1 + above) times frequency, over one window. A tone of amplitude a reads a
    (to within the window's ripple)."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise BenchError(f"window {start:.3g} to {stop:.3g} s holds too few points")
    grid = np.linspace(start, stop, 1024)
    samples = np.interp(grid, time[inside], value[inside])
    window = np.hanning(grid.size)
    best = 0.0
    for trial in np.linspace((1 - below) * frequency, (1 + above) * frequency, points):
        phasor = np.sum(window * samples * np.exp(-2j * math.pi * trial * grid))
        best = max(best, 2 * abs(phasor) / window.sum())
    return best


def growth_rate(time, diff, early, late, frequency):
    """Growth rate (1/s) of the tone near frequency between two windows, and its
    amplitude in the early and the late one. Tones away from it, such as a
    quaddiv running without a clock, are left out. A kick near the threshold
    rings 1 to 9 % below the running frequency, and the clockless quaddivs'
    tone lay 15 to 37 % above it, so the band reaches only 5 % above."""
    amplitudes = [tone_amplitude(time, diff, start, stop, frequency) for start, stop in (early, late)]
    if min(amplitudes) <= 0:
        raise BenchError("a window holds no signal near the tank's frequency")
    middle = [0.5 * (start + stop) for start, stop in (early, late)]
    rate = math.log(amplitudes[1] / amplitudes[0]) / (middle[1] - middle[0])
    return rate, float(amplitudes[0]), float(amplitudes[1])


def least_start(results):
    """Geometric middle of the bracket between the highest current that does not
    start and the next one above it, which does. results: (current, starts) pairs,
    any order. A start below a run that does not start is left out, so the bracket
    never lies under a current that fails."""
    results = sorted(results)
    if len(results) < 2:
        raise BenchError("the start-up search needs two or more runs")
    starts = [started for _, started in results]
    if not starts[-1] or all(starts):
        raise BenchError("the search does not bracket the start-up current")
    edge = max(index for index, started in enumerate(starts) if not started) + 1
    return math.sqrt(results[edge - 1][0] * results[edge][0]), results[edge - 1][0], results[edge][0]


# ------------------------------------------------------------------------------
# Small-signal figures
# ------------------------------------------------------------------------------

def zero_crossings(frequency, values):
    """Frequencies at which values change sign, linearly interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    exact = frequency[values == 0]
    index = np.nonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)[0]
    share = values[index] / (values[index] - values[index + 1])
    return np.sort(np.concatenate([exact, frequency[index] + share * (frequency[index + 1] - frequency[index])]))


def cm_loop_gain(frequency, core, tank):
    """Largest common-mode negative conductance of the core over the tank's admittance.

    core and tank are complex common-mode admittances over frequency. The core's
    negative real part, divided by the magnitude of the tank's admittance, bounds
    the common-mode loop gain from above wherever the loop could close.
    """
    core = np.asarray(core, dtype=complex)
    tank = np.asarray(tank, dtype=complex)
    if core.size < 2 or core.shape != tank.shape or core.shape != np.shape(frequency):
        raise BenchError("common-mode admittances need equal sweeps")
    if np.any(np.abs(tank) == 0) or not np.all(np.isfinite(core)):
        raise BenchError("common-mode admittance holds a zero or non-finite point")
    ratio = np.maximum(0.0, -core.real) / np.abs(tank)
    worst = int(np.argmax(ratio))
    return float(ratio[worst]), float(frequency[worst])


def small_signal(folder, name):
    """Figures of one ac_deck run: margin, tank fit, A-cell and common mode."""
    dm = read_waves(Path(folder) / f"{name}_dm.txt", 8)
    wide = read_waves(Path(folder) / f"{name}_wide.txt", 10)
    frequency = dm[:, 0]
    core = dm[:, 1] + 1j * dm[:, 2]
    tank = dm[:, 3] + 1j * dm[:, 4]
    off = dm[:, 5] + 1j * dm[:, 6]
    ratio_c2 = dm[:, 7] + 1j * dm[:, 8]
    found = {}

    # small-signal oscillation and margin
    crossings = zero_crossings(frequency, (core + tank).imag)
    if crossings.size != 1:
        raise BenchError(f"{name}: {crossings.size} differential resonances between "
                         f"{frequency[0] / 1e9:.2f} and {frequency[-1] / 1e9:.2f} GHz")
    found["f_small"] = float(crossings[0])
    found["conductance_ratio"] = float(-np.interp(crossings[0], frequency, core.real) /
                                       np.interp(crossings[0], frequency, tank.real))

    # the paper's tank: L, C_eff and R from the vco with its Gm-cell starved
    resonance = zero_crossings(frequency, off.imag)
    if resonance.size != 1:
        raise BenchError(f"{name}: the starved vco shows {resonance.size} resonances")
    near = np.abs(frequency / resonance[0] - 1) <= 0.1
    found["r_diff"], found["l_diff"], found["c_diff"], found["f_tank"] = parallel_rlc(
        frequency[near], off[near], resonance[0])
    found["c2_share"] = float(np.abs(np.interp(resonance[0], frequency, ratio_c2)))

    # A-cell: gain and corner, and the gains from the tank to the Gm gates
    wide_f = wide[:, 0]
    band = (wide_f >= 1e9) & (wide_f <= 8e9)
    again = wide[:, 5] + 1j * wide[:, 6]
    found["acell_gain"], found["acell_fc"] = single_pole(wide_f[band], again[band])
    found["gain_n"] = single_pole(wide_f[band], (wide[:, 7] + 1j * wide[:, 8])[band])[0]
    found["gain_p"] = single_pole(wide_f[band], (wide[:, 9] + 1j * wide[:, 10])[band])[0]
    lag = 180 - np.degrees(np.unwrap(np.angle(again)))
    found["acell_lag"] = float(np.interp(found["f_small"], wide_f, lag))

    # common mode
    found["cm_loop_gain"], found["cm_worst_f"] = cm_loop_gain(
        wide_f, wide[:, 1] + 1j * wide[:, 2], wide[:, 3] + 1j * wide[:, 4])
    return found


def paper_figures(found, op):
    """The paper's node resistance, phase-balance frequency and start-up excess.

    Every quantity is per tank node, so L and C of the differential fit become L/2
    and 2C. R adds the Gm devices' output conductance, seen through the C1-C2
    divider, to the paper's R_P || R_F / (1 + |A|), because M3 runs with 0.3 V
    across it and its r_o is not negligible here.
    """
    share = found["c2_share"]
    if not 0 < share < 1:
        raise BenchError(f"C2 share {share:.3f} lies outside 0 to 1")
    resistance = 1 / (2 / found["r_diff"] + (op["m3_gds"] + op["m4_gds"]) * share ** 2)
    inductance = found["l_diff"] / 2
    capacitance = 2 * found["c_diff"]
    frequency = phase_balance(inductance, resistance, capacitance, found["acell_fc"])
    gm_gain = op["m3_gm"] * found["gain_n"] + op["m4_gm"] * found["gain_p"]
    excess = startup_excess(gm_gain, resistance, frequency, found["acell_fc"], 1 / share - 1)
    return {"r_node": resistance, "f_balance": frequency, "startup_excess": excess}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
GROWTH_WINDOWS = ((3e-9, 8e-9), (18e-9, 23e-9))
START_STOP = 23e-9
START_KICK = 30e-15
STARTED = 0.05
FLOOR = 3e-3
SEARCH_ROUNDS = 3
FREE_STOP, FREE_WINDOW = 6.5e-9, 2.5e-9
BAND_KICK = 0.5e-12
OPERATING_STOP, OPERATING_WINDOW = 14e-9, 6e-9


def simulate(run, deck, name):
    """One deck in its own subfolder of the run folder, so that workers never share files."""
    folder = run.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for item in (".spiceinit", "header.spice", "cells.spice"):
        target = folder / item
        if not target.exists():
            target.symlink_to(run.folder / item)
    text = spice.run(deck, folder, name)
    return folder, text


def free_run(run, band, vtune, name, **options):
    """Frequency, amplitude, supply current and Gm current of one free run."""
    stop = options.pop("stop", FREE_STOP)
    window = options.pop("window", FREE_WINDOW)
    folder, text = simulate(run, free_deck(run, band, vtune, name, stop, **options), name)
    waves = read_waves(folder / f"{name}.txt", 3)
    frequency, amplitude = oscillation(waves[:, 0], waves[:, 1], window)
    current = -float(waves[waves[:, 0] >= window, 3].mean())
    gm_current = spice.figures(text).get("gm_current")
    if gm_current is None:
        raise BenchError(f"{name}: no Gm-cell current in the log")
    return {"frequency": frequency, "amplitude": amplitude, "supply": current, "gm_current": gm_current}


def start_run(run, band, vtune, gm_bias, frequency, name):
    """Whether a 30 mV kick grows at a bench Gm feed, and the Gm current it gives.
    frequency is the running oscillator's, and the growth is read from 15 % below
    it to 5 % above it,
    which holds the lower small-signal frequency near the threshold. The
    kick stays well above the few millivolts that the quaddivs put on the tank
    while they run without a clock."""
    folder, text = simulate(run, free_deck(run, band, vtune, name, START_STOP, gm_bias=gm_bias, kick=START_KICK),
                            name)
    waves = read_waves(folder / f"{name}.txt", 3)
    rate, early, late = growth_rate(waves[:, 0], waves[:, 1], *GROWTH_WINDOWS, frequency)
    gm_current = spice.figures(text).get("gm_current")
    if gm_current is None:
        raise BenchError(f"{name}: no Gm-cell current in the log")
    # A fast start saturates before the late window and shows no growth there. A
    # kick that has fallen under FLOOR by the early window is gone, and what grows
    # after it is a quaddiv running without a clock.
    return gm_bias, late > STARTED or (rate > 0 and early > FLOOR), gm_current, rate


def parallel(run, function, cases):
    with ThreadPoolExecutor(max_workers=run.workers) as pool:
        return list(pool.map(lambda case: function(*case), cases))


def rdac_levels(run, codes=DAC_CODES):
    """vtune at the given DAC codes, from the rdac's operating point on the bias block's vref."""
    names = [f"dac{index}" for index in range(10)]
    lines = ["rdac levels", spice.includes(run.folder), f"vsup    vdd   0     {run.vdd:.5g}",
             f"ven     en    0     {run.vdd:.5g}", BIAS]
    for index, code in enumerate(codes):
        lines.append(f"xrdac{index} {' '.join(f'{name}_{index}' for name in names)} vtune{index} vref en vdd 0  rdac")
        lines += [f"v_{name}_{index} {name}_{index} 0 {level * run.vdd:.4g}"
                  for name, level in zip(names, bits(code, 10))]
    lines += [".control", "op"]
    lines += [f'echo "vtune_{code} = $&v(vtune{index})"' for index, code in enumerate(codes)]
    lines += ['echo "vref = $&v(vref)"', ".endc", ".end"]
    _, text = simulate(run, "\n".join(lines) + "\n", "rdac_levels")
    found = spice.figures(text)
    missing = [code for code in codes if f"vtune_{code}" not in found]
    if missing or "vref" not in found:
        raise BenchError(f"rdac_levels: no vtune at codes {missing} or no vref in the log")
    return {code: found[f"vtune_{code}"] for code in codes}, found["vref"]


def band_table(run, ends):
    """Frequency of every band at both ends of the DAC, ends being their vtune."""
    cases = [(band, vtune) for band in range(16) for vtune in ends]
    results = parallel(run, lambda band, vtune: free_run(run, band, vtune, f"band{band:02d}_{int(vtune * 1000)}",
                                                         kick=BAND_KICK), cases)
    table = {}
    for (band, vtune), result in zip(cases, results):
        table.setdefault(band, {})[vtune] = result
    return table


def small_signal_run(run, band, vtune, name, gm_bias=None):
    """ac_deck at one feed: its figures, the paper's figures and the operating point."""
    folder, text = simulate(run, ac_deck(run, band, vtune, name, gm_bias=gm_bias), name)
    op = spice.figures(text)
    missing = [f"{key}_{quantity}" for key in DEVICES for quantity in ("gm", "gds", "ids")
               if f"{key}_{quantity}" not in op]
    if missing:
        raise BenchError(f"{name}: no {' '.join(missing)} in the log")
    found = small_signal(folder, name)
    found.update(paper_figures(found, op))
    found["gm_current"] = 2 * op["m4_ids"]
    found.update(op)
    return found


def startup_search(run, band, vtune, feed_op, frequency):
    """Least Gm feed that starts, by transient, and the start-up condition's prediction.

    Rounds of parallel runs step down (or up) by a factor until a run that starts
    and one that does not bracket the least feed, then one round splits the bracket.
    """
    def batch(shares):
        feeds = [feed_op * share for share in shares]
        return parallel(run, lambda feed: start_run(run, band, vtune, feed, frequency, f"start_{feed * 1e9:.0f}n"),
                        [(feed,) for feed in feeds])

    results = batch((0.1, 0.2, 0.35, 0.55))
    for _ in range(SEARCH_ROUNDS):
        started = [feed for feed, ok, _, _ in results if ok]
        stopped = [feed for feed, ok, _, _ in results if not ok]
        if started and stopped:
            break
        if started:
            low = min(started) / feed_op
            results += batch([low * 0.6 ** step for step in (1, 2, 3)])
        else:
            high = max(stopped) / feed_op
            results += batch([high * 1.4 ** step for step in (1, 2, 3)])
    started = [feed for feed, ok, _, _ in results if ok]
    stopped = [feed for feed, ok, _, _ in results if not ok]
    if started and stopped and max(started) > max(stopped):
        below = max(stopped)
        above = min(feed for feed in started if feed > below)
        results += batch([below / feed_op * (above / below) ** (step / 4) for step in (1, 2, 3)])
    middle, below, above = least_start([(feed, ok) for feed, ok, _, _ in results])
    gm_of = {feed: gm for feed, _, gm, _ in results}
    gm_least = math.sqrt(gm_of[below] * gm_of[above])

    def predict(feeds):
        return parallel(run, lambda feed: small_signal_run(run, band, vtune, f"paper_{feed * 1e9:.0f}n", feed),
                        [(feed,) for feed in feeds])

    feeds = sorted({below, above, below / 1.5, above * 1.5})
    paper = predict(feeds)
    for _ in range(SEARCH_ROUNDS):
        excess = [found["startup_excess"] for found in paper]
        if min(excess) < 0 <= max(excess):
            break
        extra = [feeds[0] / 2, feeds[0] / 4] if min(excess) >= 0 else [feeds[-1] * 2, feeds[-1] * 4]
        paper += predict(extra)
        feeds += extra
        order = np.argsort(feeds)
        feeds, paper = [feeds[index] for index in order], [paper[index] for index in order]
    predicted_feed = threshold(feeds, [found["startup_excess"] for found in paper])
    gm_predicted = float(np.exp(np.interp(math.log(predicted_feed), np.log(feeds),
                                          np.log([found["gm_current"] for found in paper]))))
    return {"gm_least": gm_least, "gm_predicted": gm_predicted, "feed_least": middle,
            "feed_predicted": predicted_feed, "runs": sorted(results)}


def cpu_seconds():
    """User and system time of every finished ngspice run of this process."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(run):
    """Every figure of the bench at the run's corner."""
    found = {}
    cpu = {"start": cpu_seconds()}
    levels, found["vref_v"] = rdac_levels(run)
    low, high = sorted((levels[0], levels[1023]))
    found["vtune_low_v"], found["vtune_high_v"] = low, high
    found["rdac_step_mv"] = max(abs(levels[1023] - levels[0]) / 1023, abs(levels[512] - levels[511])) * 1e3
    table = band_table(run, (low, high))
    cpu["bands"] = cpu_seconds()
    ranges = [(table[band][high]["frequency"], table[band][low]["frequency"]) for band in range(16)]
    found["cover_lo_ghz"], found["cover_hi_ghz"], found["overlap_min_pct"] = band_cover(ranges)
    found["cover_lo_ghz"] /= 1e9
    found["cover_hi_ghz"] /= 1e9
    middles = [0.5 * (low + high) for low, high in ranges]
    steps = [100 * (middles[band] / middles[band + 1] - 1) for band in range(15)]
    found["band_top_ghz"] = ranges[0][1] / 1e9
    found["band_bottom_ghz"] = ranges[15][0] / 1e9
    found["band_step_max_pct"] = max(steps)
    found["span_min_pct"] = min(100 * (high / low - 1) for low, high in ranges)

    # operating point and the phase-balance equation
    band = int(np.argmin([abs(middle - F_CENTRE) for middle in middles]))
    operating = free_run(run, band, low, "operating", stop=OPERATING_STOP, window=OPERATING_WINDOW)
    small = small_signal_run(run, band, low, "operating_ac")
    found["operating_band"] = band
    found["f_sim_ghz"] = operating["frequency"] / 1e9
    found["f_balance_ghz"] = small["f_balance"] / 1e9
    found["phase_balance_err_pct"] = 100 * abs(small["f_balance"] / operating["frequency"] - 1)
    found["acell_fc_ghz"] = small["acell_fc"] / 1e9
    found["acell_phase_deg"] = math.degrees(math.atan(operating["frequency"] / small["acell_fc"]))
    found["cm_loop_gain"] = small["cm_loop_gain"]
    found["amplitude_v"] = operating["amplitude"]
    found["supply_ma"] = operating["supply"] * 1e3
    found["gblc_mw"] = small["core_current"] * run.vdd * 1e3
    cpu["operating"] = cpu_seconds()

    # start-up at the most loaded tank: every unit in, varactor at its largest
    loaded = small_signal_run(run, 15, high, "loaded_ac")
    feed_op = 50e-6 * table[15][high]["gm_current"] / loaded["gm_current"]
    search = startup_search(run, 15, high, feed_op, table[15][high]["frequency"])
    gm_op = table[15][high]["gm_current"]
    found["gm_op_ma"] = gm_op * 1e3
    found["gm_least_ma"] = search["gm_least"] * 1e3
    found["gm_predicted_ma"] = search["gm_predicted"] * 1e3
    found["startup_margin"] = gm_op / search["gm_least"]
    found["startup_err_pct"] = 100 * abs(search["gm_predicted"] / search["gm_least"] - 1)
    cpu["startup"] = cpu_seconds()

    # pushing and drift at fixed codes, with vref and vtune from the bias block and the rdac
    cases = [("push_low", {"vdd": 0.99 * run.vdd}), ("push_high", {"vdd": 1.01 * run.vdd}),
             ("mid", {}), ("cold", {"temp": -40}), ("hot", {"temp": 105})]
    results = parallel(run, lambda name, options: free_run(run, band, Code(DAC_MID), name, kick=BAND_KICK,
                                                           **options), cases)
    by_name = {name: result["frequency"] for (name, _), result in zip(cases, results)}
    found["pushing_mhz_per_v"] = (by_name["push_high"] - by_name["push_low"]) / (0.02 * run.vdd) / 1e6
    found["drift_ppm_per_c"] = (by_name["hot"] - by_name["cold"]) / by_name["mid"] / 145 * 1e6
    temps = [by_name[name] for name in ("cold", "mid", "hot")]
    found["drift_span_pct"] = 100 * (max(temps) - min(temps)) / by_name["mid"]
    found["span_need_pct"] = found["band_step_max_pct"] + 2 * found["drift_span_pct"]
    cpu["fixed_code"] = cpu_seconds()

    # CPU of the runs, by stage
    marks = list(cpu.items())
    for (_, before), (stage, after) in zip(marks[:-1], marks[1:]):
        found[f"cpu_{stage}_s"] = after - before
    found["cpu_s"] = marks[-1][1] - marks[0][1]
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--run", help="run folder of a hand run (default build/runs/osc/CORNER)")
    parser.add_argument("--jobs", type=int, default=WORKERS,
                        help="parallel ngspice runs, one thread each (default $OSC_WORKERS, else $OMP_NUM_THREADS)")
    args = parser.parse_args(argv)
    folder, corner, vdd = spice.bench_folder("osc", args.corner, LEAVES, args.run)
    run = Run(Path(folder), corner, vdd, workers=args.jobs)
    print(f"osc bench at {corner}, vdd {vdd} V, {run.workers} workers")
    print("vref from the bias block; vtune from the rdac, or at its end levels from a bench source "
          "through its output network")
    found = figures(run)
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
#------------------------------------------------------------------------------
# r7_injector.py  Injection phase response, lock range and beta
#------------------------------------------------------------------------------
"""Phase response of the oscillator to one injection pulse, for each width code.

Each reference period is 32 free-running oscillator cycles plus a seeded random share
of half a cycle, so that the pulses land at phases spread over the oscillator cycle.
The oscillator's crossings just before each pulse and just before the next one give
the phase that the pulse moved, against the phase at which it landed. The extremes of
that curve give the lock edges, its falling zero the lock point at zero offset, and
its slope there beta.
"""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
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
F_REF = 125e6
T_REF = 1 / F_REF
MULTIPLE = 32
REF_R = 50                 # reference source impedance
REF_EDGE = 40e-12          # reference rise and fall, 10 to 90 %
FIRST_EDGE = 2e-9          # first reference rising edge
FREE_STOP = 42e-9          # injection-off run
FREE_FROM = 26e-9          # start of its frequency window
BAND_STOP = 20e-9          # band search runs, to a few MHz
BAND_FROM = 10e-9
PULSES = 24                # pulses of a sweep run
SEED = 7                   # of the reference edges' offsets
SETTLED = 30e-9            # pulses before this are not used
WINDOW = 3.5e-9            # crossings before a pulse that fix its phase
GUARD = 0.1e-9             # gap between that window and the pulse
MIN_POINTS = 8             # of a curve
SKIP_EVERY = 8             # one sweep cycle in this many drops its pulse
MAX_GAP = 0.25             # largest landing gap, share of the fold
LOCAL = 0.04               # landing span of the beta fit, cycles
HARMONICS = {0.5: 3, 1.0: 4}                # of the Fourier fit that places the lock point, by fold
GRID = 3600                # points of that fit over the fold
FOLD = 0.5                 # cycles over which the phase response repeats
VTUNE_MID = 0.72           # middle of the varactor's live range at tt
LANE_LOAD = "cap_cmim w=6.27u l=6.27u"    # 60 fF
LANES = ("clk0", "clk90", "clk180", "clk270")
LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "tspc16", "bias")
BIAS_NODESET = ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38"
PROBES = ("diff", "v(inj)", "v(ref)")
TANK_DC = 0.30             # vref through the centre tap
ACROSS = 0.01              # across the pair in the integral run
INTEGRAL_PULSES = 3        # of the integral run, one reference period apart
INTEGRAL_SPAN = 0.6e-9     # integration window after each reference edge
TURN_ON = 0.1              # share of the peak conductance where the switch counts as on
NODESETS = {}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def reference_pwl(starts, vdd, high=T_REF / 2):
    """Reference rising edges at the given times as PWL points, 40 ps from 10 to 90 %."""
    ramp = REF_EDGE / 0.8
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + ramp, vdd), (start + high, vdd), (start + high + ramp, 0.0)]
    return " ".join(f"{t:.7g} {v:.4g}" for t, v in points)


def sweep_edges(f_free, count, seed=SEED, fold=FOLD):
    """Reference edges 32 oscillator cycles apart plus a seeded uniform share of the
    fold. Each landing phase is then spread evenly whatever the pulse before it did,
    where a steady sweep falls into a repeating orbit once the pulses are strong."""
    shares = np.random.default_rng(seed).uniform(0.0, fold, count)
    gaps = (MULTIPLE + shares) / f_free
    return FIRST_EDGE + np.concatenate([[0.0], np.cumsum(gaps[:-1])])


def deck(includes, vdd, wcode, band, vtune, starts, inject, stop, max_step, name, divider=True,
         probes=PROBES, nodeset=BIAS_NODESET):
    """The front end as the top holds it: bias, vco, pulsegen, both dividers and the
    lane buffers with their 60 fF, vtune from a source on the rdac's filter. inject is
    True, False or inj_en's PWL as (time, level) pairs. Without divider, the feedback
    quaddiv and its two buffers stand in for div32 and a capacitor for the tspc16
    clock input."""
    bands = [1 if index < band else 0 for index in range(15)]
    codes = [(wcode >> index) & 1 for index in range(2)]
    lines = [
        f"r7_injector {name}",
        includes,
        ".option method=trap",
        "",
        "* supplies and enable",
        f"vsup     vdd      0        {vdd}",
        f"ven      en_s     0        {vdd}",
        "ren      en_s     en       1k",
        "",
        "* reference through 50 ohm",
        f"vclk     ref_s    0        pwl({reference_pwl(starts, vdd)})",
        f"rref     ref_s    ref      {REF_R}",
        "",
        "* static pins through 1 kohm",
    ]
    pins = [(f"band{index}", level) for index, level in enumerate(bands)]
    pins += [(f"wcode{index}", level) for index, level in enumerate(codes)]
    pins += [("div_rst", 1), ("slip", 0)]
    for pin, level in pins:
        lines.append(f"v_{pin:<8} {pin}_s {'0':>8} {level * vdd:.4g}")
        lines.append(f"r_{pin:<8} {pin}_s {pin:>8} 1k")
    if isinstance(inject, bool):
        lines.append(f"v_inj_en  inj_en_s        0 {int(inject) * vdd:.4g}")
    else:
        levels = " ".join(f"{moment:.7g} {level * vdd:.4g}" for moment, level in inject)
        lines.append(f"v_inj_en  inj_en_s        0 pwl({levels})")
    lines.append("r_inj_en  inj_en_s   inj_en 1k")
    lines += [
        "",
        "* vtune on the rdac's 3.2 pF filter capacitor. The rdac's feedback holds vtune's DC,",
        "* so 1 kohm stands in for its 10 kohm, which alone would take 30 ns to recover",
        "* from the varactor's charge at start.",
        f"vvt      vt_s     0        {vtune:.5g}",
        "xrvt     vt_s     vtune    0        rppd w=1u l=3.6u",
        "xcvt     vtune    0        cap_cmim w=46u l=46u",
        "",
        "* front end",
        "xbias    en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3",
        "+        ibias_c2cf ibias_c2cd vref vdd 0 bias",
        "xvco     tank_p tank_n " + " ".join(f"band{index}" for index in range(15)),
        "+        vtune vref inj ibias_gblc en vdd 0 vco",
        "xpulse   ref wcode0 wcode1 inj_en inj vdd 0 pulsegen",
        "xquad    tank_p tank_n lane_ip lane_in lane_qp lane_qn ibias_qdl en vdd 0 quaddiv",
        "xlane0   lane_ip lane_in clk0   ibias_c2c0 en vdd 0 cml2cmos",
        "xlane90  lane_qp lane_qn clk90  ibias_c2c1 en vdd 0 cml2cmos",
        "xlane180 lane_in lane_ip clk180 ibias_c2c2 en vdd 0 cml2cmos",
        "xlane270 lane_qn lane_qp clk270 ibias_c2c3 en vdd 0 cml2cmos",
    ]
    if divider:
        lines.append("xdiv     tank_p tank_n slip div_rst div cnt ibias_qdf ibias_c2cf ibias_c2cd en vdd 0 div32")
    else:
        lines += [
            "xfquad   tank_p tank_n fb_ip fb_in fb_qp fb_qn ibias_qdf en vdd 0 quaddiv",
            "xfbufi   fb_ip fb_in fb_ck ibias_c2cf en vdd 0 cml2cmos",
            "xfbufq   fb_qp fb_qn fb_ckq ibias_c2cd en vdd 0 cml2cmos",
            "cfck     fb_ck    0        8f                                 $ tspc16 clock input and wire",
            "cfckq    fb_ckq   0        5f",
        ]
    lines += [
        "",
        "* wire and lane loads as in the top",
        "cw_tp    tank_p   0        12f",
        "cw_tn    tank_n   0        12f",
        "cw_inj   inj      0        4f",
        "cw_lip   lane_ip  0        6f",
        "cw_lin   lane_in  0        6f",
        "cw_lqp   lane_qp  0        6f",
        "cw_lqn   lane_qn  0        6f",
    ]
    if divider:
        lines += ["ccnt     cnt      0        5f", "cdiv     div      0        3f"]
    lines += [f"xload_{lane:<6} {lane:<8} 0        {LANE_LOAD}" for lane in LANES]
    lines += [
        "",
        "* start: bias in its working state, a 60 mV differential kick, one output high",
        "* in each divider so that a noiseless quaddiv does not sit balanced",
        nodeset,
        ".ic v(lane_ip)=1.2 v(lane_in)=0.8 " + ("v(xdiv.ip)=1.2 v(xdiv.in)=0.8" if divider else
                                                 "v(fb_ip)=1.2 v(fb_in)=0.8"),
        "ikick    tank_n   tank_p   pwl(0 0 0.1n 0 0.12n 1m 0.17n 1m 0.19n 0)",
        "",
        ".control",
        f"tran 2p {stop:.6g} 0 {max_step:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(tank_p) - v(tank_n)",
        f"wrdata {name}.txt {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def waves(path, columns=len(PROBES)):
    """time and each probe of a run's data file, as columns."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no data file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns + 1 or data.shape[0] < 100:
        raise measure.MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    # wrdata prints seven digits, so two steps under 0.1 fs apart near 160 ns print
    # the same time, and the second of them is dropped.
    data = data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]
    return tuple(data[:, index] for index in range(columns + 1))


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def free_frequency(time, diff, start, stop=None):
    """Frequency (Hz) and amplitude (V, peak) of the differential tank voltage in a window,
    with the frequency of each half of the window for a settling check."""
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    rises = measure.crossings(time[keep], diff[keep], 0.0, "rise")
    if rises.size < 12:
        raise measure.MeasureError(f"{rises.size} oscillator crossings in the window, the oscillator did not start")
    count = np.arange(rises.size)
    period = np.polyfit(count, rises, 1)[0]
    half = rises.size // 2
    first = (rises[half] - rises[0]) / half
    last = (rises[-1] - rises[half]) / (rises.size - 1 - half)
    amplitude = 0.5 * (diff[keep].max() - diff[keep].min())
    return 1 / period, amplitude, 1 / first - 1 / last


def grid_offset(rises, f_free):
    """Time of the free-running grid through a set of rising crossings (mean of each
    crossing less its whole periods)."""
    if rises.size < 4:
        raise measure.MeasureError("too few crossings to place the grid")
    count = np.round((rises - rises[0]) * f_free)
    if np.any(np.diff(count) != 1):
        raise measure.MeasureError("crossings are missing or doubled in a window")
    return float(np.mean(rises - count / f_free))


def envelope(time, diff):
    """Peak |diff| of each half cycle, at the time of that peak."""
    sign = np.signbit(diff)
    cuts = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    times, peaks = [], []
    for begin, end in zip(cuts[:-1], cuts[1:]):
        index = begin + np.argmax(np.abs(diff[begin:end]))
        times.append(time[index])
        peaks.append(abs(diff[index]))
    return np.array(times), np.array(peaks)


def phase_steps(time, diff, pulses, f_free):
    """Landing phase (cycles), phase step (cycles, advance positive) and amplitude dip
    (share) of each pulse that has a whole window before it and before the next one.

    The step of pulse k is how far the free-running grid through the crossings just
    before pulse k+1 lies from the grid just before pulse k. It holds all that the
    oscillator did over that reference cycle, as the lock map needs.
    """
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if pulses.size < 2:
        raise measure.MeasureError("fewer than two pulses")
    rises = measure.crossings(time, diff, 0.0, "rise")
    peak_time, peak = envelope(time, diff)
    offsets = []
    for pulse in pulses:
        inside = rises[(rises > pulse - WINDOW) & (rises < pulse - GUARD)]
        offsets.append(grid_offset(inside, f_free))
    rows = []
    for index in range(pulses.size - 1):
        pulse = pulses[index]
        landing = ((pulse - offsets[index]) * f_free) % 1.0
        moved = (offsets[index + 1] - offsets[index]) * f_free
        step = -(moved - np.round(moved))
        before = peak[(peak_time > pulse - WINDOW) & (peak_time < pulse - GUARD)]
        after = peak[(peak_time > pulse) & (peak_time < pulse + 2e-9)]
        if before.size < 4 or after.size < 4:
            raise measure.MeasureError(f"no amplitude around the pulse at {pulse:.4g} s")
        rows.append((landing, step, 1 - after.min() / np.median(before)))
    return np.array(rows)


def fourier_fit(phase, value, harmonics, fold=FOLD):
    """Coefficients of value against phase (cycles) in harmonics of the fold."""
    turn = 2 * np.pi / fold
    columns = [np.ones_like(phase)]
    for order in range(1, harmonics + 1):
        columns += [np.cos(turn * order * phase), np.sin(turn * order * phase)]
    return np.linalg.lstsq(np.column_stack(columns), value, rcond=None)[0]


def fourier_value(coefficients, phase, fold=FOLD):
    turn = 2 * np.pi / fold
    phase = np.asarray(phase, dtype=float)
    total = np.full_like(phase, coefficients[0])
    for order in range(1, (len(coefficients) - 1) // 2 + 1):
        total += (coefficients[2 * order - 1] * np.cos(turn * order * phase)
                  + coefficients[2 * order] * np.sin(turn * order * phase))
    return total


class CoverageError(measure.MeasureError):
    """A sweep whose landing phases leave too wide a gap to fit."""


def lock_figures(curve, t_ref=T_REF, fold=FOLD, offset_hz=0.0):
    """Lock edges, lock point and beta from a phase response curve.

    curve: rows of landing phase (cycles), phase step (cycles, advance positive) and dip
    (share). An oscillator that runs df fast of the reference drifts df * t_ref cycles a
    reference period, so it holds lock where the step is -df * t_ref on a falling slope,
    and beta is minus that slope. The lock edges are the largest and smallest measured
    steps. The lock point is the falling zero of a Fourier fit, because single points
    near it scatter by a few degrees at some corners, and beta is the slope of a line
    through the points near it. fold is the span over which the curve repeats: half a
    cycle for a conductance across the tank, a whole cycle for a charge into one node.
    Where the fit falls through zero more than once over a whole cycle, the lock point
    of the smaller beta is kept. offset_hz places the lock point of an oscillator that
    runs that far from 32 x f_ref with injection off, where the step is -offset_hz * t_ref.
    """
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 3 or curve.shape[0] < MIN_POINTS or not np.all(np.isfinite(curve)):
        raise measure.MeasureError(f"the curve must be {MIN_POINTS} or more rows of three finite numbers")
    if fold not in HARMONICS:
        raise measure.MeasureError(f"a fold of {fold} cycles is neither half nor a whole cycle")
    landing, step, dip = curve[:, 0] % fold, curve[:, 1], curve[:, 2]
    ordered = np.sort(landing)
    gap = np.max(np.diff(np.concatenate([ordered, [ordered[0] + fold]])))
    if gap > MAX_GAP * fold:
        raise CoverageError(f"landing phases leave a gap of {360 * gap:.0f} deg")
    low, high = -step.max() / t_ref, -step.min() / t_ref
    fit = fourier_fit(landing, step, HARMONICS[fold], fold)
    residual = step - fourier_value(fit, landing, fold)
    found = dict(lock_low_hz=low, lock_high_hz=high, null_share=(0 - low) / (high - low),
                 beta=float("nan"), lock_phase=float("nan"), dip=float("nan"), gap=gap,
                 fit_rms=float(np.sqrt(np.mean(residual ** 2))))

    # A curve that stays on one side of zero has no lock point at zero offset.
    grid = np.arange(GRID) * fold / GRID
    smooth = fourier_value(fit, grid, fold) + offset_hz * t_ref
    following = np.roll(smooth, -1)
    falling = np.nonzero((smooth > 0) & (following <= 0))[0]
    if falling.size > 1 and fold < 1:
        raise measure.MeasureError(f"the fitted step falls through its lock level {falling.size} times in half a cycle")
    if falling.size == 0:
        return found
    points = []
    for index in falling:
        lock = (grid[index] + smooth[index] / (smooth[index] - following[index]) * fold / GRID) % fold
        distance = (landing - lock + fold / 2) % fold - fold / 2
        near = np.abs(distance) <= LOCAL
        if near.sum() >= 4:
            slope = np.polyfit(distance[near], step[near], 1)[0]
        else:
            slope = (fourier_value(fit, [lock + 1e-4], fold) - fourier_value(fit, [lock - 1e-4], fold))[0] / 2e-4
        points.append((-float(slope), lock))
    beta, lock = min(points)
    dip_fit = fourier_fit(landing, dip, HARMONICS[fold], fold)
    found.update(beta=beta, lock_phase=lock, dip=float(fourier_value(dip_fit, [lock], fold)[0]))
    return found


def conductance_integrals(time, current, across, edges, span=INTEGRAL_SPAN):
    """Conductance of the pair integrated over each pulse (S*s), one value per reference
    edge: the conduction current (A) over the voltage held across the pair (V), from
    each edge to span after it."""
    time, current = measure._checked(time, current)
    edges = np.asarray(edges, dtype=float)
    if not np.isfinite(across) or across <= 0:
        raise measure.MeasureError(f"the voltage across the pair must be positive, not {across}")
    if edges.size == 0 or not np.all(np.isfinite(edges)):
        raise measure.MeasureError("no reference edges to integrate from")
    found = []
    for edge in edges:
        keep = (time >= edge) & (time <= edge + span)
        if keep.sum() < 10 or time[keep][-1] < edge + 0.9 * span:
            raise measure.MeasureError(f"the run does not cover {1e9 * span:.1f} ns after the edge at "
                                       f"{1e9 * edge:.3f} ns")
        found.append(np.trapezoid(current[keep], time[keep]) / across)
    return np.array(found)


def on_width(time, conductance, edge, share=TURN_ON, span=INTEGRAL_SPAN):
    """Width (s) of one pulse after an edge where the conductance is above a share of
    its peak: at TURN_ON the width from the switch's turn-on, at 0.5 its half-peak
    width."""
    time, conductance = measure._checked(time, conductance)
    if not 0 < share < 1:
        raise measure.MeasureError(f"a share of {share} of the peak is not inside the pulse")
    keep = (time >= edge) & (time <= edge + span)
    if keep.sum() < 10 or conductance[keep].max() <= 0:
        raise measure.MeasureError("no conducting pulse after the edge")
    level = share * conductance[keep].max()
    rises = measure.crossings(time[keep], conductance[keep], level, "rise")
    falls = measure.crossings(time[keep], conductance[keep], level, "fall")
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise measure.MeasureError(f"{rises.size} rising and {falls.size} falling crossings of "
                                   f"{share:g} of the peak in one pulse")
    return float(falls[0] - rises[0])


def integral_deck(includes, vdd, wcode, starts, stop, name):
    """pulsegen into the pair alone, the pair's nodes held at the tank's DC plus and
    minus half of ACROSS."""
    codes = [(wcode >> index) & 1 for index in range(2)]
    lines = [
        f"r7_injector {name}",
        includes,
        ".option method=trap",
        f"vsup     vdd      0        {vdd}",
        f"vclk     ref_s    0        pwl({reference_pwl(starts, vdd)})",
        f"rref     ref_s    ref      {REF_R}",
        f"v_inj_en inj_en_s 0        {vdd}",
        "r_inj_en inj_en_s inj_en   1k",
    ]
    for index, level in enumerate(codes):
        lines += [f"v_wcode{index} wcode{index}_s 0 {level * vdd:.4g}", f"r_wcode{index} wcode{index}_s wcode{index} 1k"]
    lines += [
        f"vtp      tank_p   0        {TANK_DC + ACROSS / 2:.4g}",
        f"vtn      tank_n   0        {TANK_DC - ACROSS / 2:.4g}",
        "xpulse   ref wcode0 wcode1 inj_en inj vdd 0 pulsegen",
        "xpair    tank_p tank_n inj 0 injpair",
        "cw_inj   inj      0        4f",
        ".control",
        f"tran 0.5p {stop:.6g} 0 0.5p",
        "set wr_singlescale",
        "let conduct = (i(vtn) - i(vtp)) / 2",
        f"wrdata {name}.txt conduct v(inj) v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class Strength:
    """What switch_integral() found, for the last pulse of its run."""
    g_integral_sps: float
    turn_on_width_s: float
    half_peak_width_s: float
    g_peak_s: float
    width_s: float
    peak_v: float
    integrals: np.ndarray = field(repr=False)


def switch_integral(folder, includes, vdd, wcode, pulses=INTEGRAL_PULSES, name=None):
    """Conductance of the pair integrated over one pulse, with ACROSS held across it at
    the tank's DC, the pulse's width from the switch's turn-on and at half the peak
    conductance, the width of inj at vdd/2 and inj's peak. The last pulse is taken,
    because the code capacitors' floating plates start from the operating point."""
    name = name or f"integral_w{wcode}"
    starts = FIRST_EDGE + T_REF * np.arange(pulses)
    stop = starts[-1] + INTEGRAL_SPAN + 0.1e-9
    spice.run(integral_deck(includes, vdd, wcode, starts, stop, name), Path(folder), name)
    time, current, inj, ref = waves(Path(folder) / f"{name}.txt")
    edges = measure.crossings(time, ref, 0.5 * vdd, "rise")
    if edges.size != pulses:
        raise measure.MeasureError(f"{name}: {edges.size} reference edges, {pulses} were driven")
    integrals = conductance_integrals(time, current, ACROSS, edges)
    conductance = current / ACROSS
    rises = measure.crossings(time, inj, 0.5 * vdd, "rise")
    falls = measure.crossings(time, inj, 0.5 * vdd, "fall")
    if rises.size != pulses or falls.size != pulses:
        raise measure.MeasureError(f"{name}: {rises.size} pulses rose and {falls.size} fell at vdd/2 of {pulses}")
    last = edges[-1]
    keep = (time >= last) & (time <= last + INTEGRAL_SPAN)
    return Strength(g_integral_sps=float(integrals[-1]) * 1e12,
                    turn_on_width_s=on_width(time, conductance, last),
                    half_peak_width_s=on_width(time, conductance, last, 0.5),
                    g_peak_s=float(conductance[keep].max()), width_s=float(falls[-1] - rises[-1]),
                    peak_v=float(inj[keep].max()), integrals=integrals)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@dataclass
class Injection:
    """What injector() found. Frequencies in Hz, phases in degrees of the oscillator."""
    beta: float
    lock_low_hz: float
    lock_high_hz: float
    lock_phase_deg: float
    dip_pct: float
    f_free_hz: float
    pulse_delay_s: float
    null_share: float
    gap_deg: float
    fit_rms_deg: float
    skip_shift_hz: float
    skip_null_share: float
    ftl_beta: float
    ftl_lock_phase_deg: float
    curve: np.ndarray = field(repr=False)


def bias_nodeset(folder, includes, vdd):
    """Nodesets for every node of the bias block, from an operating point of the block
    alone started from the loop deck's nodeset. Without them the front end missed the
    bandgap's operating point at ss, 1.14 V and -40 C."""
    key = (str(Path(folder).resolve()), vdd)
    if key not in NODESETS:
        outputs = ("ibias_gblc", "ibias_qdl", "ibias_qdf", "ibias_c2c0", "ibias_c2c1", "ibias_c2c2", "ibias_c2c3",
                   "ibias_c2cf", "ibias_c2cd")
        lines = ["r7_injector bias operating point", includes, f"vsup     vdd      0        {vdd}",
                 f"ven      en       0        {vdd}", "xbias    en " + " ".join(outputs) + " vref vdd 0 bias"]
        lines += [f"xd_{out:<10} {out} {out} 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
                  for out in outputs]
        lines += ["xrct     vref     ct       0        rppd w=2u l=3.6u", BIAS_NODESET,
                  ".control", "op", "print all", ".endc", ".end"]
        text = spice.run("\n".join(lines) + "\n", folder, "bias_op")
        found = re.findall(r"^xbias\.(\w+) = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if len(found) < 2:
            raise measure.MeasureError("bias_op: no node voltages of the bias block")
        NODESETS[key] = ".nodeset " + " ".join(f"v(xbias.{node})={float(value):.4g}" for node, value in found)
    return NODESETS[key]


def free_running(folder, includes, vdd, band, vtune, max_step=MAX_STEP, name="free", divider=True,
                 stop=FREE_STOP, start=FREE_FROM):
    """Injection-off frequency (Hz), amplitude (V) and the frequency drift between the
    halves of the window (Hz), with the reference running, so that the run holds the
    same breakpoints as an injected one."""
    starts = FIRST_EDGE + T_REF * np.arange(int(stop / T_REF) + 1)
    text = deck(includes, vdd, 1, band, vtune, starts, False, stop, max_step, name, divider,
                nodeset=bias_nodeset(folder, includes, vdd))
    spice.run(text, folder, name)
    time, diff, inj, ref = waves(Path(folder) / f"{name}.txt")
    if np.max(inj) > 0.5 * vdd:
        raise measure.MeasureError(f"{name}: a pulse reached the pair with injection off")
    return free_frequency(time, diff, start)


def injector(folder, includes, vdd, wcode, band, vtune, f_free_hz=None, pulses=PULSES,
             max_step=MAX_STEP, name=None, fold=FOLD, seed=SEED, skip_every=SKIP_EVERY):
    """Phase response, beta and lock edges of the injector at one width code.

    folder: a run folder that holds .spiceinit, header.spice and cells.spice
    (spice.prepare or spice.bench_folder). includes: the include lines of its decks
    (spice.includes(folder)). vdd: supply (V). wcode: width code 0 to 3. band: bank
    code 0 to 15 (units switched in). vtune: varactor control (V), from a source
    on the rdac's filter capacitor. f_free_hz: injection-off frequency at this
    band and vtune, measured at the same max_step; when None a free-running run of
    its own measures it. max_step: the transient's maximum step, the loop run's
    by default, because trap's numerical frequency follows the step. fold: cycles
    over which the phase response repeats (lock_figures). seed: of the reference
    edges' shares. skip_every: one sweep cycle in this many drops its pulse; None
    drops none, and the skip figures are then NaN.

    Returns an Injection: beta at zero offset, lock_low_hz and lock_high_hz (offsets
    of the free-running frequency from 32 x f_ref that still lock, negative is slow),
    the lock phase and amplitude dip there, the pulse delay from ref to inj,
    skip_shift_hz (frequency over a cycle whose pulse is dropped, as the FTL sees it,
    less f_free), skip_null_share (where the FTL's null lies in the lock range, 0 at
    its low edge), and curve, rows of landing phase (deg, inj's rising crossing after
    the last rising crossing of tank_p - tank_n), phase step (deg of the oscillator,
    advance positive) and dip (%).
    """
    folder = Path(folder)
    name = name or f"sweep_w{wcode}"
    if f_free_hz is None:
        f_free_hz = free_running(folder, includes, vdd, band, vtune, max_step, f"{name}_free")[0]
    count, skipped = sweep_plan(pulses, skip_every)
    starts = sweep_edges(f_free_hz, count, seed=seed, fold=fold)
    stop = starts[-1] + T_REF / 2
    spice.run(deck(includes, vdd, wcode, band, vtune, starts, skip_plan(starts, skipped), stop, max_step, name,
                   nodeset=bias_nodeset(folder, includes, vdd)), folder, name)
    time, diff, inj, ref = waves(folder / f"{name}.txt")
    ref_times, pulsed, delay = pulse_plan(time, inj, ref, vdd, skipped)
    used = ref_times > SETTLED
    rows = phase_steps(time, diff, ref_times[used] + delay, f_free_hz)
    injected = pulsed[used][:-1]
    found = lock_figures(rows[injected], fold=fold)
    shift = float(np.mean(rows[~injected, 1])) / T_REF if np.any(~injected) else float("nan")
    held = lock_figures(rows[injected], fold=fold, offset_hz=-shift) if np.isfinite(shift) else {}
    curve = np.column_stack([360 * rows[injected, 0], 360 * rows[injected, 1], 100 * rows[injected, 2]])
    return Injection(beta=found["beta"], lock_low_hz=found["lock_low_hz"], lock_high_hz=found["lock_high_hz"],
                     lock_phase_deg=360 * found["lock_phase"], dip_pct=100 * found["dip"], f_free_hz=f_free_hz,
                     pulse_delay_s=delay, null_share=found["null_share"], gap_deg=360 * found["gap"],
                     fit_rms_deg=360 * found["fit_rms"], skip_shift_hz=shift,
                     skip_null_share=(0 - found["lock_low_hz"] - shift) / (found["lock_high_hz"] - found["lock_low_hz"]),
                     ftl_beta=held.get("beta", float("nan")),
                     ftl_lock_phase_deg=360 * held.get("lock_phase", float("nan")),
                     curve=curve)


def sweep_plan(pulses, skip_every=SKIP_EVERY):
    """Reference edges of a sweep run and the indices of those whose pulse is dropped,
    for a count of pulses after SETTLED; the last edge only closes the last step."""
    first = int(np.ceil(SETTLED * F_REF))
    if not skip_every:
        return first + pulses + 1, []
    count = first + pulses + pulses // (skip_every - 1) + 1
    return count, [index for index in range(first, count - 1) if (index - first) % skip_every == skip_every - 1]


def skip_plan(starts, skipped):
    """inj_en as (time, level) pairs: low from 1 ns after the edge before each skipped
    edge to 1 ns after it. The latch takes inj_en while ref is low, so exactly that
    pulse is dropped."""
    plan = [(0.0, 1)]
    for index in skipped:
        plan += [(starts[index - 1] + 1e-9, 1), (starts[index - 1] + 1.04e-9, 0),
                 (starts[index] + 1e-9, 0), (starts[index] + 1.04e-9, 1)]
    return plan


def pulse_plan(time, inj, ref, vdd, skipped):
    """Reference edges, whether each carried a pulse, and the median pulse delay. A
    pulse where one was to be skipped, or none where one was due, fails."""
    ref_times = measure.crossings(time, ref, 0.5 * vdd, "rise")
    pulse_times = measure.crossings(time, inj, 0.5 * vdd, "rise")
    pulsed = np.array([np.any((pulse_times > edge) & (pulse_times < edge + 1e-9)) for edge in ref_times])
    expected = np.ones(ref_times.size, bool)
    expected[[index for index in skipped if index < ref_times.size]] = False
    if not np.array_equal(pulsed, expected) or pulse_times.size != pulsed.sum():
        raise measure.MeasureError(f"{pulsed.sum()} of {ref_times.size} reference edges carried a pulse, "
                                   f"{expected.sum()} were to")
    delays = [pulse_times[(pulse_times > edge) & (pulse_times < edge + 1e-9)][0] - edge
              for edge in ref_times[pulsed]]
    return ref_times, pulsed, float(np.median(delays))


def pick_band(folder, includes, vdd, vtune, target=MULTIPLE * F_REF, max_step=MAX_STEP, divider=True):
    """The band nearest a target at one vtune, from short runs at the two ends of the
    bank, because 1/f^2 grows linearly with the switched capacitance."""
    ends = {band: free_running(folder, includes, vdd, band, vtune, max_step, f"band{band}", divider,
                               BAND_STOP, BAND_FROM)[0] for band in (0, 15)}
    inverse = {band: frequency ** -2 for band, frequency in ends.items()}
    guess = (target ** -2 - inverse[0]) / (inverse[15] - inverse[0]) * 15
    return min(max(int(round(guess)), 0), 15)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def print_strength(folder, includes, vdd, codes):
    for code in codes:
        strength = switch_integral(folder, includes, vdd, code)
        print(f"w{code}_g_integral_sps = {strength.g_integral_sps:.4g}")
        print(f"w{code}_g_peak_ms = {strength.g_peak_s * 1e3:.4g}")
        print(f"w{code}_turn_on_width_ps = {strength.turn_on_width_s * 1e12:.4g}")
        print(f"w{code}_half_peak_width_ps = {strength.half_peak_width_s * 1e12:.4g}")
        print(f"w{code}_half_vdd_width_ps = {strength.width_s * 1e12:.4g}")
        print(f"w{code}_peak_share = {strength.peak_v / vdd:.4g}")


SWEEP_FIGURES = ("beta", "lock_low_mhz", "lock_high_mhz", "null_share", "lock_phase_deg", "dip_pct",
                 "pulse_delay_ps", "gap_deg", "fit_rms_deg", "skip_shift_mhz", "skip_lock_low_mhz",
                 "skip_lock_high_mhz", "skip_null_share", "ftl_beta", "ftl_lock_phase_deg")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--codes", type=int, nargs="*", default=[0, 1, 2, 3])
    parser.add_argument("--vtune", type=float, default=None, help="varactor control (V), default mid-range")
    parser.add_argument("--band", type=int, default=None, help="bank code, default the band nearest 4 GHz")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--fold", type=float, default=FOLD, choices=sorted(HARMONICS),
                        help="cycles over which the phase response repeats")
    parser.add_argument("--jobs", type=int, default=1, help="codes run side by side, one ngspice each")
    parser.add_argument("--run", help="run folder (default build/runs/r7_injector/CORNER)")
    parser.add_argument("--strength", action="store_true", help="the pulse's integral and widths alone, no sweep")
    args = parser.parse_args(argv)

    folder, corner, vdd = spice.bench_folder("r7_injector", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)
    if args.strength:
        print_strength(folder, includes, vdd, args.codes)
        return 0
    vtune = VTUNE_MID if args.vtune is None else args.vtune
    band = pick_band(folder, includes, vdd, vtune, max_step=args.max_step) if args.band is None else args.band
    f_free, amplitude, drift = free_running(folder, includes, vdd, band, vtune, args.max_step)
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4g}")
    print(f"f_free_ghz = {f_free / 1e9:.6f}")
    print(f"amplitude_v = {amplitude:.4g}")
    print(f"free_drift_mhz = {drift / 1e6:.4g}")
    print_strength(folder, includes, vdd, args.codes)
    # A sweep whose landings leave a gap has no phase response to fit. Its figures
    # are printed as nan, which fails every row on them, while the pulse's own
    # figures above still stand.
    def sweep(code):
        try:
            return injector(folder, includes, vdd, code, band, vtune, f_free, args.pulses, args.max_step,
                            fold=args.fold)
        except CoverageError as error:
            print(f"w{code} sweep failed: {error}")
            return None

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sweep, args.codes))
    for code, found in zip(args.codes, results):
        if found is None:
            for name in SWEEP_FIGURES:
                print(f"w{code}_{name} = nan")
            continue
        np.savetxt(folder / f"prc_w{code}.txt", found.curve, fmt="%.4f",
                   header="landing_deg step_deg dip_pct")
        print(f"w{code}_beta = {found.beta:.4g}")
        print(f"w{code}_lock_low_mhz = {found.lock_low_hz / 1e6:.4g}")
        print(f"w{code}_lock_high_mhz = {found.lock_high_hz / 1e6:.4g}")
        print(f"w{code}_null_share = {found.null_share:.4g}")
        print(f"w{code}_lock_phase_deg = {found.lock_phase_deg:.4g}")
        print(f"w{code}_dip_pct = {found.dip_pct:.4g}")
        print(f"w{code}_pulse_delay_ps = {found.pulse_delay_s * 1e12:.4g}")
        print(f"w{code}_gap_deg = {found.gap_deg:.3g}")
        print(f"w{code}_fit_rms_deg = {found.fit_rms_deg:.3g}")
        print(f"w{code}_skip_shift_mhz = {found.skip_shift_hz / 1e6:.4g}")
        print(f"w{code}_skip_lock_low_mhz = {(found.lock_low_hz + found.skip_shift_hz) / 1e6:.4g}")
        print(f"w{code}_skip_lock_high_mhz = {(found.lock_high_hz + found.skip_shift_hz) / 1e6:.4g}")
        print(f"w{code}_skip_null_share = {found.skip_null_share:.4g}")
        print(f"w{code}_ftl_beta = {found.ftl_beta:.4g}")
        print(f"w{code}_ftl_lock_phase_deg = {found.ftl_lock_phase_deg:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

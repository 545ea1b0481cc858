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
MAX_GAP = 0.125            # largest landing gap, cycles
LOCAL = 0.06               # landing span of the beta fit, cycles
VTUNE_MID = 0.72           # middle of the varactor's live range at tt
LANE_LOAD = "cap_cmim w=6.27u l=6.27u"    # 60 fF
LANES = ("clk0", "clk90", "clk180", "clk270")
LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "tspc16", "bias")
BIAS_NODESET = ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38"
PROBES = ("diff", "v(inj)", "v(ref)")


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


def sweep_edges(f_free, count, seed=SEED):
    """Reference edges 32 oscillator cycles apart plus a seeded uniform share of half a
    cycle. Each landing phase is then spread evenly whatever the pulse before it did,
    where a steady sweep falls into a repeating orbit once the pulses are strong."""
    shares = np.random.default_rng(seed).uniform(0.0, 0.5, count)
    gaps = (MULTIPLE + shares) / f_free
    return FIRST_EDGE + np.concatenate([[0.0], np.cumsum(gaps[:-1])])


def deck(includes, vdd, wcode, band, vtune, starts, inject, stop, max_step, name, divider=True,
         probes=PROBES):
    """The front end as the top holds it: bias, vco, pulsegen, both dividers and the
    lane buffers with their 60 fF, vtune through the rdac's output network. inject is
    True, False or the time at which inj_en rises. Without divider, the feedback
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
        lines.append(f"v_inj_en  inj_en_s        0 pwl(0 0 {inject:.6g} 0 {inject + 40e-12:.6g} {vdd:.4g})")
    lines.append("r_inj_en  inj_en_s   inj_en 1k")
    lines += [
        "",
        "* vtune through the rdac's output network",
        f"vvt      vt_s     0        {vtune:.5g}",
        "xrvt     vt_s     vtune    0        rppd w=0.5u l=19.1u",
        "xcvt     vtune    0        cap_cmim w=25.8u l=25.8u",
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
        BIAS_NODESET,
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


def lock_figures(curve, t_ref=T_REF):
    """Lock edges, lock point and beta from a phase response curve.

    curve: rows of landing phase (cycles), phase step (cycles, advance positive) and dip
    (share). An oscillator that runs df fast of the reference drifts df * t_ref cycles a
    reference period, so it holds lock where the step is -df * t_ref on a falling slope,
    and beta is minus that slope. The lock edges come from the largest and smallest
    measured steps, because a strong pulse gives a sawtooth that no smooth fit follows.
    """
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 2 or curve.shape[1] != 3 or curve.shape[0] < MIN_POINTS or not np.all(np.isfinite(curve)):
        raise measure.MeasureError(f"the curve must be {MIN_POINTS} or more rows of three finite numbers")
    order = np.argsort(curve[:, 0] % 0.5)
    landing, step, dip = curve[order, 0] % 0.5, curve[order, 1], curve[order, 2]
    gap = np.max(np.diff(np.concatenate([landing, [landing[0] + 0.5]])))
    if gap > MAX_GAP:
        raise measure.MeasureError(f"landing phases leave a gap of {360 * gap:.0f} deg")

    # The curve repeats every half cycle, so the last point is followed by the first.
    following = np.roll(step, -1)
    falling = np.nonzero((step > 0) & (following <= 0))[0]
    if falling.size > 1:
        raise measure.MeasureError(f"the step falls through zero {falling.size} times in half a cycle")
    low, high = -step.max() / t_ref, -step.min() / t_ref
    found = dict(lock_low_hz=low, lock_high_hz=high, null_share=(0 - low) / (high - low),
                 beta=float("nan"), lock_phase=float("nan"), dip=float("nan"), gap=gap)
    if falling.size == 0:
        return found

    # lock point between the bracketing points, beta from a line through its neighbours
    index = falling[0]
    after = (index + 1) % landing.size
    span = (landing[after] - landing[index]) % 0.5
    share = step[index] / (step[index] - step[after])
    lock = (landing[index] + share * span) % 0.5
    # A cubic through the points near the lock point where there are enough of them,
    # else the line through the two that bracket it.
    distance = (landing - lock + 0.25) % 0.5 - 0.25
    near = np.abs(distance) <= LOCAL
    if near.sum() >= 6:
        slope = np.polyfit(distance[near], step[near], 3)[2]
    else:
        slope = (step[after] - step[index]) / span
    found.update(beta=-float(slope), lock_phase=lock, dip=dip[index] + share * (dip[after] - dip[index]))
    return found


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
    curve: np.ndarray = field(repr=False)


def free_running(folder, includes, vdd, band, vtune, max_step=MAX_STEP, name="free", divider=True,
                 stop=FREE_STOP, start=FREE_FROM):
    """Injection-off frequency (Hz), amplitude (V) and the frequency drift between the
    halves of the window (Hz), with the reference running, so that the run holds the
    same breakpoints as an injected one."""
    starts = FIRST_EDGE + T_REF * np.arange(int(stop / T_REF) + 1)
    text = deck(includes, vdd, 1, band, vtune, starts, False, stop, max_step, name, divider)
    spice.run(text, folder, name)
    time, diff, inj, ref = waves(Path(folder) / f"{name}.txt")
    if np.max(inj) > 0.5 * vdd:
        raise measure.MeasureError(f"{name}: a pulse reached the pair with injection off")
    return free_frequency(time, diff, start)


def injector(folder, includes, vdd, wcode, band, vtune, f_free_hz=None, pulses=PULSES,
             max_step=MAX_STEP, name=None):
    """Phase response, beta and lock edges of the injector at one width code.

    folder: a run folder that holds .spiceinit, header.spice and cells.spice
    (spice.prepare or spice.bench_folder). includes: the include lines of its decks
    (spice.includes(folder)). vdd: supply (V). wcode: width code 0 to 3. band: bank
    code 0 to 15 (units switched in). vtune: varactor control (V), from a source
    through the rdac's output network. f_free_hz: injection-off frequency at this
    band and vtune, measured at the same max_step; when None a free-running run of
    its own measures it. max_step: the transient's maximum step, the loop run's
    by default, because trap's numerical frequency follows the step.

    Returns an Injection: beta at zero offset, lock_low_hz and lock_high_hz (offsets
    of the free-running frequency from 32 x f_ref that still lock, negative is slow),
    the lock phase and amplitude dip there, the pulse delay from ref to inj, and curve,
    rows of landing phase (deg, inj's rising crossing after the last rising crossing
    of tank_p - tank_n), phase step (deg of the oscillator, advance positive) and dip (%).
    """
    folder = Path(folder)
    name = name or f"sweep_w{wcode}"
    if f_free_hz is None:
        f_free_hz = free_running(folder, includes, vdd, band, vtune, max_step, f"{name}_free")[0]
    starts = sweep_edges(f_free_hz, int(np.ceil(SETTLED * F_REF)) + pulses + 1)
    stop = starts[-1] + T_REF / 2
    spice.run(deck(includes, vdd, wcode, band, vtune, starts, True, stop, max_step, name), folder, name)
    time, diff, inj, ref = waves(folder / f"{name}.txt")
    pulse_times = measure.crossings(time, inj, 0.5 * vdd, "rise")
    ref_times = measure.crossings(time, ref, 0.5 * vdd, "rise")
    if pulse_times.size != ref_times.size:
        raise measure.MeasureError(f"{name}: {pulse_times.size} pulses for {ref_times.size} reference edges")
    delay = float(np.median(pulse_times - ref_times))
    used = pulse_times[pulse_times > SETTLED]
    rows = phase_steps(time, diff, used, f_free_hz)
    found = lock_figures(rows)
    curve = np.column_stack([360 * rows[:, 0], 360 * rows[:, 1], 100 * rows[:, 2]])
    return Injection(beta=found["beta"], lock_low_hz=found["lock_low_hz"], lock_high_hz=found["lock_high_hz"],
                     lock_phase_deg=360 * found["lock_phase"], dip_pct=100 * found["dip"], f_free_hz=f_free_hz,
                     pulse_delay_s=delay, null_share=found["null_share"], gap_deg=360 * found["gap"],
                     curve=curve)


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

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--codes", type=int, nargs="*", default=[0, 1, 2, 3])
    parser.add_argument("--vtune", type=float, default=None, help="varactor control (V), default mid-range")
    parser.add_argument("--band", type=int, default=None, help="bank code, default the band nearest 4 GHz")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    parser.add_argument("--pulses", type=int, default=PULSES)
    parser.add_argument("--jobs", type=int, default=1, help="codes run side by side, one ngspice each")
    parser.add_argument("--run", help="run folder (default build/runs/r7_injector/CORNER)")
    args = parser.parse_args(argv)

    folder, corner, vdd = spice.bench_folder("r7_injector", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)
    vtune = VTUNE_MID if args.vtune is None else args.vtune
    band = pick_band(folder, includes, vdd, vtune, max_step=args.max_step) if args.band is None else args.band
    f_free, amplitude, drift = free_running(folder, includes, vdd, band, vtune, args.max_step)
    print(f"band = {band}")
    print(f"vtune_v = {vtune:.4g}")
    print(f"f_free_ghz = {f_free / 1e9:.6f}")
    print(f"amplitude_v = {amplitude:.4g}")
    print(f"free_drift_mhz = {drift / 1e6:.4g}")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda code: injector(folder, includes, vdd, code, band, vtune, f_free, args.pulses,
                                                      args.max_step), args.codes))
    for code, found in zip(args.codes, results):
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
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

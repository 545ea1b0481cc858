#!/usr/bin/env python3
#------------------------------------------------------------------------------
# spur_bench.py  Reference spur of the lane clock at the residual offset
#------------------------------------------------------------------------------
"""Reference spur of the 2 GHz lane clock, locked at the offset that the loop leaves.

The FTL holds the oscillator's frequency over a cycle whose pulse is dropped within the
larger of the peak DAC step and the detector's resolution (0.5 MHz for each picosecond
of DTC step, never less than the 1 ps that the detector is built to). The bench
measures both on the rdac and the dtc, steps vtune through the oscillator's gain until
a locked run shows that offset over its dropped pulse, and takes the spur from a
spectrum of clk0 over the whole reference periods before it.
"""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import r7_injector as injection  # noqa: E402
import spice  # noqa: E402
from r7_injector import F_REF, FIRST_EDGE, MAX_STEP, MULTIPLE, REF_EDGE, REF_R, T_REF  # noqa: E402

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------
LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "dtc", "bbpd", "rdac", "bias")
F_LANE = MULTIPLE * F_REF / 2
WCODE = 0                  # width code of the loop, the only one with two-sided lock at tt
DETECTOR_FLOOR = 1e-12     # detector resolution the design is held to
HZ_PER_SECOND = MULTIPLE / T_REF ** 2         # offset that moves the edge 1 s a period, 0.5 MHz per ps
TUNE_STEP = 0.05           # vtune step for the oscillator's gain
GAIN_STOP = 20e-9          # runs for the gain, as long as the band runs
GAIN_FROM = 10e-9
TUNE_TRIES = 3             # locked runs onto the target offset
TUNE_TOLERANCE = 0.15      # of the residual offset
SPECTRUM_PERIODS = 4       # reference periods in the spectrum
SKIP_EDGE = 23             # edge whose pulse is dropped, after the spectrum
PULSE_TAIL = 0.5e-9        # run past the last edge, which carries the slow corner's 195 ps delay
SETTLED_PS = 20.0          # lane edge movement over the spectrum, as 2.5 MHz off lock gives
SAMPLES = 8192             # spectrum samples a reference period
CARRIER_FLOOR = 1e-4       # carrier line below the largest one that counts as none
DTC_PERIOD = T_REF         # the loop's rate, because at 4 ns a slow delay near 2 ns met the falling edge
DTC_CODES = (319, 320, 383, 384, 447, 448, 511, 512, 513)
DTC_SEGMENT = 256          # fine codes under one coarse tap
DAC_CODES = tuple(sorted({code for bit in range(1, 10) for code in (2 ** bit - 1, 2 ** bit, 1023 - 2 ** bit,
                                                                       1024 - 2 ** bit)} | {0, 1, 1022, 1023}))
DAC_LINE = re.compile(r"^dac_code\s+(\d+)\s+([-+0-9.eE]+)\s*$", re.MULTILINE)
BIAS_OUTPUTS = ("ibias_gblc", "ibias_qdl", "ibias_qdf", "ibias_c2c0", "ibias_c2c1", "ibias_c2c2", "ibias_c2c3",
                "ibias_c2cf", "ibias_c2cd")


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def spur_dbc(time, value, start, periods, t_ref=T_REF, carrier=F_LANE, samples=SAMPLES):
    """Largest sideband 1/t_ref from the carrier, in dB below the carrier, from a
    spectrum of the waveform over whole reference periods from start. Returns the
    worse sideband and both of them (lower, upper).

    A carrier that is not the largest line within half its frequency is a wrong
    spectrum, and the largest line is then returned as the worst spur, above 0 dBc,
    so that the figure fails its limit rather than the bench."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 16:
        raise measure.MeasureError("the waveform must be two equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("the waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise strictly")
    stop = start + periods * t_ref
    if periods < 1 or start < time[0] or stop > time[-1]:
        raise measure.MeasureError("the spectrum window lies outside the waveform")
    harmonic = carrier * t_ref
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise measure.MeasureError("the carrier is not a whole multiple of the reference")
    grid = start + np.arange(periods * samples) * (t_ref / samples)
    uniform = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean()))
    centre = int(round(harmonic)) * periods
    if centre + periods >= spectrum.size:
        raise measure.MeasureError("too few samples for the carrier")
    near = spectrum[centre // 2:centre * 3 // 2]
    if not spectrum[centre] > CARRIER_FLOOR * near.max():
        raise measure.MeasureError("no carrier in the spectrum")
    low = 20 * np.log10(spectrum[centre - periods] / spectrum[centre])
    high = 20 * np.log10(spectrum[centre + periods] / spectrum[centre])
    worst = max(low, high)
    if spectrum[centre] < near.max():
        worst = max(worst, 20 * np.log10(near.max() / spectrum[centre]))
    return worst, low, high


def stop_reason(worst, offset, residual, moved):
    """Why the bench cannot give spur_dbc, or None.

    An offset off its target or a lane edge that still moves leaves no locked clock to
    measure. A spur of 0 dBc or more already fails its row, so those figures are
    printed rather than the bench stopped."""
    if not np.isfinite(worst):
        return f"the spur is {worst}"
    if worst >= 0:
        return None
    if not abs(offset - (1 + TUNE_TOLERANCE) * residual) <= TUNE_TOLERANCE * residual:
        return f"the offset is {offset / 1e6:.3f} MHz after {TUNE_TRIES} locked runs, against {residual / 1e6:.3f} MHz"
    if not moved <= SETTLED_PS * 1e-12:
        return f"the lane edge still moves {moved * 1e12:.2f} ps over the spectrum, not locked"
    return None


def edge_lags(time, lane, ref, vdd, period=1 / F_LANE):
    """Lag of the lane's rising edges behind each reference rising edge, modulo the
    lane period, from the first lane edge after it."""
    lane_rises = measure.crossings(time, lane, 0.5 * vdd, "rise")
    ref_rises = measure.crossings(time, ref, 0.5 * vdd, "rise")
    lags = []
    for edge in ref_rises:
        after = lane_rises[lane_rises > edge]
        if after.size:
            lags.append((after[0] - edge) % period)
    return ref_rises[:len(lags)], np.array(lags)


def spread(lags, period=1 / F_LANE):
    """Peak-to-peak of lags taken round the lane period."""
    lags = np.asarray(lags, dtype=float)
    if lags.size < 2:
        raise measure.MeasureError("fewer than two lags")
    centred = (lags - lags[0] + period / 2) % period - period / 2
    return float(np.ptp(centred))


def largest_step(codes, values, segment=None):
    """Largest step between consecutive codes of the list, leaving out steps that
    cross into the next segment of that many codes (a DTC's coarse carry)."""
    steps = [abs(values[index + 1] - values[index]) for index in range(len(codes) - 1)
             if codes[index + 1] == codes[index] + 1
             and (segment is None or codes[index] // segment == codes[index + 1] // segment)]
    if not steps:
        raise measure.MeasureError("no consecutive codes")
    if not np.all(np.isfinite(steps)):
        raise measure.MeasureError("a step is not a number")
    return max(steps)


def tune_gain(tried, free_gain):
    """Gain that places the next locked run: the secant through the last two locked
    runs, or the free-running gain while there is one run or the secant is implausible
    (wrong sign, or off the free gain by more than a factor 2)."""
    if len(tried) < 2:
        return free_gain
    (first, before), (second, after) = tried[-2], tried[-1]
    if abs(second - first) < 1e-5:
        return free_gain
    secant = (after - before) / (second - first)
    if not 0.5 < secant / free_gain < 2.0:
        return free_gain
    return secant


# ------------------------------------------------------------------------------
# Run costs
# ------------------------------------------------------------------------------
STEP_LINE = re.compile(r"Transient timepoints\s*=\s*(\d+)")


class Ledger:
    """CPU time of every ngspice run this process waits for, and each run's steps."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.rows = []

    def __call__(self, names, job, *args, **kwargs):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = job(*args, **kwargs)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        steps = 0
        for name in names.split("+"):
            log = self.folder / f"{name}.log"
            found = STEP_LINE.search(log.read_text(errors="replace")) if log.is_file() else None
            steps += int(found.group(1)) if found else 0
        self.rows.append((names, cpu, steps))
        return result

    def report(self):
        for name, cpu, steps in self.rows:
            print(f"run {name}: cpu {cpu:.1f} s, {steps} steps")
        print(f"spur_cpu_s = {sum(cpu for _, cpu, _ in self.rows):.1f}")


# ------------------------------------------------------------------------------
# Detector and DAC
# ------------------------------------------------------------------------------

def dtc_deck(includes, vdd, codes, name):
    """The dtc with the detector on its output, one code a reference cycle, codes
    changed on the falling edge as the logic does."""
    ramp = REF_EDGE / 0.8
    stop = FIRST_EDGE + len(codes) * DTC_PERIOD
    points = [(0.0, 0.0)]
    for number in range(len(codes)):
        start = FIRST_EDGE + number * DTC_PERIOD
        points += [(start, 0.0), (start + ramp, vdd), (start + DTC_PERIOD / 2, vdd),
                   (start + DTC_PERIOD / 2 + ramp, 0.0)]
    lines = [
        f"spur_bench {name}",
        includes,
        ".option method=trap",
        f"vsup     vdd      0        {vdd}",
        "vref     ref_s    0        pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")",
        f"rref     ref_s    ref      {REF_R}",
        "xdtc     ref " + " ".join(f"dtc{index}" for index in range(10)) + " refd vdd 0 dtc",
        "xbbpd    refd div early vdd 0 bbpd",
        "vdiv     div_s    0        0",
        "rdiv     div_s    div      1k",
        "cw_refd  refd     0        3f",
    ]
    for bit in range(10):
        levels = [((code >> bit) & 1) * vdd for code in codes]
        pwl = [(0.0, levels[0])]
        for number in range(1, len(codes)):
            change = FIRST_EDGE + (number - 0.5) * DTC_PERIOD
            pwl += [(change, levels[number - 1]), (change + 30e-12, levels[number])]
        lines.append(f"vc{bit:<7} c{bit}_s     0        pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pwl) + ")")
        lines.append(f"rc{bit:<7} c{bit}_s     dtc{bit:<5} 1k")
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


def dtc_step(folder, includes, vdd, codes=DTC_CODES):
    """Largest step of the DTC's delay over the code pairs (s)."""
    name = "dtc_steps"
    spice.run(dtc_deck(includes, vdd, codes, name), folder, name)
    time, ref, refd = injection.waves(Path(folder) / f"{name}.txt", 2)
    rises = measure.crossings(time, ref, 0.5 * vdd, "rise")
    outs = measure.crossings(time, refd, 0.5 * vdd, "rise")
    if rises.size != len(codes) or outs.size != len(codes):
        raise measure.MeasureError(f"{name}: {rises.size} ref and {outs.size} refd edges for {len(codes)} codes")
    return largest_step(codes, outs - rises, DTC_SEGMENT)


def dac_deck(includes, vdd, codes, name, nodeset):
    """The rdac on the bias block's vref, solved at each code. An R-2R ladder steps
    farthest where a bit carries, so the codes are the carries of every bit."""
    lines = [
        f"spur_bench {name}",
        includes,
        f"vsup     vdd      0        {vdd}",
        f"ven      en       0        {vdd}",
    ]
    lines += [f"vdac{bit:<4} dac{bit}     0        0" for bit in range(10)]
    lines += [
        "xbias    en ibias_gblc ibias_qdl ibias_qdf ibias_c2c0 ibias_c2c1 ibias_c2c2 ibias_c2c3",
        "+        ibias_c2cf ibias_c2cd vref vdd 0 bias",
        "xrdac    " + " ".join(f"dac{bit}" for bit in range(10)) + " vtune vref en vdd 0 rdac",
        "* the bias outputs into their loads' diodes, vref into the tank's centre tap",
    ]
    lines += [f"xd_{out:<10} {out} {out} 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"
              for out in BIAS_OUTPUTS]
    lines += [
        "xrct     vref     ct       0        rppd w=2u l=3.6u",
        "xcct     ct       0        cap_cmim w=80u l=80u",
        nodeset,
        "* one LSB is under 1 mV, far below the default reltol",
        ".option reltol=1e-6 vntol=1e-9",
        ".control",
    ]
    for code in codes:
        lines += [f"alter vdac{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(10)]
        lines += ["op", f'echo "dac_code {code} $&v(vtune)"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_steps(folder, includes, vdd, codes=DAC_CODES):
    """Largest vtune step over the carries (V)."""
    name = "dac_carries"
    text = spice.run(dac_deck(includes, vdd, codes, name, injection.bias_nodeset(folder, includes, vdd)), folder, name)
    found = {int(code): float(value) for code, value in DAC_LINE.findall(text)}
    missing = [code for code in codes if code not in found]
    if missing:
        raise measure.MeasureError(f"{name}: no vtune at codes {missing[:4]}")
    return largest_step(list(codes), [found[code] for code in codes])


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def free(folder, includes, vdd, band, vtune, name):
    return injection.free_running(folder, includes, vdd, band, vtune, name=name, divider=False,
                                  stop=GAIN_STOP, start=GAIN_FROM)[0]


def locked_deck(folder, includes, vdd, band, vtune, name):
    """Injected from the first edge, the spectrum's periods, then one dropped pulse."""
    starts = FIRST_EDGE + T_REF * np.arange(SKIP_EDGE + 2)
    plan = injection.skip_plan(starts, [SKIP_EDGE])
    return injection.deck(includes, vdd, WCODE, band, vtune, starts, plan, starts[-1] + PULSE_TAIL, MAX_STEP, name,
                          divider=False, probes=("diff", "v(inj)", "v(ref)", "v(clk0)"),
                          nodeset=injection.bias_nodeset(folder, includes, vdd))


def locked(folder, includes, vdd, band, vtune, name):
    """Offset over the dropped pulse's cycle as the FTL sees it, the spur of the lane
    clock over the periods before it and how far the lane edge moved over them."""
    spice.run(locked_deck(folder, includes, vdd, band, vtune, name), folder, name)
    time, diff, inj, ref, lane = injection.waves(Path(folder) / f"{name}.txt", 4)
    edges, pulsed, delay = injection.pulse_plan(time, inj, ref, vdd, [SKIP_EDGE])
    if edges.size != SKIP_EDGE + 2:
        raise measure.MeasureError(f"{name}: {edges.size} reference edges, {SKIP_EDGE + 2} planned")
    drift = injection.phase_steps(time, diff, edges[SKIP_EDGE:] + delay, MULTIPLE * F_REF)[0, 1]
    window = edges[SKIP_EDGE - SPECTRUM_PERIODS:SKIP_EDGE + 1]
    lane_edges, lags = edge_lags(time, lane, ref, vdd)
    moved = spread(lags[SKIP_EDGE - SPECTRUM_PERIODS:SKIP_EDGE + 1])
    worst, low, high = spur_dbc(time, lane, window[0], SPECTRUM_PERIODS)
    return drift / T_REF, worst, low, high, moved


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--vtune", type=float, default=injection.VTUNE_MID)
    parser.add_argument("--run", help="run folder (default build/runs/spur/CORNER)")
    args = parser.parse_args(argv)

    folder, corner, vdd = spice.bench_folder("spur", args.corner, LEAVES, args.run)
    includes = spice.includes(folder)
    ledger = Ledger(folder)

    # residual offset
    ledger("bias_op", injection.bias_nodeset, folder, includes, vdd)
    dac_step = ledger("dac_carries", dac_steps, folder, includes, vdd)
    dtc = ledger("dtc_steps", dtc_step, folder, includes, vdd)
    band = ledger("band0+band15", injection.pick_band, folder, includes, vdd, args.vtune, divider=False)
    base = ledger("gain0", free, folder, includes, vdd, band, args.vtune, "gain0")
    stepped = ledger("gain1", free, folder, includes, vdd, band, args.vtune + TUNE_STEP, "gain1")
    slope = (stepped - base) / TUNE_STEP
    dac_hz = dac_step * abs(slope)
    detector_hz = max(dtc, DETECTOR_FLOOR) * HZ_PER_SECOND
    residual = max(dac_hz, detector_hz)

    # The FTL nulls the offset over a cycle without a pulse, and the pulses shift the
    # oscillator for longer than a cycle, so vtune is stepped on that offset. Steps after
    # the second locked run take the secant of the last two, because the varactor's
    # gain bends away from the free runs' vtune.
    target = (1 + TUNE_TOLERANCE) * residual
    vtune = args.vtune + (MULTIPLE * F_REF + target - base) / slope
    tried = []
    for attempt in range(TUNE_TRIES):
        name = f"locked{attempt}"
        offset, worst, low, high, moved = ledger(name, locked, folder, includes, vdd, band, vtune, name)
        tried.append((vtune, offset))
        if abs(offset - target) <= TUNE_TOLERANCE * residual:
            break
        vtune += (target - offset) / tune_gain(tried, slope)
    ledger.report()
    reason = stop_reason(worst, offset, residual, moved)
    if reason:
        raise measure.MeasureError(reason)
    if worst >= 0:
        print("the lane clock's carrier is not the largest line near 2 GHz, and spur_dbc gives that line")

    print(f"spur_band = {band}")
    print(f"spur_vtune_v = {vtune:.5g}")
    print(f"spur_free_offset_mhz = {(base + slope * (vtune - args.vtune) - MULTIPLE * F_REF) / 1e6:.4g}")
    print(f"spur_gain_mhz_per_v = {slope / 1e6:.5g}")
    print(f"spur_dac_step_mv = {dac_step * 1e3:.4g}")
    print(f"spur_dac_residual_mhz = {dac_hz / 1e6:.4g}")
    print(f"spur_dtc_step_ps = {dtc * 1e12:.4g}")
    print(f"spur_detector_residual_mhz = {detector_hz / 1e6:.4g}")
    for number, (tried_vtune, tried_offset) in enumerate(tried):
        print(f"locked{number}: vtune {tried_vtune:.5f} V, offset {tried_offset / 1e6:.4f} MHz")
    print(f"spur_offset_mhz = {offset / 1e6:.4g}")
    print(f"spur_locked_runs = {len(tried)}")
    print(f"spur_low_dbc = {low:.4g}")
    print(f"spur_high_dbc = {high:.4g}")
    print(f"spur_settle_ps = {moved * 1e12:.3g}")
    print(f"spur_dbc = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

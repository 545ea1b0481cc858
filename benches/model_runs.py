#------------------------------------------------------------------------------
# model_runs.py  Block runs and fits of the loop model
#------------------------------------------------------------------------------
"""Block runs at one corner and the model's fits to them.

fit(run, noise) simulates the blocks at run.corner and returns
model.params.Parameters; figures(run, params) runs the model and returns its
figures (rj_ps, relock_ns and the jitter lines). run is the bench script's run
object: its folder, corner and vdd, with decks included by spice.includes().
"""

import math
import os
import re
import shutil
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from model import fit as fits  # noqa: E402
from model import laws, loop  # noqa: E402
from model import noise as jitter  # noqa: E402
from model.params import Parameters  # noqa: E402

ROOT = spice.ROOT

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------
F_REF = 125e6
F_TARGET = 32 * F_REF
MAX_STEP = 5e-12            # the loop run's maximum step (R19)
# The block runs go two at a time, as the loop bench's fit does, where signoff
# hands the bench one core.
WORKERS = max(2, spice.workers("MODEL_WORKERS"))
WCODE = 0                   # the logic's width code out of reset
REF_EDGE = 40e-12           # 10 to 90 %, behind REF_R
REF_R = 50
TUNE_STOP = 16e-9
COLD_TUNE_STOP = 36e-9     # the frequency there still moves 0.1 to 1.8 MHz after 16 ns
TUNE_BANDS = (0, 4, 8, 15)              # at the middle of the DAC's range
TUNE_BAND = 8                           # varactor sweep
TUNE_SHARES = (0.0, 0.25, 0.75, 1.0)    # of the DAC's range, besides the middle
TEMPERATURE_MISS_MAX = 0.02
DRIFT_SHARES = (0.5, 0.25)              # at the other temperature; the code-0 end did not start at ss and -40 C
OTHER_TEMP = {"tt": 105.0, "slow": -40.0, "fast": 105.0}
PRC_PULSES = 18            # of the injector's sweep run, with no skipped cycles
PRC_SEED = 3275           # of its shares, chosen for landing coverage (doc/notes/model.md)
DAC_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 511, 1023)
DAC_CHECKS = (511, 1023)
DAC_SUM_LIMIT_LSB = 8     # a bit weight this far off means a broken deck or law, not a fit
STARTUP_STOP = 200e-9
DIP_WINDOW = 2e-9
WAKE_AT = 2e-9
STANDBY_S = 10e-6

LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "tspc16", "dtc", "bbpd", "rdac", "bias")
BIAS_NODESET = ".nodeset v(xbias.vbp)=0.59 v(xbias.vbn)=0.38"


class RunError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist helpers
# ------------------------------------------------------------------------------


def ports(folder, cell):
    """Port names of a subcircuit, from the run's netlist or, for a parent, cells/."""
    for path in (Path(folder) / "cells.spice", ROOT / "cells" / f"{cell}.sp"):
        if path.is_file():
            text = re.sub(r"\n\+", " ", path.read_text())
            match = re.search(rf"^[ \t]*\.subckt\s+{cell}\s+([^\n]*)$", text, re.IGNORECASE | re.MULTILINE)
            if match:
                return [word for word in match.group(1).split() if "=" not in word]
    raise RunError(f"no subcircuit {cell}")


def instance(folder, label, cell, **nets):
    """An instance whose ports connect by name: nets maps a port to its net, every
    other port takes the net of its own name, and vss is ground."""
    names = []
    for port in ports(folder, cell):
        net = nets.get(port, port)
        names.append("0" if net == "vss" else net)
    return f"{label} {' '.join(names)} {cell}"


def band_nets(band):
    return {f"band{index}": ("hi" if index < band else "lo") for index in range(15)}


def code_nets(prefix, code, bits=10):
    return {f"{prefix}{index}": ("hi" if (code >> index) & 1 else "lo") for index in range(bits)}


def level(code, bit):
    return "hi" if (code >> bit) & 1 else "lo"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.5g}" for t, v in points) + ")"


def reference(vdd, first, period, count, high=None):
    """Reference edges (10 to 90 % in REF_EDGE) as PWL points."""
    rise = REF_EDGE / 0.8
    high = period / 2 if high is None else high
    points = [(0.0, 0.0)]
    for number in range(count):
        start = first + number * period
        points += [(start, 0.0), (start + rise, vdd), (start + high, vdd), (start + high + rise, 0.0)]
    return points


def supplies(vdd):
    return [f"vsup vdd 0 {vdd}", f"vhi hi 0 {vdd}", "vlo lo 0 0"]


def front(folder, band, vtune_net="vtune", inj="inj", div32=False, lanes=True):
    """Bias, oscillator and both quaddivs with their buffers, as the top connects them."""
    lines = [
        "* bias",
        instance(folder, "xbias", "bias"),
        "* oscillator",
        instance(folder, "xvco", "vco", vtune=vtune_net, inj=inj, ibias="ibias_gblc", **band_nets(band)),
        "* lane clocks",
        instance(folder, "xquad", "quaddiv", ckp="tank_p", ckn="tank_n", ip="lane_ip", **{"in": "lane_in"},
                 qp="lane_qp", qn="lane_qn", ibias="ibias_qdl"),
    ]
    if lanes:
        for name, plus, minus, bias in (("clk0", "lane_ip", "lane_in", "ibias_c2c0"),
                                        ("clk90", "lane_qp", "lane_qn", "ibias_c2c1"),
                                        ("clk180", "lane_in", "lane_ip", "ibias_c2c2"),
                                        ("clk270", "lane_qn", "lane_qp", "ibias_c2c3")):
            lines.append(instance(folder, f"x{name}", "cml2cmos", inp=plus, inn=minus, out=name, ibias=bias))
            lines.append(f"xload_{name} {name} 0 cap_cmim w=6.27u l=6.27u")
    else:
        lines += [f"c{net} {net} 0 20f" for net in ("lane_ip", "lane_in", "lane_qp", "lane_qn")]
    lines.append("* feedback divider")
    if div32:
        lines.append(instance(folder, "xdiv", "div32", ckp="tank_p", ckn="tank_n", rst="div_rst",
                              ibias_qd="ibias_qdf", ibias_c2c="ibias_c2cf", ibias_c2cd="ibias_c2cd"))
        lines.append("ccnt cnt 0 5f")
        lines.append("cdiv div 0 3f")
    else:
        lines.append(instance(folder, "xqdf", "quaddiv", ckp="tank_p", ckn="tank_n", ip="fb_ip",
                              **{"in": "fb_in"}, qp="fb_qp", qn="fb_qn", ibias="ibias_qdf"))
        lines += [f"c{net} {net} 0 20f" for net in ("fb_ip", "fb_in", "fb_qp", "fb_qn")]
        lines += ["rc2cf ibias_c2cf 0 8k", "rc2cd ibias_c2cd 0 8k"]
    lines += [
        "* wire loads as in the top",
        "cw_tank_p tank_p 0 12f", "cw_tank_n tank_n 0 12f", "cw_inj inj 0 4f",
        "cw_lane_ip lane_ip 0 6f", "cw_lane_in lane_in 0 6f", "cw_lane_qp lane_qp 0 6f", "cw_lane_qn lane_qn 0 6f",
        BIAS_NODESET,
        "* a charge kick starts the tank about its own DC, which hangs from vref",
        "istart tank_n tank_p pwl(0 0 0.1n 0 0.11n 2m 0.12n 0)",
        "* a noiseless quaddiv can sit balanced for tens of ns without a start",
        ".ic v(lane_ip)=1.2 v(lane_in)=0.8",
    ]
    return lines


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------


class Workers:
    """One run folder and one ngspice thread per worker, under the bench's folder."""

    def __init__(self, run, count=WORKERS):
        self.run = run
        self.count = count
        self.records = []
        self.folders = []
        for index in range(count):
            folder = Path(run.folder) / f"model{index}"
            if folder.exists():
                shutil.rmtree(folder)
            spice.prepare(folder, run.corner, header=Path(run.folder) / "header.spice",
                          netlist=Path(run.folder) / "cells.spice")
            self.folders.append(folder)
        self.free = list(self.folders)
        self.lock = threading.Lock()

    def take(self):
        with self.lock:
            return self.free.pop()

    def give(self, folder):
        with self.lock:
            self.free.append(folder)

    def note(self, folder, name):
        """Keep the CPU time and steps of a run that another bench's function made."""
        text = (Path(folder) / f"{name}.log").read_text(errors="replace")
        with self.lock:
            self.records.append(record(name, text, 0.0))

    def deck(self, folder, deck, name):
        """Run one deck in a worker's folder and keep its CPU time and steps."""
        start = time.time()
        text = spice.run(deck, folder, name=name)
        with self.lock:
            self.records.append(record(name, text, time.time() - start))
        return text


def record(name, text, wall):
    cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    steps = re.search(r"Transient timepoints\s*=\s*([0-9]+)", text)
    elapsed = re.search(r"Total elapsed time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
    seconds = float(cpu.group(1)) if cpu else (float(elapsed.group(1)) if elapsed else wall)
    return (name, seconds, int(steps.group(1)) if steps else 0)


def read_table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise RunError(f"{path}: {data.shape} where {columns} columns of ten rows or more were expected")
    return data


# ------------------------------------------------------------------------------
# Tuning
# ------------------------------------------------------------------------------


def idle_controls(run, folder):
    """Enabled front end with no reference, injection and slips off, the divider held."""
    return [
        f"ven en 0 {run.vdd}",
        "vref ref 0 0",
        "vinjen inj_en 0 0",
        "vslip slip 0 0",
        f"vrst div_rst 0 {run.vdd}",
        instance(folder, "xpulse", "pulsegen", wcode0="lo", wcode1="lo"),
    ]


def tune_deck(run, folder, band, vtune, name, temp_c=None, lanes=False, div32=False, stop=TUNE_STOP):
    """Free-running front end at a band and vtune, vtune held as the rdac's amplifier holds it."""
    lines = [
        f"model tuning band {band} vtune {vtune:.4f}",
        spice.includes(folder),
        ".option method=trap",
    ]
    if temp_c is not None:
        lines.append(f".temp {temp_c:g}")
    lines += supplies(run.vdd)
    lines += idle_controls(run, folder)
    lines += [
        "* vtune held as the rdac's amplifier holds it once settled, with its filter capacitor",
        f"vvt vt_s 0 {vtune:.5g}",
        "xrvt vt_s vtune 0 rppd w=2u l=0.76u",
        "xcvt vtune 0 cap_cmim w=46u l=46u",
    ]
    lines += front(folder, band, lanes=lanes, div32=div32)
    lines += [
        f".ic v(vtune)={vtune:.5g}",
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(tank_p) - v(tank_n)",
        f"wrdata {name}.txt diff",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_frequency(path, start=6e-9, window=2.5e-9):
    """Frequency once the tank's common mode has settled: windowed frequencies, each
    fitted to f_end + a exp(-t / tau), because a 30 ns run still drifts by a part in
    10^4 while the centre tap settles. The windows begin once the amplitude has grown
    to 90 % of its last value, since a growing tank runs off its final frequency."""
    data = read_table(path, 2)
    return wave_frequency(data[:, 0], data[:, 1], path, start, window)


def wave_frequency(time, diff, label, start=6e-9, window=2.5e-9):
    """settled_frequency() of a wave already read; label names it in errors."""
    rises = measure.crossings(time, diff, 0.0, "rise")
    amplitude = 0.5 * np.ptp(diff[time >= time[-1] - 2e-9])
    if rises.size < 30 or amplitude < 0.05:
        raise RunError(f"{label}: the oscillator does not run ({rises.size} crossings, {amplitude:.3f} V)")
    grown = grown_time(time, diff, amplitude)
    if grown > time[-1] - 4 * window:
        raise RunError(f"{label}: the amplitude grows until {grown * 1e9:.1f} ns, too near the end of the run")
    return extrapolated_frequency(rises, max(start, grown), window), amplitude


def grown_time(time, diff, amplitude, share=0.9, span=1e-9):
    """First time from which the peak of every span-long window stays above share of amplitude."""
    edges = np.arange(time[0], time[-1] - span, span)
    peaks = np.array([np.max(np.abs(diff[(time >= low) & (time < low + span)])) for low in edges])
    low = np.nonzero(peaks < share * amplitude)[0]
    return float(edges[low[-1] + 1]) if low.size else float(edges[0])


def extrapolated_frequency(rises, start, window):
    """Settled frequency from rising crossings, by an exponential fit of windowed frequencies."""
    from scipy.optimize import curve_fit
    edges = np.arange(start, rises[-1] - window / 2, window)
    centres, values = [], []
    for low in edges:
        inside = rises[(rises >= low) & (rises < low + window)]
        if inside.size >= 5:
            centres.append(0.5 * (inside[0] + inside[-1]))
            values.append((inside.size - 1) / (inside[-1] - inside[0]))
    centres, values = np.array(centres), np.array(values)
    if centres.size < 4:
        raise RunError("too few windows to find the settled frequency")
    last = values[-1]

    def law(t, final, amount, tau):
        return final + amount * np.exp(-(t - centres[0]) / tau)

    try:
        (final, amount, tau), _ = curve_fit(law, centres, values, p0=(last, values[0] - last, 8e-9),
                                             bounds=([0.5 * last, -0.1 * last, 1e-9], [2 * last, 0.1 * last, 60e-9]))
    except (RuntimeError, ValueError):
        return float(last)
    # an extrapolation beyond the drift seen in the run is not trusted
    if abs(final - last) > abs(values[0] - last) + 1e-6 * last:
        return float(last)
    return float(final)


# ------------------------------------------------------------------------------
# rdac
# ------------------------------------------------------------------------------


def rdac_nets(folder):
    """The rdac instance with its code bits on sources dac0 .. dac9."""
    return instance(folder, "xrdac", "rdac")


def rdac_deck(run, folder, name):
    """Operating points at the ends of every coarse segment; the fine string between them is linear."""
    lines = [f"model rdac transfer", spice.includes(folder)] + supplies(run.vdd)
    lines += [f"ven en 0 {run.vdd}", instance(folder, "xbias", "bias"), rdac_nets(folder), "cvt vtune 0 60f",
              BIAS_NODESET]
    lines += [f"vdac{bit} dac{bit} 0 0" for bit in range(10)]
    lines += ["* one LSB is about 0.5 mV, below the default tolerances at 0.5 V",
              ".option reltol=1e-6 vntol=1e-9 abstol=1e-15", ".control"]
    previous = None
    for code in DAC_CODES:
        for bit in range(10):
            if previous is None or ((code ^ previous) >> bit) & 1:
                level = run.vdd if (code >> bit) & 1 else 0
                lines.append(f"alter vdac{bit} dc = {level}")
        lines += ["op", f'echo "code {code} $&v(vtune)"', "destroy all"]
        previous = code
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def rdac_transfer(text):
    """vtune at every code from the measured codes.

    The R-2R ladder adds its bits' weights, so each code is code 0 plus the weight of
    every bit that is set; codes 511 and 1023 are measured as well and check the sum.
    """
    found = {int(code): float(volts) for code, volts in re.findall(r"^code\s+(\d+)\s+([-+0-9.eE]+)\s*$", text,
                                                                     re.MULTILINE)}
    missing = [code for code in DAC_CODES if code not in found]
    if missing:
        raise RunError(f"rdac transfer lacks codes {missing[:4]}")
    volts, _ = bit_table(found)
    lsb = (volts[-1] - volts[0]) / 1023
    misses = {code: (found[code] - volts[code]) / lsb for code in DAC_CHECKS}
    worst = max(misses, key=lambda code: abs(misses[code]))
    if not np.isfinite(misses[worst]) or abs(misses[worst]) > DAC_SUM_LIMIT_LSB:
        raise RunError(f"rdac transfer: code {worst} misses the sum of its bits by {misses[worst]:+.1f} LSB")
    return list(range(1024)), [float(value) for value in volts], misses


STEP_FROM, STEP_TO = 496, 528
SLEEP_AT = 100e-9
STEP_AFTER_WAKE = 100e-9
STEP_WINDOW = 100e-6      # six time constants of the rdac's hold filter


def rdac_wake_deck(run, folder, name):
    """10 us of standby at a steady code and the wake, then a code step: vtune's hold
    and its settling, read against vref, which the varactor's channel follows through
    the centre tap and the rdac's hold capacitor follows above its pole."""
    wake = SLEEP_AT + STANDBY_S
    step = wake + STEP_AFTER_WAKE
    edge = 40e-12
    lines = [f"model rdac standby and settling", spice.includes(folder)] + supplies(run.vdd)
    lines += [f"ven en_s 0 {pwl([(0, run.vdd), (SLEEP_AT, run.vdd), (SLEEP_AT + edge, 0), (wake, 0), (wake + edge, run.vdd)])}",
              "ren en_s en 200", instance(folder, "xbias", "bias"), rdac_nets(folder), "cvt vtune 0 60f", BIAS_NODESET]
    for bit in range(10):
        before = run.vdd if (STEP_FROM >> bit) & 1 else 0
        after = run.vdd if (STEP_TO >> bit) & 1 else 0
        lines += [f"vdac{bit} dac{bit}_s 0 {pwl([(0, before), (step, before), (step + edge, after)])}",
                  f"rdac{bit} dac{bit}_s dac{bit} 200"]
    lines += [".option method=trap", ".control", f"tran 100p {step + STEP_WINDOW:.6g} 0 2n", "rusage all",
              "set wr_singlescale", "option numdgt=8", "let held = v(vtune) - v(vref)", f"wrdata {name}.txt held",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rdac_wake(path, lsb_v):
    """vtune's change over standby, its settling to half an LSB after the wake (none
    when it moved less), and the time constant of a code step."""
    data = read_table(path, 2)
    time, vtune = data[:, 0], data[:, 1]
    wake = SLEEP_AT + STANDBY_S
    step = wake + STEP_AFTER_WAKE
    held = float(np.interp(SLEEP_AT, time, vtune))
    at_wake = float(np.interp(wake, time, vtune))
    tolerance = 0.5 * lsb_v
    settle = fits.settling_time(time[time <= step], vtune[time <= step], wake, tolerance, final=held)
    tau = fits.time_constant(time[time >= step], vtune[time >= step], step)
    return dict(vtune_tau_s=tau, standby_vtune_drift_v=at_wake - held, vtune_settle_s=float(settle))


# ------------------------------------------------------------------------------
# DTC and detector
# ------------------------------------------------------------------------------
DTC_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 512, 1023)  # the line adds its bits' delays
DETECTOR_ROUNDS = 2


def bit_table(found, bits=10):
    """Value at every code of a binary-weighted block from code 0 and each single bit,
    and the miss at the all-ones code, in units of the mean step."""
    weights = [found[1 << bit] - found[0] for bit in range(bits)]
    codes = np.arange(1 << bits)
    table = found[0] + sum(((codes >> bit) & 1) * weight for bit, weight in enumerate(weights))
    step = (table[-1] - table[0]) / (codes[-1])
    if step == 0:
        raise RunError("the block does not move with its code")
    top = int(codes[-1])
    return table, (found[top] - table[top]) / step if top in found else float("nan")


# ------------------------------------------------------------------------------
# Injection phase response and start-up
# ------------------------------------------------------------------------------


def injected_deck(run, folder, name, band, vtune, ref_period, first_edge, edges, stop, wake=None, wcode=WCODE,
                  dac_code=None):
    """Front end with pulsegen on a reference of a given period; with wake, en rises then.
    With dac_code, the rdac drives vtune at that code, as in the top, in place of a held vtune."""
    lines = [f"model injected front end", spice.includes(folder), ".option method=trap"] + supplies(run.vdd)
    if wake is None:
        lines.append(f"ven en 0 {run.vdd}")
    else:
        lines += [f"ven en_s 0 {pwl([(0, 0), (wake, 0), (wake + 40e-12, run.vdd)])}", "ren en_s en 200"]
    lines += [
        f"vref ref_s 0 {pwl(reference(run.vdd, first_edge, ref_period, edges))}",
        f"rref ref_s ref {REF_R}",
        f"vinjen inj_en 0 {run.vdd}",
        "vslip slip 0 0",
        f"vrst div_rst 0 {run.vdd}",
        instance(run.folder if folder is None else folder, "xpulse", "pulsegen",
                 wcode0=level(wcode, 0), wcode1=level(wcode, 1)),
    ]
    if dac_code is None:
        lines += [
            "* vtune held as the rdac's amplifier holds it once settled, with its filter capacitor",
            f"vvt vt_s 0 {vtune:.5g}",
            "xrvt vt_s vtune 0 rppd w=2u l=0.76u",
            "xcvt vtune 0 cap_cmim w=46u l=46u",
        ]
    else:
        lines += ["* vtune from the rdac, on vref as in the top", instance(folder, "xrdac", "rdac",
                                                                            **code_nets("dac", dac_code)),
                  "cw_vtune vtune 0 4f"]
    body = front(folder, band)
    if wake is not None:
        # a waking core starts from its own standby state, not from a kick
        body = [line for line in body if not line.startswith((".ic", "istart"))]
    lines += body
    if dac_code is None:
        lines.append(f".ic v(vtune)={vtune:.5g}")
    lines += [
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(tank_p) - v(tank_n)",
        f"wrdata {name}.txt diff v(inj) v(ref)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def envelope(time, diff):
    """Peak differential amplitude of each oscillator cycle, at the cycle's rising crossing."""
    rises = measure.crossings(time, diff, 0.0, "rise")
    if rises.size < 4:
        raise RunError(f"the oscillator gave {rises.size} crossings")
    peaks = []
    for low, high in zip(rises[:-1], rises[1:]):
        inside = (time >= low) & (time < high)
        peaks.append(np.ptp(diff[inside]) / 2 if inside.any() else 0.0)
    return rises[1:], np.array(peaks)


def startup_figures(time, diff, inj, vdd, wake, landing0, f_target):
    """Time from wake to 90 % of the final amplitude, and the grid error at each later pulse."""
    centres, peaks = envelope(time, diff)
    pulses = measure.crossings(time, inj, 0.5 * vdd, "rise")
    # each pulse dips the amplitude for a few cycles, which is not the start-up
    dipped = np.zeros(centres.size, bool)
    for pulse in pulses:
        dipped |= (centres > pulse) & (centres < pulse + DIP_WINDOW)
    centres, peaks = centres[~dipped], peaks[~dipped]
    final = np.median(peaks[centres > centres[-1] - 5e-9])
    low = np.nonzero(peaks < 0.9 * final)[0]
    grown = centres[low[-1] + 1] if low.size else centres[0]
    if low.size and low[-1] == peaks.size - 1:
        raise RunError("the oscillator never reaches 90 % of its amplitude")
    rises = measure.crossings(time, diff, 0.0, "rise")
    period = 1.0 / f_target
    errors = []
    for pulse in pulses[pulses > grown]:
        before = rises[rises < pulse]
        landing = ((pulse - before[-1]) / period * 360.0) % 180.0
        lead = (landing - landing0 + 90.0) % 180.0 - 90.0
        errors.append((pulse, -lead / 360.0 * period))
    if len(errors) < 3:
        raise RunError("too few pulses after the start-up")
    return grown - wake, errors


def relock_in_run(errors, tolerance=2e-12, steady=4, spread=0.5e-12):
    """Time of the first pulse from which every later grid error stays within tolerance of
    the final one, or None when the run ends before that is seen: the last few errors
    must agree within spread, or the error is still moving."""
    tail = [error for _, error in errors[-steady:]]
    if len(errors) < steady + 2 or max(tail) - min(tail) > spread:
        return None
    final = float(np.mean(tail))
    outside = [index for index, (_, error) in enumerate(errors) if abs(error - final) > tolerance]
    if not outside:
        return errors[0][0]
    return errors[outside[-1] + 1][0]


# ------------------------------------------------------------------------------
# Detector path against temperature
# ------------------------------------------------------------------------------
PATH_CODE = 512
PATH_EDGES = 2
PATH_CLOCK_R = 100


def path_deck(run, folder, name, temp_c, f_clock=F_TARGET, amplitude=0.4, common=0.6, snapshot=()):
    """The path delays that the align loop tracks: ref to inj, ref to refd, and the tank
    crossing to div, with a bench clock of the tank's swing in place of the tank."""
    first = 2e-9
    stop = first + (PATH_EDGES - 1) * 8e-9 + 3e-9
    lines = [f"model detector path", spice.includes(folder), f".temp {temp_c:g}", ".option method=trap",
             "* the operating point failed at ss and -40 C in the bias's pnp without the shunts",
             ".option rshunt=1e12"]
    lines += supplies(run.vdd)
    lines += [
        f"ven en 0 {run.vdd}",
        f"vref ref_s 0 {pwl(reference(run.vdd, first, 8e-9, PATH_EDGES))}",
        f"rref ref_s ref {REF_R}",
        f"vinjen inj_en 0 {run.vdd}",
        instance(folder, "xpulse", "pulsegen", wcode0=level(WCODE, 0), wcode1=level(WCODE, 1)),
        instance(folder, "xinj", "injpair", tank_p="dummy_p", tank_n="dummy_n"),
        "xcdp dummy_p 0 cap_cmim w=25u l=25u", "xcdn dummy_n 0 cap_cmim w=25u l=25u",
        f"vdummy dummy_s 0 {common}", "rdp dummy_s dummy_p 1k", "rdn dummy_s dummy_n 1k", "cw_inj inj 0 4f",
        instance(folder, "xdtc", "dtc", refd="refd", **code_nets("dtc", PATH_CODE)),
        instance(folder, "xbbpd", "bbpd"), "cw_refd refd 0 3f",
        "* tank clock through its source resistance",
        f"vck_p ck_ps 0 sin({common} {amplitude / 2} {f_clock:.6g} 0 0 0)",
        f"vck_n ck_ns 0 sin({common} {-amplitude / 2} {f_clock:.6g} 0 0 0)",
        f"rck_p ck_ps tank_p {PATH_CLOCK_R}", f"rck_n ck_ns tank_n {PATH_CLOCK_R}",
        "vslip slip 0 0",
        f"vrst div_rst 0 {pwl([(0, run.vdd), (0.5e-9, run.vdd), (0.5e-9 + 20e-12, 0)])}",
        instance(folder, "xbias", "bias"),
        instance(folder, "xdiv", "div32", ckp="tank_p", ckn="tank_n", rst="div_rst", ibias_qd="ibias_qdf",
                 ibias_c2c="ibias_c2cf", ibias_c2cd="ibias_c2cd"),
        "ccnt cnt 0 5f", "cdiv div 0 3f", BIAS_NODESET,
        ".ic v(xdiv.ip)=1.2 v(xdiv.in)=0.8",
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "let diff = v(tank_p) - v(tank_n)",
        f"wrdata {name}.txt diff v(ref) v(inj) v(refd) v(div)",
    ]
    if snapshot:
        lines += ["option numdgt=8", f"wrdata {name}_snap.txt {' '.join(snapshot)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def path_delays(path, vdd, f_clock=F_TARGET):
    """Pulse delay, DTC delay and the clock crossing to div delay (modulo one clock period)."""
    data = read_table(path, 6)
    time, diff, ref, inj, refd, div = data.T
    refs = measure.crossings(time, ref, 0.5 * vdd, "rise")
    pulses = measure.crossings(time, inj, 0.5 * vdd, "rise")
    refds = measure.crossings(time, refd, 0.5 * vdd, "rise")
    divs = measure.crossings(time, div, 0.5 * vdd, "rise")
    clocks = measure.crossings(time, diff, 0.0, "rise")
    if refs.size < 2 or pulses.size < 2 or refds.size < 2 or divs.size < 1:
        raise RunError(f"{path}: the path run lacks edges")
    last = refs[-1]
    pulse = pulses[pulses > last][0] - last
    delay = refds[refds > last][0] - last
    div_edge = divs[-1]
    latency = (div_edge - clocks[clocks < div_edge][-1]) % (1.0 / f_clock)
    return dict(pulse_s=float(pulse), dtc_s=float(delay), div_s=float(latency))


# ------------------------------------------------------------------------------
# Bias-point snapshots for .noise
# ------------------------------------------------------------------------------
# ngspice has no periodic noise analysis. A snapshot holds every net of a cell at
# the voltage that the transient had at one instant: each net is tied to its
# value through 1 MH, which is a short at DC and open at every noise frequency,
# so the devices sit at that instant's bias while their noise moves the nets freely.
FORCE_H = 1e6
SNAPSHOT_R = 1.0
PRIMITIVE_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4}


def subckt_text(folder, cell):
    for path in (Path(folder) / "cells.spice", ROOT / "cells" / f"{cell}.sp"):
        if path.is_file():
            text = re.sub(r"\n\+", " ", path.read_text())
            match = re.search(rf"^[ \t]*\.subckt\s+{cell}\b.*?^[ \t]*\.ends\b[^\n]*", text,
                              re.IGNORECASE | re.MULTILINE | re.DOTALL)
            if match:
                return match.group(0)
    raise RunError(f"no subcircuit {cell}")


def inner_nets(folder, cell):
    """Nets of a cell's own body that are not its ports."""
    text = subckt_text(folder, cell)
    lines = text.splitlines()
    port_list = [word for word in lines[0].split()[2:] if "=" not in word]
    nets = []
    for line in lines[1:-1]:
        line = re.split(r"[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*") or line.startswith("."):
            continue
        words = [word for word in line.split() if "=" not in word]
        kind = words[0][0].lower()
        if kind == "x":
            nodes = words[1:-1]
        elif kind == "m":
            nodes = words[1:5]
        elif kind in PRIMITIVE_NODES:
            nodes = words[1:1 + PRIMITIVE_NODES[kind]]
        else:
            raise RunError(f"{cell}: element {words[0]} is not understood")
        for node in nodes:
            if node not in nets:
                nets.append(node)
    return port_list, [net for net in nets if net not in port_list and net not in ("0", "gnd")]


def probe_cell(folder, cell):
    """A copy of a cell with its inner nets brought out as ports, for snapshots only."""
    port_list, inner = inner_nets(folder, cell)
    text = subckt_text(folder, cell)
    head, body = text.split("\n", 1)
    params = " ".join(word for word in head.split()[2:] if "=" in word)
    title = f".subckt {cell}_probe {' '.join(port_list + inner)} {params}".rstrip()
    return title + "\n" + body.rsplit("\n", 1)[0] + f"\n.ends {cell}_probe\n", port_list, inner


def snapshot_lines(label, cell, port_list, inner, values, held, measured, free=()):
    """Probe instance with each net tied to its snapshot value.

    held ports sit on a noiseless 1 ohm from their value, so that the current into
    them can be read; measured nets are free at the noise frequencies; free nets
    connect to nets of the same name elsewhere in the deck.
    """
    lines = [f"{label} {' '.join(f'{label}_{net}' if net not in free else net for net in port_list + inner)} {cell}_probe"]
    for net in port_list + inner:
        node = f"{label}_{net}" if net not in free else net
        if net in free:
            continue
        if net not in values:
            raise RunError(f"snapshot lacks {net} of {cell}")
        value = values[net]
        if net in held:
            lines += [f"vh_{node} h_{node} 0 {value:.6g}", f"rh_{node} h_{node} {node} {SNAPSHOT_R} noisy=0"]
        elif net in measured or net in inner:
            lines += [f"vf_{node} f_{node} 0 {value:.6g}", f"lf_{node} f_{node} {node} {FORCE_H:g}"]
        else:
            lines.append(f"vp_{node} {node} 0 {value:.6g}")
    return lines


def noise_spectrum(path):
    """(frequency, density in V/sqrt(Hz)) that a snapshot deck wrote."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise RunError(f"{path}: {data.shape} where a spectrum of ten rows or more was expected")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1] < 0):
        raise RunError(f"{path}: the noise spectrum holds a non-finite or negative value")
    return data[:, 0], data[:, 1]


def noise_control(output, source, name, start=1e3, stop=20e9):
    """.noise of an output against a dummy source, written to NAME_noise.txt."""
    return [
        "* KLU breaks .noise here",
        ".options sparse",
        ".control",
        f"noise {output} {source} dec 10 {start:g} {stop:g}",
        "setplot noise1",
        "option numdgt=8",
        f"wrdata {name}_noise.txt onoise_spectrum",
        ".endc",
        ".end",
    ]


def instance_ports(folder, parent, label):
    """Port-to-net map of one instance inside a parent's body."""
    text = subckt_text(folder, parent)
    for line in text.splitlines()[1:-1]:
        words = [word for word in re.split(r"[;$]", line, maxsplit=1)[0].split() if "=" not in word]
        if words and words[0].lower() == label.lower():
            child = words[-1]
            return child, dict(zip(ports(folder, child), words[1:-1]))
    raise RunError(f"{parent} holds no instance {label}")


def nested_nets(folder, parent, parent_label, parent_map, label):
    """Cell, port-to-top-net map and inner-net paths of an instance one level down."""
    child, mapping = instance_ports(folder, parent, label)
    parent_ports = ports(folder, parent)
    top = {}
    for port, net in mapping.items():
        if net in parent_ports:
            outer = parent_map.get(net, net)
            top[port] = "0" if outer == "vss" else outer
        else:
            top[port] = "0" if net in ("0", "vss", "gnd") else f"{parent_label}.{net}"
    return child, top


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------
ISF_KICKS = 20
ISF_SPACING = 6             # oscillator cycles between kicks
ISF_SETTLE = 16e-9          # free run before the first kick, also the snapshot window
ISF_CHARGE = 2e-15
ISF_WIDTH = 10e-12
SNAPSHOTS = 8


def isf_deck(run, folder, name, band, vtune, f_osc, inner):
    """Free-running front end with small differential charge kicks stepping through the cycle."""
    period = 1.0 / f_osc
    points = [(0.0, 0.0)]
    amplitude = 2 * ISF_CHARGE / ISF_WIDTH
    for number in range(ISF_KICKS):
        start = ISF_SETTLE + number * (ISF_SPACING + 1.0 / ISF_KICKS) * period
        points += [(start, 0.0), (start + ISF_WIDTH / 2, amplitude), (start + ISF_WIDTH, 0.0)]
    stop = ISF_SETTLE + (ISF_KICKS + 1) * (ISF_SPACING + 1.0 / ISF_KICKS) * period
    lines = [f"model impulse sensitivity", spice.includes(folder), ".option method=trap"] + supplies(run.vdd)
    lines += [
        f"ven en 0 {run.vdd}", "vref ref 0 0", "vinjen inj_en 0 0", "vslip slip 0 0", f"vrst div_rst 0 {run.vdd}",
        instance(folder, "xpulse", "pulsegen", wcode0="lo", wcode1="lo"),
        f"vvt vt_s 0 {vtune:.5g}", "xrvt vt_s vtune 0 rppd w=2u l=0.76u", "xcvt vtune 0 cap_cmim w=46u l=46u",
        "* charge into tank_p and out of tank_n",
        f"ikick tank_n tank_p {pwl(points)}",
    ]
    lines += front(folder, band)
    saved = ["v(tank_p)", "v(tank_n)", "v(vtune)", "v(ibias_gblc)", "v(ibias_qdl)", "v(ibias_qdf)", "v(xvco.ct)"]
    saved += [f"v(xvco.xcore.{net})" for net in inner]
    lines += [
        f".ic v(vtune)={vtune:.5g}",
        ".control",
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        "option numdgt=8",
        f"wrdata {name}.txt {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def impulse_sensitivity(time, diff, f_osc):
    """Shift of the rising crossings (s, later positive) per coulomb, against the kick's phase (deg)."""
    period = 1.0 / f_osc
    rises = measure.crossings(time, diff, 0.0, "rise")
    kicks = [ISF_SETTLE + number * (ISF_SPACING + 1.0 / ISF_KICKS) * period + ISF_WIDTH / 2
             for number in range(ISF_KICKS)]
    bounds = [ISF_SETTLE - ISF_SPACING * period] + kicks + [kicks[-1] + ISF_SPACING * period]
    lines = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        # the amplitude settles for two cycles after a kick before crossings count
        inside = rises[(rises > low + 2 * period) & (rises < high)]
        if inside.size < 3:
            raise RunError(f"too few crossings between kicks near {low:.4g} s")
        count = np.round((inside - inside[0]) / period)
        slope, offset = np.polyfit(count, inside, 1)
        lines.append((inside[0], slope, offset))
    phases, shifts = [], []
    for number, kick in enumerate(kicks):
        before, after = lines[number], lines[number + 1]
        last = rises[rises < kick][-1]
        phases.append(((kick - last) / period * 360.0) % 360.0)
        at_before = before[2] + before[1] * np.round((kick - before[0]) / before[1])
        at_after = after[2] + after[1] * np.round((kick - after[0]) / after[1])
        shifts.append((at_after - at_before) / ISF_CHARGE)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order]


def snapshot_values(table, saved, when, prefix="v(xvco.xcore."):
    """Net voltages at one instant of a written table."""
    values = {}
    for index, name in enumerate(saved):
        values[name] = float(np.interp(when, table[:, 0], table[:, index + 1]))
    return values


def oscillator_noise_deck(run, folder, name, band, values, inner):
    """Core held at one instant of its cycle, with every load on the tank; the tank nodes
    sit on noiseless 1 ohm, so their differential voltage is 2 ohm times the current."""
    probe, core_ports, core_inner = probe_cell(folder, "gblc")
    core_values = {net: values[f"v(xvco.xcore.{net})"] for net in core_inner}
    core_values.update({"ibias": values["v(ibias_gblc)"], "en": run.vdd, "vdd": run.vdd, "vss": 0.0})
    lines = [f"model oscillator noise snapshot", spice.includes(folder), probe] + supplies(run.vdd)
    lines += [
        f"ven en 0 {run.vdd}",
        f"vhp hp 0 {values['v(tank_p)']:.6g} ac 1", f"rhp hp tank_p {SNAPSHOT_R} noisy=0",
        f"vhn hn 0 {values['v(tank_n)']:.6g}", f"rhn hn tank_n {SNAPSHOT_R} noisy=0",
    ]
    lines += snapshot_lines("xcore", "gblc", core_ports, core_inner, core_values, held=(), measured=(),
                            free=("tank_p", "tank_n"))
    lines += [
        f"vvt vtune 0 {values['v(vtune)']:.6g}",
        f"vct ct_s 0 {values['v(xvco.ct)']:.6g}", f"lct ct_s ct {FORCE_H:g}",
        instance(folder, "xtank", "tank", **band_nets(band)),
        "vinj inj 0 0",
        instance(folder, "xinj", "injpair"),
        f"vqdl ibias_qdl 0 {values['v(ibias_qdl)']:.6g}",
        f"vqdf ibias_qdf 0 {values['v(ibias_qdf)']:.6g}",
        instance(folder, "xquad", "quaddiv", ckp="tank_p", ckn="tank_n", ip="lane_ip", **{"in": "lane_in"},
                 qp="lane_qp", qn="lane_qn", ibias="ibias_qdl"),
        instance(folder, "xqdf", "quaddiv", ckp="tank_p", ckn="tank_n", ip="fb_ip", **{"in": "fb_in"},
                 qp="fb_qp", qn="fb_qn", ibias="ibias_qdf"),
    ]
    lines += [f"c{net} {net} 0 20f" for net in ("lane_ip", "lane_in", "lane_qp", "lane_qn", "fb_ip", "fb_in",
                                                  "fb_qp", "fb_qn")]
    if "vref" in ports(folder, "tank"):
        lines.append(f"vvref vref 0 {values.get('v(vref)', 0.0):.6g}")
    lines += noise_control("v(tank_p,tank_n)", "vhp", name)
    return "\n".join(lines) + "\n"


def coil_noise_deck(run, folder, name):
    lines = [f"model coil noise", spice.includes(folder),
             f"vhp hp 0 0 ac 1", f"rhp hp tank_p {SNAPSHOT_R} noisy=0", f"vhn hn 0 0", f"rhn hn tank_n {SNAPSHOT_R} noisy=0",
             instance(folder, "xcoil", "coil")]
    lines += noise_control("v(tank_p,tank_n)", "vhp", name)
    return "\n".join(lines) + "\n"


def vtune_noise_deck(run, folder, name, code):
    """Noise of the varactor's control at a code, loaded by the varactor gates: vtune on
    its gate less vref, which sets the tank's DC on its source and drain, because the
    rdac's ladder hangs from the same vref and much of their noise is common."""
    lines = [f"model vtune noise", spice.includes(folder)] + supplies(run.vdd)
    lines += [f"ven en 0 {run.vdd}", instance(folder, "xbias", "bias"),
              instance(folder, "xrdac", "rdac", **code_nets("dac", code)), "cvt vtune 0 60f", BIAS_NODESET,
              "vdummy dummy 0 0 ac 1", "rdummy dummy 0 1k"]
    lines += noise_control("v(vtune,vref)", "vdummy", name, stop=1e9)
    return "\n".join(lines) + "\n"


def edge_noise_deck(run, folder, name, cell, values, output, held_inputs):
    """One cell at the instant its output crosses mid-rail: inner nets and the output tied
    to their values through 1 MH, every other port on a noiseless source."""
    probe, cell_ports, cell_inner = probe_cell(folder, cell)
    outputs = output if isinstance(output, tuple) else (output,)
    lines = [f"model edge noise {cell}", spice.includes(folder), probe, "vdummy dummy 0 0 ac 1", "rdummy dummy 0 1k"]
    lines += snapshot_lines("xcell", cell, cell_ports, cell_inner, values, held=(), measured=outputs)
    probe_out = [f"xcell_{net}" for net in outputs]
    lines += noise_control(f"v({','.join(probe_out)})", "vdummy", name, stop=50e9)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Edge snapshots of the path run
# ------------------------------------------------------------------------------
PULSE_PORTS = {"ref": "ref", "wcode0": level(WCODE, 0), "wcode1": level(WCODE, 1), "inj_en": "inj_en", "inj": "inj",
               "vdd": "vdd", "vss": "0"}
DIV32_MAP = {"ckp": "tank_p", "ckn": "tank_n", "rst": "div_rst", "ibias_qd": "ibias_qdf", "ibias_c2c": "ibias_c2cf",
             "ibias_c2cd": "ibias_c2cd"}


def edge_cells(folder):
    """(key, cell, port-to-net map, inner-net prefix, output ports) of each edge whose noise counts."""
    cells = [("pulsegen", "pulsegen", dict(PULSE_PORTS), "xpulse", "inj")]
    for key, label, output in (("quaddiv", "xquad", ("ip", "in")), ("cml2cmos", "xbufi", "out")):
        child, mapping = nested_nets(folder, "div32", "xdiv", DIV32_MAP, label)
        if child != key:
            raise RunError(f"div32's {label} is a {child}, not a {key}")
        cells.append((key, child, mapping, f"xdiv.{label}", output))
    return cells


def edge_saves(folder):
    saves = []
    for _, cell, mapping, prefix, _ in edge_cells(folder):
        saves += [f"v({net})" for net in mapping.values() if net not in ("0", "hi", "lo")]
        saves += [f"v({prefix}.{net})" for net in inner_nets(folder, cell)[1]]
    return sorted(set(saves))


def edge_snapshots(folder, table, saves, vdd):
    """Net values of each edge cell at its output's rising mid crossing, and its slew there."""
    column = {name: table[:, index + 1] for index, name in enumerate(saves)}
    time = table[:, 0]
    found = {}
    for key, cell, mapping, prefix, output in edge_cells(folder):
        if isinstance(output, tuple):
            wave = column[f"v({mapping[output[0]]})"] - column[f"v({mapping[output[1]]})"]
            level = 0.0
        else:
            wave = column[f"v({mapping[output]})"]
            level = 0.5 * vdd
        rises = measure.crossings(time, wave, level, "rise")
        rises = rises[rises < time[-1] - 0.3e-9]
        if rises.size < 2:
            raise RunError(f"{key}: its output gave {rises.size} whole rising edges")
        when = rises[-1]
        slope = np.gradient(wave, time)
        values = {}
        for port, net in mapping.items():
            values[port] = 0.0 if net == "0" else (vdd if net == "hi" else (0.0 if net == "lo" else
                                                   float(np.interp(when, time, column[f"v({net})"]))))
        for net in inner_nets(folder, cell)[1]:
            values[net] = float(np.interp(when, time, column[f"v({prefix}.{net})"]))
        found[key] = (cell, values, output, float(np.interp(when, time, slope)), rise_time(time, wave, when, level))
    return found


def rise_time(time, wave, when, level):
    """10 to 90 % time of the edge at when, from the swing around it."""
    near = (time > when - 0.3e-9) & (time < when + 0.3e-9)
    low, high = wave[near].min(), wave[near].max()
    t10 = measure.crossings(time[near], wave[near], low + 0.1 * (high - low), "rise")
    t90 = measure.crossings(time[near], wave[near], low + 0.9 * (high - low), "rise")
    if t10.size == 0 or t90.size == 0 or t90[-1] <= t10[0]:
        raise RunError("an edge has no 10 to 90 % span")
    return float(t90[-1] - t10[t10 < t90[-1]][-1])


def edge_jitter(freq, density, slew, rise):
    """Timing jitter of one edge from its output node's noise at the crossing.

    The node integrates its noise current into its capacitance while it crosses, so
    sigma_v^2 = S_i t / (2 C^2) over the transition time t, and sigma_t = sigma_v / slew.
    S_i / C^2 is the plateau of S_v (2 pi f)^2 where the node is capacitive, taken
    up to twice the edge's own rate.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if rise <= 0 or slew == 0:
        raise RunError("an edge has no rise time or slew")
    keep = freq <= 2.0 / rise
    if keep.sum() < 3:
        raise RunError("an edge has no usable noise spectrum")
    plateau = float(np.max(density[keep] ** 2 * (2 * math.pi * freq[keep]) ** 2))
    return math.sqrt(plateau * rise / 2.0) / abs(slew)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------


class Fitter:
    """Every block run of one corner, in parallel workers, and the fits made from them."""

    def __init__(self, run, workers=WORKERS):
        self.run = run
        self.pool = Workers(run, workers)
        self.temp_c = float(spice.CORNERS.get(run.corner, {}).get("temp", 27.0)) if not getattr(run, "temp_c", None) \
            else run.temp_c

    def simulate(self, tasks, early=None):
        """tasks: {name: function(folder, simulate)}; simulate(deck, name) runs one deck.

        early: (names, function) starts those tasks first and calls function(results)
        as soon as they are done, while the others go on.
        """
        results = {}
        names, ready = early or ((), None)
        order = [name for name in tasks if name in names] + [name for name in tasks if name not in names]

        def one(name):
            folder = self.pool.take()
            try:
                return tasks[name](folder, lambda deck, deck_name: self.pool.deck(folder, deck, deck_name))
            finally:
                self.pool.give(folder)

        with ThreadPoolExecutor(max_workers=self.pool.count) as executor:
            futures = {executor.submit(one, name): name for name in order}
            for future in as_completed(futures):
                results[futures[future]] = future.result()
                if ready and all(name in results for name in names):
                    ready(results)
                    ready = None
        return results


def corner_temperature(run):
    import os
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    return float(spice.CORNERS[run.corner]["temp"])


def other_temperature(temp_c):
    """The far end of the specification's range, for the drift runs."""
    return -40.0 if temp_c > 32.0 else 105.0


def rdac_ends(run, fitter):
    """vtune at codes 0 and 1023, to place the tuning runs on the DAC's range."""
    folder = fitter.pool.folders[0]
    lines = [f"model rdac ends", spice.includes(folder)] + supplies(run.vdd)
    lines += [f"ven en 0 {run.vdd}", instance(folder, "xbias", "bias"), rdac_nets(folder), "cvt vtune 0 60f",
              BIAS_NODESET] + [f"vdac{bit} dac{bit} 0 0" for bit in range(10)]
    lines += [".control", "op", 'echo "code 0 $&v(vtune)"']
    lines += [f"alter vdac{bit} dc = {run.vdd}" for bit in range(10)]
    lines += ["op", 'echo "code 1023 $&v(vtune)"', ".endc", ".end"]
    text = fitter.pool.deck(folder, "\n".join(lines) + "\n", "rdac_ends")
    found = dict(re.findall(r"^code\s+(\d+)\s+([-+0-9.eE]+)\s*$", text, re.MULTILINE))
    if set(found) != {"0", "1023"}:
        raise RunError("the rdac ends run printed no vtune")
    return float(found["0"]), float(found["1023"])


def dac_point(params, target):
    """Band, rdac code and that code's vtune nearest the law's operating point for target."""
    band, vtune = operating_point(params, target)
    nearest = int(np.argmin(np.abs(np.asarray(params.dac_vtune) - vtune)))
    return band, int(params.dac_codes[nearest]), float(params.dac_vtune[nearest])


def operating_point(params, target=None):
    """Band and vtune that put the free-running oscillator on 32 x f_ref, nearest mid-range."""
    from scipy.optimize import brentq
    target = params.f_target if target is None else target
    low, high = sorted((params.dac_vtune[0], params.dac_vtune[-1]))
    best = None
    for band in range(params.bands):
        f_low = float(laws.frequency(params, band, low)) - target
        f_high = float(laws.frequency(params, band, high)) - target
        if f_low * f_high <= 0:
            vtune = brentq(lambda v: float(laws.frequency(params, band, v)) - target, low, high)
            centred = abs(vtune - 0.5 * (low + high))
            if best is None or centred < best[2]:
                best = (band, vtune, centred)
    if best is None:
        raise RunError(f"no band reaches {target / 1e9:.4f} GHz on the DAC's range")
    return best[0], best[1]


def fit(run, noise=True, workers=WORKERS, aperture=False, wcode=None, on_law=None, startup=True,
        other_temp=True):
    """Block runs at run.corner and the model's parameters fitted to them.

    noise adds the impulse-sensitivity and .noise runs that the jitter lines need;
    aperture adds the detector's regeneration, dead zone and noise runs, which cost
    about four CPU-minutes and are left to the make targets. wcode sets the pulse
    width code of the injection runs. on_law(params) is called with the tuning law and
    the DAC's transfer alone as soon as their runs are done, before the other runs end.
    Without startup, the wake figures keep their defaults, and without other_temp the
    temperature laws keep theirs, since their runs at the far temperature are left out.
    """
    fitter = Fitter(run, workers)
    vdd = run.vdd
    temp_c = corner_temperature(run)
    other = other_temperature(temp_c)
    low, high = rdac_ends(run, fitter)
    middle = 0.5 * (low + high)
    span = high - low

    # --------------------------------------------------------------------------
    # First round: tuning, DAC, DTC, detector, bias, path
    # --------------------------------------------------------------------------
    plan = [(band, middle, None) for band in TUNE_BANDS]
    plan += [(TUNE_BAND, low + share * span, None) for share in TUNE_SHARES]
    if other_temp:
        plan += [(TUNE_BAND, low + share * span, other) for share in DRIFT_SHARES]

    def tuning(band, vtune, temp):
        def task(folder, simulate):
            name = f"tune_b{band}_v{int(round(vtune * 1e4)):04d}" + ("" if temp is None else f"_t{int(temp):+d}")
            simulate(tune_deck(run, folder, band, vtune, name, temp_c=temp,
                               stop=TUNE_STOP if temp is None else COLD_TUNE_STOP), name)
            return settled_frequency(folder / f"{name}.txt")[0]
        return task

    tasks = {("tune", band, round(vtune, 6), temp): tuning(band, vtune, temp) for band, vtune, temp in plan}

    def rdac_task(folder, simulate):
        return rdac_transfer(simulate(rdac_deck(run, folder, "rdac"), "rdac"))

    def wake_task(folder, simulate):
        simulate(rdac_wake_deck(run, folder, "rdac_wake"), "rdac_wake")
        return folder / "rdac_wake.txt"

    def dtc_task(folder, simulate):
        import r2_dtc_step
        found = r2_dtc_step.delays(folder, spice.includes(folder), vdd, DTC_CODES, name="dtc")
        fitter.pool.note(folder, "dtc_0")
        return found

    def detector_task(folder, simulate):
        import bbpd_offset
        includes = spice.includes(folder)
        flip = bbpd_offset.offset(folder, includes, vdd, name="bbpd", rounds=DETECTOR_ROUNDS)
        names = [f"bbpd_{number}" for number in range(DETECTOR_ROUNDS)]
        found = noisy = None
        if aperture:
            last = f"bbpd_{DETECTOR_ROUNDS - 1}"
            slope = bbpd_offset.div_slope(bbpd_offset.read_table(folder / f"{last}.txt",
                                                                 1 + 3 * bbpd_offset.POINTS), bbpd_offset.POINTS, vdd)
            try:
                found = bbpd_offset.aperture(folder, includes, vdd, flip["source"], name="bbpd_aperture")
                noisy = bbpd_offset.noise(folder, includes, vdd, found["tau"], slope, name="bbpd_noise")
            except measure.MeasureError as error:
                # kept in the set's checks; the model then takes the detector as noiseless
                found = {"failed": str(error)}
            names += [name for name in ["bbpd_aperture_late", "bbpd_aperture_early", "bbpd_noise"] +
                      [f"bbpd_aperture_after_{side}_{number}" for side in ("late", "early") for number in range(3)]
                      if (folder / f"{name}.log").is_file()]
        for name in names:
            fitter.pool.note(folder, name)
        return flip, found, noisy

    def bias_task(folder, simulate):
        import bias_restart
        simulate(bias_restart.restart_deck(spice.includes(folder)), "bias_restart")
        return bias_restart.restart(bias_restart.read_table(folder / "bias_restart.txt"))

    saves = edge_saves(fitter.pool.folders[0]) if noise else []

    def path_task(temp, snapshot):
        def task(folder, simulate):
            name = f"path_t{int(temp):+d}"
            simulate(path_deck(run, folder, name, temp, snapshot=snapshot), name)
            found = path_delays(folder / f"{name}.txt", vdd)
            if snapshot:
                found["snapshot"] = read_table(folder / f"{name}_snap.txt", len(snapshot) + 1)
            return found
        return task

    def band_task(folder, simulate):
        import band_switch
        return band_switch.simulate(run, folder, middle, simulate)

    tasks.update({"rdac": rdac_task, "rdac_wake": wake_task, "band_switch": band_task, "dtc": dtc_task,
                  "detector": detector_task,
                  "bias": bias_task, "path": path_task(temp_c, saves)})
    if other_temp:
        tasks["path_other"] = path_task(other, ())
    if noise:
        def coil_task(folder, simulate):
            simulate(coil_noise_deck(run, folder, "coil"), "coil")
            return noise_spectrum(folder / "coil_noise.txt")

        def vtune_task(folder, simulate):
            simulate(vtune_noise_deck(run, folder, "vtune", 512), "vtune")
            return noise_spectrum(folder / "vtune_noise.txt")

        tasks.update({"coil_noise": coil_task, "vtune_noise": vtune_task})
    def law_params(found):
        points = [(band, vtune, found[("tune", band, round(vtune, 6), temp)]) for band, vtune, temp in plan
                  if temp is None]
        law = fits.fit_tuning(points, TUNE_BAND, middle)
        fit_error = law.pop("fit_error_pct")
        dac_codes, dac_vtune, _ = found["rdac"]
        params = Parameters(corner=run.corner, source=f"fitted by benches/model_runs.py at {run.corner}", vdd=vdd,
                            temp_c=temp_c, wcode=WCODE if wcode is None else wcode, **law, dac_codes=dac_codes,
                            dac_vtune=dac_vtune)
        return params, fit_error

    early = None
    if on_law:
        names = [("tune", band, round(vtune, 6), temp) for band, vtune, temp in plan if temp is None] + ["rdac"]
        early = (names, lambda found: on_law(law_params(found)[0]))
    first = fitter.simulate(tasks, early)

    # tuning law and drift
    points_tuning = [(band, vtune, first[("tune", band, round(vtune, 6), temp)]) for band, vtune, temp in plan]
    params, fit_error = law_params(first)
    dac_misses = first["rdac"][2]
    hot = [(vtune, first[("tune", band, round(vtune, 6), temp)]) for band, vtune, temp in plan if temp is not None]
    if other_temp:
        params.drift_ppm_per_c, params.var_shift_v_per_c = fit_temperature(params, TUNE_BAND, hot, other)
        temperature_miss = max(abs(float(laws.frequency(params, TUNE_BAND, vtune, other)) / freq - 1.0)
                               for vtune, freq in hot)

    # DAC settling and hold
    lsb = abs(params.dac_vtune[-1] - params.dac_vtune[0]) / 1023
    wake = rdac_wake(first["rdac_wake"], lsb)
    params.vtune_tau_s = wake["vtune_tau_s"]
    params.band_tau_s = first["band_switch"]["band_tau_s"]
    params.standby_vtune_drift_v = wake["standby_vtune_drift_v"]
    params.vtune_wake_error_v = wake["standby_vtune_drift_v"]

    # DTC, detector, path
    table, dtc_miss = bit_table(first["dtc"])
    params.dtc_codes = list(range(1024))
    params.dtc_delay_s = [float(value) for value in table]
    flip, window, detector_noise = first["detector"]
    params.detector_offset_s = flip["offset"]
    if aperture and "failed" not in window:
        params.detector_hysteresis_s = window["hysteresis"]
        params.detector_noise_s = math.hypot(detector_noise["seconds"], window["window"] / math.sqrt(12))
    resolved = flip["resolved"]
    here, there = first["path"], first.get("path_other")
    if other_temp:
        drift = (there["pulse_s"] - here["pulse_s"]) + (there["div_s"] - here["div_s"]) - (there["dtc_s"] - here["dtc_s"])
        params.path_tc_s_per_c = drift / (other - temp_c)
    params.div_latency_s = here["div_s"]
    params.bias_restart_s = first["bias"]["restart_ns"] * 1e-9

    # --------------------------------------------------------------------------
    # Second round: injection, start-up, impulse sensitivity and snapshots
    # --------------------------------------------------------------------------
    band, vtune = operating_point(params)
    law_free = float(laws.frequency(params, band, vtune))
    f_free = law_free
    loaded_ready = threading.Event()
    loaded_found = {}

    def startup_task(folder, simulate):
        """The wake deck at the code that puts the loaded law on 32 x f_ref, then a tuning
        run of the same deck with the core on from the start, which gives the end that
        the wake transient is fitted about. A wake deck on the unscaled law ran 3.5 to
        5.5 MHz low, outside the lock range at slow, and slipped."""
        loaded_ready.wait()
        if "hz" not in loaded_found:
            raise RunError("the wake deck has no loaded frequency to aim at")
        wake_band, wake_code, wake_vtune = dac_point(params, params.f_target * law_free / loaded_found["hz"])
        edges = int(STARTUP_STOP / params.t_ref) + 1
        simulate(injected_deck(run, folder, "startup", wake_band, wake_vtune, params.t_ref, WAKE_AT + 1e-9, edges,
                               STARTUP_STOP, wake=WAKE_AT, wcode=params.wcode, dac_code=wake_code), "startup")
        name = "tune_wake"
        simulate(tune_deck(run, folder, wake_band, wake_vtune, name, lanes=True), name)
        return (read_table(folder / "startup.txt", 4), settled_frequency(folder / f"{name}.txt")[0],
                (wake_band, wake_vtune))

    def loaded_task(folder, simulate):
        """The loaded frequency, then the injector's sweep on it in the same worker.

        The tuning runs load the quaddivs with capacitors for speed. One run with the
        lane buffers and div32 scales the law onto the loads of the loop, so that the
        injector's grid and the model's drift both stand on the loaded frequency. The
        injector's own free run would cost as much again as the sweep.
        """
        import r7_injector
        name = "tune_loaded"
        try:
            simulate(tune_deck(run, folder, band, vtune, name, lanes=True, div32=True), name)
            loaded = loaded_found["hz"] = settled_frequency(folder / f"{name}.txt")[0]
        finally:
            loaded_ready.set()
        found = r7_injector.injector(folder, spice.includes(folder), vdd, params.wcode, band, vtune,
                                     f_free_hz=loaded, pulses=PRC_PULSES, max_step=MAX_STEP, name="prc",
                                     seed=PRC_SEED, skip_every=None)
        fitter.pool.note(folder, "prc")
        return loaded, found

    second = {"loaded": loaded_task}
    if noise:
        inner = inner_nets(fitter.pool.folders[0], "gblc")[1]

        def isf_task(folder, simulate):
            deck, saved = isf_deck(run, folder, "isf", band, vtune, f_free, inner)
            simulate(deck, "isf")
            table = read_table(folder / "isf.txt", len(saved) + 1)
            time = table[:, 0]
            diff = table[:, 1] - table[:, 2]
            phases, sensitivity = impulse_sensitivity(time, diff, f_free)

            # settled frequency of the start-up deck
            # Up to the first kick this deck is the start-up deck's steady tuning run, so the
            # end of the wake transient is read here rather than from a run of its own.
            lead = time <= ISF_SETTLE
            steady = wave_frequency(time[lead], diff[lead], "isf before its kicks")[0]
            rises = measure.crossings(time, diff, 0.0, "rise")
            last = rises[rises < ISF_SETTLE - 1.0 / f_free][-1]
            period = np.median(np.diff(rises[(rises > ISF_SETTLE - 10 / f_free) & (rises < ISF_SETTLE)]))
            spectra = []
            for index in range(SNAPSHOTS):
                values = snapshot_values(table, saved, last + index / SNAPSHOTS * period)
                name = f"snap{index}"
                simulate(oscillator_noise_deck(run, folder, name, band, values, inner), name)
                spectra.append(noise_spectrum(folder / f"{name}_noise.txt"))
            return phases, sensitivity, spectra, period, steady

        def edges_task(folder, simulate):
            snaps = edge_snapshots(folder, first["path"]["snapshot"], saves, vdd)
            found = {}
            for key, (cell, values, output, slew, rise) in snaps.items():
                name = f"edge_{key}"
                simulate(edge_noise_deck(run, folder, name, cell, values, output, ()), name)
                freq, density = noise_spectrum(folder / f"{name}_noise.txt")
                found[key] = edge_jitter(freq, density, slew, rise)
            return found

        second.update({"isf": isf_task, "edges": edges_task})
    if startup:
        # after the loaded run's task, so that a single worker reaches it with the loaded frequency known
        second["startup"] = startup_task
    later = fitter.simulate(second)

    loaded, injection = later["loaded"]
    scale = loaded / law_free
    for name in ("lc_fixed", "lc_step", "lc_grade"):
        setattr(params, name, getattr(params, name) / scale ** 2)
    params.var_lc = [value / scale ** 2 for value in params.var_lc]

    points = injection.curve[:, :2]
    params.pulse_delay_s = injection.pulse_delay_s
    response = fits.fit_prc(points[:, 0], points[:, 1])
    params.prc_mean, params.prc_cos, params.prc_sin = response["prc_mean"], response["prc_cos"], response["prc_sin"]
    landing0 = laws.lock_point(params)
    if landing0 is None:
        low, high = laws.lock_range(params)
        raise RunError(f"the fitted phase response never holds the oscillator at zero offset (lock range "
                       f"{low / 1e6:+.2f} to {high / 1e6:+.2f} MHz)")
    params.vtune_settle_s = wake["vtune_settle_s"]
    params.checks = {}
    if startup:
        data, later["steady"], (wake_band, wake_vtune) = later["startup"]
        grown, errors = startup_figures(data[:, 0], data[:, 1], data[:, 2], vdd, WAKE_AT, landing0, params.f_target)
        params.startup_s = max(grown - params.bias_restart_s, 0.0)
        params.startup_error_s = errors[0][1]
        # The transient is fitted about the wake deck's own last pulses. The steady
        # run holds vtune from a source, where the deck holds it through the rdac,
        # and the two settle up to 4.7 MHz apart (doc/notes/model.md section 4).
        steady_drift = laws.offset_drift(params, later["steady"])
        own_drift = loop.settled_drift(params, [e for _, e in errors])
        params.wake_drift_rad, params.wake_drift_tau_s, _ = loop.wake_drift(params, [e for _, e in errors],
                                                                             own_drift)
        law_drift = laws.offset_drift(params, float(laws.frequency(params, wake_band, wake_vtune)))
        settled = relock_in_run(errors)
        params.checks = {"startup_grown_s": grown, "wake_steady_drift_rad": steady_drift,
                         "wake_own_drift_rad": own_drift,
                         "wake_steady_hz": later["steady"],
                         "wake_unexplained_drift_s": loop.seconds(params, steady_drift - law_drift),
                         "relock_in_run_s": None if settled is None else settled - WAKE_AT,
                         "startup_errors_s": [error for _, error in errors]}
    if other_temp:
        params.checks["temperature_law_miss_pct"] = 100 * temperature_miss
    params.checks |= {"tuning_fit_error_pct": fit_error,
                      "detector_resolved_s": resolved, "prc_rms_deg": response["prc_rms_deg"],
                      "injector": {"beta": injection.beta, "lock_low_hz": injection.lock_low_hz,
                                   "lock_high_hz": injection.lock_high_hz, "f_free_hz": injection.f_free_hz,
                                   "dip_pct": injection.dip_pct},
                      "dac_sum_miss_lsb": dac_misses, "dtc_sum_miss_steps": dtc_miss,
                      "detector": window if not aperture or "failed" in window else
                      {"tau_s": window["tau"], "window_s": window["window"], "dead_zone_s": window["dead_zone"],
                       "noise_s": detector_noise["seconds"]},
                      "prc_points_deg": points.tolist(), "operating_band": band, "operating_vtune_v": vtune,
                      "tuning_points": [list(point) for point in points_tuning], "loaded_scale": scale,
                      "path": {key: value for key, value in here.items() if key != "snapshot"},
                      "path_other": there, "other_temp_c": other}
    if noise:
        phases, sensitivity, spectra, period, _ = later["isf"]
        f_osc = 1.0 / period
        white, flicker = [], []
        flicker_freq = [1e3, 1e4, 1e5, 1e6, 1e7]
        for freq, density in spectra:
            current = (density / (2 * SNAPSHOT_R)) ** 2
            level = float(np.interp(np.log(f_osc), np.log(freq), current))
            white.append(level)
            flicker.append([max(float(np.interp(np.log(f), np.log(freq), current)) - level, 0.0) for f in flicker_freq])
        coil_freq, coil_density = first["coil_noise"]
        vt_freq, vt_density = first["vtune_noise"]
        params.noise = {
            "isf_phase_deg": [float(v) for v in phases], "isf_s_per_c": [float(v) for v in sensitivity],
            "snapshot_phase_deg": [360.0 * index / SNAPSHOTS for index in range(SNAPSHOTS)],
            "snapshot_white_a2_hz": white, "flicker_freq_hz": flicker_freq, "snapshot_flicker_a2_hz": flicker,
            "coil_white_a2_hz": float(np.interp(np.log(f_osc), np.log(coil_freq),
                                                (coil_density / (2 * SNAPSHOT_R)) ** 2)),
            "vtune_freq_hz": [float(v) for v in vt_freq], "vtune_v2_hz": [float(v) ** 2 for v in vt_density],
            "f_osc_hz": f_osc,
            "pulse_jitter_s": later["edges"]["pulsegen"], "quaddiv_jitter_s": later["edges"]["quaddiv"],
            "buffer_jitter_s": later["edges"]["cml2cmos"],
        }
    params.runs = [list(item) for item in fitter.pool.records]
    return params.check()


def fit_temperature(params, band, points, other):
    """Drift at fixed codes and the varactor's threshold shift from runs at the other
    temperature.

    The varactor's C-V is nearly straight over the runs' span at tt, so a shift of its
    threshold moves both runs alike and cannot be told from the drift. Fitting both
    there gave +3.2 mV/C against -330 ppm/C, which made warmer runs faster at a fixed
    code, so the drift is fitted alone first. The shift is fitted as well only where the
    drift alone misses a run by more than 0.1 % (ss at -40 C, where the tuning slope
    doubles at the smaller swing).
    """
    from scipy.optimize import least_squares
    vtunes = np.array([vtune for vtune, _ in points])
    measured = np.array([freq for _, freq in points])
    base = np.asarray(laws.frequency(params, band, vtunes), dtype=float)
    ratios = measured / base - 1.0
    drift = float(np.mean(ratios) / (other - params.temp_c) * 1e6)
    miss = ratios - drift * 1e-6 * (other - params.temp_c)
    if np.max(np.abs(miss)) <= 1e-3:
        return drift, 0.0

    def residual(values):
        trial = Parameters(**{**params.__dict__, "drift_ppm_per_c": values[0], "var_shift_v_per_c": values[1]})
        return np.asarray(laws.frequency(trial, band, vtunes, other)) / measured - 1.0

    result = least_squares(residual, [drift, 0.0], x_scale=[100.0, 1e-3])
    if np.max(np.abs(result.fun)) <= 1e-3:
        return float(result.x[0]), float(result.x[1])
    # Neither law meets both runs at ss and -40 C. The drift alone is kept and its miss
    # is printed with the figures, since the corner's own rows do not use it.
    if np.max(np.abs(miss)) > TEMPERATURE_MISS_MAX:
        raise RunError(f"the temperature law misses the runs at the other temperature by "
                       f"{100 * np.max(np.abs(miss)):.2f} %")
    return drift, 0.0


# ------------------------------------------------------------------------------
# Model figures
# ------------------------------------------------------------------------------


def figures(run, params):
    """rj_ps, relock_ns and every jitter and relock line of a fitted set, with the reason
    for each figure that could not be made."""
    if not params.noise:
        raise RunError("the parameter set holds no noise fits")
    low, high = laws.lock_range(params)
    found = {"beta": laws.beta(params), "lock_lo_mhz": low / 1e6, "lock_hi_mhz": high / 1e6,
             "startup_error_ps": params.startup_error_s * 1e12}
    missing = []
    try:
        dither_s, _ = loop.dither(params)
        lines = jitter.lines(params, dither_s)
        found["rj_ps"] = jitter.total(lines) * 1e12
        found.update({f"jitter_{name}_ps": value * 1e12 for name, value in lines.items()})
    except ValueError as error:
        missing.append(("rj_ps", str(error)))
    try:
        found.update(jitter.phase_noise_figures(params))
    except (ValueError, KeyError) as error:
        missing.append(("pn_free_1mhz_dbc", f"the noise set is incomplete or garbled: {error}"))
    try:
        relock_s, parts, residues = loop.relock(params)
        found["relock_ns"] = relock_s * 1e9
        found.update({f"relock_{name}_ns": value * 1e9 for name, value in parts.items()})
        found["relock_residues"] = len(residues)
    except ValueError as error:
        missing.append(("relock_ns", str(error)))
    if params.checks.get("relock_in_run_s") is not None:
        found["relock_transistor_ns"] = params.checks["relock_in_run_s"] * 1e9
    if "temperature_law_miss_pct" in params.checks:
        found["temperature_law_miss_pct"] = params.checks["temperature_law_miss_pct"]
    errors = params.checks.get("startup_errors_s") or []
    if len(errors) >= 2:
        found["wake_run_last_error_ps"] = errors[-1] * 1e12
        found["wake_run_last_move_ps"] = (errors[-1] - errors[-2]) * 1e12
    for name, key in (("wake_settled_mhz", "wake_own_drift_rad"), ("wake_steady_mhz", "wake_steady_drift_rad")):
        if params.checks.get(key) is not None:
            found[name] = params.checks[key] / (2 * math.pi * params.t_ref) / 1e6
    if params.wake_drift_tau_s:
        found["wake_transient_mhz"] = params.wake_drift_rad / (2 * math.pi * params.t_ref) / 1e6
        found["wake_transient_tau_ns"] = params.wake_drift_tau_s * 1e9
    found["missing"] = missing
    return found


def report(params, found):
    for name, seconds, steps in params.runs:
        print(f"{name}: cpu {seconds:.1f} s, {steps} steps")
    print(f"block runs: cpu {sum(seconds for _, seconds, _ in params.runs):.1f} s")
    for name, value in found.items():
        if name != "missing":
            print(f"{name} = {value:.6g}")
    for name, reason in found.get("missing", ()):
        print(f"{name} not measured: {reason}")


def bench(run, workers=WORKERS):
    """The model bench: fit at the corner, run the model, print its figures."""
    params = fit(run, noise=True, workers=workers)
    params.save(Path(run.folder) / "model_params.json", note=f"fitted by the model bench at {run.corner}")
    found = figures(run, params)
    report(params, found)
    return 1 if found["missing"] else 0


# ------------------------------------------------------------------------------
# Make targets
# ------------------------------------------------------------------------------
PLANT_CORNERS = ("tt", "slow", "fast")
PLANT_NOTE = ("Written by `make plants` (benches/model_runs.py plants): the model bench's block runs and fits at "
              "{corner} on the schematic cells of this tree, with the detector's aperture runs besides.")


def hand_run(corner, role="model"):
    from ilcm_bench import Run
    folder, corner, vdd = spice.bench_folder(role, corner, LEAVES, ROOT / "build" / "runs" / role / corner)
    return Run(folder=folder, corner=corner, vdd=vdd)


def plants(workers, corners=PLANT_CORNERS):
    failed = []
    for corner in corners:
        try:
            run = hand_run(corner, "plants")
            params = fit(run, noise=True, workers=workers, aperture=True)
        except (RunError, spice.SimulationError, fits.FitError, measure.MeasureError) as error:
            print(f"plant_{corner}.json not written: {error}")
            failed.append(corner)
            continue
        path = ROOT / "tests" / "cases" / f"plant_{corner}.json"
        params.save(path, note=PLANT_NOTE.format(corner=corner))
        low, high = laws.lock_range(params)
        print(f"{path.relative_to(ROOT)}: beta {laws.beta(params):.3f}, lock range {low / 1e6:+.2f} to "
              f"{high / 1e6:+.2f} MHz, block runs {sum(seconds for _, seconds, _ in params.runs):.0f} s of CPU")
        report(params, figures(run, params))
    return 1 if failed else 0


def review_runs():
    """R2 at slow and fast, R10 at fast, on the sets that `make plants` wrote."""
    from model import review
    failures = 0
    for corner in ("slow", "fast"):
        params = Parameters.load(ROOT / "tests" / "cases" / f"plant_{corner}.json")
        for quarter in range(review.R2_QUARTERS):
            found = review.run_r2(params, quarter)
            good = found["ftl_sign"] == 1 and found["final_df_hz"] <= review.DF_LIMIT_HZ
            failures += not good
            print(f"R2 {corner} offset {quarter}/4 step: ftl_sign {found['ftl_sign']}, {found['decisions']} decisions, "
                  f"final |df| {found['final_df_hz'] / 1e6:.3f} MHz, mean {found['mean_df_hz'] / 1e6:+.3f} MHz"
                  f"{'' if good else '  MISS'}")
    params = Parameters.load(ROOT / "tests" / "cases" / "plant_fast.json")
    for high_end in (False, True):
        for edge in review.R10_EDGES_S:
            for residue in review.R10_RESIDUES_HZ:
                found = review.run_r10(params, edge, high_end, residue)
                good = found["end_cycles"] == 0 and found["worst_locked_df_hz"] <= review.DF_LIMIT_HZ
                failures += not good
                print(f"R10 fast {found['end']} end +{found['edge_ps']:.0f} ps, residue {found['residue_mhz']:+.1f} MHz"
                      f" (in lock range {found['in_lock_range']}): ALIGN slips {found['align_slips']} code "
                      f"{found['align_code']}, TRACK slips {found['slips']}, cycles at an end {found['end_cycles']}, "
                      f"locked cycles {found['locked_cycles']}, worst |df| in lock "
                      f"{found['worst_locked_df_hz'] / 1e6:.3f} MHz, final |df| {found['final_df_hz'] / 1e6:.3f} MHz"
                      f"{'' if good else '  MISS'}")
    print(f"review_misses = {failures}")
    return 0


def crossings(workers):
    for corner in spice.CROSSINGS:
        try:
            run = hand_run(corner)
            params = fit(run, noise=True, workers=workers)
            found = figures(run, params)
            print(f"{corner}: " + ", ".join(f"{key} {value:.4g}" for key, value in found.items() if key != "missing")
                  + "".join(f", {key} not measured: {reason}" for key, reason in found["missing"]))
        except (RunError, spice.SimulationError, fits.FitError, measure.MeasureError, ValueError) as error:
            print(f"{corner}: failed: {error}")
    return 0


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(description="Model fits for the make targets.")
    parser.add_argument("what", choices=("plants", "review", "crossings", "bench"))
    parser.add_argument("--corner", default="tt", choices=sorted(spice.CORNERS))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--corners", nargs="*", default=list(PLANT_CORNERS), help="corners of plants")
    args = parser.parse_args(argv)
    if args.what == "plants":
        return plants(args.workers, args.corners)
    if args.what == "review":
        return review_runs()
    if args.what == "crossings":
        return crossings(args.workers)
    return bench(hand_run(args.corner), args.workers)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

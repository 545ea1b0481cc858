#------------------------------------------------------------------------------
# loop_runs.py  Block, settling and transistor runs of the loop
#------------------------------------------------------------------------------
"""Decks and runs of the loop bench's two-run form, at one corner."""

import queue
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

import measure
import spice

ROOT = spice.ROOT

# ------------------------------------------------------------------------------
# Loop plan
# ------------------------------------------------------------------------------
F_REF = 125e6
T_REF = 1 / F_REF
MULTIPLE = 32
F_TARGET = MULTIPLE * F_REF
T_OSC = 1 / F_TARGET
STEP = 20e-12              # reference phase step and preset phase error
MAX_STEP = 5e-12           # every transistor run of the tank, 50 steps a cycle
SETTLE_STEP = 40e-12       # settling run, whose step follows the edges
REF_EDGE = 40e-12          # reference rise and fall, 10 to 90 %
REF_R = 50                 # reference source impedance
FIRST_EDGE = 2e-9          # first reference rising edge
WCODE = 1
LANE_LOAD = "cap_cmim w=6.27u l=6.27u"                               # 60 fF
LANES = ("clk0", "clk90", "clk180", "clk270")
LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "tspc16", "dtc",
          "bbpd", "rdac", "bias")
HELD_EDGES = 2             # reference edges that the wrapper's reset holds
BIAS_NODESET = {"vbp": 0.59, "vbn": 0.38}

# tuning runs
TUNE_INSET = 0.005         # tuning points stay this far inside the rdac's ends
TUNE_STOP = 30e-9
TUNE_WINDOW = 10e-9        # frequency is averaged over the last part of a tuning run
KICK = 0.035               # differential start, about the settled amplitude through the coil
TUNE_ROUNDS = 2
TUNE_CLOSE = 0.5e6

# injector response run
PRC_LOCKED = 3             # reference edges at the nominal period before the sweep
PRC_PULSES = 11
PRC_SWEEP = 0.1545         # share of a tank cycle that each swept pulse lands later
PRC_FROM = 24e-9           # earlier pulses meet the tank's start-up and are not fitted
PRC_HARMONICS = 3
EDGE_WIDTH = 0.05          # share of vdd over which the pulse weight switches

# settling runs
SETTLE_CYCLES = 44         # active reference cycles
SETTLE_FIRST_SKIP = 10
SETTLE_RECOVER = 7         # cycles that a skip disturbs after the pulse it drops
JUDGED = 10
DTC_MID = 544

# transistor run
STEP_EDGE = 5
AFTER_STEP = 10


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folder and workers
# ------------------------------------------------------------------------------

@dataclass
class Run:
    """A corner's run folder, its worker folders and the record of each run."""
    folder: Path
    corner: str
    vdd: float
    workers: int = 2
    records: list = field(default_factory=list)

    def __post_init__(self):
        self.folder = Path(self.folder).resolve()
        self.pool = queue.Queue()
        for index in range(self.workers):
            worker = self.folder / f"worker{index}"
            spice.prepare(worker, header=self.folder / "header.spice", netlist=self.folder / "cells.spice")
            self.pool.put(worker)

    def includes(self):
        return spice.includes(self.folder)

    def path(self, name):
        return self.folder / name

    def simulate(self, deck, name):
        """One deck in a free worker folder; its data files go to the run folder."""
        worker = self.pool.get()
        try:
            text = spice.run(deck, worker, name=name)
        finally:
            self.pool.put(worker)
        self.record(name, text)
        return text

    def parallel(self, jobs):
        """Run (function, arguments) jobs on the workers and return their results in order."""
        with ThreadPoolExecutor(max_workers=self.workers) as executor:
            futures = [executor.submit(function, *arguments) for function, arguments in jobs]
            return [future.result() for future in futures]

    def record(self, name, text):
        cpu = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", text)
        steps = re.search(r"Transient timepoints\s*=\s*([0-9]+)", text)
        self.records.append((name, float(cpu.group(1)) if cpu else float("nan"),
                             int(steps.group(1)) if steps else 0))


def setup(bench, corner, folder=None, workers=2):
    folder, corner, vdd = spice.bench_folder(bench, corner, LEAVES, folder)
    return Run(folder=folder, corner=corner, vdd=vdd, workers=workers)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def thermometer(band):
    return [1 if index < band else 0 for index in range(15)]


def pins(prefix, levels, vdd):
    """Static code pins, each from a source through 1 kOhm."""
    lines = []
    for index, level in enumerate(levels):
        pin = f"{prefix}{index}"
        lines += [f"v_{pin} {pin}_s 0 {level * vdd:.4g}", f"r_{pin} {pin}_s {pin} 1k"]
    return lines


def pwl(points, scale=1.0):
    return "pwl(" + " ".join(f"{t:.6g} {v * scale:.4g}" for t, v in points) + ")"


def reference_edges(count, step_edge=None, step=0.0, first=FIRST_EDGE, periods=None):
    """Rising edge times: a nominal grid, a phase step from step_edge on, or given periods."""
    if periods is not None:
        return first + np.concatenate([[0.0], np.cumsum(periods)])
    edges = first + np.arange(count) * T_REF
    if step_edge is not None:
        edges[step_edge:] += step
    return edges


def reference_pwl(edges):
    """Reference whose rising edges cross mid-rail at the given times, high for half a period."""
    half = REF_EDGE / 0.8 / 2
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - half, 0.0), (edge + half, 1.0), (edge + T_REF / 2 - half, 1.0),
                   (edge + T_REF / 2 + half, 0.0)]
    return points


def nodesets(path):
    return ".nodeset " + " ".join(f"v({path}.{node})={value}" for node, value in BIAS_NODESET.items())


def kick(prefix, tank_cm):
    """Start of the tank and of both quadrature dividers."""
    return [
        "* a noiseless tank and quaddiv can sit balanced for tens of ns without a start",
        f".ic v({prefix}tank_p)={tank_cm + KICK / 2:.4f} v({prefix}tank_n)={tank_cm - KICK / 2:.4f}",
        f".ic v({prefix}lane_ip)=1.2 v({prefix}lane_in)=0.8 v({prefix}xdiv.ip)=1.2 v({prefix}xdiv.in)=0.8",
    ]


def read_table(path, columns):
    if not Path(path).is_file():
        raise measure.MeasureError(f"{path}: no data file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != columns + 1:
        raise measure.MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                                   f"expected time and {columns} signals")
    return data[:, 0], data[:, 1:]


# ------------------------------------------------------------------------------
# Front-end runs
# ------------------------------------------------------------------------------
FRONT = "xfe."
FRONT_PINS = (["ref", "en"] + [f"band{i}" for i in range(15)] +
              ["vtune", "wcode0", "wcode1", "inj_en", "slip", "div_rst", "div", "cnt"] + list(LANES) + ["vref", "vdd", "0"])


def front_deck(run, name, band, vtune, stop, tank_cm, edges=None, release=None, signals=None):
    """The front end with vtune from a stiff source: injection off without edges.

    release: time at which div_rst falls, through a kit inverter as the logic's
    driver does; without it the divider stays in reset.
    """
    injected = edges is not None
    signals = signals or ["v(xfe.tank_p)-v(xfe.tank_n)"]
    lines = [
        f"ilcm front-end run {name}",
        run.includes(),
        ".option method=trap",
        f"vsup vdd 0 {run.vdd}",
        f"vref ref_s 0 {pwl(reference_pwl(edges), run.vdd) if injected else 0}",
        f"rref ref_s ref {REF_R}",
        f"ven en_s 0 {run.vdd}",
        "ren en_s en 1k",
        f"vvt vtune 0 {vtune:.5g}",
        "xfe " + " ".join(FRONT_PINS) + " frontend",
        "* lane loads and the inputs that div and cnt drive",
        *[f"xload_{lane} {lane} 0 {LANE_LOAD}" for lane in LANES],
        "cdiv div 0 5f",
        "ccnt cnt 0 5f",
        *pins("band", thermometer(band), run.vdd),
        *pins("wcode", bits(WCODE, 2), run.vdd),
        "vslip slip 0 0",
        f"vinjen inj_en_s 0 {run.vdd if injected else 0}",
        "rinjen inj_en_s inj_en 1k",
    ]
    if release is None:
        lines.append(f"vrst div_rst 0 {run.vdd}")
    else:
        lines += [f"vrst rst_b 0 pwl(0 0 {release:.6g} 0 {release + 20e-12:.6g} {run.vdd})",
                  "xdrv_rst div_rst rst_b vdd 0 sg13g2_inv_1"]
    lines += [
        nodesets("xfe.xbias"),
        *kick(FRONT, tank_cm),
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        f"wrdata {run.path(name + '.txt')} " + " ".join(signals),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def tank_level(run, vtune):
    """Common mode of the tank in the front end's operating point."""
    name = "tank_op"
    deck = front_deck(run, name, 7, vtune, 1e-9, 0.6).split(".control")[0]
    deck = "\n".join(line for line in deck.splitlines() if not line.startswith(".ic"))
    deck += "\n.control\nop\necho \"tank_cm = $&v(xfe.tank_p)\"\n.endc\n.end\n"
    found = spice.figures(run.simulate(deck, name))
    if "tank_cm" not in found:
        raise measure.MeasureError("tank_op: no operating point")
    return found["tank_cm"]


@dataclass
class Tuning:
    band: int
    vtune: np.ndarray          # tuning points in the band
    freq: np.ndarray
    law: np.ndarray            # polynomial of f in vtune, highest power first
    drift: float               # largest change across a point's window (Hz)
    rises: dict                # crossings of each point, for the transistor run's start

    def frequency(self, vtune):
        return float(np.polyval(self.law, vtune))

    def vtune_for(self, target):
        """The vtune within the points whose law gives a target frequency."""
        fine = np.linspace(self.vtune.min(), self.vtune.max(), 4001)
        values = np.polyval(self.law, fine)
        if not values.min() <= target <= values.max():
            raise measure.MeasureError(f"{target / 1e9:.5f} GHz lies outside band {self.band}'s "
                                       f"{values.min() / 1e9:.5f} to {values.max() / 1e9:.5f} GHz")
        return float(fine[np.argmin(np.abs(values - target))])


def tune_point(run, band, vtune, tank_cm):
    """Free-running frequency at a band and vtune, its drift across the window, and its crossings."""
    name = f"tune_b{band}_v{int(round(vtune * 1e4)):04d}"
    run.simulate(front_deck(run, name, band, vtune, TUNE_STOP, tank_cm), name)
    time, signals = read_table(run.path(name + ".txt"), 1)
    rises = measure.crossings(time, signals[:, 0], 0.0, "rise")
    late = rises[rises >= TUNE_STOP - TUNE_WINDOW]
    if late.size < 20:
        raise measure.MeasureError(f"{name}: the oscillator gave {late.size} crossings in its window")
    half = late.size // 2
    first = (half - 1) / (late[half - 1] - late[0])
    second = (late.size - half - 1) / (late[-1] - late[half])
    return (late.size - 1) / (late[-1] - late[0]), abs(second - first), rises


def tune_points(run, points, tank_cm):
    return run.parallel([(tune_point, (run, band, level, tank_cm)) for band, level in points])


def tune(run, targets, tank_cm, span):
    """Band, then a cubic law of frequency in vtune through the points around the targets.

    span: the ends of vtune that the rdac reaches.
    """
    vtune_low, vtune_high = min(span) + TUNE_INSET, max(span) - TUNE_INSET
    vtune_mid = 0.5 * (vtune_low + vtune_high)
    (f_first, *_), (f_last, *_) = tune_points(run, [(0, vtune_mid), (15, vtune_mid)], tank_cm)

    # 1/f^2 grows linearly with the switched capacitance
    middle = np.mean(targets)
    guess = (1 / middle ** 2 - 1 / f_first ** 2) / (1 / f_last ** 2 - 1 / f_first ** 2) * 15
    band = min(max(int(round(guess)), 0), 15)
    for _ in range(3):
        ends = dict(zip((vtune_low, vtune_high), tune_points(run, [(band, vtune_low), (band, vtune_high)], tank_cm)))
        low, high = sorted(value[0] for value in ends.values())
        if low > min(targets) and band < 15:
            band += 1
        elif high < max(targets) and band > 0:
            band -= 1
        else:
            break
    if not (low <= min(targets) and max(targets) <= high):
        raise measure.MeasureError(f"no band holds {min(targets) / 1e9:.5f} to {max(targets) / 1e9:.5f} GHz: "
                                   f"band {band} spans {low / 1e9:.5f} to {high / 1e9:.5f} GHz")

    # inner points on the outer targets, by inverse interpolation of the points so far
    points = dict(ends)
    for _ in range(TUNE_ROUNDS):
        levels = np.array(sorted(points))
        freq = np.array([points[level][0] for level in levels])
        order = np.argsort(freq)
        inverse = PchipInterpolator(freq[order], levels[order])
        inner = [float(inverse(target)) for target in (min(targets), max(targets))]
        inner = [round(level, 4) for level in inner if level not in points]
        if not inner:
            break
        points.update(zip(inner, tune_points(run, [(band, level) for level in inner], tank_cm)))
        near = [min(abs(points[level][0] - target) for level in points) for target in (min(targets), max(targets))]
        if max(near) < TUNE_CLOSE:
            break

    levels = np.array(sorted(points))
    freq = np.array([points[level][0] for level in levels])
    steps = np.diff(freq)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasureError(f"band {band} does not tune monotonically: " +
                                   ", ".join(f"{v:.3f} V {f / 1e9:.5f} GHz" for v, f in zip(levels, freq)))
    # cubic through two points on each side of the middle target
    order = np.argsort(freq)
    split = int(np.searchsorted(freq[order], np.mean(targets)))
    start = min(max(split - 2, 0), order.size - 4)
    nearest = np.sort(order[start:start + 4])
    return Tuning(band=band, vtune=levels[nearest], freq=freq[nearest], law=np.polyfit(levels[nearest], freq[nearest], 3),
                  drift=max(value[1] for value in points.values()),
                  rises={level: points[level][2] for level in levels})


# ------------------------------------------------------------------------------
# Leaf ports
# ------------------------------------------------------------------------------

def ports(run, cell):
    """Port names of a subcircuit in the run's netlist, parameters left out."""
    text = (run.folder / "cells.spice").read_text()
    match = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*?)^(?!\+)", text + "\n.", re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"no subcircuit {cell} in {run.folder / 'cells.spice'}")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def instance(run, cell, name, nodes):
    """An instance whose ports are wired by name, so that a changed port list fails here."""
    names = ports(run, cell)
    missing = [port for port in names if port not in nodes]
    if missing:
        raise BenchError(f"{name}: no node for port {' '.join(missing)} of {cell}")
    return f"{name} " + " ".join(nodes[port] for port in names) + f" {cell}"


# ------------------------------------------------------------------------------
# DAC codes
# ------------------------------------------------------------------------------

def rdac_deck(run, name, codes):
    """Operating points of the rdac at a list of codes, one op each."""
    nodes = {f"dac{i}": f"dac{i}" for i in range(10)}
    nodes.update(vtune="vtune", en="en", vdd="vdd", vss="0", vref="vref")
    lines = [f"ilcm rdac operating points {name}", run.includes(), f"vsup vdd 0 {run.vdd}", f"ven en 0 {run.vdd}",
             instance(run, "rdac", "xrdac", nodes), "cvt vtune 0 1p", *pins("dac", bits(codes[0], 10), run.vdd)]
    if "vref" in ports(run, "rdac"):
        lines += [bias_instance(run, "xbias"), nodesets("xbias")]
    lines.append(".control")
    for code in codes:
        lines += [f"alter v_dac{i} dc={level * run.vdd:.4g}" for i, level in enumerate(bits(code, 10))]
        lines += ["op", f'echo "rdac_{code} = $&v(vtune)"']
    lines += ["rusage all", ".endc", ".end"]
    found = spice.figures(run.simulate("\n".join(lines) + "\n", name))
    missing = [code for code in codes if f"rdac_{code}" not in found]
    if missing:
        raise measure.MeasureError(f"{name}: no operating point at codes {missing}")
    return {code: found[f"rdac_{code}"] for code in codes}


def rdac_coarse(run):
    """vtune at every 32nd code, which must rise or fall throughout."""
    coarse = rdac_deck(run, "rdac_coarse", list(range(0, 1024, 32)) + [1023])
    steps = np.diff([coarse[code] for code in sorted(coarse)])
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise measure.MeasureError("the rdac's coarse pass is not monotonic")
    return coarse


def rdac_codes(run, coarse, targets):
    """The code whose vtune lies nearest each target, from the coarse pass and a fine one."""
    codes = np.array(sorted(coarse))
    values = np.array([coarse[code] for code in codes])
    order = np.argsort(values)
    candidates = set()
    for target in targets:
        if not values.min() <= target <= values.max():
            raise measure.MeasureError(f"vtune {target:.4f} V lies outside the rdac's "
                                       f"{values.min():.4f} to {values.max():.4f} V")
        estimate = int(round(np.interp(target, values[order], codes[order])))
        candidates.update(range(max(estimate - 3, 0), min(estimate + 4, 1024)))
    fine = rdac_deck(run, "rdac_fine", sorted(candidates))
    chosen = [min(((code, fine[code]) for code in fine), key=lambda item: abs(item[1] - target))
              for target in targets]
    slope = (values[-1] - values[0]) / (codes[-1] - codes[0])
    return chosen, slope


# ------------------------------------------------------------------------------
# Bias in a bench without its consumers
# ------------------------------------------------------------------------------

def bias_instance(run, name, loads=True):
    """The bias with each output into a diode like its consumer's."""
    nodes, lines = {"en": "en", "vdd": "vdd", "vss": "0", "vref": "vref"}, []
    for port in ports(run, "bias"):
        if port.startswith("ibias"):
            nodes[port] = port
            length = "0.5u" if port == "ibias_gblc" else "0.26u"
            lines.append(f"xld_{port} {port} {port} 0 0 sg13_lv_nmos w=4u l={length} ng=1 "
                         "as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    return "\n".join([instance(run, "bias", name, nodes)] + (lines if loads else []))


# ------------------------------------------------------------------------------
# Injection response
# ------------------------------------------------------------------------------

def pulse_weight(time, inj, vdd):
    """The settling run's pulse weight, a smooth step of inj."""
    return 0.5 * (1 + np.tanh((inj - vdd / 2) / (EDGE_WIDTH * vdd)))


@dataclass
class Injection:
    coefficients: np.ndarray   # phase response, from measure.fit_response
    lock_phase: float          # landing phase of the lock with no drift (rad)
    beta: float
    lag: float                 # reference rising crossing to inj rising crossing
    area: float                # integral of the pulse weight over one pulse
    width: float               # inj above vdd/2
    div_first: float           # first div rise after the release edge
    div_rise: float            # div 10 to 90 %
    tank_at_release: float     # tank rising crossing after the release edge, within a period
    points: int
    residue: float             # rms misfit of the response (rad)

    def lock_range(self):
        grid = np.linspace(0, np.pi, 721)
        values = measure.response_at(self.coefficients, grid)
        # a tank fast by df gains 2 pi df T_REF a cycle, which a pulse must take back
        return -values.max() / (2 * np.pi * T_REF), -values.min() / (2 * np.pi * T_REF)


def landing_for(coefficients, drift):
    """Lock phase and beta for a drift, or, where no pulse can hold it, the landing
    phase that comes nearest, with beta as nan."""
    try:
        return measure.lock_point(coefficients, drift)
    except measure.MeasureError:
        grid = np.linspace(0.0, np.pi, 3600, endpoint=False)
        nearest = np.argmin(np.abs(measure.response_at(coefficients, grid) + drift))
        return float(grid[nearest]), float("nan")


def injection_run(run, band, vtune, f_free, tank_cm, release_edge):
    """Pulses at the nominal period, then a sweep of landing phases through the tank cycle."""
    name = "injection"
    period = (MULTIPLE + PRC_SWEEP) / f_free
    periods = [T_REF] * (PRC_LOCKED - 1) + [period] * PRC_PULSES
    edges = reference_edges(0, periods=periods)
    release = edges[release_edge] + 1e-12
    stop = edges[-1] + 7.6e-9
    signals = ["v(xfe.tank_p)-v(xfe.tank_n)", "v(xfe.inj)", "v(ref)", "v(div)"]
    run.simulate(front_deck(run, name, band, vtune, stop, tank_cm, edges=edges, release=release,
                            signals=signals), name)
    time, signals = read_table(run.path(name + ".txt"), 4)
    diff, inj, ref, div = signals.T
    rises = measure.crossings(time, diff, 0.0, "rise")
    refs = measure.crossings(time, ref, run.vdd / 2, "rise")
    pulses = measure.crossings(time, inj, run.vdd / 2, "rise")
    ends = measure.crossings(time, inj, run.vdd / 2, "fall")
    if refs.size != edges.size or pulses.size != edges.size:
        raise measure.MeasureError(f"{name}: {refs.size} reference edges and {pulses.size} pulses for {edges.size}")
    lag = float(np.median(pulses - refs))
    width = float(np.median([ends[ends > pulse][0] - pulse for pulse in pulses if np.any(ends > pulse)]))

    landing, steps = measure.phase_response(rises, pulses[pulses > PRC_FROM])
    coefficients = measure.fit_response(landing, steps, PRC_HARMONICS)
    residue = float(np.sqrt(np.mean((measure.response_at(coefficients, landing) - steps) ** 2)))
    lock_phase, beta = landing_for(coefficients, 0.0)

    # one pulse's weight, integrated between the midpoints of its neighbours' gaps
    weight = pulse_weight(time, inj, run.vdd)
    areas = []
    for pulse in pulses[1:-1]:
        inside = (time > pulse - 1e-9) & (time < pulse + 1e-9)
        areas.append(np.trapezoid(weight[inside], time[inside]))

    # divider release
    t_release = refs[release_edge]
    div_rises = measure.crossings(time, div, run.vdd / 2, "rise")
    after = div_rises[div_rises > t_release]
    if after.size == 0:
        raise measure.MeasureError(f"{name}: div never rose after its release")
    low = measure.crossings(time, div, 0.1 * run.vdd, "rise")
    high = measure.crossings(time, div, 0.9 * run.vdd, "rise")
    first_low = low[low > t_release][0]
    first_high = high[high > first_low][0]
    tank_after = rises[rises > t_release][0] - t_release
    return Injection(coefficients=coefficients, lock_phase=lock_phase, beta=beta, lag=lag,
                     area=float(np.median(areas)), width=width, div_first=float(after[0] - t_release),
                     div_rise=float(first_high - first_low), tank_at_release=float(tank_after % T_OSC),
                     points=int(landing.size), residue=residue)


# ------------------------------------------------------------------------------
# DTC and detector
# ------------------------------------------------------------------------------
DTC_PERIOD = 4e-9


def dtc_deck(run, codes, name):
    """The DTC alone into the detector, one code a reference cycle, codes changed on the falling edge."""
    stop = FIRST_EDGE + len(codes) * DTC_PERIOD
    rise = REF_EDGE / 0.8
    ref = [(0.0, 0.0)]
    for number in range(len(codes)):
        start = FIRST_EDGE + number * DTC_PERIOD
        ref += [(start, 0.0), (start + rise, 1.0), (start + DTC_PERIOD / 2, 1.0), (start + DTC_PERIOD / 2 + rise, 0.0)]
    lines = [
        f"ilcm dtc run {name}",
        run.includes(),
        ".option method=trap",
        f"vsup vdd 0 {run.vdd}",
        f"vref ref_s 0 {pwl(ref, run.vdd)}",
        f"rref ref_s ref {REF_R}",
        "xdtc ref " + " ".join(f"dtc{i}" for i in range(10)) + " refd vdd 0 dtc",
        "xbbpd refd div early vdd 0 bbpd",
        "cw_refd refd 0 3f",
        "vdiv div_s 0 0",
        "rdiv div_s div 1k",
    ]
    for index in range(10):
        points = [(0.0, (codes[0] >> index) & 1)]
        for number, code in enumerate(codes[1:], start=1):
            change = FIRST_EDGE + (number - 0.5) * DTC_PERIOD
            points += [(change, points[-1][1]), (change + 30e-12, (code >> index) & 1)]
        lines += [f"vc{index} c{index}_s 0 {pwl(points, run.vdd)}", f"rc{index} c{index}_s dtc{index} 1k"]
    lines += [
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        f"wrdata {run.path(name + '.txt')} v(ref) v(refd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def dtc_delays(run, codes, name):
    run.simulate(dtc_deck(run, codes, name), name)
    time, signals = read_table(run.path(name + ".txt"), 2)
    rises = measure.crossings(time, signals[:, 0], 0.5 * run.vdd, "rise")
    outs = measure.crossings(time, signals[:, 1], 0.5 * run.vdd, "rise")
    if rises.size != len(codes) or outs.size != len(codes):
        raise measure.MeasureError(f"{name}: {rises.size} ref and {outs.size} refd edges for {len(codes)} codes")
    delays = outs - rises
    if np.any(delays <= 0) or np.any(delays >= DTC_PERIOD / 2):
        raise measure.MeasureError(f"{name}: a delay lies outside the half period")
    return dict(zip(codes, delays))


# The settling run presets the DTC in the middle of a coarse step, away from the
# overlap at a carry, where the align loop would have to cross the overlap first.
DTC_SWEEP = sorted(set(range(0, 1024, 64)) | {1023, DTC_MID - 8, DTC_MID, DTC_MID + 8})


def dtc_fine(run, sweep, target):
    """The code whose delay lies nearest a target, from the sweep and a fine pass."""
    if not sweep[0] < target < sweep[1023]:
        raise measure.MeasureError(f"{target * 1e12:.1f} ps lies outside the DTC's "
                                   f"{sweep[0] * 1e12:.1f} to {sweep[1023] * 1e12:.1f} ps")
    below = max(code for code in DTC_SWEEP if sweep[code] <= target)
    fine = list(range(below, min(below + 72, 1024), 4))
    delays = dict(sweep)
    delays.update(dtc_delays(run, fine, "dtc_fine"))
    best = min(delays, key=lambda code: abs(delays[code] - target))
    step = (delays[fine[-1]] - delays[fine[0]]) / (fine[-1] - fine[0])
    if step > 0:
        best = int(round(best + (target - delays[best]) / step))
    return min(max(best, 0), 1023), step


def detector_offset(run):
    """Time by which div may follow refd and still read early, in two bisection rounds."""
    import bbpd_offset
    low, high = -20e-12, 60e-12
    for round_index in range(2):
        offsets = list(np.linspace(low, high, 9))
        name = f"bbpd_round{round_index}"
        worker = run.pool.get()
        try:
            results = bbpd_offset.measure(worker, run.corner, offsets, name, run.vdd, run.includes())
        finally:
            run.pool.put(worker)
        run.record(name, (worker / f"{name}.log").read_text(errors="replace"))
        settled = [(skew, decision) for skew, decision in results if decision is not None]
        early, late = bbpd_offset.bracket(settled)
        by_skew = {skew: offset for (skew, _), offset in zip(results, offsets)}
        low, high = by_skew[early], by_skew[late]
    return 0.5 * (early + late) * 1e-12


# ------------------------------------------------------------------------------
# Logic in d_cosim
# ------------------------------------------------------------------------------
WRAPPER = ROOT / "benches" / "loop_logic.sv"
LOGIC_INPUTS = {"clk": "ref", "early": "early", "cnt": "cnt"}


def wrapper_ports(path=WRAPPER):
    """Input and output bits of the d_cosim wrapper in declaration order, buses MSB first."""
    header = Path(path).read_text().split(");", 1)[0]
    inputs, outputs = [], []
    for direction, msb, lsb, name in re.findall(
            r"^\s*(input|output)\s+(?:wire|logic|reg)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header, re.MULTILINE):
        names = [f"{name}{index}" for index in range(int(msb), int(lsb) - 1, -1)] if msb else [name]
        (inputs if direction == "input" else outputs).extend(names)
    if not inputs or not outputs:
        raise BenchError(f"{path}: no ports found")
    return inputs, outputs


def frac_bits(path=WRAPPER):
    match = re.search(r"localparam\s+int\s+FRAC_BITS\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path}: no FRAC_BITS")
    return int(match.group(1))


@dataclass
class Presets:
    band: int
    dac: int
    frac: int
    dtc: int
    lfsr: int
    wcode: int = WCODE
    div_release: int = 0
    align_en: int = 1
    ftl_en: int = 1
    skip_en: int = 1
    slip_en: int = 0
    track_cycle: int = 1


def compile_logic(run, presets, name):
    """The wrapper compiled with a run's presets, writing its trace beside the run's data."""
    target = run.path(f"{name}.vvp")
    parameters = {
        "BAND": presets.band, "DAC": presets.dac, "FRAC": presets.frac, "DTC": presets.dtc,
        "WCODE": presets.wcode, "LFSR": presets.lfsr, "DIV_RELEASE": presets.div_release,
        "ALIGN_EN": presets.align_en, "FTL_EN": presets.ftl_en, "SKIP_EN": presets.skip_en,
        "SLIP_EN": presets.slip_en, "TRACK_CYCLE": presets.track_cycle,
        "TRACE": f'"{run.path(name + "_trace.txt")}"',
    }
    command = ["iverilog", "-g2012", "-o", str(target), "-s", "loop_logic"]
    command += [f"-Ploop_logic.{key}={value}" for key, value in parameters.items()]
    command += [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))] + [str(WRAPPER)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.SimulationError("iverilog: " + done.stderr.strip())
    return target


def preset_levels(presets):
    """Levels of the logic's lines while its reset holds the presets."""
    levels = {f"band{i}": level for i, level in enumerate(thermometer(presets.band))}
    levels.update({f"dac{i}": level for i, level in enumerate(bits(presets.dac, 10))})
    levels.update({f"dtc{i}": level for i, level in enumerate(bits(presets.dtc, 10))})
    levels.update({f"wcode{i}": level for i, level in enumerate(bits(presets.wcode, 2))})
    skip_first = presets.skip_en and presets.track_cycle == 0 and (presets.lfsr or 1) & 15 == 0
    levels.update({"inj_en": 0 if skip_first else 1, "slip": 0, "div_rst": 1, "en": 1})
    return levels


def logic_section(run, presets, name, pins_used):
    """d_cosim between bridges, each output line through a kit inverter on the logic's own supply.

    pins_used: nodes that the deck's blocks take; every other output gets a small load.
    """
    vvp = compile_logic(run, presets, name)
    inputs, outputs = wrapper_ports()
    unknown = [pin for pin in inputs if pin not in LOGIC_INPUTS]
    if unknown:
        raise BenchError(f"the wrapper has inputs that the bench cannot drive: {' '.join(unknown)}")
    sources = [LOGIC_INPUTS[pin] for pin in inputs]
    digital_in = " ".join(f"d_{pin}" for pin in inputs)
    digital_out = " ".join(f"d_{pin}" for pin in outputs)
    bridged = " ".join(f"a_{pin}" for pin in outputs)
    levels = preset_levels(presets)
    lines = [
        "* logic in d_cosim, bridges and kit inverters on their own supply",
        f"vlogic vlog 0 {run.vdd}",
        f"ain [{' '.join(sources)}] [{digital_in}] bridge_in",
        f".model bridge_in adc_bridge (in_low={0.5 * run.vdd:.4g} in_high={0.5 * run.vdd:.4g}"
        " rise_delay=1p fall_delay=1p)",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f".model logic d_cosim (simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=1p)",
        "* The bridge inverts and one kit inverter restores each line, which halves",
        "* the device count against a buffer.",
        f"aout [{digital_out}] [{bridged}] bridge_out",
        f".model bridge_out dac_bridge (out_low={run.vdd:.4g} out_high=0 t_rise=20p t_fall=20p)",
    ]
    lines += [f"xdrv_{pin} {pin} a_{pin} vlog 0 sg13g2_inv_1" for pin in outputs]
    lines += [f"cin_{pin} {pin} 0 5f" for pin in outputs if pin not in pins_used]
    held = {pin: level for pin, level in levels.items() if pin in outputs}
    lines += [
        "* The logic's lines are unknown in the operating point, so they are held",
        "* there at their presets.",
        ".ic " + " ".join(f"v({pin})={level * run.vdd:.4g}" for pin, level in held.items()),
    ]
    return lines


def skip_cycles(seed, cycles):
    """Active cycles whose pulse the logic skips for an LFSR seed, as ilcm_ctrl picks them."""
    state = seed or 1
    found = []
    for window in range(cycles // 16 + 1):
        slot = 16 * window + (state & 15)
        if slot < cycles:
            found.append(slot)
        state = ((state << 1) & 0xFF) | (((state >> 7) ^ (state >> 5) ^ (state >> 4) ^ (state >> 3)) & 1)
    return found


def choose_seed(active, first, last, decided=2, track=1):
    """An LFSR seed whose skips in the run fall from first to last, with at least
    decided of them whose FTL decision lies inside the run (decided=0 asks for none)."""
    for seed in range(1, 256):
        skips = [slot for slot in skip_cycles(seed, active) if slot >= track]
        if decided == 0:
            if not skips:
                return seed, skips
            continue
        inside = [slot for slot in skips if slot + 2 < active]
        if len(inside) >= decided and min(skips) >= first and max(skips) <= last:
            return seed, skips
    raise BenchError("no LFSR seed meets the skip plan")


def read_trace(path):
    rows = []
    if not Path(path).is_file():
        raise measure.MeasureError(f"{path}: no trace")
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


def ftl_moves(trace, bits_below):
    """FTL decisions (+1 raises the DAC) and the accumulator at the first and last edge."""
    decisions = [-1 if row["early"] == "1" else 1 for row in trace if row["kind"] == "ftl"]
    scale = 2.0 ** bits_below
    first, last = trace[0], trace[-1]
    return (decisions, int(first["dac"]) + int(first["frac"]) / scale,
            int(last["dac"]) + int(last["frac"]) / scale)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------
# The pulse integrators forget a pulse with this time constant once inj is low. A
# shorter one makes trap ring at the settling run's long steps.
RESET_TIME = 1e-9
DIV_SOURCE_R = 200         # output resistance of the behavioural div, near tspc16's last inverter


@dataclass
class Behaviour:
    """Fitted oscillator, injection and divider of the settling run."""
    law: np.ndarray
    coefficients: np.ndarray
    area: float
    theta0: float
    psi_div: float
    kappa: float


def series(coefficients, phase):
    """The phase response as a B-source expression of a phase expression."""
    terms = [f"{coefficients[0]:.6g}"]
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        terms.append(f"{coefficients[2 * k - 1]:.6g}*cos({2 * k}*({phase}))")
        terms.append(f"{coefficients[2 * k]:.6g}*sin({2 * k}*({phase}))")
    return " + ".join(terms)


def behaviour_lines(run, model):
    """Phase-domain tank, pulse kick and dividers.

    The tank's phase is 2 pi f0 t + v(th). A pulse adds the fitted response at the
    landing phase, spread over the pulse's weight. tp counts the time since inj rose
    and thp the part of this pulse's kick already given, so that the response is
    read at the phase the tank had when inj crossed vdd/2.
    """
    vdd = run.vdd
    weight = f"0.5*(1+tanh((v(inj)-{vdd / 2:.4g})/{EDGE_WIDTH * vdd:.4g}))"
    law = "+".join(f"{c:.8g}*pow(v(vtune),{len(model.law) - 1 - i})" for i, c in enumerate(model.law))
    landing = f"2*pi*{F_TARGET:.8g}*(time-v(tp))+v(th)-v(thp)"
    kick = f"({weight})/{model.area:.6g}*({series(model.coefficients, landing)})"
    divided = f"(2*pi*{F_TARGET:.8g}*time+v(th)-{model.psi_div:.10g})"
    return [
        "* behavioural oscillator and dividers",
        "cth th 0 1",
        "rth th 0 1e15",
        f"bfree 0 th i=2*pi*({law}-{F_TARGET:.8g})",
        f"bkick 0 th i={kick}",
        "ctp tp 0 1",
        f"btp 0 tp i={weight}-(1-{weight})*v(tp)/{RESET_TIME:.4g}",
        "cthp thp 0 1",
        f"bthp 0 thp i={kick}-(1-{weight})*v(thp)/{RESET_TIME:.4g}",
        f"bdiv div_s 0 v={vdd / 2:.4g}*(1+tanh({model.kappa:.5g}*sin({divided}/{MULTIPLE}))))",
        f"rdiv div_s div {DIV_SOURCE_R}",
        f"bcnt cnt_s 0 v={vdd / 2:.4g}*(1+tanh({model.kappa:.5g}*sin({divided}/{4 * MULTIPLE}))))",
        f"rcnt cnt_s cnt {DIV_SOURCE_R}",
        f".ic v(th)={model.theta0:.8g} v(tp)=0 v(thp)=0",
    ]


def settle_deck(run, name, presets, model, cycles):
    edges = reference_edges(HELD_EDGES + cycles + 1) + STEP
    stop = edges[-1] + 0.5e-9
    nodes = {"en": "en", "vdd": "vdd", "vss": "0", "vref": "vref", "vtune": "vtune", "ct": "ct",
             "tank_p": "tank_p", "tank_n": "tank_n", "inj": "inj"}
    nodes.update({f"dac{i}": f"dac{i}" for i in range(10)})
    nodes.update({f"band{i}": f"band{i}" for i in range(15)})
    used = {"en", "inj_en", "wcode0", "wcode1"} | {f"dac{i}" for i in range(10)} | \
        {f"dtc{i}" for i in range(10)} | {f"band{i}" for i in range(15)}
    lines = [
        f"ilcm settling run {name}",
        run.includes(),
        ".option method=trap",
        "* supply of the transistor blocks",
        f"vip vdd 0 {run.vdd}",
        "* reference through its source impedance, late by the preset error",
        f"vref ref_s 0 {pwl(reference_pwl(edges), run.vdd)}",
        f"rref ref_s ref {REF_R}",
        *logic_section(run, presets, name, used),
        "* transistor blocks",
        bias_instance(run, "xbias"),
        "xpulse ref wcode0 wcode1 inj_en inj vdd 0 pulsegen",
        instance(run, "rdac", "xrdac", nodes),
        "xdtc ref " + " ".join(f"dtc{i}" for i in range(10)) + " refd vdd 0 dtc",
        "xbbpd refd div early vdd 0 bbpd",
        "* injection pair and tank at DC, as the loads of inj and vtune, with the",
        "* coil's series resistance as their DC path",
        "xinj tank_p tank_n inj 0 injpair",
        instance(run, "tank", "xtank", nodes),
        "rcoil_p ct tank_p 3.35",
        "rcoil_n ct tank_n 3.35",
        "* wire loads as in the top",
        "cw_tank_p tank_p 0 12f", "cw_tank_n tank_n 0 12f", "cw_inj inj 0 4f", "cw_vtune vtune 0 4f",
        "cw_refd refd 0 3f", "cw_div div 0 3f", "cw_early early 0 2f", "ccnt cnt 0 5f",
        *behaviour_lines(run, model),
        nodesets("xbias"),
        ".control",
        f"tran 2p {stop:.6g} 0 {SETTLE_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        f"wrdata {run.path(name + '.txt')} v(th) v(inj) v(ref) v(div) v(refd) v(vtune)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def grid_run(time, ref_wave, inj_wave, rises, vdd):
    """Reference edges, pulse times (skipped ones at the median lag) and grid errors."""
    refs = measure.crossings(time, ref_wave, vdd / 2, "rise")
    injs = measure.crossings(time, inj_wave, vdd / 2, "rise")
    lags = [pulse - refs[refs <= pulse][-1] for pulse in injs if np.any(refs <= pulse)]
    if not lags:
        raise measure.MeasureError("the run holds no injection pulse")
    lag = float(np.median(lags))
    pulses = refs + lag
    pulses = pulses[pulses < time[-1]]
    refs = refs[:pulses.size]
    return refs, pulses, measure.grid_errors(rises, pulses, refs, MULTIPLE)


def settle_result(run, name, bits_below):
    time, signals = read_table(run.path(name + ".txt"), 6)
    theta, inj, ref = signals[:, 0], signals[:, 1], signals[:, 2]
    rises = measure.phase_rises(time, theta, F_TARGET)
    refs, pulses, errors = grid_run(time, ref, inj, rises, run.vdd)
    trace = read_trace(run.path(name + "_trace.txt"))
    return {"errors": errors, "ftl": ftl_moves(trace, bits_below), "trace": trace, "time": time,
            "theta": theta, "vtune": signals[:, 5]}


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
IP_PINS = (["ref", "en"] + [f"band{i}" for i in range(15)] + [f"dac{i}" for i in range(10)] +
           [f"dtc{i}" for i in range(10)] + ["wcode0", "wcode1", "inj_en", "slip", "div_rst",
                                             "early", "div", "cnt"] + list(LANES) + ["vdd", "0"])
TOP = "xilcm.xfront."


def transistor_deck(run, name, presets, tank_cm, edges, stop):
    used = set(IP_PINS)
    lines = [
        f"ilcm transistor run {name}",
        run.includes(),
        ".option method=trap",
        "* supply of the IP, measured",
        f"vip vdd 0 {run.vdd}",
        "* reference through its source impedance",
        f"vref ref_s 0 {pwl(reference_pwl(edges), run.vdd)}",
        f"rref ref_s ref {REF_R}",
        *logic_section(run, presets, name, used),
        "* the IP",
        "xilcm " + " ".join(IP_PINS) + " ilcm",
        "* lane loads and the logic's cnt input",
        *[f"xload_{lane} {lane} 0 {LANE_LOAD}" for lane in LANES],
        "ccnt cnt 0 5f",
        nodesets("xilcm.xfront.xbias"),
        *kick(TOP, tank_cm),
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        "set wr_singlescale",
        f"wrdata {run.path(name + '.txt')} v({TOP}tank_p)-v({TOP}tank_n) v({TOP}inj) v(ref) "
        "v(xilcm.refd) v(div) i(vip) v(early)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_waves(run, name):
    time, signals = read_table(run.path(name + ".txt"), 7)
    names = ("diff", "inj", "ref", "refd", "div", "supply", "early")
    waves = {key: signals[:, index] for index, key in enumerate(names)}
    waves["time"] = time
    return waves


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

@dataclass
class Blocks:
    tank_cm: float
    tuning: Tuning
    injection: Injection
    offset: float              # detector: div may follow refd by this and read early
    sweep: dict                # DTC delay at the sweep's codes
    codes: dict                # DAC code and its vtune for each frequency offset
    dac_step: float            # vtune per DAC code
    release_edge: int


def block_runs(run, offsets, release_edge):
    """Every block run that the settling and transistor runs take their fits and presets from."""
    coarse = rdac_coarse(run)
    span = (min(coarse.values()), max(coarse.values()))
    tank_cm = tank_level(run, 0.5 * sum(span))
    targets = sorted({F_TARGET + offset for offset in offsets} | {F_TARGET})
    tuning = tune(run, targets, tank_cm, span)
    vtune = tuning.vtune_for(F_TARGET)

    def detector():
        return detector_offset(run)

    def sweep():
        return dtc_delays(run, DTC_SWEEP, "dtc_sweep")

    def dac():
        return rdac_codes(run, coarse, [tuning.vtune_for(target) for target in targets])

    def injection():
        return injection_run(run, tuning.band, vtune, tuning.frequency(vtune), tank_cm, release_edge)

    found, delays, (chosen, dac_step), inject = run.parallel(
        [(detector, ()), (sweep, ()), (dac, ()), (injection, ())])
    codes = {target - F_TARGET: code for target, code in zip(targets, chosen)}
    return Blocks(tank_cm=tank_cm, tuning=tuning, injection=inject, offset=found, sweep=delays,
                  codes=codes, dac_step=dac_step, release_edge=release_edge)


def preset_drift(blocks, offset):
    """Phase that the tank gains on the grid in a reference cycle at a preset's DAC code."""
    code, vtune = blocks.codes[offset]
    return 2 * np.pi * (blocks.tuning.frequency(vtune) - F_TARGET) * T_REF


# ------------------------------------------------------------------------------
# Settling runs
# ------------------------------------------------------------------------------

def settle_model(run, blocks, offset):
    """Initial tank phase and divider phase that put div's edge on the DTC's mid code."""
    inject = blocks.injection
    drift = preset_drift(blocks, offset)
    lock, _ = landing_for(inject.coefficients, drift)
    first_pulse = FIRST_EDGE + inject.lag
    wrapped = lock - 2 * np.pi * F_TARGET * first_pulse
    theta0 = wrapped - 2 * np.pi * np.round(wrapped / (2 * np.pi))
    at_pulse = 2 * np.pi * F_TARGET * first_pulse + theta0
    if not blocks.sweep[DTC_MID - 8] < blocks.sweep[DTC_MID] < blocks.sweep[DTC_MID + 8]:
        raise measure.MeasureError(f"the DTC is not monotonic about its preset {DTC_MID}")
    div_after_ref = blocks.sweep[DTC_MID] + blocks.offset
    psi_div = at_pulse + 2 * np.pi * F_TARGET * (div_after_ref - inject.lag)
    kappa = 2.197 / (2 * np.pi * F_REF * inject.div_rise)
    return Behaviour(law=blocks.tuning.law, coefficients=inject.coefficients, area=inject.area,
                     theta0=theta0, psi_div=psi_div, kappa=kappa)


def settle_presets(blocks, offset, seed):
    code, _ = blocks.codes[offset]
    return Presets(band=blocks.tuning.band, dac=code, frac=2 ** (frac_bits() - 1), dtc=DTC_MID, lfsr=seed)


def settle_plan(cycles=SETTLE_CYCLES):
    """LFSR seed whose skips end SETTLE_RECOVER cycles before the judged window."""
    return choose_seed(cycles, SETTLE_FIRST_SKIP, cycles - JUDGED - SETTLE_RECOVER)


def settle(run, blocks, offset, seed, cycles=SETTLE_CYCLES):
    name = f"settle_{'p' if offset > 0 else 'm' if offset < 0 else 'z'}{abs(offset) / 1e6:g}mhz".replace(".", "p")
    model = settle_model(run, blocks, offset)
    presets = settle_presets(blocks, offset, seed)
    run.simulate(settle_deck(run, name, presets, model, cycles), name)
    result = settle_result(run, name, frac_bits())
    code, vtune = blocks.codes[offset]
    slope = np.polyval(np.polyder(blocks.tuning.law), vtune) * blocks.dac_step
    # the DAC moves the frequency one way per code, so the cancelling move is the other
    result["cancel"] = int(-np.sign(offset * slope)) if offset else 0
    result["name"] = name
    result["offset"] = blocks.tuning.frequency(vtune) - F_TARGET
    return result


# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------

def aligned_first_edge(blocks, vtune, align_edge):
    """First reference edge that lands the pulse of align_edge on the lock phase.

    The tuning run nearest in vtune starts from the same kick, so its crossings
    show where the tank will be.
    """
    inject = blocks.injection
    nearest = min(blocks.tuning.rises, key=lambda level: abs(level - vtune))
    rises = blocks.tuning.rises[nearest]
    pulse = FIRST_EDGE + align_edge * T_REF + inject.lag
    crossing = rises[rises <= pulse][-1]
    shift = (crossing + inject.lock_phase / (2 * np.pi * F_TARGET) - pulse) % T_OSC
    return FIRST_EDGE + shift


def div_after_release(blocks):
    """Where div's first edge lands after the release edge in lock, from the injection run."""
    inject = blocks.injection
    locked = (inject.lag - inject.lock_phase / (2 * np.pi * F_TARGET)) % T_OSC
    moved = (inject.tank_at_release - locked + T_OSC / 2) % T_OSC - T_OSC / 2
    return inject.div_first - moved


def transistor(run, blocks, offset=0.0, cycles=None, step_edge=STEP_EDGE, after=AFTER_STEP,
               seed=None, track_cycle=1, name="transistor"):
    """Every block as transistors from an aligned start, a reference step, then after cycles."""
    code, vtune = blocks.codes[offset]
    cycles = cycles or step_edge + after + 1
    active = cycles - HELD_EDGES
    if seed is None:
        seed, _ = choose_seed(active, 0, 0, decided=0, track=track_cycle)
    target = div_after_release(blocks) - blocks.offset
    dtc, dtc_step = dtc_fine(run, blocks.sweep, target)
    presets = Presets(band=blocks.tuning.band, dac=code, frac=2 ** (frac_bits() - 1), dtc=dtc, lfsr=seed,
                      div_release=blocks.release_edge - HELD_EDGES, track_cycle=track_cycle)
    first = aligned_first_edge(blocks, vtune, HELD_EDGES)
    edges = reference_edges(cycles + 1, step_edge, STEP, first=first)
    stop = edges[cycles - 1] + blocks.injection.lag + 2 * T_OSC
    run.simulate(transistor_deck(run, name, presets, blocks.tank_cm, edges, stop), name)
    waves = transistor_waves(run, name)
    rises = measure.crossings(waves["time"], waves["diff"], 0.0, "rise")
    refs, pulses, errors = grid_run(waves["time"], waves["ref"], waves["inj"], rises, run.vdd)
    trace = read_trace(run.path(name + "_trace.txt"))
    return {"waves": waves, "rises": rises, "refs": refs, "pulses": pulses, "errors": errors,
            "trace": trace, "presets": presets, "first_edge": first, "dtc_step": dtc_step,
            "drift": preset_drift(blocks, offset)}


def stand_in_response(coefficients, drift, step, cycles):
    """Grid error after a reference step from the fitted response alone (s), step cycle first.

    The tank lands later on each pulse by the step, and the map phi + drift + F(phi)
    takes it back; this stands in until the model's own step response is in place.
    """
    lock, _ = measure.lock_point(coefficients, drift)
    phase = lock + 2 * np.pi * F_TARGET * step
    errors = []
    for _ in range(cycles):
        errors.append(-(phase - lock) / (2 * np.pi * F_TARGET))
        phase = phase + drift + float(measure.response_at(coefficients, phase))
    return np.array(errors)


def transistor_figures(run, blocks, result, step_edge=STEP_EDGE, after=AFTER_STEP):
    """The transistor run's figures, each as a function so that one that cannot be
    measured leaves the others."""
    errors, pulses, refs, waves = result["errors"], result["pulses"], result["refs"], result["waves"]
    last = step_edge + after

    def enough():
        if errors.size <= last:
            raise measure.MeasureError(f"the transistor run gave {errors.size} pulses, {last + 1} needed")

    def slips():
        enough()
        return measure.cycle_slips(result["rises"], pulses[step_edge - 1:last + 1], MULTIPLE)

    def left():
        enough()
        return measure.step_left_pct(errors[:last + 1], step_edge, STEP)

    def power():
        start = refs[step_edge]
        return measure.average_power(waves["time"], waves["supply"], run.vdd, start, start + after * T_REF) * 1e3

    def agree():
        enough()
        measured = errors[step_edge:last + 1] - errors[step_edge - 1]
        model = stand_in_response(blocks.injection.coefficients, result["drift"], STEP, after + 1)
        result["measured"], result["model"] = measured, model
        return measure.model_agree_pct(measured, model, STEP)

    return {"cycle_slips": slips, "step_left_pct": left, "power_mw": power, "model_agree_pct": agree}

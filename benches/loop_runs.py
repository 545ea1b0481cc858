#------------------------------------------------------------------------------
# loop_runs.py  Settling and transistor runs of the loop
#------------------------------------------------------------------------------
"""Decks and runs of the loop bench's two-run form, at one corner."""

import math
import queue
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import measure
import spice

ROOT = spice.ROOT
sys.path.insert(0, str(ROOT))
from model import laws  # noqa: E402
from model import loop as model_loop  # noqa: E402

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
LANE_LOAD = "cap_cmim w=6.27u l=6.27u"                               # 60 fF
LANES = ("clk0", "clk90", "clk180", "clk270")
LEAVES = ("gblc", "tank", "injpair", "pulsegen", "quaddiv", "cml2cmos", "tspc16", "dtc",
          "bbpd", "rdac", "bias")
HELD_EDGES = 2             # reference edges that the wrapper's reset holds
BIAS_NODESET = {"vbp": 0.59, "vbn": 0.38}
KICK = 0.035               # differential start of the tank

# tuning run that pins the fitted law at the code in use
TUNE_STOP = 30e-9
TUNE_WINDOW = 10e-9        # frequency is averaged over the last part of a tuning run
LAW_MISS_MAX = 10e6       # the fitted law's largest miss at the code in use

# settling runs
SETTLE_CYCLES = 44         # active reference cycles
SETTLE_FIRST_SKIP = 10
SETTLE_RECOVER = 7         # cycles that a skip disturbs after the pulse it drops
JUDGED = 10
DTC_MID = 640              # middle of a DTC segment, away from its ends

# transistor run
STEP_EDGE = 7              # slow still moves 3.7 ps a cycle at edge 4
AFTER_STEP = 10
LAST_PULSE = 0.75e-9       # stop after the last edge, past its pulse

# wrdata keeps six digits by default, which is a picosecond at 300 ns
WRITE = ("set wr_singlescale", "set numdgt=12")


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

    def simulate(self, deck, name, priority=1):
        """One deck in a free worker folder; its data files go to the run folder.

        The loop's own runs go ahead of the model's fit when both wait for a slot.
        """
        worker = self.pool.get()
        try:
            text = spice.run(deck, worker, name=name, priority=priority)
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
    """The run folder, with every pool of the bench sharing workers slots."""
    folder, corner, vdd = spice.bench_folder(bench, corner, LEAVES, folder)
    spice.limit(workers)
    return Run(folder=folder, corner=corner, vdd=vdd, workers=workers)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def thermometer(band):
    return [1 if index < band else 0 for index in range(15)]


def pwl(points, scale=1.0):
    return "pwl(" + " ".join(f"{t:.6g} {v * scale:.4g}" for t, v in points) + ")"


def reference_edges(count, step_edge=None, step=0.0, first=FIRST_EDGE):
    """Rising edge times on the nominal grid, late by step from step_edge on."""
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


def read_table(path, columns):
    if not Path(path).is_file():
        raise measure.MeasureError(f"{path}: no data file")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != columns + 1:
        raise measure.MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                                   f"expected time and {columns} signals")
    return data[:, 0], data[:, 1:]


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


def bias_instance(run, name):
    """The bias with each output into a diode like its consumer's."""
    nodes, lines = {"en": "en", "vdd": "vdd", "vss": "0", "vref": "vref"}, []
    for port in ports(run, "bias"):
        if port.startswith("ibias"):
            nodes[port] = port
            length = "0.5u" if port == "ibias_gblc" else "0.26u"
            lines.append(f"xld_{port} {port} {port} 0 0 sg13_lv_nmos w=4u l={length} ng=1 "
                         "as=1.36p ad=1.36p ps=8.68u pd=8.68u")
    return "\n".join([instance(run, "bias", name, nodes)] + lines)


def front_deck(run, name, band, vtune, stop=None, tank_cm=None):
    """The front end with injection off, the divider held and vtune from a stiff source;
    without a stop, its operating point alone."""
    lines = [
        f"ilcm front-end run {name}",
        run.includes(),
        ".option method=trap",
        f"vsup vdd 0 {run.vdd}",
        f"ven en 0 {run.vdd}",
        f"vvt vtune 0 {vtune:.5g}",
        "xfe ref en " + " ".join(f"band{i}" for i in range(15)) +
        " vtune wcode0 wcode1 inj_en slip div_rst div cnt " + " ".join(LANES) + " vref vdd 0 frontend",
        *[f"xload_{lane} {lane} 0 {LANE_LOAD}" for lane in LANES],
        "cdiv div 0 5f", "ccnt cnt 0 5f",
        "vref ref 0 0", "vw0 wcode0 0 0", "vw1 wcode1 0 0", "vie inj_en 0 0", "vsl slip 0 0",
        f"vrs div_rst 0 {run.vdd}",
        *[f"vb{i} band{i} 0 {level * run.vdd:.4g}" for i, level in enumerate(thermometer(band))],
        nodesets("xfe.xbias"),
    ]
    if stop is None:
        lines += [".control", "op", 'echo "tank_cm = $&v(xfe.tank_p)"', ".endc", ".end"]
    else:
        lines += [*kick(FRONT, tank_cm), ".control", f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}", "rusage all",
                  *WRITE, f"wrdata {run.path(name + '.txt')} v(xfe.tank_p)-v(xfe.tank_n)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_level(run, band, vtune):
    """Common mode of the tank in the front end's operating point, for the kick."""
    found = spice.figures(run.simulate(front_deck(run, "tank_op", band, vtune), "tank_op"))
    if "tank_cm" not in found:
        raise measure.MeasureError("tank_op: no operating point")
    return found["tank_cm"]


def tune_point(run, band, vtune, tank_cm):
    """Free-running frequency over the last TUNE_WINDOW of a tuning run, its drift
    between the window's halves, and the tank's rising crossings from the kick on."""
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


FRONT = "xfe."


def kick(prefix, tank_cm):
    """Start of the tank and of both quadrature dividers."""
    return [
        "* a noiseless tank and quaddiv can sit balanced for tens of ns without a start",
        f".ic v({prefix}tank_p)={tank_cm + KICK / 2:.4f} v({prefix}tank_n)={tank_cm - KICK / 2:.4f}",
        f".ic v({prefix}lane_ip)=1.2 v({prefix}lane_in)=0.8 v({prefix}xdiv.ip)=1.2 v({prefix}xdiv.in)=0.8",
    ]


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

@dataclass
class Blocks:
    """The model's parameters fitted to this corner's block runs, and the presets from them."""
    params: object
    band: int
    codes: dict                # DAC code and its vtune for each frequency offset
    tank_cm: float
    release_edge: int
    tuning: list = field(default_factory=list)   # (vtune, frequency, drift) of each tuning run
    free_rises: np.ndarray = None                # the tuning run's rising crossings

    @property
    def shift(self):
        """The fitted law's miss at the tuning run (Hz), against the parameters held now."""
        if not self.tuning:
            return 0.0
        vtune, freq, _ = self.tuning[0]
        return freq - float(laws.frequency(self.params, self.band, vtune))

    def frequency(self, vtune):
        """The fitted law, pinned at the tuning run."""
        return float(laws.frequency(self.params, self.band, vtune)) + self.shift

    def place(self, offsets):
        """DAC codes of the offsets on the pinned law, in the band in use; offsets must
        hold zero, whose code keeps the band mid-range."""
        shift = self.shift
        _, codes = choose_codes(self.params, offsets, law=lambda band, vtune: np.asarray(
            laws.frequency(self.params, band, vtune), dtype=float) + shift, bands=[self.band])
        return codes

    def offset(self, preset):
        """Free-running offset of a preset's DAC code by the pinned law."""
        return self.frequency(self.codes[preset][1]) - F_TARGET

    def drift(self, preset):
        return laws.offset_drift(self.params, F_TARGET + self.offset(preset))

    def cancel(self, preset):
        """The way (+1 raises the code) that the FTL must move to cancel a preset."""
        code, _ = self.codes[preset]
        step = float(laws.dac_frequency(self.params, self.band, min(code + 8, 1023))
                     - laws.dac_frequency(self.params, self.band, max(code - 8, 0)))
        return int(-np.sign(self.offset(preset) * step))

    def coefficients(self, points=720, largest=8, tolerance=0.02):
        """The fitted phase response in radians as [mean, cos 2 phi, sin 2 phi, cos 4 phi, ...],
        projected from the model's response with as few harmonics as hold it to tolerance (deg)."""
        landing = np.linspace(0.0, 180.0, points, endpoint=False)
        steps = np.asarray(laws.prc_step(self.params, landing), dtype=float)
        phi = np.radians(landing)
        for harmonics in range(1, largest + 1):
            terms = [steps.mean()]
            for k in range(1, harmonics + 1):
                terms += [2 * np.mean(steps * np.cos(2 * k * phi)), 2 * np.mean(steps * np.sin(2 * k * phi))]
            rebuilt = np.full(points, terms[0])
            for k in range(1, harmonics + 1):
                rebuilt += terms[2 * k - 1] * np.cos(2 * k * phi) + terms[2 * k] * np.sin(2 * k * phi)
            if np.max(np.abs(rebuilt - steps)) < tolerance:
                break
        else:
            raise measure.MeasureError(f"the phase response needs more than {largest} harmonics")
        return np.radians(terms)

    def law_polynomial(self, span, degree=3, tolerance=20e3):
        """The law in use as a polynomial in vtune over a span, held to tolerance (Hz)."""
        vtune = np.linspace(min(span), max(span), 41)
        freq = np.array([self.frequency(level) for level in vtune])
        for order in range(degree, degree + 4):
            polynomial = np.polyfit(vtune, freq, order)
            if np.max(np.abs(np.polyval(polynomial, vtune) - freq)) < tolerance:
                return polynomial
        raise measure.MeasureError("the tuning law does not fit a polynomial over the presets' span")

    def lock_phase(self, preset):
        """Landing phase (rad) where a pulse cancels a preset's drift; where none can,
        the phase that comes nearest."""
        step = math.degrees(self.drift(preset))
        where = laws.lock_point(self.params, -step)
        if where is None:
            grid = np.linspace(0.0, 180.0, 3600, endpoint=False)
            where = grid[np.argmin(np.abs(laws.prc_step(self.params, grid) + step))]
        return math.radians(where)


def choose_codes(params, offsets, law=None, bands=None):
    """Band and DAC codes of each offset, with 32 x f_ref nearest mid-range.

    law(band, vtune) defaults to the fitted law; bands to all of them.
    """
    law = law or (lambda band, vtune: laws.frequency(params, band, vtune))
    codes = np.arange(1024)
    vtunes = np.asarray(laws.dac_vtune(params, codes), dtype=float)
    best = None
    for band in (range(params.bands) if bands is None else bands):
        freq = np.asarray(law(band, vtunes), dtype=float)
        chosen = {}
        for offset in offsets:
            index = int(np.argmin(np.abs(freq - F_TARGET - offset)))
            if abs(freq[index] - F_TARGET - offset) > 0.5 * np.max(np.abs(np.diff(freq))) + 1e3:
                break
            chosen[offset] = (int(codes[index]), float(vtunes[index]))
        else:
            centred = abs(chosen[0.0][0] - 511.5)
            if best is None or centred < best[2]:
                best = (band, chosen, centred)
    if best is None:
        raise measure.MeasureError("no band holds every preset on the DAC's range")
    return best[0], best[1]


def tune(run, blocks):
    """One tuning run at the code of zero offset, which pins the fitted law there.

    The fitted law already carries the loaded frequency of the fit's own run, so one
    run on the loop's front end at the code in use leaves a constant miss, which the
    law then takes. Its crossings also give the tank's free-running phase before the
    first pulse of the 40-cycle run, which starts from the same kick.
    """
    vtune = blocks.codes[0.0][1]
    freq, drift, rises = tune_point(run, blocks.band, vtune, blocks.tank_cm)
    blocks.tuning = [(float(vtune), float(freq), float(drift))]
    if abs(blocks.shift) > LAW_MISS_MAX:
        raise measure.MeasureError(f"the fitted law misses the tuning run at {vtune:.4f} V by "
                                   f"{blocks.shift / 1e6:+.2f} MHz")
    blocks.free_rises = rises
    return blocks


def reset_wcode(path=ROOT / "rtl" / "ilcm_ctrl.sv"):
    """The pulse width code that the logic leaves reset with."""
    match = re.search(r"parameter\s+int\s+RESET_WCODE\s*=\s*(\d+)", Path(path).read_text())
    if not match:
        raise BenchError(f"{path}: no RESET_WCODE")
    return int(match.group(1))


def fit(run, on_law=None):
    """The model's fit at this corner at the logic's width code, without the noise,
    start-up and far-temperature runs, which no run of the loop uses."""
    import model_runs
    params = model_runs.fit(run, noise=False, workers=run.workers, wcode=reset_wcode(), on_law=on_law,
                            startup=False, other_temp=False)
    for name, cpu, steps in params.runs:
        run.records.append((f"fit {name}", float(cpu), int(steps)))
    return params


def tuned_blocks(run, params, offsets, release_edge):
    """Tuning runs about the presets from a fitted tuning law and DAC transfer, and the
    presets from them."""
    offsets = sorted(set(offsets) | {0.0})
    band, codes = choose_codes(params, offsets)
    tank_cm = tank_level(run, band, codes[0.0][1])
    blocks = Blocks(params=params, band=band, codes=codes, tank_cm=tank_cm, release_edge=release_edge)
    tune(run, blocks)
    blocks.codes = blocks.place(offsets)
    return blocks


def block_runs(run, offsets, release_edge):
    """The model's fit, then tuning runs about the presets and the presets from both."""
    return tuned_blocks(run, fit(run), offsets, release_edge)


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
    wcode: int = 1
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


def tie_section(run, presets):
    """The logic's lines held at their presets by kit tie cells, one cell for each bus and level.

    Over ten cycles started in lock the logic moves only the DTC, whose code reaches the
    detector and never the tank, so the transistor run needs no d_cosim, which would
    double its steps. div_rst sits on a low tie, so the divider runs from the start.
    Returns the deck lines and the net of each line.
    """
    levels = preset_levels(presets)
    levels["div_rst"] = 0
    nets, cells = {}, {}
    for pin, level in levels.items():
        group = re.sub(r"\d+$", "", pin)
        net = f"tie_{group}_{'hi' if level else 'lo'}"
        nets[pin] = net
        cells[net] = "sg13g2_tiehi" if level else "sg13g2_tielo"
    lines = ["* logic lines on kit tie cells, on the logic's own supply", f"vlogic vlog 0 {run.vdd}"]
    lines += [f"x{net} {net} vlog 0 {cell}" for net, cell in sorted(cells.items())]
    lines += [
        "* The operating point finds no solution with the divider running, so it is",
        "* solved with div_rst held high and every tie at its level; the tie then",
        "* releases the divider as the run starts.",
        ".ic " + " ".join(f"v({net})={run.vdd if net.endswith('_hi') or net == 'tie_div_rst_lo' else 0:.4g}"
                          for net in sorted(cells)),
    ]
    return lines, nets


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
# shorter one costs the settling run many more steps.
RESET_TIME = 1e-9
KICK_TIME = 8e-12          # the kick follows its target this fast while inj is high
DIV_EDGE = 30e-12          # div's 10 to 90 %, as the detector offset's runs drive it
DIV_SOURCE_R = 500
LAW_MARGIN = 0.02          # the settling run's law holds this far past the presets' vtune


@dataclass
class Behaviour:
    """Fitted oscillator, injection and divider of a settling run."""
    theta0: float
    psi_div: float
    kappa: float
    law: np.ndarray


def series(coefficients, phase):
    """The phase response as a B-source expression of a phase expression."""
    terms = [f"{coefficients[0]:.10g}"]
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        terms.append(f"{coefficients[2 * k - 1]:.10g}*cos({2 * k}*({phase}))")
        terms.append(f"{coefficients[2 * k]:.10g}*sin({2 * k}*({phase}))")
    return " + ".join(terms)


def law_expression(polynomial):
    """A polynomial tuning law as a B-source expression of v(vtune), in Horner form."""
    expression = f"{polynomial[0]:.12g}"
    for coefficient in polynomial[1:]:
        expression = f"({expression})*v(vtune)+{coefficient:.12g}"
    return f"({expression})"


def behaviour_lines(run, blocks, model, cnt):
    """Phase-domain tank, pulse kick and dividers.

    The tank's phase is 2 pi f0 t + v(th). While inj is high, thp follows the fitted
    response at the landing phase with a time constant far shorter than the pulse,
    and th takes the same change, so a whole pulse gives the whole response. tp
    counts the time since inj rose, so that the response is read at the phase the
    tank had when inj crossed vdd/2, less the part of the kick already given.
    """
    vdd = run.vdd
    weight = f"0.5*(1+tanh((v(inj)-{vdd / 2:.4g})/{0.05 * vdd:.4g}))"
    landing = f"2*pi*{F_TARGET:.8g}*(time-v(tp))+v(th)-v(thp)"
    kick = f"({weight})/{KICK_TIME:.4g}*({series(blocks.coefficients(), landing)}-v(thp))"
    divided = f"(2*pi*{F_TARGET:.8g}*time+v(th)-{model.psi_div:.10g})"
    lines = [
        "* behavioural oscillator and dividers",
        "cth th 0 1",
        "rth th 0 1e15",
        f"bfree 0 th i=2*pi*({law_expression(model.law)}-{F_TARGET:.8g})",
        f"bkick 0 th i={kick}",
        "ctp tp 0 1",
        f"btp 0 tp i={weight}-(1-{weight})*v(tp)/{RESET_TIME:.4g}",
        "cthp thp 0 1",
        f"bthp 0 thp i={kick}-(1-{weight})*v(thp)/{RESET_TIME:.4g}",
        f"bdiv div_s 0 v={vdd / 2:.4g}*(1+tanh({model.kappa:.5g}*sin({divided}/{MULTIPLE})))",
        f"rdiv div_s div {DIV_SOURCE_R}",
        f".ic v(th)={model.theta0:.8g} v(tp)=0 v(thp)=0",
    ]
    if cnt:
        lines += [f"bcnt cnt_s 0 v={vdd / 2:.4g}*(1+tanh({model.kappa:.5g}*sin({divided}/{4 * MULTIPLE})))",
                  f"rcnt cnt_s cnt {DIV_SOURCE_R}", "ccnt cnt 0 5f"]
    return lines


def settle_model(blocks, preset):
    """Tank start on the lock phase of the preset's drift, div's edge on the detector's
    threshold at DTC_MID once the 20 ps error has settled."""
    params = blocks.params
    lag = params.pulse_delay_s
    lock = blocks.lock_phase(preset)
    first_pulse = FIRST_EDGE + lag
    wrapped = lock - 2 * np.pi * F_TARGET * first_pulse
    theta0 = wrapped - 2 * np.pi * np.round(wrapped / (2 * np.pi))
    at_pulse = 2 * np.pi * F_TARGET * first_pulse + theta0
    div_after_ref = float(laws.dtc_delay(params, DTC_MID)) + params.detector_offset_s
    psi_div = at_pulse + 2 * np.pi * F_TARGET * (div_after_ref - lag)
    kappa = 2.197 / (2 * np.pi * F_REF * DIV_EDGE)
    vtunes = [vtune for _, vtune in blocks.codes.values()]
    span = (max(min(vtunes) - LAW_MARGIN, min(params.dac_vtune)), min(max(vtunes) + LAW_MARGIN, max(params.dac_vtune)))
    return Behaviour(theta0=theta0, psi_div=psi_div, kappa=kappa, law=blocks.law_polynomial(span))


def settle_deck(run, name, presets, blocks, model, cycles):
    edges = reference_edges(HELD_EDGES + cycles + 1) + STEP
    stop = edges[-1] + 0.5e-9
    inputs, _ = wrapper_ports()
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
        "cw_refd refd 0 3f", "cw_div div 0 3f", "cw_early early 0 2f", "cw_vref vref 0 5f",
        *behaviour_lines(run, blocks, model, "cnt" in inputs),
        nodesets("xbias"),
        ".control",
        f"tran 2p {stop:.6g} 0 {SETTLE_STEP:.4g}",
        "rusage all",
        *WRITE,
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


def settle_presets(blocks, preset, seed):
    code, _ = blocks.codes[preset]
    return Presets(band=blocks.band, dac=code, frac=2 ** (frac_bits() - 1), dtc=DTC_MID, lfsr=seed,
                   wcode=blocks.params.wcode)


def settle_plan(cycles=SETTLE_CYCLES):
    """LFSR seed whose skips end SETTLE_RECOVER cycles before the judged window."""
    return choose_seed(cycles, SETTLE_FIRST_SKIP, cycles - JUDGED - SETTLE_RECOVER)


def settle(run, blocks, preset, seed, cycles=SETTLE_CYCLES):
    """A settling run from a preset's codes; its errors, FTL moves and the way that cancels it."""
    sign = "p" if preset > 0 else "m" if preset < 0 else "z"
    name = f"settle_{sign}{abs(preset) / 1e6:g}mhz".replace(".", "p")
    presets = settle_presets(blocks, preset, seed)
    run.simulate(settle_deck(run, name, presets, blocks, settle_model(blocks, preset), cycles), name)
    time, signals = read_table(run.path(name + ".txt"), 6)
    rises = measure.phase_rises(time, signals[:, 0], F_TARGET)
    refs, pulses, errors = grid_run(time, signals[:, 2], signals[:, 1], rises, run.vdd)
    trace = read_trace(run.path(name + "_trace.txt"))
    return {"name": name, "errors": errors, "ftl": ftl_moves(trace, frac_bits()), "trace": trace,
            "cancel": blocks.cancel(preset) if preset else 0, "offset": blocks.offset(preset)}


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------
IP_PINS = (["ref", "en"] + [f"band{i}" for i in range(15)] + [f"dac{i}" for i in range(10)] +
           [f"dtc{i}" for i in range(10)] + ["wcode0", "wcode1", "inj_en", "slip", "div_rst",
                                             "early", "div", "cnt"] + list(LANES) + ["vdd", "0"])
TOP = "xilcm.xfront."


def transistor_deck(run, name, presets, tank_cm, edges, stop, logic=False):
    """The whole IP on transistors; with logic, the logic in d_cosim, else its lines on tie cells."""
    if logic:
        logic_lines, nets = logic_section(run, presets, name, set(IP_PINS)), {}
    else:
        logic_lines, nets = tie_section(run, presets)
    lines = [
        f"ilcm transistor run {name}",
        run.includes(),
        ".option method=trap",
        "* supply of the IP, measured",
        f"vip vdd 0 {run.vdd}",
        "* reference through its source impedance",
        f"vref ref_s 0 {pwl(reference_pwl(edges), run.vdd)}",
        f"rref ref_s ref {REF_R}",
        *logic_lines,
        "* the IP",
        "xilcm " + " ".join(nets.get(pin, pin) for pin in IP_PINS) + " ilcm",
        "* lane loads and the logic's inputs",
        *[f"xload_{lane} {lane} 0 {LANE_LOAD}" for lane in LANES],
        "ccnt cnt 0 5f",
        *([] if logic else ["cearly early 0 5f"]),
        nodesets("xilcm.xfront.xbias"),
        *kick(TOP, tank_cm),
        ".control",
        f"tran 2p {stop:.6g} 0 {MAX_STEP:.4g}",
        "rusage all",
        *WRITE,
        f"wrdata {run.path(name + '.txt')} v({TOP}tank_p)-v({TOP}tank_n) v({TOP}inj) v(ref) "
        "v(xilcm.refd) v(div) i(vip) v(early)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def transistor_dtc(blocks):
    """DTC code that puts the detector's threshold on div's locked edge, by the model's path.

    div follows a tank rising crossing by the divider's latency; of the crossings that
    the lock places after a reference edge, the one that lands nearest the DTC's middle
    is taken, since which one the release picks is not known before the run.
    """
    params = blocks.params
    lock = blocks.lock_phase(0.0)
    crossing = (params.pulse_delay_s - lock / (2 * np.pi * F_TARGET)) % T_OSC
    middle = 0.5 * (params.dtc_delay_s[0] + params.dtc_delay_s[-1]) + params.detector_offset_s
    count = np.round((middle - crossing - params.div_latency_s) / T_OSC)
    target = crossing + params.div_latency_s + count * T_OSC - params.detector_offset_s
    code = laws.dtc_code_for(params, target)
    if code is None:
        raise measure.MeasureError(f"div's edge at {target * 1e12:.0f} ps lies outside the DTC")
    return code


def wrapped(offset):
    """An offset from the grid, wrapped into half an oscillator period either side."""
    return (offset + T_OSC / 2) % T_OSC - T_OSC / 2


def aligned_first_edge(blocks, preset, resolution=0.25e-12):
    """First reference edge that puts the tank's free-running crossing before the first
    pulse on a locked grid error, taken from the tuning run's kick.

    A pulse locks the tank at either of two crossings half a period apart, so the
    nearer is taken. Without it the run starts tens of ps off and spends its cycles
    before the step on the lock's own settling.
    """
    params, rises = blocks.params, blocks.free_rises
    crossing = (params.pulse_delay_s - blocks.lock_phase(preset) / (2 * np.pi * F_TARGET)) % T_OSC
    targets = np.array([wrapped(crossing), wrapped(crossing + T_OSC / 2)])
    best = None
    for shift in np.arange(-T_OSC / 2, T_OSC / 2, resolution):
        edge = FIRST_EDGE + shift
        before = rises[rises < edge + params.pulse_delay_s]
        if before.size == 0:
            raise measure.MeasureError("the tuning run has no crossing before the first pulse")
        miss = np.min(np.abs(wrapped(wrapped(before[-1] - edge) - targets)))
        key = (miss > resolution, abs(shift) if miss <= resolution else miss)
        if best is None or key < best[0]:
            best = (key, edge)
    return best[1]


def transistor(run, blocks, preset=0.0, cycles=None, step_edge=STEP_EDGE, after=AFTER_STEP,
               seed=None, track_cycle=1, name="transistor", dtc=None, aligned=False, logic=False):
    """Every block as transistors, a reference step at step_edge, then after cycles.

    dtc presets the DTC's code, by default from the model's path. aligned starts the
    tank on the lock phase, which needs the fitted phase response and pulse lag. logic
    runs ilcm_ctrl in d_cosim; without it the lines sit on tie cells and no trace is kept.
    """
    code, vtune = blocks.codes[preset]
    cycles = cycles or step_edge + after + 1
    active = cycles - HELD_EDGES
    if seed is None:
        seed, _ = choose_seed(active, 0, 0, decided=0, track=track_cycle)
    presets = Presets(band=blocks.band, dac=code, frac=2 ** (frac_bits() - 1),
                      dtc=transistor_dtc(blocks) if dtc is None else dtc, lfsr=seed, wcode=blocks.params.wcode,
                      div_release=blocks.release_edge - HELD_EDGES, track_cycle=track_cycle)
    first = aligned_first_edge(blocks, preset) if aligned else FIRST_EDGE
    edges = reference_edges(cycles + 1, step_edge, STEP, first=first)
    stop = edges[cycles - 1] + LAST_PULSE
    run.simulate(transistor_deck(run, name, presets, blocks.tank_cm, edges, stop, logic), name)
    time, signals = read_table(run.path(name + ".txt"), 7)
    waves = {key: signals[:, index] for index, key in
             enumerate(("diff", "inj", "ref", "refd", "div", "supply", "early"))}
    waves["time"] = time
    rises = measure.crossings(time, waves["diff"], 0.0, "rise")
    refs, pulses, errors = grid_run(time, waves["ref"], waves["inj"], rises, run.vdd)
    trace = read_trace(run.path(name + "_trace.txt")) if logic else None
    return {"waves": waves, "rises": rises, "refs": refs, "pulses": pulses, "errors": errors,
            "trace": trace, "presets": presets, "preset": preset, "first_edge": first}


def threshold_miss(run, blocks, result):
    """How far the detector's threshold (refd plus its offset) lay from div over the
    run's last reference edge, late positive."""
    waves = result["waves"]
    refd = measure.crossings(waves["time"], waves["refd"], run.vdd / 2, "rise")
    div = measure.crossings(waves["time"], waves["div"], run.vdd / 2, "rise")
    if refd.size == 0 or div.size == 0:
        raise measure.MeasureError("the run holds no refd or div edge")
    nearest = div[np.argmin(np.abs(div - refd[-1]))]
    return float(refd[-1] + blocks.params.detector_offset_s - nearest)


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
        try:
            model = model_loop.step_response(blocks.params, STEP, after + 1, blocks.offset(result["preset"]))
        except ValueError as error:
            raise measure.MeasureError(f"the model gives no step response: {error}") from error
        result["measured"], result["model"] = measured, model
        return measure.model_agree_pct(measured, model, STEP)

    def settled_before():
        return abs(errors[step_edge - 1] - errors[step_edge - 2]) * 1e12

    return {"cycle_slips": slips, "step_left_pct": left, "power_mw": power, "model_agree_pct": agree,
            "transistor_preroll_change_ps": settled_before}

#------------------------------------------------------------------------------
# closed_loop.py  ilcm_ctrl closed around the model's plant
#------------------------------------------------------------------------------
"""One reference period a step: the logic's pins go to model.plant.Plant, and the
plant's decision and cnt edges come back to the logic."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

REF_PERIOD_S = 8e-9
HALF_PERIOD_PS = 4000
RESET_PS = 2000
SLIP_S = 500e-12
SLIP_MARGIN_S = 50e-12
DTC_ENDS = (0, 1023)

ADDRESS = {
    "control": 0, "status": 1, "band": 2, "dac": 3, "frac": 4, "dtc": 5, "wcode": 6, "lfsr": 7,
    "slip_codes": 8, "slip_margin": 9, "div_release": 10, "track_cycle": 11, "relock_limit": 12,
    "band_live": 16, "dac_live": 17, "frac_live": 18, "dtc_live": 19, "count_live": 20,
}
CONTROL_BITS = {"restart": 0, "standby": 1, "bringup": 2, "align_en": 3, "ftl_en": 4, "skip_en": 5,
                "slip_en": 6}
LOOPS_ON = ("align_en", "ftl_en", "skip_en", "slip_en")
STATES = ("BIAS", "BAND", "FINE", "INJECT", "ALIGN", "TRACK", "STANDBY", "WAKE", "CAL_FAIL")
FRAC_BITS = 6


class BenchError(RuntimeError):
    """The bench itself cannot go on: a missing plant, an unknown pin, a bad setting."""


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
class Checks:
    """Pass and fail counts of one case, each failure with its reason."""

    def __init__(self, case, log=print):
        self.case = case
        self.passed = 0
        self.failed = 0
        self.log = log

    def check(self, condition, text):
        if condition:
            self.passed += 1
        else:
            self.failed += 1
            self.log(f"FAIL {self.case}: {text}")
        return bool(condition)

    def line(self):
        return f"{self.case} {self.passed} {self.failed}"


def read_summary(path):
    """Case lines 'name passed failed' as {name: (passed, failed)}; a garbled line raises."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 3 or not fields[1].isdigit() or not fields[2].isdigit():
            raise BenchError(f"{path}:{number}: garbled line {line!r}")
        if fields[0] in found:
            raise BenchError(f"{path}:{number}: case {fields[0]} listed twice")
        found[fields[0]] = (int(fields[1]), int(fields[2]))
    return found


# ------------------------------------------------------------------------------
# Plants
# ------------------------------------------------------------------------------
def load_params(corner):
    from model.params import Parameters
    path = CASES / f"plant_{corner}.json"
    if not path.exists():
        raise BenchError(f"{path} is missing: the model's plant sets are made by its own target")
    return Parameters.load(path)


def target_hz(params, ppm=0.0):
    return params.multiple / (REF_PERIOD_S * (1.0 - ppm * 1e-6))


def code_table(params, temp_c):
    """Free-running frequency of every band and DAC code, bands in rows."""
    from model import laws
    codes = np.arange(1024)
    return np.array([laws.dac_frequency(params, band, codes, temp_c) for band in range(params.bands)])


def codes_for(params, temp_c, frequency_hz):
    """Band and DAC code nearest a frequency, preferring a code near mid-range."""
    table = code_table(params, temp_c)
    error = np.abs(table - frequency_hz)
    best = None
    for band in range(table.shape[0]):
        code = int(np.argmin(error[band]))
        score = (error[band, code] > 1e6, abs(code - 512))
        if best is None or score < best[0]:
            best = (score, band, code)
    if best[0][0]:
        raise BenchError(f"no band reaches {frequency_hz / 1e9:.4f} GHz within 1 MHz")
    return best[1], best[2]


def scaled(params, factor, label):
    """A set whose every frequency is factor times the original one."""
    share = 1.0 / factor ** 2
    return dataclasses.replace(params, lc_fixed=params.lc_fixed * share, lc_step=params.lc_step * share,
                               lc_grade=params.lc_grade * share,
                               var_lc=[value * share for value in params.var_lc],
                               source=f"{params.source}, {label}")


def out_of_reach(params, temp_c, side, margin=0.02):
    """A set that no band and DAC code brings within margin of 32 x f_ref, on one side."""
    table = code_table(params, temp_c)
    target = target_hz(params)
    if side == "slow":
        factor = target * (1.0 - margin) / table.max()
    elif side == "fast":
        factor = target * (1.0 + margin) / table.min()
    else:
        raise BenchError(f"side {side!r} is neither slow nor fast")
    return scaled(params, factor, f"every code {margin:.0%} {side} of 32 x f_ref")


def tracking_code(params, band, temp_c):
    """DAC code, as a real number, that puts a band on 32 x f_ref; clamped to the DAC's ends."""
    from model import laws
    codes = np.arange(1024)
    frequency = laws.dac_frequency(params, band, codes, temp_c)
    return float(np.interp(target_hz(params), frequency, codes))


def ramp_profile(params, band, low_c, high_c, step_c=0.25, slew_share=0.85, cycles_per_lsb=1024):
    """Temperature steps in one band and the cycles that each takes, paced so that the FTL
    moves the DAC at slew_share of its slew along the codes that tracking needs.
    Returns [(temperature, cycles)], the lowest and highest of those codes, and the total."""
    temperatures = np.arange(low_c, high_c + step_c / 2, step_c)
    previous = tracking_code(params, band, low_c)
    profile, codes = [], []
    for temp_c in temperatures:
        code = tracking_code(params, band, temp_c)
        codes.append(code)
        profile.append((float(temp_c), max(1, math.ceil(abs(code - previous) * cycles_per_lsb / slew_share))))
        previous = code
    return profile, (min(codes), max(codes)), sum(cycles for _, cycles in profile)


def end_scaled(params, band, temp_c, margin_codes, end=1023):
    """The set scaled so that tracking needs the code margin_codes inside the DAC end `end`
    (1023 or 0) in band at temp_c."""
    from model import laws
    code = end - margin_codes if end == 1023 else end + margin_codes
    factor = target_hz(params) / float(laws.dac_frequency(params, band, code, temp_c))
    return scaled(params, factor, f"band {band} on 32 x f_ref at code {code}, {temp_c:+.0f} C")


def relock_step(params, margin=1.5, base_c=27.0, low_c=-40.0, high_c=105.0, step_c=0.5):
    """A temperature step, taken in standby at the codes found at its start, that leaves the
    oscillator margin times beyond the set's own lock range. The shortest step is chosen, started
    as near base_c as the range allows. Returns (start, end, offset at the end in Hz)."""
    from model import laws
    low, high = laws.lock_range(params)
    target = target_hz(params)
    codes = {}
    best = None
    for size in np.arange(step_c, high_c - low_c + step_c / 2, step_c):
        for sign in (1, -1):
            start_c = float(np.clip(base_c, low_c, high_c - size) if sign > 0 else np.clip(base_c, low_c + size, high_c))
            end_c = start_c + sign * size
            if start_c not in codes:
                codes[start_c] = codes_for(params, start_c, target)
            band, dac = codes[start_c]
            offset = float(laws.dac_frequency(params, band, dac, end_c)) - target
            if not margin * low <= offset <= margin * high:
                score = abs(start_c - base_c)
                if best is None or score < best[0]:
                    best = (score, start_c, float(end_c), offset)
        if best is not None:
            return best[1:]
    raise BenchError(f"no step within {low_c:+.0f} to {high_c:+.0f} C leaves the lock range"
                     f" ({low / 1e6:+.1f} to {high / 1e6:+.1f} MHz) by {margin} times")


def dtc_settings(params):
    """slip_codes and slip_margin from the DTC's own table, as software sets them."""
    from model import laws
    gain = laws.dtc_gain(params)
    if not gain > 0:
        raise BenchError("the DTC table does not rise")
    return round(SLIP_S / gain), round(SLIP_MARGIN_S / gain)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------
@dataclasses.dataclass
class Cycle:
    """What one reference period showed."""
    index: int
    state: str
    band: int
    dac: int
    dtc: int
    inj_en: int
    slip: int
    div_rst: int
    en: int
    lock: int
    cal_fail: int
    early: bool
    running: bool
    df_hz: float
    ref_edge: bool
    div_edge_s: float


def thermometer_count(bits):
    """Units switched in from the band pins, or None for a code that is not a thermometer."""
    count = bin(bits).count("1")
    return count if bits == (1 << count) - 1 else None


class Loop:
    """The logic in Icarus and the plant in Python, stepped one reference period at a time."""

    def __init__(self, dut, plant, checks):
        self.dut = dut
        self.plant = plant
        self.checks = checks
        self.writes = []
        self.cycles = 0
        self.ref_on = True
        self.ppm = 0.0
        self.origin_ps = None
        self.cnt_rise_s = None
        self.cnt_high_s = 16e-9
        self.cnt_level = 0
        self.watchers = []
        self.last = None
        self.bad_band = 0
        self.bad_pins = 0

    # --------------------------------------------------------------------------
    # Start
    # --------------------------------------------------------------------------
    async def reset(self):
        from cocotb.triggers import Timer
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.early.value = 0
        dut.cnt.value = 0
        dut.reg_write.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        await Timer(RESET_PS, unit="ps")
        dut.rst_n.value = 1
        await Timer(RESET_PS, unit="ps")
        self.origin_ps = self.now_ps() + RESET_PS

    def now_ps(self):
        from cocotb.utils import get_sim_time
        return int(get_sim_time(unit="ps"))

    # --------------------------------------------------------------------------
    # Register port
    # --------------------------------------------------------------------------
    def write(self, name, value):
        self.writes.append((ADDRESS[name], int(value) & 0xFFFF))

    def control(self, restart=False, standby=False, bringup=False, **loops):
        word = (int(restart) << CONTROL_BITS["restart"] | int(standby) << CONTROL_BITS["standby"]
                | int(bringup) << CONTROL_BITS["bringup"])
        for name in LOOPS_ON:
            if loops.pop(name, True):
                word |= 1 << CONTROL_BITS[name]
        if loops:
            raise BenchError(f"unknown control bits {sorted(loops)}")
        self.write("control", word)

    def setup(self, relock_limit=16):
        """Writes that software makes after reset: the width code that the plant was fitted at,
        the DTC's slip codes and the relock time."""
        slip_codes, slip_margin = dtc_settings(self.plant.params)
        self.write("wcode", self.plant.params.wcode)
        self.write("slip_codes", slip_codes)
        self.write("slip_margin", slip_margin)
        self.write("relock_limit", relock_limit)
        return slip_codes, slip_margin

    def bringup(self, band, dac, dtc, frac=1 << (FRAC_BITS - 1), lfsr=0x53):
        """Start in TRACK from the registers' codes."""
        self.write("band", band)
        self.write("dac", dac)
        self.write("frac", frac)
        self.write("dtc", dtc)
        self.write("lfsr", lfsr)
        self.control(bringup=True)
        self.control(bringup=True, restart=True)

    async def read(self, name):
        """A register through the port, between two edges."""
        from cocotb.triggers import Timer
        self.dut.reg_address.value = ADDRESS[name]
        await Timer(1, unit="ps")
        text = str(self.dut.reg_read_data.value)
        if not set(text) <= {"0", "1"}:
            raise BenchError(f"register {name} reads {text}")
        return int(text, 2)

    # --------------------------------------------------------------------------
    # Pins
    # --------------------------------------------------------------------------
    def pins(self):
        dut = self.dut
        values = {}
        for name in ("band", "dac", "dtc", "wcode", "inj_en", "slip", "div_rst", "en", "lock", "cal_fail",
                     "state_q"):
            text = str(getattr(dut, name).value)
            if not set(text) <= {"0", "1"}:
                self.bad_pins += 1
                raise BenchError(f"{name} is unknown ({text}) at cycle {self.cycles}")
            values[name] = int(text, 2)
        units = thermometer_count(values["band"])
        if units is None:
            self.bad_band += 1
            units = bin(values["band"]).count("1")
        values["band"] = units
        return values

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------
    async def period(self):
        from cocotb.triggers import Timer
        dut = self.dut
        start_s = self.plant.time
        start_ps = self.origin_ps + round(start_s * 1e12)

        # register write, taken on this edge
        if self.writes:
            address, data = self.writes.pop(0)
            dut.reg_write.value = 1
            dut.reg_address.value = address
            dut.reg_write_data.value = data
        else:
            dut.reg_write.value = 0

        await self.until(start_ps)
        if self.ref_on:
            dut.clk.value = 1
        await self.until(start_ps + HALF_PERIOD_PS)
        dut.clk.value = 0
        await Timer(1, unit="ps")
        dut.reg_write.value = 0

        # plant
        pins = self.pins()
        controls = {name: pins[name] for name in ("band", "dac", "dtc", "wcode", "inj_en", "slip", "div_rst", "en")}
        observed = self.plant.cycle(controls, ref_edge=self.ref_on, period_s=REF_PERIOD_S)
        if self.ref_on:
            dut.early.value = int(observed.early)

        # cnt, high for half its period after each rising edge. The logic sees cnt only at
        # ref's rising edges (its synchroniser) and at cnt's own rising edges
        # (the watchdog, which reads a count of ref edges), and cnt rises at
        # most once a period, so its level at the period's end, written now,
        # gives the logic what the timed edges would.
        end_s = self.plant.time
        for edge in observed.cnt_edges:
            self.cnt_rise_s = start_s + edge
        if observed.running and observed.f_osc > 0:
            self.cnt_high_s = 64.0 / observed.f_osc
        level = int(self.cnt_rise_s is not None and end_s - self.cnt_rise_s < self.cnt_high_s)
        if level != self.cnt_level:
            dut.cnt.value = level
            self.cnt_level = level

        df = observed.f_osc - target_hz(self.plant.params, self.ppm) if observed.running else math.nan
        self.last = Cycle(self.cycles, STATES[pins["state_q"]] if pins["state_q"] < len(STATES) else "?",
                          pins["band"], pins["dac"], pins["dtc"], pins["inj_en"], pins["slip"], pins["div_rst"],
                          pins["en"], pins["lock"], pins["cal_fail"], bool(observed.early), observed.running, df,
                          self.ref_on, observed.div_edges[0] if observed.div_edges else math.nan)
        for watcher in self.watchers:
            watcher(self.last)
        self.cycles += 1
        return self.last

    async def until(self, when_ps):
        from cocotb.triggers import Timer
        wait = when_ps - self.now_ps()
        if wait > 0:
            await Timer(wait, unit="ps")

    async def run(self, cycles, stop=None):
        """Up to cycles periods; stops early when stop(cycle) is true. Returns the periods run."""
        for count in range(cycles):
            last = await self.period()
            if stop is not None and stop(last):
                return count + 1
        return cycles


# ------------------------------------------------------------------------------
# Watchers
# ------------------------------------------------------------------------------
class History:
    """States entered, lock edges and the extremes that the checks need."""

    def __init__(self, lock_df_hz=1e6):
        self.states = []
        self.lock_rises = []
        self.lock_falls = []
        self.lock_df_worst = 0.0
        self.lock_df_cycle = None
        self.lock_dtc_low = 1023
        self.lock_dtc_high = 0
        self.dtc_low = 1023
        self.dtc_high = 0
        self.cal_fail = False
        self.bands = set()
        self.hops = []
        self.lock_df_hz = lock_df_hz
        self.previous = None

    def __call__(self, cycle):
        previous = self.previous
        if previous is None or cycle.state != previous.state:
            self.states.append((cycle.index, cycle.state))
        if cycle.lock and (previous is None or not previous.lock):
            self.lock_rises.append(cycle.index)
        if not cycle.lock and previous is not None and previous.lock:
            self.lock_falls.append(cycle.index)
        if cycle.lock and (previous is None or not previous.lock):
            if math.isnan(cycle.df_hz) or abs(cycle.df_hz) > abs(self.lock_df_worst):
                self.lock_df_worst = cycle.df_hz if not math.isnan(cycle.df_hz) else math.inf
                self.lock_df_cycle = cycle.index
        if cycle.lock:
            self.lock_dtc_low = min(self.lock_dtc_low, cycle.dtc)
            self.lock_dtc_high = max(self.lock_dtc_high, cycle.dtc)
        if cycle.state in ("ALIGN", "TRACK") and cycle.en:
            self.dtc_low = min(self.dtc_low, cycle.dtc)
            self.dtc_high = max(self.dtc_high, cycle.dtc)
        self.cal_fail |= bool(cycle.cal_fail) or cycle.state == "CAL_FAIL"
        self.bands.add(cycle.band)
        if previous is not None and previous.state == cycle.state == "TRACK" and cycle.band != previous.band:
            self.hops.append(cycle.index)
        self.previous = cycle

    def entered(self, state, after=0):
        return [index for index, name in self.states if name == state and index >= after]

    def sequence(self):
        return [name for _, name in self.states]

    def lock_good(self):
        return abs(self.lock_df_worst) <= self.lock_df_hz


def band_truth(params, temp_c, dac):
    """Free-running frequency of every band at one DAC code."""
    from model import laws
    return np.array([float(laws.dac_frequency(params, band, dac, temp_c)) for band in range(params.bands)])


def shifted_plant(params, temp_c, seed, counts):
    """The model's plant with div's rising edges counts ck cycles later after each release.

    div leaving reset high, or released on another ck edge, starts on a different ck edge but keeps
    the divider's latency, so the crossing that the detector sees stays after the pulse of its own
    period. A longer latency would move that crossing into the period before, which no divider
    state can do."""
    from model import plant

    class Shifted(plant.Plant):
        def dividers(self, controls, start, track, valid_from):
            if self.running and not controls["div_rst"] and (self.div_rst or self.origin is None):
                counts_in = track.counts(self.parity)
                ck_times = track.times_of(2.0 * counts_in + self.parity)
                later = counts_in[(ck_times >= valid_from) & (ck_times > start + plant.RELEASE_S)]
                if later.size == 0:
                    return [], []
                self.origin = int(later[0]) + counts
                self.swallowed = []
                self.div_rst = 0
            return super().dividers(controls, start, track, valid_from)

    if not 0 <= counts < 16:
        raise BenchError(f"div shift of {counts} ck cycles is outside one period of div")
    return Shifted(params, temp_c=temp_c, seed=seed)


def divider_move(move_s, latency_s, ck_s):
    """A move of div's edge as whole ck cycles of the divider's start (0 to 15, one period of div)
    and the rest on its latency, which stays positive. Returns (cycles, latency change)."""
    cycles = round(move_s / ck_s)
    rest = move_s - cycles * ck_s
    if latency_s + rest < 0:
        rest += ck_s
        cycles -= 1
    return cycles % 16, rest


def write_parameters(params, path):
    """A derived set, kept beside the run for a look afterwards."""
    Path(path).write_text(json.dumps(dataclasses.asdict(params), indent=1) + "\n")

#------------------------------------------------------------------------------
# loop.py  Sampled z-domain loop, one step per reference cycle
#------------------------------------------------------------------------------
"""The loop in the z-domain.

The oscillator's phase error just before a pulse follows

    e[n+1] = (1 - beta(e[n])) e[n] + d,        d = 2 pi (f_free - 32 f_ref) T_ref

where e is the lead of the oscillator (rad) over the phase at which a pulse
neither advances nor retards it, and beta(e) e is the correction of one pulse,
read from the fitted phase response. The align loop, the skip LFSR, the FTL
accumulator and the slips follow rtl/ilcm_ctrl.sv register by register; lock
detection and band hops follow the sequencer's rules.
"""

import math

import numpy as np

from . import laws

# ------------------------------------------------------------------------------
# Logic constants
# ------------------------------------------------------------------------------
FRAC_BITS = 6
DAC_MAX = 1023
DTC_MAX = 1023
SLIPS_UP = 15
SLIP_SETTLE = 2
END_MARGIN_S = 50e-12           # TRACK slips before a code comes this near an end
HOP_MARGIN = 128                # DAC codes, 1/8 of the range
LOCK_WINDOW = 64
ALIGN_BALANCE = 8               # align decisions: |ups - downs| over the last window
FTL_BALANCE = 16                # FTL decisions: |ups - downs| in each of two windows
SETTLE_TOLERANCE_S = 2e-12


def lfsr_step(state):
    """x^8 + x^6 + x^5 + x^4 + 1, as ilcm_ctrl steps it."""
    return ((state << 1) & 0xFF) | (((state >> 7) ^ (state >> 5) ^ (state >> 4) ^ (state >> 3)) & 1)


# ------------------------------------------------------------------------------
# Phase equation
# ------------------------------------------------------------------------------


class Injection:
    """beta(e) e of the fitted phase response, about its zero with falling slope."""

    def __init__(self, params, grid=7200):
        self.params = params
        self.landing0 = laws.lock_point(params, 0.0)
        if self.landing0 is None:
            raise ValueError("the phase response has no zero: the pulse never holds the oscillator")
        self.grid = np.linspace(0.0, 180.0, grid + 1)
        self.table = laws.prc_step(params, self.grid)

    def correction(self, error):
        """Phase (rad) that one pulse removes from a lead of error rad."""
        landing = (self.landing0 + math.degrees(error)) % 180.0
        step = float(np.interp(landing, self.grid, self.table))
        return -math.radians(step)

    def beta(self, error):
        if abs(error) < 1e-12:
            return float(-laws.prc_slope(self.params, self.landing0))
        return self.correction(error) / error


def next_error(error, beta, drift):
    """e[n+1] = (1 - beta) e[n] + d"""
    return (1.0 - beta) * error + drift


def seconds(params, error):
    """Lead (rad) as a grid error (s), late positive, as the loop bench measures it."""
    return -error / (2 * math.pi * params.f_target)


def radians(params, error_s):
    return -error_s * 2 * math.pi * params.f_target


def locked_error(injection, drift, cycles=4000):
    """Steady lead (rad) before a pulse for a constant drift, or None out of range."""
    error = 0.0
    for _ in range(cycles):
        following = next_error(error, injection.beta(error), drift)
        change = abs(following - error)
        if change < 1e-12:
            return following
        error = following
    return None if change > 1e-6 else error


def step_response(params, step_s, cycles, df_hz=0.0):
    """Grid error (s, late positive) before each pulse after a reference phase step.

    The loop starts in lock at a free-running offset of df_hz; the reference then
    moves step_s later. Entry 0 is the error that the first pulse after the step
    meets, entry n the error after n corrections, each less the locked error.
    """
    injection = Injection(params)
    drift = laws.offset_drift(params, params.f_target + df_hz)
    locked = locked_error(injection, drift)
    if locked is None:
        raise ValueError(f"{df_hz / 1e6:+.2f} MHz lies outside the lock range")
    error = locked + radians(params, -step_s)
    response = []
    for _ in range(cycles):
        response.append(seconds(params, error - locked))
        error = next_error(error, injection.beta(error), drift)
    return np.array(response)


def settle_cycles(params, error_s, df_hz=0.0, tolerance_s=SETTLE_TOLERANCE_S, cycles=400):
    """Pulses until the grid error stays within tolerance of its locked value."""
    injection = Injection(params)
    drift = laws.offset_drift(params, params.f_target + df_hz)
    locked = locked_error(injection, drift)
    if locked is None:
        raise ValueError(f"{df_hz / 1e6:+.2f} MHz lies outside the lock range")
    error = locked + radians(params, error_s)
    last_outside = -1
    for number in range(cycles):
        if abs(seconds(params, error - locked)) > tolerance_s:
            last_outside = number
        error = next_error(error, injection.beta(error), drift)
    if last_outside == cycles - 1:
        raise ValueError(f"the error does not settle within {cycles} cycles")
    return last_outside + 1


# ------------------------------------------------------------------------------
# TRACK
# ------------------------------------------------------------------------------


class Track:
    """Align loop, skip, FTL, slips and band hops around the phase equation.

    path_s is the time from a reference edge to div's rising edge with the
    oscillator at its natural lock point and no slips, less the detector's offset.
    """

    def __init__(self, params, band, acc, dtc, path_s, lfsr=1, temp_c=None, seed=None,
                 slip_en=True, hop_en=True, df_extra_hz=0.0):
        self.params = params
        self.injection = Injection(params)
        self.temp_c = params.temp_c if temp_c is None else temp_c
        self.rng = np.random.default_rng(seed) if seed is not None else None
        self.codes = np.arange(1024)
        self.dtc_table = laws.dtc_delay(params, self.codes)
        self.dac_table = laws.dac_vtune(params, self.codes)
        self.t_ck = 2.0 / params.f_target
        self.margin_low = int(np.searchsorted(self.dtc_table, self.dtc_table[0] + END_MARGIN_S))
        self.margin_high = int(DTC_MAX - np.searchsorted(-self.dtc_table[::-1], -(self.dtc_table[-1] - END_MARGIN_S)))
        self.slip_codes = int(round(self.t_ck / laws.dtc_gain(params)))
        self.slip_en = slip_en
        self.hop_en = hop_en
        self.df_extra_hz = df_extra_hz

        # oscillator and analog state
        self.error = 0.0
        self.path_s = path_s
        self.path_shift_s = 0.0
        self.slips = 0
        self.band = band
        self.band_analog = float(band)
        self.acc = int(acc)
        self.vtune = float(self.dac_table[self.acc >> FRAC_BITS])

        # logic registers
        self.lfsr = lfsr or 1
        self.index = 0
        self.inj_en_q = True
        self.skip_pipe = [False, False, False]
        self.slips_left = 0
        self.blank = 0
        self.slip_q = False
        self.dtc_code = int(dtc)
        self.dtc_q = int(dtc)
        self.early = None

        # lock detection
        self.align_history = []
        self.ftl_history = []
        self.run_length = 0
        self.run_sign = 0
        self.locked = False
        self.cycle = 0
        self.ends_reached = 0

    # --------------------------------------------------------------------------
    # Plant
    # --------------------------------------------------------------------------

    def frequency(self):
        return float(laws.frequency(self.params, self.band_analog, self.vtune, self.temp_c)) + self.df_extra_hz

    def df(self):
        return self.frequency() - self.params.f_target

    def detector(self, error_after):
        """The sample that bbpd takes at this edge's refd: 1 when div is already high."""
        t_ref = self.params.t_ref
        t_div = self.path_s + self.path_shift_s + self.slips * self.t_ck + seconds(self.params, error_after)
        t_sample = self.dtc_table[self.dtc_q]
        if self.rng is not None and self.params.detector_noise_s > 0:
            t_sample += self.rng.normal(0.0, self.params.detector_noise_s)
        return ((t_sample - t_div) % t_ref) < 0.5 * t_ref

    def settle_analog(self):
        """vtune and the band switch over one reference period, first order."""
        t_ref = self.params.t_ref
        target = float(self.dac_table[self.acc >> FRAC_BITS])
        keep = math.exp(-t_ref / self.params.vtune_tau_s)
        start = self.vtune
        self.vtune = target + (start - target) * keep
        mean_vtune = target + (start - target) * self.params.vtune_tau_s / t_ref * (1 - keep)
        keep_band = math.exp(-t_ref / self.params.band_tau_s)
        self.band_analog = self.band + (self.band_analog - self.band) * keep_band
        return mean_vtune

    # --------------------------------------------------------------------------
    # One reference edge
    # --------------------------------------------------------------------------

    def edge(self):
        """Pulse, detector sample and logic update at one reference edge."""
        pulsed = self.inj_en_q
        after = self.error - self.injection.correction(self.error) if pulsed else self.error
        sample = self.detector(after)
        decision = self.early
        self.logic(decision)
        self.early = sample

        # drift to the next edge at the period's mean vtune
        mean_vtune = self.settle_analog()
        f_free = float(laws.frequency(self.params, self.band_analog, mean_vtune, self.temp_c)) + self.df_extra_hz
        self.error = after + laws.offset_drift(self.params, f_free)
        self.cycle += 1
        return pulsed, sample

    def logic(self, early):
        """Registers of ilcm_ctrl at one ref rising edge; early is last edge's sample."""
        # skip slot
        index_next = (self.index + 1) & 15
        lfsr_next = lfsr_step(self.lfsr) if self.index == 15 else self.lfsr
        skip_next = index_next == (lfsr_next & 15)

        ftl_decision = self.skip_pipe[2]
        decide = early is not None and self.slips_left == 0 and self.blank == 0
        align_decision = decide and not ftl_decision

        # FTL accumulator
        if decide and ftl_decision:
            if early and self.acc > 0:
                self.acc -= 1
            elif not early and self.acc < (1 << (10 + FRAC_BITS)) - 1:
                self.acc += 1
            self.note_ftl(-1 if early else 1)

        # slips near the DTC's ends
        near_low = self.dtc_code <= self.margin_low
        near_high = self.dtc_code >= self.margin_high
        trigger_low = decide and self.slip_en and near_low
        trigger_high = decide and self.slip_en and near_high and not near_low
        last_high = self.slips_left == 1 and not self.slip_q
        slip_now = False
        if self.blank:
            self.blank -= 1
        if self.slips_left:
            if not self.slip_q:
                slip_now = True
                self.slips_left -= 1
                if self.slips_left == 0:
                    self.blank = SLIP_SETTLE
        elif trigger_low:
            slip_now = True
            self.blank = SLIP_SETTLE
        elif trigger_high:
            slip_now = True
            self.slips_left = SLIPS_UP - 1

        # DTC code
        if trigger_low:
            self.dtc_code = min(self.dtc_code + self.slip_codes, DTC_MAX)
        elif last_high:
            self.dtc_code = max(self.dtc_code - self.slip_codes, 0)
        elif align_decision and not trigger_high:
            if early and self.dtc_code > 0:
                self.dtc_code -= 1
            elif not early and self.dtc_code < DTC_MAX:
                self.dtc_code += 1
            self.note_align(-1 if early else 1)
        if self.dtc_code in (0, DTC_MAX):
            self.ends_reached += 1

        # band hop near the DAC's ends
        if self.hop_en and decide and ftl_decision:
            self.hop()

        self.slip_q = slip_now
        if slip_now:
            self.slips += 1
        self.index = index_next
        self.lfsr = lfsr_next
        self.inj_en_q = not skip_next
        self.skip_pipe = [skip_next, self.skip_pipe[0], self.skip_pipe[1]]
        self.dtc_q = self.dtc_code

    def hop(self):
        code = self.acc >> FRAC_BITS
        if code < HOP_MARGIN and self.band < self.params.bands - 1:
            direction = 1
        elif code > DAC_MAX - HOP_MARGIN and self.band > 0:
            direction = -1
        else:
            return
        jump = band_step_codes(self.params, self.band, code, direction, self.temp_c)
        self.band += direction
        self.acc = int(min(max(self.acc + (jump << FRAC_BITS), 0), (1 << (10 + FRAC_BITS)) - 1))

    # --------------------------------------------------------------------------
    # Lock detection
    # --------------------------------------------------------------------------

    def note_align(self, direction):
        self.align_history.append(direction)
        if len(self.align_history) > LOCK_WINDOW:
            del self.align_history[0]
        if direction == self.run_sign:
            self.run_length += 1
        else:
            self.run_sign, self.run_length = direction, 1
        if self.run_length >= LOCK_WINDOW:
            self.locked = False
        self.update_lock()

    def note_ftl(self, direction):
        self.ftl_history.append(direction)
        if len(self.ftl_history) > 2 * LOCK_WINDOW:
            del self.ftl_history[0]
        self.update_lock()

    def update_lock(self):
        clear = self.margin_low < self.dtc_q < self.margin_high
        align = len(self.align_history) == LOCK_WINDOW and abs(sum(self.align_history)) <= ALIGN_BALANCE
        windows = (self.ftl_history[:LOCK_WINDOW], self.ftl_history[LOCK_WINDOW:])
        ftl = (len(self.ftl_history) == 2 * LOCK_WINDOW
               and all(abs(sum(window)) <= FTL_BALANCE for window in windows))
        if self.run_length >= LOCK_WINDOW:
            self.locked = False
        elif clear and align and ftl:
            self.locked = True
        elif not clear:
            self.locked = False


def band_step_codes(params, band, code, direction, temp_c=None):
    """DAC codes that make up one band step at a code, as FINE's count would give it."""
    here = float(laws.dac_frequency(params, band, code, temp_c))
    there = float(laws.dac_frequency(params, band + direction, code, temp_c))
    codes = np.arange(1024)
    curve = laws.dac_frequency(params, band + direction, codes, temp_c)
    slope = (curve[-1] - curve[0]) / 1023
    if slope <= 0:
        raise ValueError("the DAC does not tune the oscillator")
    return int(round((here - there) / slope))


def align(params, band, code_dac, path_s, temp_c=None):
    """ALIGN as the sequencer runs it: the slip count whose lock code lies nearest the
    DTC's middle, and that code; returns (slips, code)."""
    t_ck = 2.0 / params.f_target
    delays = laws.dtc_delay(params, np.arange(1024))
    best = None
    for slips in range(16):
        edge = (path_s + slips * t_ck) % params.t_ref
        if delays[0] <= edge <= delays[-1]:
            code = int(np.argmin(np.abs(delays - edge)))
            if best is None or abs(code - 511.5) < abs(best[1] - 511.5):
                best = (slips, code)
    if best is None:
        raise ValueError("no slip puts div's edge inside the DTC's range")
    return best

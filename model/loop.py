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
detection follows the sequencer's rules. TRACK hops no band: an FTL code at a DAC
end is a loss of lock, which the sequencer answers with a recalibration.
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
LOCK_WINDOW = 64                # decisions a lock window
BALANCE = 16                    # |ups - downs| of a balanced window
RUNAWAY = 64                    # align decisions one way that clear lock
COUNT_CYCLES = 4096             # cnt count window in TRACK
COUNT_TARGET = 1024
COUNT_LIMIT = 1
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


def settle_cycles(params, error_s, df_hz=0.0, tolerance_s=SETTLE_TOLERANCE_S, cycles=400, wake=False):
    """Pulses until the grid error stays within tolerance of its locked value.

    With wake, the drift also carries the fitted transient of the oscillator's frequency
    after a start-up, d = 2 pi df T_ref + wake_drift_rad exp(-t / wake_drift_tau_s),
    t counted from the first pulse after the start-up.
    """
    injection = Injection(params)
    drift = laws.offset_drift(params, params.f_target + df_hz)
    locked = locked_error(injection, drift)
    if locked is None:
        raise ValueError(f"{df_hz / 1e6:+.2f} MHz lies outside the lock range")
    error = locked + radians(params, error_s)
    last_outside = -1
    for number in range(cycles):
        # a lock on the other half cycle is as good, since ALIGN follows the wake
        apart = (error - locked + math.pi / 2) % math.pi - math.pi / 2
        if abs(seconds(params, apart)) > tolerance_s:
            last_outside = number
        extra = 0.0
        if wake and params.wake_drift_tau_s > 0:
            extra = params.wake_drift_rad * math.exp(-number * params.t_ref / params.wake_drift_tau_s)
        error = next_error(error, injection.beta(error), drift + extra)
    if last_outside == cycles - 1:
        raise ValueError(f"the error does not settle within {cycles} cycles")
    return last_outside + 1


WAKE_SKIP = 2
WAKE_TAIL = 4                  # last drifts of a wake run that give its settled drift
WAKE_TAU_MAX_S = 1e-6
RELOCK_CYCLES = 2000           # 16 us, so that a slow relock still gives a figure


def pulse_drifts(params, errors_s):
    """What each pulse's error gained over its correction, d[n] = e[n+1] - e[n] + beta(e[n]) e[n] (rad).

    A grid error read on the other half cycle jumps by pi between two pulses, so
    each drift is taken within half a cycle of zero.
    """
    injection = Injection(params)
    leads = [radians(params, error) for error in errors_s]
    drifts = np.array([after - before + injection.correction(before) for before, after in zip(leads, leads[1:])])
    return (drifts + math.pi / 2) % math.pi - math.pi / 2


def settled_drift(params, errors_s, tail=WAKE_TAIL):
    """Mean drift of a wake run's last pulses (rad), its own settled frequency."""
    drifts = pulse_drifts(params, errors_s)
    if drifts.size < tail + WAKE_SKIP:
        raise ValueError(f"the settled drift needs {tail + WAKE_SKIP + 1} pulses or more")
    return float(np.mean(drifts[-tail:]))


def wake_drift(params, errors_s, end=None, skip=WAKE_SKIP):
    """Frequency transient after a start-up, from the grid errors at successive pulses.

    Each pulse's drift is what the error gained over and above the pulse's correction,
    d[n] = e[n+1] - e[n] + beta(e[n]) e[n]. All but the first skip of them are fitted
    to d_end + a exp(-n T / tau), n counted from the first pulse, because the first
    pulses after a start-up still carry the amplitude's own settling. end (rad) is the
    drift of the same deck once settled, measured apart; without it d_end is fitted
    too. Returns (a, tau, d_end) in rad, s, rad.
    """
    from scipy.optimize import curve_fit
    if len(errors_s) < skip + 7:
        raise ValueError(f"the wake transient needs {skip + 7} pulses or more")
    drifts = pulse_drifts(params, errors_s)
    times = np.arange(drifts.size) * params.t_ref
    drifts, times = drifts[skip:], times[skip:]

    def law(t, end, amount, tau):
        return end + amount * np.exp(-t / tau)

    # A transient still moving at the end of the run leaves the end and the time
    # constant free to trade against each other, so a measured end is used when given.
    try:
        if end is None:
            (end, amount, tau), _ = curve_fit(law, times, drifts, p0=(drifts[-1], drifts[0] - drifts[-1], 30e-9),
                                              bounds=([-np.inf, -np.inf, 2e-9], [np.inf, np.inf, WAKE_TAU_MAX_S]))
        else:
            (amount, tau), _ = curve_fit(lambda t, amount, tau: law(t, end, amount, tau), times, drifts,
                                         p0=(drifts[0] - end, 30e-9),
                                         bounds=([-np.inf, 2e-9], [np.inf, WAKE_TAU_MAX_S]))
    except RuntimeError as error:
        raise ValueError(f"the wake transient does not fit: {error}") from error
    return float(amount), float(tau), float(end)


# ------------------------------------------------------------------------------
# TRACK
# ------------------------------------------------------------------------------


class Track:
    """Align loop, skip, FTL and slips around the phase equation.

    path_s is the time from a reference edge to div's rising edge with the
    oscillator at its natural lock point and no slips, less the detector's offset.
    """

    def __init__(self, params, band, acc, dtc, path_s, lfsr=1, temp_c=None, seed=None,
                 slip_en=True, df_extra_hz=0.0):
        self.params = params
        self.injection = Injection(params)
        self.temp_c = params.temp_c if temp_c is None else temp_c
        self.rng = np.random.default_rng(seed) if seed is not None else None
        self.codes = np.arange(1024)
        self.dtc_table = laws.dtc_delay(params, self.codes)
        self.dac_table = laws.dac_vtune(params, self.codes)
        self.t_ck = 2.0 / params.f_target
        self.margin_low, self.margin_high = end_margins(params)
        self.slip_codes = int(round(self.t_ck / laws.dtc_gain(params)))
        self.slip_en = slip_en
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
        self.skip_pipe = [False, False]
        self.slips_left = 0
        self.blank = 0
        self.slip_q = False
        self.dtc_code = int(dtc)
        self.dtc_q = int(dtc)
        self.early = None

        # lock detection, window by window as ilcm_ctrl counts it
        self.align_count = self.align_sum = 0
        self.ftl_count = self.ftl_sum = 0
        self.align_ok = False
        self.ftl_ok = [False, False]
        self.run_length = 0
        self.run_early = None
        self.count_ok = False
        self.timer = COUNT_CYCLES - 1
        self.window_start_error = 0.0
        self.locked = False
        self.losses = 0
        self.cycle = 0
        self.ends_reached = 0
        self.dac_ends = 0
        self.steady = False
        self.disturbed = False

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
        if self.early:
            t_sample += self.params.detector_hysteresis_s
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

        ftl_decision = self.skip_pipe[1]
        decide = early is not None and self.slips_left == 0 and self.blank == 0
        align_decision = decide and not ftl_decision

        # FTL accumulator; a code at a DAC end loses lock
        if decide and ftl_decision:
            if early and self.acc > 0:
                self.acc -= 1
            elif not early and self.acc < (1 << (10 + FRAC_BITS)) - 1:
                self.acc += 1
            if (self.acc >> FRAC_BITS) in (0, DAC_MAX):
                self.dac_ends += 1
                if self.locked:
                    self.locked = False
                    self.losses += 1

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
        if self.dtc_code in (0, DTC_MAX):
            self.ends_reached += 1
        self.detect_lock(early, align_decision, decide and ftl_decision, near_low or near_high,
                         trigger_low or trigger_high)

        self.slip_q = slip_now
        if slip_now:
            self.slips += 1
        self.index = index_next
        self.lfsr = lfsr_next
        self.inj_en_q = not skip_next
        self.skip_pipe = [skip_next, self.skip_pipe[0]]
        self.dtc_q = self.dtc_code

    def detect_lock(self, early, align_decision, ftl_decision, near_end, slip_start):
        """Lock as ilcm_ctrl declares it: balanced align and FTL windows, a good cnt count in
        a steady window and the DTC clear of its ends; a runaway or a bad count clears it."""
        balanced = lambda total: abs(total) <= BALANCE  # noqa: E731
        if align_decision:
            self.align_count += 1
            self.align_sum += -1 if early else 1
            if self.align_count == LOCK_WINDOW:
                self.align_ok = balanced(self.align_sum)
                self.align_count = self.align_sum = 0
            if self.run_length and early == self.run_early:
                self.run_length += 1
            else:
                self.run_early, self.run_length = early, 1
        if ftl_decision:
            self.ftl_count += 1
            self.ftl_sum += -1 if early else 1
            if self.ftl_count == LOCK_WINDOW:
                self.ftl_ok = [self.ftl_ok[1], balanced(self.ftl_sum)]
                self.ftl_count = self.ftl_sum = 0
        runaway = self.run_length >= RUNAWAY
        count_miss = False
        if self.timer == 0:
            slipped = (self.error - self.window_start_error) / (2 * math.pi)
            count = COUNT_TARGET + int(round(slipped / 128.0))
            count_miss = abs(count - COUNT_TARGET) > COUNT_LIMIT
            self.count_ok = not count_miss
            self.steady = not self.disturbed and not runaway and not slip_start
            self.disturbed = False
            self.timer = COUNT_CYCLES - 1
            self.window_start_error = self.error
        else:
            self.timer -= 1
            if runaway or slip_start:
                self.disturbed = True
        if self.locked and (runaway or count_miss):
            self.locked = False
            self.losses += 1
        elif self.align_ok and all(self.ftl_ok) and self.count_ok and self.steady and not near_end:
            self.locked = True


def end_margins(params, margin_s=END_MARGIN_S):
    """Last code within margin_s of the low end and first within it of the high end."""
    table = laws.dtc_delay(params, np.arange(1024))
    low = int(np.nonzero(table >= table[0] + margin_s)[0][0]) - 1
    high = int(np.nonzero(table <= table[-1] - margin_s)[0][-1]) + 1
    return low, high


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


# ------------------------------------------------------------------------------
# Wake and dither
# ------------------------------------------------------------------------------
VTUNE_HELD_V = 0.2e-3           # vtune within this at wake needs no settling
RESIDUES_HZ = (-1e6, 0.0, 1e6)  # the FTL leaves at most 1 MHz


def relock(params, residues=RESIDUES_HZ):
    """Relock from standby (s) and its parts: bias, vtune, start-up and injection settling
    to 2 ps with the frequency's own transient after the wake, at the worst FTL residue
    that lies inside the injection lock range."""
    low, high = laws.lock_range(params)
    inside = [residue for residue in residues if low < residue < high]
    if not inside:
        raise ValueError("no FTL residue lies inside the injection lock range")
    vtune = 0.0 if abs(params.vtune_wake_error_v) <= VTUNE_HELD_V else params.vtune_settle_s
    cycles = max(settle_cycles(params, params.startup_error_s, residue, cycles=RELOCK_CYCLES, wake=True)
                 for residue in inside)
    parts = {"bias": params.bias_restart_s, "vtune": vtune, "startup": params.startup_s,
             "settling": cycles * params.t_ref}
    return sum(parts.values()), parts, inside


def operating_codes(params):
    """Band and DAC code whose free-running frequency lies nearest 32 x f_ref, nearest mid-range."""
    codes = np.arange(1024)
    best = None
    for band in range(params.bands):
        offsets = np.abs(laws.dac_frequency(params, band, codes) - params.f_target)
        code = int(np.argmin(offsets))
        score = (offsets[code] > 2e6, abs(code - 511.5))
        if best is None or score < best[0]:
            best = (score, band, code)
    return best[1], best[2]


def track_at_lock(params, seed=None, df_extra_hz=0.0, **options):
    """A Track started at the operating codes with the DTC centred by ALIGN."""
    band, code = operating_codes(params)
    injection = Injection(params)
    landing = injection.landing0 / 360.0 / params.f_target
    path = params.pulse_delay_s - landing + params.div_latency_s - params.detector_offset_s
    slips, dtc = align(params, band, code, path)
    track = Track(params, band, code << FRAC_BITS, dtc, path, seed=seed, df_extra_hz=df_extra_hz, **options)
    track.slips = slips
    return track


def dither(params, cycles=1 << 17, warm=30000, seed=1):
    """rms of the error before each pulse in the jitter band, with the FTL and align loop running."""
    from . import noise
    track = track_at_lock(params, seed=seed if params.detector_noise_s > 0 else None)
    for _ in range(warm):
        track.edge()
    errors = np.empty(cycles)
    for index in range(cycles):
        errors[index] = seconds(params, track.error)
        track.edge()
    return noise.sequence_rms(errors, params.f_ref), track

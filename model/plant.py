#------------------------------------------------------------------------------
# plant.py  Analog side of the loop, one reference period a call
#------------------------------------------------------------------------------
"""The analog blocks as the logic sees them, for the cocotb bench.

Each call to Plant.cycle covers one reference period, from one reference rising
edge to the next. The oscillator's phase is kept in cycles and advanced by the
fitted tuning law, the pulse at the edge moves it by the fitted phase response,
and the dividers' edges are read from it.

controls (a mapping or an object with these names), as the logic drives them
just after the period's reference edge:

    band     0 to 15 (units switched in)     dac      0 to 1023
    dtc      0 to 1023                       wcode    0 to 3
    inj_en   pulse at the next edge          slip     rising edge swallows one ck cycle
    div_rst  1 holds div and cnt low        en       0 is standby

As in the cells, inj_en and dtc are taken on ref's falling edge and act from
the next reference edge on; band and dac act at once through their RC.
"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import laws
from .loop import Injection

GRID = 33                   # phase samples a period
SLIP_LAUNCH_S = 100e-12     # slip reaches tspc16 this long after the edge
RELEASE_S = 70e-12          # div_rst release after the edge
CONTROLS = ("band", "dac", "dtc", "wcode", "inj_en", "slip", "div_rst", "en")


@dataclass
class Observation:
    early: bool
    cnt_edges: list
    running: bool
    div_edges: list = field(default_factory=list)
    f_osc: float = 0.0
    grid_error_s: float = float("nan")


def _controls(controls):
    values = {}
    for name in CONTROLS:
        if isinstance(controls, dict):
            if name not in controls:
                raise KeyError(f"controls lack {name}")
            value = controls[name]
        else:
            value = getattr(controls, name)
        values[name] = int(value)
    if not 0 <= values["band"] < 16 or not 0 <= values["dac"] <= 1023 or not 0 <= values["dtc"] <= 1023:
        raise ValueError(f"control out of range: {values}")
    if not 0 <= values["wcode"] <= 3:
        raise ValueError(f"wcode {values['wcode']} out of range")
    return values


class Plant:
    def __init__(self, params, temp_c=27.0, seed=1):
        self.params = params
        self.injection = Injection(params)
        self.rng = np.random.default_rng(seed)
        self.temp_c = temp_c
        self.dtc_table = laws.dtc_delay(params, np.arange(1024))

        # reference
        self.time = 0.0
        self.ref_phase_s = 0.0
        self.ref_ppm = 0.0
        self.pending_phase_s = 0.0

        # oscillator
        self.phase = 0.0
        self.running = False
        self.start_at = math.inf
        self.en = 0
        self.vtune = None
        self.band_analog = None

        # latched on ref's falling edge
        self.inj_en_latched = 0
        self.dtc_latched = None

        # dividers: ck rising edges are the oscillator's rising crossings of one parity
        self.parity = int(self.rng.integers(2))
        self.div_rst = 1
        self.origin = None          # ck count at div's first rising edge
        self.swallowed = []
        self.slip_prev = 0
        self.div_rises = []
        self.div_falls = []
        self.early = False

    # --------------------------------------------------------------------------
    # Settings
    # --------------------------------------------------------------------------

    def set_temperature(self, temp_c):
        self.temp_c = float(temp_c)

    def set_reference(self, phase_s=0.0, ppm=0.0):
        """Reference edges from the next call on: phase_s later than the nominal grid, ppm fast."""
        self.pending_phase_s += phase_s - self.ref_phase_s
        self.ref_phase_s = phase_s
        self.ref_ppm = ppm

    # --------------------------------------------------------------------------
    # Oscillator
    # --------------------------------------------------------------------------

    def frequency(self, band, vtune):
        return float(laws.frequency(self.params, band, vtune, self.temp_c))

    def phase_track(self, controls, period):
        """Times and phase (cycles) over the period, before any pulse."""
        params = self.params
        target_v = float(laws.dac_vtune(params, controls["dac"]))
        if self.vtune is None:
            self.vtune, self.band_analog = target_v, float(controls["band"])
        times = np.linspace(0.0, period, GRID)
        if self.en:
            vtune = target_v + (self.vtune - target_v) * np.exp(-times / params.vtune_tau_s)
        else:
            rate = params.standby_vtune_drift_v / 10e-6
            vtune = self.vtune + rate * times
        band = controls["band"] + (self.band_analog - controls["band"]) * np.exp(-times / params.band_tau_s)
        freq = np.asarray(laws.frequency(params, band, vtune, self.temp_c))
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(times))))
        self.vtune, self.band_analog = float(vtune[-1]), float(band[-1])
        return times, phase, freq

    def wake(self, start, injected):
        """Bias restart and start-up; with pulses, the phase starts near lock."""
        params = self.params
        self.start_at = start + params.bias_restart_s + params.startup_s
        if injected:
            self.phase_at_start = self.injection.landing0 / 360.0 - params.startup_error_s * params.f_target
        else:
            self.phase_at_start = float(self.rng.random())

    # --------------------------------------------------------------------------
    # One reference period
    # --------------------------------------------------------------------------

    def cycle(self, controls, ref_edge=True, period_s=8e-9):
        controls = _controls(controls)
        params = self.params
        period = period_s * (1.0 - self.ref_ppm * 1e-6)
        if self.pending_phase_s:
            # a reference phase step moves this period's edge; the oscillator runs on
            if self.vtune is not None and self.running:
                self.phase += self.frequency(self.band_analog, self.vtune) * self.pending_phase_s
            self.time += self.pending_phase_s
            self.pending_phase_s = 0.0
        start = self.time
        if self.dtc_latched is None:
            self.dtc_latched, self.inj_en_latched = controls["dtc"], controls["inj_en"]

        # enable and standby
        if controls["en"] and not self.en:
            self.wake(start, injected=bool(self.inj_en_latched))
        if not controls["en"] and self.en:
            self.running = False
            self.start_at = math.inf
        self.en = controls["en"]

        times, phase, freq = self.phase_track(controls, period)
        absolute = start + times
        phase = phase + self.phase

        # start-up inside the period
        valid_from = start
        if not self.running and self.en and self.start_at < start + period:
            self.running = True
            valid_from = max(self.start_at, start)
            # the start-up ends with the phase that the pulses have set at the next pulse
            target = start + params.pulse_delay_s
            if target < valid_from:
                target += period
            reached = np.interp(target, absolute, phase, right=phase[-1] + freq[-1] * (target - absolute[-1]))
            phase = phase + self.phase_at_start - (reached % 1.0)
            self.origin = None

        # pulse
        track = Track(absolute, phase)
        grid_error = float("nan")
        pulse_time = start + params.pulse_delay_s
        if ref_edge and self.running and self.inj_en_latched and pulse_time >= valid_from:
            at_pulse = track.phase_at(pulse_time)
            error = math.radians((at_pulse % 1.0) * 360.0 - self.injection.landing0)
            error = (error + math.pi / 2) % math.pi - math.pi / 2
            grid_error = -error / (2 * math.pi * params.f_target)
            track.kick(pulse_time, -self.injection.correction(error) / (2 * math.pi))

        # dividers
        div_edges, cnt_edges = self.dividers(controls, start, track, valid_from)

        # detector
        if ref_edge:
            sample = start + float(self.dtc_table[self.dtc_latched]) + params.detector_offset_s
            if self.early:
                sample += params.detector_hysteresis_s
            if params.detector_noise_s > 0:
                sample += float(self.rng.normal(0.0, params.detector_noise_s))
            self.early = self.div_high(sample)

        # registers taken on ref's falling edge
        self.inj_en_latched = controls["inj_en"]
        self.dtc_latched = controls["dtc"]

        self.phase = track.phase_at(start + period)
        self.time = start + period
        return Observation(early=bool(self.early), cnt_edges=[t - start for t in cnt_edges],
                           running=self.running, div_edges=[t - start for t in div_edges],
                           f_osc=float(freq[-1]) if self.running else 0.0, grid_error_s=grid_error)

    def dividers(self, controls, start, track, valid_from):
        """div and cnt rising edges in the period; div_rst and slip as tspc16 takes them."""
        params = self.params
        latency = params.div_latency_s + params.path_tc_s_per_c * (self.temp_c - params.temp_c)
        if not self.running or controls["div_rst"]:
            self.div_rst = 1
            self.origin = None
            self.slip_prev = controls["slip"]
            self.div_rises, self.div_falls = [], []
            return [], []

        # ck rising edges: oscillator crossings of one parity
        counts = track.counts(self.parity)
        ck_times = track.times_of(2.0 * counts + self.parity)
        keep = ck_times >= valid_from
        counts, ck_times = counts[keep], ck_times[keep]

        if self.div_rst or self.origin is None:
            later = counts[ck_times > start + RELEASE_S]
            if later.size == 0:
                return [], []
            self.origin = int(later[0])
            self.swallowed = []
            self.div_rst = 0
        if controls["slip"] and not self.slip_prev:
            launch = counts[ck_times > start + SLIP_LAUNCH_S]
            if launch.size >= 2:
                self.swallowed.append(int(launch[1]))
        self.slip_prev = controls["slip"]

        div_edges, cnt_edges = [], []
        for count, when in zip(counts, ck_times):
            count = int(count)
            if count in self.swallowed:
                continue
            effective = count - self.origin - sum(1 for gone in self.swallowed if gone < count)
            if effective < 0:
                continue
            edge = when + latency
            if effective % 16 == 0:
                div_edges.append(edge)
                self.div_rises.append(edge)
            elif effective % 16 == 8:
                self.div_falls.append(edge)
            if effective % 64 == 0:
                cnt_edges.append(edge)
        self.div_rises = self.div_rises[-4:]
        self.div_falls = self.div_falls[-4:]
        if counts.size:
            self.origin += sum(1 for gone in self.swallowed if gone < counts[0])
            self.swallowed = [gone for gone in self.swallowed if gone >= counts[0]]
        return div_edges, cnt_edges

    def div_high(self, when):
        rises = [t for t in self.div_rises if t <= when]
        if not rises:
            return False
        falls = [t for t in self.div_falls if rises[-1] < t <= when]
        return not falls


class Track:
    """Oscillator phase (cycles) over one period, with at most one pulse's step."""

    def __init__(self, times, phase):
        self.times = times
        self.phase = phase
        self.pulse_time = math.inf
        self.step = 0.0

    def kick(self, when, step):
        self.pulse_time, self.step = when, step

    def phase_at(self, when):
        value = float(np.interp(when, self.times, self.phase))
        return value + self.step if when > self.pulse_time else value

    def counts(self, parity):
        """Counts of the crossings of one parity inside the period."""
        low = math.ceil((self.phase[0] - parity) / 2.0)
        high = math.ceil((self.phase[-1] + self.step - parity) / 2.0) - 1
        return np.arange(low, high + 1)

    def times_of(self, targets):
        """First time at which the phase reaches each target."""
        targets = np.asarray(targets, dtype=float)
        before = float(np.interp(self.pulse_time, self.times, self.phase)) if math.isfinite(self.pulse_time) else math.inf
        early = np.interp(targets, self.phase, self.times)
        late = np.interp(targets - self.step, self.phase, self.times)
        after = np.where(targets <= before + self.step, self.pulse_time, late)
        return np.where(targets <= before, early, after)

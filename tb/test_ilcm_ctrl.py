#------------------------------------------------------------------------------
# test_ilcm_ctrl.py  Cases of ilcm_ctrl closed around the model
#------------------------------------------------------------------------------

import math
import os
import random
from pathlib import Path

import cocotb

import closed_loop as bench
from closed_loop import BenchError, Checks, History, Loop

SUMMARY = Path(os.environ.get("ILCM_CHECKS", "checks.txt"))

# ------------------------------------------------------------------------------
# Lengths, in reference cycles
# ------------------------------------------------------------------------------
SETUP_CYCLES = 24            # register writes after reset
BAND_CYCLES = 9000           # band search: four short counts, one long, settling
CALIBRATION_CYCLES = 80000   # band search, DAC search and its check
LOCK_CYCLES = 60000          # from TRACK to lock
HOLD_CYCLES = 6000           # held in lock before and after each event
STANDBY_CYCLES = 1250        # 10 us of standby
STOP_CYCLES = 250            # 2 us without reference edges
WATCHDOG_CYCLES = 40         # four cnt cycles and both synchronisers
RAMP_LIMIT = 1500000         # longest -40 to 105 C ramp that the bench runs
RELOCK_UNITS = 4             # relock time of the recalibration case, in 4096 cycles
RELOCK_MARGIN = 1.5          # standby step beyond the set's lock range, as a share of its edge
RECAL_CYCLES = 200000        # relock timer, band and DAC search and lock
HALF_CYCLES = 30000          # oscillator near 32.5 x f_ref
END_CYCLES = 30000           # DTC started near an end
PROBE_CYCLES = 400           # div edge probe
STEADY_CYCLES = 1000         # TRACK after ALIGN in which the DTC must stay put
END_MARGIN = 24              # DAC codes from the end at the start of the DAC end case
END_RAMP_C = (27.0, 105.0)   # its ramp
END_DF_HZ = 0.5e6            # shortfall of code 1023 at which that ramp stops

LOCK_DF_HZ = 1e6             # largest offset while lock is shown
FINE_DF_HZ = 4e6             # largest offset that FINE hands over
DTC_DEAD = (0, 1023)
STEADY_CODES = 40            # DTC span allowed right after ALIGN
DIV_HALF = 8                 # ck cycles in half a period of div

# ------------------------------------------------------------------------------
# Case frame
# ------------------------------------------------------------------------------


class Case:
    """One case: its plant, checks, loop and history, and its summary line."""

    def __init__(self, dut, name, params, temp_c=27.0, seed=1, checks=None, div_shift=0):
        from model.plant import Plant
        self.name = name
        self.checks = checks if checks is not None else Checks(name, log=dut._log.info)
        self.finished = False
        if div_shift:
            self.plant = bench.shifted_plant(params, temp_c, seed, div_shift)
        else:
            self.plant = Plant(params, temp_c=temp_c, seed=seed)
        self.loop = Loop(dut, self.plant, self.checks)
        self.history = History(LOCK_DF_HZ)
        self.loop.watchers.append(self.history)
        self.dut = dut

    def check(self, condition, text):
        return self.checks.check(condition, text)

    async def start(self, relock_limit=16):
        await self.loop.reset()
        self.loop.setup(relock_limit)
        await self.loop.run(SETUP_CYCLES)

    def finish(self):
        if self.finished:
            return
        self.finished = True
        self.check(self.loop.bad_band == 0, f"band pins not a thermometer code in {self.loop.bad_band} cycles")
        self.check(not self.history.hops, f"band hopped in TRACK at cycles {self.history.hops[:4]}")
        self.check(self.history.lock_good(),
                   f"lock declared at {self.history.lock_df_worst / 1e6:+.2f} MHz (cycle {self.history.lock_df_cycle}),"
                   f" over {LOCK_DF_HZ / 1e6:.0f} MHz")
        last = self.loop.last
        if last is not None and last.lock:
            self.check(abs(last.df_hz) <= LOCK_DF_HZ, f"lock shown at {last.df_hz / 1e6:+.2f} MHz at the end")
        if self.history.lock_rises:
            self.check(self.history.lock_dtc_low > DTC_DEAD[0] and self.history.lock_dtc_high < DTC_DEAD[1],
                       f"lock shown with the DTC at {self.history.lock_dtc_low} to {self.history.lock_dtc_high}")


def record(case):
    with SUMMARY.open("a") as summary:
        summary.write(case.checks.line() + "\n")
    case.dut._log.info(f"{case.name}: {case.checks.passed} passed, {case.checks.failed} failed, "
                       f"{case.loop.cycles} cycles")
    entries = ", ".join(f"{name} {index}" for index, name in case.history.states[-24:])
    case.dut._log.info(f"{case.name}: states entered {entries}; lock rises {case.history.lock_rises[:6]}")
    if case.checks.failed:
        raise AssertionError(f"{case.name}: {case.checks.failed} checks failed")


def framed(function):
    """A case that records its checks, and a crash as one failed check."""
    async def run(dut):
        name = function.__name__
        case_box = {}
        try:
            await function(dut, case_box)
        except Exception as error:
            case = case_box.get("case")
            if case is None:
                with SUMMARY.open("a") as summary:
                    summary.write(f"{name} 0 1\n")
                raise
            case.check(False, f"crashed: {type(error).__name__}: {error}")
        case = case_box.get("case")
        if case is None:
            with SUMMARY.open("a") as summary:
                summary.write(f"{name} 0 1\n")
            raise AssertionError(f"{name}: no plant could be set up")
        case.finish()
        record(case)
    run.__name__ = function.__name__
    run.__qualname__ = function.__name__
    return cocotb.test()(run)


# ------------------------------------------------------------------------------
# Flows
# ------------------------------------------------------------------------------


async def cold_start(case, limit=CALIBRATION_CYCLES + LOCK_CYCLES):
    """Reset to lock through every calibration state; returns the cycle of lock or None."""
    loop = case.loop
    await case.start()
    used = await loop.run(limit, stop=lambda cycle: cycle.lock or cycle.state == "CAL_FAIL")
    return loop.cycles if loop.last.lock else None


def fine_handover(case):
    """Offset that FINE handed over, read in the first INJECT cycle."""
    entered = case.history.entered("INJECT")
    return entered[0] if entered else None


async def locked_start(case, temp_c, relock_limit=16, df_hz=0.0, codes=None):
    """A bring-up start at codes found from the plant's law (or at codes), then standby and
    wake so that ALIGN finds the edge. Returns the cycles that lock took after the wake, or None."""
    loop = case.loop
    await case.start(relock_limit)
    band, dac = codes or bench.codes_for(case.plant.params, temp_c, bench.target_hz(case.plant.params) + df_hz)
    loop.bringup(band, dac, 512)
    await loop.run(8)
    loop.control(bringup=True, standby=True)
    await loop.run(16)
    loop.control(bringup=True)
    woken = loop.cycles
    await loop.run(LOCK_CYCLES, stop=lambda cycle: cycle.lock)
    return loop.cycles - woken if loop.last.lock else None


class Watch:
    """Counts cycles that meet a condition."""

    def __init__(self, condition):
        self.condition = condition
        self.count = 0
        self.first = None

    def __call__(self, cycle):
        if self.condition(cycle):
            self.count += 1
            if self.first is None:
                self.first = cycle.index


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------


@framed
async def cold_start_tt(dut, box):
    params = bench.load_params("tt")
    case = box["case"] = Case(dut, "cold_start_tt", params, temp_c=27.0, seed=11)
    handover = {}

    def at_inject(cycle):
        if cycle.state == "INJECT":
            handover["df"] = cycle.df_hz

    case.loop.watchers.append(at_inject)
    locked_at = await cold_start(case)
    sequence = case.history.sequence()
    case.check(sequence[:6] == ["BIAS", "BAND", "FINE", "INJECT", "ALIGN", "TRACK"],
               f"state sequence {sequence[:8]}")
    case.check(not case.history.cal_fail, "no CAL_FAIL")
    case.check("df" in handover and abs(handover["df"]) <= FINE_DF_HZ,
               f"FINE hands over {handover.get('df', math.nan) / 1e6:+.2f} MHz, within {FINE_DF_HZ / 1e6:.0f} MHz")
    case.check(locked_at is not None, f"lock within {CALIBRATION_CYCLES + LOCK_CYCLES} cycles")
    if locked_at is not None:
        falls = len(case.history.lock_falls)
        await case.loop.run(HOLD_CYCLES)
        case.check(len(case.history.lock_falls) == falls and case.loop.last.lock,
                   f"lock held for {HOLD_CYCLES} cycles")
        dut._log.info(f"cold start: lock at cycle {locked_at}, FINE handed over "
                      f"{handover.get('df', math.nan) / 1e6:+.2f} MHz")


@framed
async def band_search(dut, box):
    """The band that BAND hands to FINE, at each corner and both ends of the temperature range."""
    case = None
    checks = Checks("band_search", log=dut._log.info)
    for corner in ("tt", "slow", "fast"):
        try:
            params = bench.load_params(corner)
        except BenchError as error:
            checks.check(False, str(error))
            continue
        for temp_c in (-40.0, 105.0):
            if case is not None:
                case.finish()
            case = box["case"] = Case(dut, "band_search", params, temp_c=temp_c, seed=3, checks=checks)
            chosen = {}

            def at_fine(cycle, chosen=chosen):
                if cycle.state == "FINE" and "band" not in chosen:
                    chosen["band"] = cycle.band

            case.loop.watchers.append(at_fine)
            await case.start()
            started = case.loop.cycles
            await case.loop.run(BAND_CYCLES, stop=lambda cycle: cycle.state == "FINE")
            where = f"{corner} at {temp_c:+.0f} C"
            if not case.check("band" in chosen, f"{where}: FINE within {BAND_CYCLES} cycles"):
                continue
            truth = bench.band_truth(params, temp_c, 512) - bench.target_hz(params)
            faster = [band for band in range(len(truth)) if truth[band] > 0]
            pair = [max(faster)] if faster else []
            if not faster or max(faster) < len(truth) - 1:
                pair.append(max(faster) + 1 if faster else 0)
            distance = {band: abs(truth[band]) for band in pair}
            closer = min(pair, key=lambda band: distance[band])
            band = chosen["band"]
            case.check(band in pair, f"{where}: band {band} is one of the two about 32 x f_ref, {pair}")
            if band in pair:
                case.check(band == closer or distance[band] - distance[closer] <= 19.5e6,
                           f"{where}: band {band} at {truth[band] / 1e6:+.1f} MHz against band {closer}"
                           f" at {truth[closer] / 1e6:+.1f} MHz")
            case.check(case.loop.cycles - started <= 4 * (1024 + 32) + 4096 + 32 + SETUP_CYCLES,
                       f"{where}: five counts took {case.loop.cycles - started} cycles")


@framed
async def cal_fail(dut, box):
    """No band reaches 32 x f_ref: CAL_FAIL with injection on at the last good codes."""
    params = bench.load_params("tt")
    case = None
    for side in ("slow", "fast"):
        if case is not None:
            case.finish()
        case = box["case"] = Case(dut, "cal_fail", bench.out_of_reach(params, 27.0, side), seed=5,
                                  checks=case.checks if case else None)
        await case.start()
        await case.loop.run(CALIBRATION_CYCLES, stop=lambda cycle: cycle.state == "CAL_FAIL")
        last = case.loop.last
        case.check(last.state == "CAL_FAIL" and last.cal_fail, f"{side}: CAL_FAIL reached, pin {last.cal_fail}")
        await case.loop.run(HOLD_CYCLES // 4)
        last = case.loop.last
        case.check(last.state == "CAL_FAIL", f"{side}: CAL_FAIL held")
        case.check(last.inj_en == 1 and last.en == 1, f"{side}: injection on in CAL_FAIL")
        case.check(last.band == 8 and last.dac == 512, f"{side}: last good codes, band {last.band} DAC {last.dac}")
        status = await case.loop.read("status")
        case.check(status & 0x4 and not status & 0x1, f"{side}: status {status:#06x} shows CAL_FAIL and no lock")
        case.check(not case.history.lock_rises, f"{side}: no lock")
        case.loop.control(restart=True)
        await case.loop.run(8)
        case.check(case.loop.last.state == "BIAS", f"{side}: restart by register leaves CAL_FAIL")


@framed
async def reference_loss(dut, box):
    """A +300 ppm step, then the reference stopped for 2 us and back at a random phase."""
    params = bench.load_params("tt")
    case = box["case"] = Case(dut, "reference_loss", params, seed=7)
    loop = case.loop
    locked = await locked_start(case, 27.0)
    if not case.check(locked is not None, f"lock within {LOCK_CYCLES} cycles of the wake"):
        return
    await loop.run(HOLD_CYCLES)

    # reference frequency step
    case.plant.set_reference(phase_s=0.0, ppm=300.0)
    loop.ppm = 300.0
    step_at = loop.cycles
    await loop.run(LOCK_CYCLES, stop=lambda cycle: cycle.index > step_at + HOLD_CYCLES and cycle.lock)
    case.check(loop.last.lock, "lock shown after the +300 ppm step")
    await loop.run(LOCK_CYCLES, stop=lambda cycle: abs(cycle.df_hz) <= LOCK_DF_HZ)
    case.check(abs(loop.last.df_hz) <= LOCK_DF_HZ,
               f"the FTL takes the step to {loop.last.df_hz / 1e6:+.2f} MHz")
    await loop.run(HOLD_CYCLES)
    case.check(not case.history.cal_fail, "no CAL_FAIL after the +300 ppm step")

    # reference stopped
    loop.ref_on = False
    stop_at = loop.cycles
    await loop.run(STOP_CYCLES)
    falls = [index for index in case.history.lock_falls if index >= stop_at]
    case.check(falls and falls[0] - stop_at <= WATCHDOG_CYCLES,
               f"lock cleared within {WATCHDOG_CYCLES} cycles of the stop, at {falls[:1]}")
    case.check(not loop.last.lock, "lock low at the end of the stop")

    # back at a random phase
    rng = random.Random(2024)
    case.plant.set_reference(phase_s=rng.uniform(0.0, bench.REF_PERIOD_S), ppm=300.0)
    loop.ref_on = True
    back_at = loop.cycles
    await loop.run(LOCK_CYCLES, stop=lambda cycle: cycle.lock)
    case.check(case.history.entered("ALIGN", after=back_at), "ALIGN reruns after the reference returns")
    case.check(loop.last.lock, f"lock returns within {LOCK_CYCLES} cycles")
    case.check(not case.history.cal_fail, "no CAL_FAIL")
    status = await loop.read("status")
    case.check(status & 0x2, f"status {status:#06x} keeps the loss of lock")


async def temperature_ramp(dut, box, corner):
    params = bench.load_params(corner)
    name = f"temperature_ramp_{corner}"
    case = box["case"] = Case(dut, name, params, temp_c=-40.0, seed=13)
    loop = case.loop
    locked_at = await cold_start(case)
    if not case.check(locked_at is not None, "lock after a cold calibration at -40 C"):
        return
    await loop.run(HOLD_CYCLES)
    band = loop.last.band
    profile, (low, high), cycles = bench.ramp_profile(params, band, -40.0, 105.0)
    dut._log.info(f"{name}: ramp of {cycles} cycles in band {band}, DAC codes {low:.0f} to {high:.0f}")
    if not case.check(cycles <= RAMP_LIMIT, f"ramp of {cycles} cycles within the bench's {RAMP_LIMIT}"):
        return
    case.check(0 < low and high < 1023, f"band {band} holds the ramp on the DAC, codes {low:.0f} to {high:.0f}")
    falls = len(case.history.lock_falls)
    bands = set()
    case.loop.watchers.append(lambda cycle: bands.add(cycle.band))
    for temp_c, steps in profile:
        case.plant.set_temperature(temp_c)
        await loop.run(steps)
    await loop.run(HOLD_CYCLES)
    case.check(len(case.history.lock_falls) == falls and loop.last.lock,
               f"no loss of lock over the ramp, {len(case.history.lock_falls) - falls} losses")
    case.check(bands == {band}, f"no hop over the ramp, bands {sorted(bands)}")
    case.check(not case.history.cal_fail, "no CAL_FAIL")
    case.check(not case.history.entered("BAND", after=locked_at), "no recalibration over the ramp")
    dut._log.info(f"{name}: bands {sorted(bands)} over the ramp, DAC {loop.last.dac} at the end")


@framed
async def temperature_ramp_slow(dut, box):
    await temperature_ramp(dut, box, "slow")


@framed
async def temperature_ramp_fast(dut, box):
    await temperature_ramp(dut, box, "fast")


@framed
async def standby_wake(dut, box):
    from cocotb.triggers import RisingEdge
    params = bench.load_params("tt")
    case = box["case"] = Case(dut, "standby_wake", params, seed=17)
    loop = case.loop
    if not case.check(await locked_start(case, 27.0) is not None, "lock before standby"):
        return
    await loop.run(HOLD_CYCLES // 2)

    # standby
    gated = {"edges": 0, "counting": False}

    async def count_edges():
        while True:
            await RisingEdge(dut.gclk)
            if gated["counting"]:
                gated["edges"] += 1

    counter = cocotb.start_soon(count_edges())
    loop.control(bringup=True, standby=True)
    await loop.run(4, stop=lambda cycle: cycle.state == "STANDBY")
    before = loop.last
    gated["counting"] = True
    kept = Watch(lambda cycle: cycle.en == 0 and cycle.band == before.band and cycle.dac == before.dac
                 and cycle.dtc == before.dtc and not cycle.lock and cycle.state == "STANDBY")
    loop.watchers.append(kept)
    await loop.run(STANDBY_CYCLES)
    gated["counting"] = False
    loop.watchers.remove(kept)
    counter.cancel()
    case.check(kept.count == STANDBY_CYCLES, f"en low, codes kept and lock low in {kept.count} of {STANDBY_CYCLES} standby cycles")
    case.check(gated["edges"] == 0, f"gated clock quiet in standby, {gated['edges']} edges")

    # wake
    woken = loop.cycles
    loop.control(bringup=True)
    await loop.run(3)
    first = case.history.entered("WAKE", after=woken)
    case.check(first, "WAKE follows the release of standby")
    await loop.run(LOCK_CYCLES, stop=lambda cycle: cycle.lock)
    case.check(case.history.entered("ALIGN", after=woken), "ALIGN after WAKE")
    case.check(loop.last.lock, f"lock within {LOCK_CYCLES} cycles of the wake")
    case.check(not case.history.entered("BAND", after=woken), "no recalibration after the wake")
    dut._log.info(f"standby_wake: lock {loop.cycles - woken} cycles after the wake")


@framed
async def wake_order(dut, box):
    """inj_en leads en by one cycle out of standby."""
    params = bench.load_params("tt")
    case = box["case"] = Case(dut, "wake_order", params, seed=19)
    loop = case.loop
    await case.start()
    band, dac = bench.codes_for(params, 27.0, bench.target_hz(params))
    loop.bringup(band, dac, 512)
    await loop.run(8)
    loop.control(bringup=True, standby=True)
    await loop.run(8)
    case.check(loop.last.en == 0 and loop.last.inj_en == 0, "en and inj_en low in standby")
    seen = []
    loop.watchers.append(lambda cycle: seen.append((cycle.state, cycle.en, cycle.inj_en)))
    loop.control(bringup=True)
    await loop.run(4)
    wake = [item for item in seen if item[0] == "WAKE"]
    case.check(len(wake) >= 2 and wake[0][1:] == (0, 1) and wake[1][1:] == (1, 1),
               f"first WAKE cycles (state, en, inj_en): {seen[:4]}")


async def reset_state(dut, box, name, div_shift):
    params = bench.load_params("tt")
    case = box["case"] = Case(dut, name, params, seed=23, div_shift=div_shift)
    loop = case.loop

    # the first cycles of TRACK after ALIGN: an edge found on div's fall would
    # run the align loop away and slip
    settled = {"start": None, "low": 1023, "high": 0, "slips": 0}

    def after_align(cycle):
        if settled["start"] is None and cycle.state == "TRACK" and case.history.entered("ALIGN"):
            settled["start"] = cycle.index
        if settled["start"] is not None and cycle.index < settled["start"] + STEADY_CYCLES:
            settled["low"] = min(settled["low"], cycle.dtc)
            settled["high"] = max(settled["high"], cycle.dtc)
            settled["slips"] += cycle.slip

    loop.watchers.append(after_align)
    locked = await locked_start(case, 27.0, df_hz=2e6)
    case.check(settled["start"] is not None, "TRACK reached after ALIGN")
    case.check(settled["slips"] == 0 and settled["high"] - settled["low"] <= STEADY_CODES,
               f"first {STEADY_CYCLES} cycles of TRACK: DTC {settled['low']} to {settled['high']},"
               f" {settled['slips']} slip cycles")
    case.check(locked is not None, f"lock within {LOCK_CYCLES} cycles, so the FTL cancelled +2 MHz")
    await loop.run(HOLD_CYCLES // 2)
    low = high = loop.last.dtc

    def span(cycle):
        nonlocal low, high
        low, high = min(low, cycle.dtc), max(high, cycle.dtc)

    loop.watchers.append(span)
    await loop.run(HOLD_CYCLES // 2)
    case.check(high - low <= 40, f"steady DTC, {low} to {high}")
    case.check(abs(loop.last.df_hz) <= LOCK_DF_HZ, f"offset {loop.last.df_hz / 1e6:+.2f} MHz at the end")


@framed
async def div_reset_low(dut, box):
    await reset_state(dut, box, "div_reset_low", 0)


@framed
async def div_reset_high(dut, box):
    # div leaving reset high rises 8 ck cycles (half a reference period) later than div leaving it low
    await reset_state(dut, box, "div_reset_high", DIV_HALF)


@framed
async def dtc_ends(dut, box):
    """The locked edge started 0, 10 and 25 ps inside each DTC end, with a FINE residue."""
    import dataclasses
    from model import laws
    base = bench.load_params("fast")
    probe = box["case"] = Case(dut, "dtc_ends", base, seed=31)
    await probe.start()
    band, dac = bench.codes_for(base, 27.0, bench.target_hz(base))
    probe.loop.control(bringup=True, align_en=False, ftl_en=False, skip_en=False, slip_en=False)
    probe.loop.bringup(band, dac, 512)
    edges = []
    probe.loop.watchers.append(lambda cycle: edges.append(cycle.div_edge_s))
    await probe.loop.run(PROBE_CYCLES)
    settled = [edge for edge in edges[-100:] if not math.isnan(edge)]
    if not probe.check(len(settled) >= 90, f"div edges in {len(settled)} of the last 100 probe cycles"):
        return
    edge = sorted(settled)[len(settled) // 2]
    checks = probe.checks
    ends = laws.dtc_delay(base, [0, 1023])
    for end, sign in ((0, 1), (1023, -1)):
        for inside_ps, residue in ((0, 7.8e6), (10, -7.8e6), (25, 7.8e6 * sign)):
            wanted = float(ends[0 if end == 0 else 1]) + sign * inside_ps * 1e-12 + base.detector_offset_s
            counts, rest = bench.divider_move(wanted - edge, base.div_latency_s, 2.0 / bench.target_hz(base))
            params = dataclasses.replace(base, div_latency_s=base.div_latency_s + rest,
                                         source=f"{base.source}, edge {inside_ps} ps inside DTC end {end}")
            box["case"].finish()
            case = box["case"] = Case(dut, "dtc_ends", params, seed=31, checks=checks, div_shift=counts)
            where = f"edge {inside_ps} ps inside code {end}, {residue / 1e6:+.1f} MHz"
            await case.start()
            start_code = laws.dtc_code_for(params, float(ends[0 if end == 0 else 1]) + sign * inside_ps * 1e-12)
            band, dac = bench.codes_for(params, 27.0, bench.target_hz(params) + residue)
            case.loop.bringup(band, dac, start_code)
            # The first slip train starts at the end itself and is not counted
            first = case.loop.cycles + 8 + 2 * 15
            reached = Watch(lambda cycle: cycle.index > first and cycle.state == "TRACK"
                            and cycle.dtc in bench.DTC_ENDS)
            case.loop.watchers.append(reached)
            await case.loop.run(END_CYCLES)
            case.check(reached.count == 0, f"{where}: DTC at an end in {reached.count} cycles, first {reached.first}")


@framed
async def half_rate(dut, box):
    """An oscillator near 32.5 x f_ref: the injection holds it, and lock must not be shown."""
    params = bench.load_params("tt")
    case = box["case"] = Case(dut, "half_rate", params, seed=37)
    loop = case.loop
    await case.start(relock_limit=0)
    band, dac = bench.codes_for(params, 27.0, bench.target_hz(params) * 32.5 / 32)
    loop.bringup(band, dac, 512)
    await loop.run(HALF_CYCLES)
    case.check(not case.history.lock_rises, f"no lock at 32.5 x f_ref, shown at {case.history.lock_rises[:3]}")
    count = await loop.read("count_live")
    case.check(abs(count - 1040) <= 3, f"window count {count}, near 1040 for 32.5 x f_ref")


@framed
async def relock_recalibrates(dut, box):
    """A wake far outside the lock range: no lock within the relock time, then BAND and FINE."""
    params = bench.load_params("tt")
    start_c, end_c, offset = bench.relock_step(params, margin=RELOCK_MARGIN)
    case = box["case"] = Case(dut, "relock_recalibrates", params, temp_c=start_c, seed=41)
    loop = case.loop
    dut._log.info(f"relock_recalibrates: {start_c:+.1f} C to {end_c:+.1f} C in standby, "
                  f"{offset / 1e6:+.2f} MHz at the held codes")
    if not case.check(await locked_start(case, start_c, relock_limit=RELOCK_UNITS) is not None, "lock before standby"):
        return
    loop.control(bringup=True, standby=True)
    await loop.run(STANDBY_CYCLES)
    case.plant.set_temperature(end_c)
    woken = loop.cycles
    injected = Watch(lambda cycle: cycle.state in ("BAND", "FINE") and cycle.inj_en)
    loop.watchers.append(injected)
    loop.control(bringup=True)
    await loop.run(RECAL_CYCLES, stop=lambda cycle: cycle.lock)
    band_at = case.history.entered("BAND", after=woken)
    case.check(band_at and band_at[0] - woken >= RELOCK_UNITS * 4096,
               f"BAND reruns once the relock time has passed, at {[index - woken for index in band_at[:1]]}")
    case.check(case.history.entered("FINE", after=woken), "FINE reruns")
    case.check(injected.count == 0, f"injection on in {injected.count} cycles of BAND and FINE")
    case.check(loop.last.lock, f"lock within {RECAL_CYCLES} cycles of the wake")
    case.check(not case.history.cal_fail, "no CAL_FAIL")
    status = await loop.read("status")
    case.check(status & 0x10, f"status {status:#06x} records the recalibration")


@framed
async def dac_end_recalibrates(dut, box):
    """A warming ramp that carries the FTL to the top of the DAC: recalibration, not a hop."""
    from model import laws
    base = bench.load_params("tt")
    start_c, end_c = END_RAMP_C
    band, _ = bench.codes_for(base, start_c, bench.target_hz(base))
    params = bench.end_scaled(base, band, start_c, END_MARGIN)
    case = box["case"] = Case(dut, "dac_end_recalibrates", params, temp_c=start_c, seed=43)
    loop = case.loop
    needed = float(laws.dac_frequency(params, band, 1023, end_c)) - bench.target_hz(params)
    if not case.check(needed < 0, f"code 1023 of band {band} at {end_c:+.0f} C is {needed / 1e6:+.2f} MHz,"
                                  " below 32 x f_ref"):
        return
    if not case.check(await locked_start(case, start_c, codes=(band, 1023 - END_MARGIN)) is not None,
                      "lock before the ramp"):
        return
    await loop.run(HOLD_CYCLES // 2)
    profile, _, _ = bench.ramp_profile(params, band, start_c, end_c)
    ramp_at = loop.cycles
    top = Watch(lambda cycle: cycle.state == "TRACK" and cycle.dac == 1023)
    injected = Watch(lambda cycle: cycle.state in ("BAND", "FINE") and cycle.inj_en)
    loop.watchers += [top, injected]
    # The ramp stops once code 1023 falls END_DF_HZ short, and the FTL then climbs to the end
    for temp_c, steps in profile:
        case.plant.set_temperature(temp_c)
        await loop.run(steps, stop=lambda cycle: cycle.state == "BAND")
        short = float(laws.dac_frequency(params, band, 1023, temp_c)) - bench.target_hz(params)
        if loop.last.state == "BAND" or short < -END_DF_HZ:
            break
    if loop.last.state != "BAND":
        await loop.run(END_CYCLES, stop=lambda cycle: cycle.state == "BAND")
    band_at = case.history.entered("BAND", after=ramp_at)
    if not case.check(band_at, f"BAND reruns within the ramp and {END_CYCLES} cycles"):
        return
    dut._log.info(f"dac_end_recalibrates: code 1023 at cycle {top.first}, BAND at {band_at[0]},"
                  f" {case.plant.temp_c:+.2f} C")
    falls = [index for index in case.history.lock_falls if index >= ramp_at]
    case.check(top.first is not None and band_at[0] - top.first <= 2,
               f"BAND follows code 1023 at once ({top.first} and {band_at[0]})")
    case.check(falls and falls[0] >= band_at[0], f"lock held until the DAC end, first loss at {falls[:1]}")
    await loop.run(RECAL_CYCLES, stop=lambda cycle: cycle.lock)
    case.check(case.history.entered("FINE", after=band_at[0]), "FINE reruns")
    case.check(injected.count == 0, f"injection on in {injected.count} cycles of BAND and FINE")
    case.check(loop.last.lock, f"lock within {RECAL_CYCLES} cycles of the recalibration")
    case.check(loop.last.band < band and 64 < loop.last.dac < 1023 - 64,
               f"band {loop.last.band} DAC {loop.last.dac} after the recalibration, from band {band}")
    case.check(not case.history.cal_fail, "no CAL_FAIL")
    status = await loop.read("status")
    case.check(status & 0x12 == 0x12, f"status {status:#06x} records the loss of lock and the recalibration")

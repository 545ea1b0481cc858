#------------------------------------------------------------------------------
# measure.py  Loop bench waveform measurements
#------------------------------------------------------------------------------
"""Waveform measurements of the loop bench."""

import numpy as np


class MeasureError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite point")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = _checked(time, value)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def grid_errors(osc_rises, pulse_times, ref_edges, multiple=32):
    """Phase error of the oscillator against the multiple x f_ref grid.

    For each pulse, the last oscillator rising crossing before it is compared with the
    nearest point of the grid that the latest reference edge spans (ref edge plus
    whole oscillator periods). Returns one error per pulse, in seconds: the first
    wrapped into half an oscillator period, each later one the value nearest to the
    one before, so that a lock near the wrap does not split a step response.
    """
    osc_rises = np.asarray(osc_rises, dtype=float)
    pulse_times = np.asarray(pulse_times, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2:
        raise MeasureError("the grid needs at least two reference edges")
    period = np.median(np.diff(ref_edges))
    step = period / multiple
    errors = []
    for pulse in pulse_times:
        before = osc_rises[osc_rises < pulse]
        edges = ref_edges[ref_edges <= pulse]
        if before.size == 0 or edges.size == 0:
            raise MeasureError(f"no oscillator crossing or reference edge before the pulse at {pulse:.4g} s")
        offset = before[-1] - edges[-1]
        errors.append(offset - step * np.round(offset / step))
    return np.unwrap(np.array(errors), period=step)


def peak_to_peak(errors, last):
    """Peak-to-peak of the last few entries."""
    errors = np.asarray(errors, dtype=float)
    if last < 2 or errors.size < last:
        raise MeasureError(f"need {last} values, have {errors.size}")
    tail = errors[-last:]
    return float(tail.max() - tail.min())


def average_power(time, current, supply, start, stop):
    """Mean power that a supply delivers over a window (ngspice source current sign)."""
    time, current = _checked(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.interp(t, time, current)
    return float(-supply * np.trapezoid(i, t) / (stop - start))


def worst(values):
    """Largest of a run's figures, failing on an empty or non-finite set."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite figure to take the worst of")
    return float(values.max())


def ftl_sign(decisions, accumulator_start, accumulator_end, cancel):
    """1 when every FTL decision and the accumulator move the way that cancels the error.

    decisions: +1 (raise the DAC) or -1 (lower it) for each FTL decision of the run.
    cancel: the direction that cancels the preset error, +1 or -1.
    """
    if cancel not in (1, -1):
        raise MeasureError("cancel must be +1 or -1")
    decisions = list(decisions)
    if not decisions:
        raise MeasureError("the run holds no FTL decision")
    if any(d not in (1, -1) for d in decisions):
        raise MeasureError("a decision is neither +1 nor -1")
    moved = (accumulator_end - accumulator_start) * cancel
    return int(all(d == cancel for d in decisions) and moved > 0)


def ftl_sign_runs(runs):
    """ftl_sign over several preset runs: 1 only when each run gives 1.

    runs: (decisions, accumulator_start, accumulator_end, cancel) for each run, and
    the cancelling directions must include both signs.
    """
    runs = list(runs)
    if {run[3] for run in runs} != {1, -1}:
        raise MeasureError("ftl_sign needs a run preset on each side")
    return min(ftl_sign(*run) for run in runs)


# ------------------------------------------------------------------------------
# Phase-domain oscillator
# ------------------------------------------------------------------------------

def phase_rises(time, theta, f0):
    """Rising zero crossings of a tank whose phase is 2 pi f0 t + theta.

    A strong pulse can pull the phase back faster than it advances, so each crossing
    is the first time that the phase reaches its whole cycle.
    """
    time, theta = _checked(time, theta)
    cycles = f0 * time + theta / (2 * np.pi)
    ahead = np.concatenate(([True], cycles[1:] > np.maximum.accumulate(cycles)[:-1]))
    time, cycles = time[ahead], cycles[ahead]
    if cycles.size < 2:
        raise MeasureError("the oscillator phase never advances")
    first, last = int(np.floor(cycles[0])) + 1, int(np.floor(cycles[-1]))
    targets = np.arange(first, last + 1, dtype=float)
    return np.interp(targets, cycles, time)


# ------------------------------------------------------------------------------
# Step response on transistors
# ------------------------------------------------------------------------------

def cycle_slips(osc_rises, pulse_times, multiple=32):
    """Pulse intervals whose count of oscillator rising crossings is not the multiple.

    A lock can put a crossing right at the pulse, where a picosecond decides which
    interval counts it, so each interval is counted between points half a period
    away from the crossings' median place before the pulses.
    """
    osc_rises = np.asarray(osc_rises, dtype=float)
    pulse_times = np.asarray(pulse_times, dtype=float)
    if pulse_times.ndim != 1 or pulse_times.size < 2:
        raise MeasureError("cycle count needs at least two pulses")
    if np.any(np.diff(pulse_times) <= 0):
        raise MeasureError("pulse times must rise strictly")
    if osc_rises.size < 3:
        raise MeasureError("too few oscillator crossings")
    period = float(np.median(np.diff(osc_rises)))
    turns = np.exp(2j * np.pi * pulse_times[:, None] / period) * np.exp(-2j * np.pi * osc_rises[None, :] / period)
    lead = np.angle(np.mean(turns)) / (2 * np.pi) * period
    marks = pulse_times - lead + period / 2
    if osc_rises[0] > marks[0] or osc_rises[-1] < marks[-1]:
        raise MeasureError("oscillator crossings do not span the pulses")
    counts = np.diff(np.searchsorted(osc_rises, marks))
    return int(np.count_nonzero(counts != multiple))


def step_left_pct(errors, step_index, step):
    """Error left at the last cycle after a phase step, in per cent of the step.

    errors: grid error before each pulse (s); step_index: the first pulse after the
    step; step: the reference step (s). The baseline is the error just before it.
    """
    errors = np.asarray(errors, dtype=float)
    if step == 0 or not np.isfinite(step):
        raise MeasureError("the step must be a non-zero number")
    if not 1 <= step_index < errors.size:
        raise MeasureError(f"step index {step_index} outside {errors.size} errors")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("an error value is not finite")
    return float(abs(errors[-1] - errors[step_index - 1]) / abs(step) * 100)


def model_agree_pct(measured, model, step):
    """Largest difference of two step responses after the step, in per cent of it."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.ndim != 1 or measured.shape != model.shape or measured.size == 0:
        raise MeasureError("the two responses must be of equal, non-zero length")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(model))):
        raise MeasureError("a response value is not finite")
    if step == 0 or not np.isfinite(step):
        raise MeasureError("the step must be a non-zero number")
    return float(np.max(np.abs(measured - model)) / abs(step) * 100)

#------------------------------------------------------------------------------
# measure.py  Crossings, grid phase error and supply power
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
    whole oscillator periods). Returns one error per pulse, in seconds, wrapped into
    half an oscillator period.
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
    return np.array(errors)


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

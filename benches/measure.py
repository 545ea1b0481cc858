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
    """Rising zero crossings of a tank whose phase is 2 pi f0 t + theta."""
    time, theta = _checked(time, theta)
    cycles = f0 * time + theta / (2 * np.pi)
    if np.any(np.diff(cycles) <= 0):
        raise MeasureError("the oscillator phase does not advance at every point")
    first, last = int(np.floor(cycles[0])) + 1, int(np.floor(cycles[-1]))
    targets = np.arange(first, last + 1, dtype=float)
    return np.interp(targets, cycles, time)


# ------------------------------------------------------------------------------
# Step response on transistors
# ------------------------------------------------------------------------------

def cycle_slips(osc_rises, pulse_times, multiple=32):
    """Pulse intervals whose count of oscillator rising crossings is not the multiple."""
    osc_rises = np.asarray(osc_rises, dtype=float)
    pulse_times = np.asarray(pulse_times, dtype=float)
    if pulse_times.ndim != 1 or pulse_times.size < 2:
        raise MeasureError("cycle count needs at least two pulses")
    if np.any(np.diff(pulse_times) <= 0):
        raise MeasureError("pulse times must rise strictly")
    if osc_rises.size == 0 or osc_rises[0] > pulse_times[0] or osc_rises[-1] < pulse_times[-1]:
        raise MeasureError("oscillator crossings do not span the pulses")
    counts = np.diff(np.searchsorted(osc_rises, pulse_times))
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


# ------------------------------------------------------------------------------
# Injection phase response
# ------------------------------------------------------------------------------

def phase_response(osc_rises, pulse_times, before=(6e-9, 0.3e-9), after=(3e-9, 7.5e-9), least=8):
    """Phase step of each pulse against the tank phase at which it landed.

    A line through the crossings before a pulse gives the period and the landing
    phase, and the crossings after it give the shift against that line. Returns
    landing phases in [0, 2 pi) and steps in radians, an advance positive.
    """
    osc_rises = np.asarray(osc_rises, dtype=float)
    pulse_times = np.asarray(pulse_times, dtype=float)
    landing, steps = [], []
    for pulse in pulse_times:
        early = osc_rises[(osc_rises > pulse - before[0]) & (osc_rises < pulse - before[1])]
        late = osc_rises[(osc_rises > pulse + after[0]) & (osc_rises < pulse + after[1])]
        if early.size < least or late.size < least:
            continue
        slope, offset = np.polyfit(np.arange(early.size), early, 1)
        landing.append(2 * np.pi * (((pulse - early[-1]) / slope) % 1.0))
        count = np.round((late - offset) / slope)
        steps.append(-2 * np.pi * np.mean(late - (offset + slope * count)) / slope)
    if not landing:
        raise MeasureError("no pulse has enough crossings on both sides")
    return np.array(landing), np.array(steps)


def fit_response(landing, steps, harmonics=3):
    """Fourier coefficients of a phase response that repeats every half cycle.

    The differential short acts alike on both half cycles, so the terms are in
    twice the landing phase: [a0, a1, b1, a2, b2, ...] of a0 + sum ak cos 2k phi
    + bk sin 2k phi.
    """
    landing = np.asarray(landing, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if landing.shape != steps.shape or landing.ndim != 1:
        raise MeasureError("landing phases and steps must pair up")
    if landing.size < 2 * harmonics + 3:
        raise MeasureError(f"{landing.size} points cannot fit {harmonics} harmonics")
    folded = np.sort(np.mod(2 * landing, 2 * np.pi))
    gaps = np.diff(np.concatenate([folded, [folded[0] + 2 * np.pi]]))
    if gaps.max() > 2 * np.pi / 3:
        raise MeasureError("the landing phases leave a gap of over a third of the response")
    columns = [np.ones_like(landing)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * k * landing), np.sin(2 * k * landing)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), steps, rcond=None)
    return coefficients


def response_at(coefficients, phase):
    """Phase step (rad) of a pulse landing at a tank phase, from fit_response."""
    phase = np.asarray(phase, dtype=float)
    value = np.full(phase.shape, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value = value + coefficients[2 * k - 1] * np.cos(2 * k * phase) + coefficients[2 * k] * np.sin(2 * k * phase)
    return value


def lock_point(coefficients, drift=0.0, points=3600):
    """Stable landing phase where a pulse cancels a drift per cycle, and beta there.

    drift: phase that the tank gains on the grid in one reference cycle (rad). The
    lock lies where the response equals -drift with a falling slope, the steepest
    where there are several; beta is minus that slope. Returns the phase in
    [0, pi) and beta.
    """
    grid = np.linspace(0.0, np.pi, points, endpoint=False)
    value = response_at(coefficients, grid) + drift
    following = np.roll(value, -1)
    found = np.nonzero((value > 0) & (following <= 0))[0]
    if found.size == 0:
        raise MeasureError(f"no lock: the response never cancels a drift of {drift:.4g} rad")
    best = None
    for index in found:
        share = value[index] / (value[index] - following[index])
        phase = (grid[index] + share * np.pi / points) % np.pi
        slope = (response_at(coefficients, phase + 1e-4) - response_at(coefficients, phase - 1e-4)) / 2e-4
        if best is None or -slope > best[1]:
            best = (float(phase), float(-slope))
    return best

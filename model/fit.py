#------------------------------------------------------------------------------
# fit.py  Fits of the block laws to simulated points
#------------------------------------------------------------------------------
"""Least-squares fits of the laws in model/laws.py to block runs."""

import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def _finite(name, *arrays):
    for array in arrays:
        array = np.asarray(array, dtype=float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError(f"{name}: empty or non-finite input")


# ------------------------------------------------------------------------------
# Tuning law
# ------------------------------------------------------------------------------


def fit_tuning(points, sweep_band, middle, tolerance=2e-3):
    """Fit L C = lc_fixed + lc_step b + lc_grade b^2 + var(v) to (band, vtune, f) points.

    The bank's units grow with their index, so its capacitance is quadratic in the
    band; it is fitted to the bands run at the middle vtune, and the law must meet
    each of them within tolerance (relative frequency). The varactor's share is the
    same in every band and comes from the sweep of one band, relative to the middle.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3:
        raise FitError("tuning points must be rows of band, vtune, frequency")
    _finite("tuning points", points)
    band, vtune, freq = points.T
    if np.any(freq <= 0):
        raise FitError("a tuning frequency is not positive")
    lc = 1.0 / (2 * math.pi * freq) ** 2
    at_middle = np.isclose(vtune, middle)
    sweep = band == sweep_band
    if np.unique(band[at_middle]).size < 4 or not np.any(at_middle & sweep):
        raise FitError("the bank law needs four bands or more at the middle vtune, the swept band among them")
    if np.unique(vtune[sweep]).size < 4:
        raise FitError("the varactor needs four vtune values or more in the swept band")
    matrix = np.column_stack([np.ones(at_middle.sum()), band[at_middle], band[at_middle] ** 2])
    (lc_fixed, lc_step, lc_grade), *_ = np.linalg.lstsq(matrix / lc[at_middle, None], np.ones(at_middle.sum()),
                                                         rcond=None)
    error = np.max(np.abs(np.sqrt(lc[at_middle] / (matrix @ [lc_fixed, lc_step, lc_grade])) - 1.0))
    if error > tolerance:
        raise FitError(f"the bank law misses a band by {100 * error:.2f} %")
    order = np.argsort(vtune[sweep])
    bank = lc_fixed + lc_step * sweep_band + lc_grade * sweep_band ** 2
    table = lc[sweep][order] - bank
    if np.any(np.diff(vtune[sweep][order]) <= 0):
        raise FitError("a vtune of the sweep appears twice")
    return dict(lc_fixed=float(lc_fixed), lc_step=float(lc_step), lc_grade=float(lc_grade),
                var_vtune=[float(v) for v in vtune[sweep][order]], var_lc=[float(v) for v in table],
                fit_error_pct=float(100 * error))


def fit_drift(freq_at_fit, freq_at_other, temp_fit, temp_other):
    """Drift at fixed codes (ppm per degree) between two temperatures."""
    _finite("drift", [freq_at_fit, freq_at_other, temp_fit, temp_other])
    if temp_other == temp_fit:
        raise FitError("the drift needs two temperatures")
    return float((freq_at_other / freq_at_fit - 1.0) / (temp_other - temp_fit) * 1e6)


# ------------------------------------------------------------------------------
# Injection phase response
# ------------------------------------------------------------------------------


def fit_prc(landing_deg, step_deg, order=3):
    """Fourier fit of the phase response, period 180 deg; returns mean, cos and sin terms."""
    landing = np.asarray(landing_deg, dtype=float)
    step = np.asarray(step_deg, dtype=float)
    _finite("phase response", landing, step)
    if landing.shape != step.shape or landing.ndim != 1:
        raise FitError("landing and step must be equal one-dimensional arrays")
    if landing.size < 2 * order + 3:
        raise FitError(f"the phase response needs {2 * order + 3} points or more, has {landing.size}")
    phi = np.radians(landing)
    bins = np.unique(np.floor((np.degrees(phi) % 180.0) / 30.0))
    if bins.size < 5:
        raise FitError("the landing phases do not cover the cycle")
    columns = [np.ones_like(phi)]
    for k in range(1, order + 1):
        columns += [np.cos(2 * k * phi), np.sin(2 * k * phi)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), step, rcond=None)
    residual = np.column_stack(columns) @ solution - step
    return dict(prc_mean=float(solution[0]), prc_cos=[float(v) for v in solution[1::2]],
                prc_sin=[float(v) for v in solution[2::2]],
                prc_rms_deg=float(np.sqrt(np.mean(residual ** 2))))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------


def settling_time(time, value, start, tolerance, final=None):
    """Time after start from which value stays within tolerance of its final value."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite("settling", time, value)
    if time.shape != value.shape or time.size < 3:
        raise FitError("settling needs equal arrays of three points or more")
    keep = time >= start
    if keep.sum() < 3:
        raise FitError("settling window holds too few points")
    t, v = time[keep], value[keep]
    final = v[-1] if final is None else final
    outside = np.nonzero(np.abs(v - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == v.size - 1:
        raise FitError("the value never settles within the window")
    return float(t[outside[-1] + 1] - start)


def time_constant(time, value, start):
    """First-order time constant of a step response from its 10 % and 90 % points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    _finite("time constant", time, value)
    keep = time >= start
    t, v = time[keep], value[keep]
    if t.size < 3:
        raise FitError("time constant window holds too few points")
    initial, final = v[0], v[-1]
    if abs(final - initial) <= 0:
        raise FitError("the step response does not move")
    share = (v - initial) / (final - initial)
    t10 = np.interp(0.1, *_monotone(share, t))
    t90 = np.interp(0.9, *_monotone(share, t))
    if not t90 > t10:
        raise FitError("the step response is not rising")
    return float((t90 - t10) / math.log(9.0))


def _monotone(share, time):
    """Points of first passage of a rising share, for interpolation."""
    reached = np.maximum.accumulate(share)
    keep = np.concatenate(([True], np.diff(reached) > 0))
    return reached[keep], time[keep]

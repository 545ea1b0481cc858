#------------------------------------------------------------------------------
# laws.py  Block laws: tuning, DAC, injection, DTC
#------------------------------------------------------------------------------
"""The fitted block laws that the loop and the plant share."""

import math

import numpy as np

# ------------------------------------------------------------------------------
# Oscillator tuning
# ------------------------------------------------------------------------------


_CURVES = {}


def varactor(params, vtune, temp_c=None):
    """The varactor's share of L C at a vtune, monotone between the measured points and
    shifted with its threshold against temperature."""
    from scipy.interpolate import PchipInterpolator
    key = (tuple(params.var_vtune), tuple(params.var_lc))
    curve = _CURVES.get(key)
    if curve is None:
        curve = _CURVES[key] = PchipInterpolator(params.var_vtune, params.var_lc, extrapolate=True)
    temp_c = params.temp_c if temp_c is None else temp_c
    shift = params.var_shift_v_per_c * (temp_c - params.temp_c)
    low, high = params.var_vtune[0], params.var_vtune[-1]
    return curve(np.clip(np.asarray(vtune, dtype=float) - shift, low, high))


def lc_product(params, band, vtune, temp_c=None):
    """L C of the tank at a band and vtune, from the fitted law."""
    band = np.asarray(band, dtype=float)
    return params.lc_fixed + params.lc_step * band + params.lc_grade * band ** 2 + varactor(params, vtune, temp_c)


def frequency(params, band, vtune, temp_c=None):
    """Free-running frequency (Hz) at a band (may be fractional while it slews) and vtune."""
    temp_c = params.temp_c if temp_c is None else temp_c
    scale = 1.0 + params.drift_ppm_per_c * 1e-6 * (temp_c - params.temp_c)
    return scale / (2 * math.pi * np.sqrt(lc_product(params, band, vtune, temp_c)))


def dac_vtune(params, code):
    """rdac output at a code, linear between the measured codes."""
    return np.interp(code, params.dac_codes, params.dac_vtune)


def dac_frequency(params, band, code, temp_c=None):
    return frequency(params, band, dac_vtune(params, code), temp_c)


def offset_drift(params, frequency_hz):
    """Drift of the free-running phase over one reference period (rad of the oscillator)."""
    return 2 * math.pi * (frequency_hz - params.f_target) * params.t_ref


# ------------------------------------------------------------------------------
# Injection
# ------------------------------------------------------------------------------


def prc_step(params, landing_deg):
    """Phase step (deg, advance positive) of a pulse landing at landing_deg."""
    phi = np.radians(np.asarray(landing_deg, dtype=float))
    step = np.full_like(phi, params.prc_mean, dtype=float)
    for order, (a, b) in enumerate(zip(params.prc_cos, params.prc_sin), start=1):
        step = step + a * np.cos(2 * order * phi) + b * np.sin(2 * order * phi)
    return step


def prc_slope(params, landing_deg):
    """d step / d landing (deg per deg)."""
    phi = np.radians(np.asarray(landing_deg, dtype=float))
    slope = np.zeros_like(phi, dtype=float)
    for order, (a, b) in enumerate(zip(params.prc_cos, params.prc_sin), start=1):
        slope = slope + 2 * order * (-a * np.sin(2 * order * phi) + b * np.cos(2 * order * phi))
    return slope * math.pi / 180


def lock_point(params, step_deg=0.0, grid=3600):
    """Landing phase (deg, in [0, 180)) where the step equals step_deg with falling slope.

    Returns None when no such point exists, which is the case outside the lock range.
    """
    landing = np.linspace(0.0, 180.0, grid, endpoint=False)
    value = prc_step(params, landing) - step_deg
    following = np.roll(value, -1)
    found = np.nonzero((value > 0) & (following <= 0))[0]
    if found.size == 0:
        return None
    best = None
    for index in found:
        share = value[index] / (value[index] - following[index])
        where = (landing[index] + share * 180.0 / grid) % 180.0
        slope = -prc_slope(params, where)
        if best is None or slope > best[1]:
            best = (float(where), float(slope))
    return best[0]


def beta(params, step_deg=0.0):
    """Share of a small phase error that one pulse removes, at a locked step."""
    where = lock_point(params, step_deg)
    if where is None:
        return 0.0
    return float(-prc_slope(params, where))


def lock_range(params, grid=3600):
    """Free-running offsets (Hz) that one pulse a period can still hold: (low, high)."""
    landing = np.linspace(0.0, 180.0, grid, endpoint=False)
    step = prc_step(params, landing)
    per_hz = 360.0 * params.t_ref
    # a fast oscillator (positive offset) needs a retarding step
    return float(-step.max() / per_hz), float(-step.min() / per_hz)


# ------------------------------------------------------------------------------
# DTC
# ------------------------------------------------------------------------------


def dtc_delay(params, code):
    """ref to refd delay (s) at a code, linear between the measured codes."""
    return np.interp(code, params.dtc_codes, params.dtc_delay_s)


def dtc_code_for(params, delay):
    """Nearest code to a delay, searched over every code; None outside the range."""
    codes = np.arange(1024)
    delays = dtc_delay(params, codes)
    if not delays.min() <= delay <= delays.max():
        return None
    return int(codes[np.argmin(np.abs(delays - delay))])


def dtc_gain(params):
    """Mean delay per code (s)."""
    return (params.dtc_delay_s[-1] - params.dtc_delay_s[0]) / (params.dtc_codes[-1] - params.dtc_codes[0])

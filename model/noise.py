#------------------------------------------------------------------------------
# noise.py  Jitter lines at the 2 GHz output
#------------------------------------------------------------------------------
"""Random jitter of the lane clocks, line by line, integrated from 10 kHz to 100 MHz.

Every density here is one-sided. Timing jitter is the same at the 4 GHz tank and
the 2 GHz lanes, so each line is a timing spectrum S_x(f) in s^2/Hz. The figure
is an estimate from simulated sensitivities and device noise: ngspice has no
periodic noise analysis, so the oscillator's noise is its impulse sensitivity
times the noise of the devices frozen at points of the cycle.
"""

import math

import numpy as np

BAND = (10e3, 100e6)
POINTS = 2000

# Assumed reference source at 125 MHz: phase noise in dBc/Hz at offsets, with a floor
# over the pulse's input bandwidth
REFERENCE_POINTS = ((1e3, -130.0), (10e3, -150.0))
REFERENCE_FLOOR = -160.0
REFERENCE_BANDWIDTH = 500e6


def frequencies(band=BAND, points=POINTS):
    return np.geomspace(band[0], band[1], points)


def integrate(freq, density):
    """rms (square root of the integral) of a one-sided density."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be equal arrays of two points or more")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("a density is negative or not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise")
    return float(math.sqrt(np.trapezoid(density, freq)))


# ------------------------------------------------------------------------------
# Injection shaping
# ------------------------------------------------------------------------------


def _denominator(freq, beta, t_ref):
    theta = 2 * math.pi * np.asarray(freq, dtype=float) * t_ref
    return 1.0 - 2.0 * (1.0 - beta) * np.cos(theta) + (1.0 - beta) ** 2


def highpass(freq, beta, t_ref):
    """|H|^2 of the oscillator's own noise: each pulse removes beta of the error."""
    theta = 2 * math.pi * np.asarray(freq, dtype=float) * t_ref
    return (2.0 - 2.0 * np.cos(theta)) / _denominator(freq, beta, t_ref)


def lowpass(freq, beta, t_ref):
    """|H|^2 of a timing error at the pulse (reference or pulse generator): e -> (1 - beta) e + beta r."""
    return beta ** 2 / _denominator(freq, beta, t_ref)


def corner(beta, f_ref):
    """Corner of the injection high-pass, where one pulse a period decays as exp(-2 pi f t)."""
    return -math.log(1.0 - beta) * f_ref / (2 * math.pi)


def hold(freq, t_ref):
    """The oscillator holds each corrected phase for a period: sinc^2 of the hold."""
    return np.sinc(np.asarray(freq, dtype=float) * t_ref) ** 2


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------


def free_running(freq, white, flicker=None):
    """Timing density of the free-running oscillator.

    white: <h^2 S_i> (s^2/C^2 x A^2/Hz), the impulse sensitivity squared times the
    white current density at each point of the cycle, averaged over the cycle.
    flicker: function of f giving <h sqrt(S_fl(f))>, the sensitivity-weighted flicker
    current, whose dc part converts to phase.
    """
    freq = np.asarray(freq, dtype=float)
    density = np.full_like(freq, white)
    if flicker is not None:
        density = density + np.asarray(flicker(freq)) ** 2
    return density / (2 * math.pi * freq) ** 2


def reference_phase(freq):
    """Assumed reference phase noise (rad^2/Hz, one-sided) at 125 MHz."""
    freq = np.asarray(freq, dtype=float)
    offsets = np.log10([point[0] for point in REFERENCE_POINTS])
    levels = [point[1] for point in REFERENCE_POINTS]
    slope = (levels[1] - levels[0]) / (offsets[1] - offsets[0])
    level = levels[0] + slope * (np.log10(freq) - offsets[0])
    level = np.maximum(level, REFERENCE_FLOOR)
    level = np.where(freq > REFERENCE_BANDWIDTH, -400.0, level)
    return 2.0 * 10.0 ** (level / 10.0)


def reference_line(freq, beta, f_ref):
    """Reference timing sampled by the pulse, every band folded in, then low-passed."""
    t_ref = 1.0 / f_ref
    freq = np.asarray(freq, dtype=float)
    folded = np.zeros_like(freq)
    images = int(math.ceil(REFERENCE_BANDWIDTH / f_ref)) + 1
    for k in range(-images, images + 1):
        offset = np.abs(freq - k * f_ref)
        inside = (offset > 0) & (offset <= REFERENCE_BANDWIDTH)
        folded += np.where(inside, reference_phase(np.maximum(offset, 1.0)), 0.0)
    timing = folded / (2 * math.pi * f_ref) ** 2
    return timing * lowpass(freq, beta, t_ref) * hold(freq, t_ref)


def pulse_line(freq, sigma, beta, f_ref):
    """White timing jitter of each pulse, shaped like the reference."""
    t_ref = 1.0 / f_ref
    return 2.0 * sigma ** 2 * t_ref * lowpass(freq, beta, t_ref) * hold(freq, t_ref) * np.ones_like(freq)


def edge_line(freq, sigma, f_edge):
    """White timing jitter added at each output edge, unshaped."""
    return 2.0 * sigma ** 2 / f_edge * np.ones_like(np.asarray(freq, dtype=float))


def oscillator_line(freq, white, beta, f_ref, flicker=None, fm=None):
    """Free-running timing density (plus FM from vtune, s^2/Hz) after the injection high-pass."""
    density = free_running(freq, white, flicker)
    if fm is not None:
        density = density + fm
    return density * highpass(freq, beta, 1.0 / f_ref)


def fm_timing(freq, kvco, vtune_density, f_osc):
    """Timing density from a vtune voltage density (V^2/Hz) through the oscillator's gain."""
    freq = np.asarray(freq, dtype=float)
    return (kvco / f_osc) ** 2 * vtune_density / (2 * math.pi * freq) ** 2


def sequence_rms(errors, f_ref, band=BAND):
    """rms of a per-cycle error sequence inside the band (FFT, bins outside cut)."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 64 or not np.all(np.isfinite(errors)):
        raise ValueError("the sequence is too short or not finite")
    # a Hann window keeps slow wander from leaking into the band
    window = np.hanning(errors.size)
    spectrum = np.fft.rfft((errors - errors.mean()) * window)
    freq = np.fft.rfftfreq(errors.size, 1.0 / f_ref)
    resolution = f_ref / errors.size
    if 4 * resolution > band[0]:
        raise ValueError(f"the sequence resolves {resolution:.3g} Hz, too coarse for {band[0]:.3g} Hz")
    keep = (freq >= band[0]) & (freq <= band[1])
    power = 2.0 * np.sum(np.abs(spectrum[keep]) ** 2) / (errors.size ** 2 * np.mean(window ** 2))
    return float(math.sqrt(power))


def total(lines):
    return float(math.sqrt(sum(value ** 2 for value in lines.values())))


# ------------------------------------------------------------------------------
# Every line of a fitted set
# ------------------------------------------------------------------------------


def periodic(phases_deg, values, at_deg):
    phases = np.asarray(phases_deg, dtype=float)
    values = np.asarray(values, dtype=float)
    return np.interp(np.asarray(at_deg) % 360.0, phases, values, period=360.0)


def oscillator_parts(params):
    """<h^2 S_w> and the flicker weighting from the impulse sensitivity and the snapshots."""
    core, coil, flicker = oscillator_shares(params)
    return core + coil, flicker


def oscillator_shares(params):
    """<h^2 S_w> of the core and of the coil apart, and the flicker weighting."""
    data = params.noise
    # the kicks land at uneven phases, so the averages run on an even grid
    phases = np.linspace(0.0, 360.0, 360, endpoint=False)
    sensitivity = periodic(data["isf_phase_deg"], data["isf_s_per_c"], phases)
    white = periodic(data["snapshot_phase_deg"], data["snapshot_white_a2_hz"], phases)
    coil = float(data["coil_white_a2_hz"])
    if not (np.all(np.isfinite(sensitivity)) and np.all(np.isfinite(white)) and np.all(white >= 0)
            and math.isfinite(coil) and coil >= 0):
        raise ValueError("the impulse sensitivity or a white density is negative or not finite")
    flicker_freq = np.asarray(data["flicker_freq_hz"], dtype=float)
    table = np.asarray(data["snapshot_flicker_a2_hz"], dtype=float)
    weights = []
    for column in range(flicker_freq.size):
        level = periodic(data["snapshot_phase_deg"], table[:, column], phases)
        weights.append(abs(float(np.mean(sensitivity * np.sqrt(level)))))

    def flicker(freq):
        return np.exp(np.interp(np.log(freq), np.log(flicker_freq), np.log(np.maximum(weights, 1e-60))))

    mean_square = float(np.mean(sensitivity ** 2))
    return float(np.mean(sensitivity ** 2 * white)), mean_square * coil, flicker


def tuning_slope(params):
    """df/dvtune (Hz/V) at the operating point of the noise runs."""
    from . import laws
    data = params.noise
    operating = data.get("operating_vtune_v")
    band_index = data.get("operating_band")
    if operating is None:
        operating, band_index = params.checks["operating_vtune_v"], params.checks["operating_band"]
    return float((laws.frequency(params, band_index, operating + 1e-3) -
                  laws.frequency(params, band_index, operating - 1e-3)) / 2e-3)


# ------------------------------------------------------------------------------
# Phase noise by source
# ------------------------------------------------------------------------------
FREE_SOURCES = ("core", "coil", "flicker", "vtune")
PHASE_OFFSETS = ((100e3, "100khz"), (1e6, "1mhz"), (10e6, "10mhz"))


def oscillator_sources(params, freq, kvco=None):
    """Free-running timing density (s^2/Hz) of each oscillator source."""
    freq = np.asarray(freq, dtype=float)
    core, coil, flicker = oscillator_shares(params)
    kvco = tuning_slope(params) if kvco is None else kvco
    vtune_density = np.interp(freq, params.noise["vtune_freq_hz"], params.noise["vtune_v2_hz"])
    return {
        "core": free_running(freq, core),
        "coil": free_running(freq, coil),
        "flicker": np.asarray(flicker(freq)) ** 2 / (2 * math.pi * freq) ** 2,
        "vtune": fm_timing(freq, kvco, vtune_density, params.f_target),
    }


def phase_noise_dbc(timing, f_carrier):
    """L(f) in dBc/Hz at a carrier from a one-sided timing density: half the phase density."""
    timing = np.asarray(timing, dtype=float)
    if not (np.all(np.isfinite(timing)) and np.all(timing > 0)):
        raise ValueError("a timing density is not positive and finite")
    return 10.0 * np.log10(0.5 * (2 * math.pi * f_carrier) ** 2 * timing)


def locked_sources(params, freq, kvco=None):
    """Timing density (s^2/Hz) of each line with the pulses on, the oscillator's sources high-passed."""
    freq = np.asarray(freq, dtype=float)
    beta = _beta(params)
    shaping = highpass(freq, beta, 1.0 / params.f_ref)
    found = {name: density * shaping for name, density in oscillator_sources(params, freq, kvco).items()}
    data = params.noise
    found["reference"] = reference_line(freq, beta, params.f_ref)
    found["pulsegen"] = pulse_line(freq, data["pulse_jitter_s"], beta, params.f_ref)
    lane = math.hypot(data["quaddiv_jitter_s"], data["buffer_jitter_s"])
    found["dividers"] = edge_line(freq, lane, params.f_target / 2)
    return found


def phase_noise_figures(params, kvco=None):
    """Free-running L(f) at the tank's carrier at each offset, with each source's share of its power."""
    freq = np.array([offset for offset, _ in PHASE_OFFSETS])
    sources = oscillator_sources(params, freq, kvco)
    summed = sum(sources.values())
    found = {}
    for index, (_, label) in enumerate(PHASE_OFFSETS):
        found[f"pn_free_{label}_dbc"] = float(phase_noise_dbc(summed[index], params.f_target))
        for name in FREE_SOURCES:
            found[f"pn_free_{label}_{name}_share"] = float(sources[name][index] / summed[index])
    return found


def _beta(params):
    from . import laws
    return laws.beta(params)


def lines(params, dither_s, band=BAND):
    """Each jitter line (s rms) of a fitted set, from 10 kHz to 100 MHz."""
    freq = frequencies(band)
    found = locked_sources(params, freq)
    oscillator = sum(found[name] for name in FREE_SOURCES)
    return {
        "reference": integrate(freq, found["reference"]),
        "pulsegen": integrate(freq, found["pulsegen"]),
        "oscillator": integrate(freq, oscillator),
        "dividers": integrate(freq, found["dividers"]),
        "ftl": dither_s,
    }

#------------------------------------------------------------------------------
# review.py  Design-review runs R2 and R10 on the model
#------------------------------------------------------------------------------
"""R2 (the skip detector's dead zone) and R10 (a DTC near its ends) on the noiseless model."""

import numpy as np

from . import laws, loop

R2_PRESET_HZ = 2e6
R2_QUARTERS = 8
R2_CYCLES = 60000
FINAL_CYCLES = 8192
DF_LIMIT_HZ = 1e6
R10_EDGES_S = (0.0, 10e-12, 25e-12)
R10_RESIDUES_HZ = (7.8e6, -7.8e6)
R10_CYCLES = 80000
R10_RAMP_C = (-40.0, 105.0)


def fine_step(params, code):
    """Delay step (s) between a code and the next."""
    return float(laws.dtc_delay(params, code + 1) - laws.dtc_delay(params, code))


def preset(track, df_hz):
    """Shift the free-running frequency so that the loop starts df_hz off."""
    track.df_extra_hz += df_hz - track.df()


def run_r2(params, quarter, cycles=R2_CYCLES):
    """Path offset moved by quarter fine steps, Delta f preset to +2 MHz."""
    track = loop.track_at_lock(params)
    track.path_s += quarter * 0.25 * fine_step(params, track.dtc_code)
    preset(track, R2_PRESET_HZ)
    start_acc = track.acc
    wrong = 0
    decisions = 0
    history = []
    for _ in range(cycles):
        before = track.acc
        track.edge()
        if track.acc != before and not track.slips_left and track.df() > DF_LIMIT_HZ:
            decisions += 1
            wrong += track.acc > before
        history.append(track.df())
    tail = np.abs(history[-FINAL_CYCLES:])
    return {"quarter": quarter, "ftl_sign": int(wrong == 0 and decisions > 0 and track.acc < start_acc),
            "decisions": decisions, "final_df_hz": float(tail.max()), "mean_df_hz": float(np.mean(history[-FINAL_CYCLES:]))}


def run_r10(params, edge_s, high_end, residue_hz, cycles=R10_CYCLES, ramp=R10_RAMP_C):
    """div's edge placed edge_s from one DTC end, then ALIGN, then TRACK with a FINE residue
    and the detector path drifting as the temperature ramps."""
    band, code = loop.operating_codes(params)
    delays = laws.dtc_delay(params, np.arange(1024))
    edge = delays[-1] - edge_s if high_end else delays[0] + edge_s
    injection = loop.Injection(params)
    # the locked edge sits d / beta from the natural lock point while the residue lasts
    locked = loop.locked_error(injection, laws.offset_drift(params, params.f_target + residue_hz))
    in_range = locked is not None
    locked = locked if in_range else 0.0
    after = loop.seconds(params, locked - injection.correction(locked))
    slips, dtc = loop.align(params, band, code, edge)
    track = loop.Track(params, band, code << loop.FRAC_BITS, dtc, edge - after)
    track.slips = slips
    preset(track, residue_hz)
    track.error = locked
    ends = 0
    worst_locked_df = 0.0
    locked_cycles = 0
    low, high = ramp
    for number in range(cycles):
        temp = low + (high - low) * number / cycles
        track.path_shift_s = params.path_tc_s_per_c * (temp - params.temp_c)
        track.edge()
        if track.dtc_code in (0, loop.DTC_MAX):
            ends += 1
        if track.locked:
            locked_cycles += 1
            worst_locked_df = max(worst_locked_df, abs(track.df()))
    return {"edge_ps": edge_s * 1e12, "end": "high" if high_end else "low", "residue_mhz": residue_hz / 1e6,
            "in_lock_range": int(in_range),
            "align_slips": slips, "align_code": dtc, "end_cycles": ends, "locked_cycles": locked_cycles,
            "worst_locked_df_hz": worst_locked_df, "final_df_hz": abs(track.df()), "slips": track.slips - slips}

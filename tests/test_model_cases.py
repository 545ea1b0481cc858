#------------------------------------------------------------------------------
# model_cases.py  Synthetic parameter sets of known answers
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.params import Parameters  # noqa: E402

F_TARGET = 4.0e9


def synthetic(beta=0.3, lock_deg=120.0, mean_deg=0.0, kvco_hz_per_v=200e6, **changes):
    """A plain set: a sinusoidal phase response of a given beta, a tuning law whose
    band 8 crosses 4.0 GHz near mid-range, a linear DTC of 0.7 ps a code."""
    amplitude = beta / (2 * math.radians(1.0))
    # step = mean - A sin(2 (phi - lock)) falls through its mean at the lock phase
    phase = math.radians(2 * lock_deg)
    lc_target = 1 / (2 * math.pi * F_TARGET) ** 2
    # a varactor whose L C falls linearly with vtune: d f / d vtune = kvco about 0.3 V
    slope = -2 * lc_target * kvco_hz_per_v / F_TARGET
    vtunes = [0.0, 0.15, 0.3, 0.45, 0.6]
    values = dict(corner="tt", source="synthetic", vdd=1.2, temp_c=27.0,
                  lc_fixed=lc_target * (1 - 0.02 * 8), lc_step=0.02 * lc_target, lc_grade=0.0,
                  var_vtune=vtunes, var_lc=[slope * (v - 0.3) for v in vtunes],
                  dac_codes=[0, 1023], dac_vtune=[0.1, 0.5], vtune_tau_s=30e-9, band_tau_s=30e-9,
                  prc_mean=mean_deg, prc_cos=[amplitude * math.sin(phase)],
                  prc_sin=[-amplitude * math.cos(phase)],
                  dtc_codes=[0, 1023], dtc_delay_s=[600e-12, 600e-12 + 1023 * 0.7e-12])
    values.update(changes)
    return Parameters(**values).check()

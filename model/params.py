#------------------------------------------------------------------------------
# params.py  Fitted parameters of the loop model
#------------------------------------------------------------------------------
"""Parameters of the z-domain model at one corner, kept as JSON.

Every field is a plain number or list, so that a parameter file can be read and
checked by eye. Times are in seconds, frequencies in hertz, voltages in volts and
phases of the injection response in degrees of the oscillator cycle.
"""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    source: str
    vdd: float
    temp_c: float

    # reference and multiplication
    f_ref: float = 125e6
    multiple: int = 32

    # ------------------------------------------------------------------------
    # Tuning law
    # ------------------------------------------------------------------------
    # 1 / (2 pi f)^2 = L C: the fixed capacitance and the graded bank, quadratic in the
    # band because the units grow with their index, plus the varactor's share, which
    # is the same in every band and is kept as a table against vtune
    lc_fixed: float = 0.0
    lc_step: float = 0.0
    lc_grade: float = 0.0
    var_vtune: list = field(default_factory=lambda: [0.0, 1.0])
    var_lc: list = field(default_factory=lambda: [0.0, 0.0])
    drift_ppm_per_c: float = 0.0       # at fixed codes, away from the varactor
    var_shift_v_per_c: float = 0.0     # varactor threshold against temperature
    bands: int = 16

    # DAC transfer (codes and vtune at each segment end) and analog settling
    dac_codes: list = field(default_factory=lambda: [0, 1023])
    dac_vtune: list = field(default_factory=lambda: [0.05, 0.5])
    vtune_tau_s: float = 32e-9
    band_tau_s: float = 32e-9
    standby_vtune_drift_v: float = 0.0  # over 10 us of standby

    # ------------------------------------------------------------------------
    # Injection
    # ------------------------------------------------------------------------
    # Phase step of one pulse (deg, advance positive) against the landing phase
    # phi (pulse start after the last rising crossing): prc_mean + sum of
    # prc_cos[k] cos(2 (k+1) phi) + prc_sin[k] sin(2 (k+1) phi). The response
    # repeats every half cycle because the pair shorts both half cycles alike.
    wcode: int = 0                      # the logic's width code out of reset
    prc_mean: float = 0.0
    prc_cos: list = field(default_factory=list)
    prc_sin: list = field(default_factory=list)
    pulse_delay_s: float = 126e-12

    # ------------------------------------------------------------------------
    # Detector path
    # ------------------------------------------------------------------------
    dtc_codes: list = field(default_factory=lambda: [0, 1023])
    dtc_delay_s: list = field(default_factory=lambda: [620e-12, 1370e-12])
    detector_offset_s: float = 21e-12   # div may follow refd by this and still read early
    detector_noise_s: float = 0.0
    detector_hysteresis_s: float = 0.0  # the flip after an early decision less the flip after a late one
    div_latency_s: float = 322e-12      # tank rising crossing to div rising edge
    path_tc_s_per_c: float = 0.0        # drift of the detector path against temperature

    # ------------------------------------------------------------------------
    # Wake from standby
    # ------------------------------------------------------------------------
    bias_restart_s: float = 20e-9
    startup_s: float = 40e-9            # oscillator, with the pulses' help, after the bias
    startup_error_s: float = 0.0        # grid error at the end of start-up
    wake_drift_rad: float = 0.0         # drift a cycle over the steady one, at the first pulse after start-up
    wake_drift_tau_s: float = 0.0       # and its time constant
    vtune_wake_error_v: float = 0.0
    vtune_settle_s: float = 0.0         # after the wake, to half an LSB

    # ------------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------------
    # Filled only when the noise runs were made; each is documented in model/noise.py
    noise: dict = field(default_factory=dict)

    # figures of the fits that the model does not use, kept for the notes
    checks: dict = field(default_factory=dict)

    # runs that made the figures: name, CPU seconds and steps
    runs: list = field(default_factory=list)

    # ------------------------------------------------------------------------
    # Derived figures
    # ------------------------------------------------------------------------
    @property
    def t_ref(self):
        return 1.0 / self.f_ref

    @property
    def f_target(self):
        return self.multiple * self.f_ref

    def check(self):
        """Raise on a set that the model cannot use."""
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ParameterError(f"{item.name} is not finite")
        if len(self.dac_codes) != len(self.dac_vtune) or len(self.dac_codes) < 2:
            raise ParameterError("dac_codes and dac_vtune must be of equal length, two or more")
        if len(self.dtc_codes) != len(self.dtc_delay_s) or len(self.dtc_codes) < 2:
            raise ParameterError("dtc_codes and dtc_delay_s must be of equal length, two or more")
        if sorted(self.dac_codes) != list(self.dac_codes) or sorted(self.dtc_codes) != list(self.dtc_codes):
            raise ParameterError("code tables must be in rising order")
        if len(self.prc_cos) != len(self.prc_sin):
            raise ParameterError("prc_cos and prc_sin must be of equal length")
        if self.lc_fixed <= 0 or len(self.var_vtune) != len(self.var_lc) or len(self.var_vtune) < 2:
            raise ParameterError("the tuning law is not fitted")
        if sorted(self.var_vtune) != list(self.var_vtune) or len(set(self.var_vtune)) != len(self.var_vtune):
            raise ParameterError("var_vtune must rise")
        return self

    def save(self, path, note=None):
        data = asdict(self)
        if note:
            data = {"note": note, **data}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ParameterError(f"{path}: {error}") from error
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a parameter set")
        data.pop("note", None)
        known = {item.name for item in fields(cls)}
        unknown = set(data) - known
        if unknown:
            raise ParameterError(f"{path}: unknown fields {sorted(unknown)}")
        try:
            params = cls(**data)
        except TypeError as error:
            raise ParameterError(f"{path}: {error}") from error
        return params.check()

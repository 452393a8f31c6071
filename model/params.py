# ------------------------------------------------------------------------------------------------
# params.py: block parameters of one corner
# ------------------------------------------------------------------------------------------------
import dataclasses
import json
import math
from dataclasses import dataclass
from pathlib import Path

BANDS = 64
CODES = 64
TRIMS = 16
RATES = (16, 20, 24, 28, 32)            # N for SEL = 0 .. 4


class ParamsError(ValueError):
    pass


@dataclass
class Params:
    # origin
    source:                 str             # how the values were made (bench, corner, date)
    corner:                 str
    temp_c:                 float
    f_ref_hz:               float

    # ring: f at band b (0 fastest) and DAC code ring_codes[k], gmprop at zero input
    ring_codes:             list            # measured DAC codes, rising, 0 .. 63
    ring_f_hz:              list            # [64][len(ring_codes)]
    drift_cold_ratio:       float           # f at -40 C over f at temp_c, fixed band and code
    drift_hot_ratio:        float           # f at 125 C over f at temp_c
    startup_us:             float           # reset release to the first steady DIV edges
    kick_rad_per_c:         float           # ring phase step per charge at a rising zero crossing
    ctrl_pole_hz:           float           # current into CTRL to the ring's frequency, one pole
    ctrl_delay_s:           float           # pure delay ahead of that pole

    # idac
    icell_a:                float           # one cell
    inl_cells:              list            # [64] output at code k is icell (k + inl[k])
    rc_pole_hz:             float

    # ccspd at N = 32 (SEL 4): change of SP - SN per window from zero, against the ring's phase
    phase_rad:              list            # rising zero crossing after the window centre: > 0
    step_v:                 list
    leak_tau_s:             float
    kick_c:                 float           # charge into the ring per window, PDEN high
    pden_residual_v:        float           # SP - SN held with PDEN low

    # gmprop: sink current change from zero input
    gm_a_per_v:             list            # [16] small-signal Gm per TRIM
    gm_vdiff_v:             list            # large-signal curve at TRIM 7
    gm_iout_a:              list
    gm_offset_v:            float           # input-referred
    gm_step_s:              list            # times after a step of SP - SN, from 0, rising
    gm_step:                list            # gmprop's output there over its settled change

    # cmp, divider, pulse
    cmp_offset_v:           float           # input-referred, DEC = 1 above it
    div_delay_s:            float           # ring rising edge to DIV rising edge
    window_s:               list            # [5] window per SEL 0 .. 4
    window_delay_s:         float           # REF edge to the window centre
    strobe_delay_s:         float           # REF edge to STB
    mid_delay_s:            float           # REF edge to MID
    late_delay_s:           float           # REF edge to LATE

    # noise
    ring_l1m_dbc_hz:        float           # free-running L(f) at 1 MHz offset
    ring_noise_carrier_hz:  float           # carrier of that figure
    ring_flicker_corner_hz: float           # 1/f^3 meets 1/f^2
    det_noise_a2_per_hz:    float           # detector + gmprop at TRIM 7, referred to CTRL, one-sided
    dac_noise_a2_per_hz:    float           # idac output before its RC, one-sided
    refrx_jitter_s:         float           # rms added to each REF edge

    def __post_init__(self):
        self.check()

    # ---------------------------------------------------------------------------------------------
    # checks
    # ---------------------------------------------------------------------------------------------
    def check(self):
        def fail(message):
            raise ParamsError(f"params: {message}")

        def number(name, positive=False):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                fail(f"{name} must be a finite number, got {value!r}")
            if positive and value <= 0:
                fail(f"{name} must be positive, got {value!r}")

        def numbers(name, length=None, least=1, rising=False):
            value = getattr(self, name)
            if not isinstance(value, list):
                fail(f"{name} must be a list, got {type(value).__name__}")
            if length is not None and len(value) != length:
                fail(f"{name} has {len(value)} entries, expected {length}")
            if len(value) < least:
                fail(f"{name} has {len(value)} entries, at least {least} are needed")
            for entry in value:
                if isinstance(entry, bool) or not isinstance(entry, (int, float)) or not math.isfinite(entry):
                    fail(f"{name} holds {entry!r}, not a finite number")
            if rising and any(b <= a for a, b in zip(value, value[1:])):
                fail(f"{name} must rise strictly")

        if not isinstance(self.source, str) or not self.source:
            fail("source must name the run that made the values")
        if not isinstance(self.corner, str) or not self.corner:
            fail("corner must be a name")
        for name in ("temp_c", "drift_cold_ratio", "drift_hot_ratio", "kick_rad_per_c",
                     "gm_offset_v", "cmp_offset_v", "pden_residual_v", "ring_l1m_dbc_hz"):
            number(name)
        for name in ("f_ref_hz", "startup_us", "icell_a", "rc_pole_hz", "ctrl_pole_hz", "leak_tau_s",
                     "div_delay_s", "window_delay_s", "strobe_delay_s", "mid_delay_s",
                     "late_delay_s", "ring_noise_carrier_hz", "ring_flicker_corner_hz"):
            number(name, positive=True)
        for name in ("kick_c", "det_noise_a2_per_hz", "dac_noise_a2_per_hz", "refrx_jitter_s"):
            number(name)
            if getattr(self, name) < 0:
                fail(f"{name} must not be negative")

        number("ctrl_delay_s")
        if not 0 <= self.ctrl_delay_s <= 1 / self.f_ref_hz:
            fail(f"ctrl_delay_s must lie in 0 .. one reference cycle, got {self.ctrl_delay_s!r}")

        numbers("ring_codes", least=2, rising=True)
        if self.ring_codes[0] < 0 or self.ring_codes[-1] > CODES - 1:
            fail("ring_codes must lie in 0 .. 63")
        if not isinstance(self.ring_f_hz, list) or len(self.ring_f_hz) != BANDS:
            fail(f"ring_f_hz must hold {BANDS} bands")
        for band, row in enumerate(self.ring_f_hz):
            if not isinstance(row, list) or len(row) != len(self.ring_codes):
                fail(f"ring_f_hz[{band}] must hold one frequency per code in ring_codes")
            for value in row:
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                    fail(f"ring_f_hz[{band}] holds {value!r}, not a positive frequency")
        numbers("inl_cells", length=CODES)
        numbers("phase_rad", least=5, rising=True)
        numbers("step_v", length=len(self.phase_rad))
        if self.phase_rad[0] > -3.0 or self.phase_rad[-1] < 3.0:
            fail("phase_rad must span -pi .. pi")
        numbers("gm_a_per_v", length=TRIMS)
        if min(self.gm_a_per_v) <= 0:
            fail("gm_a_per_v must be positive")
        numbers("gm_step_s", least=2, rising=True)
        numbers("gm_step", length=len(self.gm_step_s))
        if self.gm_step_s[0] != 0:
            fail("gm_step_s must start at 0")
        if abs(self.gm_step[-1] - 1) > 0.1:
            fail(f"gm_step must end settled near 1, not {self.gm_step[-1]!r}")
        numbers("gm_vdiff_v", least=3, rising=True)
        numbers("gm_iout_a", length=len(self.gm_vdiff_v))
        numbers("window_s", length=len(RATES))
        if min(self.window_s) <= 0:
            fail("window_s must be positive")
        if not self.strobe_delay_s > self.window_delay_s:
            fail("strobe_delay_s must follow the window")
        if not 0 < self.div_delay_s < 1 / self.f_ref_hz:
            fail("div_delay_s must lie inside one reference cycle")

    # ---------------------------------------------------------------------------------------------
    # derived figures
    # ---------------------------------------------------------------------------------------------
    @property
    def t_ref_s(self):
        return 1.0 / self.f_ref_hz

    def dac_current_a(self, code):
        """Settled DAC output at an integer code."""
        return self.icell_a * (code + self.inl_cells[code])

    def kpd_v_per_rad(self):
        """Cycle-averaged held voltage per radian of a steady phase error: step slope x tau / Tref."""
        import numpy as np
        phase = np.asarray(self.phase_rad)
        step = np.asarray(self.step_v)
        slope = np.interp(0.05, phase, step) - np.interp(-0.05, phase, step)
        return slope / 0.1 * self.leak_tau_s / self.t_ref_s

    # ---------------------------------------------------------------------------------------------
    # JSON
    # ---------------------------------------------------------------------------------------------
    @classmethod
    def names(cls):
        return [f.name for f in dataclasses.fields(cls)]

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise ParamsError("params: the file must hold one JSON object")
        names = cls.names()
        unknown = sorted(set(data) - set(names))
        missing = [name for name in names if name not in data]
        if unknown:
            raise ParamsError(f"params: unknown field(s) {', '.join(unknown)}")
        if missing:
            raise ParamsError(f"params: missing field(s) {', '.join(missing)}")
        return cls(**{name: data[name] for name in names})

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"params: no file {path}")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise ParamsError(f"params: {path} is not valid JSON ({error})") from None
        return cls.from_dict(data)

    def to_dict(self):
        return {name: getattr(self, name) for name in self.names()}

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_dict(), indent=1) + "\n")

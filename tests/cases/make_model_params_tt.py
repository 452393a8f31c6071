#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# make_model_params_tt.py: typical tt parameters for the model tests
# ------------------------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from model.params import Params  # noqa: E402

# Ring: 1 / f0 = a + b B + c B^2 through band 0 code 63 (4.527 GHz), band 63 code 0 (1.120 GHz)
# and 3.2 GHz at band 11 code 37; the DAC spans 11.7% of f in every band.
SPAN = 0.117
A_NS = 1 / (4.527 / (1 + SPAN))
B_NS = 0.007443
C_NS = 4.466e-5
CODES = [0, 16, 32, 48, 63]

# gmprop: Gm per TRIM (uA/V) and the TRIM 7 current change from rest (uA) for vdiff from -1.18 to
# +1.18 V in 20 mV steps, from the model bench's control deck at tt (schematic, 2026-12-23)
GM_UA_PER_V = [3.9209, 4.436, 4.9183, 5.4337, 5.7957, 6.3109, 6.793, 7.3085,
               7.9767, 9.0544, 10.0299, 11.1055, 11.8043, 12.8788, 13.8521, 14.9259]
GM_SPAN_V = 1.18
GM_CURVE_UA = [
     -8.384,  -8.254,  -8.123,  -7.991,  -7.858,  -7.724,  -7.589,  -7.454,  -7.318,  -7.181,  -7.044,  -6.906,
     -6.768,  -6.629,  -6.490,  -6.350,  -6.210,  -6.069,  -5.929,  -5.787,  -5.646,  -5.504,  -5.362,  -5.220,
     -5.077,  -4.934,  -4.791,  -4.648,  -4.504,  -4.361,  -4.217,  -4.073,  -3.929,  -3.784,  -3.640,  -3.495,
     -3.351,  -3.206,  -3.061,  -2.916,  -2.770,  -2.625,  -2.480,  -2.334,  -2.189,  -2.043,  -1.898,  -1.752,
     -1.606,  -1.460,  -1.315,  -1.169,  -1.023,  -0.877,  -0.731,  -0.585,  -0.438,  -0.292,  -0.146,   0.000,
      0.146,   0.292,   0.439,   0.585,   0.731,   0.877,   1.023,   1.170,   1.316,   1.462,   1.608,   1.754,
      1.900,   2.046,   2.192,   2.338,   2.484,   2.630,   2.776,   2.921,   3.067,   3.213,   3.358,   3.504,
      3.649,   3.794,   3.939,   4.084,   4.229,   4.374,   4.518,   4.663,   4.807,   4.951,   5.095,   5.239,
      5.383,   5.526,   5.669,   5.812,   5.954,   6.097,   6.239,   6.380,   6.521,   6.662,   6.803,   6.943,
      7.083,   7.222,   7.361,   7.499,   7.636,   7.773,   7.909,   8.045,   8.180,   8.314,   8.447,
]


def ring_f_hz(band, code):
    f0 = 1e9 / (A_NS + B_NS * band + C_NS * band * band)
    return f0 * (1 + SPAN * code / 63)


def main(path):
    vdiff = [round(-GM_SPAN_V + 0.02 * k, 3) for k in range(len(GM_CURVE_UA))]
    phase = [-math.pi + 2 * math.pi * k / 32 for k in range(33)]
    params = Params(
        source="typical tt values written by hand from the measured figures of 2026-12-20 "
               "(ring bench, det, idac and cmp block benches and the loop bench's node run, "
               "schematic) and gmprop's Gm per TRIM and large-signal curve from the model bench's "
               "control deck at tt (schematic, 2026-12-23); ring curves a three-term fit through "
               "the ring bench's end points and 3.2 GHz at band 11 code 37; noise terms, the kick's "
               "phase per charge, the divider and pulse delays and CTRL's pole are estimates, and "
               "gmprop answers at once (its step response is left out); written by "
               "tests/cases/make_model_params_tt.py",
        corner="tt",
        temp_c=27.0,
        f_ref_hz=100e6,
        ring_codes=CODES,
        ring_f_hz=[[round(ring_f_hz(band, code), 0) for code in CODES] for band in range(64)],
        drift_cold_ratio=1 + 170e-6 * 67 * 0.9,
        drift_hot_ratio=1 - 170e-6 * 98 * 0.9,
        startup_us=0.6,
        kick_rad_per_c=5e12,
        icell_a=4e-6,
        inl_cells=[round(1.5 * 4 * (k / 63) * (1 - k / 63), 4) for k in range(64)],
        rc_pole_hz=0.75e6,
        ctrl_pole_hz=40e6,
        ctrl_delay_s=0.0,               # no delay on CTRL: the pole alone
        phase_rad=phase,
        step_v=[round(0.611 * math.sin(p), 6) for p in phase],
        leak_tau_s=4.65e-9,
        kick_c=1.95e-15,
        pden_residual_v=8e-6,
        gm_a_per_v=[gm * 1e-6 for gm in GM_UA_PER_V],
        gm_vdiff_v=vdiff,
        gm_iout_a=[current * 1e-6 for current in GM_CURVE_UA],
        gm_offset_v=0.0,
        gm_step_s=[0.0, 1e-12],
        gm_step=[1.0, 1.0],
        cmp_offset_v=0.0,
        div_delay_s=0.9e-9,
        window_s=[280e-12, 225e-12, 190e-12, 160e-12, 140e-12],
        window_delay_s=0.2e-9,
        strobe_delay_s=0.6e-9,
        mid_delay_s=1.2e-9,
        late_delay_s=2.2e-9,
        ring_l1m_dbc_hz=-96.0,
        ring_noise_carrier_hz=3.2e9,
        ring_flicker_corner_hz=300e3,
        det_noise_a2_per_hz=4e-23,
        dac_noise_a2_per_hz=1e-22,
        refrx_jitter_s=0.15e-12,
    )
    params.save(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_name("model_params_tt.json"))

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

# gmprop: Gm per TRIM (uA/V) and the TRIM 7 current above Iq (uA) for vdiff from -2 to +2 V in
# 20 mV steps, measured by benches/blocks/gmprop_tb.sp at tt (schematic, 2026-12-20)
GM_UA_PER_V = [3.7856, 4.1619, 4.5756, 5.0306, 5.5307, 6.0807, 6.6852, 7.3497,
               8.0799, 8.8826, 9.765, 10.735, 11.8, 12.97, 14.255, 15.6665]
GM_CURVE_UA = [
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,
     -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.552,  -9.551,  -9.551,
     -9.550,  -9.549,  -9.547,  -9.542,  -9.518,  -3.060,  -1.451,  -1.318,  -1.174,  -1.029,  -0.882,  -0.735,
     -0.588,  -0.441,  -0.294,  -0.147,  -0.000,   0.147,   0.294,   0.441,   0.588,   0.734,   0.881,   1.027,
      1.173,   1.318,   1.462,   1.604,   1.744,   1.880,   2.013,   2.141,   2.265,   2.384,   2.498,   2.606,
      2.711,   2.811,   2.907,   2.999,   3.088,   3.175,   3.258,   3.340,   3.419,   3.497,   3.572,   3.647,
      3.720,   3.792,   3.863,   3.933,   4.002,   4.069,   4.134,   4.197,   4.258,   4.315,   4.368,   4.417,
      4.459,   4.496,   4.527,   4.553,   4.573,   4.589,   4.601,   4.610,   4.617,   4.623,   4.626,   4.629,
      4.631,   4.633,   4.634,   4.635,   4.635,   4.636,   4.636,   4.636,   4.637,   4.637,   4.637,   4.637,
      4.637,   4.637,   4.637,   4.637,   4.637,   4.636,   4.636,   4.636,   4.636,   4.636,   4.636,   4.636,
      4.636,   4.636,   4.635,   4.635,   4.635,   4.635,   4.635,   4.634,   4.634,   4.634,   4.634,   4.633,
      4.633,   4.633,   4.632,   4.632,   4.631,   4.631,   4.630,   4.630,   4.629,
]


def ring_f_hz(band, code):
    f0 = 1e9 / (A_NS + B_NS * band + C_NS * band * band)
    return f0 * (1 + SPAN * code / 63)


def main(path):
    vdiff = [round(-2 + 0.02 * k, 3) for k in range(len(GM_CURVE_UA))]
    phase = [-math.pi + 2 * math.pi * k / 32 for k in range(33)]
    params = Params(
        source="typical tt values written by hand from the measured figures of 2026-12-20 "
               "(ring bench, det, gmprop, idac and cmp block benches and the loop bench's node run, "
               "gmprop's Gm per TRIM and large-signal curve from gmprop_tb at tt, "
               "schematic); ring curves a three-term fit through the ring bench's end points and "
               "3.2 GHz at band 11 code 37; noise terms, the kick's phase per charge, the divider "
               "and pulse delays and CTRL's pole are estimates, and gmprop answers at once (its "
               "step response is left out); written by tests/cases/make_model_params_tt.py",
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

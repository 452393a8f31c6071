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

# gmprop: tanh with 2 uA of saturation, 5 uA/V at TRIM 7
GM7 = 5e-6
ISAT = 2e-6


def ring_f_hz(band, code):
    f0 = 1e9 / (A_NS + B_NS * band + C_NS * band * band)
    return f0 * (1 + SPAN * code / 63)


def main(path):
    vdiff = [round(-0.6 + 0.05 * k, 3) for k in range(25)]
    phase = [-math.pi + 2 * math.pi * k / 32 for k in range(33)]
    params = Params(
        source="typical tt values written by hand from the measured figures of 2026-12-20 "
               "(ring bench, det, gmprop, idac and cmp block benches and the loop bench's node run, "
               "schematic); ring curves a three-term fit through the ring bench's end points and "
               "3.2 GHz at band 11 code 37; noise terms, the kick's phase per charge, the divider "
               "and pulse delays are estimates; written by tests/cases/make_model_params_tt.py",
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
        phase_rad=phase,
        step_v=[round(0.611 * math.sin(p), 6) for p in phase],
        leak_tau_s=4.65e-9,
        kick_c=1.95e-15,
        pden_residual_v=8e-6,
        gm_a_per_v=[GM7 * 1.1 ** (trim - 7) for trim in range(16)],
        gm_vdiff_v=vdiff,
        gm_iout_a=[ISAT * math.tanh(GM7 * v / ISAT) for v in vdiff],
        gm_offset_v=0.0,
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

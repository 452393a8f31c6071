# Model: bandwidth under 2 MHz after trim

What failed: the model (python3 -m model, tt typical parameters tests/cases/model_params_tt.json, 2026-12-20) read bw_min_mhz = 1.78 at N = 28 and bw_max_mhz = 2.26, under the 2.5 to 4.8 MHz budget.

Cause: ctrl's TRIM table was centred on a count difference of 11.4, the DAC's span of 11.7% of f over 48 codes and 128 cycles. That is the design's nominal Hz per code, not the difference at which TRIM 7 gives beta = 0.185. With the parameters' Kpd (0.282 V/rad at N = 32), Gm at TRIM 7 (5 uA/V) and cell (4 uA), the typical part read d = 10 or 11, trimmed to 7 or 8, and ran at beta of about 0.14.

Fix: the nominal is derived from the loop's own numbers. The count difference gives Kring = d N f_ref / (6144 Icell) and the detector's charge per radian scales as 32 / N, so beta = 2 pi 32 Kpd Gm d / (6144 Icell) at every rate, and TRIM 7 gives 0.185 at D_NOM = 0.185 x 6144 Icell / (2 pi 32 Kpd Gm7) = 16.0 counts. ctrl's table, its datasheet and the model now use 16. The typical part trims to 11 or 12 (beta 0.18 to 0.20 at every rate). The lock gear's KI of 2 stays with the same low Hz per code (d of 7 and under), now TRIM 15.

Note that the trim now sits four steps above its centre on the typical part, so the table covers 0.68 to 2.9 times the nominal Kpd Gm Kring / Icell. Raising gmprop's Gm at TRIM 7 by 1.1^4 (to about 7.3 uA/V) would centre it again.

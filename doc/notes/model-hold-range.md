# Model: hold range under 2 MHz at 1.6 GHz

What failed: hold_mhz = 1.29 against at least 2 (model, tt typical parameters with gmprop's saturation typed as 2 uA, 2026-12-20). After the fix below it reads 1.09, at N = 16.

Cause: two parts.
1. The figure judged a held offset by the mean ring frequency being within 1 MHz of the target over the run's second half. A loop that slips a cycle now and then still averages close to the target, so offsets just past the hold range passed. The figure now asks for no slip: the ring gains less than half a cycle on the reference over the second half.
2. The design itself. With gmprop linear the model holds beta f_ref / (2 pi) at every rate, 2.83 to 3.24 MHz, which is the definition's answer for a sinusoidal S-curve and agrees with the transistor loop's 2.8 MHz at 3.2 GHz (loop bench, tt, 2026-12-20, schematic). The detector's charge per radian grows as 32 / N, so its held swing at the S-curve's peak is about 0.69 V at N = 32 and 1.38 V at N = 16, while gmprop at TRIM 11 (7.3 uA/V) with 2 uA of saturation is linear only to about 0.27 V. The cycle-averaged current is then capped near 1.6 uA, and the ring's Hz per amp halves at 1.6 GHz.

The hold range per rate against gmprop's saturation current, with its large-signal curve spanning +/-2 V, is listed below (model, typical parameters otherwise, TRIM 11 or 12, 2026-12-20).

| saturation (uA) | N = 16 | N = 20 | N = 24 | N = 28 | N = 32 |
|---|---|---|---|---|---|
| 2 | 1.15 | 1.41 | 1.62 | 1.72 | 1.99 |
| 3 | 1.54 | 1.82 | 1.99 | 2.11 | 2.42 |
| 4 | 1.82 | 2.09 | 2.21 | 2.32 | 2.68 |
| 6 | 2.19 | 2.42 | 2.48 | 2.58 | 2.93 |
| linear | 2.83 | 2.91 | 2.85 | 2.85 | 3.24 |

Fix, not made here (circuits unchanged): gmprop must deliver at least 6 uA at the detector's peak swing at N = 16, a linear input range of about 0.8 V at 7.3 uA/V, for 2.2 MHz at 1.6 GHz. Under D5 the same follows from halving the detector's swing (half the charge per radian) while doubling gmprop's Gm at the same linear input range, which doubles its current range and keeps beta. The transistor loop's 2.8 MHz at 3.2 GHz matches the table's 4 to 6 uA row, so gmprop's real saturation is already above the 2 uA typed in the parameters. The hold at 1.6 GHz has not been measured on transistors.

Note that the model reads gmprop's large-signal curve only over the span that the parameter file gives (+/-0.6 V at TRIM 7 in the typical file) and holds the end value beyond it, while TRIM scales the input by up to 2.1 and the detector swings to 1.4 V at N = 16. The fit must measure that curve over +/-2 V for the hold figure to rest on data.

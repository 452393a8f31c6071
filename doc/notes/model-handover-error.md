# Model and ctrl: the accumulator 0.65 MHz off at the switch to the lock gear

What failed: handover_err_mhz = 0.65 over 100 cold starts of the model (tt typical parameters, 2026-12-20), against 0.25. With the model's sequencer brought in step with ctrl (mean of the PLL's targets handed over, the synchronisers' latency) it still read 0.51.

Cause: three effects.
1. The error was taken from the target frequency on the ring's noiseless curve. With PDEN high the detector's kick advances the ring by 155 kHz (kick_c x kick_rad_per_c / (2 pi Tref)), so the accumulator's lock value sits that far below it.
2. RCBYP falls on the code nearest the handed-over word, so the RC starts up to half a code (2.8 MHz at 3.2 GHz) from the word and settles with a time constant of 16 to 32 cycles. The integral path was held for only 24 decisions, so the settling gear followed DEC through that transient and integrated it. In the worst case the accumulator walked 0.8 MHz past its lock value.
3. The settling gear of 28 LSB rode the RC's lag (about 30 decisions with the loop's own delay) for 0.3 MHz of overshoot a reversal, and 63 of 100 cold starts reached the 128-decision limit before the lock gear.

Fix: the model measures the error from the accumulator value that balances the locked loop (kick, gmprop's offset and the comparator's offset taken out). ctrl and the model hold the integral path for 96 decisions, three time constants at the slowest pole, start the settling gear at 14 LSB (5 kHz at 3.2 GHz) and allow it 160 decisions, so the handover still ends inside the 256 cycles that LOCK needs and the lock time is unchanged. RCBYP still falls at the latest after 24 decisions. The worst of 100 cold starts is 0.13 MHz at tt, 0.17 MHz with the RC pole at 0.5 MHz and 0.13 MHz at 1 MHz (model, typical parameters with rc_pole_hz changed, 2026-12-20).

# Model: CTRL's dead time ahead of its pole

## What failed

The model carried CTRL's answer to a current step as one pole (ctrl_pole_hz) and nothing else.
On the ring alone with its CTRL network, band banks and taps, a 16 uA step into CTRL moves the
frequency only after about 1.5 ns and settles within 4 to 6 ns, and the tuning path's -3 dB
frequency at the operating point is 113, 70 and 160 MHz at tt, ss_hot and ff_cold (ring-alone runs
of the tuning-path review, schematic, 2026-12-22). A single pole cannot hold that dead time.

## Fix

Params has a field ctrl_delay_s, a pure delay between the current into CTRL and the pole. It must
lie between 0 and one reference cycle. A saved parameter file without it fails to load with
"params: missing field(s) ctrl_delay_s", as for any other missing field, and
tests/cases/model_params_tt.json holds 0 (no delay, the pole alone).

The plant (model/plant.py, advance_ring) keeps CTRL's current at both ends of each of the last
ctrl_lag + 2 substeps in a ring buffer, and drives the pole with the mean over the substep that
ended ctrl_delay_s earlier. A delay that is not a whole number of substeps takes the first part of
one substep and the last part of the one before, linear inside each, so a step that lands on a
substep's edge is delayed by exactly the fraction. A whole number of substeps takes that substep's
mean exactly as the undelayed pole takes its own, so the ring's answer moves by exactly the delay.
At zero delay the buffer is empty and the plant runs its former path. A settled start (ctrl_i NaN)
fills the buffer with the first current.

## Checked

tests/test_model.py, on tests/cases/model_params_tt.json, 2026-12-22:

| Test | Result |
|---|---|
| zero delay: a cold start at N = 24 and 2000 locked cycles at N = 32 | lock time, code, ring phase and CTRL's current equal to the last bit to the plant's before the field |
| one reference cycle of delay, a 10-cell DAC step with PDEN low | every cycle's mean frequency equals the undelayed run's one cycle earlier (1e-12) |
| 1, 6 and 3.6 substeps of delay, steps up and down | first and third cycle's lag within 3% and 5% of a delayed pole's, (d + tau (1 - exp(-(T - d) / tau))) / T for the first |
| a file without the field; -1 ps, two cycles, NaN, a string, null | each fails naming ctrl_delay_s |

The model bench's fit of the field from the ring-alone step is the bench's own and is not
covered here.

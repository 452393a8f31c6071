# Model: bandwidth and peaking read from one noisy record

## What failed

The model read each rate's closed-loop response from one record of 2000 cycles a modulation
frequency, with the plant's noise on, and one seed decided the rows (C4: bw at N = 24 of 3.30,
2.81 and 2.28 MHz on one ff_cold fit with seeds 2, 3 and 4). The same read on the model bench's tt
parameters of 2026-12-23 (schematic), with gmprop's and idac's fields replaced by the control and
step decks run by hand on the one-pair gmprop, gave a bandwidth at N = 32 of 2.67, 0.66, 1.49 and
1.95 MHz on four records.

## Cause

Three things moved the rows with the seed.

1. The lock-in's own noise. The ring's white FM noise at the modulation frequency reaches the
   output phase almost unfiltered near the loop's bandwidth, against a modulation of 0.1 rad. Over
   six records at N = 32 (same parameters, model/rows.py's response read plainly, 2026-12-23) the gain
   at 1 to 4 MHz scattered by 0.21 to 0.39 dB rms with 20000 cycles a point, 0.06 to 0.28 dB with
   100000 and 0.07 to 0.14 dB with 400000. With the ring's noise 20 dB lower it scattered by 0.03
   to 0.04 dB at 100000 cycles; without its flicker it did not change. Four records whose
   bandwidths agree within 5% need the gain within about 0.1 dB rms near the crossing, which a
   plain lock-in reaches only at about 400000 cycles a point, about 4 CPU-minutes a corner at the
   compiled plant's 2.5 us an edge.
2. The peaking row took the largest of 14 such points, so it read the noise's upward bias. On the
   clean-clone run's saved parameters (old gmprop, 2026-12-23) the one-record read gave 2.47 dB at
   tt, where the averaged read below gives 0.05 dB at every rate but N = 16. There it finds 5.0 dB at
   18 MHz, the old gmprop's own resonance (T1), on every record.
3. The calibration's TRIM. Over twelve cold-start seeds the saved parameters land on TRIM 4 or 5 at
   N = 28 at tt and on TRIM 2, 3 or 4 at ff_cold, and a TRIM step moves Gm, and the bandwidth, by
   about 10%. A read taken at the TRIM that one cold start chose carries that step.

## Fix

Each modulated run is read against a run without the modulation that starts from the same locked
state on the same draws (model/rows.py, response). The noise and the bang-bang decisions still move
both runs as they do in lock, and the difference holds the loop's answer to the modulation. The
plant's generator and flicker state are drawn afresh for each record (Plant.reseed), so records
differ in their noise alone. Each read takes four records of 500 lead cycles and about 20000
cycles a frequency, a whole number of modulation periods, and the lock-in takes the answer over the
modulation, each locked in over the same periods. The runs go through the compiled lock gear
(model/lockgear.py), which now takes a shift for each reference edge and returns the output phase,
equal to the Python path to the last bit.

On the same parameters as in the failure, the gain's scatter over six records fell to 0.02 to
0.07 dB at 2000 cycles and 0.03 to 0.05 dB at 20000. At ff_cold (saved parameters, N = 32, TRIM 3,
eight records) it was 0.14 to 0.21 dB at 5000 cycles, 0.06 dB at 20000 and 0.03 to 0.05 dB at
80000. The rest does not fall as one over the root of the length, so records of 20000 cycles were
kept.

Each rate is read at the lowest and the highest TRIM that its twenty cold starts landed on (the
read's own lock included), set on the locked state and settled for 2000 cycles. The least bandwidth
comes from the lowest TRIM, the most from the highest, and the peaking is the larger of the two
reads. The grid now starts at 0.1 MHz, since the integral path's crossover lies near a tenth of
the bandwidth.

Every row is printed with its spread, the range over the four records, each a full read on its own
draws: bw_min_spread_pct, bw_max_spread_pct and peaking_spread_db, and per rate bw_nN_mhz,
bw_nN_high_mhz and peaking_nN_db with theirs, and the two TRIMs (trim_nN_low, trim_nN_high). The
figure itself is the mean of the four records.

## Result

The model bench at tt on the one-pair gmprop (`signoff sim signoff/tarcs.toml model --corner tt`,
TARCS_WORKERS=2, blocks of commit 56edd85, schematic, 2026-12-23) read the rows in the table
below.

| N | TRIM | bw, MHz | spread, % | bw at the top TRIM, MHz | spread, % | peaking, dB | spread, dB |
|---|---|---:|---:|---:|---:|---:|---:|
| 16 | 3, 4 | 3.099 | 0.66 | 3.350 | 0.60 | 0.035 | 0.004 |
| 20 | 4, 5 | 2.884 | 0.40 | 3.189 | 0.42 | 0.034 | 0.009 |
| 24 | 4, 5 | 3.160 | 0.35 | 3.505 | 0.23 | 0.029 | 0.006 |
| 28 | 4, 6 | 3.089 | 0.37 | 3.738 | 0.45 | 0.035 | 0.010 |
| 32 | 4, 6 | 2.982 | 0.78 | 3.615 | 0.82 | 0.031 | 0.018 |

bw_min_mhz is 2.884 (spread 0.40%), bw_max_mhz 3.738 (0.45%) and peaking_db 0.035 (0.003 dB).
The other corners were not run on the one-pair gmprop. On the clean-clone run's saved ss_hot and
ff_cold parameters of the old gmprop (python3 -m model, 2026-12-23) the largest bandwidth spread of
a read was 3.1% at ss_hot and 7.5% at ff_cold (N = 16, TRIM 2), where one record's point at
2.5 MHz read 0.28 dB above the other three. Eight records of that read put the point's scatter at
0.10 dB rms against 0.01 to 0.04 dB at its neighbours, so a spread near 5% can still come from
one point of one record. ss_hot's peaking read 1.92 dB (spread 0.71 dB) at N = 16, at 18 MHz, the
old gmprop's resonance again.

The model's own CPU at tt was 0.98 of the bench's 6.12 CPU-minutes (simulation 5.14). On the
clean-clone run's saved tt parameters the whole model took 0.563 CPU-minutes before this change
and 1.203 after, and on the parameters of the failure 0.611 and 0.947. The difference is gmprop's
convolution: its step over 100 ns took 240 taps a substep, the one-pair gmprop's over 10 ns takes
24 (doc/notes/model-gmprop-trim.md).

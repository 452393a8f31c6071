# Model bench: the bias-after-rails runs stop at ss_hot at most bands

## What failed

A check of the model bench's MOS decks at ss_hot (band 3, code 32, schematic, 2026-12-22) stopped
in start_rails0 with 'timestep too small' at 68.1 ns in xring.xqdb, at the deck's fixed 3.2 ns
step. The bench had not met this stop in its own runs, which take the loop's band.

## Stop rates

The bias-after-rails run of benches/model/start.sp (rails ramped in either order, 800 ns, code 32)
ran at eight bands and both rail orders at each step below (ss_hot unless named, the corner's
header and netlist from signoff's run folder, schematic, 2026-12-22 and 23). The stops came at 66
to 74 ns, while the first div2's bias output (IBDV1) dips from 1.85 to 1.25 V and comes back, or at
254 to 258 ns, in xring.xqdb, xring.ebb, xring.nbb, xring.edf, xbias.xqv and tg3.

| step | runs (bands 0, 3, 4, 6, 8, 12, 16, 22, two orders) | stops | stopped at band (order) |
|---|---|---|---|
| 3.2 ns | 16 | 8 | 0 (0), 3 (0, 1), 8 (0, 1), 16 (0, 1), 22 (0) |
| 2.56 ns | 16 | 3 | 6 (1), 16 (0), 22 (0) |
| 2.048 ns | 16 | 1 | 0 (1) |
| 1.6384 ns | 16 | 3 | 0 (1), 3 (1), 12 (1) |
| 1.31 ns | 16 | 5 | 6 (0), 8 (0), 16 (0, 1), 22 (1) |
| 0.8 ns | 16 | 1 | 22 (0) |
| 0.64 ns | 16 | 0 | |
| 3.2 ns, tt | 16 | 0 | |
| 3.2 ns, ff_cold | 16 | 0 | |

Band 4, where 3.2 GHz lies at code 32 at ss_hot, ran at every step.

## Cause

Not found. The rate does not fall with the step, so the maximum step alone does not set it. The
runs meet a fast event during the bias's start (the divider's bias dip) on steps of a nanosecond
and more, and as in the other HBT decks a step that fails to converge there is not recovered by a
smaller one.

## Fix

The deck's step at ss_hot is 0.64 ns, 0.8 of the smallest step at which it stopped there, and ran
its sixteen runs without a stop. A run there costs about 12 CPU-seconds in place of 7. tt and
ff_cold keep 3.2 ns. Since the rate showed no trend with the step, a stop may still come at another
band or after a change of any block: the deck itself (start.sp) needs a start that carries the run
through the divider's start, judged by a stop rate over bands at ss_hot.

## At tt after the new gmprop, pulse and div48

With the new gmprop, a smaller leak and pulse and div48 with fewer devices, the rails-in-order run
(start_rails1) stopped at tt at its 3.2 ns step ('timestep too small' at 138.76 ns in cml2cmos's
input npn, model bench, tt, schematic, 2026-12-23). tt now takes ss_hot's 0.64 ns, which ran 16
runs there without a stop; no stop rate at tt was measured at 0.64 ns.

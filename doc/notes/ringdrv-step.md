# ringdrv: the 1.6 GHz run stops at a 12.5 ps step at tt

What failed: the first ringdrv deck ran each rate at a fiftieth of its target period. At 1.6 GHz
(band 44, code 32, 12.5 ps) the transient stopped at 3.762 ns with "timestep too small" in
xring.xqst, the ring's steering tail, at tt (bench ringdrv, schematic, 2026-12-20). Five of the ten
mismatch samples of that first run stopped the same way in xqst at bands 41 to 44, between 0.34 and
5.9 ns. Every 3.2 GHz run (6.25 ps) went through.

Cause: not isolated. It is the same stop as at ss_hot (doc/notes/ring-ss-hot-stop.md), in the same
device, here at 27 C. It depends on the step alone: the same point, same deck and same operating
point ran to its end at 10 ps (594 time points) and stopped at 12.5 ps every time.

Fix: the deck's step is a fiftieth of the period and at most 10 ps, as in the ring bench, so the
1.6 GHz run takes 62.5 steps a cycle. That costs about 3 CPU-seconds a run. A stop under signoff
voids the run, since signoff reads 'Timestep too small' in the log as an error, so the deck can't
retry a stopped run on a finer step the way the ring bench does.

## ss_hot

With the bias block as it stood before its Vbe / R unit for the 2.5 V CML blocks, every ss_hot run
stopped (bench ringdrv, schematic, 2026-12-20): the nominal run at 1.384 ns of the 3.2 GHz rate
(band 3, 6.25 ps) in xring.xqst and at 1.172 ns of the 1.6 GHz rate (band 34, 10 ps) in
xring.xs1.xq1, and the first four mismatch samples in both rates, between 0.33 and 2.28 ns, in
xring.xqst, the ring pairs and once in the first div2's tail. These are the ring's 125 C stops
(doc/notes/ring-ss-hot-stop.md). With the bias block's Vbe / R unit in place the nominal ss_hot run
went through, and so did nine of ten samples; sample 8 found no operating point ('Transient op
failed, timestep too small'). The deck ends a run at its first stopped transient, with its CPU
time, in place of running the other rate for nothing.

# ring bench: transients stop with "timestep too small"

What failed: the first run of the standalone ring bench (benches/ring.py, tt, 2026-12-20, schematic)
stopped at band 8, code 0: "timestep too small" at 69 ps, trouble with the internal node of a
band-bank cap_cmim (xband2.xb5.xcp.1), with KLU. With vntol and abstol loosened (below) that point
ran, but the next run stopped 9 of 70 points in the same way, at 1.4 to 2.3 ns, most often at an
npn13G2 of the first div2 (xdv1.xqdm1, xqdm2, xqds2), once at the ring's steering tail (xring.xqst);
one point stopped again when rerun at 0.9 of the step. The log of every point, good or bad, shows
"The temperature limiting function received NaN".

Cause: drv's four npn13G2 instances run with the kit's self-heating node (selft=1). The NaN arises in
the operating point and leaves the Newton iteration fragile for the rest of the run, so that
whichever device is switching hardest (the divider at its first toggles) stops it. The ring, the
buffers and the dividers already run with selft=0. A scratch copy of the netlist with selft=0 on
drv's four devices ran band 28, code 0 (which had failed twice) with no NaN and no stop.

Fix: in the bench, a point that stops with "timestep too small" is run again at 0.9, 0.8 and 1.1 of
its step (and 0.95 at the last); the bench prints the count as retries and counts their CPU time. The bench uses drv as it
stands. The lasting fix is selft=0 on drv's npn13G2 (a few mV of Vbe, as in
doc/notes/div-selfheat-nan.md), which belongs to that block.

At ss_hot (2026-12-20) the stops come far more often and have a second cause. 19 of the first 25
runs stopped, now at the ring's own npn13G2 (xring.xs1.xq1, xs3.xq4, xqst, xqdb) between 0.2 and
1.6 ns, and band 1, code 0 stopped at all five steps, which ended the run with no figure. A
diagnosis run outside signoff with selft=0 also on drv cleared every NaN but not the stops (14 of 20
runs). Band 0, code 0 at ss_hot still stopped at xring.xqst with the sparse solver instead of KLU,
with gear instead of trap, with no start-up kick, with the ring's npn13G2 back at selft=1, and with
the dummy taps' gate devices taken out. This is the stop that ended the loop's slice at ss_hot
(xtop.xring.xqst); selft=0 alone does not clear it, and its cause is still open. At ff_cold no run
stopped.

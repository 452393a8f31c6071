# cmp bench: trap stalled when the sample nodes had a huge off-resistance

What failed: with the sample nodes' window switch given an off-resistance of 1 Tohm (an ngspice
sw model first, a smooth B-source conductance later; 1 Gohm too), the transient under
method=trap stalled at a PWL step of the dv sources (time step collapsing to 5e-24 s at 32 ns in
one run, an endless crawl at 52 ns in another). Gear got through; so did trap with xmu=0.45.

Cause: a step on an ideal source feeding a 50 fF node only through a 1e-9..1e-12 S conductance;
trap's error control on that node does not settle (not traced further). It is in the bench's
stimulus, not in the block: the block runs through the same steps once the conductance is gone.

Fix: the window switch is a smooth conductance 2 mS x v(win), exactly zero when open, and the
node's DC path is the detector's own leak, 80 kohm to VCM (tau 4 ns), as in ccspd.

# cmlbuf, div2: ripple on the tail-base node

What failed: in a tt transient of cmlbuf -> div2 at 3.2 GHz (scratch deck), the npn mirror's base
node nb rippled 90 mV p-p in cmlbuf and 60 mV p-p in div2. With 0.3 V (cmlbuf) or 0.2 V (div2) of
emitter degeneration that modulates the tail currents by tens of percent at 2 f.

Cause: the pair's common emitter (tail collector) swings at twice the clock rate and couples into
the tail bases through the Nx=10 tails' Cbc; nb is driven only by the emitter of the follower
that supplies the tails' base current (about 1 kohm at 27 uA).

Fix: a cap_cmim of 15u x 15u (340 fF) from nb to VSS in both blocks: ripple 9 mV (cmlbuf) and
19 mV (div2). A 10% IB step then settles monotonically (no ringing in the follower's loop).

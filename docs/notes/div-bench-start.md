# div bench: deterministic start and the transient operating point

What failed: (1) `.ic v(xd1.mp)=... v(xd1.mn)=...` (and later one node per div2) to start the
CML dividers: with the whole chain and two div48 in the deck the transient operating point failed
(gmin and source stepping both failed, "timestep too small"); in smaller decks it converged but
the node did not hold the .ic value. (2) The chain run stopped with "timestep too small" (7.5e-24 s, reported at an npn13G2
instance of cmlbuf or div2) at 21.75 ns, then 51.75 ns, then 3.3 ns as the deck changed.

Cause: (1) a CML divider's DC point with a balanced clock is the symmetric, metastable state; the
forced asymmetric node fights the rest of the loop in the operating point. (2) Trap's step control with a 6 ps maximum step: a scratch deck of
cmlbuf -> div2 alone (3.2 GHz, tt) stalls the same way with `tran 6p` and runs clean with 5p or 4p
(and with the 4 to 2.5 ps steps of the faster sweep runs); the circuit is not oscillating (the bias
nodes settle monotonically after a 10% IB step).

Fix: (1) no .ic on the dividers; a 50 uA, 100 ps current kick into each div2's QP at 50 ps breaks
the symmetry (as noise does in silicon). div48's flip-flops keep their .ic, which converges.
(2) the 3.2 GHz run uses 5 ps (62 steps a cycle); the parked test clock's period is also
made 1 s (param fckx) so it adds no breakpoints.

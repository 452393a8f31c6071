# div bench: deterministic start and the transient operating point

What failed: (1) `.ic v(xd1.mp)=... v(xd1.mn)=...` (and later one node per div2) to start the
CML dividers: with the whole chain and two div48 in the deck the transient operating point failed
(gmin and source stepping both failed, "timestep too small"); in smaller decks it converged but
the node did not hold the .ic value. (2) The chain run stopped with "timestep too small" (7.5e-24 s, reported at an npn13G2
instance of cmlbuf or div2) at 21.75 ns, then 51.75 ns, then 3.3 ns as the deck changed.

Cause: (1) not settled. A CML divider's DC point with a balanced clock is the symmetric,
metastable state, which a forced node fights; the npn self-heating NaN found later (2) may have
been the real reason. The .ic start was not retried after selft=0. (2) Not the step: the npn13G2 self-heating evaluation returning NaN, see
doc/notes/div-selfheat-nan.md (a 6 ps step only made it show sooner).

Fix: (1) no .ic on the dividers; a 50 uA, 100 ps current kick into each div2's QP at 50 ps breaks
the symmetry (as noise does in silicon). div48's flip-flops keep their .ic, which converges.
(2) selft=0 on the chain's npn13G2 (div-selfheat-nan.md); the 3.2 GHz run uses 5 ps steps
(62 a cycle), and the parked test clock's period is 1 s (param fckx) so it adds no breakpoints.

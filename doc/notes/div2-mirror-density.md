# div2: tail ratio moved with IB

What failed: the first div2 mirrored IB into an Nx=1 npn diode at 50 uA and ran the 1 mA tails in
Nx=5 (200 uA per Nx), with 0.2 V of emitter degeneration. In a tt transient of cmlbuf -> div2 ->
div2 the first div2's tails read 0.95 mA (target 1.0) and the second's 0.52 mA (target 0.6): the
ratio to IB was 19 at IB = 50 uA but 17 at IB = 30 uA.

Cause: the 4:1 density step adds Vt ln 4 = 36 mV to the diode's side. It is a fixed voltage, while
the degeneration drop scales with IB, so the ratio depends on the current (and on temperature).

Fix: equal emitter density everywhere in the mirror: the hv PMOS copies 2 x IB into the Nx=1 diode
(100 uA per Nx), tails are Nx=10 at 21 x IB, clock followers Nx=2 at 4 x IB, all with 0.2 V of
degeneration. Result (tt, same deck): 1.03 and 0.62 mA tails, the same ratio at both IB. The
cmlbuf got the same treatment (Nx=10 tail, 2 x IB diode).

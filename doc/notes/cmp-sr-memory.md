# cmp: SR latch load gave the StrongARM a memory of the last decision

What failed: in the first tt run of benches/blocks/cmp_tb.sp, DEC stayed low for dv = +5 mV
(StrongARM decided LP low although OPP was 15 mV above OPN at its input).

Cause: LN/LP drove the top NMOS of each NAND stack. With the latch holding Q = 0, the LN-side
NMOS had its channel tied to VSS through the on bottom device, while on the LP side the stack was
open: the two StrongARM outputs saw gate loads differing by about 1 fF of 5, a load imbalance
worth tens of mV of latch offset, in the direction that repeats the held decision.

Fix: LN and LP drive the bottom NMOS of each stack (source at VSS), whose gate capacitance does
not depend on the held state; the output inverter on QB is matched by a dummy inverter on Q.
After the fix the tt bench decides every step from 5 mV down to 0.02 mV, alternating in sign.

# Loop bench: slow nodes started from a slow run, and the creep that stays

## What failed

Every transistor run of the loop bench sat 0.4 to 1 MHz off 3.2 GHz (f_lock 3.20099 GHz at tt,
3.20036 at ss_hot, 3.2006 at ff_cold; loop bench, clean-clone signoff run, 2026-12-21), and the
proportional path held the offset at the edge of its hold range (doc/notes/loop-ss-hot-correction.md).
The preset read the ring 7 to 12 ns after its operating point, while the ring was still moving
by about 2 MHz.

## Where the movement comes from

One preset run at tt (band 11, code 37, PDEN low, RCBYP high) was carried on to 80 ns at 6.25 ps
with the candidate slow nodes written beside it, and the same deck was then run with more blocks
taken from their stand-ins (loop deck, tt, schematic before the CML and idac changes of the same
day, 2026-12-21). The table below gives the ring's frequency over 5 ns windows.

| run | 7 to 12 ns | 12 to 17 | 17 to 22 | 22 to 27 | 27 to 32 | 37 to 42 | 52 to 57 |
|---|---|---|---|---|---|---|---|
| every block on transistors, GHz | 3.20004 | 3.20090 | 3.20146 | 3.20179 | 3.20207 | 3.20213 | 3.20169 |
| refrx, pulse, cmp, cml2cmos, div48 as stand-ins | 3.20097 | 3.20207 | 3.20264 | 3.20296 | 3.20318 | 3.20326 | |
| and gmprop and idac (an ideal sink) | 3.17849 | 3.17986 | 3.18017 | 3.18035 | 3.18039 | | |
| and bias and ccspd | 3.35713 | 3.35805 | 3.35836 | 3.35849 | 3.35848 | | |

With every block on transistors CTRL's sink rose 0.33 uA from 7 to 32 ns at the fixed code and
fell back 0.24 uA by 57 ns, and CTRL followed it by under 1 mV. With an ideal sink the ring still
moved 1.9 MHz, most of it with a time constant of about 5 ns, so most of the movement is in the
ring and its loads.

Every node of the third run was written and its mean compared over 7 to 12 and 25 to 35 ns. The
references with their large resistors and capacitors (the ring's VBF, VBL, NBB, NVD, NVC, bias
VCM, cmp VCAS, the CML blocks' NB, drv BT, idac G2) moved by under 0.6 mV after 7 ns, the band
banks' floating switch nodes by 3 to 12 mV within the first 7 ns and then within about 3 mV, the
divider's levels by 1 to 3 mV. The detector's switch nodes, which float while PDEN is low, drifted
20 to 48 mV (XPP, XPN, XNP, XNN), and the sample nodes, which share charge with them at every
window, moved by 2 to 7 mV. No single node explains the 1.9 MHz.

## Fix

A slow run, the whole deck with refrx, pulse, cmp, cml2cmos and div48 taken from their stand-ins
(none of them holds a slow node), PDEN low and RCBYP high, runs 30 ns at the ring deck's code and
gives each slow node's mean over its last 4 ns (SLOW_NODES in benches/loop.py). The nodes that
float behind large resistors (the band banks' switch nodes, the detector's and the dummy taps'
coupled gates, the detector's switch nodes, VCM) are held there by .ic in the preset runs. Every
later run (settle, slice, transistors, spur, and the agree bench's step run) holds them and the
sample nodes at the preset's final values, interpolated to the start code k + F, with the DAC's RC
as before. Each run measures every slow node at t = 0 and fails where a held node is more than
1 mV off its start value, or a checked one more than 3 mV.

The references that followers drive (VBF, VBL, NBB, NVD, NVC, the duty loop's OA and ND) are only
checked. A first form held them too: at ff_cold the preset run at code 34, held at the slow run's
values from code 33, started the ring in a mode near 4.48 GHz with 0.15 V of swing and VBL fallen
from 0.831 to 0.713 V (loop bench, ff_cold, 2026-12-21).

## What stays

The slow run at tt (band 9, code 28, after the CML and idac changes) still moved from 3.2233 GHz
(10 to 14 ns) to 3.2254 GHz (26 to 30 ns) with the slow nodes free, while CTRL's sink rose 0.3 uA.
The preset runs, held, ring by +/-8 MHz with a period near 5 ns over their first 10 ns (code 28:
3.203, 3.227, 3.238, 3.233, 3.225, 3.223 GHz in 2 ns windows from 1 ns), and the preset reads the
last 5 ns of that. Holding the slow nodes does not take out the ring's own start-up, so the start
code still carries the error of a frequency read before the ring has settled.

## The run at tt after the change

The whole bench at tt (TARCS_WORKERS=2, schematic after the CML and idac changes, 2026-12-21)
held every slow node within 0.001 mV and checked the references within 0.34 mV at t = 0 in the
transistor run. The preset put 3.2 GHz at code 24.2751 of band 9 (3.19785 and 3.20566 GHz at codes
24 and 25, read over 7 to 12 ns), but the ring at code 24 read 3.17407, 3.19857, 3.20789, 3.20208,
3.19549 and 3.19281 GHz in 2 ns windows from 1 ns: a start-up swing of about 8 MHz with a period
near 8 ns, which the 5 ns window reads about 2 to 3 MHz high. The transistor run then held the ring
near 3.199 GHz with SP - SN rising from +96 to +209 mV over ten cycles and the sink 1.2 uA above its
start: f_lock 3.19898 GHz, correction -43.51 degrees (the phase slid away), count_err -0.0034,
power 48.45 mW, start DAC -0.0025 cell, no cell moved. The settling run failed its start check on
the duty loop's ND (5.1 mV, with drv behavioural), which the next change fixed by leaving the duty
loop's nodes with drv. The spur run was stopped by hand.

So f_lock is still about 1 MHz off at tt, now low. The preset's frequency has to be read on a ring
that has finished its start-up swing: a longer preset window, or a ring started from a running
state, is the next attempt. Not run: ss_hot and ff_cold.

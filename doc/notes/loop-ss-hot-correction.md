# Loop bench: the transistor run's ring is off 3.2 GHz by about 1 MHz

## What failed

The transistor run at ss_hot moved the ring's phase 45.8 degrees away from its start in ten
cycles while the count held, and the ring ran 1.1 MHz slow over the last 8 cycles (f_lock_ghz
3.19888), though the preset had put it at 3.2000 GHz (loop bench, ss_hot, schematic,
2026-12-20). The same offset appears with the other sign at tt and ff_cold after the preset
change in doc/notes/loop-ff-cold-start-check.md (loop bench, schematic, 2026-12-21).

| corner | preset_code | slice_start_ghz | f_lock_ghz | correction_deg |
|---|---|---|---|---|
| tt | 37.0014 | 3.20206 | 3.20099 | 50.91 |
| ff_cold | 30.1333 | 3.20098 | 3.2006 | 41.40 |

The ss_hot row was not run again.

## Cause

The preset reads the ring's frequency 7 to 12 ns after the operating point, and the ring has
not settled there. One preset run at tt (band 11, code 37, PDEN low, the whole transistor deck)
was carried on to 42 ns by hand. Its frequency rings by about +/-12 MHz with a period near 5 ns
over the first 10 ns, and the ringing is within 1 MHz by 15 ns. Over 5 ns windows the frequency then
still creeps up, as the table below shows. CTRL's sink rose 0.39 uA (0.09 cell) from 10 to 40 ns
at the fixed code, which accounts for about 0.65 MHz. The rest comes from the ring and its loads.

| window, ns | 7 to 12 | 12 to 17 | 17 to 22 | 22 to 27 | 27 to 32 | 32 to 37 | 37 to 42 |
|---|---|---|---|---|---|---|---|
| f, GHz | 3.19999 | 3.20097 | 3.20156 | 3.20187 | 3.20205 | 3.20219 | 3.20226 |

So the code that the preset puts at 3.2 GHz runs the ring about 2 MHz fast once it has settled
at tt. The transistor run starts from the operating point too, and its last 8 cycles (from about
30 ns on) see the settled ring. The integral path moves about 0.4 kHz a decision and cannot take
out 1 to 2 MHz in ten cycles, so the proportional path holds it at a phase offset, which is what
correction_deg reads beside the 20 degrees it is meant to show. The sign and size of the creep at
ss_hot have not been measured. The earlier stepped preset read its later codes 15 to 40 ns after
the operating point, but each after a code step whose own drift it also carried.

## Fix

First attempt (2026-12-21): the slow nodes started from a slow run and checked at t = 0
(doc/notes/loop-slow-nodes.md). It left f_lock 3.19898 GHz at tt, about 1 MHz low, because the
preset reads the ring during its own start-up swing. Earlier ideas, still open: take the preset's frequency in a window after the ring has settled (about
30 to 40 ns from the operating point), which costs about 25 ns more a code run, or start the
transistor runs from a state that has run as long as the preset's window. The sink's creep at a
fixed code belongs to idac and bias (the architecture's limit for the DAC's drift is 0.1 cell).

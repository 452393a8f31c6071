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

## Attempt 2: the ring started mid-swing (2026-12-22)

After the first attempt, the clean-clone run of commit 0debd5d still read f_lock 3.19875 GHz at tt,
3.18639 at ss_hot and 3.20078 at ff_cold, with corrections of -52.5, -490.1 and +46.2 degrees.
Its own runs at ss_hot show why. At a fixed sink the ring ran at 3.155 GHz in its first 2 ns after
the operating point, 3.200 at 6.5 ns and 3.185 by 15 ns (2 ns windows, preset and transistor runs
of that clean-clone run), so the preset, which reads the 5 ns before the second reference edge
(7 to 12 ns), put 3.2 GHz at code 28.42 where the settled ring needed about 30.4. The slow nodes
start settled; the ring itself started at no swing from its operating point, and its amplitude and
the stages' emitter followers took 15 ns to settle.

Every run after the slow run now starts the ring's seven swinging follower outputs (each stage's
two and the dummy stage's) at one instant of the slow run's end, by .ic (loop.SNAPSHOT_NETS), and
holds the duty loop's integrator and the dummy taps' local 1.2 V and 0.6 V at their means, since
the operating point with the ring mid-swing would otherwise rail the first and leave the second
8.3 mV off (slice, ss_hot). Three other forms failed on the way (preset runs by hand, 2026-12-22):
forcing every net of the ring and its band banks, the stage outputs included, left the operating
point at ff_cold without a solution (gmin and source stepping failed); forcing the stage outputs
alone did too; and forcing the followers with the ring's references held as well started the code
above the slow run's at 3.65 to 4.33 GHz at tt and 3.41 to 4.02 at ss_hot, a mode of its own.

The preset runs with the followers started and the duty loop's nodes held (by hand, before the
dummy taps' nodes were held too, which only the later runs' start check needed; 2 ns windows from
0.5 ns, GHz):

| corner, code | 0.5 | 2.5 | 4.5 | 6.5 | 8.5 | 10.5 |
|---|---|---|---|---|---|---|
| tt, 24 | 3.1876 | 3.1911 | 3.1947 | 3.1958 | 3.1953 | 3.1947 |
| tt, 25 | 3.1951 | 3.1987 | 3.2023 | 3.2033 | 3.2028 | 3.2021 |
| ss_hot, 28 | 3.1796 | 3.1807 | 3.1831 | 3.1851 | 3.1858 | 3.1857 |
| ss_hot, 29 | 3.1854 | 3.1866 | 3.1891 | 3.1912 | 3.1918 | 3.1917 |
| ff_cold, 29 | 3.1874 | 3.1949 | 3.1963 | 3.1949 | 3.1941 | 3.1941 |
| ff_cold, 30 | 3.1959 | 3.2035 | 3.2049 | 3.2034 | 3.2026 | 3.2027 |

The ring now starts about a code low and is within 0.5 MHz of its settled frequency from 6 ns
on; the same run at ss_hot from the operating point had swung by 45 MHz. The loop deck's margin over
the ring deck (loop.LOOP_DECK_FAST) moved with it: 3.2 GHz lies at codes 24.67, about 30.4 and
29.69.

With the form that the bench now runs, the loop bench by hand (2026-12-22, schematic, commit
b5c9082's code, transistor runs only) read:

| corner | preset_code | f_lock_ghz | correction_deg | count_err |
|---|---|---|---|---|
| tt | 24.6063 | 3.20042 | +10.16 | 0.0013 |
| ss_hot | 30.5977 | 3.20028 | +2.53 | 0.0006 |
| ff_cold | 29.6694 | 3.20047 | +24.12 | 0.0020 |

Every correction now has the sign of the 20 degrees that the run starts off, and the ring stays
within 0.5 MHz of 3.2 GHz at every corner, down from 1.25, 13.6 and 0.78 MHz. f_lock still misses
its 0.2 MHz: it is read over the run's last 8 cycles, while the loop is still taking out the start's
phase error (at tt the phase moved from 178.1 to 167.0 degrees over them, 0.39 MHz of it), so the
figure carries the correction itself. The clean-clone run's figures are in signoff/pending.

## Attempt 3: f_lock read after the correction (2026-12-22)

f_lock now comes from the step run that the loop and agree benches share (from lock, a 10-degree
reference step at the third edge, 16 cycles; doc/notes/loop-agree-shared-step.md), read over its
last 8 cycles, when the step is mostly taken out: 3.19998, 3.19990 and 3.20005 GHz at tt, ss_hot
and ff_cold, with corrections of +8.87, +10.39 and +0.20 degrees, the right sign (clean-clone run
of .ci/run of commit 4467067, 2026-12-22, schematic, stopped in its fault phase). f_lock is within
0.2 MHz of 3.2 GHz at every corner, and the pending row is closed.

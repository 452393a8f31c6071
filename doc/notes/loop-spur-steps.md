# Loop bench: the spur run's fine steps came from breakpoints

## What failed

The spur run was meant to take its last cycles at 200 steps a ring cycle after 50 steps before
them. It did so with a pulse source whose corners put a breakpoint every quarter of the coarse
step. At tt that run took over 35 minutes for 4 reference cycles under load (loop bench, run spur,
2026-12-20), longer than the whole run at a uniform fine step would.

## Cause

ngspice restarts the integration at first order after every breakpoint, so with trap each of those
steps was a backward Euler step: slow, and damping for an oscillator whose phase modulation is the
very figure taken.

## Fix

The spur run uses 200 steps a ring cycle from t = 0 (three reference cycles, the spur fitted over
the last two, 66 ring crossings). No deck of the bench uses breakpoints now. Its slice still runs at
50 steps, so the ring reaches the first sampling edge a few degrees from the lock point (trap's
frequency error differs by about 0.1% between the two steps).

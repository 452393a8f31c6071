# Loop bench: the preset's second run missed 3.2 GHz

## What failed

In a clean-clone run of .ci/run at tt (2026-12-20) the loop bench stopped in its preset: the ring
bench's band rule gave band 11, code 32.9, the whole transistor deck ran 3.165 to 3.180 GHz at
codes 32 to 34, and the second run, at the two codes that their slope pointed at (36 and 37),
read 3.1916 and 3.1997 GHz: 3.2 GHz lay 0.04 code above the pair.

## Cause

Two things. The ring bench measures three periods early in the ring's start-up and reads 0.5 to
1% high against the loop deck's settled frequency (about four codes here). And each preset point
counted whatever number of periods fell in its 5 ns window, while the dividers load the ring with
a pattern that repeats every two and four ring periods, which moved single points by about 1 MHz
and the slope with them.

## Fix

Each preset frequency is taken over a whole multiple of four periods, the second run steps four
codes around the slope's point, and a target still outside the measured codes by at most one code
is reached along the nearest pair's slope (printed as a note). The next clean-clone run found the
pair at codes 37 and 38 (preset_code 37.04). The ring bench's start-up error stays open
(signoff/pending: ring-bench-startup).

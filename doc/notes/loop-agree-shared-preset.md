# Loop and agree benches: one preset a corner

## What failed

The clean-clone runs of .ci/run of 2026-12-22 spent about 13.5 CPU-minutes a corner twice on the
same runs: the loop bench and the agree bench each ran the preset (the ring deck's lock point, the
slow run, the operating point and the two preset codes) on the same deck, netlist and corner, and
got the same figures (preset_code 24.2164 at tt in both, clean-clone run of commit 0debd5d). Over
three corners that is about 41 of the run's 575.5 CPU-minutes, against a budget of 360.

## Cause

The two benches are separate commands under signoff, which runs them side by side and knows
nothing of what one could take from the other; each built its start state on its own.

## Fix

The preset runs once a corner. Loop.preset (benches/loop.py) takes a key of everything that the
preset's runs read: the corner's header, the netlist less its comment lines (signoff names the
bench there), every source and deck file under benches/, blocks/ and rtl/, and the design-aid
arguments. The first bench to reach its preset at a corner takes a lock on build/preset/CORNER-KEY,
runs the preset, and leaves its results there (band, codes, the two points, the start state, the
ring's snapshot, the nodeset, the window's centre and the preset's figures less its CPU); the other
waits on the lock, holding no ngspice permit, and takes them, printing preset_shared = 1 and a
note that names the bench and folder that ran them. A preset that fails leaves nothing, so the
other bench then runs it on its own and fails in the same way, as before. Any change to a block,
a deck or a bench gives a new key; a fault's copy of the project has its own build folder and, with
its patch, its own key. tests/test_loop.py covers the sharing, a changed netlist or corner, a
failed preset and a garbled file.

The saving is the preset's CPU at each corner in whichever bench comes second, about 13.5
CPU-minutes (9 for the preset pair, 2.8 for the slow run, 1.9 for the ring deck's points); the
figures of the clean-clone run that follows this change are in README and signoff/pending.

## Removed (2026-12-23)

The sharing described here was taken out: benches share no results, so the loop bench runs its
own preset, block runs and step run at each corner, and the agree bench is gone. The loop bench's
step run gives both its own figures and loop.step_err_pct (doc/notes/agree-step.md, attempt 4).

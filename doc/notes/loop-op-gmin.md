# loop: every whole-deck operating point fell into gmin stepping

## What failed

The whole transistor deck's operating point took about 48 CPU-seconds at tt, as much as 4 ns of
its transient, in every run of the loop and agree benches (slow, preset, slice, transistors, spur
and step). The log of each run shows "Starting dynamic gmin stepping".

## Cause

ngspice's first Newton solve from zero fails on the whole deck, so it falls back to dynamic gmin
stepping: 684 iterations at tt against about 4 for a transient step, and each such iteration cost
about 69 ms against 14 ms in the transient, since a linked-list search in the sparse matrix
(found with perf on the stripped binary) dominates it. The ring deck's nodeset, which the runs
carried, covers only the instances that both decks share.

## Fix

An op run (the whole deck at the preset's first code, PDEN low, RCBYP high, one 5 ps step) goes
beside the slow run. Its wrnodev file gives every node's value, and every later run takes them as
its nodeset, less the nodes of blocks that the run takes from stand-ins. The .ic nodes of the start
state still win where both name a node. On the saved deck the nodeset's operating point equals
the one found by gmin stepping to every printed digit (56 slow nodes), and a run with RCBYP
changed still converged in 24 iterations.

| Run (loop bench, tt, 2026-12-21, schematic) | before | after |
|---|---|---|
| operating point of a whole-deck run | 684 iterations, about 48 CPU-s | 24 to 48 iterations, about 4 CPU-s |
| preset: ring points, slow, op and four code runs | 27.3 CPU-min | 16.9 CPU-min |
| preset codes 28, 29, 24, 25 | 3.22864, 3.23617, 3.19785, 3.20566 GHz | 3.2286, 3.2362, 3.1978, 3.2057 GHz |

## At ss_hot and ff_cold

At ss_hot no nodeset starts Newton's method: the npn13G2's inner collector node, which no nodeset
reaches, stalls it at 125 C (doc/notes/ring-op-gmin.md), and while a nodeset is held, ngspice
searches the matrix for each of its nodes at every iteration, which is what made the gmin steps
above five times dearer than a transient iteration. One-step runs of the whole deck (agree bench's
op and slow folders by hand, 2026-12-21, schematic) gave:

| Corner, run | nodeset | start | CPU s |
|---|---|---|---:|
| ss_hot, op | the ring deck's (360 nodes) | Newton, then gmin stepping | 96.5 |
| ss_hot, op | the op run's (1060 nodes) | Newton, then gmin stepping | 160.9 |
| ss_hot, op | none | Newton, then gmin stepping | 28.0 |
| ss_hot, op | none, .options noopiter | gmin stepping | 24.7 |
| ss_hot, slow (stand-ins) | none, .options noopiter | gmin stepping | 13.7 |
| tt, op | none, .options noopiter | gmin stepping | 24.1 |
| ff_cold, op | none, .options noopiter | gmin stepping | 23.5 |

Every start gave the same operating point (the 56 slow nodes at t = 0 equal to 1e-16 V). At
ff_cold one of the two first preset codes still stepped gmin from the op run's nodes. So only tt
takes the op run's nodes; every other run, and every run before the op run's nodes exist, goes
straight to gmin stepping with no nodeset. The ring deck's nodeset, which the whole-deck runs had
carried since the first loop for the bias's Vbe / R unit at ss_hot, is no longer needed there.

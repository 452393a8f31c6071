# Model and agree benches: one set of block runs a corner

## What failed

The agree bench ran its own block runs at each corner for the model that it compares with the
transistor loop: the impulse-sensitivity deck (10 kicks and CTRL's 25 ns step window, at the loop
preset's band and code), gmprop's DC, AC and step decks, the comparator and the detector's ten
phases. The model bench runs the same decks at the same corner for its own fit (the kick deck with
20 kicks, at the band nearest 3.2 GHz at code 32). In the clean-clone run of commit 3f036ec the
agree bench spent about 9 to 12 CPU-minutes a corner on them beside its step run, against a budget
of 360 CPU-minutes that the run missed by 176.

## Fix

The agree bench takes the model bench's block runs. benches/model.py's shared_measure runs the
whole of the model bench's measurements (measure) once a corner under a lock on
build/fit/CORNER-KEY, the key of spice.input_key (the corner's header, the netlist less its
comments, every bench, deck and block file), and leaves their fields and printed readings there; the
other bench waits on the lock, holding no ngspice permit, and takes them, printing fit_shared = 1
and a note naming the bench and folder that ran them. Runs with an error leave nothing, so the
other bench then runs them and fails in the same way. The agree bench's model keeps the preset's two
ring points, the preset's DAC cell and the neutral noise, drift and start-up fields that it had;
from the model bench it takes the detector's S-curve, leak, window and kick, gmprop's Gm, offset,
curve and step response, the comparator's offset, the ring's kick sensitivity and CTRL's pole.

So the agree bench's model now reads:

- the kick sensitivity and CTRL's pole at the model bench's point (the band nearest 3.2 GHz at code
  32, 20 kicks) in place of the preset's band and code with 10 kicks;
- gmprop's step response at TRIM 7 (the model bench's, the curve's trim), whose shape the model
  scales to the loop's TRIM 5, in place of a step at TRIM 5;
- the detector's runs at the model bench's CTRL voltage for that point.

A fault's copy of the project has its own build folder, so the model bench there runs its own
block runs, as before.

## Shown by

tests/test_model_bench.py covers the sharing, another corner or netlist, runs with an error and a
garbled file. By hand at tt (signoff sim, 4 workers a bench, 2026-12-22, schematic, every block):

- the agree bench reached the block runs first and ran them (about 12 CPU-minutes beside its step
  run; the bench took 39.14 CPU-minutes with its preset, 6.35, and the step run, 20.72); the model
  bench, started after, took them (fit_shared = 1, sim_cpu_min 0) and ran only the model, 3 CPU-
  minutes. Its figures equal those of its own block runs a run before, to every printed digit
  (bw_min 0.885602 MHz, bw_max 3.04538, peaking 1.78182 dB, jitter 9.791 ps, hold 2.26562 MHz,
  pden_step 0.219327 MHz, lock 30 us with 1 of 100 cold starts unlocked): the fields pass through
  JSON exactly.
- agree.step_err_pct read 381.92% with the model bench's block runs, against 395.11 with the
  agree bench's own (same transistor run, attempt 3's form; doc/notes/agree-step.md).

## A failure on the way

The first clean-clone run of .ci/run with the shared block runs (commit 4467067, 2026-12-22) failed
the agree bench at every corner after its step, with FileNotFoundError on fit/params.json: the
model bench had run the block runs first everywhere, so nothing had made the agree bench's fit
folder, where it saves the model's parameters. In the run by hand the agree bench had run them
itself. The bench now makes the folder before it saves. The run was stopped in its fault phase.

## Removed (2026-12-23)

The sharing described here was taken out: benches share no results, so the loop bench runs its
own preset, block runs and step run at each corner, and the agree bench is gone. The loop bench's
step run gives both its own figures and loop.step_err_pct (doc/notes/agree-step.md, attempt 4).

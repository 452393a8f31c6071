# Model bench under gmprop's doubled copy: a split line and the leak's interval

## What failed

With the planted fault tests/faults/gmprop_copy_ratio.patch (gmprop's output copy of side B drawn
whole, Gm about twice its design) the model bench exited 1 at ss_hot and ff_cold, so the fault's
catch was counted at tt alone. The control-current deck reported Gm for 15 of 16 trims. Once that
was mended, the same faulted run at ss_hot stopped on a negative leak time constant
(leak_tau_s = -126 ns).

## Cause

1. ngspice writes `echo` lines to stdout, which is buffered when it goes to a file, and its notes
   to stderr, which is not. Both went to one log. The nested Gm sweep does dynamic gmin stepping at
   most trim changes, on the real design too (22 times at tt), and a burst of its notes landed in
   the middle of `trim 4: gm = ...` (ss_hot) or `trim 12: gm = ...` (ff_cold) when the buffer was
   flushed there. The Gm values themselves were right.
2. The leak is read from the held difference 0.5 ns and 2.5 ns after the window closes. At ss_hot
   the window closes at 2.63 ns, so the second reading (5.13 ns) falls just after the 2 fC node
   step that the deck injects at 5.0 ns. The error follows the sign of the first run's held
   difference, which depends on the tap frequency. On the real design at ss_hot the difference was
   negative and the leak read 2.87 ns. Under the fault, gmprop's larger rest current moved the
   ring to 3.153 GHz, the difference came out positive (+0.20 V) and the leak read negative. The
   same tap settings on the real netlist give the same negative figure, so the fault does not
   cause it. At tt and ff_cold the second reading lies before the step.

## Fix

1. The runner sends ngspice's stderr to its own file (NAME.err beside NAME.log). Both files are
   searched for errors, and the figures are read from stdout, where no note can split a line.
2. Where 2.5 ns after the window reaches the node step, the leak's interval ends at the node
   measure's first reading (5 ns less a third of the ring period). An interval shorter than 1 ns is
   reported as an error. At tt and ff_cold nothing changes.

The first front run alone, at ss_hot with the fault's tap settings (3.153 GHz, schematic,
2026-12-21), now reads 7.32 ns on the real and the faulted netlist alike, where it read -126 ns.
The node capacitance, which takes the leak's decay out of its step, falls from 99 to 85 fF.

## Result

Under the fault the model bench now runs to its figures at ss_hot and ff_cold (model bench,
schematic, 2026-12-21), and bw_max is over its 6 MHz limit at every corner. The tt figure is from
the clean-clone signoff run, where the bench already ran at tt.

| Corner  | bw_max under the fault (MHz) | Leak (ns) |
|---------|-----------------------------:|----------:|
| tt      |                         8.86 |      6.14 |
| ss_hot  |                         7.48 |      7.32 |
| ff_cold |                         8.41 |      5.60 |

On the real design the Gm per trim, the pole and the offset are unchanged (ss_hot, all 16 trims
equal to the clean-clone run's to the printed digit). The leak at ss_hot rises from 2.87 to 7.28 ns
and the node capacitance falls from 106 to 86.5 fF, which moves the model's ss_hot rows as follows.

| Row              | Before | After |
|------------------|-------:|------:|
| bw_min_mhz       |   1.05 |  2.28 |
| bw_max_mhz       |   2.06 |  3.02 |
| peaking_db       |   2.68 |  1.39 |
| hold_mhz         |   0.84 |  1.62 |
| handover_err_mhz |   1.63 |  1.27 |
| jitter_ps        |  12.27 |  8.01 |

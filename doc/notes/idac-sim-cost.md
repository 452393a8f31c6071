# idac: seven devices a cell made the loop too slow to simulate

What failed: the first loop preset run (ring, bands, idac, gmprop, bias and the ring's taps at tt)
took 104 s for one 16 ns case; 32 bands would take 55 minutes, and the whole loop far more than the
30 minutes a corner that CI allows (design-review R8).

Cause: measured with ngspice's rusage on a 3 ns slice of that deck: 19.5 s of transient analysis, of
which 16.4 s is device loading; swapping idac for its behavioural stand-in cut it to 8.4 s. idac's
63 cells had seven MOS each (the logic's inverter, a second inverter for the true phase, the source
and a PMOS steering pair): 441 PSP instances, at about 13 us a device and Newton iteration.

Fix: a gate-switched cell of three devices: the logic's inverter drives the source's gate between
VDD12 (off) and the bias line VPB (on, its pull-down ends on VPB), and the source's drain stays on
the summing node X. VPB gets 2 pF of decoupling for the drivers' kicks. 189 devices in place of 441.

Later: the gate-switched cell kicked the shared bias line VPB at every turn-on and made the DAC's
output walk, which kept the loop from locking. It gave way to a five-device current-steering cell
(315 cell devices in place of 189); see doc/notes/idac-bias-kick.md.

Later still: the five-device cell's inverter was removed. The three-device cell (source and a PMOS
steering pair, steered by T against a static reference) leaves idac with 201 PSP devices where it
had 326; see doc/notes/idac-cell-cost.md.

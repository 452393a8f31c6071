# loop settle run: the loop slips once the detector is on

What failed: the loop bench's settle run at tt (ring and dividers behavioural, the ring fitted to
the transistor ring at the two DAC codes around 3.2 GHz and to its CTRL level; every other block on
transistors; signoff run signoff/tarcs.toml, clean clone, 2026-12-20): the ring's phase at the reference edges moved by
about 70 degrees a cycle (about 19 MHz) for all 35 cycles; wander over the last 20: 1231 degrees.
Before the detector was enabled, in the same deck, the fitted ring ran at 3.2000 GHz (the bench
checks it and moves the fit's fa by the difference: settle_ring2_ghz).

Earlier, without the CTRL-level fit, the same run slipped about 95 degrees a cycle (25 MHz): fitting
vc (the transistor ring's CTRL voltage, 1.43 V at tt) brought the free-running frequency right, but
not the locked one.

Cause: not isolated yet. With the ring behavioural, the frequency follows only the
current sunk from CTRL (gmprop and idac on transistors). The sampled voltage SP - SN swings about
+/-300 mV, beyond gmprop's linear +/-135 to 178 mV, but gmprop's Gm (about 6 uA/V at TRIM 9)
accounts for 2 to 3 MHz at most, not 19; the DAC code stayed at 29 to 29.4. To look at next: gmprop's
output (its quiescent current) against the detector's common mode, which moves by about 35 mV at
each window, and CTRL's current while the sampling switches kick; a run with gmprop's stand-in in
the settle deck would split the two.

Cause, found later: the DAC. Each gate-switched cell dumped its source's gate charge onto the
shared bias line VPB when it turned on, so the sigma-delta's turn-ons walked the DAC's output down
(doc/notes/idac-bias-kick.md), and the start code left the cells for the first 10 ns
(doc/notes/loop-start-state.md).

Fix: a current-steering DAC cell and a start state held from the operating point. The settling
run at tt then locked: start error 86.6 degrees, wander 9.7 degrees over the last 20 cycles,
integral pull 100% against a 0.5 MHz offset (loop bench, run settle, tt, 2026-12-20, schematic with
the ring and dividers behavioural).

# ring bench: the .ic start-up kick stopped every run at ss_hot

- What failed: ring_tb at ss_hot, first version: every transient's operating point failed
  ("timestep too small; trouble with xring.xqdb", the fixed npn reference diode), with KLU; without
  KLU too once the kick was set relative to {vdd25}. 1 of 67 runs failed the same way at ff_cold.
  The plain operating point (no .ic) converged at ss_hot with either solver.
- Cause: the .ic forcing of P1/N1 during the initial operating point (values near or above the ss
  rail of 2.375 V), at 125 C; not a fault of the circuit.
- Fix: the kick is a 24 fC current pulse (200 uA from N1 into P1 for 120 ps) in the bench, after a
  free operating point, in place of the .ic kick. The start-up skip (1.5 ns) holds.

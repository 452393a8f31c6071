# bias: the supply-ramp test did not exercise the start-up circuit

What failed: with the start-up's kick device (xms) removed, the bench's 1 us VDD12 ramp still
started the core (90 % at 1.83 us instead of 0.88 us; bench bias, tt, a scratch copy of the
schematic without xms). The ramp test alone would pass a bias with no start-up.

Cause: the ramp couples through the PMOS gate capacitance and junction leakage into NG, which
is enough to push the core off zero when the supply rises in 1 us.

Fix (bench): a second copy of the bias with VDD12 up and EN low (PG clamped to VDD12, NG and NB
to VSS: the zero-current state) until 0.5 us, then EN rising in 100 ps. Without xms the currents
stay at a few nA for 3.5 us (t_en_us fails to measure); with it they reach 90 % in 0.12 us at tt
(0.19 us ss_hot, 0.07 us ff_cold). The bench prints t_en_us beside t_start_us.

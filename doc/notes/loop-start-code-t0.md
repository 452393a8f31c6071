# loop: the start code left the DAC for about 8 ns at the start

What failed: the lock plot of the settle run at tt (clean-clone CI run) shows the DAC's cells at 15
(the cells tied on below the deck's window, plus one) from 1 ns, when the start pulse ends, to the
first reference edge near 9 ns; only then do the logic's cells arrive (29).

Cause: the logic loads its start code asynchronously while RST_N is low, but RST_N is low from
t = 0 and Icarus sees no falling edge, so the load never fires; the registers stay unknown until the
first clock. The OR that holds the start cells in the operating point ends at 1 ns, before that.

Fix (next): end the start pulse after the first reference edge, or give RST_N a falling edge after
t = 0 in the bench; then rerun the loop at tt. Also seen here: a .ic kick on the ring's P1 in the
loop preset deck made the operating point fail at tt, so the preset deck starts the ring with a
20 fC current pulse instead (the ring bench's stimulus), and the loop deck relies on the ring
starting by itself from its operating point.

# ctrl: the DIV phase loop never met its exit

What failed: in the cocotb bench (benches/logic/logic.py, cold start at N = 32, plant model at tt, 2026-12-20) the DIV phase loop held DIV's edge within 0.15 ns of MID but never left PLL, and the 8 us limit sent every pass back to band search.

Cause: the exit first asked for 128 decisions with no run of 8 equal signs. The sign reaches the DAC 3 to 4 cycles after its sample (a two-flop synchroniser after the MID flop, then the accumulator), so the bang-bang limit cycle's runs were 6 to 8 decisions long and a run of 8 came in most windows.

Fix: the MID flop is now the first stage of its synchroniser, since MID is a fixed delay of REF and leaves 8.8 ns to resolve, which takes one cycle out of the loop. The last gear's proportional step was doubled to 4 codes, and the exit counts blocks of 8 decisions, 16 in a row each holding a sign change. Cold starts at N = 32 then lock in 17 to 19 us.

# Loop bench: the start code did not reach the DAC from t = 0

## What failed

In the loop deck at tt the logic's start code left the DAC shortly after the start: 14 cells fell
off until the first reference edge, and the in-deck free-running check, taken in that dip, moved
the behavioural ring's fit by 3.4 MHz. A fractional start code k + F reached the ring only through
the DAC's RC, since the operating point charged the RC to k cells: the ring started up to F x 7 MHz
low.

## Cause

Three things stacked up.

1. The integral path's asynchronous preset fires on RST_N's falling edge, and RST_N was low from
   t = 0, so Icarus never saw an edge and the flops kept their power-up value.
2. d_cosim's outputs are unknown in the operating point, and the model's output delay defaults to
   1 ns. With a falling edge of RST_N at 0.1 ns the preset reached the deck only at 1.1 ns, after
   the gates that held the start code had let go at 1.0 ns (seen in the transistor run's slice at
   tt: the window's 14 cells below the code dropped for 120 ps).
3. The RC node was left to the operating point.

## Fix

- RST_N starts high and falls at 0.1 ns, so the preset fires; d_cosim's delay is 10 ps.
- XSPICE gates hold the start code from the operating point until 1 ns: an OR with a hold signal
  on the cells below the code, an AND with its complement on the cells from the code up.
- The RC node is set by .ic to V(k) + F (V(k+1) - V(k)), from the preset run's two settled points
  (RCBYP high), and the accumulator's 14 low bits carry F.
- The bench checks both at the start of the transistor run: the DAC's sink at t = 0 within
  0.05 cell of k + F (start_dac_err_cells), and no cell but the dither cell away from the start
  code before the first decision (start_cells_moved). Either one failing fails the bench.

# The logic's start code was not in the operating point

What failed: the behavioural loop (every block a stand-in, the logic in d_cosim) slipped by up to
175 degrees a reference cycle in its first 120 ns, then turned back and crept: the ring's frequency
followed a slow exponential of about 200 ns, the idac RC's time constant.

Cause: d_cosim's outputs are unknown in the operating point and change only on events, so the
deck's DAC cells held their bridges' low level until the logic's reset released at 0.5 ns; the code
then jumped from the cells tied on below the deck's window (18) to the start code (32), through the
RC (RCBYP low, as in lock). A pass-through module with constant outputs showed the same: 0 at the
operating point.

Fix: each cell that the start code turns on is driven through an XSPICE OR with a start pulse that
ends at 1 ns, after the reset; the OR resolves in the operating point (a 1 OR an unknown is 1), so the
DAC and its RC start settled at the start code.

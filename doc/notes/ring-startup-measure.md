# loop preset: the ring's first crossings are not its frequency

What failed: the loop bench's preset runs (ring at tt, 10 ns each) measured the ring from its 4th to
its 10th rising crossing of P1 - N1 and found band 19 at 2.91 to 3.74 GHz over the DAC, with a code
in the middle (22) faster than code 32: no monotonic curve to preset from.

Cause: the ring starts from its operating point by itself; its first crossings come fast and small
while the oscillation grows (the 5th rising crossing at 0.8 ns). Measured over 20 ns: band 19 runs at
1.61 GHz at code 0 from its 15th to its 30th crossing, where the early window read 2.0 to 2.9 GHz.

Fix: every ring measurement in the loop and ring benches counts 5 periods after the first 6 ns
(ngspice's td), in runs of 13 ns (enough for the slowest band at ss_hot, about 0.98 GHz).

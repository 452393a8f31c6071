# cmp: input capacitance above the 5 fF aim

What failed: the preamp's input capacitance, measured at the SP pin (AC at 100 MHz, SN on its
50 fF node, STB low, Cw_SP included), is 7.2 fF at tt (7.4 at ss_hot and ff_cold), above the
< 5 fF aim. The first pair (8u x 0.3u) gave 18 fF.

Cause: offset and capacitance trade through the gate area. The kit's mismatch lib gives
sigma(dVt) = 3.9 mV um / sqrt(W L) a device; 25 mV at 3 sigma, with the latch's share, needs
W L of about 0.75 um2 for the pair, and this kit's NMOS shows about 6 fF per um2 of pair at SP
(Cgs/2 with the other side held, plus overlaps and Miller on Cgd through the cascode), plus 1 fF of
wiring estimate. A PMOS pair (2.2 mV um) would need a third of the area, but at a 0.6 V input it
would need its source above VDD12 (measured: 1.24 to 1.33 V at 20 uA).

Kept: W x L = 3u x 0.25u, because the 25 mV offset budget binds ahead of the capacitance aim. The node budget (65 fF, Cs 50 fF)
should carry 7.4 fF for the comparator.

# gmprop: split-tail degenerated pair lost to tail output conductance and input capacitance

What failed: the first cut, an NMOS pair (SP/SN) with split 32 uA NMOS tails and the trim string
between the sources, output = 1/2 copy of one branch. Bench gmprop_tb at tt gave Gm 6.9 uA/V at
TRIM 7 (5 wanted) and only x0.76 to x1.56 over the trim codes (x0.5 to x2.1 wanted); input
capacitance 38 fF at 10 MHz.

Cause: the tails sit at ~0.27 V (0.6 V minus the pair's Vgs), where sg13_lv_nmos has an Early
voltage of only 1.5 to 3 V even at l = 8u (measured: 2.6 uS at 4 uA, l=2u, Vds 0.25 V). Two tails
act as 2 ro in parallel with the string; with Iq/Gm = 3.2 V fixed by the targets, Rs gds = 3.2 V/VA
whatever the current split, so it can't be sized away and there is no headroom for a cascode. The
input capacitance was the pair's gate-bulk capacitance in moderate inversion (NMOS bulk is the
substrate, not bootstrapped).

Fix: a V-I converter. Two OTAs (PMOS inputs, well on their own source) force the string's ends to
SP and SN through PMOS followers; the followers' tails are cascoded PMOS sources at ~0.6 V, where
there is room. i = (SP - SN)/Rs with no 2/gm term, Gm = 0.91/(4 Rs), trim step error 0.16%.

Second fault met on the way: the trim switch tree in the string's current path is only weakly on
(NMOS gate 1.2 V on a 0.6 V channel) and its resistance moved with the signal: linear range fell
to 100 mV at TRIM 7. Fix: a second (sense) tree carries the selected tap to OTA B (Kelvin sense);
the force tree is inside follower B's loop. Linear range 178 mV (TRIM 7), 135 mV (TRIM 15).

Third: sg13_lv_pmos single fingers wider than ~10 um are off the model's range (w=32u needed more
Vsg than w=8u at the same current). All devices here use fingers of at most 8 um (m= for width).

Also tried and dropped: a mirrored copy of the A side subtracted at the output (its copies ran at
Vds 0.35 V apart, which bent Gm by 40% over +/-200 mV); the output now copies side B alone.

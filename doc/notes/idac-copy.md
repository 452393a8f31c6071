# idac: output mirror copy error at low codes

What failed: with the hv cascode gate fixed (replica of the mirror at mid-scale), the output copy
runs 40% high at code 1 (5.9 uA for a 4 uA cell) and ~5% low near full scale (bench idac_tb, tt):
INL 1.4 LSB, DNL 0.39 LSB. Monotonic, full scale +6.6%.

Cause: the output device's drain (Z = CG - Vgs(hv)) and the diode (X = Vgs(M1)) move in opposite
directions with the current, so their Vds differ by up to ~0.45 V at one cell; the lv NMOS's low
Early voltage turns that into a gain error.

Tried: (1) weak-inversion mirror (w/l = 240): worse, DIBL in weak inversion is exponential (+42%
at code 1). (2) Stacked hv diode on the input side, its top (XH) as the output cascode's gate:
exact Vds match, but XH reaches 1.0 V at mid-code and starves the PMOS cells (full scale 192 uA,
-24%), and an unfiltered XH step reaches the output through M2's drain, bypassing the RC.

Kept: the fixed replica gate (first cut). Open: a low-headroom fix (e.g. a regulated cascode for
M2 with its own RC-filtered reference, or NMOS cells into a PMOS summing diode) for a flatter
Hz/code; the gain measure at codes 8 and 56 sees the bow.

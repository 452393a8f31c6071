# cmlbuf, div2, cml2cmos: hv PMOS bias diode too small

What failed: the first cut mirrored IB (50 uA) from VDD25 with an sg13_hv_pmos diode of 5u/2u.
In a tt operating point (scratch deck, cmlbuf alone) its Vsg was 1.86 V: the IB pin sat at 0.64 V,
leaving bias's hv cascode no room, and the 1:1 copy (drain at 1.85 V, Vsd 0.65 V) was out of
saturation.

Cause: the hv PMOS threshold is near 0.8 V and its transconductance is low; at w/l = 2.5 the
overdrive at 50 uA was about 1 V.

Fix: 2 x 10u/1u (w/l = 20): Vsg 1.05 V at 50 uA, IB pin near 1.45 V, copy saturated with 0.4 V
to spare. Used in all three 2.5 V blocks of the chain.

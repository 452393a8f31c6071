# cml2cmos: hv pair tail in triode

What failed: the first cut used an sg13_hv_nmos pair of 10u/0.45u with gates near 1.1 V, 4u lv
PMOS diodes as loads and a tail of two 10u/1u hv units. At the tt operating point the common
source sat at 0.245 V and the tail gave 89 uA instead of 100 uA (out of saturation).

Cause: the hv NMOS needs about 0.86 V of Vgs at 50 uA in 10u/0.45u, and the 1u-long tail units
need more than 0.25 V of Vds at their overdrive.

Fix: pair widened to 20u/0.45u (source up to about 0.28 V, min 0.29 V in the transient), PMOS diodes
8u/0.15u (drains 0.67 V at balance, 0.60 V at full current), hv units 10u/0.5u. The tail still reads
about 87 uA in the operating point (channel-length modulation against the diode at 0.83 V); it is
a switch current, so this only sets the OTA's speed, which has margin at 1.3 GHz.

# loop at ss_hot: the ring's npn13G2 stops the transient (self-heating)

What failed: the loop bench at ss_hot (signoff run signoff/tarcs.toml, clean clone, 2026-12-20): the 20 ns slice of the
whole transistor loop stopped at 1.84 ns, "Timestep too small; timestep = 7.8e-24: trouble with
xtop.xring.xqst" (an npn13G2 of the ring's steering pair). No loop figure at ss_hot.

Cause: not yet isolated. The div bench met the same stop in cmlbuf, div2 and cml2cmos at every
corner: ngspice 45 logs "The temperature limiting function received NaN" for npn13G2 with its
self-heating node (selft=1, the kit's default), and the time of the stop moves with the step
(doc/notes/div-selfheat-nan.md); selft=0 cleared it there. The ring still runs with selft=1; the
ring bench at ss_hot (same ring, a smaller deck) ran.

Fix tried: the ring and the driver with selft=0 as the divider chain has (a few mV of Vbe left out,
1.6 to 4.7 K of heating a device). It removed the NaN, but not the stops at 125 C; the attempts
since are in doc/notes/ring-ss-hot-stop.md, and the loop's rows stay open at ss_hot.

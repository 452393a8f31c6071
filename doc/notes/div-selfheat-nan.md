# cmlbuf, div2, cml2cmos: npn13G2 self-heating stalls the transient

What failed: with the kit's npn13G2 as it is (selft=1), the div bench's transients stopped with
"timestep too small" (the step cut by 8 thirteen times to 7.5e-24 s, "trouble with" an npn13G2 of
cmlbuf or div2) at times that moved with every change of step or deck: 6 ps and 5.26 ps steps
failed, 5, 4.65, 4, 3.33 and 2.5 ps passed, and the 15 ps code run failed at 60 ps. Each run's log
shows "The temperature limiting function received NaN" already in the operating point. A scratch
deck of cmlbuf -> div2 at tt reproduces it in 2 s with trap and with gear, and with xmu, itl4,
reltol, chgtol, abstol or vntol changed.

Cause: the VBIC self-heating evaluation in ngspice 45 meets a NaN during Newton iterations; the
time point then never converges. With selft=0 on the same deck the NaN and the stall are gone.
This is a known fault of the model under ngspice, reported against the IHP open PDK with selft=0
as its workaround.

Fix: selft=0 on every npn13G2 instance of the three 2.5 V divider-chain blocks. What it leaves out:
the thermal nodes read 1.6 K (diode, 100 uA) to 4.7 K (1 mA pair devices) at tt, about 3 to 9 mV of
Vbe, which the mirrors' 0.2 to 0.3 V of degeneration and the CML swings absorb. Whether every
npn13G2 in the design takes selft=0 is open (other blocks still use selft=1).

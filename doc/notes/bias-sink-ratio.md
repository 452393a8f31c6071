# bias: sunk outputs 5 % above 5 x the unit

What failed: with the NMOS mirror unit at 4u/1u, then 8u/2u (W/L = 4), the 50 uA outputs gave
52.4 to 52.7 uA for a 9.94 uA unit (bench bias, tt, schematic).

Cause: the unit diode NB sat at 0.32 V while the output devices' drains sit at 0.43 V under the
hv cascode (VDD12 minus its Vgs). In moderate inversion the lv NMOS's DIBL gives about 5 % for
that 0.11 V, even at L = 2 um. The PMOS side was not the cause (going to L = 2 um there changed
the result by 0.3 uA).

Fix: NMOS unit 4u/2u (W/L = 2): NB rises to 0.39 V, 0.04 V from the output drains, still
0.1 V of Vdsat under the cascode. Outputs 50.56 uA and 30.39 uA at tt.

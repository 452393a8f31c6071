# bias: first core cut ran at 2.3 x its current

What failed: the first constant-gm core (xm1 0.5u/2u, xm2 4 x 0.5u/2u, xr1 rppd 1u x 42u, about
11 kohm, sized from the square law for 10 uA) gave IBGM = 23.4 uA at tt (bench bias, tt,
schematic), NG at 0.95 V, which leaves the PMOS of the left branch almost no Vsd at 1.14 V.

Cause: at W/L = 1/4 and 0.3 V of overdrive the lv NMOS is far from the square law (mobility
degradation, body effect on xm2 over the resistor): the current went as about 1/R^1.1, not 1/R^2,
so lengthening R alone was slow and kept NG high.

Fix: xm1 to 1u/2u (moderate-to-strong inversion, NG about 0.58 V at tt, 0.71 V at ss_hot) and
xr1 to 1u x 62u (about 16 kohm): IBGM = 9.94 uA at tt.

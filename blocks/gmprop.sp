*-------------------------------------------------------------------------------------------------
* gmprop.sp  proportional-path transconductor, one degenerated pair
*-------------------------------------------------------------------------------------------------
* Sinks Iq + Gm (V(SP) - V(SN)) from CTRL. An sg13_hv PMOS pair on the 2.5 V rail takes SP and SN
* on its gates; split 100 uA tails and an rppd string between the sources make each side carry
* 100 uA -/+ i, with i = (V(SP) - V(SN)) / (R + 2/gm) and gm R/2 about 10, so Gm follows the
* rppd. There is no loop inside the block. Each side's drain is split by width: a share f goes
* on, the rest to VSS. A's share enters the summing node NX directly, B's share leaves it through
* a 1:1 NMOS mirror, so NX sinks Iq + 2 f i, and an sg13_hv cascode carries that from CTRL.
*
* TRIM3 shorts the middle of the string (R x 1/2.03) with one sg13_hv PMOS switch. The switch sits
* at the string's midpoint, at the pair's common mode whatever the input, so its resistance does
* not move with the signal. TRIM2..0 add drain groups of 0.127, 0.245 and 0.473 of the base group
* to f on both sides (steps of 1.06 to 1.13). The string stays under 95 kohm because a longer
* rppd's own capacitance lifts Gm above 20 MHz, and the tails sit under cascodes for the same
* reason. IB is 10 uA sourced into the pin by bias.
.subckt gmprop VDD12 VDD25 VSS SP SN TRIM3 TRIM2 TRIM1 TRIM0 IB CTRL

*---- reference -----------------------------------------------------------------------------------
xmnb  IB   IB    VSS   VSS   sg13_lv_nmos w=4u    l=2u    ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ IB diode, 2 uA units in weak inversion
xmnt  VTP  IB    VSS   VSS   sg13_lv_nmos w=4u    l=2u    ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 10 uA into the tail diode
xmpt  VTP  VTP   VDD25 VDD25 sg13_hv_pmos w=16u   l=1u    ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ tail diode
xmnc  VPC  IB    VSS   VSS   sg13_lv_nmos w=4u    l=2u    ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 uA into the cascode bias
xmpc  VPC  VPC   VDD25 VDD25 sg13_hv_pmos w=0.5u  l=1u    ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak diode: twice a cascode's overdrive, so the tails keep about 0.25 V

*---- input poles ---------------------------------------------------------------------------------
* 15 kohm and 11 fF (with the gates' own charge) hold the step's overshoot from the string's
* capacitance to under 1% at TRIM 0..7
xria  SP   GPA   VSS   rppd w=0.5u l=29u                             $ 15 kohm
xrib  SN   GPB   VSS   rppd w=0.5u l=29u                             $ as xria
xcga  GPA  VSS   cap_cmim w=3u l=3u                                  $ about 11 fF
xcgb  GPB  VSS   cap_cmim w=3u l=3u                                  $ as xcga

*---- tails ---------------------------------------------------------------------------------------
xmta  TA   VTP   VDD25 VDD25 sg13_hv_pmos w=16u   l=1u    ng=1 m=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 100 uA, over the largest i (about 40 uA at 1.2 V, TRIM 15); wide for a low Vdsat
xmca  A    VPC   TA    TA    sg13_hv_pmos w=8u    l=0.45u ng=2 m=3 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ cascode: keeps the tail's drain capacitance off A
xmtb  TB   VTP   VDD25 VDD25 sg13_hv_pmos w=16u   l=1u    ng=1 m=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as xmta
xmcb  B    VPC   TB    TB    sg13_hv_pmos w=8u    l=0.45u ng=2 m=3 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ as xmca

*---- pair, side A --------------------------------------------------------------------------------
* wells on the sources: no body effect, and the gate-to-well charge follows the source
xpa0  NX   GPA   A     A     sg13_hv_pmos w=16.2u l=0.45u ng=2 as=5.508p ad=3.078p ps=33.76u pd=16.96u $ base share to NX, sets Gm at TRIM 0
xpa1  GA0  GPA   A     A     sg13_hv_pmos w=2.06u l=0.45u ng=1 as=0.7004p ad=0.7004p ps=4.8u pd=4.8u $ TRIM0 group, 0.127 of the base
xpa2  GA1  GPA   A     A     sg13_hv_pmos w=3.99u l=0.45u ng=1 as=1.357p ad=1.357p ps=8.66u pd=8.66u $ TRIM1 group, 0.245 of the base
xpa3  GA2  GPA   A     A     sg13_hv_pmos w=7.69u l=0.45u ng=1 as=2.615p ad=2.615p ps=16.06u pd=16.06u $ TRIM2 group, 0.473 of the base
xpad  VSS  GPA   A     A     sg13_hv_pmos w=7.53u l=0.45u ng=1 m=2 as=2.56p ad=2.56p ps=15.74u pd=15.74u $ rest to VSS: 45u in all, Vsg low enough for SP at 1.1 V on 2.375 V

*---- pair, side B --------------------------------------------------------------------------------
xpb0  DB   GPB   B     B     sg13_hv_pmos w=16.2u l=0.45u ng=2 as=5.508p ad=3.078p ps=33.76u pd=16.96u $ as xpa0, into the mirror
xpb1  GB0  GPB   B     B     sg13_hv_pmos w=2.06u l=0.45u ng=1 as=0.7004p ad=0.7004p ps=4.8u pd=4.8u $ as xpa1
xpb2  GB1  GPB   B     B     sg13_hv_pmos w=3.99u l=0.45u ng=1 as=1.357p ad=1.357p ps=8.66u pd=8.66u $ as xpa2
xpb3  GB2  GPB   B     B     sg13_hv_pmos w=7.69u l=0.45u ng=1 as=2.615p ad=2.615p ps=16.06u pd=16.06u $ as xpa3
xpbd  VSS  GPB   B     B     sg13_hv_pmos w=7.53u l=0.45u ng=1 m=2 as=2.56p ad=2.56p ps=15.74u pd=15.74u $ as xpad

*---- degeneration --------------------------------------------------------------------------------
xra   A    C1    VSS   rppd w=0.5u l=39.5u                           $ 20 kohm (507.8 ohm/um and 140 ohm of heads)
xrc   C1   C2    VSS   rppd w=0.5u l=96u                             $ 49 kohm, in the string while TRIM3 is low
xrb   C2   B     VSS   rppd w=0.5u l=39.5u                           $ as xra
xs3   C1   G3    C2    VDD25 sg13_hv_pmos w=10u   l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ shorts xrc: about 2 kohm at the 1.5 V common mode
xs3p  G3   VTP   VDD25 VDD25 sg13_hv_pmos w=1u    l=1u    ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ holds the gate at VDD25 (off) while TRIM3 is low, under 1 uA
xs3n  G3   TRIM3 VSS   VSS   sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ pulls the gate to VSS (on) while TRIM3 is high

*---- drain groups --------------------------------------------------------------------------------
* 4u: the gate is only 0.7 V over NX at ss, and a narrower switch let the group's drain climb
* into the pair's triode edge at large inputs
xga0  GA0  TRIM0 NX    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgb0  GB0  TRIM0 DB    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xda0  GA0  T0B   VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb0  GB0  T0B   VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xga1  GA1  TRIM1 NX    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgb1  GB1  TRIM1 DB    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xda1  GA1  T1B   VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb1  GB1  T1B   VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xga2  GA2  TRIM2 NX    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xgb2  GB2  TRIM2 DB    VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xda2  GA2  T2B   VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdb2  GB2  T2B   VSS   VSS   sg13_lv_nmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

*---- complements ---------------------------------------------------------------------------------
xi0p  T0B  TRIM0 VDD12 VDD12 sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ static, minimum
xi0n  T0B  TRIM0 VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi1p  T1B  TRIM1 VDD12 VDD12 sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi1n  T1B  TRIM1 VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p  T2B  TRIM2 VDD12 VDD12 sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi2n  T2B  TRIM2 VSS   VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

*---- mirror and output ---------------------------------------------------------------------------
xmd   DB   DB    VSS   VSS   sg13_lv_nmos w=4u    l=1u    ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ B's share and Iq, 60 to 130 uA; l=1u keeps its pole near 1 GHz
xmc   NX   DB    VSS   VSS   sg13_lv_nmos w=4u    l=1u    ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1:1 copy into NX
xmh   CTRL CG    NX    VSS   sg13_hv_nmos w=5u    l=0.45u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cascode to CTRL
* Iq runs down a level shift into DB: CG sits one cascode Vgs above DB, so NX follows DB at every
* TRIM and the copy's Vds matches the diode's. A fixed Iq sink on NX moved with NX and shifted the
* rest current with TRIM (40 mV of offset).
xmcg  CG   VTP   VDD25 VDD25 sg13_hv_pmos w=16u   l=1u    ng=1 m=3 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ Iq, about 38 uA, above the largest 2 f i (27 uA at 0.95 V, TRIM 15)
xmh3  CG   CG    DB    VSS   sg13_hv_nmos w=5u    l=0.45u ng=1 m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ as xmh, at Iq: its Vgs at rest

*---- wire loads ----------------------------------------------------------------------------------
Cw_SP    SP    VSS  2f   $ wire-load estimate: 20 um of Metal2 at 0.1 fF/um (gmprop's share of SP)
Cw_SN    SN    VSS  2f   $ wire-load estimate: 20 um of Metal2 at 0.1 fF/um (gmprop's share of SN)
Cw_CTRL  CTRL  VSS  10f  $ wire-load estimate: 100 um of Metal2 at 0.1 fF/um (to the ring's CTRL)
Cw_IB    IB    VSS  10f  $ wire-load estimate: 100 um of Metal2 at 0.1 fF/um (from bias)
Cw_A     A     VSS  3f   $ wire-load estimate: 30 um of Metal2 at 0.1 fF/um (pair to string)
Cw_B     B     VSS  3f   $ wire-load estimate: 30 um of Metal2 at 0.1 fF/um (pair to string)
Cw_NX    NX    VSS  3f   $ wire-load estimate: 30 um of Metal2 at 0.1 fF/um (summing node)
Cw_DB    DB    VSS  3f   $ wire-load estimate: 30 um of Metal2 at 0.1 fF/um (side B to its mirror)
Cw_TR3   TRIM3 VSS  5f   $ wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
Cw_TR2   TRIM2 VSS  5f   $ wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
Cw_TR1   TRIM1 VSS  5f   $ wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
Cw_TR0   TRIM0 VSS  5f   $ wire-load estimate: 50 um of Metal2 at 0.1 fF/um (from the logic)
.ends gmprop

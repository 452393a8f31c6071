* Tarcs: the top level of the clock multiplier's analog part. Not a listed cell: decks .include it
* after the leaf blocks. The logic (ctrl) stands outside it; its ports are the logic's interface.
*
* REFIN -> refrx -> pulse -> ccspd -> gmprop -> CTRL (ring) ; ccspd -> cmp -> DEC (to ctrl)
* ctrl -> T62..T0 -> idac -> CTRL ; B5..B0 -> lshv -> bandcap on every ring stage
* ring stage 2 -> cmlbuf -> div2 -> div2 -> cml2cmos -> div48 -> DIV ; ring stage 3 -> cmlbuf -> drv
* PADP, PADN -> dcc -> the driver's buffer's loads (duty loop)
*
* Wire loads: nets that run between blocks carry an estimate each (Cw_...), marked as such; the
* blocks carry their own inside.

.subckt tarcs VDD12 VDD25 VSS REFIN EN PDEN RCBYP SEL2 SEL1 SEL0 TRIM3 TRIM2 TRIM1 TRIM0
+ B5 B4 B3 B2 B1 B0
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40
+ T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ REF MID LATE DEC DIV PADP PADN

* bias: one rppd-defined reference for every block
xbias VDD12 VDD25 VSS EN VCM IBGM IBDAC IBCMP IBRING IBBUFD IBBUFO IBDV1 IBDV2 IBC2C IBDRV bias

* reference path
xrefrx VDD12 VSS REFIN REF REFB refrx
xpulse VDD12 VSS REF SEL2 SEL1 SEL0 SMP SMPB STB MID LATE pulse

* detector, proportional path, comparator
xccspd VDD12 VSS P1 N1 SMP SMPB PDEN VCM SP SN ccspd
xgmprop VDD12 VDD25 VSS SP SN TRIM3 TRIM2 TRIM1 TRIM0 IBGM CTRL gmprop
xcmp VDD12 VSS IBCMP SP SN STB DEC cmp

* integral DAC
xidac VDD12 VSS IBDAC RCBYP CTRL
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40
+ T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 idac

* oscillator and its bands
xring VDD25 VSS CTRLR IBRING P1 N1 P2 N2 P3 N3 ring
* 0 V probe of the current that gmprop and idac sink from the ring's CTRL node (i(v.xtop.vsink))
vsink CTRL CTRLR 0
xlshv VDD12 VDD25 VSS B5 B4 B3 B2 B1 B0 BH5 BH4 BH3 BH2 BH1 BH0 lshv
xband1 VDD25 VSS P1 N1 BH5 BH4 BH3 BH2 BH1 BH0 bandcap
xband2 VDD25 VSS P2 N2 BH5 BH4 BH3 BH2 BH1 BH0 bandcap
xband3 VDD25 VSS P3 N3 BH5 BH4 BH3 BH2 BH1 BH0 bandcap

* divider chain to the logic
xbufd VDD25 VSS P2 N2 BDP BDN IBBUFD cmlbuf
xdv1 VDD25 VSS BDP BDN Q1P Q1N IBDV1 div2
xdv2 VDD25 VSS Q1P Q1N Q2P Q2N IBDV2 div2
xc2c VDD25 VDD12 VSS Q2P Q2N D4 IBC2C cml2cmos
xdiv48 VDD12 VSS D4 SEL2 SEL1 SEL0 DIV div48

* output path
xbufo VDD25 VSS P3 N3 BOP BON IBBUFO cmlbuf
xdrv VDD25 VSS BOP BON PADP PADN IBDRV drv
xdcc VDD25 VSS PADP PADN BOP BON dcc

* wire-load estimates between blocks (Metal2/Metal3 at 0.1 fF/um)
Cw_ctrl CTRL VSS 15f    $ wire-load estimate: 150 um from gmprop and idac to the ring
Cw_sp SP VSS 2f         $ wire-load estimate: 20 um from ccspd to gmprop and cmp (within the 65 fF node)
Cw_sn SN VSS 2f         $ wire-load estimate: 20 um from ccspd to gmprop and cmp
Cw_smp SMP VSS 4f       $ wire-load estimate: 40 um from pulse to ccspd
Cw_smpb SMPB VSS 4f     $ wire-load estimate: 40 um from pulse to ccspd
Cw_stb STB VSS 6f       $ wire-load estimate: 60 um from pulse to cmp
Cw_ref REF VSS 5f       $ wire-load estimate: 50 um from refrx to pulse and the logic
Cw_p1 P1 VSS 3f         $ wire-load estimate: 30 um from ring stage 1 to ccspd
Cw_n1 N1 VSS 3f         $ wire-load estimate: 30 um from ring stage 1 to ccspd
Cw_p2 P2 VSS 3f         $ wire-load estimate: 30 um from ring stage 2 to the divider's buffer
Cw_n2 N2 VSS 3f         $ wire-load estimate: 30 um
Cw_p3 P3 VSS 3f         $ wire-load estimate: 30 um from ring stage 3 to the driver's buffer
Cw_n3 N3 VSS 3f         $ wire-load estimate: 30 um
Cw_bop BOP VSS 10f      $ wire-load estimate: 100 um from the buffer to the pad driver
Cw_bon BON VSS 10f      $ wire-load estimate: 100 um
Cw_q2p Q2P VSS 3f       $ wire-load estimate: 30 um between dividers
Cw_q2n Q2N VSS 3f       $ wire-load estimate: 30 um
Cw_d4 D4 VSS 3f         $ wire-load estimate: 30 um
Cw_div DIV VSS 10f      $ wire-load estimate: 100 um from div48 to the logic
Cw_dec DEC VSS 5f       $ wire-load estimate: 50 um from cmp to the logic
Cw_vcm VCM VSS 20f      $ wire-load estimate: 200 um from bias to ccspd
.ends tarcs

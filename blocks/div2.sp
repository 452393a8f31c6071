* ------------------------------------------------------------------------------------------------
* div2.sp  master-slave CML divide-by-2, 2.5 V
* ------------------------------------------------------------------------------------------------
* Each latch has one level of pairs over its clock pair, and the clock pair is the latch's current
* source: its emitters run to VSS through rppd, and the clock reaches its bases through cap_cmim
* onto a replica's bias. A follower-shifted clock over an npn tail needed three Vbe plus the
* degeneration plus half a swing, and gave 0.64 V of forward Vbc at slow_cold
* (doc/notes/div2-latch-vbc.md). QP toggles on each rising CKP - CKN.
* The tail current follows the clock's envelope (about 1.3 times the balanced current at a full
* clock), so the swing is set at the clock's peak.
* Every npn13G2 runs with selft=0: with the kit's self-heating node, NaN in its temperature
* limiting stopped the chain's transients (doc/notes/div-selfheat-nan.md).
.subckt div2 VDD25 VSS CKP CKN QP QN IB

* ---- clock bias: replica of the clock pair's base level ----
xmpd IB IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ diode for IB, Vsg about 1.05 V at 50 uA
xmpm nb IB VDD25 VDD25 sg13_hv_pmos w=10u l=1u ng=1 m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 2 x IB into the replica; drain near 1.5 V, saturated at every corner
xqd nb nb ed VSS npn13G2 Nx=1 selft=0                       $ replica diode at 2 x IB
xred ed VSS VSS rppd w=0.5u l=11.54u                         $ 6 kohm: 0.6 V at 100 uA, the clock pair's emitter level less Vt ln 5
xcb nb VSS cap_cmim w=26u l=26u                              $ 1 pF on the PSP mirror's output node, against the divider branch's numerical stops at ss_hot; also the AC return of xrb1, xrb2
xrb1 nb ckp1 VSS rppd w=0.5u l=11.54u                        $ 6 kohm: the clock pairs' base current drops 20 mV at tt
xrb2 nb ckn1 VSS rppd w=0.5u l=11.54u                        $ as xrb1
xcc1 CKP ckp1 cap_cmim w=16.3u l=16.3u                       $ 400 fF against 20 fF of base: 95% of the clock passes, corner 64 MHz with xrb1
xcc2 CKN ckn1 cap_cmim w=16.3u l=16.3u                       $ as xcc1

* ---- master latch: tracks the slave's inverse while CKP is high, holds while CKN is high ----
xretm tm VSS VSS rppd w=2u l=5.46u                           $ 740 ohm: 0.74 mA balanced, 1 mA at the clock's peak at tt
xqcm1 mt ckp1 tm VSS npn13G2 Nx=1 selft=0                    $ clock pair, Nx=1 near peak fT at 1 mA
xqcm2 mh ckn1 tm VSS npn13G2 Nx=1 selft=0
xqdm1 MP QP mt VSS npn13G2 Nx=1 selft=0                      $ tracking pair: QP high pulls MP low
xqdm2 MN QN mt VSS npn13G2 Nx=1 selft=0
xqhm1 MP MN mh VSS npn13G2 Nx=1 selft=0                      $ hold pair, cross-coupled: loop gain about 6 at tt
xqhm2 MN MP mh VSS npn13G2 Nx=1 selft=0
xrlm1 VDD25 MP VSS rppd w=3u l=3.78u                         $ 350 ohm: the hold pair's forward Vbc is the swing, 0.38 V at ff_cold
xrlm2 VDD25 MN VSS rppd w=3u l=3.78u                         $ as xrlm1

* ---- slave latch: tracks the master while CKN is high, holds while CKP is high ----
xrets ts VSS VSS rppd w=2u l=5.46u                           $ as xretm
xqcs1 st ckn1 ts VSS npn13G2 Nx=1 selft=0
xqcs2 sh ckp1 ts VSS npn13G2 Nx=1 selft=0
xqds1 QN MP st VSS npn13G2 Nx=1 selft=0                      $ tracking pair: QP follows MP
xqds2 QP MN st VSS npn13G2 Nx=1 selft=0
xqhs1 QP QN sh VSS npn13G2 Nx=1 selft=0
xqhs2 QN QP sh VSS npn13G2 Nx=1 selft=0
xrls1 VDD25 QP VSS rppd w=3u l=3.78u                         $ as xrlm1
xrls2 VDD25 QN VSS rppd w=3u l=3.78u                         $ as xrlm1

* ---- wire loads ----
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (latch to latch)
Cw_MP MP VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (latch to latch)
Cw_MN MN VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (coupling cap to both clock pairs)
Cw_ckp1 ckp1 VSS 2f
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um (coupling cap to both clock pairs)
Cw_ckn1 ckn1 VSS 2f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um (to the next stage)
Cw_QP QP VSS 4f
* wire-load estimate: 40 um of Metal2 at 0.1 fF/um (to the next stage)
Cw_QN QN VSS 4f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_IB IB VSS 10f
.ends div2

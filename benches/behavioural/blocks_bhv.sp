* Tarcs: behavioural stand-ins of the leaf blocks, with the leaf blocks' ports (name_bhv).
* For the behavioural loop alone (benches/loop.py --behavioural), which closes the loop before the
* transistor blocks exist and then swaps them in one at a time. Never part of a row's bench.
* Parameters are first-cut targets from doc/blocks.md, not fitted figures.

.subckt bias_bhv VDD12 VDD25 VSS EN VCM IBGM IBDAC IBCMP IBRING IBBUFD IBBUFO IBDV1 IBDV2 IBC2C IBDRV
rvcm1 VDD12 VCM 100k
rvcm2 VCM VSS 100k
cvcm VCM VSS 2p
igm VDD12 IBGM 10u
idac VDD12 IBDAC 20u
icmp VDD12 IBCMP 20u
iring IBRING VSS 50u
ibufd IBBUFD VSS 50u
ibufo IBBUFO VSS 50u
idv1 IBDV1 VSS 50u
idv2 IBDV2 VSS 30u
ic2c IBC2C VSS 50u
idrv IBDRV VSS 50u
.ends

.subckt refrx_bhv VDD12 VSS REFIN REF REFB
rin REFIN VSS 10k
bref r0 VSS v = v(VDD12) * (0.5 + 0.5 * tanh(20 * (v(REFIN) - 0.6)))
rr r0 REF 100
cr REF VSS 20f
brefb REFB VSS v = v(VDD12) - v(REF)
.ends

* pulse: window = REF and not(REF delayed by Tw); STB, MID, LATE are delayed copies of REF.
.subckt pulse_bhv VDD12 VSS REF SEL2 SEL1 SEL0 SMP SMPB STB MID LATE tw=140p
* each delay line is driven by its own buffer through a matched 50 ohm and terminated in 50 ohm
* (half the swing arrives; the thresholds below are at a quarter of VDD12)
bw w0 VSS v = v(REF)
rw w0 w1 50
tdw w1 VSS refd VSS z0=50 td={tw}
rdw refd VSS 50
bs s1 VSS v = v(REF)
rs1 s1 s2 50
tds s2 VSS refs VSS z0=50 td={tw + 300p}
rds refs VSS 50
bm m1 VSS v = v(REF)
rm1 m1 m2 50
tdm m2 VSS refm VSS z0=50 td=1n
rdm refm VSS 50
bl l1 VSS v = v(REF)
rl1 l1 l2 50
tdl l2 VSS refl VSS z0=50 td=2n
rdl refl VSS 50
bsmp s0 VSS v = v(VDD12) * (v(REF) > 0.6 ? 1 : 0) * (v(refd) < 0.3 ? 1 : 0)
rs s0 SMP 100
cs SMP VSS 10f
bsmpb SMPB VSS v = v(VDD12) - v(SMP)
bstb STB VSS v = 2 * v(refs)
bmid MID VSS v = 2 * v(refm)
blate LATE VSS v = 2 * v(refl)
.ends

* ccspd: during the window each side integrates -gm * (its tap - the taps' mean) onto Cs (a late
* ring, RP below RN in the window, raises SP), with a
* leak to VCM (tau = Cs Rleak).
.subckt ccspd_bhv VDD12 VSS RP RN SMP SMPB PDEN VCM SP SN gm=1m cs=50f rleak=80k
bsp VCM SP i = (v(PDEN) > 0.6 ? 1 : 0) * (v(SMP) > 0.6 ? 1 : 0) * {gm} * (v(RN) - v(RP)) / 2
bsn VCM SN i = (v(PDEN) > 0.6 ? 1 : 0) * (v(SMP) > 0.6 ? 1 : 0) * {gm} * (v(RP) - v(RN)) / 2
csp SP VSS {cs}
csn SN VSS {cs}
rsp SP VCM {rleak}
rsn SN VCM {rleak}
.ends

.subckt gmprop_bhv VDD12 VDD25 VSS SP SN TRIM3 TRIM2 TRIM1 TRIM0 IB CTRL gm=7.3u iq=26u
rib IB VSS 10k
bg CTRL VSS i = {iq} + {gm} * pow(1.1, (v(TRIM3)*8 + v(TRIM2)*4 + v(TRIM1)*2 + v(TRIM0)) / v(VDD12) - 7) * limit(v(SP) - v(SN), -1, 1)
.ends

* cmp: the sign of SP - SN taken at STB's rising edge and held.
.subckt cmp_bhv VDD12 VSS IB SP SN STB DEC
rib IB VSS 10k
bdiff d0 VSS v = v(SP) > v(SN) ? 1.2 : 0
abr [d0 STB] [dd dclk] adcb
aff dd dclk zero zero q qb dff
adac [q] [DEC] dacb
azero zero pzero
.model pzero d_pulldown(load=0)
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model dff d_dff clk_delay=100p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model dacb dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
.ends

* idac: Icell for every cell whose input is high; a first-order RC of pole 0.7 MHz unless RCBYP.
.subckt idac_bhv VDD12 VSS IB RCBYP CTRL
+ T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40
+ T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17
+ T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 icell=4u
rib IB VSS 10k
bsum s VSS v = (v(T62)+v(T61)+v(T60)+v(T59)+v(T58)+v(T57)+v(T56)+v(T55)+v(T54)+v(T53)+v(T52)
+ +v(T51)+v(T50)+v(T49)+v(T48)+v(T47)+v(T46)+v(T45)+v(T44)+v(T43)+v(T42)+v(T41)+v(T40)+v(T39)
+ +v(T38)+v(T37)+v(T36)+v(T35)+v(T34)+v(T33)+v(T32)+v(T31)+v(T30)+v(T29)+v(T28)+v(T27)+v(T26)
+ +v(T25)+v(T24)+v(T23)+v(T22)+v(T21)+v(T20)+v(T19)+v(T18)+v(T17)+v(T16)+v(T15)+v(T14)+v(T13)
+ +v(T12)+v(T11)+v(T10)+v(T9)+v(T8)+v(T7)+v(T6)+v(T5)+v(T4)+v(T3)+v(T2)+v(T1)+v(T0)) / v(VDD12)
bfil f VSS i = (v(RCBYP) > 0.6 ? 1e-3 : 4.4e-6) * (v(f) - v(s))
cf f VSS 1p
bout CTRL VSS i = {icell} * v(f)
.ends

* ring: a quadrature oscillator (two integrators, amplitude held at 1 by a soft limiter) whose
* angular rate follows the sink from CTRL through a 2 kohm load:
* f = fa + kr (Isink - ia): the loop bench fits fa, ia and kr to the transistor ring at its corner
* (two DAC codes around 3.2 GHz in the chosen band). tf makes up for trap's slowing of a sampled
* oscillator, 1 / (1 - (2 pi f h)^2 / 12) at the run's step h, so that the stand-in runs at its
* fitted frequency. A 10 ps kick at t = 0 starts it; the taps are the phase y = sin, shifted by 120
* degrees a stage.
.subckt ring_bhv VDD25 VSS CTRL IB P1 N1 P2 N2 P3 N3 fa=3.0e9 ia=16u kr=1.4286e12 tf=1 amp=0.2 vc=-1
* CTRL: 2 kohm from a level that puts CTRL at vc (the transistor ring's CTRL voltage, fitted) at the
* sink ia, so that the sinks see the voltage they see on the transistor ring; vc < 0 takes VDD25
bvt vt VSS v = {vc} < 0 ? v(VDD25) : {vc} + 2k * {ia}
rc vt CTRL 2k
rib IB VDD25 10k
bw w VSS v = 6.283185307 * {tf} * ({fa} + {kr} * ((v(vt) - v(CTRL)) / 2k - {ia}))
bx VSS x i = 1e-12 * (-v(w) * v(y) + 0.3 * v(w) * (1 - v(x) * v(x) - v(y) * v(y)) * v(x))
by VSS y i = 1e-12 * (v(w) * v(x) + 0.3 * v(w) * (1 - v(x) * v(x) - v(y) * v(y)) * v(y))
cx x VSS 1p
cy y VSS 1p
rx x VSS 1e9
ry y VSS 1e9
ikick VSS x pulse(0 0.1 0 1p 1p 10p 1)
bp1 P1 VSS v = v(VDD25) - {amp} * (1 - v(y))
bn1 N1 VSS v = v(VDD25) - {amp} * (1 + v(y))
bp2 P2 VSS v = v(VDD25) - {amp} * (1 - (v(y) * -0.5 - v(x) * 0.8660254))
bn2 N2 VSS v = v(VDD25) - {amp} * (1 + (v(y) * -0.5 - v(x) * 0.8660254))
bp3 P3 VSS v = v(VDD25) - {amp} * (1 - (v(y) * -0.5 + v(x) * 0.8660254))
bn3 N3 VSS v = v(VDD25) - {amp} * (1 + (v(y) * -0.5 + v(x) * 0.8660254))
.ends

.subckt bandcap_bhv VDD25 VSS P N BH5 BH4 BH3 BH2 BH1 BH0
.ends

.subckt lshv_bhv VDD12 VDD25 VSS B5 B4 B3 B2 B1 B0 BH5 BH4 BH3 BH2 BH1 BH0
b5 BH5 VSS v = v(B5) > 0.6 ? v(VDD25) : 0
b4 BH4 VSS v = v(B4) > 0.6 ? v(VDD25) : 0
b3 BH3 VSS v = v(B3) > 0.6 ? v(VDD25) : 0
b2 BH2 VSS v = v(B2) > 0.6 ? v(VDD25) : 0
b1 BH1 VSS v = v(B1) > 0.6 ? v(VDD25) : 0
b0 BH0 VSS v = v(B0) > 0.6 ? v(VDD25) : 0
.ends

.subckt cmlbuf_bhv VDD25 VSS IP IN OP ON IB
rib IB VDD25 10k
bop OP VSS v = v(VDD25) - 0.2 * (1 - tanh(10 * (v(IP) - v(IN))))
bon ON VSS v = v(VDD25) - 0.2 * (1 + tanh(10 * (v(IP) - v(IN))))
.ends

* div2: a toggle flip-flop on the rising edge of CKP - CKN.
.subckt div2_bhv VDD25 VSS CKP CKN QP QN IB
rib IB VDD25 10k
bck c0 VSS v = v(CKP) > v(CKN) ? 1.2 : 0
abr [c0] [dc] adcb
aff qb dc zero zero q qb dff
adac [q qb] [qa qba] dacb
bqp QP VSS v = v(VDD25) - 0.4 + v(qa) / 3
bqn QN VSS v = v(VDD25) - 0.4 + v(qba) / 3
azero zero pzero
.model pzero d_pulldown(load=0)
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model dff d_dff clk_delay=20p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model dacb dac_bridge out_low=0 out_high=1.2 t_rise=20p t_fall=20p
.ends

.subckt cml2cmos_bhv VDD25 VDD12 VSS IP IN D4 IB
rib IB VDD25 10k
bd D4 VSS v = v(VDD12) * (0.5 + 0.5 * tanh(30 * (v(IP) - v(IN))))
.ends

* div48: divide by 8 (SEL = 4 is the only rate that the behavioural loop runs).
.subckt div48_bhv VDD12 VSS D4 SEL2 SEL1 SEL0 DIV
abr [D4] [dc] adcb
aff1 q1b dc zero zero q1 q1b dff
aff2 q2b q1b zero zero q2 q2b dff
aff3 q3b q2b zero zero q3 q3b dff
adac [q3] [DIV] dacb
azero zero pzero
.model pzero d_pulldown(load=0)
.model adcb adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model dff d_dff clk_delay=50p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
.model dacb dac_bridge out_low=0 out_high=1.2 t_rise=50p t_fall=50p
.ends

.subckt drv_bhv VDD25 VSS IP IN PADP PADN IB
rib IB VDD25 10k
bp PADP VSS v = v(VDD25) - 0.075 * (1 - tanh(10 * (v(IP) - v(IN))))
bn PADN VSS v = v(VDD25) - 0.075 * (1 + tanh(10 * (v(IP) - v(IN))))
.ends

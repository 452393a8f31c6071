* refrx: reference receiver (Tarcs).
*
* REFIN (from a 50 ohm source, 200 ps edges, 0.6 to 1.2 Vpp, any DC level) is AC-coupled by cap_cmim
* onto the input A of a CMOS inverter self-biased at its own threshold by an rppd from its output.
* Three more inverters square the edge up: REFB (one inversion after the first gain stage's output
* pair) and REF (one stage later), both full-swing 1.2 V.
* Polarity: REFIN rising -> REF rising, REFB falling.
* The input is high impedance (no termination here; a 50 ohm termination, if wanted, sits at the pad).
*
* Ports: VDD12 VSS REFIN REF REFB
.subckt refrx VDD12 VSS REFIN REF REFB

* --- AC coupling and self-bias. Top plate (PLUS) on the high-impedance input A.
xcin A REFIN cap_cmim w=26u l=26u   ; 1.0 pF: 1% loss into the 12 fF input; with xrfb, 0.6 V droop-free to 5 ns
xrfb A N1 VSS rppd w=0.5u l=192u    ; 100 kohm feedback: bias at the threshold; 6 uA at full swing droops A by only 30 mV over a 5 ns half period

* --- first gain stage (self-biased): wide enough that its noise and its slope at threshold add < 0.2 ps
xm1n N1 A VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; 12 fF input total with xm1p
xm1p N1 A VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 2x the NMOS: threshold near VDD12/2
* --- second stage
xm2n N2 N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; fan-out 1 from N1: N1's slow slope is steepened here
xm2p N2 N1 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 2x the NMOS
* --- REFB driver (from N2) and the N3 stage feeding the REF driver, same size so REFB and N3 switch together
xm3n N3 N2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; drives the 4u/8u REF driver (fan-out 2)
xm3p N3 N2 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      ; 2x the NMOS
xmbn REFB N2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; REFB: 20 fF of load at most (logic input and wire)
xmbp REFB N2 VDD12 VDD12 sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 2x the NMOS
* --- REF driver: pulse's input, the logic's REF clock root and about 200 um of wire (about 45 fF)
xm4n REF N3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; about 40 ps edges into 45 fF
xm4p REF N3 VDD12 VDD12 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 2x the NMOS

* --- wire loads
* wire-load estimate: 20 um of Metal2 at 0.1 fF/um
Cw_REFIN REFIN VSS 2f
* wire-load estimate: 100 um of Metal2 at 0.1 fF/um
Cw_REF REF VSS 10f
* wire-load estimate: 50 um of Metal2 at 0.1 fF/um
Cw_REFB REFB VSS 5f
.ends refrx

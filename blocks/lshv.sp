* lshv: six static level shifters, 1.2 V CMOS band bits B5..B0 to 2.5 V BH5..BH0 for bandcap.
* Each bit: a 1.2 V inverter makes the complement; two sg13_hv NMOS pull-downs driven from the
* 1.2 V levels flip a cross-coupled sg13_hv PMOS pair at 2.5 V; an sg13_hv inverter buffers the
* internal node onto BH (three bandcap instances: 3 switch gates plus 6 bias-device gates per bit).
* Static: no current flows once a bit has settled. BH = B (non-inverting).

.subckt lshv_bit VDD12 VDD25 VSS B BH
* 1.2 V complement of B, thin oxide (only 1.2 V across it)
xmip BB B VDD12 VDD12 sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ 2x the NMOS for a balanced edge; drives one hv gate
xmin BB B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      $ minimum-size: load is one hv NMOS gate
* pull-downs: gate at only 1.2 V (1.14 V at ss), so wide enough to overpower the PMOS latch at ss_hot
xmn1 X B VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ Vgs 1.14 V worst: ~5x the on-PMOS current
xmn2 Y BB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ mirror of xmn1
* cross-coupled latch: weak (long) so the pull-downs win; still pulls its node to 2.5 V in < 1 ns
xmp1 X Y VDD25 VDD25 sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ weak: l=1u keeps the ratio at ss_hot
xmp2 Y X VDD25 VDD25 sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ mirror of xmp1
* output inverter: BH = not X = B at 2.5 V; drives ~0.1 pF of switch gates and wire in < 0.5 ns
xmop BH X VDD25 VDD25 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        $ 2x the NMOS for equal edges
xmon BH X VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ ~1 kohm on: 0.1 pF settles in 0.3 ns
.ends lshv_bit

.subckt lshv VDD12 VDD25 VSS B5 B4 B3 B2 B1 B0 BH5 BH4 BH3 BH2 BH1 BH0
xb5 VDD12 VDD25 VSS B5 BH5 lshv_bit
xb4 VDD12 VDD25 VSS B4 BH4 lshv_bit
xb3 VDD12 VDD25 VSS B3 BH3 lshv_bit
xb2 VDD12 VDD25 VSS B2 BH2 lshv_bit
xb1 VDD12 VDD25 VSS B1 BH1 lshv_bit
xb0 VDD12 VDD25 VSS B0 BH0 lshv_bit
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um (BH runs to the three bandcap instances)
Cw_BH5 BH5 VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_BH4 BH4 VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_BH3 BH3 VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_BH2 BH2 VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_BH1 BH1 VSS 20f
* wire-load estimate: 200 um of Metal2 at 0.1 fF/um
Cw_BH0 BH0 VSS 20f
.ends lshv

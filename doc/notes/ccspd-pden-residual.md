# ccspd: PDEN-low residual

## 1. Failure

With PDEN low (detector off during acquisition) SP - SN should rest at zero, so that switching the
detector on at the handover does not step the ring. The first cut left 42.5 mV held between SP and
SN at the worst of five tap phases (det bench, tt). Through gmprop that is about 0.24 uA, or
0.4 MHz, close to the 0.5 MHz budget for the whole handover step.

## 2. Cause

The enables sat at the rails, below the NMOS and above the PMOS transconductor. With PDEN low the
transconductors stay on (their gates rest at VCM), so the nodes between enable, transconductor and
switch float as one and follow the gate through Cgs and Cgd at 3.2 GHz. The weak drain clamps
(about 40 kohm) cannot hold them at that frequency. The switches still close at every window, and
SP then shares charge with a node whose voltage depends on the tap's phase at that instant.

## 3. Fix

The enables now sit between the switch and the transconductor, whose source goes straight to the
rail. With PDEN low the node between switch and enable (XNP, XPP) is joined to no gate. It shares
charge with SP at each window and settles at SP's own voltage, so the leak holds SP = SN = VCM at
every phase. The drain clamps are no longer needed, and the block drops from 18 to 14 MOS.

The enables add capacitance on the window's path (both junctions and the channel of the on device),
which costs held gain. Over NMOS/PMOS enable widths of 2u/6u, 4u/8u, 4u/12u, 6u/12u and 8u/24u the
held slope at tt peaked at 0.72 V/rad, against 0.79 V/rad before, where on-resistance and drain
capacitance balance. 6u/12u was kept. Cs was reduced from 37.5 to 30 fF (cap_cmim 4.5u x 4.5u),
which restores the slope. The sample node measured by charge injection fell from 64.2 to 57.2 fF, so
the loop's node (87.7 fF, where gmprop adds 29 fF against the bench's 5 fF) should fall to about
81 fF. The leak was lengthened from 135 to 147 um (9 %) so that tau on the loop's node stays where it
was. On this bench's lighter node tau falls from 3.98 to 3.84 ns at tt. The gate transconductors
and the tap coupling are unchanged, so the tap's load is as before.

Gating the enables from VCM, to act also as cascodes that hold the transconductors' drains and cut
the kick, was tried once with ideal gate levels. The kick fell to 0.75 fC, but at 1.2 V the cascode
left the transconductors no headroom and the held slope fell to 0.13 V/rad, so it was dropped.

## 4. Figures

Figures are from the det bench (benches/blocks/det.toml, refrx + pulse + ccspd, SEL = 4, 3.2 GHz),
schematic, 2026-12-20. The residual is the worst |SP - SN| held with PDEN low over tap phases -90,
-30, 0, +30 and +90 degrees. The kick is the charge into one tap per window with PDEN high.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| pden_low_residual_mv | 42.5 | 0.008 | 97.2 | 0.12 | 71.1 | 0.002 |
| kpd_v_per_rad | 0.793 | 0.783 | 0.553 | 0.551 | 1.037 | 0.982 |
| kpd_avg_v_per_rad | 0.296 | 0.284 | 0.236 | 0.228 | 0.333 | 0.307 |
| phase_offset_deg | -4.71 | -4.54 | -14.05 | -13.65 | -3.36 | -2.86 |
| tau_ns | 3.98 | 3.84 | 4.77 | 4.58 | 3.30 | 3.20 |
| node_ff (injection) | 64.2 | 57.2 | 67.4 | 59.8 | 61.1 | 54.7 |
| leak_to_offcurrent_ratio | 14780 | 13580 | 1011 | 928 | 44450 | 40880 |
| cm_shift_max_mv | 34.8 | 14.7 | 39.6 | 15.6 | 23.4 | 6.7 |
| kick_fc | 2.08 | 1.95 | 2.02 | 1.82 | 1.61 | 1.65 |

The "before" figures at ss_hot and ff_cold come from the same deck run directly in ngspice with the
earlier schematic.

## 5. Open

The kick stays at about 2 fC against the 0.5 fC budget. With PDEN high the transconductors' drains
rest at the rails between windows and step by about 0.4 V towards SP when the window opens. That
step reaches the gate through Cgd and the change of channel charge from triode to saturation, and
the NMOS and PMOS parts cancel only in part.

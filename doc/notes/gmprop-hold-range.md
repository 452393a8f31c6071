# gmprop: current range short of the hold range's +/-0.8 V

What failed: the hold range needs gmprop linear (within 10% of Gm vdiff) over +/-0.8 V of V(SP) - V(SN) at TRIM 7, with at least 6 uA there and Gm about 7.3 uA/V (doc/notes/model-hold-range.md, doc/notes/model-trim-nominal.md). The first loop's gmprop gave 5.0 uA/V and saturated at about +/-2 uA, because its 8 uA follower tails starve once the string carries 8 uA and only a quarter of side B reached the output.

Fix made (attempt 1): the output copies half of side B, the string is 1.37 times longer (Rs = 62.3 k at TRIM 7), and the follower tails carry 16 uA, above the string's 12.8 uA at 0.8 V. Iq' falls to 6 uA so that Iq stays at 16 uA. Gm is now centred for the trim, and no follower starves inside +/-0.8 V. The device count is unchanged (only multipliers moved).

The figures below were measured by benches/blocks/gmprop_tb.sp (schematic, 2026-12-20). The linear range is given on each side of zero, the currents are above Iq at TRIM 7.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Gm at TRIM 7 (uA/V) | 7.35 | 6.46 | 8.30 |
| Gm at TRIM 0 / 15 (uA/V) | 3.79 / 15.67 | 3.33 / 13.69 | 4.27 / 17.76 |
| worst step error from 1.1 (%) | 0.09 | 0.21 | 0.06 |
| Iq (uA) | 15.79 | 15.59 | 16.18 |
| offset, no mismatch (mV) | 0.001 | 0.005 | 0.005 |
| linear range, vdiff > 0 (mV) | 440 | 460 | 490 |
| linear range, vdiff < 0 (mV) | 220 | 160 | 320 |
| current at +0.8 V / -0.8 V (uA) | 4.26 / -9.55 | 3.60 / -9.29 | 4.96 / -9.96 |
| current at +2 V / -2 V (uA) | 4.63 / -9.55 | 3.71 / -9.29 | 5.94 / -9.96 |
| SP input capacitance, 10 / 100 MHz (fF) | 7.1 / 29.9 | 8.7 / 27.6 | 6.8 / 33.0 |
| Gm bandwidth (MHz) | 61 | 38 | 89 |
| VDD12 current, IB excluded (uA) | 52.9 | 51.5 | 55.5 |

Still failing: the linear range, +/-0.8 V wanted. Cause: the limit is headroom on each side, no longer current. For +/-0.8 V about the detector's 0.6 V common mode each string end must follow its input from 0.2 to 1.0 V. A PMOS follower reaches down only to its own Vsg (about 0.41 V, with its gate at VSS), which bends the positive side near 0.44 V. On side B the string's tap is reached through NMOS force and sense trees whose gates sit at VDD12. Above about 0.7 V on the tap they stop conducting, B runs to the rail, side B's follower turns off, and the output falls to Iq' alone. That is the step to about -9.5 uA just past -0.2 V, a current of the right sign but far from linear. With this curve and Gm per TRIM in the typical parameters (tests/cases/model_params_tt.json), the model (`python3 -m model tests/cases/model_params_tt.json --seed 1`, 2026-12-20) reads hold_mhz = 2.07, bw_min_mhz = 3.20, bw_max_mhz = 4.05 and peaking_db = 0.20, and the typical part now trims to 7 or 8. The hold figure rests on the positive side's 4.6 uA. At ss_hot that side gives only 3.7 uA, so the hold range at the slow corner is not yet shown.

Next attempts, not made here: CMOS switches in both trees (about 60 more devices), force devices that reach close to VSS with complementary OTA inputs, or D5's own route, the detector's swing halved with Gm doubled at the present linear range, which keeps beta.

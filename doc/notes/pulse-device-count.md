# pulse: device count

The window shaper held 158 MOS devices, most of them in a one-hot SEL decoder (42), five inverter
branches with a tri-state multiplexer (40) and a dummy copy of that multiplexer in the start path
(24). At about 13 us a device and Newton iteration it cost the loop deck as much as a fifth of its
MOS. It now holds 61 MOS devices (34 NMOS, 27 PMOS), with the same ports, rppd and cap_cmim count
and function.

## 1. Design

The window is NAND(R2, B), so the start path is the input buffer alone. B follows MB through two
skewed inverters. MB is pulled down through a data device on R2 and then one NMOS leaf for the
selected code. Code 4's leaf goes straight to VSS. Codes 0 to 3 pass SEL0 or SB0 first and a leaf
gated by H1 (SEL2 low, SEL1 high) or H0 (SEL2 low, SEL1 low) after it. The strength of the selected
leaf sets the width. SEL2 high turns H1 and H0 off, so codes 5 to 7 see code 4's leaf alone. The
decoder is one inverter and two NOR2 gates. H1 is NOR(SEL2, H0), so SEL1 needs no inverter.

The splitter keeps its inverter and transmission-gate sides without the cross-coupled pair; xsb,
the transmission gate, xsd and the SMPB driver's NMOS were resized for skew, and the SMP and SMPB
drivers keep their PMOS. STB is five inversions after B. R2 drives MID's RC directly, and MID drives
LATE's RC, so the two RC drivers are gone.

## 2. Figures before and after

The figures below come from `signoff sim benches/blocks/det.toml pulse` at each corner on
2026-12-23, schematic, with the bench's loads (ccspd on SMP and SMPB, 30 fF on STB, 10 fF on MID
and LATE). Before is the 158-device schematic. Its edge times were taken with the edge measurements
added to the bench in the same change. Edges are 20 to 80% and the worst over the eight codes.
Widths change from before by at most 2.7%.

| figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| width, SEL 0 (ps) | 282.03 | 277.35 | 387.31 | 397.27 | 205.61 | 202.50 |
| width, SEL 1 (ps) | 226.97 | 221.25 | 310.77 | 314.97 | 164.44 | 161.84 |
| width, SEL 2 (ps) | 191.57 | 187.70 | 262.36 | 267.62 | 137.63 | 136.61 |
| width, SEL 3 (ps) | 161.82 | 158.70 | 223.51 | 223.79 | 114.30 | 116.42 |
| width, SEL 4 (ps) | 142.73 | 138.81 | 196.38 | 196.99 | 100.30 | 100.13 |
| width, SEL 5 to 7 (ps) | 142.73 to 142.74 | 138.81 to 139.24 | 196.38 | 196.99 to 197.73 | 100.30 | 100.13 to 100.42 |
| SMP/SMPB skew (ps) | 9.00 | 2.76 | 11.74 | 4.42 | 5.47 | 3.65 |
| STB after window (ns) | 0.300 to 0.306 | 0.299 to 0.307 | 0.436 to 0.445 | 0.423 to 0.434 | 0.218 to 0.224 | 0.220 to 0.227 |
| MID after REF (ns) | 1.222 | 1.241 | 1.630 | 1.600 | 0.922 | 0.963 |
| LATE after MID (ns) | 1.116 | 1.120 | 1.449 | 1.448 | 0.857 | 0.862 |
| SMP rise (ps) | 19.41 | 18.70 | 27.02 | 25.98 | 14.37 | 13.80 |
| SMP fall (ps) | 19.68 | 19.37 | 28.06 | 27.73 | 14.64 | 14.46 |
| SMPB rise (ps) | 21.61 | 21.34 | 30.20 | 29.72 | 15.95 | 15.74 |
| SMPB fall (ps) | 22.30 | 21.17 | 31.70 | 29.94 | 16.65 | 15.83 |
| REF to SMP (ps) | 371.7 | 217.1 | 524.6 | 304.3 | 276.6 | 161.5 |
| user CPU of the bench run (s) | 41.5 | 17.4 | 46.5 | 18.4 | 44.8 | 19.6 |

The window now opens 115 to 220 ps sooner after REF (the REF to SMP row), because the start path
lost its multiplexer copy. The loop bench takes the window's centre from its own preset runs
(window_centre_deg), not from a stored value.

## 3. Attempts

1. **One delay node with a switched load (dropped).** An inverter (D1) discharged a node whose
   load was a tree of transmission gates with an NMOS gate capacitor behind each, SEL2 at the
   root (68 devices). At tt the pulse bench gave 289.4, 266.2, 258.9, 238.4, 171.6 ps for SEL 0
   to 4. The capacitors behind a second gate were hidden: doubling the capacitor that codes 0 and 1
   share added 2.4 ps at code 1. The on-resistance of the gates times their capacitor was longer than D1's fall, so D1
   crossed the next stage's threshold before the capacitors discharged. A weaker D1 would have
   fixed that, but the fixed load of its own node then gave 211 ps at code 4 alone.
2. **Selected pull-down with the data device at VSS (dropped).** MB was pulled down through the
   tree with the data device at the bottom. A four-deep PMOS stack gave 274 ps at code 4 and
   424 ps for codes 0 to 3. A four-deep NMOS stack gave 168 ps and 231 to 235 ps. A three-deep
   NMOS tree with skewed buffers could be sized to the widths at tt (142.9, 162.7, 187.1, 227.3,
   282.2 ps for SEL 4 to 0). The slow codes got their strength from long leaves (0.33 and
   0.57 um), and those spread more over corners, so SEL 0 read 434.4 ps at ss_hot (12.2% over
   before) and SEL 1 340.6 ps (9.6%). Between windows the internal nodes charged from MB
   through the leaves to 0.95 to 1.1 V (tt), and each fall had to discharge them first. These
   figures come from a design deck in the run folder with the bench's loads and codes 4 to 0 only.
3. **Data device on top, leaves to VSS (kept).** The internal nodes now rest at VSS through the
   selected path. Every leaf is minimum length. Code 0's delay comes from a narrow leaf behind a
   weak SB0 device, with a wide code 2 leaf behind the same device. Every code now spreads about as much as
   code 4 (ss_hot at 1.41 to 1.43 times tt, against 1.52 for a 0.48 um code 0 leaf in the same
   tree). The leaves were then sized about 1.8% under the tt widths to centre the corners.
   The splitter was retuned without its cross-coupled pair, and the decoder's SEL1 inverter, the
   MID and LATE RC drivers and the dummy multiplexer went. The table in section 2 gives its figures.

Nothing was run outside tt, ss_hot and ff_cold, and no mismatch samples were drawn. The narrowest
leaf (code 0, 0.3 um) will show the largest mismatch in width.

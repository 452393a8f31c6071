# ring: steering pair saturated by the PMOS fold

- What failed: operating point at tt, sink 16 uA: the CTRL-side steering transistor's collector
  (PMOS diode) sat at 0.90 V with its base at CTRL = 1.75 V.
- Cause: sg13_hv PMOS is weak: a 2u/1u diode needs |Vgs| = 1.8 V at 40 uA (measured: 1.16 V at
  10u/1u, 0.83 V at 20u/0.45u).
- Fix: fold diodes 20u/0.5u (|Vgs| about 0.85 V at every corner), so the collector sits at about
  1.65 V, within 0.15 V of the highest CTRL. The IB diode went from 4u/1u (|Vgs| 1.56 V) to 10u/1u
  (1.2 V) to leave the bias block's cascode more headroom.

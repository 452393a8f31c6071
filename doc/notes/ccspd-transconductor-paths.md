# ccspd: gain, phase offset, PDEN-low residual and kick

Bench: benches/blocks/det.toml, bench "det" (refrx + pulse + ccspd), tt, schematic, SEL = 4, 3.2 GHz.

1. **Gain limited by the transconductors' output conductance.** Going from 6u/9u to 11u/16.5u
   (N/P, L = 0.13u) raised the held slope only from 0.64 to 0.74 V/rad. In the window the pair acts
   as an inverter with gm/gds of about 5 into the node: SP tracks towards -(gm/gds) v_gate with a
   time constant of about 100 ps, close to the 140 ps window. This also sets the +/-0.75 V
   saturation at +/-90 degrees and shortens the node's memory across a window (each window keeps
   only part of the previous sample, on top of the leak). Not fixed: a longer L multiplies the gate
   capacitance on the AC-coupled gate node. Kept at 11u/16.5u.
2. **Kick measured double.** The third ccspd copy (off-current check) shared the reference copy's
   tap nodes, so the reference current was twice its value and the "kick" read -8 fC. Fix: the
   third copy now has its own 2.3 V tap node.
3. **Current steering (dummy switches to a shared node DM) tried and dropped.** It cut the kick from
   2 fC to 1 fC and made PDEN-low clean (0.001 mV), but the PMOS path (switch, enable) had too
   little gate drive, DM settled at 0.2 V, the legs' hold-state drains depended on the tap's phase,
   and the S-curve moved by -21 to -28 degrees with the held slope down to 0.48 V/rad. Back to
   transconductors that carry no current in the hold (drains rest at the rails, same on both
   legs): offset -4.7 degrees, slope 0.79 V/rad.
4. **Shared enable tails joined the SP and SN legs.** With PDEN low, a shared source node let a
   tap-dependent current flow between the legs in the window (230 mV SP-SN with drain clamps, 21
   mV without). Fix: one pair of enables per leg. PDEN low still left 40 mV of SP-SN at +30 degrees,
   because the off legs' drain/source nodes floated and followed the gate through Cgs/Cgd at
   3.2 GHz. Closed by the enables in series between switch and transconductor
   (doc/notes/ccspd-pden-residual.md).
5. **Kick 2 fC against 0.5 fC (open).** The window step of the transconductors' drains (0 to
   0.4 V, 1.2 to 0.8 V) couples through Cgd and the change of channel charge into the gate node.

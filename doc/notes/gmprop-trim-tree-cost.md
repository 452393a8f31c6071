# gmprop: the trim trees keep their 68 devices

## 1. Question

gmprop has 97 PSP devices in the loop deck, and 68 of them select the trim: the force tree (30
NMOS), the sense tree (30 NMOS) and the four TRIM inverters (8). TRIM is static in a run, so the
trees only carry the string's current and voltage. The aim was fewer devices with the same Gm at
every trim (within 1%), the same offset, input range and input capacitance, and the same ports.

## 2. Why the trees stay

Each tree selects one of 16 taps with pass switches driven by TRIM[3:0] and their complements. A
binary tree of 16 leaves needs 30 switches, and any one-hot form needs a 4-to-16 decoder, which
has more devices than the tree it replaces, unless the decoding moves into the logic and the port
becomes 16 bits wide. The ways of cutting devices that keep TRIM[3:0] were each checked against
the function on paper, and none was simulated:

- One tree in place of two. The force tree carries the string's current, and its switches (gate at
  1.2 V over a 0.6 V channel) change their resistance with the signal. Sensing the tap through the
  same switches brings that resistance back into Rs, which is the fault the sense tree was added
  for: the linear range fell to 100 mV at TRIM 7 (doc/notes/gmprop-tail-ro.md). Sharing only the
  upper levels puts the force current's drop into the sense path in the same way.
- No force tree, with follower B on the string's far end (K0) and only the tap sensed. The current
  is still (V(SP) - V(SN)) / Rs(k), but it also flows through the rest of the string below the
  tap. At TRIM 7 that is 59 k under the 62.3 k of Rs, and the 12.8 uA at 0.8 V of input would put
  B 0.76 V below SN, under VSS at the low end of the input range.
- Segments shorted by four switches (binary-weighted resistors). The sum is linear in the code,
  while Gm steps by 1.1 a code, and the shorting switches sit in the string's current path, where
  they can't be sensed.
- The trim moved to the output copy (switched mirror units). Integer unit counts with binary
  weights also give linear steps, not 1.1 a code within 1%, and Iq would move with the trim.
- PMOS switches on the complement branches in place of the inverters. That saves the 8 inverter
  devices but not a tree switch, and a PMOS pass switch stops conducting below about 0.45 V, so
  half of the codes would lose the low end of the input range that the NMOS trees keep.

gmprop is left as it is (97 PSP devices, 16 r3_cmc, 2 cap_cmim). Its Gm, offset, range and input
capacitance are those of doc/notes/gmprop-hold-range.md.

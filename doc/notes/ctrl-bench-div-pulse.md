# ctrl bench: DIV held high after a SEL write to N = 16

What failed: in the logic bench (benches/logic/logic.py, tt plant parameters, 2026-12-20, model plant) sel_in_state_1, sel_in_state_5, sel_lock_32_to_16 and sel_lock_20_to_16 did not relock within 20 us. Band search ended at band 0, with the ring at 4.3 GHz.

Cause: the harness, not ctrl. It made each DIV pulse half a DIV period long, with the period taken from Plant.modulus. The plant sets that attribute once, from the rate it is built at, and does not follow SEL. The four cases write N = 16 to a plant built at N = 32, so each pulse lasted a whole DIV period, DIV stayed high, ctrl counted too few edges and every trial band read slow.

Fix: the harness takes the modulus from the SEL that it hands the plant, and stops with an error if a DIV pulse reaches the next DIV edge. The four cases relock in 14.8 to 16.8 us. Later the plant's modulus was made to follow SEL, loaded at the divider's terminal count: each DIV edge now carries the count it loaded, and the harness sizes each pulse from it.

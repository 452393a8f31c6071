# ctrl: the handover started a few MHz off at N = 20

What failed: in the logic bench (benches/logic/logic.py, tt plant parameters, 2026-12-20, model plant) cold_start_n20 locked in 22.19 us against the 20 us limit. Its first handover lost the lock window after 48 cycles and went back to FLL. The ring ran 7.5 MHz fast when the RC took over and still 2 MHz fast 30 cycles later, past the proportional path's hold range, so DIV's edge walked from 1.07 ns after REF to REF itself in 45 cycles.

Cause: two offsets added up. The PLL's exit set the accumulator to F, which sat 0.26 code above the mean of its targets. In the last gear F moves 1/64 code a decision, and the sign still changes in every block of 8 while the proportional step carries the offset in the sign's duty. RCBYP also fell on the exit cycle, so the RC started from the PLL's last target, F plus or minus 2 codes, and took 16 to 32 cycles to forget it.

Fix: the PLL sums its targets over the 16 exit blocks and hands over their mean. RCBYP stays high until the DAC has run a cycle on the code nearest that mean, so the RC starts within half a code of it. The same cold start now hands over 0.8 MHz off, DIV's edge moves 50 ps in the handover, and it locks in 15.99 us.

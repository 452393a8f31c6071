# ctrl: cold starts with little margin under 20 us

What failed: in the logic bench (benches/logic/logic.py, tt plant parameters, 2026-12-20, model plant) cold starts took 14.9 to 17.0 us, and the seed case at N = 32 took 19.17 us. START alone took 2.2 us, and a band check's rerun of FLL added 1.9 us.

Cause: START counted windows of 64 cycles. The ring's 0.6 us start-up fell inside the first window, which then read implausible, so START took three windows. The FLL's minimum of 192 cycles, which lets F resolve the band check, also held the FLL run after the check, where F only has to reach the PLL's pull-in.

Fix: START counts windows of 16 cycles, with 4 to 64 edges plausible, since it only has to see DIV running. BAND now starts about 1 us after RSTN's release. FLL_MIN holds only the run before the band check. Cold starts now take 15.7 to 17.2 us, 17.14 us on the band check's path, and the seed case at four seeds a rate (20 cold starts) 15.8 to 17.2 us.

# cmp: the preamp does not recover a reversed full-size sample in 0.5 ns

What failed: in a bench where each sample node kept the previous cycle's sample until the window
(no leak), the +1 mV step that follows -5 mV was decided wrong at tt: 0.5 ns after the window
starts, OPP - OPN still had the old sign.

Cause: the preamp's output pole, 30 kohm on about 10 fF (rppd, cascode drain, latch input,
canceller, wiring): tau about 0.3 ns. More current (lower R) would cost gain or input-pair
headroom at a 0.6 V input common mode.

What was done: the bench now gives the sample nodes the detector's own leak (80 kohm to VCM, tau
4 ns), so a node keeps 8% of the previous sample at the next window, as in ccspd. Every step from
5 mV down to 0.02 mV, alternating, is then decided right at tt, ss_hot and ff_cold. Open: a use
with much larger retention (a leak slower than 10 ns) needs the preamp's pole moved.

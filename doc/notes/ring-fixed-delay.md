# ring: a fixed delay cell gives a control range that shrinks in the slow bands

- What failed (by analysis, not simulated): the delayed pair fed through a fixed delay (emitter
  follower plus RC, or a small CML cell). The blended delay is fixed in ps while the stage delay
  grows about 3x from band 0 to band 31 with the band capacitance, so the control range falls as
  1/stage delay: about 12% of f in band 0 would be about 4% in band 31, less than the 4% headroom
  to each rail that R13/D7 ask for, and Kring (Hz/A) would go as f^2 instead of f (D1's
  cancellation of the detector's 1/f lost; 4x over the rates instead of 2x).
- Cause: the delay element does not see the band capacitance (ring has no band ports).
- Fix: the delayed pair takes the previous stage's signal one stage delay later, i.e. the stage's
  own output (cross-coupled pair). Its delay is the stage's, so the range is a near-constant share
  of f. Measured (ring bench, tt): see ring-steering-range.md. This departs from the first version
  of the plan, which fed the delayed pair from the previous stage through a small delay cell; ports
  and behaviour (higher sink, higher f) are unchanged.

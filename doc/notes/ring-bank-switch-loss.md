# ring: the ring stopped in the slowest bands at a high CTRL sink

- What failed: ring_tb (tt), all bands switched in, sink 205 and 268 uA: the .ic kick decayed
  (swing 0.09 V, then 1.5 mV). Band 0 ran, but its swing fell as the sink rose.
- Cause: two losses of loop gain at once. (1) bandcap switches of 5 kohm a unit (sg13_hv NMOS
  0.35u/0.45u): the series R-C of the bank is lossy near w R C = 0.4 and shunted the 250 ohm load by
  about 1.4 mS; the same run with ideal capacitors oscillated at 1.7 to 2.2 GHz. (2) The fast pair at
  Nx=1 has re = 28 ohm, which caps the stage gain near 4 with 1.6 mA; at a high sink almost no
  current is left in the regenerative pair to make up for it.
- Fix: switch unit 1.8u/0.45u (about 1 kohm, w (R/2) C = 0.11 at 2.5 GHz); fast pair Nx=2; an
  11 uA floor in the delayed (regenerative) reference, so every stage keeps at least 12% of its
  current regenerative. All bands now oscillate at both ends of CTRL.

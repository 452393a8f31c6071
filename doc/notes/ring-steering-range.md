# ring: control range 62% of f instead of about 12%

- What failed: ring_tb (tt), band 0, sink 16 to 268 uA: 3.99 to 6.46 GHz with the delayed pairs'
  share of the tail steered from 0.36 to 0.04.
- Cause: the stage delay is steep in the regenerative share; the whole 40 uA of the steering pair
  was steered into the references.
- Fix: the steering pair's outputs are folded 5:1 (sg13_hv PMOS 20u:4u) and added to fixed floors
  (81 uA fast, 11 uA delayed): the delayed share now moves from about 0.19 to 0.12. Result
  (ring_tb, tt, final schematic): 11.0% of f in band 0 (4.28 to 4.75 GHz), rising to 16.0% in band
  31 (1.26 to 1.46 GHz); at band 7 the local Kring spans 1.58 to 1.87 THz/A over the five sinks.

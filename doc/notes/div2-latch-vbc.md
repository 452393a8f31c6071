# div2: forward Vbc of the latches at slow_cold

What failed: the first div2's latch devices were driven into forward Vbc near a balanced clock. In a
scratch deck of the divider chain (a 3.2 GHz sine through 200 ohm into cmlbuf, div2, div2 and
cml2cmos, the bias block for every IB, 5 ps, 6 ns from the operating point, schematic, 2026-12-21)
the worst forward Vbc over each device group of the first div2 read as below.

| corner | tail | clock pair | tracking pair | hold pair |
|---|---|---|---|---|
| ss_hot | 0.175 V | 0.196 V | 0.421 V | 0.468 V |
| slow_cold | 0.639 V | 0.173 V | 0.441 V | 0.482 V |

With the bias block from before its Vbe / R unit the tails reached 0.65 V at ss_hot as well
(doc/notes/bias-ptat-2v5.md).

Cause: each latch stacked an npn tail, the clock pair and the data pairs, with the clock shifted one
Vbe down by emitter followers. The tail's Vbc and the clock pair's Vbc add up to about
3 Vbe + 0.2 V of degeneration + half the clock swing - VDD25, which is 0.81 V at slow_cold
(2.375 V, Vbe 0.86 to 0.95 V at -40 C). No clock shift splits that under 0.4 V for both devices.
The hold and tracking pairs see the latch's whole swing as Vbc, and the swing with its overshoot
(0.45 to 0.51 V peak to peak) was over 0.4 V at every corner.

Fix: the tail transistors are gone. The clock pair is each latch's current source, its emitters
run to VSS through 740 ohm, and the clock reaches its bases through 400 fF cap_cmim onto a replica
level (an npn diode at 2 x IB over 6 kohm, through 6 kohm to each base). The stack is then two Vbe
and the 0.55 V across the emitter resistor. The loads went from 400 to 350 ohm. The followers, their
sinks, the tails and the helper are gone: 27 devices in place of 33 (13 npn in place of 20, 2 PSP).
Note that the tail current follows the clock's envelope, about 1.3 times the balanced current at a
full clock, so the swing is set at the clock's peak. The same deck gives the figures below.

| corner | IB, first div2 | clock pair | tracking pair | hold pair | first div2 swing | second div2 swing |
|---|---|---|---|---|---|---|
| tt | 50.0 uA | -0.023 V | 0.308 V | 0.328 V | 0.315 V | 0.211 V |
| ss_hot | 40.7 uA | -0.170 V | 0.250 V | 0.266 V | 0.258 V | 0.155 V |
| ff_cold | 61.8 uA | 0.047 V | 0.360 V | 0.380 V | 0.365 V | 0.253 V |
| slow_cold | 43.2 uA | 0.198 V | 0.291 V | 0.312 V | 0.299 V | 0.203 V |

Swings are single-ended peak to peak after 3 ns. The second div2 reads lower in every group.
The first div2 divided right at 1.0, 4.5, 5.5 and 6.5 GHz at ss_hot and at 4.5, 5.5 and 6.5 GHz
at ff_cold (same deck, 3 ps steps at the three higher frequencies). cml2cmos's D4 kept its full
levels, and its duty over one cycle at 3.2 GHz moved from 56.0% to 59.6% at ss_hot and from 53.2% to
53.6% at tt, because the second div2 now swings less into cml2cmos. The divider bench prints the worst
forward Vbc of each div2 (vbc_div2a_mv, vbc_div2b_mv, vbc_max_mv) from its 3.2 GHz run, start-up
included. Its bias currents are ideal 50 and 30 uA sinks, which are above the bias block's at
ss_hot and slow_cold, so its figures there are on the high side.

The divider bench at ss_hot (benches/blocks/div.toml, schematic, 2026-12-21, 15.2 CPU-minutes)
reads vbc_div2a_mv = 333.8 and vbc_div2b_mv = 201.5 with its ideal 50 uA, divides right at every
tested frequency up to 8 GHz (f_div2a_max_ghz = 8), counts 8 through the chain and every div48
code, and gives 1.75 mA for the first div2 and 1.05 mA for the second. The bench had no Vbc figure
before this change.

At slow_cold (benches/blocks/crossings.toml, schematic, 2026-12-21, 12.7 CPU-minutes) the bench
reads vbc_div2a_mv = 391.6 and vbc_div2b_mv = 225.6, under 0.4 V by 8 mV with its ideal 50 uA where
the bias block gives 43 uA (0.312 V in the scratch deck), and divides to 8 GHz. Its div48 code run
stopped there ('timestep too small' at 2.7 ns in cmlbuf's xqd, 15 ps): with the clock AC-coupled,
the input's static offset no longer holds the div2, which ran free at a 15 ps step. The bench now
cuts the two div2's bias for that run, and at slow_cold it then reads every div48 code right
(4, 5, 6, 7, 8, 8) with the same Vbc figures (16.9 CPU-minutes). It was not run again at ss_hot
or tt after that change.

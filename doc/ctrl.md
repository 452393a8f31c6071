# Tarcs ctrl: the sequencer

## 1. Design

ctrl (rtl/ctrl.sv) brings the loop from reset to lock and watches it there. It runs on two clocks that are asynchronous to each other. REF (10 ns) clocks the state machine, the integral path (rtl/ctrl_integral.sv) and the register block. DIV (3.2 ns at most) clocks only a 10-bit Gray counter of DIV edges and the reference watchdog. The REF domain reads the Gray count through two flops and converts it to binary, so a count read across an increment is off by at most one and the error is taken back at the next read. Every count below is the difference of two such reads.

DIV is sampled by three matched flops clocked straight from the REF, MID and LATE pins. Each sampling flop is the first stage of its synchroniser and a REF flop the second: MID and LATE are fixed delays of REF, so a sample has at least 7.6 ns to resolve before REF takes it. The MID sample gives the early/late sign of the DIV phase lock. The REF and LATE samples frame the lock window: the DIV edge is inside when DIV is low at REF and high at LATE.

The DAC code is the top 6 bits of the 20-bit accumulator, and one code is 2^14 accumulator LSB. During acquisition ctrl computes the accumulator value it wants each cycle and steps the accumulator by the difference, so the sigma-delta's remainder carries on undisturbed. From the handover on, the accumulator steps by the gear's KI on each comparator decision (DEC = 1 steps up, more cells, faster ring). A higher code gives a faster ring, and B = 0 is the fastest band.

RSTN is asserted low and asynchronously. Its release is synchronised to REF by two flops and to DIV by two more, so a register write within two REF cycles of the release is ignored. While RSTN is low every output holds its reset value, listed in section 5.

## 2. Acquisition

The sequence runs through the states below in order. Each state's counts, gears and exits are given in the table, and the constants they use in section 3.

| state | code | B | DAC | RCBYP | PDEN | action | exit |
|---|---|---|---|---|---|---|---|
| START | 0 | 32 | mid-code | 1 | 0 | count DIV in windows of 16 cycles | two consecutive windows with 4 to 64 edges: BAND |
| BAND | 1 | trial | mid-code | 1 | 0 | binary search from bit 5 to bit 0, one window of 64 cycles a bit | after bit 0: RECOUNT |
| RECOUNT | 2 | B, then its neighbour | mid-code | 1 | 0 | count both bands, 64 cycles each | the nearer count to 64 is kept (a tie keeps B): GAIN |
| GAIN | 3 | kept | 8, then 56 | 1 | 0 | count 128 cycles at each code, TRIM from the difference | FLL, or a failed pass if the difference is under 3 |
| FLL | 4 | kept | counter loop | 1 | 0 | counter phase detector through the digital PI | the error within one count for 128 cycles, and 192 cycles run before the band check: band check, then PLL |
| PLL | 5 | kept | phase loop | 1 | 0 | DIV at MID through the geared bang-bang PI | in the last gear, 16 consecutive blocks of 8 decisions, each with a sign change: HANDOVER |
| HANDOVER | 6 | kept | DEC | 1, then 0 | 1 | integral held for 96 decisions, then the settling gear | lock gear reached, or 160 decisions after the hold: WATCH |
| WATCH | 7 | kept | DEC | 0 | 1 | lock gear, window, counter and rail watched | LOCK conditions held for 256 cycles: LOCKED |
| LOCKED | 8 | kept | DEC | 0 | 1 | LOCK high | a loss of lock: FLL |
| FAIL | 9 | 32 | mid-code | 1 | 0 | CALFAIL set, LOCK low | a SEL write or RSTN |

START's windows are short because they only show that the bias, the ring and the dividers run. Each window starts 6 cycles after the band or code is set: the ring settles within a few ns with the RC bypassed, and the Gray read lags DIV by 2 to 3 cycles.

Band search is a successive approximation. For each bit from 5 down to 0 the bit is set on the band kept so far and the band is counted. A count above 64 means the trial band is too fast, so the bit stays set. Otherwise it is cleared. A count under 16 returns to START. The neighbour counted in RECOUNT is B + 1, or 62 when B = 63.

TRIM is read from the count difference d = count(56) - count(8) by the table below, which is TRIM = 7 - round(ln(d / 10.9) / ln 1.1) limited to 0..15. A larger difference (more Hz per code) gives a lower TRIM. One count is about 9% of the nominal difference, close to one TRIM step, so TRIM 11 and 14 are never chosen.

| d (counts) | 3 to 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14, 15 | 16 | 17, 18 | 19, 20 | 21 and up |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TRIM | 15 | 13 | 12 | 10 | 9 | 8 | 7 | 6 | 5 | 4 | 3 | 2 | 1 | 0 |

The nominal difference D_NOM is the one at which TRIM 7 gives the loop gain beta = Kpd Gm Kring 2 pi Tref = 0.185. The difference counts 48 codes over 128 cycles at N, so Kring = d N f_ref / (6144 Icell), and the detector's charge per radian scales as 32 / N, which cancels N. Hence D_NOM = 0.185 x 6144 Icell / (2 pi x 32 Kpd Gm7), with Kpd the detector's held volts per radian at N = 32 and Gm7 gmprop's transconductance at TRIM 7. The model's tt parameters (tests/cases/model_params_tt.json, 2026-12-20: Kpd 0.282 V/rad, Gm7 7.35 uA/V from gmprop_tb at tt, Icell 4 uA) give 10.9. The DAC's span of 11.7% of f over 48 codes gives d of about 10.7 at every rate, so a typical part trims to 7 or 8.

The frequency loop (FLL) keeps a counter error e, the REF edges less the DIV edges counted since FLL began, saturating at +/-4. Its integral word F steps by KF e each cycle, and the accumulator is set to F + KPF e, limited to the DAC's range. At the exit the accumulator is set to F. The exit needs 192 cycles in FLL so that F resolves the band check, and a run after the check exits after its 128 cycles. The band check compares F's code with mid-code (32): more than 10 codes above steps the band one faster (B - 1), more than 10 below one slower (B + 1). F is reset to mid-code and FLL runs once more. The band check is made once after each GAIN.

The phase loop (PLL) takes a sign s each cycle from DIV sampled at MID: s = +1 (DIV high, its edge early) steps F down by KI2, and s = -1 steps it up. The accumulator is set to F - (KP2 / 2) s, so every sign change moves the ring by KP2 codes. The gear shifts down after at least 16 decisions with at least 4 sign changes in the gear. In the last gear the decisions are taken in blocks of 8, and the exit needs 16 consecutive blocks that each hold a sign change. A sliding test (no run of 8 equal signs) is not used, because the sign reaches the DAC 3 cycles after its sample and the limit cycle's runs are 6 to 8 decisions long. At the exit the accumulator is set to the mean of the 128 targets of the exit blocks, not to F. F alone can be part of a code off while the signs still change in every block, because the proportional path then carries the offset in the duty of the sign.

At the handover PDEN rises. RCBYP stays high until the DAC has run one cycle on the code nearest the handed-over word (from the third cycle of HANDOVER, and at the latest after 24 decisions), so the RC starts within half a code of it. Released at once, the RC would start from the PLL's last target, two codes off. The integral path is held for 96 decisions while the proportional path pulls the phase in and holds the RC's transient. The RC still starts up to half a code from the word and settles with a time constant of 16 to 32 cycles (pole 0.5 to 1 MHz), and 96 decisions are three time constants at the slowest pole. A settling gear that followed DEC during the transient would integrate it and hand the lock gear an accumulator off by the transient's area. The accumulator then steps by the settling gear on each DEC, starting at 14 LSB (about 5 kHz at 3.2 GHz) and halved at each change of DEC. The lock gear KI_LOCK takes over when the halved step reaches it, and at the latest 160 decisions after the hold, so the handover ends within the 256 cycles that LOCK needs.

LOCK rises after 256 consecutive cycles in which the DIV edge is inside the window, e equals its value at the start of the handover and the code is off its rails (1 to 62), counted from the start of the handover. The handover must also be over.

## 3. Constants

The model mirrors these constants. Accumulator values are in LSB of the 20-bit accumulator (one code is 16384 LSB).

| name | value | unit | use |
|---|---|---|---|
| MID_CODE | 32 | code | start, band search, reset and recovery code |
| TARGET | 64 | edges | DIV edges over 64 REF cycles (any N) |
| START_COUNT | 4 to 64 | edges | plausible START window, 0.25 to 4 times its length |
| PLAUSIBLE | 16 | edges | lowest BAND count, under which BAND returns to START |
| SETTLE | 6 | cycles | before each window |
| WINDOW_S | 16 | cycles | START windows |
| WINDOW_A | 64 | cycles | BAND and RECOUNT windows |
| WINDOW_B | 128 | cycles | GAIN windows |
| GAIN_CODES | 8, 56 | code | GAIN |
| D_NOM | 10.9 | edges | TRIM = 7 |
| D_MIN | 3 | edges | smallest plausible difference |
| E_SAT | 4 | edges | counter error limit |
| KF | 8192 | LSB per edge | FLL integral, each cycle |
| KPF | 262144 | LSB per edge | FLL proportional (16 codes) |
| FLL_MIN | 192 | cycles | FLL run before the band check |
| FLL_HOLD | 128 | cycles | error within one count |
| BAND_CHECK | 10 | code | distance from mid-code that steps the band |
| KP2 | 262144, 131072, 65536 | LSB | PLL gears 0, 1, 2 (16, 8, 4 codes between the two signs) |
| KI2 | 4096, 1024, 256 | LSB | PLL gears 0, 1, 2 |
| GEAR_MIN | 16 decisions, 4 sign changes | | PLL gear shift |
| PLL_BLOCK | 8 | decisions | a block of the PLL exit |
| PLL_HOLD | 128 | decisions | PLL exit, 16 blocks, and the targets averaged for the handover |
| RC_LATEST | 24 | decisions | latest release of RCBYP in HANDOVER |
| HOLD | 96 | decisions | integral held at the handover |
| KI_SETTLE | 14 | LSB | first settling step, halved at each change of DEC |
| SETTLE_MAX | 160 | decisions | settling gear's longest run |
| KI_LOCK | 1 for TRIM 0 to 14, 2 for TRIM 15 | LSB | lock gear |
| LOCK_COUNT | 256 | cycles | LOCK |
| OUT_COUNT | 4 | cycles | edge outside the window: LOL |
| DRIFT | 2 | edges | counter drift: LOL |
| RAIL_LOCK | 64 | cycles | code at 0 or 63 from HANDOVER on: a band step (and LOL from LOCKED) |
| RAIL_ACQ | 16 | cycles | F's code at 0 or 63 in FLL or PLL: a band step |
| C_TIMEOUT | 800 | cycles | FLL and PLL together, from each entry to FLL |
| BAND_STEPS | 2 | | band steps a pass allows |
| PASSES | 3 | | failed passes before FAIL |
| SILENT | 64 | cycles | no DIV edge: START |
| WATCHDOG | 4 | DIV cycles | no REF level change: LOCK cleared, LOL raised |

## 4. Recovery and special cases

A loss of lock is one of: the DIV edge outside the window for 4 consecutive cycles, e drifting 2 or more from its value at the handover, or the code at a rail for 64 cycles. It drops LOCK, raises LOL and returns to FLL with F taken from the accumulator. The same conditions in HANDOVER and WATCH return to FLL without raising LOL. LOL stays high until LOCK rises again, a SEL write or RSTN.

The code at a rail for 64 cycles from HANDOVER on, or F's code at a rail for 16 cycles in FLL or PLL, steps the band towards the rail's side (top rail: B - 1, bottom rail: B + 1), resets F to mid-code and re-enters FLL. A band step that would leave 0..63, a third band step in a pass, a GAIN difference under 3, or FLL and PLL unfinished 800 cycles after entering FLL ends the pass as failed and returns to BAND. The third failed pass goes to FAIL: LOCK stays low, the band parks at 32 with the DAC at mid-code, and CALFAIL is set. CALFAIL is sticky. It is cleared only by writing 1 to its status bit or by RSTN. The count of failed passes is cleared at LOCK, at a SEL write and at RSTN.

DIV silent for 64 cycles in any state but FAIL returns to START. A ring that never starts therefore holds ctrl in START with LOCK low and CALFAIL clear, and the status register reads state 0.

The reference watchdog runs in the DIV domain. Two 3-bit counters count DIV edges, one cleared asynchronously while REF is high and the other while REF is low, so either reaches 4 only when REF has held one level for 4 DIV cycles. Either at 4 clears LOCK and raises LOL through gates on the output flops, with no REF edge needed, and sets a sticky flag. The watchdog arms once REF, sampled in the DIV domain, has changed level three times after reset, so both counters have been cleared by a real REF edge before either can flag. The REF domain sees the flag when REF returns, restarts at BAND and clears the flag through a handshake.

A write to SEL drops LOCK and PDEN and restarts at BAND, so the band, the gain and TRIM are measured again. Codes 5 to 7 are written as 4 (N = 32).

## 5. Ports

The ports are listed below. Every output is a flop, or a gate of flops for LOCK and LOL.

| port | direction | width | reset | description |
|---|---|---|---|---|
| REF | in | 1 | | reference clock, 10 ns |
| MID | in | 1 | | REF delayed 1.22 ns (pulse, tt) |
| LATE | in | 1 | | REF delayed 2.34 ns (pulse, tt) |
| DIV | in | 1 | | divided ring clock |
| DEC | in | 1 | | comparator decision, valid from STB to the next STB |
| RSTN | in | 1 | | asynchronous reset, active low |
| WE | in | 1 | | register write strobe, sampled at REF |
| ADDR | in | 3 | | register address |
| WDATA | in | 8 | | write data |
| RDATA | out | 8 | 0 | read data, registered, one cycle after ADDR |
| B | out | 6 | 32 | band, 0 fastest |
| T | out | 63 | 32 cells on | idac thermometer cells |
| RCBYP | out | 1 | 1 | idac RC bypass |
| TRIM | out | 4 | 7 | gmprop trim |
| SEL | out | 3 | 4 | rate code, N = 16 + 4 SEL |
| PDEN | out | 1 | 0 | detector enable |
| LOCK | out | 1 | 0 | lock flag |
| LOL | out | 1 | 0 | loss of lock |
| CALFAIL | out | 1 | 0 | calibration failed (sticky) |

## 6. Register map

The register block is read and written in the REF domain. A write takes effect at the REF edge that samples WE high. RDATA presents the register at ADDR one cycle later. Unused bits read 0.

| address | name | bits | access | description |
|---|---|---|---|---|
| 0 | SEL | [2:0] | read/write | rate code; a write restarts acquisition |
| 1 | STATUS | [0] LOCK, [1] LOL, [2] CALFAIL, [7:4] state | read; write 1 to bit 2 clears CALFAIL | state codes as in section 2 |
| 2 | BAND | [5:0] | read | band B |
| 3 | CODE | [5:0] | read | accumulator code (top 6 bits) |
| 4 | TRIM | [3:0] | read | TRIM |
| 5 | COUNT | [7:0] | read | last window count, low bits |
| 6 | COUNTH | [1:0] count high bits, [5:4] failed passes | read | |
| 7 | | | read | reads 0 |

## 7. Verification

The logic bench (benches/logic/logic.py, make logic) runs the Icarus reset test and the cocotb cases of ctrl around the model's plant with the tt parameters (tests/cases/model_params_tt.json). Its figures from one run of the bench on 2026-12-20 (python3 benches/logic/logic.py, model plant) are listed below.

| figure | value | limit |
|---|---|---|
| cases | 43 | at least 6 |
| failures | 0 | 0 |
| unknown_outputs | 0 | 0 |
| cpu_min | 1.10 | |

The cold starts of that run, from RSTN's release to LOCK, are listed below. The slowest path steps the band at the band check, which reruns FLL (band_edge_1, N = 32, 17.14 us).

| N | 16 | 20 | 24 | 28 | 32 |
|---|---|---|---|---|---|
| lock (us) | 15.96 | 15.99 | 17.18 | 15.69 | 16.66 |

The case gray_read_at_increment drives DIV's rising edge in the same timestep as REF's, 1 ps after it and 1 ps before it, for 200 cycles each. Every read in the same timestep is one count low, every other read is exact, and no count over 64 cycles is off by more than one. Icarus resolves a flop that samples in the increment's own timestep to the whole old code, so it can't show a metastable bit or a mix of old and new bits. The case shows instead that each of the 1198 increments of the RTL's Gray register, the wrap included, changes exactly one bit, so any mix that a real flop captures decodes to one of the two counts.

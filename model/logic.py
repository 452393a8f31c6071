# ------------------------------------------------------------------------------------------------
# logic.py: ctrl's sequencer, one REF cycle a step
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .plant import Controls, rate_of_sel, sel_of_rate

# ------------------------------------------------------------------------------------------------
# constants
# ------------------------------------------------------------------------------------------------
ACC_W          = 20
FRAC_W         = 14
ACC_MAX        = (1 << ACC_W) - 1
ACC_MID        = 32 << FRAC_W
CODE_LSB       = 1 << FRAC_W

START_WINDOW   = 16            # REF cycles a plausibility window
SETTLE         = 2             # cycles after a band or code change before counting
SEARCH_COUNT   = 64            # band search window, DIV edges expected
GAIN_COUNT     = 128           # gain measure window
GAIN_LOW       = 8
GAIN_HIGH      = 56
GAIN_NOMINAL   = 14.7          # count difference that gives TRIM 7
TRIM_STEP      = 1.1

ERR_LIMIT      = 4             # counter error saturation
FLL_KP         = 22 * CODE_LSB # per count of change
FLL_KI         = CODE_LSB // 2 # per count a cycle
FLL_HOLD       = 64            # cycles within one count to finish
BAND_CHECK     = 10            # codes from mid-code

PHASE_KP       = CODE_LSB      # DIV phase lock, proportional kick
PHASE_GEAR     = 2048          # first integral step, LSB
PHASE_GEAR_MIN = 256
PHASE_BLOCK    = 8
PHASE_BLOCKS   = 16

HAND_HOLD      = 24            # decisions with the integral path held
HAND_GEAR      = 28            # about 10 kHz at 3.2 GHz
HAND_DECISIONS = 128
KI_LOCK        = (1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 2, 2, 2, 2)

LOCK_CYCLES    = 256
LOL_OUTSIDE    = 4
LOL_DRIFT      = 2
RAIL_CYCLES    = 64
C_TIMEOUT      = 800           # 8 us
BAND_STEPS_MAX = 2
PASSES_MAX     = 3
BAND_PARK      = 32


@dataclass
class Observation:
    div_edges: list            # DIV rising edges in the last cycle, seconds after its REF edge
    dec:       int             # DEC of the last cycle


class Sequencer:
    def __init__(self, n, t_ref, mid_s, late_s):
        self.sel = sel_of_rate(n)
        self.t_ref = t_ref
        self.mid_s = mid_s
        self.late_s = late_s
        self.cycle = 0
        self.band = BAND_PARK
        self.trim = 7
        self.pden = False
        self.rcbyp = True
        self.acc = ACC_MID
        self.sd = 0
        self.cells = 32
        self.lock = False
        self.lol = False
        self.calfail = False
        self.passes = 0
        self.events = []                  # (cycle, name, value)
        self.handover_acc = None
        self.previous_edges = []
        self.silent = 0
        self.band_steps = 0
        self.kick = 0
        self.enter("start")

    # ---------------------------------------------------------------------------------------------
    # helpers
    # ---------------------------------------------------------------------------------------------
    def enter(self, state):
        self.state = state
        self.count = 0
        self.timer = 0
        self.events.append((self.cycle, state, None))
        if state == "start":
            self.plausible = 0
        elif state == "search":
            self.bit = 5
            self.band = 1 << 5
            self.band_base = 0
            self.search_phase = "bits"
        elif state == "fll":
            self.err = 0
            self.err_last = 0
            self.hold = 0
        elif state == "phase":
            self.gear = PHASE_GEAR
            self.sign_last = None
            self.changes = []
            self.kick = 0
        elif state == "hand":
            self.decisions = 0
            self.gear = HAND_GEAR
            self.dec_last = None
        elif state == "lock":
            self.inside = 0
            self.outside = 0
            self.rail = 0
            self.err_lock = self.err

    def div_level(self, t, edges):
        """DIV at time t after the last REF edge, from rising edges; half a REF cycle high."""
        level = 0
        for edge in edges:
            if edge <= t < edge + self.t_ref / 2:
                level = 1
        return level

    def code_of_acc(self):
        return self.acc >> FRAC_W

    def fail_pass(self):
        self.passes += 1
        self.pden = False
        self.rcbyp = True
        self.lock = False
        if self.passes >= PASSES_MAX:
            self.calfail = True
            self.band = BAND_PARK
            self.acc = ACC_MID
            self.enter("parked")
        else:
            self.enter("search")

    # ---------------------------------------------------------------------------------------------
    # one REF edge
    # ---------------------------------------------------------------------------------------------
    def step(self, obs):
        edges = list(obs.div_edges)
        count = len(edges)
        shifted = [e - self.t_ref for e in self.previous_edges]
        at_ref = self.div_level(0.0, shifted)
        at_mid = self.div_level(self.mid_s, edges + shifted)
        at_late = self.div_level(self.late_s, edges + shifted)
        self.previous_edges = edges
        self.cycle += 1
        self.timer += 1

        # counter error, saturating
        if self.state in ("fll", "phase", "hand", "lock"):
            self.err = max(-ERR_LIMIT, min(ERR_LIMIT, self.err + 1 - count))

        # silent DIV
        if self.state not in ("start", "parked"):
            self.silent = self.silent + 1 if count == 0 else 0
            if self.silent >= START_WINDOW:
                self.lock = False
                self.pden = False
                self.rcbyp = True
                self.enter("start")
        else:
            self.silent = 0

        step_acc = 0
        state = self.state
        if state == "start":
            self.count += count
            if self.timer % START_WINDOW == 0:
                expected = START_WINDOW
                ok = expected / 4 <= self.count <= expected * 4
                self.plausible = self.plausible + 1 if ok else 0
                self.count = 0
                if self.plausible >= 2:
                    self.enter("search")

        elif state == "search":
            self.step_search(count)

        elif state == "gain":
            self.step_gain(count)

        elif state == "fll":
            if self.timer > C_TIMEOUT:
                self.fail_pass()
            else:
                self.acc += FLL_KP * (self.err - self.err_last) + FLL_KI * self.err
                self.err_last = self.err
                self.hold = self.hold + 1 if abs(self.err) <= 1 else 0
                if self.hold >= FLL_HOLD:
                    code = self.code_of_acc()
                    if abs(code - 32) > BAND_CHECK and self.band_steps < BAND_STEPS_MAX:
                        self.band_steps += 1
                        self.band = max(0, min(63, self.band + (-1 if code > 32 else 1)))
                        self.acc = ACC_MID
                        self.enter("fll")
                    else:
                        self.enter("phase")

        elif state == "phase":
            # DIV high at MID: its edge came early, the ring is fast
            sign = -1 if at_mid else 1
            changed = self.sign_last is not None and sign != self.sign_last
            if changed:
                self.gear = max(PHASE_GEAR_MIN, self.gear // 2)
            # the exit window opens once the gear is at its floor
            if self.gear == PHASE_GEAR_MIN:
                self.changes.append(changed)
            self.sign_last = sign
            self.acc += sign * self.gear
            self.kick = sign * PHASE_KP
            blocks = [any(self.changes[k:k + PHASE_BLOCK])
                      for k in range(len(self.changes) - PHASE_BLOCKS * PHASE_BLOCK, len(self.changes), PHASE_BLOCK)
                      if k >= 0]
            if len(blocks) == PHASE_BLOCKS and all(blocks):
                self.kick = 0
                self.pden = True
                self.rcbyp = False
                self.enter("hand")
            elif self.timer > C_TIMEOUT:
                self.kick = 0
                self.fail_pass()

        elif state == "hand":
            self.decisions += 1
            if self.decisions > HAND_HOLD:
                sign = 1 if obs.dec else -1
                if self.dec_last is not None and sign != self.dec_last:
                    self.gear = max(KI_LOCK[self.trim], self.gear // 2)
                self.dec_last = sign
                self.acc += sign * self.gear
            if self.decisions >= HAND_DECISIONS or self.gear == KI_LOCK[self.trim]:
                self.handover_acc = self.acc
                self.events.append((self.cycle, "gear", self.acc))
                self.enter("lock")

        elif state == "lock":
            self.acc += KI_LOCK[self.trim] if obs.dec else -KI_LOCK[self.trim]
            inside = (not at_ref) and at_late
            self.inside = self.inside + 1 if inside else 0
            self.outside = self.outside + 1 if not inside else 0
            code = self.code_of_acc()
            self.rail = self.rail + 1 if code <= 0 or code >= 63 else 0
            if (self.inside >= LOCK_CYCLES and self.err == self.err_lock and 0 < code < 63
                    and not self.lock):
                self.lock = True
                self.events.append((self.cycle, "LOCK", None))
            if self.outside >= LOL_OUTSIDE or abs(self.err - self.err_lock) >= LOL_DRIFT:
                self.lost()
            elif self.rail >= RAIL_CYCLES:
                self.lost(rail=code)

        self.acc = max(0, min(ACC_MAX, self.acc))

        # rail in (c): step the band
        if self.state in ("fll", "phase") and self.code_of_acc() in (0, 63):
            self.rail_step(self.code_of_acc())

        return self.controls()

    def lost(self, rail=None):
        self.lock = False
        self.lol = True
        self.pden = False
        self.rcbyp = True
        self.events.append((self.cycle, "LOL", rail))
        if rail is not None:
            self.rail_step(rail)
        else:
            self.enter("fll")

    def rail_step(self, code):
        if self.band_steps >= BAND_STEPS_MAX:
            self.fail_pass()
            return
        self.band_steps += 1
        self.band = max(0, min(63, self.band + (-1 if code >= 63 else 1)))
        self.acc = ACC_MID
        self.enter("fll")

    # ---------------------------------------------------------------------------------------------
    # band search and gain measure
    # ---------------------------------------------------------------------------------------------
    def step_search(self, count):
        self.acc = ACC_MID
        if self.timer <= SETTLE:
            return
        self.count += count
        if self.timer < SETTLE + SEARCH_COUNT:
            return
        if self.search_phase == "bits":
            # too many edges: too fast, keep the slower band's bit
            if self.count <= SEARCH_COUNT:
                self.band &= ~(1 << self.bit)
            self.bit -= 1
            if self.bit >= 0:
                self.band |= 1 << self.bit
            else:
                self.chosen = self.band
                self.chosen_count = None
                self.search_phase = "chosen"
        elif self.search_phase == "chosen":
            self.chosen_count = self.count
            neighbour = self.band + (1 if self.count > SEARCH_COUNT else -1)
            if 0 <= neighbour <= 63:
                self.band = neighbour
                self.search_phase = "neighbour"
            else:
                self.finish_search(self.chosen)
        else:
            if abs(self.count - SEARCH_COUNT) < abs(self.chosen_count - SEARCH_COUNT):
                self.finish_search(self.band)
            else:
                self.finish_search(self.chosen)
        self.count = 0
        self.timer = 0

    def finish_search(self, band):
        self.band = band
        self.band_steps = 0
        self.enter("gain")
        self.acc = GAIN_LOW << FRAC_W
        self.gain_low = None

    def step_gain(self, count):
        if self.timer <= SETTLE:
            return
        self.count += count
        if self.timer < SETTLE + GAIN_COUNT:
            return
        if self.gain_low is None:
            self.gain_low = self.count
            self.acc = GAIN_HIGH << FRAC_W
        else:
            difference = max(1, self.count - self.gain_low)
            steps = round(math.log(GAIN_NOMINAL / difference) / math.log(TRIM_STEP))
            self.trim = max(0, min(15, 7 + steps))
            self.events.append((self.cycle, "trim", self.trim))
            self.acc = ACC_MID
            self.enter("fll")
        self.count = 0
        self.timer = 0

    # ---------------------------------------------------------------------------------------------
    # outputs: the integral path's modulator and cells
    # ---------------------------------------------------------------------------------------------
    def controls(self):
        value = max(0, min(ACC_MAX, self.acc + (self.kick if self.state == "phase" else 0)))
        total = self.sd + (value & (CODE_LSB - 1))
        self.sd = total & (CODE_LSB - 1)
        code = min(63, (value >> FRAC_W) + (total >> FRAC_W))
        self.cells = code
        return Controls(band=self.band, cells=code, rcbyp=self.rcbyp, trim=self.trim, pden=self.pden,
                        sel=self.sel)

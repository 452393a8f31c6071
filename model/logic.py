# ------------------------------------------------------------------------------------------------
# logic.py: ctrl's sequencer, one REF cycle a step
# ------------------------------------------------------------------------------------------------
import math
from dataclasses import dataclass

from .plant import Controls, sel_of_rate

# ------------------------------------------------------------------------------------------------
# constants, as in rtl/ctrl.sv
# ------------------------------------------------------------------------------------------------
ACC_W          = 20
FRAC_W         = 14
CODE_LSB       = 1 << FRAC_W
ACC_MAX        = (1 << ACC_W) - 1
MID_CODE       = 32
MID_VALUE      = MID_CODE << FRAC_W
MID_BAND       = 32

TARGET         = 64
PLAUSIBLE      = (16, 256)
SETTLE         = 6
WINDOW_A       = 64
WINDOW_B       = 128
GAIN_CODES     = (8, 56)
D_NOM          = 11.4
D_MIN          = 3
TRIM_STEP      = 1.1

E_SAT          = 4
KF             = 8192
KPF            = 262144
FLL_MIN        = 192
FLL_HOLD       = 128
CHECK_HIGH     = 42
CHECK_LOW      = 22

KP2            = (131072, 65536, 32768)
KI2            = (4096, 1024, 256)
GEAR_DECISIONS = 16
GEAR_CHANGES   = 4
PLL_RUN        = 8
PLL_HOLD       = 128

HOLD           = 24
KI_SETTLE      = 28
SETTLE_MAX     = 128
KI_LOCK        = (1,) * 12 + (2,) * 4

LOCK_COUNT     = 256
OUT_COUNT      = 4
DRIFT          = 2
RAIL_LOCK      = 64
RAIL_ACQ       = 16
C_TIMEOUT      = 800
BAND_STEPS     = 2
PASSES         = 3
SILENT         = 64

STATES = ("START", "BAND", "RECOUNT", "GAIN", "FLL", "PLL", "HANDOVER", "WATCH", "LOCKED", "FAIL")


@dataclass
class Observation:
    div_edges: list            # DIV rising edges in the last cycle, seconds after its REF edge
    dec:       int             # DEC of the last cycle


def trim_of_difference(difference):
    steps = math.floor(math.log(difference / D_NOM) / math.log(TRIM_STEP) + 0.5)
    return max(0, min(15, 7 - steps))


class Sequencer:
    def __init__(self, n, t_ref, mid_s, late_s):
        self.sel = sel_of_rate(n)
        self.t_ref = t_ref
        self.mid_s = mid_s
        self.late_s = late_s
        self.cycle = 0
        self.band = MID_BAND
        self.trim = 7
        self.pden = False
        self.rcbyp = True
        self.acc = MID_VALUE
        self.integral = MID_VALUE
        self.sd = 0
        self.kick = 0
        self.lock = False
        self.lol = False
        self.calfail = False
        self.passes = 0
        self.band_steps = 0
        self.checked = False
        self.silent = 0
        self.err = 0
        self.handover_acc = None
        self.previous_edges = []
        self.events = []                  # (cycle, name, value)
        self.enter("START")

    # ---------------------------------------------------------------------------------------------
    # states
    # ---------------------------------------------------------------------------------------------
    def enter(self, state):
        self.state = state
        self.timer = 0
        self.count = 0
        self.events.append((self.cycle, state, None))
        if state == "START":
            self.plausible = 0
            self.band, self.acc = MID_BAND, MID_VALUE
            self.pden, self.rcbyp = False, True
        elif state == "BAND":
            self.bit = 5
            self.kept = 0
            self.band = 1 << 5
            self.acc = MID_VALUE
            self.pden, self.rcbyp = False, True
            self.band_steps = 0
            self.checked = False
        elif state == "RECOUNT":
            self.first_count = None
            self.chosen = self.band
        elif state == "GAIN":
            self.low_count = None
            self.acc = GAIN_CODES[0] << FRAC_W
        elif state == "FLL":
            self.err = 0
            self.hold = 0
            self.rail = 0
            self.acc = max(0, min(ACC_MAX, self.integral))
            self.pden, self.rcbyp = False, True
        elif state == "PLL":
            self.gear = 0
            self.gear_decisions = 0
            self.gear_changes = 0
            self.sign_last = None
            self.run = 0
            self.decisions = 0
            self.rail = 0
        elif state == "HANDOVER":
            self.pden, self.rcbyp = True, False
            self.decisions = 0
            self.step_size = KI_SETTLE
            self.dec_last = None
            self.err_hand = self.err
            self.good = 0
            self.handover_acc = None
        elif state == "WATCH":
            self.outside = 0
            self.rail = 0
        elif state == "FAIL":
            self.calfail = True
            self.lock = False
            self.band, self.acc = MID_BAND, MID_VALUE
            self.pden, self.rcbyp = False, True

    def fail_pass(self):
        self.passes += 1
        self.events.append((self.cycle, "failed pass", self.passes))
        self.enter("FAIL" if self.passes >= PASSES else "BAND")

    def band_step(self, direction):
        band = self.band + direction
        if self.band_steps >= BAND_STEPS or not 0 <= band <= 63:
            self.fail_pass()
            return
        self.band_steps += 1
        self.band = band
        self.integral = MID_VALUE
        self.enter("FLL")
        self.c_timer = 0

    def lost(self, rail=None):
        self.lock = False
        self.lol = True
        self.events.append((self.cycle, "LOL", rail))
        self.integral = self.acc
        if rail is None:
            self.enter("FLL")
            self.c_timer = 0
        else:
            self.band_step(-1 if rail else 1)

    def div_level(self, t, edges):
        """DIV at time t after this REF edge; high for half a reference cycle after an edge."""
        return int(any(edge <= t < edge + self.t_ref / 2 for edge in edges))

    def code(self):
        return self.acc >> FRAC_W

    # ---------------------------------------------------------------------------------------------
    # one REF edge
    # ---------------------------------------------------------------------------------------------
    def step(self, obs):
        edges = list(obs.div_edges)
        count = len(edges)
        both = edges + [e - self.t_ref for e in self.previous_edges]
        at_ref = self.div_level(0.0, [e - self.t_ref for e in self.previous_edges])
        at_mid = self.div_level(self.mid_s, both)
        at_late = self.div_level(self.late_s, both)
        self.previous_edges = edges
        self.cycle += 1
        self.timer += 1
        self.err = max(-E_SAT, min(E_SAT, self.err + 1 - count))

        # silent DIV
        self.silent = self.silent + 1 if count == 0 else 0
        if self.silent >= SILENT and self.state not in ("START", "FAIL"):
            self.lock = False
            self.enter("START")
            return self.controls()

        getattr(self, "step_" + self.state.lower())(count, obs.dec, at_ref, at_late, at_mid)
        self.acc = max(0, min(ACC_MAX, self.acc))
        return self.controls()

    def windowed(self, count, length):
        """Count after SETTLE cycles; True once the window is full."""
        if self.timer > SETTLE:
            self.count += count
        return self.timer >= SETTLE + length

    def step_start(self, count, *_):
        self.count += count
        if self.timer % WINDOW_A == 0:
            ok = PLAUSIBLE[0] <= self.count <= PLAUSIBLE[1]
            self.plausible = self.plausible + 1 if ok else 0
            self.count = 0
            if self.plausible >= 2:
                self.enter("BAND")

    def step_band(self, count, *_):
        if not self.windowed(count, WINDOW_A):
            return
        if self.count > TARGET:
            self.kept |= 1 << self.bit
        self.bit -= 1
        self.timer = self.count = 0
        if self.bit >= 0:
            self.band = self.kept | (1 << self.bit)
        else:
            self.band = self.kept
            self.enter("RECOUNT")

    def step_recount(self, count, *_):
        if not self.windowed(count, WINDOW_A):
            return
        if self.first_count is None:
            self.first_count = self.count
            self.band = self.chosen + 1 if self.chosen < 63 else 62
            self.timer = self.count = 0
            return
        if abs(self.count - TARGET) >= abs(self.first_count - TARGET):
            self.band = self.chosen
        self.enter("GAIN")

    def step_gain(self, count, *_):
        if not self.windowed(count, WINDOW_B):
            return
        if self.low_count is None:
            self.low_count = self.count
            self.acc = GAIN_CODES[1] << FRAC_W
            self.timer = self.count = 0
            return
        difference = self.count - self.low_count
        self.events.append((self.cycle, "gain", difference))
        if difference < D_MIN:
            self.fail_pass()
            return
        self.trim = trim_of_difference(difference)
        self.integral = MID_VALUE
        self.enter("FLL")
        self.c_timer = 0

    def step_fll(self, count, *_):
        self.c_timer += 1
        if self.c_timer > C_TIMEOUT:
            self.fail_pass()
            return
        self.integral += KF * self.err
        self.integral = max(0, min(ACC_MAX, self.integral))
        self.acc = self.integral + KPF * self.err
        self.hold = self.hold + 1 if abs(self.err) <= 1 else 0
        if self.check_rail(self.integral):
            return
        if self.timer >= FLL_MIN and self.hold >= FLL_HOLD:
            self.acc = self.integral
            code = self.integral >> FRAC_W
            if not self.checked and (code > CHECK_HIGH or code < CHECK_LOW):
                self.checked = True
                self.band_step(-1 if code > CHECK_HIGH else 1)
                return
            self.checked = True
            self.enter("PLL")

    def check_rail(self, value):
        code = value >> FRAC_W
        self.rail = self.rail + 1 if code in (0, 63) else 0
        if self.rail >= RAIL_ACQ:
            self.band_step(-1 if code == 63 else 1)
            return True
        return False

    def step_pll(self, count, dec, at_ref, at_late, at_mid):
        self.c_timer += 1
        if self.c_timer > C_TIMEOUT:
            self.kick = 0
            self.fail_pass()
            return
        sign = 1 if at_mid else -1           # DIV high at MID: early, ring fast
        self.integral -= KI2[self.gear] * sign
        self.integral = max(0, min(ACC_MAX, self.integral))
        self.acc = self.integral - KP2[self.gear] // 2 * sign
        changed = self.sign_last is not None and sign != self.sign_last
        self.run = 1 if changed or self.sign_last is None else self.run + 1
        self.sign_last = sign
        self.decisions = 0 if self.run >= PLL_RUN else self.decisions + 1
        self.gear_decisions += 1
        self.gear_changes += changed
        if self.check_rail(self.integral):
            return
        if self.gear < 2:
            if self.gear_decisions >= GEAR_DECISIONS and self.gear_changes >= GEAR_CHANGES:
                self.gear += 1
                self.gear_decisions = self.gear_changes = 0
                self.decisions = 0
        elif self.decisions >= PLL_HOLD:
            self.acc = self.integral
            self.enter("HANDOVER")

    def watch(self, at_ref, at_late):
        """LOCK conditions and losses, from the handover on."""
        inside = (not at_ref) and at_late
        code = self.code()
        good = inside and self.err == self.err_hand and 0 < code < 63
        self.good = self.good + 1 if good else 0
        self.outside = self.outside + 1 if not inside else 0

    def step_handover(self, count, dec, at_ref, at_late, at_mid):
        self.decisions += 1
        if self.decisions > HOLD:
            sign = 1 if dec else -1
            if self.dec_last is not None and sign != self.dec_last:
                self.step_size = max(KI_LOCK[self.trim], self.step_size // 2)
            self.dec_last = sign
            self.acc += sign * self.step_size
        self.outside = 0
        self.watch(at_ref, at_late)
        if self.step_size <= KI_LOCK[self.trim] or self.decisions >= HOLD + SETTLE_MAX:
            self.handover_acc = self.acc
            self.events.append((self.cycle, "lock gear", self.acc))
            self.enter("WATCH")

    def step_watch(self, count, dec, at_ref, at_late, at_mid):
        self.acc += KI_LOCK[self.trim] if dec else -KI_LOCK[self.trim]
        self.watch(at_ref, at_late)
        code = self.code()
        self.rail = self.rail + 1 if code in (0, 63) else 0
        if self.outside >= OUT_COUNT or abs(self.err - self.err_hand) >= DRIFT:
            self.lost()
        elif self.rail >= RAIL_LOCK:
            self.lost(rail=code == 63)
        elif self.state == "WATCH" and self.good >= LOCK_COUNT:
            self.lock = True
            self.lol = False
            self.passes = 0
            self.events.append((self.cycle, "LOCK", None))
            self.state = "LOCKED"

    step_locked = step_watch

    def step_fail(self, *_):
        pass

    # ---------------------------------------------------------------------------------------------
    # outputs: the integral path's modulator and cells
    # ---------------------------------------------------------------------------------------------
    def controls(self):
        total = self.sd + (self.acc & (CODE_LSB - 1))
        self.sd = total & (CODE_LSB - 1)
        self.cells = min(63, (self.acc >> FRAC_W) + (total >> FRAC_W))
        return Controls(band=self.band, cells=self.cells, rcbyp=self.rcbyp, trim=self.trim,
                        pden=self.pden, sel=self.sel)

# ------------------------------------------------------------------------------------------------
# logic.py: ctrl's sequencer, one REF edge a step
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
START_COUNT    = (4, 64)
PLAUSIBLE      = 16
SETTLE         = 6
WINDOW_S       = 16
WINDOW_A       = 64
WINDOW_B       = 128
GAIN_CODES     = (8, 56)
D_NOM          = 10.9
D_MIN          = 3
TRIM_STEP      = 1.1

E_SAT          = 4
KF             = 8192
KPF            = 262144
FLL_MIN        = 192
FLL_HOLD       = 128
BAND_CHECK     = 10
CHECK_HIGH     = MID_CODE + BAND_CHECK
CHECK_LOW      = MID_CODE - BAND_CHECK

KP2            = (262144, 131072, 65536)
KI2            = (4096, 1024, 256)
GEAR_MIN       = (16, 4)           # decisions, sign changes
PLL_BLOCK      = 8
PLL_HOLD       = 128

RC_LATEST      = 24
HOLD           = 96
KI_SETTLE      = 14
SETTLE_MAX     = 160
KI_LOCK        = (1,) * 15 + (2,)

LOCK_COUNT     = 256
OUT_COUNT      = 4
DRIFT          = 2
RAIL_LOCK      = 64
RAIL_ACQ       = 16
C_TIMEOUT      = 800
BAND_STEPS     = 2
PASSES         = 3
SILENT         = 64

# input latency of the REF domain, in REF edges
COUNT_DELAY    = 2                 # Gray count through two flops
SAMPLE_DELAY   = 1                 # DIV samples through one flop

STATES = ("START", "BAND", "RECOUNT", "GAIN", "FLL", "PLL", "HANDOVER", "WATCH", "LOCKED", "FAIL")


@dataclass
class Observation:
    div_edges: list            # DIV rising edges in the last cycle, seconds after its REF edge
    dec:       int             # DEC of the last cycle


def trim_of_difference(difference):
    steps = math.floor(math.log(difference / D_NOM) / math.log(TRIM_STEP) + 0.5)
    return max(0, min(15, 7 - steps))


def clamp(value):
    return max(0, min(ACC_MAX, value))


class Sequencer:
    """ctrl's REF domain: registers updated at each REF edge from their values before it."""

    def __init__(self, n, t_ref, mid_s, late_s):
        self.sel = sel_of_rate(n)
        self.t_ref = t_ref
        self.mid_s = mid_s
        self.late_s = late_s
        self.cycle = 0
        self.events = []                  # (cycle, name, value)

        # inputs on their way through the synchronisers
        self.counts = [0] * COUNT_DELAY
        self.samples = [(0, 0, 0)] * SAMPLE_DELAY
        self.previous_edges = []
        self.dec_last = 0

        # integral path
        self.acc = MID_VALUE
        self.sd = 0
        self.cells = MID_CODE

        # sequencer
        self.state = "START"
        self.timer = 0
        self.band = MID_BAND
        self.B = MID_BAND
        self.band_kept = 0
        self.bit = 5
        self.phase = False
        self.count = 0
        self.first_count = 0
        self.window_count = 0
        self.plausible = 0
        self.word = MID_VALUE
        self.error = 0
        self.error_ref = 0
        self.hold = 0
        self.c_timer = 0
        self.gear = 0
        self.gear_decisions = 0
        self.gear_changes = 0
        self.run = 0
        self.target_sum = 0
        self.sign_last = 0
        self.block_changed = False
        self.decisions = 0
        self.ki_settle = KI_SETTLE
        self.lock_gear = False
        self.lock_run = 0
        self.out_run = 0
        self.rail_run = 0
        self.silent_run = 0
        self.band_steps = 0
        self.passes = 0
        self.band_checked = False
        self.trim = 7
        self.pden = False
        self.rcbyp = True
        self.lock = False
        self.lol = False
        self.calfail = False
        self.handover_word = None         # word handed over at the PLL exit
        self.handover_acc = None          # accumulator at the switch to the lock gear

    # ---------------------------------------------------------------------------------------------
    # helpers
    # ---------------------------------------------------------------------------------------------
    def go(self, state):
        self.state = state
        self.timer = 0
        self.events.append((self.cycle, state, None))

    def div_level(self, t, edges):
        """DIV at time t after this REF edge; high for half a reference cycle after an edge."""
        half = self.t_ref / 2
        for edge in edges:
            if edge <= t < edge + half:
                return 1
        return 0

    def code(self):
        return self.acc >> FRAC_W

    def ki_lock(self):
        return KI_LOCK[self.trim]

    def restart_band(self):
        self.state = "BAND"
        self.events.append((self.cycle, "BAND", None))
        self.band_kept = 0
        self.bit = 5
        self.B = 1 << 5

    def failed_pass(self):
        self.events.append((self.cycle, "failed pass", self.passes + 1))
        if self.passes == PASSES - 1:
            self.go("FAIL")
            self.calfail = True
            self.B = MID_BAND
        else:
            self.passes += 1
            self.restart_band()

    def start_fll(self):
        self.go("FLL")
        self.word = MID_VALUE
        self.error = 0
        self.hold = 0
        self.c_timer = 0
        self.rail_run = 0

    # ---------------------------------------------------------------------------------------------
    # one REF edge
    # ---------------------------------------------------------------------------------------------
    def step(self, obs):
        edges = obs.div_edges.tolist() if hasattr(obs.div_edges, "tolist") else list(obs.div_edges)
        earlier = [e - self.t_ref for e in self.previous_edges]
        both = edges + earlier
        sample = (self.div_level(0.0, earlier), self.div_level(self.mid_s, both),
                  self.div_level(self.late_s, both))
        self.previous_edges = edges
        self.counts.append(len(edges))
        self.samples.append(sample)
        count = self.counts.pop(0)
        at_ref, at_mid, at_late = self.samples.pop(0)
        dec = int(obs.dec)
        self.cycle += 1

        self.early = bool(at_mid)
        self.in_window = (not at_ref) and bool(at_late)
        self.error_next = max(-E_SAT, min(E_SAT, self.error + 1 - count))

        # accumulator and modulator from the values before this edge
        acc_next = self.drive(dec)
        cells_next = self.modulate()

        self.sequence(count, dec)
        self.acc = acc_next
        self.cells = cells_next
        self.dec_last = dec
        if self.lock_gear and self.handover_acc is None:
            self.handover_acc = self.acc
            self.events.append((self.cycle, "lock gear", self.acc))
        return self.controls()

    def drive(self, dec):
        """The accumulator after this edge: tracking a target, or stepping on DEC."""
        state = self.state
        if state == "GAIN":
            target = GAIN_CODES[self.phase] << FRAC_W
        elif state == "FLL":
            target = clamp(self.word + KPF * self.error)
        elif state == "PLL":
            target = self.pll_target()
        elif state == "HANDOVER" and self.decisions < HOLD:
            target = self.word
        elif state in ("HANDOVER", "WATCH", "LOCKED"):
            step = self.ki_lock() if self.lock_gear else self.ki_settle
            return clamp(self.acc + step if dec else self.acc - step)
        else:
            target = MID_VALUE
        return target

    def pll_target(self):
        half = KP2[self.gear] // 2
        return clamp(self.word - half if self.early else self.word + half)

    # ---------------------------------------------------------------------------------------------
    # sequencer
    # ---------------------------------------------------------------------------------------------
    def sequence(self, count, dec):
        t = self.timer
        self.timer += 1
        silent = self.silent_run == SILENT
        self.silent_run = 0 if count else min(SILENT, self.silent_run + 1)
        if silent and self.state not in ("START", "FAIL"):
            if self.lock:
                self.lol = True
            self.lock = False
            self.pden = False
            self.rcbyp = True
            self.go("START")
            self.B = MID_BAND
            self.plausible = 0
            self.word = MID_VALUE
            return
        EDGES[self.state](self, t, count, dec)

    def windowed(self, t, count, length):
        """Window result once full: edges summed after SETTLE cycles, or None."""
        if t == SETTLE:
            self.count = 0
        elif SETTLE < t <= SETTLE + length:
            self.count += count
        if t == SETTLE + length:
            self.window_count = self.count
            self.timer = 0
            return self.count
        return None

    # START ---------------------------------------------------------------------------------------
    def edge_start(self, t, count, dec):
        self.B = MID_BAND
        result = self.windowed(t, count, WINDOW_S)
        if result is None:
            return
        if START_COUNT[0] <= result <= START_COUNT[1]:
            if self.plausible == 1:
                self.restart_band()
                self.passes = 0
            self.plausible += 1
        else:
            self.plausible = 0

    # BAND ----------------------------------------------------------------------------------------
    def edge_band(self, t, count, dec):
        result = self.windowed(t, count, WINDOW_A)
        if result is None:
            return
        if result < PLAUSIBLE:
            self.go("START")
            self.B = MID_BAND
            self.plausible = 0
            return
        kept = self.band_kept | (1 << self.bit) if result > TARGET else self.band_kept
        self.band_kept = kept
        if self.bit == 0:
            self.go("RECOUNT")
            self.phase = False
            self.band = self.B = kept
        else:
            self.bit -= 1
            self.B = kept | (1 << self.bit)

    # RECOUNT -------------------------------------------------------------------------------------
    def edge_recount(self, t, count, dec):
        result = self.windowed(t, count, WINDOW_A)
        if result is None:
            return
        if not self.phase:
            self.first_count = result
            self.phase = True
            self.B = 62 if self.band == 63 else self.band + 1
            return
        if abs(result - TARGET) < abs(self.first_count - TARGET):
            self.band = self.B
        else:
            self.B = self.band
        self.go("GAIN")
        self.phase = False

    # GAIN ----------------------------------------------------------------------------------------
    def edge_gain(self, t, count, dec):
        result = self.windowed(t, count, WINDOW_B)
        if result is None:
            return
        if not self.phase:
            self.first_count = result
            self.phase = True
            return
        self.phase = False
        difference = result - self.first_count
        self.events.append((self.cycle, "gain", difference))
        if difference < D_MIN:
            self.failed_pass()
            return
        self.trim = trim_of_difference(difference)
        self.start_fll()
        self.band_steps = 0
        self.band_checked = False

    # FLL and PLL ---------------------------------------------------------------------------------
    def edge_fll(self, t, count, dec):
        error, c_timer = self.error, self.c_timer
        fll_done = (self.band_checked or t >= FLL_MIN) and self.hold == FLL_HOLD
        code = self.word >> FRAC_W
        direction = 0
        to_pll = False
        if fll_done:
            if not self.band_checked and code > CHECK_HIGH:
                direction = -1
            elif not self.band_checked and code < CHECK_LOW:
                direction = 1
            else:
                to_pll = True
        rail = self.rail_run == RAIL_ACQ

        self.error = self.error_next
        self.c_timer += 1
        self.rail_run = self.rail_run + 1 if code in (0, 63) else 0
        if fll_done:
            self.band_checked = True
        else:
            self.word = clamp(self.word + KF * error)
        self.hold = min(FLL_HOLD, self.hold + 1) if abs(error) <= 1 else 0
        self.exits(c_timer, direction, rail, code, to_pll)

    def exits(self, c_timer, direction, rail, code, to_pll):
        """Failed pass, band step or PLL entry, in ctrl's order of precedence."""
        if rail:
            direction = -1 if code >= 32 else 1
        step = direction != 0
        band = self.band + direction
        if c_timer == C_TIMEOUT or (step and (self.band_steps == BAND_STEPS or not 0 <= band <= 63)):
            self.failed_pass()
            self.word = MID_VALUE
            self.timer = 0
        elif step:
            self.band = self.B = band
            self.band_steps += 1
            self.events.append((self.cycle, "band step", band))
            self.start_fll()
        elif to_pll:
            self.go("PLL")
            self.gear = 0
            self.gear_decisions = 0
            self.gear_changes = 0
            self.run = 0
            self.hold = 0
            self.block_changed = False
            self.sign_last = self.early

    def edge_pll(self, t, count, dec):
        code = self.word >> FRAC_W
        rail = self.rail_run == RAIL_ACQ
        c_timer = self.c_timer
        early = self.early
        changed = early != self.sign_last
        target = self.pll_target()

        self.error = self.error_next
        self.c_timer += 1
        self.rail_run = self.rail_run + 1 if code in (0, 63) else 0
        self.word = clamp(self.word - KI2[self.gear] if early else self.word + KI2[self.gear])
        hold, target_sum = self.hold, self.target_sum
        if self.gear != 2:
            if self.gear_decisions >= GEAR_MIN[0] and self.gear_changes >= GEAR_MIN[1]:
                self.gear += 1
                self.gear_decisions = self.gear_changes = 0
            else:
                self.gear_decisions += 1
                self.gear_changes += changed
            self.hold = 0
            self.target_sum = 0
        else:
            self.gear_decisions += 1
            self.gear_changes += changed
            last = self.run == PLL_BLOCK - 1
            self.run = 0 if last else self.run + 1
            self.target_sum += target
            if changed:
                self.block_changed = True
            if last:
                if self.block_changed or changed:
                    self.hold += PLL_BLOCK
                else:
                    self.hold = 0
                    self.target_sum = 0
                self.block_changed = False

            # Handover: the mean of the 128 targets of the exit blocks.
            if hold == PLL_HOLD:
                self.word = target_sum >> 7
                self.handover_word = self.word
                self.go("HANDOVER")
                self.events.append((self.cycle, "handover word", self.word))
                self.pden = True
                self.error_ref = self.error_next
                self.decisions = 0
                self.ki_settle = KI_SETTLE
                self.lock_gear = False
                self.handover_acc = None
                self.lock_run = self.out_run = self.rail_run = 0
        self.sign_last = early
        self.exits(c_timer, 0, rail, code, False)

    # HANDOVER, WATCH, LOCKED ---------------------------------------------------------------------
    def edge_handover(self, t, count, dec):
        code = self.cells
        code_at_rail = code in (0, 63)
        good = self.in_window and self.error == self.error_ref and not code_at_rail
        drift = self.error - self.error_ref
        at_rail = self.rail_run == RAIL_LOCK
        lost = self.out_run == OUT_COUNT or abs(drift) >= DRIFT or at_rail
        decisions, lock_gear, lock_run = self.decisions, self.lock_gear, self.lock_run
        state = self.state

        self.error = self.error_next
        self.decisions = min(511, decisions + 1)
        self.rail_run = min(RAIL_LOCK, self.rail_run + 1) if code_at_rail else 0
        self.out_run = 0 if self.in_window else min(OUT_COUNT, self.out_run + 1)
        self.lock_run = min(LOCK_COUNT, lock_run + 1) if good else 0

        # RC released once the DAC has run a cycle on the word's nearer code
        if state == "HANDOVER" and self.rcbyp and decisions >= 2:
            nearest = (self.word >> FRAC_W) + ((self.word >> (FRAC_W - 1)) & 1)
            if code == nearest or decisions >= RC_LATEST:
                self.rcbyp = False

        # settling gear, halved at each change of DEC
        if state == "HANDOVER" and decisions >= HOLD:
            if dec != self.dec_last and not lock_gear:
                if (self.ki_settle >> 1) <= self.ki_lock():
                    self.lock_gear = True
                else:
                    self.ki_settle >>= 1
            if lock_gear or decisions == HOLD + SETTLE_MAX:
                self.lock_gear = True
                self.go("WATCH")
        if state == "WATCH" and lock_run == LOCK_COUNT:
            self.state = "LOCKED"
            self.lock = True
            self.lol = False
            self.passes = 0
            self.band_steps = 0
            self.events.append((self.cycle, "LOCK", None))

        if lost:
            self.events.append((self.cycle, "lost", "rail" if at_rail else None))
            if state == "LOCKED":
                self.lol = True
            self.lock = False
            self.pden = False
            self.rcbyp = True
            self.hold = 0
            self.c_timer = 0
            self.rail_run = 0
            self.timer = 0
            if at_rail:
                band = self.band - 1 if code >= 32 else self.band + 1
                if not 0 <= band <= 63 or self.band_steps == BAND_STEPS:
                    self.failed_pass()
                    self.word = MID_VALUE
                else:
                    self.band = self.B = band
                    self.band_steps += 1
                    self.word = MID_VALUE
                    self.go("FLL")
            else:
                self.word = self.acc
                self.go("FLL")
            self.error = 0

    edge_watch = edge_handover
    edge_locked = edge_handover

    def edge_fail(self, t, count, dec):
        self.B = MID_BAND
        self.word = MID_VALUE
        self.lock = False

    # ---------------------------------------------------------------------------------------------
    # outputs
    # ---------------------------------------------------------------------------------------------
    def modulate(self):
        """The DAC code after this edge: the accumulator's code plus the sigma-delta's carry."""
        total = self.sd + (self.acc & (CODE_LSB - 1))
        self.sd = total & (CODE_LSB - 1)
        return min(63, (self.acc >> FRAC_W) + (total >> FRAC_W))

    def controls(self):
        return Controls(band=self.B, cells=self.cells, rcbyp=self.rcbyp, trim=self.trim,
                        pden=self.pden, sel=self.sel)


EDGES = {state: getattr(Sequencer, "edge_" + state.lower()) for state in STATES}

#!/usr/bin/env python3
"""loop: the whole Tarcs loop at N = 32 (3.2 GHz), in ngspice, at the corner that signoff names.

A command bench: it reads the corner's models from $SIGNOFF_HEADER and the leaf blocks from
$SIGNOFF_NETLIST, includes blocks/tarcs.sp, runs the integral path (rtl/ctrl_integral.sv) in
d_cosim under Icarus, works in $SIGNOFF_DIR and prints its figures as 'name = number'.

Runs, in order:
 1. preset: a short ring run at the corner (ring, bands, level shifters, idac, gmprop at zero input,
    bias, the ring's real taps) over the bands at mid-code, then the chosen band at codes 0 and 63,
    which gives the band and the DAC code for 3.2 GHz;
 2. node: the sample node's capacitance and leak time constant from an AC run at the operating point
    (ccspd loaded by gmprop and cmp; design-review R9);
 3. slice: the whole loop for its first 20 ns, timed: the projected run time (R8), and the ring's
    phase at the first sampling edge, from which the reference is shifted so that the ring starts
    a quarter period (90 degrees) from the window centre;
 4. run: the whole loop from preset codes with that phase error, 50 steps a ring cycle while it
    settles and 200 in the last 30 reference cycles; figures from edge times (benches/loopfig.py).

--behavioural NAMES (comma list, or 'all') takes those blocks from benches/behavioural/blocks_bhv.sp:
the behavioural loop, for design only; a row's run never uses it.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopfig  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["bias", "refrx", "pulse", "ccspd", "gmprop", "cmp", "idac", "ring", "bandcap", "lshv",
          "cmlbuf", "div2", "cml2cmos", "div48", "drv"]

FREF = 100e6
TREF = 1 / FREF
N = 32                      # SEL = 4
SEL = (1, 0, 0)             # SEL2 SEL1 SEL0
FTARGET = N * FREF
TRIM = 9                    # beta about 0.18 with the measured Kpd (0.30 V/rad averaged) and Kring
KI_SETTLE, KI_LOCK, SETTLE_DECISIONS = 256, 1, 64   # settling gear: 90 kHz a decision at 3.2 GHz
T_REF0 = 4e-9               # first reference edge at REFIN (the ring has started by then)
CYCLES = 60                 # whole run: reference cycles after the first sampling edge
FINE_CYCLES = 30            # whole run: the last ones at 200 steps a ring cycle
WANDER_CYCLES = 20
SETTLE_CYCLES = 35          # two-run form: the settling run (15 to settle, 20 to judge)
TRANSISTOR_CYCLES = 10      # two-run form: the transistor run, started in lock, at 50 steps a cycle
TRANSISTOR_FINE = 0         # and then at 200 (none: doc/notes/loop-run-time.md)
SPUR_CYCLES = 8             # the transistor run's last cycles, where spur and power are taken


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set: run this bench through signoff (signoff sim ... loop)")
    return value


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def run_ngspice(deck_text, name, workdir, minutes):
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    deck.write_text(deck_text)
    start = time.time()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice run '{name}' passed its {minutes} minute limit; see {log}")
    log.write_text(done.stdout)
    took = time.time() - start
    bad = [line for line in done.stdout.splitlines()
           if re.match(r"\s*(Error|ERROR|Fatal|FATAL)\b|.*Timestep too small|.*simulation\(s\) aborted", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice run '{name}' failed ({bad[0] if bad else 'exit ' + str(done.returncode)}); see {log}")
    failed = re.findall(r"(?im)^\s*(\w+)\s*=\s*failed", done.stdout) + re.findall(r"(?i)error: measure\s+(\S+)", done.stdout)
    if failed:
        raise BenchError(f"ngspice run '{name}': the measure {failed[0]} failed; see {log}")
    return done.stdout, took


def measures(text):
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[name.lower()] = float(value)
    return found


class Loop:
    def __init__(self, args):
        self.args = args
        self.dir = Path(env("SIGNOFF_DIR"))
        self.header = env("SIGNOFF_HEADER")
        self.netlist = env("SIGNOFF_NETLIST")
        self.corner = env("SIGNOFF_CORNER")
        self.vdd = float(env("SIGNOFF_VDD"))
        self.vdd25 = float(os.environ.get("SIGNOFF_VDD25", "2.5"))
        self.behavioural = set(BLOCKS if args.behavioural == "all" else
                               [b for b in (args.behavioural or "").split(",") if b])
        unknown = self.behavioural - set(BLOCKS)
        if unknown:
            raise BenchError(f"--behavioural names no block {sorted(unknown)}; blocks are {BLOCKS}")
        self.figures = {}
        self.notes = []
        # ring steps a cycle while settling (200 in the fine part)
        self.steps = 50
        # the behavioural ring's fit until the preset has measured the transistor ring: 3.2 GHz at
        # mid-code, 12% of f over the DAC's 252 uA
        self.fit = (FTARGET, 16e-6 + 32 * 4e-6, 0.12 * FTARGET / 252e-6)
        self.vc = -1.0                        # CTRL's level: the stand-in's own until fitted

    # ---- deck pieces -------------------------------------------------------------------------
    def includes(self, top="top.sp", bhv=None):
        bhv = self.behavioural if bhv is None else bhv
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if bhv:
            lines.append(f'.include "{ROOT}/benches/behavioural/blocks_bhv.sp"')
        lines.append(f'.include "{top}"')
        return "\n".join(lines)

    def ring_params(self):
        """The behavioural ring's parameters: fitted to the transistor ring (preset), and trap's slowing
        of a sampled oscillator made up at this run's step."""
        h = 1 / FTARGET / self.steps
        tf = 1 / (1 - (2 * math.pi * FTARGET * h) ** 2 / 12)
        fa, ia, kr = self.fit
        return f" fa={fa:.9g} ia={ia:.6g} kr={kr:.6g} tf={tf:.9g} vc={self.vc:.6g}"

    def write_top(self, name, bhv):
        """blocks/tarcs.sp, with the blocks in bhv taken from their stand-ins."""
        text = (ROOT / "blocks" / "tarcs.sp").read_text()
        for block in bhv:
            extra = self.ring_params() if block == "ring" else ""
            text = re.sub(rf"(?im)^((?:x\S+|\+)\s.*\s){block}\s*$", rf"\1{block}_bhv{extra}", text)
        (self.dir / name).write_text(text)

    def compile_logic(self):
        """The integral path for d_cosim, with the window of 29 cells around the start code that the
        deck sees (benches/cosim/ctrl_cosim.sv; the run fails if the code leaves it)."""
        self.low = min(max(int(self.code) - 14, 0), 63 - 29)
        vvp = self.dir / "ctrl.vvp"
        sources = [ROOT / "benches/cosim/ctrl_cosim.sv", ROOT / "rtl/ctrl_integral.sv"]
        done = subprocess.run(["iverilog", "-g2012", f"-DLOW={self.low}", "-o", str(vvp), "-s", "ctrl_cosim",
                               *map(str, sources)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0:
            raise BenchError("iverilog could not build the integral path:\n" + done.stdout)
        return vvp

    def supplies(self):
        return f"""vdd12 vdd12 0 {self.vdd}
vdd25 vdd25 0 {self.vdd25}
ven en 0 {self.vdd}"""

    def static_bits(self, band, trim=TRIM):
        lines = []
        for name, value in zip(["sel2", "sel1", "sel0"], SEL):
            lines.append(f"v{name} {name} 0 {self.vdd * value}")
        for i, b in enumerate(bits(trim, 4)):
            lines.append(f"vtrim{i} trim{i} 0 {self.vdd * b}")
        for i, b in enumerate(bits(band, 5)):
            lines.append(f"vb{i} b{i} 0 {self.vdd * b}")
        return "\n".join(lines)

    def top_instance(self, extra_nodes):
        t = " ".join(f"t{i}" for i in range(62, -1, -1))
        return (f"xtop vdd12 vdd25 0 refin en pden rcbyp sel2 sel1 sel0 trim3 trim2 trim1 trim0 "
                f"b4 b3 b2 b1 b0 {t} {extra_nodes} tarcs")

    # ---- 1. preset ---------------------------------------------------------------------------
    def ring_deck(self, cases, stop=13e-9, settle=6e-9):
        """A ring run over (band, code) cases, gmprop at zero input (SP = SN = VCM)."""
        t = " ".join(f"t{i}" for i in range(62, -1, -1))
        lines = [f"* loop preset: ring at {self.corner}", self.includes(), self.supplies(),
                 self.static_bits(0),
                 f"xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv {self.cell('bias')}",
                 f"xgm vdd12 0 vcm vcm trim3 trim2 trim1 trim0 ibgm ctrl {self.cell('gmprop')}",
                 f"xidac vdd12 0 ibdac rcbyp ctrl {t} {self.cell('idac')}",
                 "vrcbyp rcbyp 0 " + str(self.vdd),
                 "vmeas ctrl ctrlr 0",
                 f"xring vdd25 0 ctrlr ibring p1 n1 p2 n2 p3 n3 {self.cell('ring')}",
                 f"xlshv vdd12 vdd25 0 b4 b3 b2 b1 b0 bh4 bh3 bh2 bh1 bh0 {self.cell('lshv')}",
                 *(f"xband{k} vdd25 0 p{k} n{k} bh4 bh3 bh2 bh1 bh0 {self.cell('bandcap')}" for k in (1, 2, 3)),
                 # the ring's real taps: the detector on stage 1, the two buffers on stages 2 and 3
                 f"xccspd vdd12 0 p1 n1 smp smpb pden vcm sp sn {self.cell('ccspd')}",
                 "vsmp smp 0 0", f"vsmpb smpb 0 {self.vdd}", "vpden pden 0 0",
                 f"xbufd vdd25 0 p2 n2 bdp bdn ibbufd {self.cell('cmlbuf')}",
                 f"xbufo vdd25 0 p3 n3 bop bon ibbufo {self.cell('cmlbuf')}",
                 "rbd1 vdd25 bdp 1k", "rbd2 vdd25 bdn 1k", "rbo1 vdd25 bop 1k", "rbo2 vdd25 bon 1k"]
        for i in range(63):
            lines.append(f"vt{i} t{i} 0 0")
        h = 1 / FTARGET / self.steps
        # start-up: 20 fC into P1 at 0.1 ns, as noise would start the ring on silicon (a bench stimulus)
        lines.append("ikick 0 p1 pulse(0 100u 0.1n 10p 10p 180p 1)")
        lines.append(f".tran {h:.4e} {stop} 0 {h:.4e}")
        ctl = [".control", "set noaskquit"]
        for n, (band, code) in enumerate(cases):
            for i, b in enumerate(bits(band, 5)):
                ctl.append(f"alter vb{i} dc = {self.vdd * b}")
            for i in range(63):
                ctl.append(f"alter vt{i} dc = {self.vdd if i < code else 0}")
            ctl += ["run",
                    "let d = v(p1) - v(n1)",
                    # after the start-up (its first crossings come fast and small), 5 periods: the
                    # slowest band at ss_hot (about 0.98 GHz) ends them by 12.2 ns
                    f"meas tran ta{n} when d=0 rise=1 td={settle:.3e}",
                    f"meas tran tb{n} when d=0 rise=6 td={settle:.3e}",
                    f"let f{n} = 5 / (tb{n} - ta{n})",
                    f"meas tran isk{n} avg i(vmeas) from={settle:.4e} to={stop:.4e}",
                    f"meas tran vc{n} avg v(ctrlr) from={settle:.4e} to={stop:.4e}",
                    f"print f{n}", f"let i{n} = -isk{n}", f"print i{n}", "destroy all"]
        ctl.append(".endc")
        return "\n".join(lines + ctl + [".end", ""])

    def cell(self, name):
        return f"{name}_bhv" + (self.ring_params() if name == "ring" else "") if name in self.behavioural else name

    def preset(self):
        """Band and 20-bit start code for 3.2 GHz at this corner, from short ring runs at the loop's
        time step: a binary search over the bands at mid-code, the band at codes 0 and 63, then the
        two codes around 3.2 GHz, between which the start code is interpolated (its 14 low bits
        dither). The last two also give the sink current, for the behavioural ring's fit."""
        took = 0.0
        lo, hi = 0, 31                       # band 0 fastest
        f_band = {}
        while lo < hi:
            mid = (lo + hi + 1) // 2
            text, t = run_ngspice(self.ring_deck([(mid, 32)]), f"preset_band{mid}", self.dir, 10)
            took += t
            f_band[mid] = measures(text)["f0"]
            if f_band[mid] >= FTARGET:
                lo = mid                     # still fast enough: look slower
            else:
                hi = mid - 1
        band = lo
        text, t = run_ngspice(self.ring_deck([(band, 0), (band, 63), (band, 32)]), "preset_codes", self.dir, 10)
        took += t
        m = measures(text)
        f0, f63, f32 = m["f0"], m["f1"], m["f2"]
        if not f0 < FTARGET < f63:
            raise BenchError(f"band {band} does not reach 3.2 GHz ({f0/1e9:.4f} to {f63/1e9:.4f} GHz)")
        # the DAC's curve bows: the guess comes from the parabola through codes 0, 32 and 63
        curve = np.polyfit([0, 32, 63], [f0, f32, f63], 2)
        roots = [r.real for r in np.roots(curve - np.array([0, 0, FTARGET])) if abs(r.imag) < 1e-9 and -1 <= r.real <= 64]
        guess = min(max(roots[0] if roots else 63 * (FTARGET - f0) / (f63 - f0), 0.0), 62.0)
        # the DAC's curve is not a straight line: measure the two codes around the guess, and move
        # to the pair the secant points at until 3.2 GHz lies between them (at most four pairs)
        for attempt in range(4):
            low = min(max(int(math.floor(guess)), 0), 62)
            text, t = run_ngspice(self.ring_deck([(band, low), (band, low + 1)]), f"preset_fine{attempt}", self.dir, 10)
            took += t
            m = measures(text)
            fa, fb, ia, ib = m["f0"], m["f1"], m["i0"], m["i1"]
            frac = (FTARGET - fa) / (fb - fa)
            if 0 <= frac <= 1 or (low == 0 and frac < 0) or (low == 62 and frac > 1):
                break
            guess = low + frac
        else:
            raise BenchError(f"band {band}: no pair of codes around 3.2 GHz after four tries (last: code {low}, "
                             f"{fa/1e9:.4f} to {fb/1e9:.4f} GHz)")
        frac = min(max(frac, 0.0), 1.0)
        code = low + frac
        self.band, self.code, self.start = band, code, int(round(code * (1 << 14)))
        if "ring" not in self.behavioural:
            self.fit = (fa, ia, (fb - fa) / (ib - ia))
            self.vc = m["vc0"]
        self.figures["preset_band"] = band
        self.figures["preset_code"] = round(code, 3)
        self.figures["cell_mhz"] = round((fb - fa) / 1e6, 3)
        self.figures["kring_mhz_per_ua"] = round((fb - fa) / (ib - ia) / 1e12, 4)
        self.figures["preset_run_s"] = round(took, 1)

    # ---- 2. the sample node ------------------------------------------------------------------
    def node(self):
        if {"ccspd", "gmprop", "cmp"} & self.behavioural:
            return
        deck = "\n".join([
            f"* loop node: the sample node at {self.corner}", self.includes(), self.supplies(),
            f"xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv {self.cell('bias')}",
            "vrp rp 0 2.3", "vrn rn 0 2.3", "vsmp smp 0 0", f"vsmpb smpb 0 {self.vdd}", f"vpden pden 0 {self.vdd}",
            "vstb stb 0 0",
            f"xccspd vdd12 0 rp rn smp smpb pden vcm sp sn {self.cell('ccspd')}",
            f"xgm vdd12 0 sp sn trim3 trim2 trim1 trim0 ibgm ctrl {self.cell('gmprop')}",
            "vctrl ctrl 0 2.1",
            f"xcmp vdd12 0 ibcmp sp sn stb dec {self.cell('cmp')}",
            "cw_sp sp 0 2f", "cw_sn sn 0 2f",      # the top level's wire-load estimates
            self.static_bits(0),
            "iac 0 sp dc 0 ac 1",
            ".control", "set noaskquit", "op",
            "ac lin 1 1e9 1e9",
            "let y = 1 / v(sp)",
            "let cnode = imag(y) / (2 * 3.14159265 * 1e9)",
            "let gnode = real(y)",
            "print cnode gnode",
            ".endc", ".end", ""])
        text, _ = run_ngspice(deck, "node", self.dir, 5)
        m = measures(text)
        cnode, gnode = m["cnode"], m["gnode"]
        self.figures["sample_node_ff"] = round(cnode * 1e15, 2)
        self.figures["leak_tau_ns"] = round(cnode / gnode * 1e9, 3)

    # ---- 3 and 4. the loop ---------------------------------------------------------------------
    def loop_deck(self, vvp, t_shift, stop, fine_from, name, top="top.sp", bhv=None, settle_gear=True):
        vdd = self.vdd
        t_ref = T_REF0 + t_shift
        # the start code is in the logic from its reset (an asynchronous preset), so it is in the
        # operating point too; LOAD stays low
        self.t_check = 1.2e-9                # from here on the code must stay in the deck's window
        t_pden = t_ref + 5e-9                # detector on before the second edge
        t_gear = t_ref + (SETTLE_DECISIONS + 1) * TREF
        preset = self.start
        pins_in = ([f"dp{i}" for i in range(19, -1, -1)] + [f"dk{i}" for i in range(7, -1, -1)]
                   + ["dload", "ddec", "drst", "dclk"])
        # the logic brings out cells low .. low + 28 and two flags (the code left the window)
        window = list(range(self.low + 28, self.low - 1, -1))
        pins_out = ["dover", "dunder"] + [f"dt{i}" for i in window]
        lines = [f"* loop {name} at {self.corner}", self.includes(top, bhv), self.supplies(),
                 self.static_bits(self.band),
                 # REFIN: 100 MHz, 0 to vdd, 200 ps 10-90% edges (250 ps 0-100%) from a 50 ohm source
                 f"vrefsrc refsrc 0 pulse(0 {vdd} {t_ref:.6e} 250p 250p {TREF/2 - 250e-12:.6e} {TREF:.6e})",
                 "rrefsrc refsrc refin 50",
                 # the sequencer's outputs in this run: the detector enabled before the second edge
                 f"vpden pden 0 pwl(0 0 {t_pden:.6e} 0 {t_pden + 50e-12:.6e} {vdd})",
                 "vrcbyp rcbyp 0 0",                  # the DAC's RC in: it settled in the operating point
                 # pad load: 100 ohm differential, with 1 pF of package each side
                 "rload padp padn 100", "cpkp padp 0 1p", "cpkn padn 0 1p",
                 self.top_instance("ref mid late dec div padp padn"),
                 # the logic: bridges with explicit delays
                 ".model adcb adc_bridge in_low={0} in_high={0} rise_delay=10p fall_delay=10p".format(vdd / 2),
                 f".model dacb dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f",
                 # relative to the run folder: ngspice lowers the case of a path in sim_args
                 f'.model ctrl d_cosim simulation="ivlng" sim_args=["./{Path(vvp).name}"]',
                 f"vrst rst 0 pwl(0 0 0.5n 0 0.55n {vdd})",
                 "vload load 0 0"]
        for i, b in enumerate(bits(preset, 20)):
            lines.append(f"vp{i} p{i} 0 {vdd * b}")
        ki_lo, ki_hi = bits(KI_LOCK, 8), bits(KI_SETTLE if settle_gear else KI_LOCK, 8)
        for i in range(8):
            a, b = vdd * ki_hi[i], vdd * ki_lo[i]
            lines.append(f"vk{i} k{i} 0 pwl(0 {a} {t_gear:.6e} {a} {t_gear + 50e-12:.6e} {b})")
        srcs = [f"p{i}" for i in range(19, -1, -1)] + [f"k{i}" for i in range(7, -1, -1)] + ["load", "dec", "rst", "ref"]
        lines.append(f"abridge [{' '.join(srcs)}] [{' '.join(pins_in)}] adcb")
        lines.append(f"acos [{' '.join(pins_in)}] [{' '.join(pins_out)}] ctrl")
        # d_cosim's outputs are unknown in the operating point (they change only on events), so the
        # cells that the start code turns on are held on by an OR with a start pulse that ends after
        # the logic's reset has released (doc/notes/cosim-operating-point.md); the DAC and its RC
        # then start settled at the start code
        on = int(self.start) >> 14
        lines.append(f"vinit init 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)")
        lines.append("ainit [init] [dinit] adcb")
        lines.append(".model dor d_or(rise_delay=1p fall_delay=1p)")
        drive = []
        for i in window:
            if i < on:
                lines.append(f"aor{i} [dt{i} dinit] gt{i} dor")
                drive.append(f"gt{i}")
            else:
                drive.append(f"dt{i}")
        lines.append(f"adac [dover dunder {' '.join(drive)}] "
                     f"[over under {' '.join(f't{i}' for i in window)}] dacb")
        for i in range(63):
            if i < self.low:
                lines.append(f"vtie{i} t{i} 0 {vdd}")     # below the window: on while the code stays in it
            elif i > self.low + 28:
                lines.append(f"vtie{i} t{i} 0 0")         # above the window: off
        tring = 1 / FTARGET
        lines.append(f".tran {tring/self.steps:.4e} {stop:.6e} 0 {tring/self.steps:.4e}")
        if fine_from is not None and fine_from < stop and self.steps < 200:
            d = tring / 200
            # breakpoints every Tring/200 from fine_from on: 200 steps a ring cycle in the last cycles
            lines.append(f"vbrk brk 0 pulse(0 1 {fine_from:.6e} {d:.4e} {d:.4e} {d:.4e} {4*d:.4e})")
            lines.append("rbrk brk 0 1k")
        ctl = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               "run",
               "let ring = v(xtop.p1) - v(xtop.n1)",
               "let sdiff = v(xtop.sp) - v(xtop.sn)",
               "let pad = v(padp) - v(padn)",
               "let code = (" + " + ".join(f"v(t{i})" for i in range(63)) + f") / {vdd}",
               "let i12 = -i(vdd12)",
               "let i25 = -i(vdd25)",
               "let outside = v(over) + v(under)",
               f"wrdata {name}.dat v(ref) ring v(div) sdiff pad code v(xtop.smp) i12 i25 outside",
               ".endc", ".end", ""]
        return "\n".join(lines + ctl)

    def read_dat(self, name):
        path = self.dir / f"{name}.dat"
        data = np.loadtxt(path, skiprows=1)
        cols = ["t", "ref", "ring", "div", "sdiff", "pad", "code", "smp", "i12", "i25", "outside"]
        if data.ndim != 2 or data.shape[1] != len(cols):
            raise BenchError(f"{path} has {data.shape} columns, not the {len(cols)} written")
        after = data[data[:, 0] > self.t_check]
        if after[:, -1].max() > self.vdd / 2:
            t = after[np.argmax(after[:, -1] > self.vdd / 2), 0]
            raise BenchError(f"{name}: the integral code left the deck's window of cells {self.low} to "
                             f"{self.low + 28} at {t * 1e9:.1f} ns")
        return {c: data[:, k] for k, c in enumerate(cols)}

    def phase_at(self, w, edge_index):
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        ring_edges = loopfig.crossings(w["t"], w["ring"], 0.0)
        return ref_edges, ring_edges

    def slice(self, vvp, top, bhv, name):
        """The first 20 ns, timed. Returns the ring's phase at the first sampling edge (degrees from the
        REF edge), the window centre's delay after REF (degrees of ring phase), the ring period and
        the run time a simulated nanosecond."""
        stop = T_REF0 + TREF + 6e-9
        deck = self.loop_deck(vvp, 0.0, stop, None, name, top, bhv)
        _, took = run_ngspice(deck, name, self.dir, 15)
        w = self.read_dat(name)
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        ring_edges = loopfig.crossings(w["t"], w["ring"], 0.0)
        if len(ref_edges) < 2:
            raise BenchError(f"{name}: fewer than two reference edges at REF")
        smp_up = loopfig.crossings(w["t"], w["smp"], self.vdd / 2)
        smp_dn = loopfig.crossings(w["t"], w["smp"], self.vdd / 2, rising=False)
        up = smp_up[smp_up > ref_edges[1] - 1e-10][0]
        dn = smp_dn[smp_dn > up][0]
        tring = np.median(np.diff(ring_edges[ring_edges > ring_edges[-1] - 3e-9]))
        phase_ref = loopfig.ring_phase([ref_edges[1]], ring_edges)[0]
        centre_deg = 360.0 * (0.5 * (up + dn) - ref_edges[1]) / tring
        self.figures[f"{name}_run_s"] = round(took, 1)
        self.figures["window_ps"] = round((dn - up) * 1e12, 1)
        return phase_ref, centre_deg, tring, took / (stop * 1e9)

    def free_running(self, name):
        """The ring's frequency in a slice from 3 ns to the first sampling edge (the detector is off)."""
        w = self.read_dat(name)
        ring_edges = loopfig.crossings(w["t"], w["ring"], 0.0)
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        e = ring_edges[(ring_edges > 3e-9) & (ring_edges < ref_edges[1])]
        if len(e) < 10:
            raise BenchError(f"{name}: too few ring crossings before the first sampling edge")
        return (len(e) - 1) / (e[-1] - e[0])

    @staticmethod
    def shift_for(phase_now, phase_wanted, tring):
        """The delay of the reference that moves the ring's phase at the first sampling edge from
        phase_now to phase_wanted (both degrees from the REF edge): the ring's trajectory before the
        first edge does not depend on it."""
        return ((phase_now - phase_wanted) / 360.0 * tring) % tring

    def run(self):
        self.write_top("top.sp", self.behavioural)
        self.preset()
        self.write_top("top.sp", self.behavioural)          # with the fit, where the ring is behavioural
        vvp = self.compile_logic()
        self.node()
        phase, centre, tring, per_ns = self.slice(vvp, "top.sp", self.behavioural, "slice")
        # the whole run: the first sampling edge, CYCLES reference cycles, the last FINE_CYCLES at
        # four times the steps (about four times the cost a nanosecond)
        t_first = T_REF0 + TREF
        stop = t_first + CYCLES * TREF + 1e-9
        projected = per_ns * (stop + 3 * FINE_CYCLES * TREF) * 1e9
        self.figures["projected_run_min"] = round(projected / 60, 1)
        if projected <= 30 * 60 or self.args.force:
            self.whole(vvp, phase, centre, tring)
        else:
            self.two_runs(vvp, phase, centre, tring)

    def whole(self, vvp, phase, centre, tring):
        """The whole loop in one run: the ring starts 60 degrees late of the window centre."""
        shift = self.shift_for(phase, centre + 60.0, tring)
        t_first = T_REF0 + shift + TREF
        stop = t_first + CYCLES * TREF + 1e-9
        # a behavioural ring runs at its fitted frequency only at the step it was fitted at: no fine part
        fine_from = None if "ring" in self.behavioural else stop - FINE_CYCLES * TREF - 1e-9
        _, took = run_ngspice(self.loop_deck(vvp, shift, stop, fine_from, "run"), "run", self.dir, 60)
        self.figures["run_min"] = round(took / 60, 2)
        w = self.read_dat("run")
        self.figures.update(self.settling(w, t_first, stop, "run"))
        self.figures.update(self.in_lock(w, t_first, stop, FINE_CYCLES, "run"))
        self.notes.append("every figure from run 'run': the whole loop on transistors")
        if self.args.record_edges:
            self.record(w, Path(self.args.record_edges))

    def two_runs(self, vvp, phase, centre, tring):
        """The specification's two-run form, used where the whole run passes 30 minutes a corner:
        'settle', the loop with the ring and dividers behavioural (the ring fitted to the transistor
        ring at this corner by the preset runs) and every other block on transistors, from a phase
        error to lock; then 'transistors', every block on transistors, started in lock (the settled
        code, and the settled phase plus 20 degrees), for TRANSISTOR_CYCLES reference cycles: the
        right count and a correction of the right sign."""
        settle_bhv = set(self.behavioural) | {"ring", "bandcap", "lshv", "cmlbuf", "div2", "cml2cmos", "div48", "drv"}
        self.write_top("top_settle.sp", settle_bhv)
        ph_a, centre_a, tring_a, _ = self.slice(vvp, "top_settle.sp", settle_bhv, "slice_settle")
        # the stand-in's frequency at the start code in this deck, before the detector starts: it
        # must run at 3.2 GHz as the transistor ring does there; where it does not, its fa moves by
        # the difference and the slice is run again
        f_in_deck = self.free_running("slice_settle")
        self.figures["settle_ring_ghz"] = round(f_in_deck / 1e9, 6)
        if abs(f_in_deck - FTARGET) > 0.2e6:
            fa, ia, kr = self.fit
            self.fit = (fa + FTARGET - f_in_deck, ia, kr)
            self.write_top("top_settle.sp", settle_bhv)
            ph_a, centre_a, tring_a, _ = self.slice(vvp, "top_settle.sp", settle_bhv, "slice_settle2")
            f_in_deck = self.free_running("slice_settle2")
            self.figures["settle_ring2_ghz"] = round(f_in_deck / 1e9, 6)
        shift = self.shift_for(ph_a, centre_a + 60.0, tring_a)
        t_first = T_REF0 + shift + TREF
        stop = t_first + SETTLE_CYCLES * TREF + 1e-9
        _, took = run_ngspice(self.loop_deck(vvp, shift, stop, None, "settle", "top_settle.sp", settle_bhv),
                              "settle", self.dir, 60)
        self.figures["settle_run_min"] = round(took / 60, 2)
        w = self.read_dat("settle")
        self.figures.update(self.settling(w, t_first, stop, "settle"))
        locked_phase = self.locked_phase
        last = w["t"] >= stop - WANDER_CYCLES * TREF
        code_lock = float(w["code"][last].mean())
        self.figures["settle_code"] = round(code_lock, 3)
        # the transistor run, started in lock: the settled code, the ring 20 degrees late of the
        # settled phase (a correction to show), lock gear
        self.start = int(round(code_lock * (1 << 14)))
        shift = self.shift_for(phase, locked_phase + 20.0, tring)
        t_first = T_REF0 + shift + TREF
        stop = t_first + (TRANSISTOR_CYCLES + TRANSISTOR_FINE) * TREF + 1e-9
        fine_from = stop - TRANSISTOR_FINE * TREF - 1e-9 if TRANSISTOR_FINE else None
        _, took = run_ngspice(self.loop_deck(vvp, shift, stop, fine_from, "transistors", settle_gear=False),
                              "transistors", self.dir, 60)
        self.figures["transistors_run_min"] = round(took / 60, 2)
        w = self.read_dat("transistors")
        self.figures.update(self.in_lock(w, t_first, stop, TRANSISTOR_FINE, "transistors"))
        self.notes.append("start_err_deg, wander_deg: run 'settle' (ring and dividers behavioural, fitted to "
                          f"the transistor ring at {self.corner}; every other block on transistors)")
        self.notes.append("count_err, correction_deg, spur_dbc, power_mw, pad_swing_mvppd: run 'transistors' "
                          f"(every block on transistors, {TRANSISTOR_CYCLES + TRANSISTOR_FINE} reference cycles "
                          "started in lock)")

    def edges(self, w, t_first, stop):
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        ring_edges = loopfig.crossings(w["t"], w["ring"], 0.0)
        div_edges = loopfig.crossings(w["t"], w["div"], self.vdd / 2)
        sampling = ref_edges[(ref_edges > t_first - 2e-9) & (ref_edges < stop - 2e-9)]
        phase = loopfig.ring_phase(sampling, ring_edges)
        if np.isnan(phase).any():
            raise BenchError("the ring shows no crossing near some reference edge")
        return sampling, ring_edges, div_edges, loopfig.unwrap_deg(phase)

    def settling(self, w, t_first, stop, name):
        """From a run that starts with a phase error: start_err_deg and wander_deg."""
        sampling, ring_edges, div_edges, phase = self.edges(w, t_first, stop)
        locked = phase[-WANDER_CYCLES:]
        self.locked_phase = float(loopfig.wrap(locked.mean()))
        np.savez(self.dir / f"trace_{name}.npz", ref_edges=sampling, phase=phase, t=w["t"][::10],
                 sdiff=w["sdiff"][::10], code=w["code"][::10])
        return {"start_err_deg": round(abs(float(loopfig.wrap(phase[0] - locked.mean()))), 2),
                "wander_deg": round(float(locked.max() - locked.min()), 3)}

    def in_lock(self, w, t_first, stop, fine_cycles, name):
        """From a run in lock: count_err, the phase correction, spur, power and the pad's swing."""
        sampling, ring_edges, div_edges, phase = self.edges(w, t_first, stop)
        cycles = min(WANDER_CYCLES, len(sampling) - 1)
        figures = {"count_err": round(float(loopfig.count_error(sampling, div_edges, cycles)), 4),
                   "count_cycles": cycles}
        if name != "run":
            # started 20 degrees late of the settled phase: positive when the loop pulled it back
            figures["correction_deg"] = round(float(phase[0] - phase[-1]), 2)
            np.savez(self.dir / f"trace_{name}.npz", ref_edges=sampling, phase=phase, t=w["t"][::10],
                     sdiff=w["sdiff"][::10], code=w["code"][::10])
        fine = stop - max(fine_cycles, SPUR_CYCLES if name != "run" else fine_cycles) * TREF
        spur, _ = loopfig.spur_dbc(ring_edges, FREF, fine, stop - 1e-9)
        figures["spur_dbc"] = round(spur, 2)
        last = w["t"] >= fine
        t = w["t"][last]
        p12 = np.trapezoid(w["i12"][last], t) / (t[-1] - t[0]) * self.vdd
        p25 = np.trapezoid(w["i25"][last], t) / (t[-1] - t[0]) * self.vdd25
        figures["power_mw"] = round((p12 + p25) * 1e3, 2)
        figures["power_12_mw"] = round(p12 * 1e3, 2)
        figures["power_25_mw"] = round(p25 * 1e3, 2)
        pad = w["pad"][last]
        figures["pad_swing_mvppd"] = round(float(np.percentile(pad, 99.5) - np.percentile(pad, 0.5)) * 1e3, 1)
        figures["f_lock_ghz"] = round(float(1 / np.median(np.diff(ring_edges[ring_edges > fine]))) / 1e9, 5)
        return figures

    def record(self, w, path):
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        div_edges = loopfig.crossings(w["t"], w["div"], self.vdd / 2)
        with open(path, "w") as out:
            out.write("# Generated file: REF and DIV rising-edge times (s) of the last 20 reference cycles, written by\n"
                      "# benches/loop.py --record-edges (signoff sim benches/blocks/loopbhv.toml record_neighbour or\n"
                      f"# record_right) at {self.corner}, ring preset for {FTARGET / 1e9:.3f} GHz with N = {N}.\n")
            out.write(f"# behavioural blocks: {','.join(sorted(self.behavioural)) or 'none'}\n")
            for t in ref_edges[-21:]:
                out.write(f"ref,{t:.15e}\n")
            for t in div_edges[div_edges >= ref_edges[-21]]:
                out.write(f"div,{t:.15e}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--behavioural", default="", help="blocks taken from their behavioural stand-ins")
    parser.add_argument("--force", action="store_true", help="run the whole loop even past 30 minutes")
    parser.add_argument("--record-edges", help="write the last 20 cycles' REF and DIV edge times to this file")
    parser.add_argument("--target-ghz", type=float, default=None,
                        help="preset for another ring frequency (N stays 32): a neighbouring harmonic, for recording a case")
    args = parser.parse_args()
    try:
        if args.target_ghz is not None:
            global FTARGET
            FTARGET = args.target_ghz * 1e9
        bench = Loop(args)
        bench.run()
    except (BenchError, KeyError, ValueError, IndexError, OSError) as error:
        print(f"loop bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    for name, value in bench.figures.items():
        print(f"{name} = {value}")
    if bench.behavioural:
        print(f"note: behavioural blocks: {','.join(sorted(bench.behavioural))}")
    for note in bench.notes:
        print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

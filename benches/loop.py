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
TRIM = 7                    # nominal proportional gain (docs/blocks.md)
KI_SETTLE, KI_LOCK, SETTLE_DECISIONS = 16, 1, 64
T_REF0 = 4e-9               # first reference edge at REFIN (the ring has started by then)
CYCLES = 80                 # reference cycles after the first sampling edge
FINE_CYCLES = 30            # the last ones at 200 steps a ring cycle
WANDER_CYCLES = 20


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
        # ring steps a cycle while settling; the behavioural ring (two integrators) runs slow by
        # (2 pi / steps)^2 / 12 under trap, so it runs at 200 steps throughout
        self.steps = 200 if "ring" in self.behavioural else 50

    # ---- deck pieces -------------------------------------------------------------------------
    def includes(self):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if self.behavioural:
            lines.append(f'.include "{ROOT}/benches/behavioural/blocks_bhv.sp"')
        lines.append('.include "top.sp"')
        return "\n".join(lines)

    def write_top(self, f0_bhv):
        """blocks/tarcs.sp, with the blocks named behavioural taken from their stand-ins."""
        text = (ROOT / "blocks" / "tarcs.sp").read_text()
        for block in self.behavioural:
            extra = f" f0={f0_bhv:.6g}" if block == "ring" else ""
            text = re.sub(rf"(?im)^((?:x\S+|\+)\s.*\s){block}\s*$", rf"\1{block}_bhv{extra}", text)
        (self.dir / "top.sp").write_text(text)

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
    def kick(self, prefix=""):
        """Start-up: the ring's first stage held off balance at the operating point (.ic, released at
        t = 0), as noise would start it on silicon."""
        if "ring" in self.behavioural:
            return ""
        return f".ic v({prefix}p1)={self.vdd25} v({prefix}n1)={self.vdd25 - 0.4}"

    def ring_deck(self, cases, stop=16e-9):
        """A ring run over (band, code) cases, gmprop at zero input (SP = SN = VCM)."""
        t = " ".join(f"t{i}" for i in range(62, -1, -1))
        lines = [f"* loop preset: ring at {self.corner}", self.includes(), self.supplies(),
                 self.static_bits(0),
                 f"xbias vdd12 vdd25 0 en vcm ibgm ibdac ibcmp ibring ibbufd ibbufo ibdv1 ibdv2 ibc2c ibdrv {self.cell('bias')}",
                 f"xgm vdd12 0 vcm vcm trim3 trim2 trim1 trim0 ibgm ctrl {self.cell('gmprop')}",
                 f"xidac vdd12 0 ibdac rcbyp ctrl {t} {self.cell('idac')}",
                 "vrcbyp rcbyp 0 " + str(self.vdd),
                 f"xring vdd25 0 ctrl ibring p1 n1 p2 n2 p3 n3 {self.cell('ring')}",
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
        lines.append(self.kick())
        h = 1 / FTARGET / self.steps
        lines.append(f".tran {h:.4e} {stop} 0 {h:.4e}")
        ctl = [".control", "set noaskquit"]
        for n, (band, code) in enumerate(cases):
            for i, b in enumerate(bits(band, 5)):
                ctl.append(f"alter vb{i} dc = {self.vdd * b}")
            for i in range(63):
                ctl.append(f"alter vt{i} dc = {self.vdd if i < code else 0}")
            ctl += ["run",
                    "let d = v(p1) - v(n1)",
                    f"meas tran ta{n} when d=0 rise=8",
                    f"meas tran tb{n} when d=0 rise=16",
                    f"let f{n} = 8 / (tb{n} - ta{n})",
                    f"print f{n}", "destroy all"]
        ctl.append(".endc")
        return "\n".join(lines + ctl + [".end", ""])

    def cell(self, name):
        return f"{name}_bhv" + (" f0=" + f"{self.f0_bhv:.6g}" if name == "ring" else "") if name in self.behavioural else name

    def preset(self):
        """Band and 20-bit start code for 3.2 GHz at this corner, from short ring runs at the loop's
        time step: the bands at mid-code, then the nearest band at codes 0 and 63, then the two codes
        around 3.2 GHz, between which the start code is interpolated (its 14 low bits dither)."""
        cases = [(band, 32) for band in range(32)]
        text, took = run_ngspice(self.ring_deck(cases), "preset_bands", self.dir, 20)
        m = measures(text)
        f_mid = [m.get(f"f{n}", math.nan) for n in range(len(cases))]
        if any(math.isnan(f) for f in f_mid):
            raise BenchError("the preset run found no ring frequency in some band; see preset_bands.log")
        band = int(np.argmin([abs(f - FTARGET) for f in f_mid]))
        text, took2 = run_ngspice(self.ring_deck([(band, 0), (band, 63)]), "preset_codes", self.dir, 10)
        m = measures(text)
        f0, f63 = m["f0"], m["f1"]
        guess = 63 * (FTARGET - f0) / (f63 - f0)
        if not 2 <= guess <= 61:
            raise BenchError(f"band {band} reaches 3.2 GHz only at code {guess:.1f} ({f0/1e9:.4f} to {f63/1e9:.4f} GHz)")
        low = int(math.floor(guess))
        text, took3 = run_ngspice(self.ring_deck([(band, low), (band, low + 1)]), "preset_fine", self.dir, 10)
        m = measures(text)
        fa, fb = m["f0"], m["f1"]
        frac = min(max((FTARGET - fa) / (fb - fa), -1.0), 2.0)
        code = low + frac
        self.band, self.code, self.start = band, code, int(round(code * (1 << 14)))
        self.figures["preset_band"] = band
        self.figures["preset_code"] = round(code, 3)
        self.figures["cell_mhz"] = round((fb - fa) / 1e6, 3)
        self.figures["preset_run_s"] = round(took + took2 + took3, 1)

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
    def loop_deck(self, vvp, t_shift, stop, fine_from, name):
        vdd = self.vdd
        t_ref = T_REF0 + t_shift
        t_load_end = t_ref + 3e-9            # LOAD high across the first reference edge
        self.t_check = t_load_end            # from here on the code must stay in the deck's window
        t_pden = t_ref + 5e-9                # detector on, RC in, before the second edge
        t_gear = t_ref + (SETTLE_DECISIONS + 1) * TREF
        preset = self.start
        pins_in = ([f"dp{i}" for i in range(19, -1, -1)] + [f"dk{i}" for i in range(7, -1, -1)]
                   + ["dload", "ddec", "drst", "dclk"])
        # the logic brings out cells low .. low + 28 and two flags (the code left the window)
        window = list(range(self.low + 28, self.low - 1, -1))
        pins_out = ["dover", "dunder"] + [f"dt{i}" for i in window]
        lines = [f"* loop {name} at {self.corner}", self.includes(), self.supplies(),
                 self.static_bits(self.band),
                 # REFIN: 100 MHz, 0 to vdd, 200 ps 10-90% edges (250 ps 0-100%) from a 50 ohm source
                 f"vrefsrc refsrc 0 pulse(0 {vdd} {t_ref:.6e} 250p 250p {TREF/2 - 250e-12:.6e} {TREF:.6e})",
                 "rrefsrc refsrc refin 50",
                 # the sequencer's outputs in this run: detector enabled and RC in before the second edge
                 f"vpden pden 0 pwl(0 0 {t_pden:.6e} 0 {t_pden + 50e-12:.6e} {vdd})",
                 f"vrcbyp rcbyp 0 pwl(0 {vdd} {t_pden:.6e} {vdd} {t_pden + 50e-12:.6e} 0)",
                 # pad load: 100 ohm differential, with 1 pF of package each side
                 "rload padp padn 100", "cpkp padp 0 1p", "cpkn padn 0 1p",
                 self.top_instance("ref mid late dec div padp padn"),
                 # the logic: bridges with explicit delays
                 ".model adcb adc_bridge in_low={0} in_high={0} rise_delay=10p fall_delay=10p".format(vdd / 2),
                 f".model dacb dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f",
                 f'.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"]',
                 f"vrst rst 0 pwl(0 0 0.5n 0 0.55n {vdd})",
                 f"vload load 0 pwl(0 {vdd} {t_load_end:.6e} {vdd} {t_load_end + 50e-12:.6e} 0)"]
        for i, b in enumerate(bits(preset, 20)):
            lines.append(f"vp{i} p{i} 0 {vdd * b}")
        ki_lo, ki_hi = bits(KI_LOCK, 8), bits(KI_SETTLE, 8)
        for i in range(8):
            a, b = vdd * ki_hi[i], vdd * ki_lo[i]
            lines.append(f"vk{i} k{i} 0 pwl(0 {a} {t_gear:.6e} {a} {t_gear + 50e-12:.6e} {b})")
        srcs = [f"p{i}" for i in range(19, -1, -1)] + [f"k{i}" for i in range(7, -1, -1)] + ["load", "dec", "rst", "ref"]
        lines.append(f"abridge [{' '.join(srcs)}] [{' '.join(pins_in)}] adcb")
        lines.append(f"acos [{' '.join(pins_in)}] [{' '.join(pins_out)}] ctrl")
        lines.append(f"adac [dover dunder {' '.join(f'dt{i}' for i in window)}] "
                     f"[over under {' '.join(f't{i}' for i in window)}] dacb")
        for i in range(63):
            if i < self.low:
                lines.append(f"vtie{i} t{i} 0 {vdd}")     # below the window: on while the code stays in it
            elif i > self.low + 28:
                lines.append(f"vtie{i} t{i} 0 0")         # above the window: off
        tring = 1 / FTARGET
        lines.append(self.kick("xtop."))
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

    def slice(self, vvp):
        stop = T_REF0 + TREF + 6e-9
        deck = self.loop_deck(vvp, 0.0, stop, None, "slice")
        _, took = run_ngspice(deck, "slice", self.dir, 10)
        w = self.read_dat("slice")
        ref_edges, ring_edges = self.phase_at(w, 1)
        if len(ref_edges) < 2:
            raise BenchError("the slice run shows fewer than two reference edges at REF")
        # window centre at the second (first sampling) edge, from SMP's pulse
        smp_up = loopfig.crossings(w["t"], w["smp"], self.vdd / 2)
        smp_dn = loopfig.crossings(w["t"], w["smp"], self.vdd / 2, rising=False)
        up = smp_up[smp_up > ref_edges[1] - 1e-10][0]
        dn = smp_dn[smp_dn > up][0]
        centre = 0.5 * (up + dn)
        phase = loopfig.ring_phase([centre], ring_edges)[0]
        tring = np.median(np.diff(ring_edges[ring_edges > ring_edges[-1] - 3e-9]))
        # shift the reference so that the ring crossing sits +60 degrees (a sixth of a period late)
        # from the window centre at the first sampling edge
        shift = ((phase - 60.0) / 360.0 * tring) % tring
        per_ns = took / (stop * 1e9)
        self.figures["slice_ns"] = round(stop * 1e9, 1)
        self.figures["slice_run_s"] = round(took, 1)
        self.figures["window_ps"] = round((dn - up) * 1e12, 1)
        return shift, per_ns, tring

    def run(self):
        work = self.dir
        self.f0_bhv = FTARGET / (1 + 0.12 * (16e-6 + 32 * 4e-6 - 16e-6) / 252e-6)   # 3.2 GHz near mid-code
        self.write_top(self.f0_bhv)
        self.preset()
        vvp = self.compile_logic()
        self.node()
        shift, per_ns, tring = self.slice(vvp)
        t_first = T_REF0 + shift + TREF        # first sampling edge at REFIN
        stop = t_first + CYCLES * TREF + 1e-9
        fine_from = stop - FINE_CYCLES * TREF - 1e-9
        # the fine part (four times the steps) costs about four times as much a nanosecond
        fine_ns = (stop - fine_from) * 1e9 if self.steps < 200 else 0.0
        projected = per_ns * (stop * 1e9 + 3 * fine_ns)
        self.figures["projected_run_min"] = round(projected / 60, 1)
        if projected > 30 * 60 and not self.args.force:
            raise BenchError(f"the whole run projects to {projected/60:.0f} minutes, over the 30 allowed a corner; "
                             "the two-run form is not built yet")
        _, took = run_ngspice(self.loop_deck(vvp, shift, stop, fine_from, "run"), "run", work, 60)
        self.figures["run_min"] = round(took / 60, 2)
        w = self.read_dat("run")
        self.figures.update(self.analyse(w, t_first, stop))
        if self.args.record_edges:
            self.record(w, Path(self.args.record_edges))

    def analyse(self, w, t_first, stop):
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        ring_edges = loopfig.crossings(w["t"], w["ring"], 0.0)
        div_edges = loopfig.crossings(w["t"], w["div"], self.vdd / 2)
        sampling = ref_edges[ref_edges > t_first - 2e-9]
        sampling = sampling[sampling < stop - 2e-9]
        phase = loopfig.ring_phase(sampling, ring_edges)
        if np.isnan(phase).any():
            raise BenchError("the ring shows no crossing near some reference edge")
        phase = loopfig.unwrap_deg(phase)
        locked = phase[-WANDER_CYCLES:]
        figures = {}
        figures["start_err_deg"] = round(abs(float(loopfig.wrap(phase[0] - locked.mean()))), 2)
        figures["wander_deg"] = round(float(locked.max() - locked.min()), 3)
        figures["count_err"] = round(float(loopfig.count_error(sampling, div_edges, WANDER_CYCLES)), 4)
        spur, _ = loopfig.spur_dbc(ring_edges, FREF, stop - FINE_CYCLES * TREF, stop - 1e-9)
        figures["spur_dbc"] = round(spur, 2)
        last = w["t"] >= stop - FINE_CYCLES * TREF
        t = w["t"][last]
        p12 = np.trapezoid(w["i12"][last], t) / (t[-1] - t[0]) * self.vdd
        p25 = np.trapezoid(w["i25"][last], t) / (t[-1] - t[0]) * self.vdd25
        figures["power_mw"] = round((p12 + p25) * 1e3, 2)
        figures["power_12_mw"] = round(p12 * 1e3, 2)
        figures["power_25_mw"] = round(p25 * 1e3, 2)
        pad = w["pad"][last]
        figures["pad_swing_mvppd"] = round(float(np.percentile(pad, 99.5) - np.percentile(pad, 0.5)) * 1e3, 1)
        figures["f_lock_ghz"] = round(float(1 / np.median(np.diff(ring_edges[ring_edges > stop - 20 * TREF]))) / 1e9, 5)
        code = w["code"]
        figures["code_first"] = round(float(code[np.searchsorted(w["t"], t_first)]), 1)
        figures["code_last"] = round(float(code[last].mean()), 2)
        self.trace = {"ref_edges": sampling, "phase": phase, "t": w["t"], "sdiff": w["sdiff"], "code": code}
        np.savez(self.dir / "trace.npz", ref_edges=sampling, phase=phase, t=w["t"][::10],
                 sdiff=w["sdiff"][::10], code=code[::10])
        return figures

    def record(self, w, path):
        ref_edges = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        div_edges = loopfig.crossings(w["t"], w["div"], self.vdd / 2)
        with open(path, "w") as out:
            out.write(f"# Edge times (s) recorded by benches/loop.py --record-edges at {self.corner}\n")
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
    return 0


if __name__ == "__main__":
    sys.exit(main())

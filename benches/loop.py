#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# loop.py: the Tarcs loop bench at N = 32
# ------------------------------------------------------------------------------------------------
"""The whole Tarcs loop at N = 32 (3.2 GHz) in ngspice, at the corner that signoff names.

Every run is benches/loop/loop.sp in a run folder of its own, with its includes written here. The
runs, in order:

  slow         the whole deck with the blocks that hold no slow node taken from their stand-ins,
               PDEN low, RCBYP high, at the ring deck's code: the slow nodes' oscillating state
  op           every block on transistors at the same code, one step: every node's operating point,
               the nodeset of every later run at tt
  preset       every block on transistors, PDEN low, RCBYP high, one run a code from its operating
               point with the slow nodes started settled, two codes around the ring deck's estimate
               (and a second pair where 3.2 GHz lies outside): the ring's frequency, CTRL's sink,
               the DAC's RC voltage, the window's delay after REF, every slow node's final value
  node         the sample node's capacitance and leak time constant (AC at the operating point)
  settle       ring and dividers behavioural, fitted to the preset run, every other block on
               transistors: from a phase error of at least 45 degrees and 0.5 MHz off to lock
  slice        every block on transistors from the start code with no reference edge: the ring's
               crossings, from which the next two runs take their reference delay
  fit          beside the preset: the blocks that the step response reads, with the model bench's
               code (the detector's S-curve, leak and kick, gmprop's Gm and step, the comparator's
               offset, the ring's kick sensitivity and CTRL's response on the ring alone)
  slice        every block on transistors from the start code with no reference edge: the ring's
               crossings, from which the next two runs take their reference delay
  step         every block on transistors, from the detector's measured zero, every reference edge
               from the third STEP_DEG of ring phase late: the loop's transistor figures, and the
               model started from the same state on the same edges (step_err_pct)
  spur         every block on transistors, from the detector's zero, 3 cycles at 200 steps (tt, ss_hot)

Every run after the preset starts its slow nodes, the sample nodes and the DAC's RC at the preset's
final values at the start code, and fails if one is off at t = 0; every run after the slow run with
the ring on transistors starts the ring mid-swing, from one instant at the slow run's end
(SNAPSHOT_NETS). The settling, step and spur runs go side by side, never more ngspice processes
than spice.workers(). --behavioural NAMES takes those blocks from their stand-ins in every run: a
design aid, never a row's run.
"""
import argparse
import importlib.util
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loopfig  # noqa: E402
import ringpoints  # noqa: E402
import spice  # noqa: E402
import stepmodel  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "loop" / "loop.sp"
NODE_DECK = ROOT / "benches" / "loop" / "node.sp"
BLOCKS = ["bias", "refrx", "pulse", "ccspd", "gmprop", "cmp", "idac", "ring", "bandcap", "lshv",
          "cmlbuf", "div2", "cml2cmos", "div48", "drv"]
RING_SIDE = ["ring", "bandcap", "lshv", "cmlbuf", "div2", "cml2cmos", "div48", "drv"]
# ---- maximum step by deck and corner -----------------------------------------------------------
# Every transient runs at the step below, fixed in advance for its deck and corner at no more than
# 0.8 of the smallest step at which that deck has stopped there (doc/notes/loop-step-choice.md).
# A stop fails the bench with its device and time; no run is ever run again.
#
#   deck        blocks on transistors            tt         ss_hot     ff_cold
STEP = {
    "whole":    {"tt": 5e-12,      "ss_hot": 5e-12,      "ff_cold": 5e-12},        # every block
    "fitted":   {"tt": 6.25e-12,   "ss_hot": 6.25e-12,   "ff_cold": 6.25e-12},     # ring side behavioural
    "spur":     {"tt": 1.5625e-12, "ss_hot": 1.5625e-12, "ff_cold": 1.5625e-12},   # every block, 200 steps a cycle
}
# smallest step stopped at: whole 6.25 ps at tt (three runs: xring.xqst at 77.5 and 107.6 ns, xdv1
# at 50.2 ns), and the ring with its loads 8 ps at ss_hot; fitted and spur none

# ---- operating point ------------------------------------------------------------------------------
# At tt every run after the op run starts Newton's method from the op run's nodes and converges in
# about 40 iterations (4 CPU-s). Elsewhere the runs go straight to gmin stepping with no nodeset
# (about 25 CPU-s): at ss_hot no nodeset starts Newton's method (npn13G2's inner collector node at
# 125 C, doc/notes/ring-op-gmin.md), at ff_cold one preset code of two stepped from them, and while a
# nodeset is held ngspice searches the matrix for each of its nodes at every iteration (an ss_hot
# operating point took 161 CPU-s with the op run's nodes, 96 with the ring deck's, 25 with none).
NODESET_CORNERS = ("tt",)

# The loop deck at a band and code runs faster than the ring deck's three periods after its start.
# With the ring started mid-swing (SNAPSHOT_NETS) the loop deck put 3.2 GHz at codes 24.67 at tt,
# about 30.4 at ss_hot and 29.69 at ff_cold (preset runs by hand, 2026-12-22, schematic) against
# ring-deck lock codes of 28.95, 36.69 and 32.94, so the first pair of preset codes starts lower by
# these shares of f along the ring curve's local slope. A miss costs one more pair of runs, no error.
LOOP_DECK_FAST = {"tt": 0.010, "ss_hot": 0.0106, "ff_cold": 0.0103}

FREF = 100e6
TREF = 1 / FREF
N = 32
FTARGET = N * FREF
TRIM = 5                    # the trim the logic picks at tt and N = 32 (model bench): beta about 0.25
FRAC = 1 << 14              # the accumulator's fraction: one DAC cell
KI_LOCK = 1                 # lock gear: about 0.4 kHz a decision at 3.2 GHz
T_HOLD = 1e-9               # start state held by gates until the logic's preset is known
T_REF0 = 2e-9               # first reference edge; the detector samples from the second on
T_PDEN = 5e-9               # PDEN rises this long after the first reference edge
PRESET_MEASURE = 5e-9       # the 5 ns before the second reference edge, whole periods
PRESET_TAIL = 1.5e-9        # a preset run's stop after the second reference edge, past its window (which closes 0.84 ns after the source's edge at tt)
OFFSET_HZ = 0.5e6           # the settling run's frequency offset
START_DEG = 75.0            # the settling run's phase error at the first sampling edge
SETTLE_CYCLES = 35          # 15 to settle, 20 judged
WANDER_CYCLES = 20
PULL_DECISIONS = 16
# the step run: from the detector's zero, every reference edge from STEP_EDGE on comes STEP_DEG of
# ring phase late, and CYCLES_AFTER edges follow the step edge
STEP_DECK = ROOT / "benches" / "loop" / "step.sp"      # loop.sp with the stepped reference
STEP_DEG = stepmodel.STEP_DEG
STEP_EDGE = stepmodel.STEP_EDGE
CYCLES_AFTER = stepmodel.CYCLES_AFTER
SAMPLED = stepmodel.SAMPLED
STEP_INDEX = stepmodel.STEP_INDEX
LOCK_READ = 8               # f_lock, power and the pad swing over the run's last 8 cycles
SPUR_CYCLES = 3             # spur taken over the last two
SPUR_CORNERS = ("tt", "ss_hot")
WINDOW = 29                 # DAC cells that d_cosim brings out

# ---- slow nodes ---------------------------------------------------------------------------------
# Nodes that settle for ns to tens of ns after the ring starts. The slow run gives their
# oscillating-state voltages, and every whole-deck run checks them at t = 0. Those that float behind
# large resistors are held there by .ic: the band banks' switch nodes, which the ring's swing pumps
# through the junctions against their 100 kohm-class pulls, the detector's and the dummy taps'
# AC-coupled gates, the detector's switch nodes, which float while PDEN is low and share charge with
# the sample nodes at every window (20 to 48 mV of drift over 30 ns at tt), and VCM. The references
# that followers drive (the ring's VBF, VBL, NBB, NVD, NVC; the duty loop's nodes) sit within 0.6 mV
# of their operating point once the ring runs, and a hold there started the ring at ff_cold in a mode
# near 4.5 GHz with VBL collapsed, so they are only checked.
HELD_NODES = ([("bandcap", f"xtop.xband{stage}.xb{bit}.{side}") for stage in (1, 2, 3) for bit in range(6)
               for side in "ab"]
              + [("ring", f"xtop.xring.{node}") for node in ("g2p", "g2n", "g3p", "g3n")]
              + [("bias", "xtop.vcm")]
              + [("ccspd", f"xtop.xccspd.{node}") for node in ("gp", "gn", "xpp", "xpn", "xnp", "xnn")])
# the duty loop's nodes follow the driver's pads, so they go with drv: with drv's stand-in in the
# settling run, ND read 5.1 mV off the preset's value at t = 0 (tt)
CHECKED_NODES = ([("ring", f"xtop.xring.{node}") for node in ("vbf", "vbl", "nbb", "nvd", "nvc")]
                 + [("drv", f"xtop.xdcc.{node}") for node in ("oa", "nd")])
SLOW_NODES = HELD_NODES + CHECKED_NODES
# The ring's own state. From its operating point the ring starts at no swing, and its frequency then
# swings by some 45 MHz over its first 15 ns at ss_hot (3.155 GHz at 0.5 ns, 3.200 at 6.5 ns, 3.185
# by 15 ns at a fixed sink; loop bench, runs preset and transistors, clean-clone run of 2026-12-22):
# the preset read its frequency in that swing, 12 to 15 MHz above where the ring settled. So every
# run after the slow run starts the ring as one that has been running: the emitter followers'
# outputs of its three stages and of the dummy stage, which drive the next stages' inputs, at one
# instant of the slow run's end (.ic). The ring then starts about a code low and is within 0.5 MHz
# of its settled frequency from 6 ns on at every corner (preset runs by hand, 2026-12-22,
# doc/notes/loop-ss-hot-correction.md). Forcing the stage outputs too, or the devices' inner nodes,
# left the operating point at ff_cold without a solution (gmin and source stepping failed), and
# holding the ring's references as well started the code above the slow run's in a mode near
# 4.3 GHz at tt and ss_hot. With the ring mid-swing the operating point drives the pads apart and
# would rail the duty loop's integrator (OA at 2.36 V against 1.62 at ss_hot); and the dummy taps'
# local 1.2 V (NVD, an rppd divider with 1 pF) is pumped by their gates' charge as soon as the ring
# swings, so a run from the preset's final values read it 8.3 mV under them at t = 0 (slice, ss_hot).
# Under a snapshot those nodes are held at their means, not only checked.
SNAPSHOT_NETS = re.compile(r"xtop\.xring\.xs[123]\.e[fl]|xtop\.xring\.ed")
SNAPSHOT_COUNT = 7
SNAPSHOT_HELD = {"xtop.xdcc.oa", "xtop.xdcc.nd", "xtop.xring.nvd", "xtop.xring.nvc"}
SAMPLE_NODES = [("ccspd", "xtop.sp"), ("ccspd", "xtop.sn")]
# div48's dynamic flops at the operating point, where D4 stands still: each flop's output low and
# its stage-2 node high. Without them the whole deck's operating point fails every fallback at
# ss_hot, the transient one included (doc/notes/div48-tspc.md).
DIV48_LOW = ("o0", "o1", "o2", "o3", "dq")
DIV48_HIGH = ("xf0", "xf1", "xf2", "xf3", "xfd")
# the slow run: the whole deck with the blocks that hold no slow node taken from their stand-ins
SLOW_STAND_INS = {"refrx", "pulse", "cmp", "cml2cmos", "div48"}
SLOW_RUN = 30e-9            # the ring with an ideal sink moves under 0.05 MHz a 5 ns window by 27 ns (tt)
SLOW_AVERAGE = 4e-9         # a node's value: its mean over the run's last 4 ns
HELD_TOLERANCE = 1e-3       # a held node at t = 0 within 1 mV of its start value
CHECKED_TOLERANCE = 3e-3    # a checked node within 3 mV (about two DAC codes of VBL at tt)


BenchError = spice.BenchError
NumericalStop = spice.NumericalStop
CPU = spice.CPU

# benches/model.py, whose block runs the fit takes; 'model' is the model's package
_spec = importlib.util.spec_from_file_location("modelbench", ROOT / "benches" / "model.py")
modelbench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(modelbench)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


# ---- ngspice ------------------------------------------------------------------------------------
def idac_window(low):
    """idac with the cells outside the logic's window merged: the cells below it (held on) as one
    instance of idac_cell with m = their count, those above it (held off) as another. Cells in one
    state share every terminal voltage, so with no mismatch in the deck the merged instance carries
    exactly their sum (the output current at code 20 agreed to 1 part in 1e8, op at ss_hot); the
    window's cells, the core and every device size are idac's own. It saves 3 PSP devices a merged
    cell, 96 of the whole deck's 883 (doc/notes/loop-idac-merge.md)."""
    high = low + WINDOW
    pins = " ".join(f"T{i}" for i in range(62, -1, -1))
    lines = ["* idac with the static cells merged (written by benches/loop.py)",
             f".subckt idac_win VDD12 VSS IB RCBYP CTRL {pins}",
             "xcore VDD12 VSS IB RCBYP CTRL VPB VR X idac_core"]
    lines += [f"xc{i} VDD12 VSS VPB VR X T{i} idac_cell" for i in range(low, high)]
    if low > 0:
        lines.append(f"xcon VDD12 VSS VPB VR X T0 idac_cell m={low}")
    if high < 63:
        lines.append(f"xcoff VDD12 VSS VPB VR X T62 idac_cell m={63 - high}")
    lines.append(".ends idac_win")
    return lines


def run_loop(folder, notes=None, label=None):
    """loop.sp in folder through spice.run: (output, CPU seconds). A numerical stop fails with the
    device and time; no run is ever run again. notes is not used (kept for callers)."""
    return spice.run(folder, "loop.sp", label=label or Path(folder).name)


def instance_blocks(top):
    """{instance: block} of the top level's instances (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", Path(top).read_text())
    found = {m.group(1).lower(): m.group(2).lower()
             for m in re.finditer(r"(?m)^(x\w+)\s.*\s(\w+)\s*$", text)}
    if not found:
        raise BenchError(f"{top} holds no instance")
    return found


def nodeset_from_op(path, blocks):
    """Every node of a whole-deck run's state after its first step (wrnodev), as .nodeset lines
    tagged with the block whose instance holds the node ('' for the top level's own nets), so that
    later runs find their operating point without gmin stepping."""
    if not path.is_file():
        raise BenchError(f"the op run left no node file at {path}")
    lines = []
    for found in re.finditer(r"(?m)^\.ic v\(([^)]+)\) = (\S+)$", path.read_text()):
        node, value = found.groups()
        try:
            float(value)
        except ValueError:
            raise BenchError(f"{path}: the value of {node} is not a number: {value!r}") from None
        parts = node.lower().split(".")
        if parts[0] != "xtop":
            # the deck's own nets are the bench's sources and the logic's bridges, the cell inputs
            # that idac_window leaves unconnected among them: KLU holds no diagonal entry for a net
            # that only a source drives, and a nodeset there ends the run with 'out of memory'
            continue
        block = blocks.get(parts[1], "") if len(parts) > 2 else ""
        if len(parts) > 2 and not block:
            raise BenchError(f"{path}: {node} lies in no instance of the top level")
        if block == "idac" and len(parts) > 3 and re.fullmatch(r"xc(\d+|on|off)", parts[2]):
            # a cell's node exists only where that cell lies in the run's window (idac_window), and a
            # nodeset on a missing node can end a KLU run with 'out of memory'
            continue
        lines.append((block, f".nodeset v({node}) = {value}"))
    if not lines:
        raise BenchError(f"{path} holds no node")
    return lines


def nodeset_text(nodeset, stand_ins):
    """nodeset.sp from the op run's (block, line) pairs: none in a stand-in, and with any stand-in
    none on the top level's own nets."""
    return ("* nodeset from the op run's operating point at this corner\n"
            + "".join(line + "\n" for block, line in nodeset
                      if block not in stand_ins and (block or not stand_ins)))


COLUMNS = ["t", "refin", "ref", "ring", "div", "dec", "sdiff", "pad", "isink", "ctrl", "vrc", "smp",
           "p1", "i12", "i25", "code", "outside", "startdev"]


def read_run(folder):
    """The run's columns; fails on a missing or garbled file, and where the run started its slow
    nodes at given values, on a node more than START_TOLERANCE off at t = 0."""
    path = folder / "loop.dat"
    if not path.exists():
        raise BenchError(f"{path} was not written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS):
        raise BenchError(f"{path} has shape {data.shape}, not {len(COLUMNS)} columns")
    if not np.isfinite(data).all():
        raise BenchError(f"{path} holds a value that is not a number")
    check_state(folder)
    return {name: data[:, k] for k, name in enumerate(COLUMNS)}


def correction_deg(phase, step_index=STEP_INDEX):
    """Degrees that the ring's phase (late positive) has come back up from the step edge to the last
    edge, positive when the loop corrects. From the step edge on the reference comes STEP_DEG of ring
    phase late, so the phase there falls by that, less what the ring's own offset from lock moves it
    in a cycle; the loop then slows the ring and brings the phase back up."""
    phase = np.asarray(phase, dtype=float)
    if phase.ndim != 1 or len(phase) < step_index + 2 or not np.isfinite(phase).all():
        raise BenchError(f"correction: {len(phase)} finite phases, at least {step_index + 2} needed")
    return float(phase[-1] - phase[step_index])


# ---- start state ---------------------------------------------------------------------------------
MEASURE_LINE = re.compile(r"(?m)^\s*(begin|end)(\d+)\s*=\s*([-+0-9.eE]+)")


def snapshot_from(path, stand_ins=()):
    """{node: V} of the ring's swinging nets (SNAPSHOT_NETS) at the end of a run, from its wrnodev
    file; empty where the ring is a stand-in. Fails on a missing file, a missing net or a garbled
    value."""
    if "ring" in stand_ins:
        return {}
    if not Path(path).is_file():
        raise BenchError(f"the slow run left no node file at {path}")
    found = {}
    for node, value in re.findall(r"(?m)^\.ic v\(([^)]+)\) = (\S+)$", Path(path).read_text()):
        node = node.lower()
        if not SNAPSHOT_NETS.fullmatch(node):
            continue
        try:
            found[node] = float(value)
        except ValueError:
            raise BenchError(f"{path}: the value of {node} is not a number: {value!r}") from None
    if len(found) != SNAPSHOT_COUNT:
        raise BenchError(f"{path}: {len(found)} of the ring's {SNAPSHOT_COUNT} swinging nets "
                         f"({', '.join(sorted(found)) or 'none'})")
    return found


def write_state(path, stand_ins, start, snapshot=None):
    """state.sp: an .ic for each held or sample node of start (node -> V) outside the stand-ins (with
    a snapshot, SNAPSHOT_HELD too), for each net of the ring's snapshot (node -> V) outside them,
    and div48's flops at their start where it is on transistors; for every slow and sample node on
    transistors its value at t = 0 (begin<k>) and its mean over the run's last SLOW_AVERAGE
    (end<k>); state.json: the probes' order, the start values and which of them are held."""
    probes = [node for block, node in SLOW_NODES + SAMPLE_NODES if block not in stand_ins]
    start = {node: float(start[node]) for node in probes if node in start}
    holds = {node for _, node in HELD_NODES + SAMPLE_NODES}
    snapshot = {} if "ring" in stand_ins else dict(snapshot or {})
    if snapshot:
        holds |= SNAPSHOT_HELD
    lines = ["* start state and slow-node probes (written by benches/loop.py)"]
    lines += [f".ic v({node}) = {value:.6f}" for node, value in start.items() if node in holds]
    lines += [f".ic v({node}) = {value:.6f}" for node, value in snapshot.items()]
    if "div48" not in stand_ins:
        lines += [f".ic v(xtop.xdiv48.{node}) = 0" for node in DIV48_LOW]
        lines += [f".ic v(xtop.xdiv48.{flop}.y) = {{vdd}}" for flop in DIV48_HIGH]
    for k, node in enumerate(probes):
        lines.append(f".meas tran begin{k} find v({node}) at=0")
        lines.append(f".meas tran end{k} avg v({node}) from={{tstop - {SLOW_AVERAGE:g}}} to={{tstop}}")
    (path / "state.sp").write_text("\n".join(lines) + "\n")
    (path / "state.json").write_text(json.dumps({"probes": probes, "start": start,
                                                 "held": sorted(holds & set(start))}, indent=1) + "\n")


def read_state(folder):
    """{node: (value at t = 0, mean over the run's last SLOW_AVERAGE)} from the run's log."""
    folder = Path(folder)
    try:
        probes = json.loads((folder / "state.json").read_text())["probes"]
        text = (folder / "loop.log").read_text(errors="replace")
    except (OSError, ValueError, KeyError) as error:
        raise BenchError(f"{folder.name}: no readable start state ({error})") from None
    found = {}
    for kind, index, value in MEASURE_LINE.findall(text):
        found.setdefault(int(index), {})[kind] = float(value)
    missing = [probes[k] for k in range(len(probes)) if set(found.get(k, {})) != {"begin", "end"}]
    if missing:
        raise BenchError(f"{folder.name}: the log gives no value of {', '.join(missing[:3])}")
    return {node: (found[k]["begin"], found[k]["end"]) for k, node in enumerate(probes)}


def check_state(folder):
    """Every node of the run's start state at t = 0 within its tolerance of its start value (a held
    node HELD_TOLERANCE, a checked one CHECKED_TOLERANCE); returns the largest difference of each
    kind in V (0 where the run started none)."""
    path = Path(folder) / "state.json"
    saved = json.loads(path.read_text()) if path.exists() else {}
    start = saved.get("start", {})
    if not start:
        return 0.0, 0.0
    state = read_state(folder)
    holds = set(saved["held"]) if "held" in saved else {node for _, node in HELD_NODES + SAMPLE_NODES}
    worst = {True: (0.0, None), False: (0.0, None)}
    for node, value in start.items():
        off = abs(state[node][0] - value)
        if off >= worst[node in holds][0]:
            worst[node in holds] = (off, node)
    for held, tolerance in ((True, HELD_TOLERANCE), (False, CHECKED_TOLERANCE)):
        off, node = worst[held]
        if off > tolerance:
            raise BenchError(f"start check: {node} reads {state[node][0]:.4f} V at t = 0, "
                             f"{off * 1e3:.1f} mV from its start value {start[node]:.4f} V "
                             f"({'held' if held else 'checked'}, within {tolerance * 1e3:g} mV)")
    return worst[True][0], worst[False][0]


# ---- the preset's figures ------------------------------------------------------------------------
def preset_point(w, code, vdd, name):
    """One preset run at one code from its operating point: the ring's frequency over whole multiples
    of four periods in the PRESET_MEASURE before the second reference edge, CTRL's sink and CTRL
    there and at t = 0, the DAC's RC voltage, the receiver's delay at the second edge and the
    sampling window after it."""
    ring = loopfig.crossings(w["t"], w["ring"], 0.0)
    ref = loopfig.crossings(w["t"], w["ref"], vdd / 2)
    smp_up = loopfig.crossings(w["t"], w["smp"], vdd / 2)
    smp_down = loopfig.crossings(w["t"], w["smp"], vdd / 2, rising=False)
    edge = T_REF0 + TREF
    if len(ref) < 2 or not (ref[1] > edge).all():
        raise BenchError(f"{name}: the reference path gave {len(ref)} REF edges")
    up = smp_up[smp_up > ref[1]]
    if not len(up):
        raise BenchError(f"{name}: no sampling window after the second REF edge")
    down = smp_down[smp_down > up[0]]
    if not len(down):
        raise BenchError(f"{name}: the sampling window after the second REF edge does not close")
    seg = (edge - PRESET_MEASURE, edge)
    e = ring[(ring >= seg[0]) & (ring <= seg[1])]
    if len(e) < 10:
        raise BenchError(f"{name}: only {len(e)} ring crossings at code {code}")
    # whole multiples of four periods: the dividers' loads repeat every two and four ring periods
    # and bias an odd count by about 0.1%
    e = e[:1 + 4 * ((len(e) - 1) // 4)]
    inside = (w["t"] >= seg[0]) & (w["t"] <= seg[1])
    point = {"code": code, "f": (len(e) - 1) / (e[-1] - e[0]),
             "isink": float(w["isink"][inside].mean()), "isink_op": float(w["isink"][0]),
             "ctrl": float(w["ctrl"][inside].mean()), "vrc": float(w["vrc"][inside].mean()),
             "amp": float(np.ptp(w["p1"][inside]) / 2), "cells": float(w["code"][inside].mean()),
             "refrx_delay": float(ref[1] - edge), "centre_s": float(0.5 * (up[0] + down[0]) - ref[1]),
             "window_s": float(down[0] - up[0])}
    if abs(point["cells"] - code) > 0.05:
        raise BenchError(f"{name}: the cells read {point['cells']:.2f} where code {code} was loaded")
    return point


def deck_code(curve, target, fast):
    """The code at which the loop deck should reach target, from the ring deck's curve {code: Hz}
    of the band: the ring deck's code for target, less the code span of target's share fast along
    the curve's local slope (between the two measured codes around it, which the ring deck's lock
    point measures; the curve bows too much for a chord from code 0)."""
    codes = sorted(curve)
    freqs = [curve[code] for code in codes]
    if any(b <= a for a, b in zip(freqs, freqs[1:])):
        raise BenchError("the ring deck's curve does not rise with the code: "
                         + ", ".join(f"{c}: {f / 1e9:.5f}" for c, f in zip(codes, freqs)))
    lock = float(np.interp(target, freqs, codes))
    low = int(math.floor(lock))
    if low in curve and low + 1 in curve:
        slope = curve[low + 1] - curve[low]
    else:
        slope = float(np.interp(lock + 0.5, codes, freqs) - np.interp(lock - 0.5, codes, freqs))
    return lock - target * fast / (1 + fast) / slope


def bracket(freqs, target):
    """The lower of two neighbouring measured codes whose frequencies enclose target, or None."""
    for low in sorted(freqs):
        if low + 1 in freqs and freqs[low] <= target <= freqs[low + 1]:
            return low
    return None


def next_codes(freqs, target):
    """The two codes around the point where the measured codes' slope reaches target."""
    codes = sorted(freqs)
    if len(codes) < 2:
        raise BenchError("a slope needs two measured codes")
    slope = (freqs[codes[-1]] - freqs[codes[0]]) / (codes[-1] - codes[0])
    if not slope > 0:
        raise BenchError(f"the ring's frequency does not rise with the code ({slope / 1e6:.3f} MHz a code)")
    near = min(codes, key=lambda c: abs(freqs[c] - target))
    low = min(max(int(math.floor(near + (target - freqs[near]) / slope)), 0), 62)
    return [low, low + 1]


def nearest_pair(freqs, target):
    """(low code, codes from it to target) along the neighbouring pair nearest to target."""
    pairs = [c for c in sorted(freqs) if c + 1 in freqs]
    if not pairs:
        raise BenchError(f"no two neighbouring codes among {sorted(freqs)}")
    low = min(pairs, key=lambda c: min(abs(freqs[c] - target), abs(freqs[c + 1] - target)))
    return low, (target - freqs[low]) / (freqs[low + 1] - freqs[low])


def start_reference(low_op, high_op, frac):
    """CTRL's sink at the start code k + F and one cell, from the operating-point sinks at k and k + 1."""
    cell = high_op - low_op
    if not cell > 0:
        raise BenchError(f"the operating-point sink does not rise from code k to k + 1 ({cell * 1e6:.3f} uA)")
    return low_op + frac * cell, cell



# ---- the bench ----------------------------------------------------------------------------------
class Loop:
    def __init__(self, args):
        self.args = args
        where = spice.corner("the loop bench")
        self.where = where
        self.dir = Path(where["dir"])
        self.header = where["header"]
        self.netlist = where["netlist"]
        self.corner = where["name"]
        self.vdd = where["vdd"]
        self.vdd25 = where["vdd25"]
        if self.corner not in STEP["whole"]:
            raise BenchError(f"the loop bench has no fixed step for corner {self.corner!r} "
                             f"(known: {', '.join(sorted(STEP['whole']))})")
        self.nodeset = []
        self.start_state = {}
        self.snapshot = {}
        self.slice = None
        self.workers = getattr(args, "workers", None) or spice.workers()
        self.runs = [r for r in (getattr(args, "runs", None) or "settle,transistors,spur").split(",") if r]
        if set(self.runs) - {"settle", "transistors", "spur"}:
            raise BenchError(f"--runs names no run {sorted(set(self.runs) - {'settle', 'transistors', 'spur'})}")
        self.slice_lock = threading.Lock()
        self.behavioural = set(BLOCKS if args.behavioural == "all" else
                               [b for b in (args.behavioural or "").split(",") if b])
        unknown = self.behavioural - set(BLOCKS)
        if unknown:
            raise BenchError(f"--behavioural names no block {sorted(unknown)}; blocks are {BLOCKS}")
        self.figures = {}
        self.notes = []
        self.tring = 1 / FTARGET
        self.step_s = STEP_DEG / 360.0 / FTARGET
        self.zero_deg = 0.0         # the detector's measured zero from the window's centre
        self.stepped = None

    def step(self, deck):
        return STEP[deck][self.corner]

    # ---- run folders and their includes
    def folder(self, name):
        path = self.dir / name
        if path.exists():
            shutil.rmtree(path)
        path.mkdir(parents=True)
        shutil.copy(DECK, path / "loop.sp")
        return path

    def write_setup(self, path, stand_ins, ring_fit=None, start=None, snapshot=True):
        """setup.sp: models, blocks, stand-ins and the top level with the stand-ins swapped in;
        nodeset.sp; state.sp: the start state (self.start_state unless start is given) and the
        slow nodes' probes."""
        text = (ROOT / "blocks" / "tarcs.sp").read_text()
        for block in stand_ins:
            extra = ""
            if block == "ring" and ring_fit:
                extra = " " + " ".join(f"{key}={value:.9g}" for key, value in ring_fit.items())
            text, count = re.subn(rf"(?im)^((?:x\S+|\+)\s.*\s){block}\s*$", rf"\g<1>{block}_bhv{extra}", text)
            if not count:
                raise BenchError(f"no instance of {block} in blocks/tarcs.sp")
        if "idac" not in stand_ins:
            # idac's cells outside the logic's window as two instances with m (logic.sp holds idac_win)
            text, count = re.subn(r"(?im)^((?:x\S+|\+)\s.*\s)idac\s*$", r"\g<1>idac_win", text)
            if count != 1:
                raise BenchError("no single instance of idac in blocks/tarcs.sp")
        (path / "top.sp").write_text(text)
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        if stand_ins:
            lines.append(f'.include "{ROOT}/benches/behavioural/blocks_bhv.sp"')
        lines.append('.include "top.sp"')
        (path / "setup.sp").write_text("\n".join(lines) + "\n")
        # a stand-in has none of its cell's inner nodes, and a nodeset on a missing node can end a
        # KLU run with 'out of memory'; with stand-ins the top level's own nets go too, since a net
        # that only a stand-in's source drives has no diagonal entry that KLU could take a nodeset on
        # (the settling run at tt stopped at its operating point so, doc/notes/loop-idac-merge.md)
        if self.nodeset:
            text = nodeset_text(self.nodeset, stand_ins)
        else:
            text = "* no nodeset: the operating point goes straight to gmin stepping\n.options noopiter\n"
        (path / "nodeset.sp").write_text(text)
        write_state(path, stand_ins, self.start_state if start is None else start,
                    self.snapshot if snapshot else None)

    def write_params(self, path, tref0, tstop, band, pden, rcbyp, deck="whole", vrc=None, tpden=None):
        """params.sp: the run's numbers at the fixed step of its deck (STEP)."""
        values = {"vdd": self.vdd, "vdd25": self.vdd25, "tref": TREF, "tref0": tref0, "tstop": tstop,
                  "tstep": self.step(deck), "pden": pden, "rcbyp": rcbyp,
                  "tpden": tpden if tpden is not None else tref0 + T_PDEN}
        values.update({f"trim{i}": b for i, b in enumerate(bits(TRIM, 4))})
        values.update({f"band{i}": b for i, b in enumerate(bits(band, 6))})
        lines = [f".param {key} = {value:.12g}" for key, value in values.items()]
        if vrc is not None:
            # the DAC's RC holds the fractional start code: without it the operating point charges
            # it to the whole cells alone
            lines.append(f".ic v(xtop.xidac.xcore.g2) = {vrc:.6f}")
        (path / "params.sp").write_text("\n".join(lines) + "\n")

    def write_logic(self, path, low, loads, ki):
        """logic.sp: the integral path in d_cosim with a window of cells low .. low + 28.

        loads: [(time, 20-bit code)], the first the preset held from the operating point, the
        others loaded by LOAD at the first reference edge after their time."""
        vvp = path / "ctrl.vvp"
        sources = [ROOT / "benches/cosim/ctrl_cosim.sv", ROOT / "rtl/ctrl_integral.sv"]
        done = subprocess.run(["iverilog", "-g2012", f"-DLOW={low}", "-o", str(vvp), "-s", "ctrl_cosim",
                               *map(str, sources)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if done.returncode != 0:
            raise BenchError("iverilog could not build the integral path:\n" + done.stdout)
        vdd = self.vdd
        start = loads[0][1]
        on = start >> 14
        window = list(range(low + WINDOW - 1, low - 1, -1))
        lines = ["* the integral path, its bridges and the DAC cells it drives (written by benches/loop.py)",
                 f".model adcb adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p",
                 f".model dacb dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1f",
                 # relative to the run folder: ngspice lowers the case of a path in sim_args. The
                 # model's output delay defaults to 1 ns, which held the preset back past T_HOLD.
                 '.model ctrl d_cosim simulation="ivlng" sim_args=["./ctrl.vvp"] delay=10p',
                 ".model dor d_or(rise_delay=1p fall_delay=1p)",
                 ".model dand d_and(rise_delay=1p fall_delay=1p)"]
        # preset code and its loads
        for i in range(20):
            points = [f"0 {vdd * ((start >> i) & 1)}"]
            for t, code in loads[1:]:
                points.append(f"{t:.6e} {points[-1].split()[1]}")
                points.append(f"{t + 50e-12:.6e} {vdd * ((code >> i) & 1)}")
            lines.append(f"vp{i} p{i} 0 pwl({' '.join(points)})")
        pulses = ["0 0"]
        for t, _ in loads[1:]:
            pulses += [f"{t + 100e-12:.6e} 0", f"{t + 150e-12:.6e} {vdd}",
                       f"{t + TREF - 2e-9:.6e} {vdd}", f"{t + TREF - 2e-9 + 50e-12:.6e} 0"]
        lines.append(f"vload load 0 pwl({' '.join(pulses)})")
        for i, b in enumerate(bits(ki, 8)):
            lines.append(f"vk{i} k{i} 0 {vdd * b}")
        # a falling edge of RST_N after the operating point, so that the logic's preset fires
        lines.append(f"vrst rst 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 0.5n 0 0.55n {vdd})")
        sources = [f"p{i}" for i in range(19, -1, -1)] + [f"k{i}" for i in range(7, -1, -1)] + ["load", "dec", "rst", "ref"]
        pins_in = ["d" + s for s in sources]
        pins_out = ["dover", "dunder"] + [f"dt{i}" for i in window]
        lines.append(f"abridge [{' '.join(sources)}] [{' '.join(pins_in)}] adcb")
        lines.append(f"acos [{' '.join(pins_in)}] [{' '.join(pins_out)}] ctrl")
        # The logic's outputs are unknown in the operating point and until its preset fires: gates
        # hold the start code until T_HOLD, ON below the code and OFF from it up.
        lines.append(f"vhold hold 0 pwl(0 {vdd} {T_HOLD:.4e} {vdd} {T_HOLD + 10e-12:.4e} 0)")
        lines.append(f"vholdb holdb 0 pwl(0 0 {T_HOLD:.4e} 0 {T_HOLD + 10e-12:.4e} {vdd})")
        lines.append("ahold [hold holdb] [dhold dholdb] adcb")
        drive = []
        for i in window:
            if i < on:
                lines.append(f"ag{i} [dt{i} dhold] gt{i} dor")
            else:
                lines.append(f"ag{i} [dt{i} dholdb] gt{i} dand")
            drive.append(f"gt{i}")
        lines.append(f"adac [dover dunder {' '.join(drive)}] [over under {' '.join(f't{i}' for i in window)}] dacb")
        lines += idac_window(low)
        for i in range(63):
            if i < low:
                lines.append(f"vtie{i} t{i} 0 {vdd}")
            elif i >= low + WINDOW:
                lines.append(f"vtie{i} t{i} 0 0")
        # observers: the code in cells, the window flags, and the start check (every cell of the
        # window but the dither cell 'on' away from the start code)
        lines.append("bcode code 0 v = (" + " + ".join(f"v(t{i})" for i in range(63)) + f") / {vdd}")
        lines.append("boutside outside 0 v = v(over) + v(under)")
        dev = [f"abs(v(t{i}) - {vdd if i < on else 0})" for i in window if i != on]
        lines.append("bstartdev startdev 0 v = " + " + ".join(dev))
        (path / "logic.sp").write_text("\n".join(lines) + "\n")

    @staticmethod
    def window_low(code):
        return min(max(int(code) - 14, 0), 63 - WINDOW)

    # ---- 1. the preset run
    def preset_band(self):
        """The band and a first code for 3.2 GHz from the ring deck's points, by the logic's band rule."""
        if self.args.band is not None:
            self.band, guess, curves = self.args.band, self.args.code, None
        else:
            self.band, guess, curves = ringpoints.lock_point(FTARGET, self.dir / "preset_ring", workers=self.workers,
                                                             where=self.where)
        self.figures["preset_band"] = self.band
        self.figures["preset_ring_code"] = round(guess, 3)
        if curves is not None and len(curves.get(self.band, {})) >= 2:
            guess = deck_code(curves[self.band], FTARGET, LOOP_DECK_FAST.get(self.corner, 0.0))
            self.figures["preset_first_code"] = round(guess, 3)
        self.guess, self.curves = guess, curves

    def run_preset(self):
        """Codes for 3.2 GHz on the loop deck: the slow run at the first code, then the whole
        transistor deck (PDEN low, RCBYP high) at the two codes around it, each from its own
        operating point with the slow nodes started settled."""
        guess, curves = self.guess, self.curves
        first = min(max(int(math.floor(guess)), 0), 62)
        with ThreadPoolExecutor(min(2, self.workers)) as pool:
            runs = [pool.submit(self.slow_run, first), pool.submit(self.op_run, first)]
            for run in runs:
                run.result()

        # two codes around the ring deck's estimate; where 3.2 GHz lies outside them, the two codes
        # that their slope points at. A target still just outside the measured codes (within one
        # code) is reached along the nearest pair's slope.
        codes = [first, first + 1]
        measured = {}
        for attempt in range(2):
            points = self.preset_run([c for c in codes if c not in measured], f"preset{attempt}", measured)
            measured.update({p["code"]: p for p in points})
            freqs = {c: p["f"] for c, p in measured.items()}
            k = bracket(freqs, FTARGET)
            if k is not None or attempt == 1:
                break
            codes = next_codes(freqs, FTARGET)
            if all(c in measured for c in codes):
                break
        if k is None:
            k, reach = nearest_pair(freqs, FTARGET)
            if not -1.0 <= reach <= 2.0:
                raise BenchError(f"band {self.band}: 3.2 GHz lies {reach:.2f} codes from code {k} of the loop "
                                 "deck, past one code outside the codes measured in two preset runs: "
                                 + ", ".join(f"{c}: {f / 1e9:.5f}" for c, f in sorted(freqs.items())))
            self.notes.append(f"preset: 3.2 GHz reached {reach:.2f} codes along codes {k} and {k + 1}, "
                              "just outside the codes measured")
        lo, hi = measured[k], measured[k + 1]
        frac = (FTARGET - lo["f"]) / (hi["f"] - lo["f"])
        self.k, self.frac = k, frac
        self.start = int(round((k + frac) * FRAC))
        self.lo, self.hi = lo, hi
        self.vrc = lo["vrc"] + frac * (hi["vrc"] - lo["vrc"])
        self.cell = hi["isink"] - lo["isink"]
        # every later run starts its slow and sample nodes at the preset's final values at k + F
        self.start_state = {node: lo["state"][node] + frac * (hi["state"][node] - lo["state"][node])
                            for node in lo["state"]}
        # The start check's reference is the two codes' operating points, the state of the transistor
        # run at t = 0. The running sinks also carry the ring's start-up and, at ff_cold, read a cell
        # 10% off (doc/notes/loop-ff-cold-start-check.md).
        self.isink_op = lo["isink_op"]
        self.i_start, self.cell_op = start_reference(lo["isink_op"], hi["isink_op"], frac)
        nearest = lo if abs(lo["f"] - FTARGET) <= abs(hi["f"] - FTARGET) else hi
        self.tring = 1 / nearest["f"]
        self.centre_deg = float(loopfig.wrap(360.0 * nearest["centre_s"] / self.tring))
        self.figures["window_ps"] = round(nearest["window_s"] * 1e12, 1)
        self.figures["window_centre_deg"] = round(self.centre_deg, 2)
        self.figures["preset_code"] = round(k + frac, 4)
        self.figures["cell_mhz"] = round((hi["f"] - lo["f"]) / 1e6, 3)
        self.figures["cell_ua"] = round(self.cell * 1e6, 3)
        self.figures["cell_op_ua"] = round(self.cell_op * 1e6, 3)
        self.figures["kring_mhz_per_ua"] = round((hi["f"] - lo["f"]) / self.cell / 1e12, 4)
        if curves is not None and k in curves.get(self.band, {}):
            # the ring deck and the loop deck at the same band and code
            self.figures["ring_bench_ghz_at_code"] = round(curves[self.band][k] / 1e9, 5)
        self.figures["loop_deck_ghz_at_code"] = round(lo["f"] / 1e9, 5)
        self.figures["preset_ring_cpu_min"] = round(CPU.by_label.get("ring", 0.0) / 60, 2)
        self.figures["preset_cpu_min"] = round(sum(CPU.by_label.get(label, 0.0) for label in ("ring", "slow", "op", "preset"))
                                               / 60, 2)
        # the behavioural ring's fit: f = fa + kr (Isink - ia), CTRL at vc, taps of amplitude amp
        self.fit = {"fa": lo["f"], "ia": lo["isink"], "kr": (hi["f"] - lo["f"]) / self.cell,
                    "vc": lo["ctrl"], "amp": lo["amp"]}

    def state_at(self, code, measured):
        """The start state of a preset run at code: the slow run's, or along the first two measured
        codes' final values where there are two (the references move about 1.2 mV a code)."""
        if len(measured) < 2:
            return self.start_state
        low, high = sorted(measured)[:2]
        reach = (code - low) / (high - low)
        return {node: measured[low]["state"][node] + reach * (measured[high]["state"][node] - measured[low]["state"][node])
                for node in self.start_state}

    def slow_run(self, code):
        """The slow nodes' oscillating-state voltages at the preset's first code: the whole deck with
        SLOW_STAND_INS, PDEN low and RCBYP high, from its operating point for SLOW_RUN; each node's
        mean over the last SLOW_AVERAGE becomes the start state of the preset runs."""
        path = self.folder("slow")
        stand_ins = set(self.behavioural) | SLOW_STAND_INS
        self.write_setup(path, stand_ins, start={}, snapshot=False)
        self.write_params(path, T_REF0, SLOW_RUN, self.band, pden=0, rcbyp=1)
        self.write_logic(path, self.window_low(code), [(0.0, code * FRAC)], ki=0)
        _, cpu = run_loop(path, label="slow")
        state = read_state(path)
        self.start_state = {node: end for (block, node) in SLOW_NODES if block not in stand_ins
                            for end in [state[node][1]]}
        self.snapshot = snapshot_from(path / "nodes.ic", stand_ins)
        self.figures["snapshot_nets"] = len(self.snapshot)
        moved = max(abs(end - begin) for begin, end in state.values())
        self.figures["slow_moved_mv"] = round(moved * 1e3, 2)
        self.figures["slow_cpu_min"] = round(cpu / 60, 2)

    def op_run(self, code):
        """The whole deck's operating point at the preset's first code (PDEN low, RCBYP high): one
        step, whose every node becomes the nodeset of the later runs at NODESET_CORNERS. The file is
        read at every corner, so a run that leaves none fails here."""
        path = self.folder("op")
        self.write_setup(path, self.behavioural, start={}, snapshot=False)
        self.write_params(path, T_REF0, self.step("whole"), self.band, pden=0, rcbyp=1)
        self.write_logic(path, self.window_low(code), [(0.0, code * FRAC)], ki=0)
        _, cpu = run_loop(path, label="op")
        nodes = nodeset_from_op(path / "nodes.ic", instance_blocks(ROOT / "blocks" / "tarcs.sp"))
        if self.corner in NODESET_CORNERS:
            self.nodeset = nodes
        self.figures["op_cpu_min"] = round(cpu / 60, 2)

    def preset_run(self, codes, name, measured=None):
        """The whole transistor deck at each code, side by side, each from its own operating point
        with the slow nodes at the slow run's values, to just past the second reference edge's
        window; returns the points, each with its slow and sample nodes' final values."""
        stop = T_REF0 + TREF + PRESET_TAIL

        def one(code):
            path = self.folder(f"{name}_code{code}")
            self.write_setup(path, self.behavioural, start=self.state_at(code, measured or {}))
            self.write_params(path, T_REF0, stop, self.band, pden=0, rcbyp=1)
            self.write_logic(path, self.window_low(code), [(0.0, code * FRAC)], ki=0)
            _, cpu = run_loop(path, label="preset")
            point = preset_point(read_run(path), code, self.vdd, path.name)
            point["state"] = {node: end for node, (_, end) in read_state(path).items()}
            return point, cpu

        if not codes:
            raise BenchError(f"{name}: no code to run")
        with ThreadPoolExecutor(min(len(codes), self.workers)) as pool:
            done = list(pool.map(one, codes))
        points = [point for point, _ in done]
        cpu = sum(seconds for _, seconds in done)
        self.per_ns = cpu / len(codes) / (stop * 1e9)
        delays = [p["refrx_delay"] for p in points]
        self.refrx_delay = float(np.median(delays))
        self.figures["refrx_delay_ps"] = round(self.refrx_delay * 1e12, 1)
        self.figures["refrx_delay_spread_ps"] = round(float(np.ptp(delays)) * 1e12, 2)
        for p in points:
            self.figures[f"preset_ghz_code{p['code']}"] = round(p["f"] / 1e9, 5)
        return points

    # ---- 2. the sample node
    def node(self):
        if {"ccspd", "gmprop", "cmp"} & self.behavioural:
            return
        path = self.folder("node")
        shutil.copy(NODE_DECK, path / "node.sp")
        self.write_setup(path, set())
        (path / "params.sp").write_text(f".param vdd = {self.vdd}\n.param vdd25 = {self.vdd25}\n"
                                        + "".join(f".param trim{i} = {b}\n" for i, b in enumerate(bits(TRIM, 4))))
        text, _ = spice.run(path, "node.sp", label="node")
        found = dict(re.findall(r"(?m)^\s*(cnode|gnode)\s*=\s*([-+0-9.eE]+)", text))
        if set(found) != {"cnode", "gnode"}:
            raise BenchError(f"node run printed {sorted(found)}, not cnode and gnode")
        cnode, gnode = float(found["cnode"]), float(found["gnode"])
        self.figures["sample_node_ff"] = round(cnode * 1e15, 2)
        self.figures["leak_tau_ns"] = round(cnode / gnode * 1e9, 3)

    # ---- 3. runs from the preset
    def delay_for(self, path, stand_ins, phase_deg, ring_fit=None, vrc=None, ki=KI_LOCK):
        """The reference's delay that puts the ring phase_deg late of REF at the first sampling edge,
        the second reference edge.

        A slice of the run's own deck with no reference edge gives the ring's crossings: the ring's
        path up to the first sampling edge does not depend on when it comes (the first edge's window
        kicks the taps by about 2 fC, a few degrees)."""
        ring, f_free, cpu = self.slice_run(path, stand_ins, ring_fit, vrc, ki)
        return self.delay_from(ring, phase_deg, path.name), f_free, cpu

    def slice_run(self, path, stand_ins, ring_fit=None, vrc=None, ki=KI_LOCK):
        """The slice: (ring crossings, free-running frequency after 8 ns over whole multiples of four
        periods, CPU seconds)."""
        self.write_setup(path, stand_ins, ring_fit)
        stop = T_REF0 + TREF + self.refrx_delay + 2.5 * self.tring
        deck = "fitted" if ring_fit else "whole"
        self.write_params(path, 1.0, stop, self.band, pden=1, rcbyp=0, deck=deck, vrc=vrc, tpden=T_REF0 + T_PDEN)
        self.write_logic(path, self.window_low(self.k), [(0.0, self.start)], ki=ki)
        _, cpu = run_loop(path, label="settle" if ring_fit else "slice")
        w = read_run(path)
        ring = loopfig.crossings(w["t"], w["ring"], 0.0)
        e = ring[(ring > 8e-9) & (ring < stop)]
        e = e[:1 + 4 * ((len(e) - 1) // 4)] if len(e) > 4 else e
        f_free = (len(e) - 1) / (e[-1] - e[0]) if len(e) > 4 else math.nan
        return ring, f_free, cpu

    def delay_from(self, ring, phase_deg, name):
        late = phase_deg / 360.0 * self.tring
        candidates = ring - late - self.refrx_delay - TREF
        chosen = candidates[candidates >= T_REF0]
        if not len(chosen):
            raise BenchError(f"{name}: no ring crossing after {T_REF0 * 1e9:.1f} ns in the slice")
        return float(chosen[0])

    def start_slice(self):
        """The slice of the whole transistor deck that the transistor and spur runs share (their decks
        are the same up to the first reference edge); the first caller runs it, the other waits.
        Returns (ring crossings, CPU seconds of the slice)."""
        with self.slice_lock:
            if self.slice is not None:
                return self.slice
            path = self.folder("slice")
            ring, f_free, cpu = self.slice_run(path, self.behavioural, vrc=self.vrc)
            self.slice = (ring, cpu)
            # no reference edge in the slice, so the dither cell stays off and the RC node drifts
            # towards k cells (0.2 us): a reading of the start code a few tenths of a MHz low
            self.figures["slice_start_ghz"] = round(f_free / 1e9, 5)
            self.figures["slice_cpu_min"] = round(cpu / 60, 2)
            return ring, cpu

    def fitted_run(self, name, offset_hz, phase_deg, ki):
        """A run folder with the ring and dividers behavioural, the ring fitted to the preset run and
        moved offset_hz; returns (folder, reference delay, free-running frequency, CPU seconds)."""
        stand_ins = set(self.behavioural) | set(RING_SIDE)
        fit = dict(self.fit)
        fit["tf"] = 1 / (1 - (2 * math.pi * FTARGET * self.step("fitted")) ** 2 / 12)
        fit["fa"] = self.fit["fa"] + offset_hz
        path = self.folder(name)
        delay, f_free, cpu = self.delay_for(path, stand_ins, phase_deg, fit, self.vrc, ki)
        # the stand-in must run offset_hz off 3.2 GHz in this deck; one correction of fa if it does not
        if abs(f_free - (FTARGET + offset_hz)) > 0.1e6:
            fit["fa"] += FTARGET + offset_hz - f_free
            delay, f_free, more = self.delay_for(path, stand_ins, phase_deg, fit, self.vrc, ki)
            cpu += more
        return path, delay, f_free, cpu

    def settle(self):
        sign = -1.0 if self.corner == "ss_hot" else 1.0    # fast at tt and ff_cold, slow at ss_hot
        path, delay, f_free, cpu = self.fitted_run("settle", sign * OFFSET_HZ, self.centre_deg + START_DEG, KI_LOCK)
        self.figures["settle_free_ghz"] = round(f_free / 1e9, 6)
        t_first = delay + TREF + self.refrx_delay
        stop = t_first + SETTLE_CYCLES * TREF + 1e-9
        self.write_params(path, delay, stop, self.band, pden=1, rcbyp=0, deck="fitted", vrc=self.vrc)
        _, run_cpu = run_loop(path, label="settle")
        w = read_run(path)
        self.check_window(w, "settle")
        sampling, ring, div, phase = self.edges(w, t_first, stop)
        judged = phase[-WANDER_CYCLES:]
        decisions = self.decisions(w, sampling)
        figures = {"start_err_deg": round(abs(float(loopfig.wrap(phase[0] - judged.mean()))), 2),
                   "wander_deg": round(float(judged.max() - judged.min()), 3),
                   "integral_pull_pct": round(loopfig.integral_pull_pct(decisions, cancel_up=sign < 0), 1),
                   "settle_code": round(float(w["code"][w["t"] >= stop - WANDER_CYCLES * TREF].mean()), 3),
                   "settle_cpu_min": round((cpu + run_cpu) / 60, 2)}
        np.savez(path / "trace.npz", ref_edges=sampling, phase=phase, t=w["t"][::10], sdiff=w["sdiff"][::10],
                 code=w["code"][::10])
        return figures

    def settle_chain(self):
        with spice.permits().critical():
            return self.settle()

    # ---- 4. the blocks that the step response reads
    def fit(self):
        """The model's fields for the step from block runs at this corner (benches/model.py,
        step_fields) at the preset's band and first code: (fields, readings)."""
        values, shown, errors = modelbench.step_fields(self.where, self.dir / "fit", self.band,
                                                       int(round(self.guess)), FTARGET)
        if errors:
            raise BenchError("; ".join(errors))
        if "s_curve_zero_deg" not in shown:
            raise BenchError("the detector's runs gave no zero of its S-curve")
        return values, shown

    def fit_figures(self, values, shown):
        step = np.asarray(values["gm_step"])
        figures = {"fit_s_curve_zero_deg": float(shown["s_curve_zero_deg"]),
                   "fit_kick_fc": float(shown["kick_lock_fc"]),
                   "fit_leak_tau_ns": round(values["leak_tau_s"] * 1e9, 3),
                   "fit_gm_trim_ua_per_v": round(values["gm_a_per_v"][TRIM] * 1e6, 3),
                   "fit_gm_offset_mv": round(values["gm_offset_v"] * 1e3, 4),
                   "fit_cmp_offset_mv": round(values["cmp_offset_v"] * 1e3, 4),
                   "fit_ctrl_pole_mhz": round(values["ctrl_pole_hz"] / 1e6, 2),
                   "fit_ctrl_delay_ns": round(values["ctrl_delay_s"] * 1e9, 3),
                   "fit_gm_step_peak": round(float(step.max()), 3)}
        for name in ("ctrl_fit_rms_pct", "ctrl_step_mhz_per_ua"):
            if name in shown:
                figures[f"fit_{name}"] = float(shown[name])
        return figures

    # ---- 5. the step run and the model on it
    def step_run(self):
        """The step run and its still twin: the whole transistor deck from the detector's measured
        zero (the slice's delay puts the ring there at the first sampling edge), every reference edge
        from STEP_EDGE on STEP_DEG of ring phase late in the step run and on time in the still run,
        which is otherwise the same run. Both are judged on the same edges, so whatever the ring
        does after its start (it still settles over the first tens of ns) drops out of the step's
        response. Returns (the step run's columns, its sampling edges, its ring crossings, the still
        run's sampling edges and ring crossings, figures)."""
        ring, slice_cpu = self.start_slice()
        delay = self.delay_from(ring, self.centre_deg + self.zero_deg, "slice")
        t_first = delay + TREF + self.refrx_delay
        stop = t_first + (SAMPLED - 1) * TREF + 1e-9

        def one(name, dref):
            path = self.folder(name)
            shutil.copy(STEP_DECK, path / "loop.sp")
            (path / "step.sp").write_text(f".param dref = {dref:.6e}\n.param dedge = {STEP_EDGE}\n")
            self.write_setup(path, self.behavioural)
            self.write_logic(path, self.window_low(self.k), [(0.0, self.start)], ki=KI_LOCK)
            self.write_params(path, delay, stop, self.band, pden=1, rcbyp=0, vrc=self.vrc)
            _, run_cpu = run_loop(path, label=name)
            w = read_run(path)
            self.check_window(w, name)
            return path, w, run_cpu

        with ThreadPoolExecutor(2) as pool:
            stepped, still = pool.submit(one, "step", self.step_s), pool.submit(one, "still", 0.0)
            (path, w, run_cpu), (_, w_still, still_cpu) = stepped.result(), still.result()
        figures = self.start_check(w, t_first)
        held, checked = check_state(path)
        figures.update({"start_held_mv": round(held * 1e3, 3), "start_checked_mv": round(checked * 1e3, 3)})
        sampling, ring, _, _ = self.edges(w, t_first, stop)
        sampling_still, ring_still, _, _ = self.edges(w_still, t_first, stop)
        for name, edges in (("step", sampling), ("still", sampling_still)):
            if len(edges) != SAMPLED:
                raise BenchError(f"run {name}: {len(edges)} sampling edges, {SAMPLED} expected")
        figures["step_cpu_min"] = round((slice_cpu + run_cpu) / 60, 2)
        figures["still_cpu_min"] = round(still_cpu / 60, 2)
        figures["step_t_first_ns"] = round(t_first * 1e9, 4)
        figures["step_stop_ns"] = round(stop * 1e9, 4)
        return w, sampling, ring, sampling_still, ring_still, figures

    def transistors(self):
        """The loop's transistor figures from the step run: the harmonic's count over its cycles,
        the correction of the step, f_lock, power and the pad swing over its last LOCK_READ cycles."""
        w, sampling, ring, sampling_still, ring_still, figures = self.step_run()
        self.stepped = (w, sampling, ring, sampling_still, ring_still)
        figures = dict(figures)
        div = loopfig.crossings(w["t"], w["div"], self.vdd / 2)
        cycles = len(sampling) - 1
        phase = loopfig.unwrap_deg(loopfig.ring_phase(sampling, ring))
        figures.update({"count_err": round(float(loopfig.count_error(sampling, div, cycles)), 4),
                        "count_cycles": cycles,
                        "correction_deg": round(correction_deg(phase), 2),
                        "step_start_phase_deg": round(float(loopfig.wrap(phase[0] - self.centre_deg)), 2)})
        stop = figures["step_stop_ns"] * 1e-9
        last = w["t"] >= stop - LOCK_READ * TREF
        t = w["t"][last]
        p12 = np.trapezoid(w["i12"][last], t) / (t[-1] - t[0]) * self.vdd
        p25 = np.trapezoid(w["i25"][last], t) / (t[-1] - t[0]) * self.vdd25
        pad = w["pad"][last]
        read = ring[ring > t[0]]
        figures.update({"power_mw": round((p12 + p25) * 1e3, 2), "power_12_mw": round(p12 * 1e3, 2),
                        "power_25_mw": round(p25 * 1e3, 2),
                        "pad_swing_mvppd": round(float(np.percentile(pad, 99.5) - np.percentile(pad, 0.5)) * 1e3, 1),
                        "f_lock_ghz": round(float((len(read) - 1) / (read[-1] - read[0])) / 1e9, 5)})
        np.savez(self.dir / "step_trace.npz", ref_edges=sampling, phase=phase, t=w["t"][::10],
                 sdiff=w["sdiff"][::10], code=w["code"][::10])
        return figures

    def compare(self, values):
        """The model from the state that the bench set at the step run's first reference edge, on
        the same edges, with and without the step: step_err_pct of the model's stepped less still
        response against the transistor runs' stepped less still response."""
        w, sampling, ring, sampling_still, ring_still = self.stepped
        phase = loopfig.unwrap_deg(loopfig.ring_phase(sampling, ring))
        phase_still = loopfig.unwrap_deg(loopfig.ring_phase(sampling_still, ring_still))
        _, stepped_t = stepmodel.response_deg(sampling, ring)
        _, still_t = stepmodel.response_deg(sampling_still, ring_still)
        response_t = stepped_t - still_t
        held = self.start_state["xtop.sp"] - self.start_state["xtop.sn"]
        params = stepmodel.fitted_params(values, self.corner, self.where["temp"], FREF, (self.lo, self.hi),
                                         self.cell, held)
        params.save(self.dir / "step_params.json")
        code, sd = self.start >> 14, 0
        state = stepmodel.State(phase_deg=self.zero_deg, held_v=held, acc=self.start, sd=sd, code=code,
                                dac_a=(self.k + self.frac) * self.cell, f_hz=FTARGET)
        modelled = stepmodel.model_phases(params, state, self.step_s, band=self.band)
        modelled_still = stepmodel.model_phases(params, state, 0.0, band=self.band)
        _, stepped_m = stepmodel.relative(modelled[1:])
        _, still_m = stepmodel.relative(modelled_still[1:])
        response_m = stepped_m - still_m
        figures = {"model_start_phase_deg": round(self.zero_deg, 2), "model_start_sdiff_mv": round(held * 1e3, 2)}
        for k in (1, 5, 10, 15):
            figures[f"transistors_cycle{k}_deg"] = round(float(response_t[k - 1]), 3)
            figures[f"model_cycle{k}_deg"] = round(float(response_m[k - 1]), 3)
            figures[f"transistors_still_cycle{k}_deg"] = round(float(still_t[k - 1]), 3)
        figures["step_err_pct"] = round(stepmodel.step_err_pct(response_m, response_t), 2)
        np.savez(self.dir / "response.npz", transistors=response_t, model=response_m, phase=phase,
                 phase_still=phase_still, model_phase=modelled, model_phase_still=modelled_still)
        return figures

    def spur(self):
        # the slice's CPU is the transistor run's
        ring, _ = self.start_slice()
        cpu = 0.0
        path = self.folder("spur")
        delay = self.delay_from(ring, self.centre_deg + self.zero_deg, "slice")
        self.write_setup(path, self.behavioural)
        self.write_logic(path, self.window_low(self.k), [(0.0, self.start)], ki=KI_LOCK)
        t_first = delay + TREF + self.refrx_delay
        stop = t_first + SPUR_CYCLES * TREF + 1e-9
        # 200 steps a ring cycle from t = 0: breakpoints that refine only the last cycles drop trap
        # to backward Euler at each one, which damps the ring. The slice ran at 50 steps, so the
        # ring comes to the first edge a few degrees off the lock point.
        self.write_params(path, delay, stop, self.band, pden=1, rcbyp=0, deck="spur", vrc=self.vrc)
        _, run_cpu = run_loop(path, label="spur")
        w = read_run(path)
        self.check_window(w, "spur")
        ring = loopfig.crossings(w["t"], w["ring"], 0.0)
        spur, _ = loopfig.spur_dbc(ring, FREF, t_first + TREF - 0.2e-9, stop - 0.5e-9)
        return {"spur_dbc": round(spur, 2), "spur_cpu_min": round((cpu + run_cpu) / 60, 2)}

    # ---- checks and edges
    def check_window(self, w, name):
        if w["outside"].max() > self.vdd / 2:
            t = w["t"][np.argmax(w["outside"] > self.vdd / 2)]
            raise BenchError(f"{name}: the integral code left the deck's window of cells at {t * 1e9:.1f} ns")

    def start_check(self, w, t_first):
        """The DAC at t = 0 within 0.05 cell of the start code, against the operating points at k and
        k + 1, and no cell but the dither cell off the start code before the first decision (the
        logic's first clock)."""
        i0 = float(w["isink"][0])
        error = (i0 - self.i_start) / self.cell_op
        ref = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        before = w["t"] < ref[0] + 2e-9
        moved = float(w["startdev"][before].max())
        figures = {"start_dac_err_cells": round(error, 4), "start_cells_moved": int(moved > self.vdd / 2)}
        if abs(error) > 0.05:
            raise BenchError(f"start check: the DAC sinks {i0 * 1e6:.3f} uA at t = 0, {error:+.3f} cell from "
                             f"the start code {self.k + self.frac:.3f} ({self.i_start * 1e6:.3f} uA)")
        if moved > self.vdd / 2:
            t = w["t"][before][np.argmax(w["startdev"][before] > self.vdd / 2)]
            raise BenchError(f"start check: a DAC cell left the start code at {t * 1e9:.2f} ns, before the "
                             "first decision")
        return figures

    def edges(self, w, t_first, stop):
        ref = loopfig.crossings(w["t"], w["ref"], self.vdd / 2)
        ring = loopfig.crossings(w["t"], w["ring"], 0.0)
        div = loopfig.crossings(w["t"], w["div"], self.vdd / 2)
        sampling = ref[(ref > t_first - 0.5e-9) & (ref < stop - 0.5e-9)]
        phase = loopfig.ring_phase(sampling, ring)
        if len(sampling) < 2 or np.isnan(phase).any():
            raise BenchError("the ring shows no crossing near some reference edge")
        return sampling, ring, div, loopfig.unwrap_deg(phase)

    def decisions(self, w, sampling):
        """DEC as the logic takes it: its level 50 ps before each reference edge at REF."""
        level = np.interp(sampling - 50e-12, w["t"], w["dec"])
        return (level > self.vdd / 2).astype(int)

    # ---- the whole bench
    def cpu_figures(self):
        for label, seconds in sorted(CPU.by_label.items()):
            self.figures[f"cpu_{label}_min"] = round(seconds / 60, 2)
        self.figures["cpu_min"] = round(CPU.seconds / 60, 2)

    def run(self):
        start = time.time()
        self.preset_band()
        # the block runs beside the preset: the step and spur runs start from the detector's zero
        wanted = {"transistors", "spur"} & set(self.runs) and self.args.until is None
        fitted = None
        errors = []
        with ThreadPoolExecutor(1) as side:
            fitting = side.submit(self.fit) if wanted else None
            try:
                self.run_preset()
                if self.args.until != "preset":
                    self.node()
            finally:
                if fitting is not None:
                    try:
                        fitted = fitting.result()
                    except (BenchError, modelbench.modelfit.FitError, ValueError, KeyError, OSError) as error:
                        errors.append(f"fit: {error}")
        if self.args.until is not None:
            return
        if fitted is not None:
            self.figures.update(self.fit_figures(*fitted))
            self.zero_deg = float(fitted[1]["s_curve_zero_deg"])
        whole = self.per_ns * (T_REF0 + 60 * TREF + 3 * 30 * TREF) * 1e9
        self.figures["projected_run_min"] = round(whole / 60, 1)

        # the settling run, the longest, holds the bench's own ngspice permit; the slice, the step
        # run and the spur run take the pool's tokens beside it
        def step_chain():
            figures = self.transistors()
            figures.update(self.compare(fitted[0]))
            return figures

        jobs = {"settle": self.settle_chain}
        if fitted is not None:
            jobs["transistors"] = step_chain
            if self.corner in SPUR_CORNERS:
                jobs["spur"] = self.spur
        jobs = {name: job for name, job in jobs.items() if name in self.runs}
        with ThreadPoolExecutor(min(len(jobs), self.workers)) as pool:
            futures = {name: pool.submit(job) for name, job in jobs.items()}
            for name, future in futures.items():
                try:
                    self.figures.update(future.result())
                except (BenchError, ValueError, IndexError, KeyError, OSError) as error:
                    errors.append(f"run {name}: {error}")
        self.cpu_figures()
        self.figures["wall_min"] = round((time.time() - start) / 60, 2)
        if errors:
            raise BenchError("; ".join(errors))
        if "settle" in jobs:
            self.notes.append("start_err_deg, wander_deg, integral_pull_pct: run settle (ring and dividers behavioural, "
                              f"fitted to the preset run at {self.corner}; every other block on transistors)")
        if "transistors" in jobs:
            self.notes.append("count_err, correction_deg, f_lock_ghz, power_mw, pad_swing_mvppd, step_err_pct: run step "
                              f"(every block on transistors, from the detector's zero, a {STEP_DEG:g}-degree reference "
                              f"step at edge {STEP_EDGE}, {SAMPLED} sampling edges; f_lock, power and swing over the "
                              f"last {LOCK_READ} cycles; step_err_pct: the step run less its still twin, against the "
                              f"model on the fit's block runs, stepped less still, over the {CYCLES_AFTER} edges after "
                              f"the step)")
        if "spur" in jobs:
            self.notes.append(f"spur_dbc: run spur (every block on transistors, {SPUR_CYCLES} cycles at a "
                              f"{self.step('spur') * 1e12:g} ps step)")


def main():
    parser = argparse.ArgumentParser(description="The Tarcs loop bench at N = 32.")
    parser.add_argument("--behavioural", default="", help="blocks taken from their stand-ins in every run")
    parser.add_argument("--band", type=int, help="design aid: this band, with --code, in place of the ring bench's choice")
    parser.add_argument("--code", type=float, help="design aid: the first code estimate for --band")
    parser.add_argument("--until", choices=["preset", "node"], help="design aid: stop after this run (no fit)")
    parser.add_argument("--runs", help="design aid: only these of settle,transistors,spur")
    parser.add_argument("--workers", type=int, help="design aid: ngspice runs at once (default $TARCS_WORKERS)")
    args = parser.parse_args()
    bench = None
    try:
        bench = Loop(args)
        bench.run()
    except (BenchError, KeyError, ValueError, IndexError, OSError) as error:
        if bench is not None:
            bench.cpu_figures()
            for name, value in bench.figures.items():
                print(f"{name} = {value}")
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

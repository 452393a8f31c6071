# ------------------------------------------------------------------------------------------------
# ctrl_cases.py: cocotb cases of ctrl around the plant model
# ------------------------------------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.params import Params
from model.plant import Controls, Plant

ROOT = Path(__file__).resolve().parents[2]
PARAMS = Path(os.environ.get("CTRL_PARAMS", ROOT / "tests/cases/model_params_tt.json"))
RESULTS = Path(os.environ.get("CTRL_RESULTS", "ctrl_results.jsonl"))

T_REF_PS  = 10000
T_MID_PS  = 1222            # pulse bench, tt, 2026-12-20 (schematic)
T_LATE_PS = 2339
T_DEC_PS  = 900             # comparator output after its strobe

S_START, S_BAND, S_RECOUNT, S_GAIN, S_FLL, S_PLL, S_HANDOVER, S_WATCH, S_LOCKED, S_FAIL = range(10)
RATES = (16, 20, 24, 28, 32)
LOCK_LIMIT_US = 20.0
TRACE = bool(os.environ.get("CTRL_TRACE"))


# ================================================================================================
# results
# ================================================================================================
def record(name, passed, detail):
    with RESULTS.open("a") as out:
        out.write(json.dumps({"case": name, "passed": bool(passed), "detail": detail}) + "\n")
    cocotb.log.info(f"{name}: {'pass' if passed else 'FAIL'} {detail}")
    return passed


# ================================================================================================
# harness: clocks, plant and bench overrides
# ================================================================================================
class Harness:
    def __init__(self, dut, n=32, seed=1, **faults):
        self.dut = dut
        self.params = Params.load(PARAMS)
        self.plant = Plant(self.params, n, seed=seed, **faults)
        self.rng = np.random.default_rng(seed + 1000)
        self.time_ps = 0
        self.pending = []               # DIV events of later cycles, absolute ps
        self.ref_on = True
        self.mode = "plant"             # plant, ratio, beat, offset
        self.ratio = 1.0
        self.beat_hz = 0.0
        self.offset_ps = 0.0
        self.jitter_ps = 0.0
        self.div_phase = 0.0            # overrides: DIV phase in DIV cycles
        self.frequencies = []
        self.cycle = 0

    # --------------------------------------------------------------------------------------------
    async def start(self):
        dut = self.dut
        for pin in (dut.REF, dut.MID, dut.LATE, dut.DIV, dut.DEC, dut.WE):
            pin.value = 0
        dut.ADDR.value = 0
        dut.WDATA.value = 0
        dut.RSTN.value = 0
        await Timer(20000, "ps")
        self.time_ps = get_sim_time("ps")
        await self.cycles(3)
        dut.RSTN.value = 1
        # RSTN's release takes two REF edges to reach the register block
        await self.cycles(3)

    def read(self, name):
        return int(getattr(self.dut, name).value)

    def cells(self):
        return str(self.dut.T.value).count("1")

    def state(self):
        return int(self.dut.state.value)

    # --------------------------------------------------------------------------------------------
    def div_edges(self, controls):
        """DIV rising edges in this cycle (seconds after REF) and DEC."""
        if self.plant is not None and self.mode in ("plant", "offset"):
            cycle = self.plant.step(controls)
            self.frequencies.append(cycle.f_ring_hz)
            edges = list(cycle.div_edges)
            periods = [int(m) / max(cycle.f_ring_hz, 1e6) for m in cycle.div_moduli]
            if self.mode == "offset":
                edges = [(self.offset_ps + self.rng.normal(0, self.jitter_ps)) * 1e-12]
                periods = [self.plant.modulus / max(cycle.f_ring_hz, 1e6)]
            return edges, cycle.dec, periods
        if self.mode == "ratio":
            step = self.ratio
        else:
            step = 1.0 + self.beat_hz / 100e6 / 1.0
        start = self.div_phase
        self.div_phase += step
        edges = []
        k = math.ceil(start)
        while k < self.div_phase:
            edges.append((k - start) / step * 1e-8)
            k += 1
        if self.mode == "beat":
            dec = 1 if (self.div_phase % 1.0) > 0.5 else 0
        else:
            dec = int(self.rng.integers(2))
        return edges, dec, [1e-8 / step] * len(edges)

    async def cycles(self, count, stop=None):
        """Drive count reference cycles; stop(self) ends early when true. Returns cycles run."""
        dut = self.dut
        for index in range(count):
            t0 = self.time_ps
            if self.ref_on:
                dut.REF.value = 1
            await Timer(1, "ps")
            sel = self.read("SEL")
            controls = Controls(band=self.read("B"), cells=self.cells(), rcbyp=bool(self.read("RCBYP")),
                                trim=self.read("TRIM"), pden=bool(self.read("PDEN")), sel=sel)
            edges, dec, periods = self.div_edges(controls)
            events = [(t0 + T_DEC_PS, "DEC", dec)]
            if self.ref_on:
                events += [(t0 + T_MID_PS, "MID", 1), (t0 + T_LATE_PS, "LATE", 1),
                           (t0 + T_REF_PS // 2, "REF", 0), (t0 + T_REF_PS // 2 + T_MID_PS, "MID", 0),
                           (t0 + T_REF_PS // 2 + T_LATE_PS, "LATE", 0)]
            # each DIV pulse lasts half the count that its edge loaded
            for edge, period in zip(edges, periods):
                half = max(int(round(period * 0.5e12)), 200)
                rise = t0 + max(int(round(edge * 1e12)), 2)
                self.pending += [(rise, "DIV", 1), (rise + half, "DIV", 0)]
            end = t0 + T_REF_PS
            now = [e for e in self.pending if e[0] < end]
            self.pending = [e for e in self.pending if e[0] >= end]
            events += [e for e in now if e[0] < end]
            events.sort(key=lambda e: e[0])
            div = sorted((when, value) for when, pin, value in now + self.pending if pin == "DIV")
            if any(a[1] == b[1] or a[0] == b[0] for a, b in zip(div, div[1:])):
                raise RuntimeError(f"harness: a DIV pulse overlaps the next DIV edge at cycle {self.cycle}")
            current = t0 + 1
            for when, pin, value in events:
                if when > current:
                    await Timer(when - current, "ps")
                    current = when
                getattr(dut, pin).value = value
            await Timer(end - current, "ps")
            self.time_ps = end
            self.cycle += 1
            if TRACE and self.state() == S_PLL and self.cycle % 8 == 0:
                cocotb.log.warning(f"pll {self.cycle} early {int(dut.early.value)} gear {int(dut.gear.value)} "
                                   f"word {int(dut.word.value) / 16384:.3f} code {int(dut.code.value)} "
                                   f"edges {[round(e * 1e9, 3) for e in edges]} f {self.frequencies[-1]:.5e} "
                                   f"hold {int(dut.hold.value)} run {int(dut.run.value)}")
            if TRACE:
                now_state = self.state()
                if now_state != getattr(self, "last_state", None):
                    cocotb.log.warning(f"cycle {self.cycle} state {now_state} band {self.read('B')} "
                                       f"code {int(dut.code.value)} trim {self.read('TRIM')} "
                                       f"count {int(dut.window_count.value)} f {self.frequencies[-1] if self.frequencies else 0:.4e}")
                    self.last_state = now_state
            if stop is not None and stop(self):
                return index + 1
        return count

    # --------------------------------------------------------------------------------------------
    async def write(self, address, data):
        dut = self.dut
        dut.ADDR.value = address
        dut.WDATA.value = data
        dut.WE.value = 1
        await self.cycles(1)
        dut.WE.value = 0
        await self.cycles(1)

    async def read_register(self, address):
        self.dut.ADDR.value = address
        await self.cycles(2)
        return self.read("RDATA")

    async def until_lock(self, limit_us=LOCK_LIMIT_US):
        """Cycles to LOCK, or None within limit_us."""
        limit = int(limit_us * 100)
        ran = await self.cycles(limit, stop=lambda h: h.read("LOCK") == 1)
        return ran if self.read("LOCK") == 1 else None

    def mean_frequency(self, cycles=100):
        return float(np.mean(self.frequencies[-cycles:])) if self.frequencies else 0.0


def harmonic_ok(h, n):
    f = h.mean_frequency()
    return abs(f - n * 100e6) < 50e6, f


async def locked(dut, n=32, seed=1, **faults):
    """A harness locked at rate n, with the lock time in us (None if not locked)."""
    h = Harness(dut, n=n, seed=seed, **faults)
    await h.start()
    if n != 32:
        await h.write(0, RATES.index(n))
    ran = await h.until_lock(40.0)
    return h, (None if ran is None else h.cycle / 100)


# ================================================================================================
# cold starts at each rate
# ================================================================================================
async def cold_start(dut, n):
    h, lock_us = await locked(dut, n=n, seed=n)
    if lock_us is None:
        return record(f"cold_start_n{n}", False, {"lock_us": None, "state": h.state(), "band": h.read("B")})
    held = await h.cycles(500, stop=lambda x: x.read("LOCK") == 0)
    ok, f = harmonic_ok(h, n)
    passed = lock_us <= LOCK_LIMIT_US and held == 500 and ok and h.read("LOL") == 0
    return record(f"cold_start_n{n}", passed, {"lock_us": lock_us, "f_ghz": f / 1e9, "band": h.read("B"),
                                               "code": int(h.dut.code.value),
                                               "trim": h.read("TRIM"), "held_cycles": held})


@cocotb.test()
async def cold_start_n16(dut):
    assert await cold_start(dut, 16)


@cocotb.test()
async def cold_start_n20(dut):
    assert await cold_start(dut, 20)


@cocotb.test()
async def cold_start_n24(dut):
    assert await cold_start(dut, 24)


@cocotb.test()
async def cold_start_n28(dut):
    assert await cold_start(dut, 28)


@cocotb.test()
async def cold_start_n32(dut):
    assert await cold_start(dut, 32)


# CTRL_N and CTRL_SEED rerun this case at any rate and seed
@cocotb.test()
async def cold_start_seed(dut):
    n, seed = int(os.environ.get("CTRL_N", "32")), int(os.environ.get("CTRL_SEED", "11"))
    h, lock_us = await locked(dut, n=n, seed=seed)
    ok, f = harmonic_ok(h, n)
    passed = lock_us is not None and lock_us <= LOCK_LIMIT_US and ok
    assert record("cold_start_seed", passed, {"n": n, "seed": seed, "lock_us": lock_us, "f_ghz": f / 1e9})


# ================================================================================================
# DIV at a fixed ratio of REF in band search
# ================================================================================================
async def fixed_ratio(dut, ratio, band_expected):
    name = f"div_ratio_{ratio:g}".replace(".", "p")
    h = Harness(dut, n=32, seed=5)
    h.mode = "ratio"
    h.ratio = ratio
    await h.start()
    await h.cycles(3000, stop=lambda x: x.state() == S_BAND)
    counts = []
    while h.state() == S_BAND and h.cycle < 4000:
        await h.cycles(1)
        if int(dut.timer.value) == 0:
            counts.append(int(dut.window_count.value))
    band = h.read("B")
    expected = ratio * 64
    good = [abs(c - expected) <= 1 for c in counts]
    passed = len(counts) == 6 and all(good) and band == band_expected
    return record(name, passed, {"counts": counts, "expected": expected, "band": band})


@cocotb.test()
async def div_ratio_0p5(dut):
    assert await fixed_ratio(dut, 0.5, 0)


@cocotb.test()
async def div_ratio_1p9(dut):
    assert await fixed_ratio(dut, 1.9, 63)


# ================================================================================================
# Gray count read at the increment
# ================================================================================================
@cocotb.test()
async def gray_read_at_increment(dut):
    # DIV at twice REF, one edge a cycle placed on the REF edge itself, 1 ps after it or 1 ps
    # before it. Icarus resolves a flop that samples in the increment's own timestep to the whole
    # old code, so a read can only be whole-old or whole-new here; that every increment of the
    # RTL's Gray register changes exactly one bit is what bounds a real flop's mix of the two.
    h = Harness(dut, n=32, seed=9, ring_dead=True)
    await h.start()
    edges, steps, reads = [], [], []

    async def watch_gray():
        last, counting = None, False
        while True:
            await RisingEdge(dut.DIV)
            await ReadOnly()
            value = int(dut.div_gray.value)
            if counting:
                steps.append(bin(value ^ last).count("1"))
            last, counting = value, int(dut.rst_div_n.value) == 1

    watcher = cocotb.start_soon(watch_gray())
    placements = {"same": 0, "after": 1, "before": T_REF_PS // 2 - 1}
    half = T_REF_PS // 2
    pending, sampled_at = [], None          # placement of the REF edge that a read shows
    for name, offset in placements.items():
        for _ in range(200):
            t0 = h.time_ps
            events = [(t0, "REF", 1), (t0 + T_MID_PS, "MID", 1), (t0 + T_LATE_PS, "LATE", 1),
                      (t0 + half, "REF", 0), (t0 + half + T_MID_PS, "MID", 0),
                      (t0 + half + T_LATE_PS, "LATE", 0)]
            for rise in (t0 + offset, t0 + offset + half):
                pending += [(rise, "DIV", 1), (rise + half // 2, "DIV", 0)]
            events += [e for e in pending if e[0] < t0 + T_REF_PS]
            pending = [e for e in pending if e[0] >= t0 + T_REF_PS]
            current = t0
            for when, pin, value in sorted(events):
                if when > current:
                    await Timer(when - current, "ps")
                    current = when
                getattr(dut, pin).value = value
                if pin == "DIV" and value == 1:
                    edges.append(when)
                if pin == "MID" and value == 1:
                    # two DIV edges release the DIV reset; the count starts at the third
                    seen = max(sum(e <= t0 - T_REF_PS for e in edges) - 2, 0)
                    reads.append((sampled_at, int(dut.count_now.value), seen % 1024))
                    sampled_at = name
            await Timer(t0 + T_REF_PS - current, "ps")
            h.time_ps = t0 + T_REF_PS
    watcher.cancel()

    def wrapped(value):
        return (value + 512) % 1024 - 512

    errors = [(name, wrapped(count - seen)) for name, count, seen in reads[8:]]
    window = [wrapped((b[1] - a[1]) - (b[2] - a[2])) for a, b in zip(reads[8:], reads[72:])]
    off = {name: sum(e != 0 for n, e in errors if n == name) for name in placements}
    worst = max(abs(e) for _, e in errors)
    passed = worst <= 1 and max(map(abs, window)) <= 1 and set(steps) == {1} and len(steps) >= 1024
    assert record("gray_read_at_increment", passed,
                  {"reads": len(errors), "off_by_one": off, "worst": worst,
                   "window_worst": max(map(abs, window)), "increments": len(steps),
                   "bits_changed": sorted(set(steps))})


# ================================================================================================
# calibration that can't succeed, ring that never starts
# ================================================================================================
@cocotb.test()
async def no_band_reaches(dut):
    h = Harness(dut, n=32, seed=7, f_scale=0.6)
    await h.start()
    lock_seen = False
    for _ in range(80):
        await h.cycles(100)
        lock_seen |= h.read("LOCK") == 1
        if h.read("CALFAIL"):
            break
    calfail = h.read("CALFAIL")
    await h.cycles(200)
    status = await h.read_register(1)
    passed = calfail == 1 and not lock_seen and h.read("B") == 32 and (status >> 4) == S_FAIL \
        and h.read("LOCK") == 0
    record("no_band_reaches", passed, {"calfail": calfail, "band": h.read("B"), "state": status >> 4,
                                       "us": h.cycle / 100})
    # sticky bit cleared only by writing 1
    await h.write(1, 0)
    kept = h.read("CALFAIL")
    await h.write(1, 4)
    cleared = h.read("CALFAIL") == 0
    assert record("calfail_clear", kept == 1 and cleared, {"kept_after_0": kept, "cleared": cleared}) and passed


@cocotb.test()
async def ring_dead(dut):
    h = Harness(dut, n=32, seed=8, ring_dead=True)
    await h.start()
    await h.cycles(2000)
    status = await h.read_register(1)
    passed = h.read("LOCK") == 0 and h.read("CALFAIL") == 0 and (status >> 4) == S_START
    assert record("ring_dead", passed, {"state": status >> 4, "calfail": h.read("CALFAIL")})


# ================================================================================================
# loss of lock, beat, edge sweep, reference stop
# ================================================================================================
@cocotb.test()
async def loss_and_relock(dut):
    h, lock_us = await locked(dut, n=32, seed=11)
    if lock_us is None:
        assert record("loss_and_relock", False, {"lock_us": None})
    h.plant.f_scale *= 1.02
    await h.cycles(400, stop=lambda x: x.read("LOL") == 1)
    lol = h.read("LOL")
    start = h.cycle
    ran = await h.until_lock(LOCK_LIMIT_US)
    ok, f = harmonic_ok(h, 32)
    passed = lol == 1 and ran is not None and ok and h.read("LOL") == 0
    assert record("loss_and_relock", passed, {"lol": lol, "relock_us": None if ran is None else
                                              (h.cycle - start) / 100, "f_ghz": f / 1e9})


@cocotb.test()
async def beat_5mhz(dut):
    h, lock_us = await locked(dut, n=32, seed=12)
    if lock_us is None:
        assert record("beat_5mhz", False, {"lock_us": None})
    h.mode = "beat"
    h.beat_hz = 5e6 / 32
    h.div_phase = 0.9            # the edge near MID at the switch
    dropped = await h.cycles(200, stop=lambda x: x.read("LOCK") == 0)
    rose = await h.cycles(2000, stop=lambda x: x.read("LOCK") == 1)
    passed = h.read("LOCK") == 0 and rose == 2000 and dropped < 200
    assert record("beat_5mhz", passed, {"drop_cycles": dropped, "lock_again": rose < 2000})


@cocotb.test()
async def edge_sweep(dut):
    h, lock_us = await locked(dut, n=32, seed=13)
    if lock_us is None:
        assert record("edge_sweep", False, {"lock_us": None})
    h.mode = "offset"
    h.jitter_ps = 3.0
    steps = list(range(T_MID_PS, 19, -10)) + list(range(20, T_MID_PS + 1, 10))
    lol_at = None
    for offset in steps:
        h.offset_ps = offset
        await h.cycles(8)
        if h.read("LOL") or not h.read("LOCK"):
            lol_at = offset
            break
    assert record("edge_sweep", lol_at is None, {"steps": len(steps), "lol_at_ps": lol_at,
                                                 "jitter_ps": h.jitter_ps})


@cocotb.test()
async def ref_stop(dut):
    h, lock_us = await locked(dut, n=32, seed=14)
    if lock_us is None:
        assert record("ref_stop", False, {"lock_us": None})
    falls = []

    async def watch():
        await FallingEdge(dut.LOCK)
        falls.append(get_sim_time("ps"))

    cocotb.start_soon(watch())
    h.ref_on = False
    stopped_ps = h.time_ps          # the first missing REF edge
    await h.cycles(200)
    lol = h.read("LOL")
    h.ref_on = True
    start = h.cycle
    ran = await h.until_lock(LOCK_LIMIT_US)
    drop_ns = (falls[0] - stopped_ps) / 1000 if falls else None
    passed = drop_ns is not None and drop_ns <= 50 and lol == 1 and ran is not None
    assert record("ref_stop", passed, {"lock_low_ns": drop_ns, "lol": lol,
                                       "relock_us": None if ran is None else (h.cycle - start) / 100})


# ================================================================================================
# SEL writes
# ================================================================================================
@cocotb.test()
async def sel_in_each_step(dut):
    results = []
    for index, state in enumerate((S_BAND, S_RECOUNT, S_GAIN, S_FLL, S_PLL, S_HANDOVER, S_WATCH)):
        h = Harness(dut, n=32, seed=20 + index)
        await h.start()
        await h.cycles(4000, stop=lambda x: x.state() == state)
        reached = h.state() == state
        new = RATES[index % 4]
        await h.write(0, RATES.index(new))
        start = h.cycle
        gain_seen = []
        ran = await h.cycles(int(LOCK_LIMIT_US * 100),
                             stop=lambda x: gain_seen.append(x.state() == S_GAIN) or x.read("LOCK") == 1)
        ok, f = harmonic_ok(h, new)
        passed = reached and h.read("LOCK") == 1 and ok and any(gain_seen)
        results.append(record(f"sel_in_state_{state}", passed,
                              {"to_n": new, "relock_us": (h.cycle - start) / 100, "f_ghz": f / 1e9,
                               "trim": h.read("TRIM"), "reached": reached}))
    assert all(results)


@cocotb.test()
async def sel_in_lock(dut):
    sequence = (16, 32, 28, 24, 20, 16, 20, 24, 28, 32)
    h, lock_us = await locked(dut, n=32, seed=30)
    results = [record("sel_lock_initial", lock_us is not None, {"lock_us": lock_us})]
    n_from = 32
    for n in sequence:
        await h.write(0, RATES.index(n))
        start = h.cycle
        gain_seen = []
        await h.cycles(int(LOCK_LIMIT_US * 100),
                       stop=lambda x: gain_seen.append(x.state() == S_GAIN) or x.read("LOCK") == 1)
        ok, f = harmonic_ok(h, n)
        passed = h.read("LOCK") == 1 and ok and any(gain_seen)
        results.append(record(f"sel_lock_{n_from}_to_{n}", passed,
                              {"relock_us": (h.cycle - start) / 100, "f_ghz": f / 1e9,
                               "trim": h.read("TRIM")}))
        await h.cycles(100)
        n_from = n
    assert all(results)


# ================================================================================================
# targets across band edges
# ================================================================================================
@cocotb.test()
async def band_edges(dut):
    results = []
    for index, scale in enumerate((0.985, 0.99, 0.995, 1.0, 1.005, 1.01, 1.015)):
        h, lock_us = await locked(dut, n=32, seed=40 + index, f_scale=scale)
        code = int(dut.code.value)
        await h.cycles(300)
        codes = int(dut.code.value)
        passed = lock_us is not None and lock_us <= LOCK_LIMIT_US and abs(code - 32) <= 10
        results.append(record(f"band_edge_{scale:g}", passed,
                              {"lock_us": lock_us, "band": h.read("B"), "code": code, "code_later": codes}))
    assert all(results)


# ================================================================================================
# register access, reset mid-run
# ================================================================================================
@cocotb.test()
async def register_access(dut):
    h = Harness(dut, n=32, seed=50)
    await h.start()
    checks = {}
    checks["sel_reset"] = await h.read_register(0) == 4
    await h.write(0, 7)
    checks["sel_clamped"] = await h.read_register(0) == 4 and h.read("SEL") == 4
    await h.write(0, 1)
    checks["sel_written"] = await h.read_register(0) == 1 and h.read("SEL") == 1
    await h.cycles(500)
    checks["band"] = await h.read_register(2) == h.read("B")
    checks["code"] = await h.read_register(3) == int(dut.code.value)
    checks["trim"] = await h.read_register(4) == h.read("TRIM")
    checks["status_state"] = (await h.read_register(1)) >> 4 == h.state()
    checks["unused"] = await h.read_register(7) == 0
    assert record("register_access", all(checks.values()), checks)


@cocotb.test()
async def reset_mid_run(dut):
    h, lock_us = await locked(dut, n=32, seed=60)
    dut.RSTN.value = 0
    await Timer(100, "ps")
    values = {name: h.read(name) for name in ("B", "RCBYP", "TRIM", "SEL", "PDEN", "LOCK", "LOL", "CALFAIL")}
    immediate = values == {"B": 32, "RCBYP": 1, "TRIM": 7, "SEL": 4, "PDEN": 0, "LOCK": 0, "LOL": 0,
                           "CALFAIL": 0} and h.cells() == 32
    await Timer(T_REF_PS - 100, "ps")
    h.time_ps += T_REF_PS
    await h.cycles(5)
    dut.RSTN.value = 1
    start = h.cycle
    ran = await h.until_lock(LOCK_LIMIT_US)
    passed = lock_us is not None and immediate and ran is not None
    assert record("reset_mid_run", passed, {"immediate": immediate, "values": values,
                                            "relock_us": None if ran is None else (h.cycle - start) / 100})

#!/usr/bin/env python3
"""ring: the tuning curves of the Tarcs ring at the corner that signoff names.

A command bench: ring, its three band banks, the level shifters, idac at codes 0 and 63 (through its
own input inverters), gmprop at zero input (SP = SN = VCM), the bias, and the ring's real taps (the
detector on stage 1, the divider's and the driver's buffers on stages 2 and 3). All 32 bands at both
DAC codes, one short transient each, at the loop's time step (benches/loop.py, Loop.ring_deck).

Prints f_low_ghz (slowest band, code 0), f_high_ghz (fastest band, code 63), overlap_pct (the
smallest overlap of two adjacent bands as a share of the narrower band's span), step_fast_pct (the
fastest band pair's step as a share of the faster band's frequency, issue 4 case 1), and writes
tuning.csv (band, f at code 0, f at code 63) in $SIGNOFF_DIR for the tuning plot.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402


WORKERS = 2


def main():
    try:
        bench = loop.Loop(loop.argparse.Namespace(behavioural="", force=False, record_edges=None))
        bench.write_top("top.sp", bench.behavioural)
        cases = [(band, code) for band in range(32) for code in (0, 63)]
        # WORKERS ngspice runs side by side, one thread each, half of the cases each
        groups = [cases[k::WORKERS] for k in range(WORKERS)]
        with ThreadPoolExecutor(WORKERS) as pool:
            done = list(pool.map(lambda k: loop.run_ngspice(bench.ring_deck(groups[k]), f"ring{k}", bench.dir, 40),
                                 range(WORKERS)))
        took = max(t for _, t in done)
        f = {}
        for k, (text, _) in enumerate(done):
            m = loop.measures(text)
            for n, case in enumerate(groups[k]):
                value = m.get(f"f{n}", math.nan)
                if not value > 0:
                    raise loop.BenchError(f"no ring frequency at band {case[0]}, code {case[1]}; see ring{k}.log")
                f[case] = value
    except (loop.BenchError, KeyError, ValueError, OSError) as error:
        print(f"ring bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    with open(bench.dir / "tuning.csv", "w") as out:
        out.write("# ring bench tuning curves at " + bench.corner + ": band, f at code 0 (Hz), f at code 63 (Hz)\n")
        for band in range(32):
            out.write(f"{band},{f[(band, 0)]:.6e},{f[(band, 63)]:.6e}\n")
    overlaps, steps = [], []
    for band in range(31):
        lo_fast, hi_fast = f[(band, 0)], f[(band, 63)]           # band b is faster than b + 1
        lo_slow, hi_slow = f[(band + 1, 0)], f[(band + 1, 63)]
        narrower = min(hi_fast - lo_fast, hi_slow - lo_slow)
        overlaps.append(100 * (hi_slow - lo_fast) / narrower)
        steps.append(100 * (lo_fast - lo_slow) / lo_fast)
    print(f"f_low_ghz = {f[(31, 0)] / 1e9:.4f}")
    print(f"f_high_ghz = {f[(0, 63)] / 1e9:.4f}")
    print(f"overlap_pct = {min(overlaps):.2f}")
    print(f"overlap_worst_band = {overlaps.index(min(overlaps))}")
    print(f"step_fast_pct = {steps[0]:.2f}")
    print(f"span_fast_pct = {100 * (f[(0, 63)] - f[(0, 0)]) / f[(0, 0)]:.2f}")
    print(f"ring_run_s = {took:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# ring.py: Tarcs ring tuning curves and band headroom
# ------------------------------------------------------------------------------------------------
import itertools
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ringfig  # noqa: E402
import ringpoints  # noqa: E402
import spice  # noqa: E402
from ringpoints import BenchError, fill, measure  # noqa: E402

RATES = (1.6e9, 2.0e9, 2.4e9, 2.8e9, 3.2e9)
ANCHORS = (0, 21, 42, 63)   # bands measured first, at codes 0 and 63, to calibrate the period estimate


# ---- bench ----------------------------------------------------------------------------------------
def rate_name(rate):
    return f"{rate / 1e9:.1f}".replace(".", "g")


def main():
    start = time.time()
    try:
        workers = spice.workers()
        where = ringpoints.corner()
        folder = Path(where["dir"])
        curves, extra = {}, {}

        # every band at both ends of the DAC, the anchors first: they calibrate the others' time base
        ends = [(band, code) for band in range(ringfig.BANDS) for code in (0, ringfig.TOP)]
        measure(curves, [(band, code) for band, code in ends if band in ANCHORS], folder, workers, where, extra)
        measure(curves, ends, folder, workers, where, extra)

        # mid-code wherever the band rule can look, under every reading of its counts
        def rule(held, wanted):
            for rate in RATES:
                for ups in itertools.product((False, True), repeat=ringfig.COUNTS):
                    try:
                        ringfig.choose_band(held, rate, ups)
                    except ringfig.Missing as missing:
                        wanted.add((missing.band, missing.code))

        fill(curves, rule, folder, workers, where, extra)

        overlap, overlap_band = ringfig.worst_overlap(curves)
        worst, each = ringfig.worst_headroom(curves, RATES)
    except (BenchError, ringfig.Missing, ValueError, OSError) as error:
        print(f"ring bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    with open(folder / "tuning.csv", "w") as out:
        out.write(f"# ring bench, {where['name']}: band, DAC code, f (Hz), CTRL sink (A), CTRL (V)\n")
        for band in sorted(curves):
            for code in sorted(curves[band]):
                isink, vctrl = extra.get((band, code), (math.nan, math.nan))
                out.write(f"{band},{code},{curves[band][code]:.6e},{isink:.4e},{vctrl:.4f}\n")

    f = lambda band, code: curves[band][code]  # noqa: E731
    print(f"f_low_ghz = {f(ringfig.BANDS - 1, 0) / 1e9:.4f}")
    print(f"f_high_ghz = {f(0, ringfig.TOP) / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"overlap_worst_band = {overlap_band}")
    print(f"step_fast_pct = {100 * (f(0, 0) - f(1, 0)) / f(0, 0):.2f}")
    print(f"span_fast_pct = {100 * (f(0, ringfig.TOP) - f(0, 0)) / f(0, 0):.2f}")
    print(f"headroom_pct = {worst:.2f}")
    for rate in RATES:
        room, band, code = ringfig.worst_choice(curves, rate)
        nominal_band, nominal_code = ringfig.choose_band(curves, rate)
        name = rate_name(rate)
        print(f"headroom_{name}_pct = {room:.2f}")
        print(f"band_{name} = {nominal_band}")
        print(f"code_{name} = {nominal_code:.2f}")
        print(f"band_{name}_worst = {band}")
    sinks = [extra[p][0] for p in extra]
    print(f"isink_min_ua = {1e6 * min(sinks):.2f}")
    print(f"isink_max_ua = {1e6 * max(sinks):.2f}")
    print(f"vctrl_min_v = {min(v for _, v in extra.values()):.4f}")
    print(f"vctrl_max_v = {max(v for _, v in extra.values()):.4f}")
    print(f"points = {sum(len(c) for c in curves.values())}")
    print(f"steps_min = {ringpoints.run_points.steps_min:.1f}")
    op_iter = ringpoints.run_points.op_iter
    print(f"op_iter_mean = {sum(op_iter) / max(len(op_iter), 1):.1f}")
    print(f"op_stepped = {ringpoints.run_points.op_stepped}")
    print(f"step_max_ps = {ringpoints.step_max(where) * 1e12:.2f}")
    print(f"workers = {workers}")
    print(f"cpu_min = {ringpoints.run_points.cpu_s / 60:.2f}")
    print(f"wall_min = {(time.time() - start) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

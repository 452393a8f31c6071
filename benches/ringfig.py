# ------------------------------------------------------------------------------------------------
# ringfig.py: ring bench figures from tuning curves
# ------------------------------------------------------------------------------------------------
# Curves map band -> {DAC code: ring frequency in Hz}. Band 0 is the fastest, a higher code faster.
import itertools
import math

BANDS = 64
MID = 32
TOP = 63
WINDOW = 64                 # reference cycles a DIV count
FREF = 100e6
CHECK = 0.02                # band check: share of f between the target and mid-code's frequency


class Missing(Exception):
    """A point the rule needs and the curve set does not hold yet."""

    def __init__(self, band, code):
        super().__init__(f"no ring frequency at band {band}, code {code}")
        self.band, self.code = band, code


def frequency(curves, band, code):
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} is outside 0..{BANDS - 1}")
    points = curves.get(band)
    if points is None or code not in points:
        raise Missing(band, code)
    f = points[code]
    if not (isinstance(f, (int, float)) and math.isfinite(f) and f > 0):
        raise ValueError(f"band {band}, code {code}: {f!r} is not a frequency")
    return f


def overlaps(curves):
    """Overlap of each adjacent band pair (b, b + 1), as a share of the narrower band's span (%)."""
    result = []
    for band in range(BANDS - 1):
        fast_low, fast_high = frequency(curves, band, 0), frequency(curves, band, TOP)
        slow_low, slow_high = frequency(curves, band + 1, 0), frequency(curves, band + 1, TOP)
        narrower = min(fast_high - fast_low, slow_high - slow_low)
        if narrower <= 0:
            raise ValueError(f"band {band} or {band + 1} does not rise with the DAC code")
        result.append(100 * (slow_high - fast_low) / narrower)
    return result


def worst_overlap(curves):
    """The smallest overlap (%) and the faster band of that pair."""
    values = overlaps(curves)
    worst = min(range(len(values)), key=values.__getitem__)
    return values[worst], worst


def div_count(f, target, up):
    """DIV edges counted over 64 reference cycles: the floor or, with up, the ceiling of 64 f / target,
    by the reference's phase."""
    exact = WINDOW * f / target
    return math.ceil(exact) if up else math.floor(exact)


def lock_code(curves, band, target):
    """The code where the band's curve meets the target, linear between the measured codes and held
    at the rails (the accumulator stops there)."""
    points = curves.get(band)
    if not points or 0 not in points or TOP not in points:
        raise Missing(band, 0 if not points or 0 not in points else TOP)
    codes = sorted(points)
    values = [frequency(curves, band, code) for code in codes]
    if values[-1] <= values[0]:
        raise ValueError(f"band {band} does not rise with the DAC code")
    if target <= values[0]:
        return 0.0
    if target >= values[-1]:
        return float(TOP)
    for (c0, f0), (c1, f1) in zip(zip(codes, values), zip(codes[1:], values[1:])):
        if f0 <= target <= f1 and f1 > f0:
            return c0 + (c1 - c0) * (target - f0) / (f1 - f0)
    raise ValueError(f"band {band}: the curve does not rise through {target / 1e9:.4f} GHz")


def choose_band(curves, target, ups=None):
    """The logic's band rule at one target. ups holds, for each DIV count in turn, whether it reads
    the ceiling (True) or the floor (False); None reads the nearest whole count. Returns the band
    after the band check and its lock code."""
    reads = iter(ups) if ups is not None else None

    def count(band):
        f = frequency(curves, band, MID)
        if reads is None:
            return round(WINDOW * f / target)
        return div_count(f, target, next(reads))

    # binary search over the six bits at mid-code: a count of 64 or more is fast enough, look slower
    band = 0
    for bit in range(5, -1, -1):
        trial = band | (1 << bit)
        if count(trial) >= WINDOW:
            band = trial

    # recount the chosen band and its neighbour, keep the nearer (the chosen one on a tie)
    neighbour = band + 1 if band < BANDS - 1 else band - 1
    near, other = abs(count(band) - WINDOW), abs(count(neighbour) - WINDOW)
    if other < near:
        band = neighbour

    # band check: the target more than 2% of f from mid-code steps the band towards it, once
    if abs(frequency(curves, band, MID) - target) > CHECK * target:
        step = 1 if frequency(curves, band, MID) > target else -1
        band = min(max(band + step, 0), BANDS - 1)
    return band, lock_code(curves, band, target)


def headroom(curves, band, target):
    """The distance of the target from the band's nearer DAC rail, as a share of f (%); negative
    when the band does not reach the target."""
    low, high = frequency(curves, band, 0), frequency(curves, band, TOP)
    return 100 * min(target - low, high - target) / target


COUNTS = 8                  # six search counts and two recounts


def worst_choice(curves, target):
    """The band rule under every reachable reading of its DIV counts (each the floor or the ceiling
    of 64 f / target): the worst headroom (%), with its band and lock code."""
    worst = None
    for ups in itertools.product((False, True), repeat=COUNTS):
        band, code = choose_band(curves, target, ups)
        room = headroom(curves, band, target)
        if worst is None or room < worst[0]:
            worst = (room, band, code)
    return worst


def worst_headroom(curves, targets):
    """The worst headroom (%) over the targets, and the headroom at each target."""
    if not targets:
        raise ValueError("no target rate")
    each = {target: worst_choice(curves, target)[0] for target in targets}
    return min(each.values()), each

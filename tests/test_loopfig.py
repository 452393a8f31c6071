#!/usr/bin/env python3
"""Tests of the loop bench's post-processing (benches/loopfig.py) on recorded cases.

- neighbour_harmonic.csv: edges recorded from the behavioural loop held at 3.3 GHz with N = 32, a
  neighbouring harmonic; count_err must read 0.625 within 0.02 and fail the count row (+/-0.5)
  (design-review R11: a whole-edge count would pass it in 37.5% of alignments).
- right_harmonic.csv: edges recorded from the behavioural loop locked at 3.2 GHz; count_err within
  +/-0.02 of zero.
- a case with an unknown edge kind must be refused, and one with too few DIV edges must raise.
Prints 'N passed, N failed' and exits non-zero on any failure.
"""
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopfig  # noqa: E402

CASES = ROOT / "tests" / "cases"
results = []


def check(name, ok, detail=""):
    results.append(ok)
    print(f"{'PASS' if ok else 'FAIL'} {name}{': ' + detail if detail else ''}")


def raises(func):
    try:
        func()
    except ValueError:
        return True
    return False


ref, div = loopfig.read_case(CASES / "neighbour_harmonic.csv")
err = loopfig.count_error(ref, div)
check("neighbour harmonic reads 0.625", abs(err - 0.625) < 0.02, f"count_err = {err:.4f}")
check("neighbour harmonic fails the count row", not (-0.5 <= err <= 0.5))

ref, div = loopfig.read_case(CASES / "right_harmonic.csv")
err = loopfig.count_error(ref, div)
check("right harmonic reads 0", abs(err) < 0.02, f"count_err = {err:.4f}")

with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as bad:
    bad.write("ref,1e-9\nclk,2e-9\n")
check("an unknown edge kind is refused", raises(lambda: loopfig.read_case(bad.name)))
check("too few DIV edges raise", raises(lambda: loopfig.count_error(ref, div[:2])))

passed = sum(results)
print(f"{passed} passed, {len(results) - passed} failed")
sys.exit(0 if passed == len(results) else 1)

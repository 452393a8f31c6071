# ------------------------------------------------------------------------------------------------
# __main__.py: model figures of one corner
# ------------------------------------------------------------------------------------------------
import argparse
import math
import resource
import sys

from .params import Params, ParamsError

# exit status where the model ran to its end but some figures could not be measured (printed as nan)
UNMEASURED = 3


def cpu_minutes():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Tarcs loop model figures")
    parser.add_argument("params", help="parameter file (JSON) of one corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--no-drift", action="store_true", help="skip the temperature slide")
    args = parser.parse_args(argv)

    try:
        params = Params.load(args.params)
    except ParamsError as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    from .rows import figures
    values = figures(params, seed=args.seed, drift=not args.no_drift)
    failed = False
    for name, value in values.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"model: {name} could not be measured", file=sys.stderr)
            failed = True
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_min = {cpu_minutes():.3f}")
    return UNMEASURED if failed else 0


if __name__ == "__main__":
    sys.exit(main())

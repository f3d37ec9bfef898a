import sys

from iliref import spice
from iliref.bench_model import fit_at_corner
from iliref.model_fit import FitError


def main():
    try:
        bench = spice.Bench.from_environment()
        params, figures = fit_at_corner(bench)
    except (FitError, spice.BenchError) as error:
        print(f"bench_model_fit: {error}", file=sys.stderr)
        return 1
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

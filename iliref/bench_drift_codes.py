import os
import sys

from iliref import spice
from iliref.bench_drift import DRIFT_TEMPS_C, REFERENCE_TEMP_C, box_ppm_per_c, ends_mv

CODES = (4, 15, 26)


def codes_from_environment(environ=None):
    environ = os.environ if environ is None else environ
    text = environ.get("DRIFT_CODES", "")
    if not text:
        return CODES
    try:
        codes = tuple(int(part) for part in text.split(","))
    except ValueError:
        raise spice.BenchError(f"DRIFT_CODES is not a list of codes: {text!r}") from None
    for code in codes:
        try:
            spice.trim_levels(code, 1.0)
        except ValueError as error:
            raise spice.BenchError(f"DRIFT_CODES: {error}") from None
    return codes


def main():
    try:
        codes = codes_from_environment()
        bench = spice.Bench.from_environment()
        reads = [spice.Read(code, temp_c, bench.vdd) for code in codes for temp_c in DRIFT_TEMPS_C]
        vref_mv = spice.measure(bench, reads, "drift_codes")
    except spice.BenchError as error:
        print(f"bench_drift_codes: {error}", file=sys.stderr)
        return 1

    count = len(DRIFT_TEMPS_C)
    for index, code in enumerate(codes):
        curve = vref_mv[index * count:(index + 1) * count]
        print(f"ppm_per_c_{code} = {box_ppm_per_c(DRIFT_TEMPS_C, curve):.3f}")
        print(f"ends_mv_{code} = {ends_mv(DRIFT_TEMPS_C, curve):.4f}")
        print(f"box_mv_{code} = {max(curve) - min(curve):.4f}")
        print(f"vref_mv_{code} = {curve[DRIFT_TEMPS_C.index(REFERENCE_TEMP_C)]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

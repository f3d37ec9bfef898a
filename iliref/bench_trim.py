import sys

from iliref import spice
from iliref.trim import TargetFileError, TargetOutOfRange, TrimError, read_target_mv, trim

TRIM_TEMP_C = 27.0
TRIM_VDD = 1.2
LANDED_MV = 3.0


def production_trim(bench, target_mv, reader_class=spice.Reader):
    reader = reader_class(bench, TRIM_TEMP_C, TRIM_VDD, "trim")
    return trim(reader, target_mv)


def main():
    target_mv = None
    try:
        bench = spice.Bench.from_environment()
        target_mv = read_target_mv()
        result = production_trim(bench, target_mv)
    except TargetOutOfRange as error:
        # Every read ran, and no code reaches the target: a sample that did not land.
        print(f"target_mv = {target_mv:.3f}")
        print("landed = 0")
        print(f"bench_trim: {error}", file=sys.stderr)
        return 0
    except (TrimError, TargetFileError, spice.BenchError) as error:
        print(f"bench_trim: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"vref_mv = {result.vref_mv:.4f}")
    print(f"target_mv = {result.target_mv:.3f}")
    print(f"error_mv = {result.error_mv:.4f}")
    print(f"landed = {int(abs(result.error_mv) <= LANDED_MV)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

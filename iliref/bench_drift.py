import sys

from iliref import mismatch_groups, spice
from iliref.bench_trim import production_trim
from iliref.trim import TargetFileError, TrimError, read_target_mv

# The box needs the ends and the peak, which lies between 10 and 45 C at every corner, so
# the grid is dense there and sparse where the curve is smooth. Against the 17-point grid
# it read the same box within 0.2 ppm/C at tt, slow and fast (design notes, Drift read).
DRIFT_TEMPS_C = (-40, -20, 0, 10, 20, 27, 35, 45, 60, 80, 105)
REFERENCE_TEMP_C = 27
CURVE_FILE = "drift.csv"  # trimmed output against temperature, for the datasheet plots


def box_ppm_per_c(temps_c, vref_mv):
    if len(temps_c) != len(vref_mv) or REFERENCE_TEMP_C not in temps_c:
        raise ValueError("every temperature needs one reading, 27 C among them")
    span_c = max(temps_c) - min(temps_c)
    reference_mv = vref_mv[list(temps_c).index(REFERENCE_TEMP_C)]
    return 1e6 * (max(vref_mv) - min(vref_mv)) / (reference_mv * span_c)


def ends_mv(temps_c, vref_mv):
    """Output at the hottest temperature less the output at the coldest."""
    if len(temps_c) != len(vref_mv) or len(temps_c) < 2:
        raise ValueError("every temperature needs one reading, two at least")
    temps_c = list(temps_c)
    return vref_mv[temps_c.index(max(temps_c))] - vref_mv[temps_c.index(min(temps_c))]


def write_curve(path, temps_c, vref_mv):
    lines = ["temp_c,vref_mv"]
    lines += [f"{temp_c:g},{value:.4f}" for temp_c, value in zip(temps_c, vref_mv, strict=True)]
    path.write_text("\n".join(lines) + "\n")


def main():
    try:
        bench = mismatch_groups.apply_to_bench(spice.Bench.from_environment())
        result = production_trim(bench, read_target_mv())
        reads = [spice.Read(result.code, temp_c, bench.vdd) for temp_c in DRIFT_TEMPS_C]
        vref_mv = spice.measure(bench, reads, "drift")
        write_curve(bench.work_dir / CURVE_FILE, DRIFT_TEMPS_C, vref_mv)
    except (TrimError, TargetFileError, spice.BenchError, OSError) as error:
        print(f"bench_drift: {error}", file=sys.stderr)
        return 1

    print(f"code = {result.code}")
    print(f"ppm_per_c = {box_ppm_per_c(DRIFT_TEMPS_C, vref_mv):.3f}")
    print(f"vmax_mv = {max(vref_mv):.4f}")
    print(f"vmin_mv = {min(vref_mv):.4f}")
    print(f"ends_mv = {ends_mv(DRIFT_TEMPS_C, vref_mv):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import math
import re
import sys
from pathlib import Path

from iliref import command_log
from iliref.mismatch_groups import GROUPS

FIGURES = ("ends_mv", "ppm_per_c")
_SAMPLE_DIR = re.compile(r"^(\w+?)_sample_(\d+)$")


class AttributionError(Exception):
    pass


def read_figures(log_path):
    return command_log.read_figures(log_path, FIGURES, AttributionError)


def sample_figures(run_dir):
    """{corner: [figures of each sample]} from one signoff sim run of the drift bench."""
    bench_dir = Path(run_dir) / "spec" / "drift"
    if not bench_dir.is_dir():
        raise AttributionError(f"no drift runs in {run_dir}")
    corners = {}
    for folder in sorted(bench_dir.iterdir()):
        match = _SAMPLE_DIR.match(folder.name)
        if not match:
            continue
        corner, index = match.group(1), int(match.group(2))
        corners.setdefault(corner, []).append((index, read_figures(folder / "command.log")))
    if not corners:
        raise AttributionError(f"no mismatch samples in {bench_dir}")
    return {corner: [figures for _, figures in sorted(runs)] for corner, runs in corners.items()}


def sigma(values):
    if len(values) < 2:
        raise AttributionError("a sigma needs two samples at least")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(records):
    """One row for each group and corner: samples, ends sigma, drift mean and worst."""
    rows = []
    for group, corners in records.items():
        for corner, samples in sorted(corners.items()):
            ends = [sample["ends_mv"] for sample in samples]
            drift = [sample["ppm_per_c"] for sample in samples]
            rows.append({
                "group": group,
                "corner": corner,
                "count": len(samples),
                "ends_sigma_mv": sigma(ends),
                "ppm_mean": sum(drift) / len(drift),
                "ppm_max": max(drift),
                "over_100": sum(value > 100 for value in drift),
            })
    return rows


def squares_sum(rows, corner, groups=GROUPS):
    by_group = {row["group"]: row["ends_sigma_mv"] for row in rows if row["corner"] == corner}
    missing = [group for group in groups if group not in by_group]
    if missing:
        raise AttributionError(f"no run at {corner} for {', '.join(missing)}")
    return math.sqrt(sum(by_group[group] ** 2 for group in groups))


def main(argv=None):
    parser = argparse.ArgumentParser(description="ends sigma of trimmed samples with one block's mismatch at a time")
    parser.add_argument("root", type=Path, help="folder holding one signoff sim run a group")
    parser.add_argument("--groups", default=",".join(GROUPS + ("all",)))
    args = parser.parse_args(argv)

    try:
        groups = [group for group in args.groups.split(",") if group]
        records = {group: sample_figures(args.root / group) for group in groups}
        rows = summary(records)
        corners = sorted({row["corner"] for row in rows})
        lines = [f"{'group':<10} {'corner':<6} {'n':>3} {'ends sigma mV':>14} {'ppm/C mean':>11} {'worst':>7} {'over 100':>8}"]
        for row in rows:
            lines.append(
                f"{row['group']:<10} {row['corner']:<6} {row['count']:>3} {row['ends_sigma_mv']:>14.3f} "
                f"{row['ppm_mean']:>11.1f} {row['ppm_max']:>7.1f} {row['over_100']:>8}"
            )
        single = [group for group in groups if group in GROUPS]
        if len(single) == len(GROUPS):
            for corner in corners:
                lines.append(f"sum in squares of the single groups at {corner}: {squares_sum(rows, corner):.3f} mV")
    except (AttributionError, OSError) as error:
        print(f"attribution: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
# A run folder is the corner, then any row conditions (temp_27_vdd_1.2, ramp_1u), then the sample
_RUN = re.compile(r"^(tt|slow|fast)(?:_[a-z]+_[^_]+)*?(?:_sample_(\d+))?$")


class TimeError(Exception):
    pass


def run_seconds(folder):
    """Time from the first file a run wrote to the last, in seconds."""
    times = [path.stat().st_mtime for path in Path(folder).iterdir() if path.is_file()]
    if len(times) < 2:
        raise TimeError(f"{folder} holds too few files to time")
    return max(times) - min(times)


def bench_times(spec_dir):
    """{bench: {corner: [seconds of each run]}} from a signoff run's spec folder."""
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TimeError(f"no {spec_dir}")
    table = {}
    for bench in sorted(path for path in spec_dir.iterdir() if path.is_dir()):
        for run in sorted(bench.iterdir()):
            match = _RUN.match(run.name)
            if not run.is_dir() or not match:
                continue
            table.setdefault(bench.name, {}).setdefault(match.group(1), []).append(run_seconds(run))
    if not table:
        raise TimeError(f"no runs in {spec_dir}")
    return table


def cell(seconds):
    if not seconds:
        return ""
    if len(seconds) == 1:
        return f"{seconds[0]:.0f} s"
    return f"{len(seconds)} runs, {sum(seconds) / len(seconds):.0f} s each, {max(seconds):.0f} s at most"


def markdown(table):
    lines = ["| bench | tt | slow | fast |", "|---|---|---|---|"]
    for bench, corners in table.items():
        lines.append(f"| {bench} | " + " | ".join(cell(corners.get(corner, [])) for corner in CORNERS) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of each bench run of a signoff run, as a markdown table")
    parser.add_argument("spec_dir", type=Path, help="build/signoff/NAME/spec of a finished signoff run")
    args = parser.parse_args(argv)
    try:
        print(markdown(bench_times(args.spec_dir)))
    except (TimeError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

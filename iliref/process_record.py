import argparse
import math
import re
import sys
from pathlib import Path

from iliref import command_log
from iliref.attribution import sigma

FIGURES = ("code", "ppm_per_c", "ends_mv", "vmax_mv", "vmin_mv", "sheet_ohm_sq")
NOMINAL_SHEET = 260.0
DRIFT_LIMIT = 100.0  # ppm/C
_SAMPLE_DIR = re.compile(r"^(\w+?)_sample_(\d+)$")


class RecordError(Exception):
    pass


def read_figures(log_path):
    return command_log.read_figures(log_path, FIGURES, RecordError)


def sample_figures(bench_dir):
    """[(sample, figures)] in sample order from the sample folders of one bench."""
    bench_dir = Path(bench_dir)
    if not bench_dir.is_dir():
        raise RecordError(f"no runs in {bench_dir}")
    samples = []
    for folder in bench_dir.iterdir():
        match = _SAMPLE_DIR.match(folder.name)
        if match:
            samples.append((int(match.group(2)), read_figures(folder / "command.log")))
    if len(samples) < 3:
        raise RecordError(f"{bench_dir} holds {len(samples)} samples, three at least are needed")
    return sorted(samples, key=lambda sample: sample[0])


def fit_line(xs, ys):
    """Least-squares slope, intercept and correlation of ys on xs."""
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    syy = sum((y - mean_y) ** 2 for y in ys)
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys, strict=True))
    if sxx == 0 or syy == 0:
        raise RecordError("the sheet or the ends do not vary between samples")
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x, sxy / math.sqrt(sxx * syy)


def summary(samples):
    drift = [figures["ppm_per_c"] for _, figures in samples]
    ends = [figures["ends_mv"] for _, figures in samples]
    ln_sheet = [math.log(figures["sheet_ohm_sq"] / NOMINAL_SHEET) for _, figures in samples]
    slope, intercept, correlation = fit_line(ln_sheet, ends)
    left = [end - (intercept + slope * x) for x, end in zip(ln_sheet, ends, strict=True)]
    worst = max(samples, key=lambda sample: sample[1]["ppm_per_c"])
    mean = sum(drift) / len(drift)
    spread = sigma(drift)
    return {
        "parts": len(samples),
        "over_100": sum(value > DRIFT_LIMIT for value in drift),
        "ppm_mean": mean,
        "ppm_sigma": spread,
        "ppm_mean_3sigma": mean + 3 * spread,
        "ppm_worst": worst[1]["ppm_per_c"],
        "worst_sample": worst[0],
        "ppm_min": min(drift),
        "ends_mean_mv": sum(ends) / len(ends),
        "ends_sigma_mv": sigma(ends),
        "sheet_sigma_pct": 100 * sigma(ln_sheet),
        "ends_per_ln_r_mv": slope,
        "correlation": correlation,
        # residuals of a two-parameter fit, so n - 2 degrees of freedom
        "ends_left_sigma_mv": math.sqrt(sum(value**2 for value in left) / (len(left) - 2)),
    }


def report(record):
    return "\n".join([
        f"parts: {record['parts']}",
        f"over 100 ppm/C: {record['over_100']}",
        f"drift mean: {record['ppm_mean']:.1f} ppm/C",
        f"drift sigma: {record['ppm_sigma']:.1f} ppm/C",
        f"drift mean plus three sigma: {record['ppm_mean_3sigma']:.1f} ppm/C",
        f"drift least and worst: {record['ppm_min']:.1f} and {record['ppm_worst']:.1f} ppm/C "
        f"(sample {record['worst_sample']})",
        f"ends mean: {record['ends_mean_mv']:.2f} mV",
        f"ends sigma: {record['ends_sigma_mv']:.2f} mV",
        f"rppd sheet sigma: {record['sheet_sigma_pct']:.2f} % in ln R",
        f"ends on ln(sheet): {record['ends_per_ln_r_mv']:.1f} mV per unit of ln R, "
        f"correlation {record['correlation']:.2f}",
        f"ends sigma left without the sheet: {record['ends_left_sigma_mv']:.2f} mV",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="drift of trimmed parts drawn with global process and mismatch")
    parser.add_argument("bench_dir", type=Path, help="folder of one bench's sample runs (spec/process_drift)")
    args = parser.parse_args(argv)
    try:
        text = report(summary(sample_figures(args.bench_dir)))
    except RecordError as error:
        print(f"process_record: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

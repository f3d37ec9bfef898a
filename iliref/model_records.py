import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from iliref import model, spice
from iliref.bench_drift import box_ppm_per_c
from iliref.model_runs import MODEL_TEMPS_C
from iliref.bench_model import PARAMETER_FILE
from iliref.bench_trim import LANDED_MV, TRIM_TEMP_C, TRIM_VDD
from iliref.trim import TargetOutOfRange, read_target_mv, trim

GRID_VDDS = (1.05, 1.2, 1.32)
GRID_TEMPS_C = tuple(sorted(set(range(-40, 106, 5)) | {27}))
SEED = 20261225


# FITTED SPREADS
# The fitted parameters are strongly correlated (a DTMOST's level, slope and T ln T terms
# move together), so samples are drawn with the covariance of the fitted cards rather than
# one sigma per parameter: each draw is a normal combination of the cards' deviations.
def card_deviations(cards):
    """Deviations of the fitted cards from their mean, one row per card."""
    if len(cards) < 3:
        raise ValueError(f"{len(cards)} fitted samples are too few for a spread")
    keys = sorted(cards[0])
    if any(sorted(card) != keys for card in cards):
        raise ValueError("the fitted samples do not hold the same parameters")
    matrix = np.asarray([[card[key] for key in keys] for card in cards], dtype=float)
    if not np.all(np.isfinite(matrix)):
        raise ValueError("a fitted sample holds a value that is not finite")
    return keys, matrix - matrix.mean(axis=0)


def draw_cards(nominal, keys, deviations, count, seed=SEED):
    """Cards drawn about a corner's nominal card with the covariance of the deviations."""
    if sorted(nominal) != list(keys):
        raise ValueError("the nominal card and the fitted samples differ in their parameters")
    rng = np.random.default_rng(seed)
    scale = 1.0 / np.sqrt(deviations.shape[0] - 1)
    base = np.asarray([nominal[key] for key in keys], dtype=float)
    cards = []
    for _ in range(count):
        values = base + scale * rng.standard_normal(deviations.shape[0]) @ deviations
        cards.append(dict(zip(keys, (float(value) for value in values))))
    return cards


# ONE SAMPLE
def _trim_and_drift(job):
    index, card, corner_vdd, work_dir, target_mv = job
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    reader = model.ModelReader(card, work_dir, TRIM_TEMP_C, TRIM_VDD, f"trim_{index}")
    try:
        result = trim(reader, target_mv)
    except TargetOutOfRange:
        return {"index": index, "landed": False, "code": None, "error_mv": None, "ppm_per_c": None}
    reads = [spice.Read(result.code, temp_c, corner_vdd) for temp_c in MODEL_TEMPS_C]
    curve = model.run_model(card, reads, work_dir, f"drift_{index}")
    return {
        "index": index,
        "landed": abs(result.error_mv) <= LANDED_MV,
        "code": result.code,
        "error_mv": result.error_mv,
        "ppm_per_c": box_ppm_per_c(MODEL_TEMPS_C, curve),
    }


def mismatch_record(nominal, keys, deviations, count, out_dir, workers):
    # The card's line is taken about the corner supply of its fit, where drift is run
    corner_vdd = nominal["line_vdd_v"]
    target_mv = read_target_mv()
    cards = draw_cards(nominal, keys, deviations, count)
    jobs = [(i, card, corner_vdd, str(Path(out_dir) / f"worker_{i % workers}"), target_mv)
            for i, card in enumerate(cards)]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(_trim_and_drift, jobs))


def summarise_mismatch(results):
    landed = [r for r in results if r["landed"]]
    drifts = np.asarray([r["ppm_per_c"] for r in results if r["ppm_per_c"] is not None])
    codes = [r["code"] for r in results if r["code"] is not None]
    return {
        "samples": len(results),
        "landed": len(landed),
        "codes": (min(codes), max(codes)) if codes else None,
        "drift_mean": float(drifts.mean()) if drifts.size else None,
        "drift_sigma": float(drifts.std(ddof=1)) if drifts.size > 1 else None,
        "drift_max": float(drifts.max()) if drifts.size else None,
        "over_100": int(np.sum(drifts > 100)),
        "over_85": int(np.sum(drifts > 85)),
    }


# GRID
def grid_record(card, out_dir, name):
    reads = [spice.Read(code, temp_c, vdd) for code in range(32) for vdd in GRID_VDDS for temp_c in GRID_TEMPS_C]
    values = model.run_model(card, reads, out_dir, f"grid_{name}")
    lines = ["code,vdd_v,temp_c,vref_mv"]
    lines += [f"{r.code},{r.vdd:g},{r.temp_c:g},{v:.4f}" for r, v in zip(reads, values)]
    (Path(out_dir) / f"grid_{name}.csv").write_text("\n".join(lines) + "\n")
    return {(r.code, r.vdd, r.temp_c): v for r, v in zip(reads, values)}


def summarise_grid(grid):
    codes = sorted({code for code, _, _ in grid})
    at_trim = [grid[(code, TRIM_VDD, TRIM_TEMP_C)] for code in codes]
    steps = [at_trim[i] - at_trim[i + 1] for i in range(len(at_trim) - 1)]
    line = max(abs(grid[(code, 1.32, temp)] - grid[(code, 1.05, temp)]) for code in codes for temp in GRID_TEMPS_C)
    spans = []
    for code in codes:
        for vdd in GRID_VDDS:
            curve = [grid[(code, vdd, temp)] for temp in GRID_TEMPS_C]
            spans.append(max(curve) - min(curve))
    return {
        "code0_mv": at_trim[0],
        "code31_mv": at_trim[-1],
        "step_min_mv": min(steps),
        "step_max_mv": max(steps),
        "line_max_mv": line,
        "temp_span_min_mv": min(spans),
        "temp_span_max_mv": max(spans),
    }


# COMMAND LINE
def _card(path):
    path = Path(path)
    if path.is_dir():
        path = path / PARAMETER_FILE
    try:
        card = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"model_records: cannot read a model card from {path}: {error}")
    if not isinstance(card, dict) or not all(isinstance(v, (int, float)) for v in card.values()):
        raise SystemExit(f"model_records: {path} is not a model card")
    return card


def main(argv=None):
    parser = argparse.ArgumentParser(description="Long records on the fitted Verilog-A model")
    parser.add_argument("record", choices=("grid", "mismatch"))
    parser.add_argument("--card", action="append", required=True, metavar="CORNER=PATH",
                        help="nominal model card of a corner (file or run folder)")
    parser.add_argument("--samples", help="folder holding the run folders of fits at mismatch samples")
    parser.add_argument("--count", type=int, default=300)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    cards = {}
    for item in args.card:
        corner, _, path = item.partition("=")
        if not corner or not path:
            raise SystemExit("model_records: --card wants CORNER=PATH")
        cards[corner] = _card(path)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    if args.record == "grid":
        for corner, card in cards.items():
            summary = grid_record(card, out, corner)
            print(f"{corner}: " + ", ".join(f"{k} = {v:.3f}" for k, v in summarise_grid(summary).items()))
        return 0

    if not args.samples:
        raise SystemExit("model_records: the mismatch record needs --samples")
    sample_dirs = sorted(p for p in Path(args.samples).iterdir() if (p / PARAMETER_FILE).is_file())
    keys, deviations = card_deviations([_card(p) for p in sample_dirs])
    print(f"spreads from {len(sample_dirs)} fitted samples in {args.samples}")
    sigma = dict(zip(keys, (float(value) for value in deviations.std(axis=0, ddof=1))))
    (out / "spreads.json").write_text(json.dumps(sigma, indent=1, sort_keys=True))
    status = 0
    for corner, card in cards.items():
        results = mismatch_record(card, keys, deviations, args.count, out / corner, args.workers)
        (out / f"mismatch_{corner}.json").write_text(json.dumps(results, indent=1))
        summary = summarise_mismatch(results)
        print(f"{corner}: " + ", ".join(f"{k} = {v}" for k, v in summary.items()))
        if summary["landed"] < summary["samples"]:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

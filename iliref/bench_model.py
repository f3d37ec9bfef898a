import json
import sys

from iliref import model, model_runs, spice
from iliref.bench_drift import box_ppm_per_c, ends_mv
from iliref.model_runs import MODEL_TEMPS_C
from iliref.bench_trim import TRIM_TEMP_C, TRIM_VDD, production_trim
from iliref.model_fit import FitError
from iliref.trim import TargetFileError, TrimError, read_target_mv, trim

PARAMETER_FILE = "model_parameters.json"


def temp_error_mv(model_mv, transistor_mv):
    """Largest difference of two curves over the same temperatures."""
    if len(model_mv) != len(transistor_mv) or not model_mv:
        raise ValueError("the two curves need the same temperatures, one at least")
    return max(abs(m - t) for m, t in zip(model_mv, transistor_mv))


def fit_at_corner(bench):
    """Block runs at the bench's corner, the model card fitted from them and its figures.
    The card is also left in the run folder for the records made from it."""
    dtmost = model_runs.run_dtmost(bench)
    resistors = model_runs.run_resistors(bench)
    leakage = model_runs.run_leakage(bench)
    core = model_runs.run_core(bench)
    mirror = model_runs.run_mirror(bench, core)
    params, figures = model.build_parameters(dtmost, resistors, leakage, core, mirror)
    (bench.work_dir / PARAMETER_FILE).write_text(json.dumps(params, indent=1, sort_keys=True))
    return params, figures


def main():
    try:
        bench = spice.Bench.from_environment()
        target_mv = read_target_mv()

        # BLOCK RUNS AND FIT
        params, figures = fit_at_corner(bench)

        # TRANSISTORS: PRODUCTION TRIM, THEN THE DRIFT RUN
        result = production_trim(bench, target_mv)
        reads = [spice.Read(result.code, temp_c, bench.vdd) for temp_c in MODEL_TEMPS_C]
        transistor_mv = spice.measure(bench, reads, "transistors")

        # MODEL: THE SAME TRIM, THEN THE SAME CURVE AT THE TRANSISTORS' CODE
        reader = model.ModelReader(params, bench.work_dir, TRIM_TEMP_C, TRIM_VDD, "model_trim")
        model_result = trim(reader, target_mv)
        model_mv = model.run_model(params, reads, bench.work_dir, "model_curve")
    except (TrimError, TargetFileError, FitError, spice.BenchError) as error:
        print(f"bench_model: {error}", file=sys.stderr)
        return 1

    for temp_c, t_mv, m_mv in zip(MODEL_TEMPS_C, transistor_mv, model_mv):
        print(f"curve at {temp_c:g} C: transistors {t_mv:.4f} mV, model {m_mv:.4f} mV")
    print(f"code = {result.code}")
    print(f"model_code = {model_result.code}")
    print(f"temp_error_mv = {temp_error_mv(model_mv, transistor_mv):.4f}")

    # Both curves' drift and ends at the transistors' code, so a gap in the model's slope
    # shows beside the transistors' own
    print(f"transistor_ppm_per_c = {box_ppm_per_c(MODEL_TEMPS_C, transistor_mv):.3f}")
    print(f"model_ppm_per_c = {box_ppm_per_c(MODEL_TEMPS_C, model_mv):.3f}")
    print(f"transistor_ends_mv = {ends_mv(MODEL_TEMPS_C, transistor_mv):.4f}")
    print(f"model_ends_mv = {ends_mv(MODEL_TEMPS_C, model_mv):.4f}")
    for name, value in sorted(figures.items()):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

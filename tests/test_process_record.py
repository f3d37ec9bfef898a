import math
from pathlib import Path

import pytest

from iliref import process_record

CASES = Path(__file__).parent / "cases" / "process_record"
SLOPE = -31.8  # mV per unit of ln R
INTERCEPT = -1.25
LN_SHEETS = (-0.06, -0.03, 0.0, 0.03, 0.06)
# sums to zero and is orthogonal to LN_SHEETS, so the fit leaves it whole
RESIDUALS = (0.4, -0.8, 0.0, 0.8, -0.4)
DRIFT = (70.0, 101.5, 88.0, 95.0, 60.5)


def write_samples(root, order):
    """Sample folders from the known law, written in the given order of samples."""
    for index in order:
        folder = root / f"tt_sample_{index + 1}"
        folder.mkdir(parents=True)
        ends = INTERCEPT + SLOPE * LN_SHEETS[index] + RESIDUALS[index]
        folder.joinpath("command.log").write_text(
            f"code = {15 + index}\nppm_per_c = {DRIFT[index]!r}\nends_mv = {ends!r}\n"
            f"vmax_mv = 455.2\nvmin_mv = 452.9\nsheet_ohm_sq = {260.0 * math.exp(LN_SHEETS[index])!r}\n"
        )
    (root / "tt").mkdir()  # a nominal run's folder is no sample
    return root


@pytest.mark.parametrize("order", [range(5), reversed(range(5))], ids=["forward", "backward"])
def test_known_law(tmp_path, order):
    record = process_record.summary(process_record.sample_figures(write_samples(tmp_path, list(order))))
    assert record["ends_per_ln_r_mv"] == pytest.approx(SLOPE, rel=1e-6)
    assert record["parts"] == 5
    assert record["over_100"] == 1
    assert record["ppm_worst"] == 101.5 and record["worst_sample"] == 2
    assert record["ppm_mean"] == pytest.approx(83.0)
    spread = math.sqrt(sum((value - 83.0) ** 2 for value in DRIFT) / 4)
    assert record["ppm_sigma"] == pytest.approx(spread)
    assert record["ppm_mean_3sigma"] == pytest.approx(83.0 + 3 * spread)
    assert record["ends_mean_mv"] == pytest.approx(INTERCEPT)
    left = math.sqrt(sum(value**2 for value in RESIDUALS) / 3)
    assert record["ends_left_sigma_mv"] == pytest.approx(left, rel=1e-6)
    ends = [INTERCEPT + SLOPE * x + r for x, r in zip(LN_SHEETS, RESIDUALS, strict=True)]
    mean = sum(ends) / 5
    assert record["ends_sigma_mv"] == pytest.approx(math.sqrt(sum((e - mean) ** 2 for e in ends) / 4))
    assert -1 < record["correlation"] < -0.9
    assert record["sheet_sigma_pct"] == pytest.approx(100 * math.sqrt(sum(x**2 for x in LN_SHEETS) / 4), rel=1e-9)


def test_worst_of_equal_parts_in_both_orders(tmp_path):
    forward = process_record.summary(process_record.sample_figures(write_samples(tmp_path / "a", [0, 1, 2, 3, 4])))
    backward = process_record.summary(process_record.sample_figures(write_samples(tmp_path / "b", [4, 3, 2, 1, 0])))
    assert forward == backward


@pytest.mark.parametrize("name", ["missing", "garbled", "failed"])
def test_unreadable_runs_fail(name):
    with pytest.raises(process_record.RecordError):
        process_record.sample_figures(CASES / name)


def test_absent_folder_or_too_few_samples_fail(tmp_path):
    with pytest.raises(process_record.RecordError):
        process_record.sample_figures(tmp_path / "nokit")
    write_samples(tmp_path, [0, 1])
    with pytest.raises(process_record.RecordError):
        process_record.sample_figures(tmp_path)


def test_flat_sheet_fails():
    samples = [(index, {"ppm_per_c": 80.0, "ends_mv": float(index), "sheet_ohm_sq": 260.0}) for index in range(3)]
    with pytest.raises(process_record.RecordError):
        process_record.summary(samples)


def test_main_prints_and_refuses(tmp_path, capsys):
    assert process_record.main([str(write_samples(tmp_path, range(5)))]) == 0
    assert "-31.8 mV per unit of ln R" in capsys.readouterr().out
    assert process_record.main([str(CASES / "garbled")]) == 1


def test_sheet_from_the_lone_element():
    from iliref import bench_process, spice

    # 12965.65 Ohm read at the nominal sheet: 260 Ohm/sq from R x weff/leff, within its contacts' 0.3 %
    assert bench_process.sheet_ohm_sq(12965.65 * bench_process.SENSE_CURRENT) == pytest.approx(260.09, abs=0.01)
    with pytest.raises(spice.LogError):
        bench_process.sheet_ohm_sq(0.0)
    assert any("mm_ok=0" in line and " rppd " in line for line in bench_process.SENSE_LINES)

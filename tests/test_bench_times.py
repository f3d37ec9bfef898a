import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    for name, stamp in (("run.sp", start), ("cells.spice", start + 1), ("run.log", stop)):
        path = folder / name
        path.write_text("x\n")
        os.utime(path, (stamp, stamp))


def test_runs_timed_by_corner(tmp_path):
    make_run(tmp_path / "function" / "tt", 1000, 1012)
    make_run(tmp_path / "trim" / "slow_temp_27_vdd_1.2_sample_1", 1000, 1030)
    make_run(tmp_path / "trim" / "slow_temp_27_vdd_1.2_sample_2", 2000, 2010)
    make_run(tmp_path / "drift" / "fast", 1000, 1100)
    make_run(tmp_path / "startup" / "slow", 1000, 1040)
    make_run(tmp_path / "startup" / "slow_ramp_1u", 1000, 1050)
    table = bench_times.bench_times(tmp_path)
    assert table["function"]["tt"] == [pytest.approx(12)]
    assert sorted(table["trim"]["slow"]) == [pytest.approx(10), pytest.approx(30)]
    assert table["drift"]["fast"] == [pytest.approx(100)]
    assert sorted(table["startup"]["slow"]) == [pytest.approx(40), pytest.approx(50)]
    text = bench_times.markdown(table)
    assert "| trim |  | 2 runs, 20 s each, 30 s at most |  |" in text
    assert "| function | 12 s |  |  |" in text


def test_missing_or_empty_fails(tmp_path):
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path / "absent")
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)
    (tmp_path / "function" / "tt").mkdir(parents=True)
    (tmp_path / "function" / "tt" / "run.sp").write_text("x\n")
    with pytest.raises(bench_times.TimeError):
        bench_times.bench_times(tmp_path)

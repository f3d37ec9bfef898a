import importlib.util
import math
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"

_spec = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "tools" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)


# START-UP
def test_overshoot_of_known_curve():
    data = plots.read_columns(CASES / "startup_good.dat", 3, names=("time", "v(vref)", "v(vdd)"))
    figures = plots.startup_figures(data, "case")
    assert figures["end_mv"] == pytest.approx(400.0)
    assert figures["overshoot_mv"] == pytest.approx(200.0)
    assert figures["overshoot_pct"] == pytest.approx(50.0)
    assert figures["peak_us"] == pytest.approx(5.0)
    assert figures["settle_us"] == pytest.approx(8.0)


def test_startup_header_must_match():
    with pytest.raises(plots.DataError):
        plots.read_columns(CASES / "startup_good.dat", 3, names=("time", "v(vdd)", "v(vref)"))


def startup_runs(tmp_path):
    shutil.copytree(CASES / "startup_runs", tmp_path / "runs")
    return tmp_path / "runs"


def test_startup_at_both_ramps():
    ramps = plots.startup_data(CASES / "startup_runs", "tt")
    assert [folder.name for folder in (ramps["10u"]["folder"], ramps["1u"]["folder"])] == ["tt", "tt_ramp_1u"]
    slow, fast = ramps["10u"]["figures"], ramps["1u"]["figures"]
    assert (slow["overshoot_mv"], slow["peak_us"], slow["settle_us"]) == pytest.approx((200.0, 5.0, 8.0))
    assert (fast["overshoot_mv"], fast["peak_us"], fast["settle_us"]) == pytest.approx((40.0, 3.0, 5.0))
    assert fast["overshoot_pct"] == pytest.approx(10.0)
    assert fast["end_mv"] == pytest.approx(400.0)
    assert ramps["1u"]["conditions"] == (1.2, 27.0)


def test_missing_fast_ramp_fails(tmp_path):
    runs = startup_runs(tmp_path)
    shutil.rmtree(runs / "spec" / "startup" / "tt_ramp_1u")
    with pytest.raises(plots.DataError, match=r"0 folders for corner tt at the 1 us ramp.*folders of tt: tt\)"):
        plots.startup_folders(runs, "tt")


@pytest.mark.parametrize(("source", "extra", "ramp"), [("tt", "tt_temp_27", "10 us"), ("tt_ramp_1u", "tt_ramp_1u_vdd_1.2", "1 us")])
def test_two_folders_for_one_ramp_fail(tmp_path, source, extra, ramp):
    runs = startup_runs(tmp_path)
    bench_dir = runs / "spec" / "startup"
    shutil.copytree(bench_dir / source, bench_dir / extra)
    with pytest.raises(plots.DataError, match=f"2 folders for corner tt at the {ramp} ramp.*{extra}"):
        plots.startup_folders(runs, "tt")


def test_other_corners_and_ramps_are_no_candidates(tmp_path):
    runs = startup_runs(tmp_path)
    bench_dir = runs / "spec" / "startup"
    for name in ("ttx", "slow", "slow_ramp_1u", "tt_ramp_100u"):
        (bench_dir / name).mkdir()
    folders = plots.startup_folders(runs, "tt")
    assert {ramp: folder.name for ramp, folder in folders.items()} == {"10u": "tt", "1u": "tt_ramp_1u"}


def test_deck_ramp_must_match_folder(tmp_path):
    runs = startup_runs(tmp_path)
    bench_dir = runs / "spec" / "startup"
    shutil.copy(bench_dir / "tt" / "run.sp", bench_dir / "tt_ramp_1u" / "run.sp")
    with pytest.raises(plots.DataError, match="not 1 us"):
        plots.startup_data(runs, "tt")


def test_startup_log_must_agree_with_curve(tmp_path):
    runs = startup_runs(tmp_path)
    log = runs / "spec" / "startup" / "tt_ramp_1u" / "run.log"
    log.write_text(log.read_text().replace("overshoot_pct = 10", "overshoot_pct = 20"))
    with pytest.raises(plots.DataError, match="overshoot_pct"):
        plots.startup_data(runs, "tt")


def test_spice_number():
    assert plots.spice_number("1u", "case") == pytest.approx(1e-6)
    assert plots.spice_number("10U", "case") == pytest.approx(1e-5)
    assert plots.spice_number("2meg", "case") == pytest.approx(2e6)
    with pytest.raises(plots.DataError):
        plots.spice_number("1 us", "case")


# NOISE
def noise_curve():
    low = plots.read_columns(CASES / "noise_low.dat", 2)
    high = plots.read_columns(CASES / "noise_high.dat", 2)
    return plots.noise_curve(low, high, "case")


def test_integrated_noise_of_flicker_curve():
    # 1 uV/sqrt(Hz) at 1 Hz falling as 1/sqrt(f): the power over a band is 1e-12 ln(high/low)
    curve = noise_curve()
    low = plots.band_rms(curve[:, 0], curve[:, 1], 0.1, 10, "case")
    high = plots.band_rms(curve[:, 0], curve[:, 1], 10, 1e5, "case")
    assert low == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-6)
    assert high == pytest.approx(1e-6 * math.sqrt(math.log(1e4)), rel=1e-6)


def test_noise_spot_between_points():
    curve = noise_curve()
    log_density = [math.log(value) for value in curve[:, 1]]
    spot = math.exp(plots.log_interpolate(curve[:, 0], log_density, 1e3, "case"))
    assert spot == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-6)


def test_band_outside_curve_fails():
    curve = noise_curve()
    with pytest.raises(plots.DataError):
        plots.band_rms(curve[:, 0], curve[:, 1], 0.01, 10, "case")


def test_garbled_noise_fails():
    with pytest.raises(plots.DataError):
        plots.read_columns(CASES / "noise_garbled.dat", 2)


def test_bands_must_meet():
    low = plots.read_columns(CASES / "noise_low.dat", 2)
    high = plots.read_columns(CASES / "noise_high.dat", 2)
    with pytest.raises(plots.DataError):
        plots.noise_curve(low, high[1:], "case")


# SUPPLY REJECTION
def test_psrr_points():
    curve = plots.read_columns(CASES / "psrr.dat", 2)
    assert plots.log_interpolate(curve[:, 0], curve[:, 1], 10, "case") == pytest.approx(80.0)
    assert plots.log_interpolate(curve[:, 0], curve[:, 1], 1e4, "case") == pytest.approx(60.0)
    assert plots.log_interpolate(curve[:, 0], curve[:, 1], 1e6, "case") == pytest.approx(20.0)
    with pytest.raises(plots.DataError):
        plots.log_interpolate(curve[:, 0], curve[:, 1], 1e7, "case")


# CODES AND DRIFT
def test_code_table():
    readings = plots.read_codes(CASES / "codes_good.log")
    figures = plots.code_figures(readings)
    assert figures["span_mv"] == pytest.approx(77.5)
    assert figures["step_min_mv"] == pytest.approx(2.5)
    assert figures["step_max_mv"] == pytest.approx(2.5)
    assert plots.read_figures(CASES / "codes_good.log")["target_mv"] == 426


@pytest.mark.parametrize("name", ["codes_missing.log", "codes_garbled.log"])
def test_bad_code_table_fails(name):
    with pytest.raises(plots.DataError):
        plots.read_codes(CASES / name)


def test_drift_curve_ends():
    figures = plots.drift_figures(plots.read_drift_csv(CASES / "drift_good.csv"))
    assert figures["ends_mv"] == pytest.approx(-0.6)
    assert figures["vmax_mv"] == pytest.approx(426.0)


def test_garbled_drift_fails():
    with pytest.raises(plots.DataError):
        plots.read_drift_csv(CASES / "drift_garbled.csv")


# RUN FOLDERS
def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.DataError):
        plots.run_folder(tmp_path, "noise", "tt")
    (tmp_path / "spec" / "codes" / "tt_temp_27_vdd_1.2").mkdir(parents=True)
    assert plots.run_folder(tmp_path, "codes", "tt").name == "tt_temp_27_vdd_1.2"
    with pytest.raises(plots.DataError):
        plots.run_folder(tmp_path, "codes", "slow")


def test_missing_file_fails(tmp_path):
    with pytest.raises(plots.DataError):
        plots.read_columns(tmp_path / "psrr.dat", 2)


def test_main_exits_non_zero_on_missing_runs(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent"), "--figures", str(tmp_path / "figures.txt")]) == 1
    assert "datasheet_plots:" in capsys.readouterr().err
    assert not (tmp_path / "figures.txt").exists()


def test_printed_figure_must_agree():
    with pytest.raises(plots.DataError):
        plots.agree(2 * 0.3018, 0.3018, "noise_high_uv", "case", plots.NOISE_TOLERANCE)
    plots.agree(0.3019, 0.3018, "noise_high_uv", "case", plots.NOISE_TOLERANCE)


def test_log_with_ngspice_error_fails():
    with pytest.raises(plots.DataError):
        plots.read_figures(CASES / "noise_error.log")

import math
import shutil
from pathlib import Path

import pytest

from iliref import model, model_runs, spice
from iliref.bench_model import temp_error_mv
from iliref.model_fit import T0_K, thermal_voltage

CASES = Path(__file__).parent / "cases"


def ideal_parameters():
    """Matched units, no op-amp error, no curvature network, one law for every DTMOST."""
    params = {"law_span": 50.0, "line_per_v": 0.0, "line_vdd_v": 1.2, "rppd_tc1_per_k": 0.0,
              "rppd_tc2_per_k2": 0.0, "base_tc1_per_k": 0.0, "base_tc2_per_k2": 0.0,
              "unit_tc1_per_k": 0.0, "unit_tc2_per_k2": 0.0}
    for kind, iref in (("d1", 0.8e-6), ("d2", 0.8e-6), ("d3", 0.8e-6)):
        params.update({f"{kind}_a_v": 0.55, f"{kind}_b_v_per_k": -9.0e-4, f"{kind}_c_v_per_k": 0.0,
                       f"{kind}_n": 1.2, f"{kind}_n_per_k": 0.0, f"{kind}_k": 0.0, f"{kind}_k_per_k": 0.0,
                       f"{kind}_iref_a": iref})
    for name, ohms in (("r1", 180e3), ("r2", 90e3), ("rp", 26e3)):
        params.update({f"{name}_fixed_ohm": ohms, f"{name}_base_ohm": 0.0, f"{name}_unit_ohm": 0.0})
    params.update({"r3a_ohm": 1e15, "r3b_ohm": 0.5e15, "rout_ohm": 200e3})
    for name in ("mb", "mc", "mr"):
        params.update({name: 1.0, f"{name}_per_k": 0.0, f"{name}_per_k2": 0.0})
    params.update({"voff_v": 0.0, "voff_v_per_k": 0.0, "voff_v_per_k2": 0.0})
    return params


# CORE EQUATIONS
def test_solve_gives_the_core_equations():
    params = ideal_parameters()
    for temp_c in (-40.0, 27.0, 105.0):
        temp_k = temp_c + 273.15
        ptat = 1.2 * thermal_voltage(temp_k) * math.log(4)
        id1 = ptat / (2 * 26e3)
        va = 0.55 - 9.0e-4 * temp_k + 1.2 * thermal_voltage(temp_k) * math.log(id1 / (0.8e-6 * temp_k / T0_K))
        expected = 200e3 / 180e3 * (va + 180e3 / (2 * 26e3) * ptat)
        internals = {}
        assert model.solve(params, 16, temp_c, 1.2, internals) == pytest.approx(expected, rel=1e-6)
        assert internals["id2"] == pytest.approx(id1 / 4, rel=1e-6)


def test_solve_follows_gain_and_line():
    params = ideal_parameters()
    base = model.solve(params, 16, 27.0, 1.2)
    params["rout_ohm"] = 400e3
    assert model.solve(params, 16, 27.0, 1.2) == pytest.approx(2 * base, rel=1e-9)
    params["line_per_v"] = 0.01
    assert model.solve(params, 16, 27.0, 1.3) == pytest.approx(2 * base * 1.001, rel=1e-9)


def test_solve_without_operating_point():
    params = ideal_parameters()
    params["rp_fixed_ohm"] = 1e12  # no PTAT current anywhere in the bracket
    assert model.solve(params, 16, 27.0, 1.2) is None


def test_trim_code_moves_output_down():
    params = ideal_parameters()
    params.update({"r1_unit_ohm": 1170.0, "r2_unit_ohm": 585.0, "rp_unit_ohm": 135.0})
    readings = [model.solve(params, code, 27.0, 1.2) for code in (0, 16, 31)]
    assert readings[0] > readings[1] > readings[2]


# COMPILED MODEL AGAINST THE EQUATIONS
def test_verilog_a_matches_equations(tmp_path):
    osdi = model.compile_model(target=tmp_path / "iliref.osdi")
    params = ideal_parameters()
    params.update({"r1_unit_ohm": 1170.0, "r2_unit_ohm": 585.0, "rp_unit_ohm": 135.0, "r3a_ohm": 120e3,
                   "r3b_ohm": 60e3, "d3_n": 1.45, "d3_k": 0.16, "d1_k": 0.12, "voff_v": -3e-5,
                   "mb": 1.001, "line_per_v": 2e-4, "law_span": 2.0})
    reads = [spice.Read(code, temp_c, vdd) for code in (0, 21) for temp_c in (-40, 105) for vdd in (1.05, 1.32)]
    compiled = model.run_model(params, reads, tmp_path, "check", osdi=osdi)
    for read, value_mv in zip(reads, compiled):
        assert value_mv == pytest.approx(1000 * model.solve(params, read.code, read.temp_c, read.vdd), abs=1e-4)


# LOGS
def test_model_reads_parse():
    text = "model_0 = 4.2512345678e-01\nmodel_1 = 4.1e-01\nreads_done = 2\n"
    assert model.parse_model_reads(text, 2) == [pytest.approx(425.12345678), pytest.approx(410.0)]


@pytest.mark.parametrize("text", [
    "model_0 = 4.25e-01\n",
    "model_0 = 4.25e-01\nmodel_1 = nan\n",
    "model_0 = 4.25e-01\nmodel_1 = 0.0\n",
    "model_0 = 4.25e-01\nmodel_0 = 4.25e-01\nmodel_1 = 4.2e-01\n",
    "model_0 = 4.25e-01\nError: unknown model\nmodel_1 = 4.2e-01\n",
])
def test_model_reads_bad_log_fails(text):
    with pytest.raises(spice.BenchError):
        model.parse_model_reads(text, 2)


def test_printed_values():
    text = "Doing analysis\nd1_hi_0 = 0.3139\nd1_lo_0 = 0.2813\n"
    assert model_runs.printed_values(text, ["d1_hi_0", "d1_lo_0"]) == {"d1_hi_0": 0.3139, "d1_lo_0": 0.2813}
    with pytest.raises(spice.LogError):
        model_runs.printed_values(text, ["d1_hi_0", "d1_mid_0"])
    with pytest.raises(spice.LogError):
        model_runs.printed_values(text + "d1_hi_0 = 0.3\n", ["d1_hi_0"])
    with pytest.raises(spice.LogError):
        model_runs.printed_values("d1_hi_0 = volts\n", ["d1_hi_0"])


def test_probes_parse():
    text = (CASES / "ngspice_probes.log").read_text()
    values = spice.parse_probes(text, 2, ["xdut.a", "vdd"])
    assert values == {"xdut.a": [0.2833, 0.2622], "vdd": [1.19979, 1.19977]}
    with pytest.raises(spice.LogError):
        spice.parse_probes(text, 2, ["xdut.a", "vdd", "xdut.c"])
    with pytest.raises(spice.LogError):
        spice.parse_probes(text, 1, ["xdut.a", "vdd"])


# AGREEMENT FIGURE
def test_temp_error_takes_largest_either_sign():
    assert temp_error_mv([425.0, 424.0, 423.0], [425.5, 424.0, 421.8]) == pytest.approx(1.2)
    assert temp_error_mv([425.5, 424.0, 421.8], [425.0, 424.0, 423.0]) == pytest.approx(1.2)
    with pytest.raises(ValueError):
        temp_error_mv([425.0], [425.0, 424.0])
    with pytest.raises(ValueError):
        temp_error_mv([], [])


def test_openvaf_is_present():
    assert shutil.which("openvaf"), "the model cannot be compiled without openvaf"

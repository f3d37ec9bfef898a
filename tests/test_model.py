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
    params.update({f"{name}_leak{bit}_a": 0.0 for name in ("r1", "r2", "rp") for bit in (1, 2, 3, 4)})
    params.update({"leak_per_k": 0.0, "leak_per_k2": 0.0, "leak_per_v": 0.0, "leak_per_v2": 0.0,
                   "leak_per_kv": 0.0, "leak_vdd_v": 1.2})
    return params


def leaking_parameters():
    params = ideal_parameters()
    params.update({"r1_unit_ohm": 1170.0, "r2_unit_ohm": 585.0, "rp_unit_ohm": 135.0})
    for name, scale in (("r1", 1.0), ("r2", 2.0), ("rp", 8.6)):
        params.update({f"{name}_leak{bit}_a": scale * current
                       for bit, current in zip((1, 2, 3, 4), (60e-9, 60e-9, 34e-9, 17e-9))})
    params.update({"leak_per_k": 6e-3, "leak_per_k2": -1.1e-5, "leak_per_v": 5.3, "leak_per_v2": -2.0,
                   "leak_per_kv": 4e-3})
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


def test_ladder_lift():
    params = leaking_parameters()
    # code 4: the bit-4 and bit-3 switches are on above the 4 units of bit 2
    expected = 135.0 * 4 * (8.6 * 17e-9 + 8.6 * 34e-9)
    assert model.ladder_lift(params, "rp", 4, 27.0, 1.2) == pytest.approx(expected, rel=1e-12)
    assert model.ladder_lift(params, "rp", 4, 27.0, 1.32) == pytest.approx(
        expected * math.exp(5.3 * 0.12 - 2.0 * 0.12**2), rel=1e-9)
    assert model.ladder_lift(params, "rp", 4, 105.0, 1.2) == pytest.approx(
        expected * math.exp(6e-3 * 78 - 1.1e-5 * 78**2), rel=1e-9)
    for code in (0, 16, 31):
        assert model.ladder_lift(params, "rp", code, 105.0, 1.32) == 0.0


def test_lift_of_lp_takes_from_the_ptat_drop():
    params = ideal_parameters()
    params.update({"rp_unit_ohm": 135.0, "rp_leak4_a": 100e-9})
    lift = 135.0 * 8 * 100e-9  # code 8: the bit-4 switch is on above 8 units
    temp_k = 27.0 + 273.15
    ptat = 1.2 * thermal_voltage(temp_k) * math.log(4)
    rp = 26e3 + 8 * 135.0
    id1 = (ptat - lift) / (2 * rp)
    va = 0.55 - 9.0e-4 * temp_k + 1.2 * thermal_voltage(temp_k) * math.log(id1 / 0.8e-6)
    expected = 200e3 / 180e3 * (va + 180e3 * id1)
    assert model.solve(params, 8, 27.0, 1.2) == pytest.approx(expected, rel=1e-6)


def test_trim_code_moves_output_down():
    params = ideal_parameters()
    params.update({"r1_unit_ohm": 1170.0, "r2_unit_ohm": 585.0, "rp_unit_ohm": 135.0})
    readings = [model.solve(params, code, 27.0, 1.2) for code in (0, 16, 31)]
    assert readings[0] > readings[1] > readings[2]


# COMPILED MODEL AGAINST THE EQUATIONS
def test_verilog_a_matches_equations(tmp_path):
    osdi = model.compile_model(target=tmp_path / "iliref.osdi")
    params = leaking_parameters()
    params.update({"r3a_ohm": 120e3, "r3b_ohm": 60e3, "d3_n": 1.45, "d3_k": 0.16, "d1_k": 0.12, "voff_v": -3e-5,
                   "mb": 1.001, "line_per_v": 2e-4, "law_span": 2.0, "unit_tc1_per_k": 1.7e-4})
    reads = [spice.Read(code, temp_c, vdd) for code in (0, 4, 21) for temp_c in (-40, 105) for vdd in (1.05, 1.32)]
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


# LEAKAGE RUN
def fake_bench(tmp_path, vdd):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* empty\n")
    return spice.Bench(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", "fast", vdd, 105.0)


def ladder_log(vdds, skip=None):
    # every ladder 1 kOhm a code plus 10 Ohm, its top lifted by 1 uV a code
    lines = []
    for code in model_runs.LEAK_CODES:
        for t in range(len(model_runs.BLOCK_TEMPS_C)):
            for v in range(len(vdds)):
                for net, volts in model_runs.LADDER_EXCITE_V.items():
                    ohms, lift = 10.0 + 1e3 * code, 1e-6 * code
                    for level, applied in (("zero", 0.0), ("on", volts)):
                        name = f"{net}_{level}_{code}_{t}_{v}"
                        if name != skip:
                            lines.append(f"{name} = {(applied - lift) / ohms:.12e}")
    return "\n".join(lines) + "\n"


def test_leakage_run_reads_ladders(tmp_path):
    bench = fake_bench(tmp_path, 1.32)
    vdds = model_runs.leakage_vdds(bench.vdd)
    assert vdds == [1.05, 1.2, 1.32]
    result = model_runs.run_leakage(bench, runner=lambda deck, work_dir, name: ladder_log(vdds))
    assert result["codes"] == list(model_runs.LEAK_CODES)
    assert result["ladders"]["rp"]["lift"][27][4][2] == pytest.approx(27e-6, rel=1e-9)
    assert result["ladders"]["r1"]["ohm"][4][0][0] == pytest.approx(4010.0, rel=1e-9)
    assert model_runs.leakage_vdds(1.1) == [1.05, 1.1, 1.2, 1.32]


def test_leakage_run_with_a_line_missing_fails(tmp_path):
    bench = fake_bench(tmp_path, 1.2)
    vdds = model_runs.leakage_vdds(bench.vdd)
    with pytest.raises(spice.LogError):
        model_runs.run_leakage(bench, runner=lambda deck, work_dir, name: ladder_log(vdds, skip="lp_zero_4_2_1"))


def test_leakage_deck_sets_codes_and_supplies():
    deck = model_runs.leakage_deck("header.spice", "cells.spice", [1.05, 1.2, 1.32])
    assert deck.count("alter vdd dc = 1.32") == len(model_runs.BLOCK_TEMPS_C)
    assert deck.count("\nop\n") == 2 * len(model_runs.LEAK_CODES) * 3 * len(model_runs.BLOCK_TEMPS_C)
    assert "alter vt2 dc = 1.05" in deck and "set num_threads=1" in deck

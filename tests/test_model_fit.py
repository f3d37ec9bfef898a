import math

import numpy as np
import pytest

from iliref import model_fit
from iliref.model_fit import KELVIN, T0_K, FitError

TEMPS_C = [-40, -20, 0, 27, 50, 80, 105]
LAW = {"a_v": 0.60, "b_v_per_k": -4.0e-4, "c_v_per_k": -5.0e-4, "n": 1.30, "n_per_k": 2.0e-4,
       "k": 0.12, "k_per_k": -1.0e-4, "iref_a": 0.8e-6}


def law_voltages(law, ratio=2.0):
    temps_k = np.asarray(TEMPS_C) + KELVIN
    return {
        level: list(model_fit.dtmost_voltage(law, law["iref_a"] * factor * temps_k / T0_K, TEMPS_C))
        for level, factor in (("hi", ratio), ("mid", 1.0), ("lo", 1.0 / ratio))
    }


# DTMOST LAW
def test_dtmost_law_recovered():
    fitted, worst = model_fit.fit_dtmost(TEMPS_C, law_voltages(LAW), LAW["iref_a"], 2.0)
    assert worst < 1e-9
    for key, value in LAW.items():
        assert fitted[key] == pytest.approx(value, rel=1e-6, abs=1e-12)


def test_dtmost_wrong_current_ratio_moves_slope_factor():
    # Readings taken at 4:1 steps but fitted as 2:1 give twice the slope factor.
    fitted, _ = model_fit.fit_dtmost(TEMPS_C, law_voltages(LAW, ratio=4.0), LAW["iref_a"], 2.0)
    assert fitted["n"] == pytest.approx(2 * LAW["n"], rel=1e-6)


def test_dtmost_level_at_27c():
    fitted, _ = model_fit.fit_dtmost(TEMPS_C, law_voltages(LAW), LAW["iref_a"], 2.0)
    level = model_fit.dtmost_voltage(fitted, LAW["iref_a"], [27.0])[0]
    expected = LAW["a_v"] + LAW["b_v_per_k"] * T0_K
    assert level == pytest.approx(expected, abs=1e-9)


def test_dtmost_straight_beyond_span():
    temps = [27.0]
    inside = model_fit.dtmost_voltage(LAW, LAW["iref_a"] * math.exp(model_fit.LAW_SPAN), temps)[0]
    beyond = model_fit.dtmost_voltage(LAW, LAW["iref_a"] * math.exp(model_fit.LAW_SPAN + 1), temps)[0]
    ut = model_fit.thermal_voltage(T0_K)
    slope = LAW["n"] + 2 * LAW["k"] * model_fit.LAW_SPAN
    assert beyond - inside == pytest.approx(ut * slope, rel=1e-9)


def test_dtmost_swapped_currents_fail():
    voltages = law_voltages(LAW)
    voltages["hi"], voltages["lo"] = voltages["lo"], voltages["hi"]
    with pytest.raises(FitError):
        model_fit.fit_dtmost(TEMPS_C, voltages, LAW["iref_a"], 2.0)


@pytest.mark.parametrize("damage", ["nan", "short", "text", "missing"])
def test_dtmost_bad_input_fails(damage):
    voltages = law_voltages(LAW)
    if damage == "nan":
        voltages["mid"][3] = float("nan")
    elif damage == "short":
        voltages["lo"] = voltages["lo"][:-1]
    elif damage == "text":
        voltages["hi"][0] = "0.3 V"
    else:
        del voltages["mid"]
    with pytest.raises(FitError):
        model_fit.fit_dtmost(TEMPS_C, voltages, LAW["iref_a"], 2.0)


# RESISTORS
def test_resistor_temperature_law_recovered():
    delta = np.asarray(TEMPS_C, dtype=float) - 27.0
    ohms = 120e3 * (1 + 1.7e-4 * delta + 3.0e-7 * delta**2)
    (r27, tc1, tc2), worst = model_fit.fit_resistor(TEMPS_C, ohms, "R3")
    assert r27 == pytest.approx(120e3, rel=1e-9)
    assert tc1 == pytest.approx(1.7e-4, rel=1e-6)
    assert tc2 == pytest.approx(3.0e-7, rel=1e-6)
    assert worst < 1e-12


def test_ladder_law_and_wrong_segment():
    codes = [0, 1, 2, 4, 8, 16, 31]
    good = [50 + 1200 * code for code in codes]
    (base, unit), worst = model_fit.fit_ladder(codes, good, "R1")
    assert (base, unit) == (pytest.approx(50), pytest.approx(1200))
    assert worst < 1e-9

    # the 16-unit segment drawn with 8 units
    wrong = [50 + 1200 * (code - 8 * ((code >> 4) & 1)) for code in codes]
    _, worst = model_fit.fit_ladder(codes, wrong, "R1")
    assert worst > 1.0


def test_ladder_falling_with_code_fails():
    with pytest.raises(FitError):
        model_fit.fit_ladder([0, 16, 31], [3000, 2000, 1000], "RP")


def test_line_sensitivity():
    # 0.2 mV/V about 426 mV
    fraction = model_fit.fit_line([1.05, 1.2, 1.32], [426.0 - 0.03, 426.0, 426.0 + 0.024], 1.2)
    assert fraction == pytest.approx(0.2e-3 / 0.426, rel=1e-6)
    assert model_fit.fit_line([1.32, 1.2], [426.0 + 0.024, 426.0], 1.2) == pytest.approx(fraction, rel=1e-6)


def test_quadratic_needs_three_points():
    with pytest.raises(FitError):
        model_fit.fit_quadratic([27, 105], [1.0, 2.0], "op-amp input error")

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


# SWITCH GATE CURRENT
LEAK_TEMPS_C = [-40, -5, 27, 65, 105]
LEAK_VDDS = [1.05, 1.2, 1.32]
LEAK_CODES = [0, 4, 8, 15, 16, 23, 27, 29, 31]
LEAK_LAW = {"leak_per_k": 6.0e-3, "leak_per_k2": -1.1e-5, "leak_per_v": 5.3, "leak_per_v2": -2.0,
            "leak_per_kv": 4.0e-3}
LEAK_CURRENTS = {"r1": (6.0e-9, 6.0e-9, 3.4e-9, 1.9e-9), "rp": (52e-9, 52e-9, 30e-9, 15e-9)}
LEAK_UNITS = {"r1": 1172.0, "rp": 137.7}


def leakage_ladders(currents=LEAK_CURRENTS):
    delta_t, delta_v = np.meshgrid(np.asarray(LEAK_TEMPS_C) - 27.0, np.asarray(LEAK_VDDS) - 1.2, indexing="ij")
    law = np.exp(LEAK_LAW["leak_per_k"] * delta_t + LEAK_LAW["leak_per_k2"] * delta_t**2
                 + LEAK_LAW["leak_per_v"] * delta_v + LEAK_LAW["leak_per_v2"] * delta_v**2
                 + LEAK_LAW["leak_per_kv"] * delta_t * delta_v)
    ladders = {}
    for name, per_bit in currents.items():
        unit = LEAK_UNITS[name] * (1 + 1.7e-4 * delta_t)
        lift = {code: (law * unit * sum(i * model_fit.lower_units(code, bit)
                                         for i, bit in zip(per_bit, model_fit.LEAK_BITS))).tolist()
                for code in LEAK_CODES}
        ladders[name] = {"lift": lift, "unit_ohm": unit.tolist()}
    return ladders


def test_lower_units():
    # code 4: bits 4, 3, 1 and 0 on; bits 4 and 3 see the 4 units of bit 2 under them
    assert [model_fit.lower_units(4, bit) for bit in (1, 2, 3, 4)] == [0, 0, 4, 4]
    assert [model_fit.lower_units(27, bit) for bit in (1, 2, 3, 4)] == [0, 3, 0, 0]
    assert [model_fit.lower_units(31, bit) for bit in (1, 2, 3, 4)] == [0, 0, 0, 0]


def test_leakage_law_recovered():
    card, worst = model_fit.fit_leakage(LEAK_TEMPS_C, LEAK_VDDS, LEAK_CODES, leakage_ladders(), 1.2)
    assert worst < 1e-12
    for name, per_bit in LEAK_CURRENTS.items():
        for current, bit in zip(per_bit, model_fit.LEAK_BITS):
            assert card[f"{name}_leak{bit}_a"] == pytest.approx(current, rel=1e-6)
    for key, value in LEAK_LAW.items():
        assert card[key] == pytest.approx(value, rel=1e-6)
    assert card["leak_vdd_v"] == 1.2


def test_leakage_doubled_ladder_doubles_its_currents():
    doubled = {"r1": LEAK_CURRENTS["r1"], "rp": tuple(2 * i for i in LEAK_CURRENTS["rp"])}
    card, _ = model_fit.fit_leakage(LEAK_TEMPS_C, LEAK_VDDS, LEAK_CODES, leakage_ladders(doubled), 1.2)
    assert card["rp_leak4_a"] == pytest.approx(2 * LEAK_CURRENTS["rp"][3], rel=1e-6)
    assert card["r1_leak4_a"] == pytest.approx(LEAK_CURRENTS["r1"][3], rel=1e-6)
    assert card["leak_per_v"] == pytest.approx(LEAK_LAW["leak_per_v"], rel=1e-6)


def test_leakage_bit_order_shows_in_the_error():
    # lifts read with bits 3 and 4 swapped no longer follow the ladder
    swapped = leakage_ladders()
    for data in swapped.values():
        data["lift"][8], data["lift"][16] = data["lift"][16], data["lift"][8]
    _, worst = model_fit.fit_leakage(LEAK_TEMPS_C, LEAK_VDDS, LEAK_CODES, swapped, 1.2)
    largest = max(abs(value) for row in swapped["rp"]["lift"][16] for value in row)
    assert worst > 0.3 * largest


@pytest.mark.parametrize("damage", ["nan", "missing_code", "text", "short_row", "zero_unit", "no_lift",
                                    "few_codes", "bad_code"])
def test_leakage_bad_input_fails(damage):
    ladders = leakage_ladders()
    codes = list(LEAK_CODES)
    if damage == "nan":
        ladders["rp"]["lift"][4][2][1] = float("nan")
    elif damage == "missing_code":
        del ladders["r1"]["lift"][27]
    elif damage == "text":
        ladders["rp"]["lift"][23][0][0] = "20 uV"
    elif damage == "short_row":
        ladders["rp"]["unit_ohm"][3] = ladders["rp"]["unit_ohm"][3][:2]
    elif damage == "zero_unit":
        ladders["r1"]["unit_ohm"][0][0] = 0.0
    elif damage == "no_lift":
        del ladders["r1"]["lift"]
    elif damage == "few_codes":
        codes = [0, 4, 16, 31]  # bits 1 and 2 are never on above a lower unit
    else:
        codes[0] = 32
    with pytest.raises(FitError):
        model_fit.fit_leakage(LEAK_TEMPS_C, LEAK_VDDS, codes, ladders, 1.2)


def test_thevenin_of_a_ladder():
    # 4 kOhm with its top lifted by 20 uV, read at 0 V and 30 mV
    ohms, lift = model_fit.thevenin(0.03, -20e-6 / 4e3, (0.03 - 20e-6) / 4e3, "l1")
    assert ohms == pytest.approx(4e3, rel=1e-9)
    assert lift == pytest.approx(20e-6, rel=1e-9)
    with pytest.raises(FitError):
        model_fit.thevenin(0.03, (0.03 - 20e-6) / 4e3, -20e-6 / 4e3, "l1")
    with pytest.raises(FitError):
        model_fit.thevenin(0.03, float("nan"), 7.5e-6, "l1")

import numpy as np
import pytest

from iliref import model_records


def fitted_cards():
    # two parameters that move together, one that stays
    rng = np.random.default_rng(7)
    cards = []
    for _ in range(12):
        shift = rng.standard_normal()
        cards.append({"a_v": 0.3 + 1e-3 * shift, "b_v_per_k": -1e-5 * shift, "rout_ohm": 192e3})
    return cards


def test_draws_keep_correlation_and_spread():
    keys, deviations = model_records.card_deviations(fitted_cards())
    nominal = {"a_v": 0.31, "b_v_per_k": 0.0, "rout_ohm": 190e3}
    cards = model_records.draw_cards(nominal, keys, deviations, 4000)
    a = np.asarray([card["a_v"] for card in cards])
    b = np.asarray([card["b_v_per_k"] for card in cards])
    fitted_sigma = np.std([card["a_v"] for card in fitted_cards()], ddof=1)
    assert np.mean(a) == pytest.approx(0.31, abs=1e-4)
    assert np.std(a) == pytest.approx(fitted_sigma, rel=0.05)
    assert np.corrcoef(a, b)[0, 1] == pytest.approx(-1.0, abs=1e-9)
    assert {card["rout_ohm"] for card in cards} == {190e3}


def test_draws_repeat_with_the_seed():
    keys, deviations = model_records.card_deviations(fitted_cards())
    nominal = {"a_v": 0.31, "b_v_per_k": 0.0, "rout_ohm": 190e3}
    first = model_records.draw_cards(nominal, keys, deviations, 5)
    assert first == model_records.draw_cards(nominal, keys, deviations, 5)
    assert first != model_records.draw_cards(nominal, keys, deviations, 5, seed=1)


def test_bad_cards_fail():
    cards = fitted_cards()
    with pytest.raises(ValueError):
        model_records.card_deviations(cards[:2])
    broken = [dict(card) for card in cards]
    del broken[4]["rout_ohm"]
    with pytest.raises(ValueError):
        model_records.card_deviations(broken)
    broken = [dict(card) for card in cards]
    broken[1]["a_v"] = float("nan")
    with pytest.raises(ValueError):
        model_records.card_deviations(broken)
    keys, deviations = model_records.card_deviations(cards)
    with pytest.raises(ValueError):
        model_records.draw_cards({"a_v": 0.3}, keys, deviations, 1)


def test_grid_summary():
    grid = {}
    for code in range(32):
        for vdd in model_records.GRID_VDDS:
            for temp in model_records.GRID_TEMPS_C:
                bow = -0.001 * (temp - 30) ** 2
                grid[(code, vdd, temp)] = 480 - 3.5 * code + 0.2 * (vdd - 1.2) + bow
    summary = model_records.summarise_grid(grid)
    assert summary["code0_mv"] == pytest.approx(480 + -0.001 * 9)
    assert summary["step_min_mv"] == pytest.approx(3.5)
    assert summary["step_max_mv"] == pytest.approx(3.5)
    assert summary["line_max_mv"] == pytest.approx(0.2 * 0.27)
    assert summary["temp_span_max_mv"] == pytest.approx(0.001 * 75**2)


def test_mismatch_summary_counts_misses():
    results = [
        {"landed": True, "code": 15, "error_mv": 0.5, "ppm_per_c": 80.0},
        {"landed": True, "code": 18, "error_mv": -1.0, "ppm_per_c": 104.0},
        {"landed": False, "code": None, "error_mv": None, "ppm_per_c": None},
    ]
    summary = model_records.summarise_mismatch(results)
    assert summary["samples"] == 3
    assert summary["landed"] == 2
    assert summary["codes"] == (15, 18)
    assert summary["over_100"] == 1
    assert summary["drift_max"] == pytest.approx(104.0)

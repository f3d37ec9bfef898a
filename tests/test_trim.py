import math
from pathlib import Path

import numpy as np
import pytest

from iliref.trim import (
    BadReading,
    MissingReading,
    NoSlope,
    TargetFileError,
    TargetOutOfRange,
    WrongSlope,
    read_target_mv,
    trim,
)

CASES = Path(__file__).parent / "cases"
UT_MV = 25.852  # kT/q at 27 C
CODES = range(32)


# KNOWN LADDERS
def linear_ladder(code):
    return 463.0 - 2.7 * code


def inverse_ladder(code, v0_mv=420.0, gain=0.95, slope_factor=1.3):
    ratio = 1 + 0.0065 * (code - 16)
    return v0_mv / ratio - gain * slope_factor * UT_MV * math.log(ratio)


def gain_trim_ladder(code, va_mv=286.0, ptat_mv=143.0, gain=1.065, slope_factor=1.18):
    # R1 and R2 step by 0.65% a code and RP by 0.52%, as the ladders are built
    r_ratio = 1 + 0.0065 * (code - 16)
    p_ratio = 1 + 0.0052 * (code - 16)
    return (gain * (va_mv / r_ratio + ptat_mv / p_ratio)
            - gain / r_ratio * slope_factor * UT_MV * math.log(p_ratio))


def rising_ladder(code):
    return 380.0 + 2.7 * code


def brute_force(ladder, target_mv):
    return min(CODES, key=lambda code: abs(ladder(code) - target_mv))


class LadderReader:
    def __init__(self, ladder):
        self.ladder = ladder
        self.batches = []

    def __call__(self, codes):
        self.batches.append(list(codes))
        return [self.ladder(code) for code in codes]


def targets_across(ladder, count=241):
    # The fitted law misses the ends by about 0.13 of a step, so stay 0.3 step inside the tolerance.
    return np.linspace(ladder(31) - 0.3 * (ladder(30) - ladder(31)),
                       ladder(0) + 0.3 * (ladder(0) - ladder(1)), count)


# LANDING
@pytest.mark.parametrize("ladder, law", [(linear_ladder, "linear"), (inverse_ladder, "inverse"),
                                         (gain_trim_ladder, "inverse")])
def test_lands_on_brute_force_code(ladder, law):
    for target_mv in targets_across(ladder):
        reader = LadderReader(ladder)
        result = trim(reader, float(target_mv), law=law)
        expected = brute_force(ladder, target_mv)
        assert result.code == expected, f"target {target_mv}"
        assert result.vref_mv == ladder(expected)
        assert result.error_mv == pytest.approx(ladder(expected) - target_mv)
        assert result.target_mv == target_mv
        assert len(reader.batches) == 2


@pytest.mark.parametrize("code", [0, 1, 4, 12, 16, 20, 27, 30, 31])
@pytest.mark.parametrize("offset_steps", [-0.3, 0.0, 0.3])
def test_exact_code_far_from_first_codes(code, offset_steps):
    step_mv = inverse_ladder(15) - inverse_ladder(16)
    target_mv = inverse_ladder(code) + offset_steps * step_mv
    assert brute_force(inverse_ladder, target_mv) == code
    reader = LadderReader(inverse_ladder)
    result = trim(reader, target_mv)
    assert result.code == code
    assert reader.batches[0] == [8, 24]
    assert code in reader.batches[1]
    assert reader.batches[1] == [c for c in (code - 1, code, code + 1) if 0 <= c <= 31]


def test_inverse_law_predicts_within_a_third_of_a_step():
    for code in CODES:
        result = trim(LadderReader(inverse_ladder), inverse_ladder(code))
        assert abs(result.predicted_code - code) < 0.3


@pytest.mark.parametrize("ladder, law", [(linear_ladder, "linear"), (inverse_ladder, "inverse")])
def test_first_codes_in_either_order(ladder, law):
    for target_mv in targets_across(ladder, 61):
        forward = trim(LadderReader(ladder), float(target_mv), first_codes=(8, 24), law=law)
        backward = trim(LadderReader(ladder), float(target_mv), first_codes=(24, 8), law=law)
        assert forward == backward


def test_other_first_codes():
    for code in CODES:
        result = trim(LadderReader(inverse_ladder), inverse_ladder(code), first_codes=(2, 29))
        assert result.code == code


def test_result_lists_every_reading():
    reader = LadderReader(linear_ladder)
    result = trim(reader, linear_ladder(13) + 0.2, law="linear")
    assert result.code == 13
    assert result.readings == {code: linear_ladder(code) for code in (8, 12, 13, 14, 24)}


def test_string_readings_are_parsed():
    result = trim(lambda codes: [f"{linear_ladder(code):.4f}" for code in codes],
                  linear_ladder(20), law="linear")
    assert result.code == 20


# RANGE
@pytest.mark.parametrize("ladder, law", [(linear_ladder, "linear"), (inverse_ladder, "inverse")])
def test_target_above_code_0(ladder, law):
    step_mv = ladder(0) - ladder(1)
    assert trim(LadderReader(ladder), ladder(0) + 0.3 * step_mv, law=law).code == 0
    for beyond_mv in (0.7 * step_mv, 5.0, 40.0):
        with pytest.raises(TargetOutOfRange):
            trim(LadderReader(ladder), ladder(0) + beyond_mv, law=law)


@pytest.mark.parametrize("ladder, law", [(linear_ladder, "linear"), (inverse_ladder, "inverse")])
def test_target_below_code_31(ladder, law):
    step_mv = ladder(30) - ladder(31)
    assert trim(LadderReader(ladder), ladder(31) - 0.3 * step_mv, law=law).code == 31
    for beyond_mv in (0.7 * step_mv, 5.0, 40.0):
        with pytest.raises(TargetOutOfRange):
            trim(LadderReader(ladder), ladder(31) - beyond_mv, law=law)


def test_end_rechecked_from_final_readings():
    # Linear from code 8 up, but compressed below it, so the fit promises more than code 0 gives.
    def bent_ladder(code):
        return linear_ladder(code) if code >= 8 else linear_ladder(8) + 1.0 * (8 - code)

    with pytest.raises(TargetOutOfRange):
        trim(LadderReader(bent_ladder), linear_ladder(0), law="linear")


@pytest.mark.parametrize("ladder, law", [(linear_ladder, "linear"), (inverse_ladder, "inverse")])
def test_out_of_range_reads_no_second_batch(ladder, law):
    below_mv = ladder(31) - 0.7 * (ladder(30) - ladder(31))
    above_mv = ladder(0) + 0.7 * (ladder(0) - ladder(1))
    for target_mv in (below_mv, above_mv, ladder(31) - 30.0):
        reader = LadderReader(ladder)
        with pytest.raises(TargetOutOfRange):
            trim(reader, target_mv, law=law)
        assert reader.batches == [[8, 24]]


# BAD READINGS
def test_missing_reading_in_first_batch():
    with pytest.raises(MissingReading):
        trim(lambda codes: [linear_ladder(codes[0])], 430.0, law="linear")


def test_missing_reading_in_second_batch():
    def reader(codes):
        values = [linear_ladder(code) for code in codes]
        return values if len(codes) == 2 else values[:-1]

    with pytest.raises(MissingReading):
        trim(reader, 430.0, law="linear")


def test_none_reading():
    with pytest.raises(MissingReading):
        trim(lambda codes: [None if code == 24 else linear_ladder(code) for code in codes], 430.0)
    with pytest.raises(MissingReading):
        trim(lambda codes: None, 430.0)


@pytest.mark.parametrize("garbled", ["4.18x9e2", "", "nan", float("nan"), float("inf"), True, object()])
def test_garbled_reading(garbled):
    with pytest.raises(BadReading):
        trim(lambda codes: [garbled if code == 8 else linear_ladder(code) for code in codes], 430.0)


def test_extra_reading():
    with pytest.raises(BadReading):
        trim(lambda codes: [linear_ladder(code) for code in codes] + [400.0], 430.0)


def test_non_positive_reading_under_inverse_law():
    with pytest.raises(BadReading):
        trim(lambda codes: [0.0 if code == 24 else 440.0 for code in codes], 430.0)


def test_equal_readings():
    with pytest.raises(NoSlope):
        trim(lambda codes: [420.0 for code in codes], 420.0)


def test_rising_output():
    with pytest.raises(WrongSlope):
        trim(LadderReader(rising_ladder), rising_ladder(16))


def test_swapped_pair():
    def swapped(codes):
        return [linear_ladder(code) for code in reversed(codes)]

    with pytest.raises(WrongSlope):
        trim(swapped, linear_ladder(16), law="linear")


@pytest.mark.parametrize("first_codes", [(8, 8), (8,), (8, 24, 16), (-1, 24), (8, 32), (8.0, 24)])
def test_bad_first_codes(first_codes):
    with pytest.raises(ValueError):
        trim(LadderReader(linear_ladder), 430.0, first_codes=first_codes)


def test_unknown_law():
    with pytest.raises(ValueError):
        trim(LadderReader(linear_ladder), 430.0, law="quadratic")


# TARGET FILE
def test_project_target_file():
    assert math.isfinite(read_target_mv())


def test_target_file_good():
    assert read_target_mv(CASES / "target_good.inc") == 431.5


@pytest.mark.parametrize("name", ["target_garbled.inc", "target_no_param.inc", "target_twice.inc",
                                  "no_such_target.inc"])
def test_target_file_bad(name):
    with pytest.raises(TargetFileError):
        read_target_mv(CASES / name)

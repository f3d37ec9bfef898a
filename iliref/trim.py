import math
import numbers
import re
from dataclasses import dataclass
from pathlib import Path

TRIM_BITS = 5
CODE_MIN = 0
CODE_MAX = 2**TRIM_BITS - 1
FIRST_CODES = (8, 24)
LAWS = ("inverse", "linear")
TARGET_FILE = Path(__file__).resolve().parent.parent / "benches" / "target.inc"

_TARGET_LINE = re.compile(r"^\s*\.param\s+vref_target_mv\s*=\s*(\S+)\s*$", re.IGNORECASE)


# ERRORS
class TrimError(Exception):
    pass


class TargetOutOfRange(TrimError):
    pass


class MissingReading(TrimError):
    pass


class BadReading(TrimError):
    pass


class NoSlope(TrimError):
    pass


class WrongSlope(TrimError):
    pass


class TargetFileError(Exception):
    pass


@dataclass(frozen=True)
class TrimResult:
    code: int
    vref_mv: float
    target_mv: float
    error_mv: float
    predicted_code: float  # fitted code on target, before rounding
    readings: dict  # every code read, in mV


# TARGET FILE
def read_target_mv(path=TARGET_FILE):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TargetFileError(f"cannot read the trim target file {path}: {error}") from error

    values = []
    for line in text.splitlines():
        if "vref_target_mv" not in line.lower():
            continue
        match = _TARGET_LINE.match(line)
        if not match:
            raise TargetFileError(f"garbled trim target line in {path}: {line.strip()!r}")
        values.append(match.group(1))

    if len(values) != 1:
        raise TargetFileError(f"{path} must set vref_target_mv exactly once, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise TargetFileError(f"trim target in {path} is not a number: {values[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise TargetFileError(f"trim target in {path} is not a positive finite number: {value}")
    return value


# READINGS
def _parse_reading(code, value):
    if value is None:
        raise MissingReading(f"no reading for code {code}")
    if isinstance(value, bool):
        raise BadReading(f"reading for code {code} is not a number: {value!r}")
    if isinstance(value, str):
        try:
            number = float(value.strip())
        except ValueError:
            raise BadReading(f"reading for code {code} cannot be parsed: {value!r}") from None
    elif isinstance(value, numbers.Real):
        number = float(value)
    else:
        raise BadReading(f"reading for code {code} is not a number: {value!r}")
    if not math.isfinite(number):
        raise BadReading(f"reading for code {code} is not finite: {value!r}")
    return number


def _read_batch(reader, codes):
    values = reader(list(codes))
    if values is None:
        raise MissingReading(f"the reader returned nothing for codes {list(codes)}")
    values = list(values)
    if len(values) < len(codes):
        raise MissingReading(f"{len(values)} readings for {len(codes)} codes {list(codes)}")
    if len(values) > len(codes):
        raise BadReading(f"{len(values)} readings for {len(codes)} codes {list(codes)}")
    return {code: _parse_reading(code, value) for code, value in zip(codes, values)}


# LAW
def _transform(value_mv, law):
    if law == "linear":
        return value_mv
    if value_mv <= 0:
        raise BadReading(f"the 1/R law needs positive readings, got {value_mv} mV")
    return 1.0 / value_mv


def fit_law(readings, law="inverse"):
    """Return (offset, slope) of the law y = offset + slope * code through two readings.

    y is the reading for the linear law and its inverse for the 1/R law.
    """
    if law not in LAWS:
        raise ValueError(f"unknown law {law!r}, expected one of {LAWS}")
    (low_code, low_mv), (high_code, high_mv) = sorted(readings.items())
    if low_mv == high_mv:
        raise NoSlope(f"codes {low_code} and {high_code} both read {low_mv} mV")
    if high_mv > low_mv:
        raise WrongSlope(
            f"output rises with the code ({low_code}: {low_mv} mV, {high_code}: {high_mv} mV)"
        )
    low_y = _transform(low_mv, law)
    high_y = _transform(high_mv, law)
    slope = (high_y - low_y) / (high_code - low_code)
    return low_y - slope * low_code, slope


def predict_code(offset, slope, target_mv, law="inverse"):
    return (_transform(target_mv, law) - offset) / slope


def _check_ends(readings, code, target_mv):
    # Re-check with the measured end step, because the fitted law can miss the ends.
    if code == CODE_MIN and CODE_MIN + 1 in readings:
        step = readings[CODE_MIN] - readings[CODE_MIN + 1]
        if target_mv > readings[CODE_MIN] + step / 2:
            raise TargetOutOfRange(
                f"target {target_mv} mV is above code {CODE_MIN} ({readings[CODE_MIN]:.3f} mV)"
            )
    if code == CODE_MAX and CODE_MAX - 1 in readings:
        step = readings[CODE_MAX - 1] - readings[CODE_MAX]
        if target_mv < readings[CODE_MAX] - step / 2:
            raise TargetOutOfRange(
                f"target {target_mv} mV is below code {CODE_MAX} ({readings[CODE_MAX]:.3f} mV)"
            )


# PROCEDURE
def trim(reader, target_mv, first_codes=FIRST_CODES, law="inverse"):
    """Production trim through reader(codes) -> one reading in mV for each code."""
    if law not in LAWS:
        raise ValueError(f"unknown law {law!r}, expected one of {LAWS}")
    first_codes = tuple(first_codes)
    if len(first_codes) != 2 or first_codes[0] == first_codes[1]:
        raise ValueError(f"two different first codes are needed, got {first_codes}")
    for code in first_codes:
        if not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
            raise ValueError(f"first code {code!r} is outside {CODE_MIN}..{CODE_MAX}")
    if not math.isfinite(target_mv):
        raise ValueError(f"target {target_mv!r} is not finite")

    # first batch and fit
    readings = _read_batch(reader, first_codes)
    offset, slope = fit_law(readings, law)
    predicted = predict_code(offset, slope, target_mv, law)
    if not CODE_MIN - 0.5 <= predicted <= CODE_MAX + 0.5:
        raise TargetOutOfRange(
            f"target {target_mv} mV needs code {predicted:.2f} on the fitted law, "
            f"outside {CODE_MIN}..{CODE_MAX}"
        )

    # second batch around the prediction
    centre = min(max(math.floor(predicted + 0.5), CODE_MIN), CODE_MAX)
    window = [code for code in (centre - 1, centre, centre + 1) if CODE_MIN <= code <= CODE_MAX]
    final = _read_batch(reader, window)
    readings.update(final)

    code = min(window, key=lambda candidate: abs(final[candidate] - target_mv))
    _check_ends(final, code, target_mv)
    return TrimResult(
        code=code,
        vref_mv=final[code],
        target_mv=target_mv,
        error_mv=final[code] - target_mv,
        predicted_code=predicted,
        readings=dict(sorted(readings.items())),
    )

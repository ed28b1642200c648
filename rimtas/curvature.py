import math
from collections.abc import Mapping

from . import RimtasError

# TEMPERATURES (degC) AND CODES
BENCH_TEMPERATURES = (20, 25, 30, 35, 40, 45, 50)   # the conversion bench
CALIBRATION_TEMPERATURES = (20, 50)                 # the two-point line, and the ends of the range
REFERENCE_C = 35                                    # T0 of the model, the middle of the bow
BOW_TEMPERATURES = (20, 35, 50)
CODES = tuple(range(8))

# The trim bench prints this as null_code where no null exists, so that the 0 to 7 row fails as a number.
NO_NULL = -1.0


def _frequency(value, temp):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RimtasError(f"f_osc at {temp} degC is {value!r}, not a frequency")
    return float(value)


def bow(f20, f35, f50):
    """Error at 35 degC after the line through f(20) and f(50), in degC, with the sign of the dT^2 term of f_osc.

    None where f(50) <= f(20), because there is no calibration line.
    """
    low, middle, high = (_frequency(value, temp) for value, temp in zip((f20, f35, f50), BOW_TEMPERATURES))
    if high <= low:
        return None
    slope = (high - low) / (BOW_TEMPERATURES[-1] - BOW_TEMPERATURES[0])
    return ((low + high) / 2 - middle) / slope


def _per_code(values):
    if isinstance(values, Mapping):
        if sorted(values) != list(CODES):
            raise RimtasError(f"expected one value for each code {CODES[0]} to {CODES[-1]}, not codes {sorted(values)!r}")
        listed = [values[code] for code in CODES]
    elif isinstance(values, (list, tuple)):
        if len(values) != len(CODES):
            raise RimtasError(f"expected {len(CODES)} values, one per code, not {len(values)}")
        listed = list(values)
    else:
        raise RimtasError(f"expected values per code as a mapping or a sequence, not {type(values).__name__}")
    for code, value in zip(CODES, listed):
        if value is None:
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RimtasError(f"the value of code {code} is {value!r}, not a number")
    return listed


def null_code(values):
    """Code at which per-code bows or dT^2 coefficients cross zero, linear between neighbours.

    The lowest crossing is taken. Where no neighbours cross, the line through
    the end codes is extended to zero, which lies outside 0 to 7. None where
    any value is None, or where the end values are equal and nothing crosses.
    """
    listed = _per_code(values)
    if any(value is None for value in listed):
        return None
    for code, (low, high) in zip(CODES, zip(listed, listed[1:])):
        if low == 0:
            return float(code)
        if (low < 0) != (high < 0) or high == 0:
            return code + low / (low - high)
    first, last = listed[0], listed[-1]
    if first == last:
        return None
    return CODES[0] + first * (CODES[-1] - CODES[0]) / (first - last)


def nearest_code(null):
    """The code in 0 to 7 nearest a null code, which may lie outside; a half rounds up."""
    if isinstance(null, bool) or not isinstance(null, (int, float)) or not math.isfinite(null):
        raise RimtasError(f"null code {null!r} is not a number")
    return min(max(math.floor(null + 0.5), CODES[0]), CODES[-1])

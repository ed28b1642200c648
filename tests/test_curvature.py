import math

import pytest

from rimtas import RimtasError, curvature
from rimtas.curvature import CODES


def line(null, slope):
    return {code: slope * (code - null) for code in CODES}


# CONSTANTS

def test_temperatures_and_codes():
    assert curvature.BENCH_TEMPERATURES == (20, 25, 30, 35, 40, 45, 50)
    assert curvature.BOW_TEMPERATURES == (20, 35, 50)
    assert curvature.CALIBRATION_TEMPERATURES == (20, 50)
    assert curvature.REFERENCE_C == 35
    assert curvature.CODES == tuple(range(8))
    assert not CODES[0] <= curvature.NO_NULL <= CODES[-1]


# BOW

def test_bow_by_hand():
    # slope 2 kHz/K; f(35) 1 kHz under the chord is +0.5 degC, the sign of a positive dT^2 term
    assert curvature.bow(400e3, 429e3, 460e3) == pytest.approx(0.5)
    assert curvature.bow(400e3, 431e3, 460e3) == pytest.approx(-0.5)
    assert curvature.bow(100, 130, 170) == pytest.approx(((100 + 170) / 2 - 130) / ((170 - 100) / 30))
    assert curvature.bow(100, 130, 170) == pytest.approx(2.142857, rel=1e-6)


def test_bow_sign_follows_the_square_term():
    for second in (1e-3, -1e-3):
        frequencies = [1 + 0.01 * (temp - 35) + second * (temp - 35) ** 2 for temp in curvature.BOW_TEMPERATURES]
        assert math.copysign(1, curvature.bow(*frequencies)) == math.copysign(1, second)


@pytest.mark.parametrize("f20, f50", [(460e3, 460e3), (460e3, 400e3), (0.0, 0.0), (400e3, 400e3 - 1e-6)])
def test_bow_without_a_rising_line_is_none(f20, f50):
    assert curvature.bow(f20, 430e3, f50) is None


def test_bow_just_rising_is_a_number():
    # f(35) on f(20) puts it half the range under the chord, however small the rise
    assert curvature.bow(400e3, 400e3, 400e3 + 1e-3) == pytest.approx(15.0, rel=1e-6)
    assert curvature.bow(400.0, 400.25, 400.5) == 0.0


@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("value", [None, "430e3", math.nan, math.inf, -1.0, True])
def test_bow_rejects_a_missing_or_garbled_frequency(position, value):
    frequencies = [400e3, 430e3, 460e3]
    frequencies[position] = value
    with pytest.raises(RimtasError, match="not a frequency"):
        curvature.bow(*frequencies)


# NULL CODE

@pytest.mark.parametrize("slope", [0.4, -0.4])
def test_null_between_codes_rising_and_falling(slope):
    # bows -0.1 and +0.3 (or the mirror) at codes 3 and 4: 3 + 0.1/0.4
    values = line(3.25, slope)
    assert curvature.null_code(values) == pytest.approx(3.25)
    assert curvature.null_code([values[code] for code in CODES]) == pytest.approx(3.25)


@pytest.mark.parametrize("values, expected", [
    ([-0.5, -0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2], 1 + 0.1 / 0.3),
    ([1.2, 1.0, 0.8, 0.4, -0.2, -0.4, -0.6, -0.8], 3 + 0.4 / 0.6),
])
def test_null_of_unequal_steps(values, expected):
    assert curvature.null_code(values) == pytest.approx(expected)


@pytest.mark.parametrize("code", CODES)
@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_null_exactly_on_a_code(code, slope):
    values = line(code, slope)
    values[code] = 0.0
    assert curvature.null_code(values) == code


@pytest.mark.parametrize("values, expected", [
    ({code: -0.8 + 0.05 * code for code in CODES}, 16.0),   # every bow negative and rising
    ({code: 0.2 + 0.05 * code for code in CODES}, -4.0),    # every bow positive and rising
    ({code: -1 + 0.1 * code for code in CODES}, 10.0),
    ({code: 0.3 + 0.1 * code for code in CODES}, -3.0),
    ({code: 0.3 - 0.01 * code for code in CODES}, 30.0),    # every bow positive and falling
    ({code: -0.3 + 0.01 * code for code in CODES}, 30.0),
    ({code: -0.1 - 0.1 * code for code in CODES}, -1.0),
])
def test_null_without_a_crossing_is_extrapolated_outside(values, expected):
    null = curvature.null_code(values)
    assert null == pytest.approx(expected)
    assert not CODES[0] <= null <= CODES[-1]


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_null_just_inside_and_past_each_end(slope):
    assert curvature.null_code(line(7.0, slope)) == pytest.approx(7.0)
    assert curvature.null_code(line(7.1, slope)) == pytest.approx(7.1)
    assert curvature.null_code(line(0.0, slope)) == pytest.approx(0.0)
    assert curvature.null_code(line(-0.1, slope)) == pytest.approx(-0.1)


def test_lowest_crossing_is_taken():
    assert curvature.null_code([-1.0, 1.0, 1.0, 1.0, -1.0, -1.0, -1.0, -1.0]) == pytest.approx(0.5)


def test_null_where_a_code_has_no_bow_is_none():
    values = line(3.5, 0.1)
    values[5] = None
    assert curvature.null_code(values) is None


def test_null_of_equal_end_values_without_a_crossing_is_none():
    assert curvature.null_code([0.2] * 8) is None
    assert curvature.null_code([0.2, 0.3, 0.4, 0.5, 0.4, 0.3, 0.25, 0.2]) is None


@pytest.mark.parametrize("values", [[0.1] * 7, [0.1] * 9, {code: 0.1 for code in range(1, 9)}, {}, "01234567", 0.1])
def test_null_rejects_a_wrong_count_of_codes(values):
    with pytest.raises(RimtasError):
        curvature.null_code(values)


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.1", True])
def test_null_rejects_a_garbled_value(value):
    values = line(3.5, 0.1)
    values[2] = value
    with pytest.raises(RimtasError, match="code 2"):
        curvature.null_code(values)


# NEAREST CODE

@pytest.mark.parametrize("null, code", [
    (0.01, 0), (3.49, 3), (3.5, 4), (3.51, 4), (6.99, 7), (-0.49, 0), (-3.0, 0), (7.49, 7), (16.0, 7),
    (curvature.NO_NULL, 0),
])
def test_nearest_code(null, code):
    assert curvature.nearest_code(null) == code


@pytest.mark.parametrize("null", [None, math.nan, "3.5"])
def test_nearest_code_rejects_a_garbled_null(null):
    with pytest.raises(RimtasError, match="not a number"):
        curvature.nearest_code(null)

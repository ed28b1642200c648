import math

import pytest

from rimtas import RimtasError, curvature, model
from rimtas.benches import pulse
from rimtas.curvature import BOW_TEMPERATURES, CODES

# EXTRACTED TSENSE_BIAS AT 35 DEGC
CORNERS = {              # K_B1 (1/K), K_B2 (1/K^2), own I_BIAS0 (A)
    "tt": (0.0143, 43e-6, 111.7e-9),
    "slow": (0.0203, 62e-6, 57.6e-9),
    "fast": (0.0117, 38e-6, 196.3e-9),
}
I_PTAT = 72.5e-9
I_CTAT = 97.2e-9
PTAT_WEIGHT = 2.88       # the PTAT copy at the subtraction node, about 2.9 I_PTAT
CTAT_SLOPE = -9.5e-9 / 30  # A/K, I_CTAT from 101.6 nA at 20 degC to 92.1 nA at 50 degC
RHIGH = -2300e-6
RPPD = 170e-6

# SIGN CASE
CAPACITANCE = 0.75e-12
VTRIP = 0.25
IBIAS = 112e-9
WIDTHS = tuple(1.1e-6 * (0.3 / 1.1) ** (code / 7) for code in CODES)   # geometric, 1.1 us down to 0.3 us


def table(**changes):
    values = {"n": 1.3, "k_p": 1 / 308.15, "k_r": RHIGH, "k_c": 5.56e-3, "i_ptat0": I_PTAT, "i_ctat0": I_CTAT,
              "ibias0": IBIAS, "k_b1": 0.0143, "k_b2": 43e-6, "capacitance": CAPACITANCE, "vtrip0": VTRIP,
              "vtrip1": 0.0, "vtrip2": 0.0, "wp0": list(WIDTHS), "beta_w": 0.0, "gamma_w": 0.0, "kappa": 0.0,
              "t_logic": 0.0, "t_logic1": 0.0}
    values.update(changes)
    for key in ("beta_w", "gamma_w"):
        if isinstance(values[key], float):
            values[key] = [values[key]] * len(CODES)
    return values


def parameters(**changes):
    return model.Parameters.from_fit(table(**changes))


def full(**changes):
    """A corner with every term of T_d(T) and V_trip(T) in use."""
    values = {"vtrip1": -0.5e-3, "vtrip2": 2e-6, "beta_w": 1e-3, "kappa": 2e-14, "t_logic": 30e-9}
    values.update(changes)
    return parameters(**values)


# EQUATIONS 1 TO 5

def test_paper_point_equation5():
    assert model.f_ideal(1e-12, 0.255, 80e-9) == pytest.approx(313.7e3, abs=100)


def test_delta_vgs_by_hand():
    # kT/q at 308.15 K is 26.555 mV, and ln 8 is 2.0794
    assert model.delta_vgs(1.0, 308.15, 8) == pytest.approx(0.026555 * 2.0794, rel=1e-4)
    assert model.delta_vgs(1.3, 308.15, 8) == pytest.approx(1.3 * 0.026555 * 2.0794, rel=1e-4)


def test_series_in_the_paper_form():
    # the paper's K_R is 2e-3 for a resistor that falls by 2000 ppm/K, so k_r is -2e-3
    assert model.ptat_series(3e-3, -2e-3) == pytest.approx((3e-3 + 2e-3, 3e-3 * 2e-3 + 4e-6))
    assert model.ctat_series(5e-3, -2e-3) == pytest.approx((-(5e-3 - 2e-3), -(5e-3 * 2e-3 - 4e-6)))


@pytest.mark.parametrize("delta", [-15, 15])
def test_series_follows_product_form(delta):
    # the two forms differ by the dT^3 term, k_r^2 (k_p - k_r) for I_PTAT and -k_r^2 (k_c + k_r) for I_CTAT
    k_p, k_c = 1 / 308.15, 5.56e-3
    exact = model.i_ptat(1.0, k_p, RHIGH, delta)
    series = model.i_ptat(1.0, k_p, RHIGH, delta, exact=False)
    assert exact - series == pytest.approx(RHIGH ** 2 * (k_p - RHIGH) * delta ** 3, rel=0.1)
    exact = model.i_ctat(1.0, k_c, RHIGH, delta)
    series = model.i_ctat(1.0, k_c, RHIGH, delta, exact=False)
    assert exact - series == pytest.approx(-RHIGH ** 2 * (k_c + RHIGH) * delta ** 3, rel=0.1)


def test_bias_coefficients_by_hand():
    ibias0, k_b1, k_b2 = model.bias_coefficients(200e-9, 100e-9, 3e-3, -2e-3, 5e-3)
    assert ibias0 == pytest.approx(100e-9)
    assert k_b1 == pytest.approx((200 * 5e-3 + 100 * 3e-3) / 100)
    assert k_b2 == pytest.approx((200 * 1e-5 + 100 * 6e-6) / 100)
    assert model.i_bias(ibias0, k_b1, k_b2, 10) == pytest.approx(100e-9 * (1 + 0.13 + 2.6e-3))


def test_bias_clamped():
    with pytest.raises(RimtasError, match="clamps"):
        model.bias_coefficients(90e-9, 100e-9, 3e-3, -2e-3, 5e-3)


# OSCILLATOR

def test_f_osc_by_hand():
    # 50 degC and code 0 of the full corner
    ibias = 112e-9 * (1 + 0.0143 * 15 + 43e-6 * 15 ** 2)
    vtrip = 0.25 - 0.5e-3 * 15 + 2e-6 * 15 ** 2
    period = 0.75e-12 * vtrip / ibias + 1.1e-6 * (1 + 1e-3 * 15) + 2e-14 / ibias + 30e-9
    assert (ibias, vtrip, period) == pytest.approx((137.1076e-9, 0.24295, 2.62135e-6), rel=1e-5)
    assert model.f_osc(full(), 50, 0) == pytest.approx(381.48e3, rel=1e-3)


def test_period_as_the_bench_adds_it():
    params = full()
    delta = 50 - 35
    ibias = IBIAS * (1 + 0.0143 * delta + 43e-6 * delta ** 2)
    point = {"capacitance": CAPACITANCE, "vref": VTRIP - 0.5e-3 * delta + 2e-6 * delta ** 2, "ibias": ibias,
             "delay": 2e-14 / ibias, "latch": 30e-9}
    assert 1 / model.f_osc(params, 50, 5) == pytest.approx(pulse.period(point, WIDTHS[5] * (1 + 1e-3 * delta)))


@pytest.mark.parametrize("code", [0, 7])
def test_curvature_against_finite_difference(code):
    params, step = full(), 0.5
    low, middle, high = (model.f_osc(params, 35 + offset, code) for offset in (-step, 0, step))
    assert model.curvature(params, code) == pytest.approx((high - 2 * middle + low) / (2 * step ** 2), rel=1e-3)
    assert model.f_osc_slope(params, 35, code) == pytest.approx((high - low) / (2 * step), rel=1e-4)


def test_expansion_made_once():
    assert model._expansion() is model._expansion()


@pytest.mark.parametrize("code", [0, 3, 7])
def test_constant_delay_matches_expansion(code):
    params = parameters(t_logic=30e-9)
    assert model.constant_delay_curvature(params, code) == pytest.approx(model.curvature(params, code), rel=1e-9)


def test_printed_equation7_holds_to_first_order_only():
    short = parameters(wp0=[1e-9] * 8)
    assert model.equation7(short, 0)[2] == pytest.approx(model.curvature(short, 0), rel=0.01)
    assert model.equation7(short, 0)[1] == pytest.approx(model.f_osc_slope(short, 35, 0), rel=0.01)

    # at 0.3 to 1.1 us K_d I_BIAS0 is 0.18 to 0.66, and the printed form puts the null near 7.5 in place of 4.9
    params = parameters()
    printed = curvature.null_code([model.equation7(params, code)[2] for code in CODES])
    assert model.null_code(params) == pytest.approx(4.86, abs=0.01)
    assert printed - model.null_code(params) > 2


def test_bad_code():
    for code in (-1, 8, 2.0, True):
        with pytest.raises(RimtasError, match="TRIM code"):
            model.f_osc(parameters(), 35, code)


# SIGNS OF THE END CODES

@pytest.mark.parametrize("corner", [
    "tt",
    pytest.param("slow", marks=pytest.mark.xfail(
        strict=True, reason="with I_BIAS0 at 112 nA the null of the slow corner needs 0.297 us, "
                            "so code 7 (0.3 us) stays negative at -0.27 Hz/K^2")),
    "fast",
])
def test_signs_with_common_bias_current(corner):
    k_b1, k_b2, _ = CORNERS[corner]
    coefficients = model.curvatures(parameters(k_b1=k_b1, k_b2=k_b2))
    assert coefficients[0] < 0 < coefficients[-1]


@pytest.mark.parametrize("corner", CORNERS)
def test_signs_with_own_bias_current(corner):
    k_b1, k_b2, ibias0 = CORNERS[corner]
    coefficients = model.curvatures(parameters(k_b1=k_b1, k_b2=k_b2, ibias0=ibias0))
    assert coefficients[0] < 0 < coefficients[-1]


@pytest.mark.parametrize("code", [0, 7])
def test_bow_as_the_bench_defines_it(code):
    params = full()
    frequencies = [model.f_osc(params, temp, code) for temp in BOW_TEMPERATURES]
    assert model.bow(params, code) == pytest.approx(curvature.bow(*frequencies))
    assert math.copysign(1, model.bow(params, code)) == math.copysign(1, model.curvature(params, code))


# RESISTOR TYPE

def bias_with(k_r):
    k_c = -CTAT_SLOPE / I_CTAT - RHIGH     # V_GS coefficient of M3 from the rhigh cell
    ibias0, k_b1, k_b2 = model.bias_coefficients(PTAT_WEIGHT * I_PTAT, I_CTAT, 1 / 308.15, k_r, k_c)
    return parameters(k_r=k_r, k_c=k_c, ibias0=ibias0, k_b1=k_b1, k_b2=k_b2)


def test_rhigh_bends_up_and_nulls():
    params = bias_with(RHIGH)
    assert params.k_b2 > 0
    assert model.pick_code(params) == 6


def test_rppd_leaves_no_null():
    params = bias_with(RPPD)
    assert params.k_b2 < 0
    coefficients = model.curvatures(params)
    assert max(coefficients) < 0
    with pytest.raises(RimtasError, match="no TRIM code in 0 to 7 nulls") as error:
        model.pick_code(params)
    assert f"{coefficients[0]:.4g} Hz/K^2 at code 0" in str(error.value)
    assert f"{coefficients[-1]:.4g} Hz/K^2 at code 7" in str(error.value)


# NULL AND PICK

@pytest.mark.parametrize("coefficients, expected", [
    ([-0.5, -0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2], 1 + 0.1 / 0.3),    # rising
    ([1.2, 1.0, 0.8, 0.4, -0.2, -0.4, -0.6, -0.8], 3 + 0.4 / 0.6),  # falling
    ([-3, -2, -1, 0, 1, 2, 3, 4], 3.0),
])
def test_crossing_between_codes(coefficients, expected):
    assert curvature.null_code(coefficients) == pytest.approx(expected)


def linear(null, slope=0.5):
    return [slope * (code - null) for code in CODES]


@pytest.mark.parametrize("null, expected", [(0.01, 0), (6.99, 7), (3.49, 3), (3.51, 4)])
def test_pick_inside(null, expected):
    assert model.pick(linear(null)) == expected


@pytest.mark.parametrize("null", [-0.01, 7.01])
@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_no_pick_just_past_each_end(null, slope):
    assert curvature.null_code(linear(null, slope)) == pytest.approx(null)
    with pytest.raises(RimtasError, match="no TRIM code"):
        model.pick(linear(null, slope))


def test_no_pick_where_every_code_is_equal():
    with pytest.raises(RimtasError, match="no TRIM code"):
        model.pick([-0.5] * len(CODES))


def test_crossing_needs_every_code():
    with pytest.raises(RimtasError, match="one per code"):
        curvature.null_code([1.0, -1.0])


def test_bow_of_a_falling_model_is_none():
    params = full(k_b1=-0.02)
    assert model.f_osc(params, 50, 3) < model.f_osc(params, 20, 3)
    assert model.bow(params, 3) is None


# FIT TABLE

@pytest.mark.parametrize("changes, message", [
    ({"kappa": None}, "'kappa' is missing"),
    ({"wp0": None}, "'wp0' is missing"),
    ({"k_b2": "43e-6"}, "'k_b2' must be a finite number"),
    ({"vtrip1": True}, "'vtrip1' must be a finite number"),
    ({"t_logic": math.nan}, "'t_logic' must be a finite number"),
    ({"wp0": list(WIDTHS[:7])}, "8 values, one per code"),
    ({"wp0": list(WIDTHS) + [0.2e-6]}, "8 values, one per code"),
    ({"wp0": list(WIDTHS[:7]) + ["0.3u"]}, "'wp0' must be a finite number"),
    ({"capacitance": 0.0}, "'capacitance' is 0"),
    ({"ibias0": -112e-9}, "'ibias0' is -1.12e-07"),
    ({"vtrip0": 0}, "'vtrip0' is 0"),
    ({"gamma_w": None}, "'gamma_w' is missing"),
    ({"t_logic1": None}, "'t_logic1' is missing"),
    ({"beta_w": [1e-3] * 7}, "'beta_w' must list 8 values"),
    ({"gamma_w": [0.0] * 7 + ["big"]}, "'gamma_w' must be a finite number"),
])
def test_garbled_fit(changes, message):
    values = table(**changes)
    for key in [key for key, value in changes.items() if value is None]:
        del values[key]
    with pytest.raises(RimtasError, match=message):
        model.Parameters.from_fit(values)


def test_fit_not_a_table():
    with pytest.raises(RimtasError, match="table of fitted parameters"):
        model.Parameters.from_fit([1, 2, 3])


def test_fit_read():
    params = model.Parameters.from_fit(table(capacitance=1e-12), reference_c=27)
    assert params.capacitance == 1e-12
    assert params.reference_c == 27.0
    assert params.wp0 == WIDTHS


def test_width_bend_and_logic_slope_by_hand():
    params = parameters(k_b1=0.0, k_b2=0.0, beta_w=[1e-3] + [0.0] * 7, gamma_w=[2e-5] + [0.0] * 7, t_logic1=0.2e-9)
    # 50 degC: 0.75 pF times 250 mV over 112 nA is 1674.107 ns, W_p of code 0 is 1.1 us (1 + 0.015 + 0.0045),
    # 1121.45 ns, and the logic slope adds 3 ns, so the period is 2798.557 ns
    assert model.f_osc(params, 50, 0) == pytest.approx(357.327e3, rel=1e-5)
    # code 1 takes neither the slope nor the bend of code 0
    assert model.f_osc(params, 50, 1) == pytest.approx(1 / (1674.107e-9 + WIDTHS[1] + 3e-9), rel=1e-5)


def test_fitted_tt_corner_by_hand():
    # design/fit.toml at tt, 35 degC and code 5, the corner's code:
    #   C V_trip0 / I_BIAS0  = 0.784082 pF x 234.196 mV / 122.179 nA = 183.629 fC / 122.179 nA = 1502.95 ns
    #   W_p0 of code 5                                                =  484.67 ns
    #   kappa / I_BIAS0      = 15.7142 fA s / 122.179 nA              =  128.62 ns
    #   t_logic                                                       =   62.89 ns
    #   period 2179.13 ns, so f_osc = 458.90 kHz
    from rimtas.fit import load_fit
    table = load_fit()["tt"]
    hand = {"capacitance": 7.84082e-13, "vtrip0": 0.234196, "ibias0": 1.22179e-07, "kappa": 1.57142e-14,
            "t_logic": 6.28929e-08}
    assert {key: table[key] for key in hand} == hand, "design/fit.toml changed: work the period by hand again"
    assert table["wp0"][5] == 4.84673e-07
    params = model.Parameters.from_fit(table)
    assert model.f_osc(params, 35, 5) == pytest.approx(458.90e3, rel=1e-3)
    assert 1 / model.f_osc(params, 35, 5) == pytest.approx(1502.95e-9 + 484.67e-9 + 128.62e-9 + 62.89e-9, rel=1e-4)

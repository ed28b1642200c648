import functools
import math
from dataclasses import dataclass, fields

import sympy

from . import RimtasError
from . import curvature as bow_rule
from .curvature import BOW_TEMPERATURES, CODES, REFERENCE_C

BOLTZMANN = 1.380649e-23     # J/K
CHARGE = 1.602176634e-19     # C
KELVIN = 273.15


# BIAS GENERATOR

def delta_vgs(n, temp_k, ratio):
    if temp_k <= 0 or ratio <= 0:
        raise RimtasError(f"delta V_GS needs a positive temperature and pair ratio, not {temp_k} K and {ratio}")
    return n * BOLTZMANN * temp_k / CHARGE * math.log(ratio)


# k_r is the resistor's own signed coefficient, R = R0 (1 + k_r dT), so it is negative for rhigh.
# The paper's K_R is the magnitude of a falling resistance, which is -k_r here.

def ptat_series(k_p, k_r):
    return k_p - k_r, k_r * k_r - k_p * k_r


def ctat_series(k_c, k_r):
    return -(k_c + k_r), k_r * k_r + k_c * k_r


def i_ptat(i_ptat0, k_p, k_r, delta, exact=True):
    if exact:
        return i_ptat0 * (1 + k_p * delta) / (1 + k_r * delta)
    first, second = ptat_series(k_p, k_r)
    return i_ptat0 * (1 + first * delta + second * delta ** 2)


def i_ctat(i_ctat0, k_c, k_r, delta, exact=True):
    if exact:
        return i_ctat0 * (1 - k_c * delta) / (1 + k_r * delta)
    first, second = ctat_series(k_c, k_r)
    return i_ctat0 * (1 + first * delta + second * delta ** 2)


def bias_coefficients(ptat0, ctat0, k_p, k_r, k_c):
    """I_BIAS0, K_B1 and K_B2 of I_BIAS = I_PTAT - I_CTAT, with ptat0 the weighted PTAT copy at the node."""
    ibias0 = ptat0 - ctat0
    if ibias0 <= 0:
        raise RimtasError(f"I_PTAT copy {ptat0:.4g} A does not exceed I_CTAT {ctat0:.4g} A, so I_BIAS clamps")
    ptat_first, ptat_second = ptat_series(k_p, k_r)
    ctat_first, ctat_second = ctat_series(k_c, k_r)
    return (ibias0, (ptat0 * ptat_first - ctat0 * ctat_first) / ibias0,
            (ptat0 * ptat_second - ctat0 * ctat_second) / ibias0)


def i_bias(ibias0, k_b1, k_b2, delta):
    return ibias0 * (1 + k_b1 * delta + k_b2 * delta ** 2)


def f_ideal(capacitance, vref, ibias):
    return ibias / (capacitance * vref)


# PARAMETERS

def _number(table, key, where):
    if key not in table:
        raise RimtasError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RimtasError(f"{where}: '{key}' must be a finite number, not {value!r}")
    return float(value)


PER_CODE = ("wp0", "beta_w", "gamma_w")


@dataclass(frozen=True)
class Parameters:
    n: float
    k_p: float            # 1/K
    k_r: float            # 1/K
    k_c: float            # 1/K
    i_ptat0: float        # A
    i_ctat0: float        # A
    ibias0: float         # A
    k_b1: float           # 1/K
    k_b2: float           # 1/K^2
    capacitance: float    # F
    vtrip0: float         # V
    vtrip1: float         # V/K
    vtrip2: float         # V/K^2
    wp0: tuple            # s, codes 0 to 7
    beta_w: tuple         # 1/K, codes 0 to 7
    gamma_w: tuple        # 1/K^2, codes 0 to 7
    kappa: float          # A*s
    t_logic: float        # s
    t_logic1: float       # s/K
    reference_c: float = float(REFERENCE_C)

    @classmethod
    def from_fit(cls, table, reference_c=REFERENCE_C, where="fit"):
        if not isinstance(table, dict):
            raise RimtasError(f"{where}: expected a table of fitted parameters, not {type(table).__name__}")
        values = {}
        for field in fields(cls):
            if field.name == "reference_c":
                continue
            if field.name in PER_CODE:
                entries = table.get(field.name)
                if entries is None:
                    raise RimtasError(f"{where}: '{field.name}' is missing")
                if not isinstance(entries, (list, tuple)) or len(entries) != len(CODES):
                    raise RimtasError(f"{where}: '{field.name}' must list {len(CODES)} values, one per code")
                values[field.name] = tuple(_number({field.name: entry}, field.name, where) for entry in entries)
            else:
                values[field.name] = _number(table, field.name, where)
        for key in ("capacitance", "ibias0", "vtrip0"):
            if values[key] <= 0:
                raise RimtasError(f"{where}: '{key}' is {values[key]:.4g}, it must be positive")
        return cls(reference_c=float(reference_c), **values)


# PERIOD MODEL

def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise RimtasError(f"TRIM code {code!r} is outside {CODES[0]} to {CODES[-1]}")


@functools.cache
def _expansion():
    symbols = sympy.symbols("delta capacitance vtrip0 vtrip1 vtrip2 ibias0 k_b1 k_b2 width beta_w gamma_w kappa "
                            "t_logic t_logic1")
    (delta, capacitance, vtrip0, vtrip1, vtrip2, ibias0, k_b1, k_b2, width, beta_w, gamma_w, kappa, t_logic,
     t_logic1) = symbols

    ibias = ibias0 * (1 + k_b1 * delta + k_b2 * delta ** 2)
    vtrip = vtrip0 + vtrip1 * delta + vtrip2 * delta ** 2
    delay = width * (1 + beta_w * delta + gamma_w * delta ** 2) + kappa / ibias + t_logic + t_logic1 * delta
    frequency = 1 / (capacitance * vtrip / ibias + delay)

    series = frequency.series(delta, 0, 3).removeO()
    curvature = series.coeff(delta, 2)
    slope = sympy.diff(frequency, delta)
    return tuple(sympy.lambdify(symbols, expression, modules="math")
                 for expression in (frequency, slope, curvature))


def _arguments(params, temp_c, code):
    _check_code(code)
    return (temp_c - params.reference_c, params.capacitance, params.vtrip0, params.vtrip1, params.vtrip2,
            params.ibias0, params.k_b1, params.k_b2, params.wp0[code], params.beta_w[code], params.gamma_w[code],
            params.kappa, params.t_logic, params.t_logic1)


def f_osc(params, temp_c, code):
    return _expansion()[0](*_arguments(params, temp_c, code))


def f_osc_slope(params, temp_c, code):
    """df_osc/dT in Hz/K."""
    return _expansion()[1](*_arguments(params, temp_c, code))


def curvature(params, code):
    """The dT^2 coefficient of f_osc about the reference temperature, in Hz/K^2."""
    return _expansion()[2](*_arguments(params, params.reference_c, code))


def curvatures(params):
    return tuple(curvature(params, code) for code in CODES)


def reference_delay(params, code):
    _check_code(code)
    return params.wp0[code] + params.kappa / params.ibias0 + params.t_logic


def constant_delay_curvature(params, code):
    """dT^2 coefficient of equation 6 with T_d and V_trip held at their values at T0."""
    charge = params.capacitance * params.vtrip0
    held = params.ibias0 * reference_delay(params, code)
    total = charge + held
    return charge * params.ibias0 * (params.k_b2 - held * params.k_b1 ** 2 / total) / total ** 2


def equation7(params, code):
    """Coefficients of 1, dT and dT^2 of equation 7 as printed, first order in K_d."""
    scale = params.ibias0 / (params.capacitance * params.vtrip0)
    load = reference_delay(params, code) / (params.capacitance * params.vtrip0) * params.ibias0

    # alpha = 2 + K_B1^2/K_B2 from the I_BIAS^2 term, multiplied out so that K_B2 = 0 is allowed
    second = scale * (params.k_b2 - load * (2 * params.k_b2 + params.k_b1 ** 2))
    return scale * (1 - load), scale * params.k_b1 * (1 - 2 * load), second


# TRIM

def null_code(params):
    return bow_rule.null_code(curvatures(params))


def pick(coefficients):
    """The code nearest the null of per-code dT^2 coefficients; raises where no code in 0 to 7 nulls them."""
    values = list(coefficients)
    null = bow_rule.null_code(values)
    if null is None or not CODES[0] <= null <= CODES[-1]:
        raise RimtasError(f"no TRIM code in {CODES[0]} to {CODES[-1]} nulls the dT^2 coefficient of f_osc, which is "
                          f"{values[0]:.4g} Hz/K^2 at code {CODES[0]} and {values[-1]:.4g} Hz/K^2 at code {CODES[-1]}")
    return bow_rule.nearest_code(null)


def pick_code(params):
    return pick(curvatures(params))


def bow(params, code):
    """The bow of the model's f_osc at a code, in degC, as the benches define it; None where f_osc does not rise."""
    return bow_rule.bow(*(f_osc(params, temp, code) for temp in BOW_TEMPERATURES))

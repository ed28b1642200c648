import hashlib
import json
import math
import re
from pathlib import Path

from . import ROOT, RimtasError
from .curvature import BOW_TEMPERATURES, CODES, REFERENCE_C
from .spec import DESIGN, corners, design_point, read_toml

FIT_PATH = ROOT / "design" / "fit.toml"
COMMAND = "python3 -m rimtas fit"
DIGEST_SOURCES = (DESIGN,) + tuple(ROOT / "templates" / f"{cell}.spice.j2"
                                   for cell in ("tsense_bias", "tsense_comparator", "tsense_pulse", "tsense_core"))
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# KEYS OF ONE CORNER
SCALARS = ("n", "k_p", "k_r", "k_c", "i_ptat0", "i_ctat0", "ibias0", "k_b1", "k_b2", "capacitance",
           "vtrip0", "vtrip1", "vtrip2", "kappa", "t_logic", "t_logic1")
LISTS = ("wp0", "beta_w", "gamma_w")   # one entry per TRIM code
ORDER = SCALARS[:SCALARS.index("kappa")] + LISTS + SCALARS[SCALARS.index("kappa"):]
POSITIVE = ("n", "i_ptat0", "i_ctat0", "ibias0", "capacitance", "vtrip0", "kappa")
COMMENTS = {
    "n": "slope factor from dVGS = n kT/q ln N",
    "k_p": "1/K, temperature coefficient of dVGS (eq. 2)",
    "k_r": "1/K, of the resistor, (1/R) dR/dT (eq. 2, 3)",
    "k_c": "1/K, of V_GS of M3, -(1/V) dV/dT (eq. 3)",
    "i_ptat0": "A at T0", "i_ctat0": "A at T0",
    "ibias0": "A at T0, into C as the charge deck sees it",
    "k_b1": "1/K", "k_b2": "1/K^2",
    "capacitance": "F, cap_cmim of tsense_core and the extracted wiring on vc",
    "vtrip0": "V, comparator trip point at T0", "vtrip1": "V/K", "vtrip2": "V/K^2, from n kT/q ln(I_REF/I_BIAS)",
    "wp0": "s, W_p at T0 for codes 0..7, of pulse trains spaced as in the core",
    "beta_w": "1/K, relative slope of W_p for codes 0..7",
    "gamma_w": "1/K^2, relative curvature of W_p for codes 0..7",
    "kappa": "A*s, comparator delay from the trip point times I_BIAS",
    "t_logic": "s, rest of the comparator delay plus the latch delay at T0",
    "t_logic1": "s/K, slope of the rest of the comparator delay",
}
HEX = re.compile(r"[0-9a-f]{64}")


def design_digest(sources=DIGEST_SOURCES):
    """sha256 of the design point and the cell templates.

    The TRIM codes of [tsense_core.trim] are left out, because the model picks
    them from this fit, and comments and layout of the TOML file do not count.
    """
    digest = hashlib.sha256()
    for path in sources:
        path = Path(path)
        if not path.is_file():
            raise RimtasError(f"{path}: file not found, so there is no design digest")
        if path.suffix == ".toml":
            design = read_toml(path)
            design.get("tsense_core", {}).pop("trim", None)
            content = json.dumps(design, sort_keys=True).encode()
        else:
            content = path.read_bytes()
        digest.update(path.name.encode() + b"\0" + content + b"\0")
    return digest.hexdigest()


# FITS

def quadratic(values, where):
    """Value at T0 and the first and second coefficients of a parabola through 20, 35 and 50 degC."""
    missing = [temp for temp in BOW_TEMPERATURES if temp not in values]
    if missing:
        raise RimtasError(f"{where}: no value at {', '.join(map(str, missing))} degC")
    low, middle, high = (values[temp] for temp in BOW_TEMPERATURES)
    step = BOW_TEMPERATURES[1] - BOW_TEMPERATURES[0]
    return middle, (high - low) / (2 * step), ((low + high) / 2 - middle) / step ** 2


def relative_slope(values, where):
    middle, slope, _ = quadratic(values, where)
    if middle == 0:
        raise RimtasError(f"{where}: zero at {REFERENCE_C} degC, so no relative slope")
    return slope / middle


def delay_terms(currents, delays, where):
    """kappa, the constant and the slope of delay = kappa / I + constant + slope·(T − T0) through the three temperatures.

    The constant and the slope are straight in temperature, so kappa alone
    carries the bend, and it is the bend of the delay over the bend of 1/I.
    """
    inverse = quadratic({temp: 1 / currents[temp] for temp in BOW_TEMPERATURES}, where)
    delay = quadratic(delays, where)
    if abs(inverse[2]) * (BOW_TEMPERATURES[-1] - REFERENCE_C) ** 2 < 1e-6 * abs(inverse[0]):
        raise RimtasError(f"{where}: 1/I_BIAS is straight in temperature, so kappa cannot be told from the slope")
    kappa = delay[2] / inverse[2]
    return kappa, delay[0] - kappa * inverse[0], delay[1] - kappa * inverse[1]


def series(group, name, where, scale):
    values = {}
    for temp in BOW_TEMPERATURES:
        key = f"{name}_{temp}"
        if key not in group:
            raise RimtasError(f"{where}: no value for {key}")
        values[temp] = scale * group[key]
    return values


def trip_offsets(n, ibias, iref, measured, units, where):
    """V_trip − V_REF at each temperature from the common-gate device against the diode, in V.

    n·kT/q·ln of the current density of a diode unit over that of a
    common-gate unit, plus one constant, the mean of the measured offsets less
    the formula. Three offsets of the comparator bench alone would set the
    curvature of V_trip from their few tens of microvolts of error.
    """
    common_gate, diode = units
    if common_gate <= 0 or diode <= 0:
        raise RimtasError(f"{where}: the comparator needs common-gate and diode units, not {common_gate} and {diode}")
    formula = {}
    for temp in BOW_TEMPERATURES:
        if not ibias[temp] > 0 or not iref[temp] > 0:
            raise RimtasError(f"{where}: I_BIAS {ibias[temp]:.3g} A and I_REF {iref[temp]:.3g} A at {temp} degC "
                              "must both be positive")
        thermal = BOLTZMANN * (temp + KELVIN) / CHARGE
        formula[temp] = n * thermal * math.log((iref[temp] / diode) / (ibias[temp] / common_gate))
    constant = sum(measured[temp] - formula[temp] for temp in BOW_TEMPERATURES) / len(BOW_TEMPERATURES)
    return {temp: formula[temp] + constant for temp in BOW_TEMPERATURES}


def fit_corner(results, pair_ratio, where="fit", units=(1, 2)):
    """One corner's table from the results of characterise; SI units."""
    groups = {}
    for name in ("bias", "comparator", "pulse", "devices"):
        if not isinstance(results.get(name), dict):
            raise RimtasError(f"{where}: table [{name}] is missing")
        groups[name] = results[name]
    bias, comparator, pulse, devices = (groups[name] for name in ("bias", "comparator", "pulse", "devices"))
    if pair_ratio <= 1:
        raise RimtasError(f"{where}: pair ratio {pair_ratio} gives no dVGS")
    table = {}

    # PTAT AND CTAT LOOPS
    dvgs = series(devices, "dvgs_mv", where, 1e-3)
    thermal = BOLTZMANN * (REFERENCE_C + KELVIN) / CHARGE
    table["n"] = dvgs[REFERENCE_C] / (thermal * math.log(pair_ratio))
    table["k_p"] = relative_slope(dvgs, f"{where} dVGS")
    table["k_r"] = relative_slope(series(devices, "r1_kohm", where, 1e3), f"{where} R1")
    table["k_c"] = -relative_slope(series(devices, "vgs_m3_mv", where, 1e-3), f"{where} V_GS of M3")
    table["i_ptat0"] = series(bias, "iptat_na", where, 1e-9)[REFERENCE_C]
    table["i_ctat0"] = series(bias, "ictat_na", where, 1e-9)[REFERENCE_C]

    # CAPACITOR AND CHARGE CURRENT
    # I_BIAS is the current that takes C from 0 to V_REF in the comparator's charge deck, because the
    # bias cell's output sits near V_C in the core and not at the bias bench's 0.3 V.
    for key in ("cap_pf", "vc_wiring_pf"):
        if key not in devices:
            raise RimtasError(f"{where}: no value for {key}")
    table["capacitance"] = capacitance = 1e-12 * (devices["cap_pf"] + devices["vc_wiring_pf"])
    vref = series(comparator, "vref_mv", where, 1e-3)
    charges = series(comparator, "charge_ns", where, 1e-9)
    if min(charges.values()) <= 0 or min(vref.values()) <= 0:
        raise RimtasError(f"{where}: the charge deck gives no charge time or V_REF at every temperature")
    currents = {temp: capacitance * vref[temp] / charges[temp] for temp in BOW_TEMPERATURES}
    ibias, slope, bend = quadratic(currents, f"{where} I_BIAS")
    table["ibias0"], table["k_b1"], table["k_b2"] = ibias, slope / ibias, bend / ibias

    # TRIP POINT
    offset = trip_offsets(table["n"], series(bias, "ibias_na", where, 1e-9), series(bias, "iref_na", where, 1e-9),
                          series(comparator, "trip_offset_mv", where, 1e-3), units, where)
    table["vtrip0"], table["vtrip1"], table["vtrip2"] = quadratic(
        {temp: vref[temp] + offset[temp] for temp in BOW_TEMPERATURES}, f"{where} V_trip")

    # PULSE WIDTH
    widths, slopes, bends = [], [], []
    for code in CODES:
        width = series(pulse, f"wp_core_ns_c{code}", where, 1e-9)
        if min(width.values()) <= 0:
            raise RimtasError(f"{where}: W_p of code {code} is not positive")
        middle, slope, bend = quadratic(width, f"{where} W_p of code {code}")
        widths.append(middle)
        slopes.append(slope / middle)
        bends.append(bend / middle)
    table["wp0"], table["beta_w"], table["gamma_w"] = widths, slopes, bends

    # COMPARATOR AND LOGIC DELAY
    # The delay is counted from the model's trip point, so that with the charge term it gives the charge
    # deck's own time from release to OUT at each temperature.
    delays = series(comparator, "delay_ns", where, 1e-9)
    from_trip = {temp: delays[temp] - capacitance * offset[temp] / currents[temp] for temp in BOW_TEMPERATURES}
    kappa, constant, rising = delay_terms(currents, from_trip, f"{where} comparator")
    if "latch_delay_ns" not in pulse:
        raise RimtasError(f"{where}: no value for latch_delay_ns")
    table["kappa"] = kappa
    table["t_logic"] = constant + 1e-9 * pulse["latch_delay_ns"]
    table["t_logic1"] = rising
    return table


# FILE

def number_text(value):
    return repr(float(f"{value:.6g}"))


def fit_text(tables, digest):
    width = max(len(key) for key in ORDER)
    lines = [f"# Generated by `{COMMAND}` from ngspice runs of the extracted tsense_bias,",
             "# tsense_comparator and tsense_pulse. Do not edit it; run the command again.",
             "", "[fit]", f'command = "{COMMAND}"', f'design_digest = "{digest}"',
             f"temperatures = [{', '.join(str(temp) for temp in BOW_TEMPERATURES)}]  # degC",
             f"reference_c = {float(REFERENCE_C)!r}  # T0 in degC"]
    for corner, table in tables.items():
        lines += ["", f"[fit.{corner}]"]
        for key in ORDER:
            value = table[key]
            text = (f"[{', '.join(number_text(item) for item in value)}]" if key in LISTS else number_text(value))
            lines.append(f"{key.ljust(width)} = {text}  # {COMMENTS[key]}")
    return "\n".join(lines) + "\n"


def write_fit(tables, path=FIT_PATH, digest=None):
    path = Path(path)
    text = fit_text(tables, digest or design_digest())
    scratch = path.with_name(path.name + ".new")
    scratch.write_text(text)
    scratch.replace(path)
    return path


def check_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RimtasError(f"{where} must be a finite number, not {value!r}")
    return float(value)


def check_corner(table, where):
    if not isinstance(table, dict):
        raise RimtasError(f"{where} must be a table")
    expected = set(ORDER)
    missing = sorted(expected - set(table))
    if missing:
        raise RimtasError(f"{where}: {', '.join(missing)} missing")
    unknown = sorted(set(table) - expected)
    if unknown:
        raise RimtasError(f"{where}: unknown keys {', '.join(unknown)}")
    out = {key: check_number(table[key], f"{where} {key}") for key in SCALARS}
    for key in POSITIVE:
        if out[key] <= 0:
            raise RimtasError(f"{where} {key} must be positive, not {out[key]!r}")
    for key in LISTS:
        values = table[key]
        if not isinstance(values, list) or len(values) != len(CODES):
            raise RimtasError(f"{where} {key} must be a list of {len(CODES)} values, one per code, not {values!r}")
        out[key] = [check_number(value, f"{where} {key}[{code}]") for code, value in enumerate(values)]
    if min(out["wp0"]) <= 0:
        raise RimtasError(f"{where} wp0 must be positive, not {table['wp0']!r}")
    return out


def load_fit(path=None, digest=None):
    """{corner: table} of design/fit.toml, held to the design digest of now."""
    path = Path(path) if path else FIT_PATH
    document = read_toml(path)
    head = document.get("fit")
    if not isinstance(head, dict):
        raise RimtasError(f"{path}: table [fit] is missing")
    for key in ("command", "design_digest", "temperatures", "reference_c"):
        if key not in head:
            raise RimtasError(f"{path} [fit]: '{key}' is missing")
    written = head["design_digest"]
    if not isinstance(written, str) or not HEX.fullmatch(written):
        raise RimtasError(f"{path} [fit]: design_digest is not a sha256 in hex: {written!r}")
    temperatures = head["temperatures"]
    if not isinstance(temperatures, list) or temperatures != list(BOW_TEMPERATURES):
        raise RimtasError(f"{path} [fit]: temperatures must be {list(BOW_TEMPERATURES)}, not {head['temperatures']!r}")
    if check_number(head["reference_c"], f"{path} [fit] reference_c") != REFERENCE_C:
        raise RimtasError(f"{path} [fit]: reference_c must be {REFERENCE_C}, not {head['reference_c']!r}")
    tables = {}
    for corner in corners():
        if corner not in head:
            raise RimtasError(f"{path}: table [fit.{corner}] is missing")
        tables[corner] = check_corner(head[corner], f"{path} [fit.{corner}]")
    if written != (digest or design_digest()):
        raise RimtasError(f"{path} was fitted to another design point or cell template; "
                          f"run '{COMMAND}' again")
    return tables


def read_results(path, digest=None):
    """One corner's results of characterise, held to the design digest of now."""
    results = read_toml(path)
    written = results.get("design_digest")
    if written != (digest or design_digest()):
        raise RimtasError(f"{path} was characterised for another design point or cell template; "
                          f"run '{COMMAND} --corner {results.get('corner', 'CORNER')}' again")
    for name in ("bias", "comparator", "pulse", "devices"):
        group = results.get(name)
        if not isinstance(group, dict):
            raise RimtasError(f"{path}: table [{name}] is missing")
        for key, value in group.items():
            check_number(value, f"{path} [{name}] {key}")
    return results


def measured_curvature(results, where="fit"):
    """V_trip2 in V/K^2 of a parabola through V_REF plus the comparator bench's three trip offsets."""
    vref = series(results["bias"], "vref_mv", where, 1e-3)
    offset = series(results["comparator"], "trip_offset_mv", where, 1e-3)
    return quadratic({temp: vref[temp] + offset[temp] for temp in BOW_TEMPERATURES}, f"{where} V_trip")[2]


def fit_all(results_paths, digest=None):
    """{corner: table} from {corner: path of results.toml}."""
    design = design_point()
    pair_ratio = design["tsense_bias"]["pair_ratio"]
    units = (design["tsense_comparator"]["common_gate_units"], design["tsense_comparator"]["diode_units"])
    tables = {}
    for corner, path in results_paths.items():
        tables[corner] = fit_corner(read_results(path, digest), pair_ratio, f"{path}", units)
    return tables

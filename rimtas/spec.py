import os
import tomllib
from pathlib import Path

from . import ROOT, RimtasError

DESIGN = ROOT / "design" / "tsense.toml"
LIMITS = ROOT / "signoff" / "tsense.limits.toml"
KIT = "ihp-sg13g2"

# DEVICES EACH CELL NEEDS
BIAS_DEVICES = ("nunit", "punit", "nsink", "m3", "m4", "ccomp", "starve_unit", "su_pullup", "su_sense",
                "su_inject", "su_enable", "en_switch", "branch_switch")
BIAS_INTEGERS = ("pair_ratio", "iref_ptat_units", "iref_ctat_units", "sink_feed_units", "sink_diode_units",
                 "subtract_ptat_units", "subtract_ctat_units", "starve_ctat_units", "starve_ptat_units")
COMPARATOR_DEVICES = ("unit", "limit", "first_p", "first_n", "out_p", "out_n")
COMPARATOR_INTEGERS = ("common_gate_units", "diode_units", "first_n_stack")
RESISTOR_INTEGERS = ("r1_segments", "r2_segments", "r3_segments", "dummies")

PULSE_DEVICES = ("leg", "trim_switch", "line_p", "line_n", "stage_p", "stage_n", "recover_n",
                 "gate_p", "gate_n", "slow_p", "slow_n", "drive_p", "drive_n")
PULSE_INTEGERS = ("reference_units", "base_units", "restore_units")
CORE_DEVICES = ("reset", "inv_p", "inv_n", "drive_p", "drive_n")
CELL_TABLES = {"tsense_comparator": (COMPARATOR_INTEGERS, COMPARATOR_DEVICES),
               "tsense_pulse": (PULSE_INTEGERS, PULSE_DEVICES),
               "tsense_core": ((), CORE_DEVICES)}

# Smallest drawn sizes in the kit (um)
MOS_LMIN = 0.13
MOS_WMIN = 0.15
RHIGH_WMIN = 0.5
RHIGH_LMIN = 0.5
CMIM_WMIN = 1.14


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise RimtasError(f"{path}: file not found")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise RimtasError(f"{path}: not valid TOML ({error})") from None


def _number(table, key, where, integer=False, minimum=None):
    if key not in table:
        raise RimtasError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RimtasError(f"{where}: '{key}' must be a number, not {value!r}")
    if integer and not isinstance(value, int):
        raise RimtasError(f"{where}: '{key}' must be a whole number, not {value!r}")
    if minimum is not None and value < minimum:
        raise RimtasError(f"{where}: '{key}' is {value}, below {minimum}")
    return value


def check_devices(devices, names, where):
    for name in names:
        if name not in devices:
            raise RimtasError(f"{where}: device '{name}' is missing")
        device = devices[name]
        label = f"{where} device {name}"
        if device.get("type") not in ("nmos", "pmos"):
            raise RimtasError(f"{label}: type must be nmos or pmos, not {device.get('type')!r}")
        _number(device, "w", label, minimum=MOS_WMIN)
        _number(device, "l", label, minimum=MOS_LMIN)
        device.setdefault("units", 1)
        _number(device, "units", label, integer=True, minimum=1)
    unknown = set(devices) - set(names)
    if unknown:
        raise RimtasError(f"{where}: unknown devices {sorted(unknown)}")


def check_cell(table, integers, devices, where):
    for key in integers:
        _number(table, key, where, integer=True, minimum=1)
    check_devices(table.get("device", {}), devices, where)
    return table


def check_bias(bias, where):
    for key in BIAS_INTEGERS:
        _number(bias, key, where, integer=True, minimum=1)
    resistor = bias.get("resistor")
    if not isinstance(resistor, dict):
        raise RimtasError(f"{where}: table [tsense_bias.resistor] is missing")
    _number(resistor, "w", f"{where} resistor", minimum=RHIGH_WMIN)
    _number(resistor, "segment_l", f"{where} resistor", minimum=RHIGH_LMIN)
    for key in RESISTOR_INTEGERS:
        _number(resistor, key, f"{where} resistor", integer=True,
                minimum=0 if key == "dummies" else 1)
    check_devices(bias.get("device", {}), BIAS_DEVICES, where)
    return bias


def design_point(path=DESIGN):
    design = read_toml(path)
    if "tsense_bias" not in design:
        raise RimtasError(f"{path}: table [tsense_bias] is missing")
    check_bias(design["tsense_bias"], f"{path} [tsense_bias]")
    for cell, (integers, devices) in CELL_TABLES.items():
        if cell not in design:
            raise RimtasError(f"{path}: table [{cell}] is missing")
        check_cell(design[cell], integers, devices, f"{path} [{cell}]")
    _number(design["tsense_core"], "cap_side", f"{path} [tsense_core]", minimum=CMIM_WMIN)
    return design


def limits(path=LIMITS):
    table = read_toml(path)
    if table.get("kit") != KIT:
        raise RimtasError(f"{path}: kit is {table.get('kit')!r}, expected {KIT}")
    if not table.get("corner"):
        raise RimtasError(f"{path}: no [[corner]] entries")
    return table


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_path(kit=KIT):
    path = pdk_root() / kit
    if not (path / "libs.tech").is_dir():
        raise RimtasError(f"process kit '{kit}' is not installed under {pdk_root()}")
    return path


def corners(path=LIMITS):
    return {corner["name"]: corner for corner in limits(path)["corner"]}

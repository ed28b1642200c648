import copy

import pytest

from rimtas import RimtasError
from rimtas import ngspice, spec

CASES = spec.ROOT / "tests" / "cases"


def test_design_point_reads():
    design = spec.design_point()
    assert design["tsense_bias"]["pair_ratio"] >= 1


def test_garbled_design_point():
    with pytest.raises(RimtasError, match="not valid TOML"):
        spec.design_point(CASES / "garbled.toml")


def test_missing_design_point(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        spec.design_point(tmp_path / "absent.toml")


def test_missing_device(tmp_path):
    text = spec.DESIGN.read_text().replace("[tsense_bias.device.m4]", "[tsense_bias.device.m4_gone]")
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(RimtasError, match="device 'm4' is missing"):
        spec.design_point(path)


def test_fractional_ratio_rejected():
    design = copy.deepcopy(spec.read_toml(spec.DESIGN))
    design["tsense_bias"]["pair_ratio"] = 7.5
    with pytest.raises(RimtasError, match="whole number"):
        spec.check_bias(design["tsense_bias"], "case")


def test_length_below_kit_minimum():
    design = copy.deepcopy(spec.read_toml(spec.DESIGN))
    design["tsense_bias"]["device"]["punit"]["l"] = 0.12
    with pytest.raises(RimtasError, match="below 0.13"):
        spec.check_bias(design["tsense_bias"], "case")


def test_kit_not_installed():
    with pytest.raises(RimtasError, match="'nokit' is not installed"):
        spec.kit_path("nokit")
    with pytest.raises(RimtasError, match="'nokit' is not installed"):
        ngspice.model_header(kit="nokit")


def test_limits_read():
    corners = spec.corners()
    assert set(corners) == {"tt", "slow", "fast"}
    assert corners["slow"]["process"] == "ss"

import subprocess
import sys

from rimtas.spec import ROOT


def rimtas(*args, **env):
    return subprocess.run([sys.executable, "-m", "rimtas", *args], cwd=ROOT, capture_output=True, text=True)


def test_unknown_bench_is_clear():
    result = rimtas("bench", "nobench")
    assert result.returncode == 2
    assert "unknown bench 'nobench'" in result.stderr


def test_unknown_verb_fails():
    assert rimtas("sing").returncode != 0


def test_render_writes_netlist():
    result = rimtas("render")
    assert result.returncode == 0, result.stderr
    netlist = (ROOT / "build" / "spice" / "tsense_bias.spice").read_text()
    assert netlist.startswith("* tsense_bias")
    assert ".subckt tsense_bias VDD VSS EN IBIAS IREF VREF" in netlist
    assert " m=" not in netlist


def test_picture_without_layout_is_clear(tmp_path):
    from rimtas import RimtasError
    from rimtas.layout.picture import picture
    import pytest
    with pytest.raises(RimtasError, match="not found"):
        picture("tsense_bias", gds=tmp_path / "absent.gds", out=tmp_path / "cell.png")

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rimtas import RimtasError
from rimtas.coupling import LIMIT_FF, coupling, farads, read_wiring, report
from rimtas.spec import ROOT

CASES = Path(__file__).parent / "cases"
CORE = CASES / "coupling_core.spice"
GARBLED = CASES / "coupling_garbled.spice"


def rimtas(*args):
    return subprocess.run([sys.executable, "-m", "rimtas", *args], cwd=ROOT, capture_output=True, text=True)


# READING

def test_values_with_and_without_a_suffix():
    assert farads("2.0437e-14") == pytest.approx(20.437e-15)
    assert farads("0.12f") == pytest.approx(0.12e-15)
    assert farads("3a") == pytest.approx(3e-18)
    assert farads("1meg") is None
    assert farads("x1") is None


def test_pairs_add_up_in_either_order():
    _, wiring = read_wiring(CORE)
    assert wiring[frozenset(("ibias", "xcomparator_min_n1"))] == pytest.approx(1.201)
    assert wiring[frozenset(("iref", "OSC"))] == pytest.approx(0.9)


# FIGURES AGAINST A HAND COUNT

def test_totals_and_switching_sums():
    found = coupling(CORE)
    # istarve: 10 to VSS, 1.5 to oscb, 0.4 to enb and 0.12 to xpulse_n3
    assert found["istarve"]["total"] == pytest.approx(12.02)
    assert found["istarve"]["switching"] == pytest.approx(2.02)
    # vc: 20 to VSS, 0.999 to rst and to enb, 2 to ibias, which is no switching net
    assert found["vc"]["total"] == pytest.approx(23.998)
    assert found["vc"]["switching"] == pytest.approx(1.998)
    assert found["vref"]["switching"] == 0


def test_largest_neighbour_in_both_orders():
    found = coupling(CORE)
    # oscb comes before enb in the list and is larger, xcomparator_x comes before
    # xcomparator_min_n1 and is smaller
    assert found["istarve"]["worst"] == "oscb"
    assert found["ibias"]["worst"] == "xcomparator_min_n1"
    assert found["vref"]["worst"] == "none"


def test_limit_just_passed_and_just_kept():
    lines, over = report(coupling(CORE), LIMIT_FF)
    # ibias sums to 2.001 fF and vc to 1.998 fF
    assert "ibias" in over and "vc" not in over
    assert "coupling.over = istarve,ibias" in lines
    assert "ibias.switching_ff = 2.001" in lines


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        coupling(tmp_path / "absent.spice")


def test_garbled_capacitor():
    with pytest.raises(RimtasError, match="coupling_garbled.spice:4: cannot read the wiring capacitor"):
        coupling(GARBLED)


def test_missing_net(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("".join(line for line in CORE.read_text().splitlines(keepends=True) if "xpulse_ready" not in line))
    with pytest.raises(RimtasError, match="no net xpulse_ready"):
        coupling(netlist)


def test_netlist_without_wiring(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text("".join(line for line in CORE.read_text().splitlines(keepends=True) if not line.startswith("Cw")))
    with pytest.raises(RimtasError, match="no wiring capacitors"):
        coupling(netlist)


# COMMAND LINE

def test_verb_prints_figures_and_fails_over_the_limit(tmp_path):
    result = rimtas("coupling", str(CORE))
    assert result.returncode == 1
    assert "istarve.oscb_ff = 1.500" in result.stdout
    assert "coupling: reading" in result.stderr
    kept = rimtas("coupling", str(CORE), "--limit", "2.1")
    assert kept.returncode == 0, kept.stderr


def test_verb_on_bad_input(tmp_path):
    assert rimtas("coupling", str(tmp_path / "absent.spice")).returncode == 2
    garbled = tmp_path / "garbled.spice"
    shutil.copy(GARBLED, garbled)
    result = rimtas("coupling", str(garbled))
    assert result.returncode == 2
    assert "cannot read the wiring capacitor" in result.stderr

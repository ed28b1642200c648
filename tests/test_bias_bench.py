import math
import tomllib

import pytest

from rimtas import RimtasError, ngspice
from rimtas.benches import bias
from rimtas.render import cell_netlist
from rimtas.spec import ROOT, design_point

CASES = ROOT / "tests" / "cases"
LEAK_GROUPS = {0: "ptat", 1: "ctat", 2: "ptat", 3: "bias", 4: "ctat"}
BOLTZMANN_VOLTS = 8.617333e-5   # k/q in V/K


def measured():
    return {temp: ngspice.parse_figures((CASES / f"bias_t{temp}.out").read_text()) for temp in (20, 35, 50)}


def rows():
    with open(ROOT / "signoff" / "tsense.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {row["figure"].split(".", 1)[1]: row for row in table["spec"] if row["figure"].startswith("bias.")}


def passes(name, value):
    row = rows()[name]
    return row.get("min", -math.inf) <= value <= row.get("max", math.inf)


# FIGURES OF A GOOD RUN

def test_good_run_meets_every_row():
    figures = bias.figures(measured(), LEAK_GROUPS)
    for name in rows():
        assert passes(name, figures[name]), name
    assert figures["ibias_min_na"] == pytest.approx(108.0)
    assert figures["leak_max_na"] == pytest.approx(0.023)
    assert figures["startup_time_us"] == pytest.approx(0.14)
    assert figures["ctat_overshoot_pct"] == pytest.approx(10.0)
    assert figures["vref_mv_35"] == pytest.approx(255.2)
    assert figures["idd_off_na_50"] == pytest.approx(0.31)


# JUST PAST EACH LIMIT

@pytest.mark.parametrize("temp, name, value, figure, expected", [
    (50, "end_en", lambda values: 0.949 * values[50]["ibias"], "startup_worst_pct", 94.9),
    (35, "ibias", lambda values: 29.9e-9, "ibias_min_na", 29.9),
    (50, "leak3", lambda values: -1.01e-9, "leak_max_na", 1.01),
    (50, "one_ibias", lambda values: 1.01e-9, "ratio_one_ibias_na", 1.01),
])
def test_just_past_limit(temp, name, value, figure, expected):
    values = measured()
    values[temp][name] = value(values)
    result = bias.figures(values, LEAK_GROUPS)[figure]
    assert result == pytest.approx(expected)
    assert not passes(figure, result)


# WORST, LEAST AND GREATEST IN BOTH ORDERS

@pytest.mark.parametrize("low, high", [(20, 50), (50, 20)])
def test_startup_takes_the_lowest(low, high):
    values = measured()
    values[low]["end_ramp1m"] = 0.5 * values[low]["ibias"]
    values[high]["end_en"] = 0.8 * values[high]["ibias"]
    assert bias.figures(values, LEAK_GROUPS)["startup_worst_pct"] == pytest.approx(50)


def test_startup_held_to_its_own_instance():
    """Under mismatch the EN instance may settle lower than the reference instance."""
    values = measured()
    values[50]["final_en"] = values[50]["end_en"] = 0.7 * values[50]["ibias"]
    assert bias.figures(values, LEAK_GROUPS)["startup_pct_en_50"] == pytest.approx(100)
    values[50]["end_en"] = 0.94 * values[50]["final_en"]
    assert bias.figures(values, LEAK_GROUPS)["startup_worst_pct"] == pytest.approx(94)


@pytest.mark.parametrize("low, high", [(20, 50), (50, 20)])
def test_ibias_takes_the_least(low, high):
    values = measured()
    values[low]["ibias"], values[high]["ibias"] = 40e-9, 45e-9
    for case in bias.CASES:
        values[low][f"end_{case}"], values[high][f"end_{case}"] = 40e-9, 45e-9
    assert bias.figures(values, LEAK_GROUPS)["ibias_min_na"] == pytest.approx(40)


@pytest.mark.parametrize("ptat, pb", [(0.5e-9, 0.2e-9), (0.2e-9, 0.5e-9)])
def test_leak_takes_the_greatest(ptat, pb):
    values = measured()
    values[50].update(leak0=ptat, leak2=0.0, leak3=pb, leak1=2e-9)
    figures = bias.figures(values, LEAK_GROUPS)
    assert figures["leak_max_na"] == pytest.approx(0.5)
    assert figures["leak_ctat_na"] == pytest.approx(2.0001)


# MISSING INPUTS

@pytest.mark.parametrize("temp, name", [(20, "end_ramp1m"), (50, "final_en"), (35, "ibias"), (50, "leak3"), (50, "one_ibias")])
def test_missing_value_raises(temp, name):
    values = measured()
    del values[temp][name]
    with pytest.raises(RimtasError, match=name):
        bias.figures(values, LEAK_GROUPS)


def test_dead_bias_gives_failing_figures():
    values = measured()
    for temp in (20, 35, 50):
        values[temp].update(ibias=0.0, ibias_early=0.0, end_ramp1u=0.0, end_ramp1m=0.0, end_en=0.0)
    figures = bias.figures(values, LEAK_GROUPS)
    assert figures["startup_worst_pct"] == 0
    assert not passes("ibias_min_na", figures["ibias_min_na"])


def test_failed_crossing_leaves_no_time():
    values = measured()
    del values[50]["t90_en"]
    figures = bias.figures(values, LEAK_GROUPS)
    assert "startup_us_en_50" not in figures
    assert figures["startup_time_us"] == pytest.approx(0.14)


def test_missing_signoff_netlist_raises(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(RimtasError, match="SIGNOFF_NETLIST"):
        bias.main([])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(RimtasError, match="SIGNOFF_NETLIST"):
        bias.main([])


# EXTRACTED NETLIST

def test_extracted_devices_found_by_connection():
    text = (CASES / "bias_extracted.spice").read_text()
    probe, groups = bias.probe_netlist(text)
    assert groups == {0: "ptat", 1: "ctat", 2: "ptat", 3: "bias"}
    assert "Vleak0 pp__1 leak0 0" in probe
    assert "X12 VDD EN leak3 VDD sg13_lv_pmos" in probe
    assert probe.startswith(".subckt tsense_bias_probe VDD VSS EN IBIAS IREF VREF")


def test_extracted_resistor_chains():
    ports, elements = bias.read_subckt((CASES / "bias_extracted.spice").read_text())
    assert [element.name for element in bias.resistor_chain(elements, "r1")] == ["X3", "X4"]
    assert [element.name for element in bias.resistor_chain(elements, "g3")] == ["X6", "X7"]
    lines = bias.replica_lines(bias.resistor_chain(elements, "r1"), "rep")
    assert lines == ["Xrep_0 rep_0 rep_1 0 rhigh w=0.5u l=40u", "Xrep_1 rep_1 0 0 rhigh w=0.5u l=40u"]


def test_netlist_without_cell_raises():
    with pytest.raises(RimtasError, match="no .subckt tsense_bias"):
        bias.read_subckt((CASES / "divider.sp").read_text())


# PTAT CORE AGAINST THE HAND VALUE

def test_ptat_core_against_kt_ln_n(tmp_path):
    """V(r1) is the PTAT voltage ΔV_GS; the hand value is kT/q·ln N across R1.

    PSP gives more than kT/q·ln N: the drain of M2 sits 0.6 V above that of M1,
    and DIBL raises its current about 1.45 times, which alone adds ln 1.45 / ln 8,
    about 18 %. Moderate inversion adds some more. The bound 1.05 to 1.6 holds
    that and still fails a factor of 2 either way.
    """
    design = design_point()["tsense_bias"]
    resistor = design["resistor"]
    (tmp_path / "cell.spice").write_text(cell_netlist("tsense_bias"))
    chain = bias.resistor_chain(bias.read_subckt(cell_netlist("tsense_bias"))[1], "r1")
    deck = "\n".join([
        "* PTAT core operating point",
        ngspice.model_header("tt"),
        ".include cell.spice",
        "vdd vdd 0 1.2",
        "vib ibias 0 0.3",
        "vir iref vref 0",
        "vis istarve 0 0.4",
        "xdut vdd 0 vdd ibias iref vref istarve tsense_bias",
        "vrep rep_0 0 0.075",
        *bias.replica_lines(chain, "rep"),
        ".control",
        "set num_threads=1",
        "option temp=27",
        "op",
        "let delta_vgs = v(xdut.r1)",
        "let iptat = -v(xdut.r1)*i(vrep)/0.075",
        "print delta_vgs iptat",
        ".endc",
        ".end", ""])
    figures = ngspice.run(deck, tmp_path, expect=["delta_vgs", "iptat"])
    delta_vgs, iptat = figures["delta_vgs"], figures["iptat"]

    # rhigh sheet 1360 ohm/sq over w - 0.08 um of effective width
    r1_hand = resistor["r1_segments"] * 1360 * resistor["segment_l"] / (resistor["w"] - 0.08)
    assert delta_vgs / iptat == pytest.approx(r1_hand, rel=0.05)

    hand = BOLTZMANN_VOLTS * 300.15 * math.log(design["pair_ratio"]) / r1_hand
    assert 1.05 < iptat / hand < 1.6


# LEAKAGE AGAINST THE DEVICES' OWN CHANNEL CURRENT

def test_leakage_against_device_currents(tmp_path):
    """The ammeters of the probe copy against PSP's own drain current of each off device.

    The schematic keeps the instance names, so the channel current ids of MSI,
    MEP and MEB can be read from the devices themselves in the same run. The
    ammeter also carries junction leakage, which is why the bound is 25 %.
    """
    netlist = tmp_path / "cell.spice"
    netlist.write_text(cell_netlist("tsense_bias"))
    probe_text, groups = bias.probe_netlist(netlist.read_text())
    probe = tmp_path / "probe.spice"
    probe.write_text(probe_text)
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header("ff", "bcs", "bcs") + ".temp 27\n.param vdd=1.2\n")
    chains = {net: bias.resistor_chain(bias.read_subckt(netlist.read_text())[1], net) for net in ("r1", "g3")}
    deck = bias.deck(bias.LEAK_TEMPERATURE, "fast", header, netlist, chains, probe=(probe, groups))

    devices = {"msi": "ptat", "mep": "ptat", "meb": "bias"}
    probes = [f"@n.xp.x{name}_0.nsg13_lv_{'nmos' if name == 'msi' else 'pmos'}[ids]" for name in devices]
    window = f"from={bias.SETTLE_FROM} to={bias.STOP}"
    extra = [f"meas tran ids_{name} avg {vector} {window}" for name, vector in zip(devices, probes)]
    deck = deck.replace("set num_threads=1", "set num_threads=1\nsave all " + " ".join(probes), 1)
    deck = deck.replace(".endc", "\n".join(extra) + "\n.endc", 1)
    measured = ngspice.run(deck, tmp_path / "run", expect=[f"ids_{name}" for name in devices])

    ammeters = {"ptat": 0.0, "bias": 0.0}
    for index, group in groups.items():
        if group in ammeters:
            ammeters[group] += abs(measured[f"leak{index}"])
    channels = {"ptat": 0.0, "bias": 0.0}
    for name, group in devices.items():
        channels[group] += abs(measured[f"ids_{name}"])
    for group in ammeters:
        assert channels[group] > 0
        assert ammeters[group] == pytest.approx(channels[group], rel=0.25)

import re
import tomllib

import pytest

from rimtas import RimtasError, convergence, ngspice
from rimtas.benches import comparator
from rimtas.benches.common import Setup
from rimtas.curvature import BOW_TEMPERATURES
from rimtas.render import render_all
from rimtas.spec import ROOT, corners, design_point

START = comparator.START
TVREF = START + 1.875e-6


def measures(delay=75e-9, offset=-2.5e-3, loading=0.2e-3, idd=15e-9):
    """One temperature of the edge and period decks: 100 nA into 0.75 pF, V_REF of 250 mV."""
    return {"vref_a": 0.25, "ibias_a": 100e-9, "tvref_a": TVREF, "tout_a": TVREF + delay, "delay_a": delay,
            "vcout_a": 0.2575, "tlow_a": START + 0.75e-6, "thigh_a": START + 1.5e-6, "vref_b": 0.2502, "ibias_b": 104e-9,
            "trip_b": 0.2502 + offset,
            "vref_r": 0.25 - loading, "idd_p": -idd}


def results(changes=None):
    changes = changes or {}
    return {temp: measures(**changes.get(temp, {})) for temp in BOW_TEMPERATURES}


def signoff_row(name):
    with open(ROOT / "signoff" / "tsense.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    if name not in rows:
        pytest.fail(f"signoff/tsense.toml has no [[spec]] row named '{name}'")
    return rows[name]


# FIGURES BY HAND

def test_figures_at_35_degc():
    values = comparator.figures(results({20: {"offset": 3e-3}, 50: {"offset": -6e-3}}))
    assert values["delay_ns_35"] == pytest.approx(75)
    assert values["cap_pf_35"] == pytest.approx(0.75)
    assert values["delay_trip_ns_35"] == pytest.approx(75 + 0.75e-12 * (0.25 - 0.2477) / 100e-9 * 1e9)
    assert values["trip_offset_mv_35"] == pytest.approx(-2.5)
    assert values["trip_shift_mv_k"] == pytest.approx((-6 - 3) / 30)
    assert values["trip_offset_abs_mv"] == pytest.approx(2.5)
    assert values["vref_shift_mv"] == pytest.approx(0.2)
    assert values["idd_na_35"] == pytest.approx(15)
    assert values["idd_max_na"] == pytest.approx(15)
    assert values["ibias_na_35"] == pytest.approx(100)
    # 0.75 pF from 0 to 250 mV at 100 nA
    assert values["charge_ns_35"] == pytest.approx(1875)


@pytest.mark.parametrize("tvref", [START, START - 1e-6])
def test_charge_before_release_raises(tvref):
    with pytest.raises(RimtasError, match="before its release"):
        comparator.figures({temp: {**measures(), "tvref_a": tvref} for temp in BOW_TEMPERATURES})


def test_delay_from_its_own_measure():
    # tout_a and tvref_a come printed to 10 ps, delay_a to seven digits of the delay
    edge = {**measures(delay=6.93e-9), "delay_a": 6.934041e-9}
    values = comparator.figures({temp: edge for temp in BOW_TEMPERATURES})
    assert values["delay_ns_35"] == pytest.approx(6.934041)


def test_operating_period():
    edge = measures()
    assert comparator.operating_period(edge) == pytest.approx(edge["tout_a"] - START + 50e-9 + 0.5e-6)


@pytest.mark.parametrize("offset", [-4e-3, 4e-3])
def test_trip_offset_sign(offset):
    values = comparator.figures(results({35: {"offset": offset}}))
    assert values["trip_offset_mv_35"] == pytest.approx(offset * 1e3)
    assert values["trip_offset_abs_mv"] == pytest.approx(4)


# WORST OF THE THREE TEMPERATURES, IN BOTH ORDERS

@pytest.mark.parametrize("high, low", [(20, 50), (50, 20)])
@pytest.mark.parametrize("sign", [1, -1])
def test_vref_shift_takes_the_largest(high, low, sign):
    values = comparator.figures(results({high: {"loading": sign * 1.5e-3}, low: {"loading": 0.5e-3}}))
    assert values["vref_shift_mv"] == pytest.approx(1.5)


@pytest.mark.parametrize("high, low", [(20, 50), (50, 20)])
def test_delay_takes_the_largest(high, low):
    values = comparator.figures(results({high: {"delay": 140e-9}, low: {"delay": 30e-9}}))
    assert values["delay_max_ns"] == pytest.approx(140)


@pytest.mark.parametrize("high, low", [(20, 50), (50, 20)])
def test_supply_current_takes_the_largest(high, low):
    values = comparator.figures(results({high: {"idd": 20e-9}, low: {"idd": 14e-9}}))
    assert values["idd_max_na"] == pytest.approx(20)


# JUST PAST EACH LIMIT

LIMIT_CASES = {
    "comparator_vref": ("vref_shift_mv", lambda value: {50: {"loading": value * 1e-3}}),
    "comparator_offset": ("trip_offset_abs_mv", lambda value: {35: {"offset": -value * 1e-3}}),
    "comparator_current": ("idd_max_na", lambda value: {50: {"idd": value * 1e-9}}),
}


# Printed without a row, its figure code tested against 5 mV either way
UNGATED = {"comparator_offset": 5}


def row_or_pending(name, figure):
    if name in UNGATED:
        return {"figure": f"comparator.{figure}", "max": UNGATED[name]}
    return signoff_row(name)


@pytest.mark.parametrize("name", LIMIT_CASES)
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_just_past_limit(name, share, passes):
    figure, changes = LIMIT_CASES[name]
    row = row_or_pending(name, figure)
    assert row["figure"] == f"comparator.{figure}"
    value = comparator.figures(results(changes(share * row["max"])))[figure]
    assert value == pytest.approx(share * row["max"])
    assert (value <= row["max"]) is passes


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("temp", BOW_TEMPERATURES)
def test_missing_temperature_raises(temp):
    values = results()
    del values[temp]
    with pytest.raises(RimtasError, match=f"{temp} degC"):
        comparator.figures(values)


@pytest.mark.parametrize("name", comparator.EDGE_NAMES + comparator.PERIOD_NAMES)
def test_missing_measure_raises(name):
    values = results()
    del values[35][name]
    with pytest.raises(RimtasError, match=name):
        comparator.figures(values)


@pytest.mark.parametrize("name", ["ibias_a", "ibias_b"])
@pytest.mark.parametrize("current", [0.0, -1e-9])
def test_dead_bias_raises(name, current):
    values = results()
    values[20][name] = current
    with pytest.raises(RimtasError, match="has not started"):
        comparator.figures(values)


def test_dead_forced_bias_quoted():
    values = results()
    values[20]["ibias_b"] = -1e-9
    with pytest.raises(RimtasError, match="forced unit is -1e-09 A"):
        comparator.figures(values)


def test_reversed_slope_raises():
    values = results()
    values[50]["thigh_a"] = values[50]["tlow_a"]
    with pytest.raises(RimtasError, match="no later than"):
        comparator.figures(values)


@pytest.mark.parametrize("tout", [START, START - 1e-9])
def test_edge_before_release_raises(tout):
    with pytest.raises(RimtasError, match="after V_C is released"):
        comparator.operating_period({**measures(), "tout_a": tout})


# DECKS

def test_decks_render(tmp_path):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    decks = {kind: comparator.deck(kind, 35, setup) for kind in comparator.EDGE_DECKS}
    for kind, unit in (("charge", "a"), ("forced", "b"), ("reference", "r")):
        text = decks[kind]
        assert f'.include "{setup.header}"' in text and "option temp=35" in text
        assert f"xbias_{unit} vdd 0 vdd ibias_{unit} iref_{unit} vref_{unit}" in text
        assert text.count("xbias_") == 1, kind
        for name in comparator.DECK_NAMES[kind]:
            assert f"meas tran {name} " in text, name
    assert "xdut_a vddc_a 0 vc_a ibias_a" in decks["charge"] and "xdut_b vddc_b 0 vc_b ibias_b" in decks["forced"]
    assert f"vvc_b vc_b 0 pwl 0 0 {START:.6g} 0 {START + comparator.FORCED_SPAN:.6g} 0.4" in decks["forced"]
    assert "s_a vc_a 0 reset_a 0 reset_switch" in decks["charge"] and ".model reset_switch sw" in decks["charge"]
    assert "xdut_" not in decks["reference"] and "vib_r ibias_r 0 0.3" in decks["reference"]
    assert sorted(name for kind in comparator.EDGE_DECKS for name in comparator.DECK_NAMES[kind]) == \
        sorted(comparator.EDGE_NAMES)

    period = comparator.operating_period(measures())
    timed = comparator.deck("period", 35, setup, period)
    assert "xdut_p vddc_p 0 vc_p ibias_p" in timed
    assert "s_p vc_p 0 reset_p 0 reset_switch" in timed
    assert f"vreset_p reset_p 0 pulse 1 0 {comparator.PERIOD_START:.6g} 1n 1n {period - comparator.RESET_WIDTH:.6g} {period:.6g}" in timed
    assert "meas tran idd_p avg i(vdc_p)" in timed


def test_decks_load_ports_with_core_wiring(tmp_path):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic",
                  {"ibias": 7.4e-15, "out": 1.1e-14})
    for kind, unit in (("charge", "a"), ("forced", "b")):
        text = comparator.deck(kind, 35, setup)
        assert f"cwire_ibias_{unit} ibias_{unit} 0 7.4e-15" in text
        assert f"cwire_out_{unit} out_{unit} 0 1.1e-14" in text
    assert "cwire_" not in comparator.deck("reference", 35, setup)
    bare = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    assert "cwire_" not in comparator.deck("charge", 35, bare)


@pytest.mark.parametrize("wiring, message", [({"cmp": 1e-15}, "no port cmp"), ({"out": -1e-15}, "0 to 1 pF"),
                                             ({"out": "7f"}, "0 to 1 pF"), ({"vc": 2e-12}, "0 to 1 pF")])
def test_decks_refuse_bad_wiring(tmp_path, wiring, message):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic", wiring)
    with pytest.raises(RimtasError, match=message):
        comparator.deck("charge", 35, setup)


def tran_stop(text):
    return float(re.search(r"(?m)^tran \S+ (\S+) 0 ", text).group(1))


def test_edge_decks_end_at_their_last_edge(tmp_path):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    charge, forced = (comparator.deck(kind, 35, setup) for kind in ("charge", "forced"))
    for text in (charge, forced):
        assert re.search(r"(?m)^option .*$", text).group(0).endswith(" autostop")
        assert tran_stop(text) == pytest.approx(START + comparator.FORCED_SPAN + 4e-6)
    assert f".meas tran stop_out_a when v(out_a)={{vdd/2}} rise=1 from={START:.6g}" in charge
    assert f".meas tran stop_vc_a when v(vc_a)=v(vref_a) rise=1 from={START:.6g}" in charge
    assert f".meas tran stop_out_b when v(out_b)={{vdd/2}} rise=1 from={START:.6g}" in forced
    assert "stop_vc_b" not in forced and "stop_out_a" not in forced

    reference = comparator.deck("reference", 35, setup)
    assert "autostop" not in reference and ".meas" not in reference
    assert tran_stop(reference) == pytest.approx(comparator.REFERENCE_STOP)
    window = f"from={comparator.REFERENCE_STOP - comparator.SETTLE_SPAN:.6g} to={comparator.REFERENCE_STOP:.6g}"
    assert f"meas tran vref_r avg v(vref_r) {window}" in reference

    timed = comparator.deck("period", 35, setup, 3e-6)
    assert "autostop" not in timed and ".meas" not in timed
    assert tran_stop(timed) == pytest.approx(comparator.PERIOD_START + 9e-6)
    assert f"from={comparator.PERIOD_START + 3e-6:.6g} to={comparator.PERIOD_START + 9e-6:.6g}" in timed


def test_charge_deck_is_the_pulse_benchs_unit(tmp_path):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    charge = comparator.deck("charge", 35, setup)
    assert "xdut_a " in charge and "xdut_b " not in charge and "xbias_r " not in charge
    assert comparator.CHARGE_NAMES == comparator.DECK_NAMES["charge"]
    assert {"vref_a", "ibias_a", "tvref_a", "tout_a", "tlow_a", "thigh_a", "delay_a"} <= set(comparator.CHARGE_NAMES)


def test_edge_run_lets_the_stop_edges_fail(tmp_path, monkeypatch):
    calls = []

    def fake(text, folder, expect=(), may_fail=()):
        calls.append((expect, may_fail))
        return measures()

    monkeypatch.setattr(ngspice, "run", fake)
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    assert comparator.run_edge(35, setup, tmp_path / "run") == measures()
    assert comparator.run_edge(35, setup, tmp_path / "run", kind="charge") == measures()
    charge = (comparator.CHARGE_NAMES, ("stop_out_a", "stop_vc_a"))
    assert calls == [charge, (("vref_b", "ibias_b", "trip_b"), ("stop_out_b",)), (("vref_r",), ()), charge]


@pytest.mark.parametrize("kind, missing", [("charge", "tout_a"), ("edge", "tout_a"), ("edge", "trip_b"),
                                           ("edge", "vref_r"), ("forced", "trip_b"), ("reference", "vref_r")])
def test_edge_run_missing_measure_raises(tmp_path, monkeypatch, kind, missing):
    deck_text = {}

    def fake_execute(folder, name, kit=None):
        deck_text["text"] = (folder / name).read_text()
        printed = "".join(f"{name} = {value:.6e}\n" for name, value in measures().items() if name != missing)
        return 0, printed, "", 1.0

    monkeypatch.setattr(ngspice, "execute", fake_execute)
    monkeypatch.setattr(ngspice.shutil, "which", lambda name: "/bin/true")
    monkeypatch.setattr(ngspice, "prepare", lambda folder, kit=None: folder.mkdir(parents=True, exist_ok=True) or folder)
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    with pytest.raises(ngspice.NgspiceError, match=missing):
        comparator.run_edge(35, setup, tmp_path / "run", kind=kind)
    assert ("autostop" in deck_text["text"]) is (missing != "vref_r")


@pytest.mark.parametrize("kind", ["period", "nokind"])
def test_edge_run_unknown_kind_raises(tmp_path, kind):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    with pytest.raises(RimtasError, match=f"unknown comparator deck '{kind}'"):
        comparator.run_edge(35, setup, tmp_path / "run", kind=kind)


def test_convergence_runs_the_charge_deck_alone(tmp_path, monkeypatch):
    texts = []

    def fake(text, folder, expect=(), may_fail=()):
        texts.append(text)
        return measures(delay=6.934041e-9)

    monkeypatch.setattr(ngspice, "run", fake)
    setup = Setup("fast", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    values = convergence.comparator_run(setup, comparator.NUMERICS, 50, tmp_path / "run", [])
    assert values == {"delay_ns_50": pytest.approx(6.934041)}
    assert len(texts) == 1 and "xdut_a " in texts[0] and "xbias_b " not in texts[0] and "xbias_r " not in texts[0]


@pytest.mark.parametrize("period", [None, comparator.RESET_WIDTH])
def test_period_no_longer_than_reset_raises(tmp_path, period):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_comparator.spice", tmp_path, "schematic")
    with pytest.raises(RimtasError, match="reset pulse"):
        comparator.deck("period", 35, setup, period)


# DELAY AGAINST IDEAL BIAS SOURCES

def ideal_deck(header, netlist, ibias, iref, vref, capacitance, vdd, start):
    """Unit a of the edge deck with tsense_bias replaced by ideal sources and R3 by a resistor.

    Every measure ends in _ideal because ngspice replaces a node's vector
    by a measure of the same name.
    """
    hold = f"from={start - comparator.SETTLE_SPAN:.6g} to={start}"
    return "\n".join([
        "* tsense_comparator delay with ideal bias sources",
        f'.include "{header}"',
        f'.include "{netlist}"',
        ".model reset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16",
        f"vdd vdd 0 pwl 0 0 {comparator.RAMP} {{vdd}}",
        f"bbias vdd ibias i={ibias:.6g}*tanh((v(vdd)-v(ibias))/0.05)",
        f"bref vdd iref i={iref:.6g}*tanh((v(vdd)-v(iref))/0.05)",
        "vr3 vref r3 0",
        f"r3 r3 0 {vref / iref:.6g}",
        "vdc vddc vdd 0",
        "xdut vddc 0 vc ibias iref vref out tsense_comparator",
        f"xloadp load out vdd vdd sg13_lv_pmos {comparator.LOAD_P}",
        f"xloadn load out 0 0 sg13_lv_nmos {comparator.LOAD_N}",
        "vcap vc cap 0",
        f"c cap 0 {capacitance:.6g}",
        "s vc 0 reset 0 reset_switch",
        f"vreset reset 0 pwl 0 1 {start} 1 {start + 1e-9:.6g} 0",
        ".control",
        "set num_threads=1",
        "option temp=35 method=gear reltol=1e-4 rshunt=1e14",
        f"tran {comparator.NUMERICS.step} {start + 4e-6:.6g} 0 {comparator.NUMERICS.step}",
        f"meas tran vref_ideal avg v(vref) {hold}",
        f"meas tran iref_ideal avg i(vr3) {hold}",
        f"meas tran tvref_ideal when v(vc)=vref_ideal rise=1 from={start}",
        f"meas tran tout_ideal when v(out)={vdd / 2} rise=1 from={start}",
        ".endc",
        ".end", ""])


IDEAL_START = 5e-6  # release of both decks, early to keep the test short


def test_delay_against_ideal_sources(tmp_path, monkeypatch):
    """Delay from V_C crossing V_REF to OUT crossing VDD/2, with tsense_bias and with ideal sources.

    The charge deck has no probe on IREF, so I_REF is read from the channel
    current of the MD diode units. Both decks release V_C at IDEAL_START,
    and gave the same delays to 0.1 ns when released at 20 us as the bench is.
    25 % still fails a factor of 2 or an edge taken from the wrong crossing.
    """
    spice = tmp_path / "spice"
    render_all(spice)
    monkeypatch.setattr(comparator, "BIAS_NETLIST", spice / "tsense_bias.spice")
    monkeypatch.setattr(comparator, "START", IDEAL_START)
    vdd = corners()["tt"]["vdd"]
    header = tmp_path / "header.spice"
    header.write_text(ngspice.model_header("tt") + f".temp 27\n.param vdd={vdd}\n")
    setup = Setup("tt", header, spice / "tsense_comparator.spice", tmp_path, "schematic")

    # charge deck with tsense_bias
    units = range(design_point()["tsense_comparator"]["diode_units"])
    probes = [f"@n.xdut_a.xmd_{index}.nsg13_lv_nmos[ids]" for index in units]
    hold = f"from={IDEAL_START - comparator.SETTLE_SPAN:.6g} to={IDEAL_START:.6g}"
    extra = [f"meas tran iref{index}_a avg {probe} {hold}" for index, probe in zip(units, probes)]
    deck = comparator.deck("charge", 35, setup)
    deck = deck.replace("set num_threads=1", "set num_threads=1\nsave all " + " ".join(probes), 1)
    deck = deck.replace(".endc", "\n".join(extra) + "\n.endc", 1)
    edge = ngspice.run(deck, tmp_path / "bias", expect=comparator.CHARGE_NAMES + tuple(f"iref{index}_a" for index in units),
                       may_fail=comparator.stop_names("charge"))
    iref = sum(edge[f"iref{index}_a"] for index in units)
    capacitance = edge["ibias_a"] * (edge["thigh_a"] - edge["tlow_a"]) / (comparator.SLOPE_TO - comparator.SLOPE_FROM)
    delay_bias = comparator.edge_delay(edge, "charge deck")

    # same unit with ideal sources
    deck = ideal_deck(header, setup.netlist, edge["ibias_a"], iref, edge["vref_a"], capacitance, vdd, IDEAL_START)
    ideal = ngspice.run(deck, tmp_path / "ideal", expect=("vref_ideal", "iref_ideal", "tvref_ideal", "tout_ideal"))
    delay_ideal = ideal["tout_ideal"] - ideal["tvref_ideal"]
    print(f"delay at tt, 35 degC: {delay_bias * 1e9:.1f} ns with tsense_bias, {delay_ideal * 1e9:.1f} ns with ideal sources")

    assert iref == pytest.approx(245e-9, rel=0.15)   # the bias bench reads 245 nA
    assert ideal["iref_ideal"] == pytest.approx(iref, rel=0.01)
    assert ideal["vref_ideal"] == pytest.approx(edge["vref_a"], rel=0.01)
    assert delay_ideal == pytest.approx(delay_bias, rel=0.25)

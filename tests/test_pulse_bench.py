import re
import tomllib

import pytest

from rimtas import RimtasError, ngspice
from rimtas.benches import comparator, pulse
from rimtas.benches.common import Setup
from rimtas.curvature import BOW_TEMPERATURES as TEMPERATURES, CODES, bow
from rimtas.render import render_all
from rimtas.spec import ROOT, corners, design_point, kit_path

# HAND-BUILT OSCILLATOR
CAPACITANCE = 0.75e-12
VREF = 0.255
IBIAS = 100e-9           # at 35 degC
IBIAS_SLOPE = 0.011      # 1/K
IBIAS_BEND = 2.5e-5      # 1/K^2, puts the null near code 3
DELAY = 75e-9
TVREF = 21.875e-6

# HAND-BUILT PULSES
WIDTH = 640e-9           # code 0, and W_p falls as 5/(5 + code)
LATCH = 30e-9
IDD = 40e-9
RECOVERY = 20e-9
TIN = pulse.PULSES[0] + pulse.EDGE / 2


def hand_width(code):
    return WIDTH * 5 / (5 + code)


def edge(temp, bend=IBIAS_BEND):
    """Comparator edge deck measures with I_BIAS = I_0(1 + K_B1·ΔT + K_B2·ΔT²)."""
    offset = temp - 35
    ibias = IBIAS * (1 + IBIAS_SLOPE * offset + bend * offset ** 2)
    return {"ibias_a": ibias, "vref_a": VREF, "tvref_a": TVREF, "tout_a": TVREF + DELAY,
            "tlow_a": comparator.START + CAPACITANCE * comparator.SLOPE_FROM / ibias,
            "thigh_a": comparator.START + CAPACITANCE * comparator.SLOPE_TO / ibias}


def oscillators(bend=IBIAS_BEND):
    return {temp: pulse.oscillator_point(edge(temp, bend)) for temp in TEMPERATURES}


def results(width=None, short=None, latch=None, idd=None, held=None):
    """Pulse deck measures at every temperature and code; each argument maps (temp, code) to a change.

    held gives the rises after rh1 as a tuple of up to two times, or None for a missing rise.
    """
    width, short, latch, idd, held = (table or {} for table in (width, short, latch, idd, held))
    values = {}
    for temp in TEMPERATURES:
        measured = {}
        for code in CODES:
            key = (temp, code)
            pulse_width = width.get(key, hand_width(code))
            rise = TIN + latch.get(key, LATCH)
            held_rise = pulse.HELD + LATCH
            held_fall = held_rise + pulse_width
            later = held.get(key, (held_fall + RECOVERY, held_fall + 2 * RECOVERY + pulse_width))
            measured.update({f"rs_{code}": rise, f"fs_{code}": rise + short.get(key, pulse_width),
                             f"tin_{code}": TIN, f"idd_{code}": -idd.get(key, IDD),
                             f"rh1_{code}": held_rise, f"fh1_{code}": held_fall})
            for count, moment in zip((2, 3), later):
                if moment is not None:
                    measured[f"rh{count}_{code}"] = moment
        values[temp] = measured
    return values


def figures(**changes):
    return pulse.figures(results(**changes), oscillators())


def widths_for_bows(bows):
    """W_p at 35 degC that gives each code exactly the bow asked for, with W_p at 20 and 50 degC untouched."""
    points = oscillators()
    fixed = {temp: pulse.period(dict(points[temp], latch=LATCH), 0) for temp in TEMPERATURES}
    width = {}
    for code, target in bows.items():
        low = 1 / (fixed[20] + hand_width(code))
        high = 1 / (fixed[50] + hand_width(code))
        middle = (low + high) / 2 - target * (high - low) / 30
        width[35, code] = 1 / middle - fixed[35]
    return width


def linear_bows(null, slope):
    return {code: slope * (code - null) for code in CODES}


def pulse_rows():
    with open(ROOT / "signoff" / "tsense.toml", "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    return {row["name"]: row for row in rows if row.get("figure", "").startswith("pulse.")}


def signoff_row(name):
    rows = pulse_rows()
    if name not in rows:
        pytest.fail(f"signoff/tsense.toml has no [[spec]] row named '{name}'")
    return rows[name]


def passes(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


# FIGURE CODE BY HAND

def test_period_by_hand():
    point = {"capacitance": 0.75e-12, "vref": 0.255, "ibias": 100e-9, "delay": 75e-9, "latch": 30e-9}
    assert pulse.period(point, 500e-9) == pytest.approx(1.9125e-6 + 75e-9 + 30e-9 + 500e-9)


def test_oscillator_point_by_hand():
    point = pulse.oscillator_point(edge(35))
    assert point["capacitance"] == pytest.approx(0.75e-12)
    assert point["ibias"] == pytest.approx(100e-9)
    assert point["vref"] == pytest.approx(0.255)
    assert point["delay"] == pytest.approx(75e-9)


def test_figures_by_hand():
    values = figures()
    assert values["wp_ns_c0_35"] == pytest.approx(640)
    assert values["wp_ns_c7_50"] == pytest.approx(640 * 5 / 12)
    assert values["wp_step_min_pct"] == pytest.approx(100 / 12)   # code 6 to 7
    assert values["wp_tc_pct_k"] == pytest.approx(0)
    assert values["short_input_pct"] == pytest.approx(0)
    assert values["level_set_pulses"] == 3
    assert values["idd_max_na"] == pytest.approx(40)
    assert values["latch_delay_ns"] == pytest.approx(30)

    null = values["null_code"]
    inside = int(null)
    assert values["span_margin_codes"] == pytest.approx(min(null - 1, 6 - null))
    assert values["step_error_c"] == pytest.approx(abs(values[f"bow_c{inside + 1}"] - values[f"bow_c{inside}"]))


def test_bow_of_one_code_by_hand():
    frequencies = {}
    for temp in TEMPERATURES:
        ibias = edge(temp)["ibias_a"]
        frequencies[temp] = 1 / (CAPACITANCE * VREF / ibias + DELAY + LATCH + hand_width(3))
    expected = ((frequencies[20] + frequencies[50]) / 2 - frequencies[35]) / ((frequencies[50] - frequencies[20]) / 30)
    assert figures()["bow_c3"] == pytest.approx(expected)


def test_longer_pulse_bends_down():
    """The bow falls as W_p grows, so code 0 is negative, code 7 positive and the null lies between."""
    values = figures()
    bows = [values[f"bow_c{code}"] for code in CODES]
    assert bows[0] < 0 < bows[-1]
    assert bows == sorted(bows)
    assert 0 < values["null_code"] < 7
    points = oscillators()
    assert values["bow_c0"] < bow(*(1 / pulse.period(dict(points[temp], latch=LATCH), WIDTH / 2)
                                    for temp in TEMPERATURES))


def test_bows_by_construction():
    values = figures(width=widths_for_bows(linear_bows(2.6, 0.15)))
    for code in CODES:
        assert values[f"bow_c{code}"] == pytest.approx(0.15 * (code - 2.6), abs=1e-9)
    assert values["null_code"] == pytest.approx(2.6)
    assert values["span_margin_codes"] == pytest.approx(1.6)
    assert values["step_error_c"] == pytest.approx(0.15)
    assert values["wp_step_min_pct"] > 1


@pytest.mark.parametrize("null, margin", [(1.4, 0.4), (5.7, 0.3), (0.5, -0.5), (6.8, -0.8)])
def test_span_margin_from_either_end(null, margin):
    values = figures(width=widths_for_bows(linear_bows(null, 0.1)))
    assert values["null_code"] == pytest.approx(null)
    assert values["span_margin_codes"] == pytest.approx(margin)


def test_lengthening_step_is_negative():
    width = {(35, 4): hand_width(3) * 1.02}
    values = figures(width=width)
    assert values["wp_step_min_pct"] == pytest.approx(-2)
    assert not passes(signoff_row("pulse_monotonic"), values["wp_step_min_pct"])


# WORST OVER TEMPERATURES AND CODES, IN BOTH ORDERS

@pytest.mark.parametrize("cold_share, hot_share", [(3, 5), (5, 3)])
def test_step_takes_the_least(cold_share, hot_share):
    width = {(20, 3): hand_width(2) * (1 - cold_share / 100), (50, 6): hand_width(5) * (1 - hot_share / 100)}
    assert figures(width=width)["wp_step_min_pct"] == pytest.approx(3)


@pytest.mark.parametrize("steep, gentle", [(2, 6), (6, 2)])
@pytest.mark.parametrize("hot", [50, 20])
def test_temperature_slope_takes_the_largest(steep, gentle, hot):
    width = {(hot, steep): hand_width(steep) * 1.012, (hot, gentle): hand_width(gentle) * 0.994}
    assert figures(width=width)["wp_tc_pct_k"] == pytest.approx(1.2 / 30)


@pytest.mark.parametrize("large, small", [((20, 1), (50, 6)), ((50, 6), (20, 1))])
@pytest.mark.parametrize("sign", [1, -1])
def test_short_input_takes_the_largest(large, small, sign):
    short = {large: hand_width(large[1]) * (1 + sign * 0.015), small: hand_width(small[1]) * 1.005}
    assert figures(short=short)["short_input_pct"] == pytest.approx(1.5)


def held_rises(code, count):
    """Rises of a held input after rh1 that give count pulses in all."""
    held_fall = pulse.HELD + LATCH + hand_width(code)
    second = held_fall + RECOVERY
    third = second + RECOVERY + hand_width(code)
    return ((None, None), (second, None), (second, third))[count - 1]


@pytest.mark.parametrize("fewer, more", [((35, 2), (50, 5)), ((50, 5), (35, 2))])
def test_level_set_takes_the_least(fewer, more):
    held = {fewer: held_rises(fewer[1], 1), more: held_rises(more[1], 2)}
    assert figures(held=held)["level_set_pulses"] == 1


def test_level_set_counts_to_ten_widths():
    code = 4
    width = (pulse.HELD + LATCH + hand_width(code)) - (pulse.HELD + LATCH)
    limit = pulse.HELD + pulse.LEVEL_SPAN * width
    assert figures(held={(35, code): (limit, None)})["level_set_pulses"] == 2
    assert figures(held={(35, code): (limit * (1 + 1e-9), None)})["level_set_pulses"] == 1
    assert figures(held={(35, code): (limit - 1e-9, limit + 1e-9)})["level_set_pulses"] == 2


def test_level_set_missing_rise_is_no_pulse():
    assert figures(held={(20, 0): (None, None)})["level_set_pulses"] == 1
    assert figures(held={(20, 0): (held_rises(0, 2)[0], None)})["level_set_pulses"] == 2


@pytest.mark.parametrize("high, low", [((20, 0), (50, 7)), ((50, 7), (20, 0))])
def test_supply_current_takes_the_largest(high, low):
    assert figures(idd={high: 120e-9, low: 60e-9})["idd_max_na"] == pytest.approx(120)


@pytest.mark.parametrize("slow, fast", [((20, 7), (50, 1)), ((50, 1), (20, 7))])
def test_latch_delay_takes_the_largest(slow, fast):
    assert figures(latch={slow: 45e-9, fast: 35e-9})["latch_delay_ns"] == pytest.approx(45)


# JUST PAST EACH LIMIT

def step_case(value):
    return {"width": {(50, 5): hand_width(4) * (1 - value / 100)}}


def span_case(value):
    return {"width": widths_for_bows(linear_bows(pulse.SPAN_CODES[0] + value, 0.1))}


def bow_step_case(value):
    return {"width": widths_for_bows(linear_bows(3.5, value))}


def tc_case(value):
    return {"width": {(50, 3): hand_width(3) * (1 + 30 * value / 100)}}


def short_case(value):
    return {"short": {(20, 6): hand_width(6) * (1 + value / 100)}}


def level_case(value):
    return {"held": {(35, 7): held_rises(7, int(value))}}


def current_case(value):
    return {"idd": {(50, 0): value * 1e-9}}


def relative(limit):
    return 0.99 * limit, 1.01 * limit


LIMIT_CASES = {
    "wp_step_min_pct": (step_case, relative),
    "span_margin_codes": (span_case, lambda limit: (limit - 0.01, limit + 0.01)),
    "step_error_c": (bow_step_case, relative),
    "wp_tc_pct_k": (tc_case, relative),
    "short_input_pct": (short_case, relative),
    "level_set_pulses": (level_case, lambda limit: (limit - 1, limit)),
    "idd_max_na": (current_case, relative),
}
GATED = sorted(pulse_rows())


def test_every_pulse_row_has_a_limit_case():
    assert GATED, "signoff/tsense.toml has no pulse rows"
    for name in GATED:
        assert signoff_row(name)["figure"].removeprefix("pulse.") in LIMIT_CASES, name


SAMPLES = {"wp_step_min_pct": 1.5, "span_margin_codes": 0.3, "step_error_c": 0.25, "wp_tc_pct_k": 0.03,
           "short_input_pct": 1.5, "level_set_pulses": 2, "idd_max_na": 140}


@pytest.mark.parametrize("figure", LIMIT_CASES)
def test_limit_case_reaches_its_figure(figure):
    case, _ = LIMIT_CASES[figure]
    assert figures(**case(SAMPLES[figure]))[figure] == pytest.approx(SAMPLES[figure], abs=1e-9)


@pytest.mark.parametrize("name", GATED)
@pytest.mark.parametrize("over", [False, True])
def test_just_past_limit(name, over):
    row = signoff_row(name)
    figure = row["figure"].removeprefix("pulse.")
    case, targets = LIMIT_CASES[figure]
    limit = row["min"] if "min" in row else row["max"]
    target = targets(limit)[over]
    value = figures(**case(target))[figure]
    assert value == pytest.approx(target, abs=1e-9)
    assert passes(row, value) is (over if "min" in row else not over)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("temp", TEMPERATURES)
@pytest.mark.parametrize("table", ["results", "oscillators"])
def test_missing_temperature_raises(temp, table):
    inputs = {"results": results(), "oscillators": oscillators()}
    del inputs[table][temp]
    with pytest.raises(RimtasError, match=f"{temp} degC"):
        pulse.figures(inputs["results"], inputs["oscillators"])


@pytest.mark.parametrize("name", pulse.PULSE_NAMES)
def test_missing_measure_raises(name):
    values = results()
    del values[35][f"{name}_3"]
    with pytest.raises(RimtasError, match=f"{name}_3"):
        pulse.figures(values, oscillators())


@pytest.mark.parametrize("rise, fall", [("rh1", "fh1"), ("rs", "fs")])
@pytest.mark.parametrize("gap", [0, -50e-9])
def test_fall_before_rise_raises(rise, fall, gap):
    values = results()
    values[50][f"{fall}_6"] = values[50][f"{rise}_6"] + gap
    with pytest.raises(RimtasError, match="code 6: no pulse on RST"):
        pulse.figures(values, oscillators())


def test_falling_bias_raises_through_figures():
    points = oscillators(bend=0)
    points[20], points[50] = points[50], points[20]
    with pytest.raises(RimtasError, match="code 0: f_osc does not rise"):
        pulse.figures(results(), points)


def test_equal_bows_raise_through_figures():
    width = {(temp, code): hand_width(0) for temp in TEMPERATURES for code in CODES}
    with pytest.raises(RimtasError, match="no null code"):
        figures(width=width)


def test_oscillator_point_from_the_charge_deck():
    measured = {name: value for name, value in edge(35).items() if name in comparator.CHARGE_NAMES}
    assert pulse.oscillator_point(measured) == pulse.oscillator_point(edge(35))


@pytest.mark.parametrize("name", ["ibias_a", "vref_a", "tvref_a", "tout_a", "tlow_a", "thigh_a"])
def test_oscillator_point_missing_measure_raises(name):
    measured = edge(35)
    del measured[name]
    with pytest.raises(RimtasError, match=name):
        pulse.oscillator_point(measured)


@pytest.mark.parametrize("change", [{"ibias_a": 0.0}, {"ibias_a": -1e-9}, {"thigh_a": 20.5e-6, "tlow_a": 20.5e-6}])
def test_oscillator_point_unusable_raises(change):
    with pytest.raises(RimtasError, match="not usable"):
        pulse.oscillator_point({**edge(35), **change})


# DECKS

ISTARVE = 7.36781e-08   # A, the bias cell's ISTARVE at tt and 35 degC


def local_setup(folder):
    return Setup("tt", folder / "header.spice", folder / "tsense_pulse.spice", folder, "schematic")


def test_deck_loads_rst_and_istarve_with_core_wiring(tmp_path):
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "tsense_pulse.spice", tmp_path, "schematic",
                  {"rst": 3.84e-14, "istarve": 1.34e-14})
    text = pulse.deck(35, 4, setup, ISTARVE)
    assert "cwire_rst rst 0 3.84e-14" in text and "cwire_istarve_dut istarve_dut 0 1.34e-14" in text
    assert "cwire_" not in pulse.deck(35, 4, local_setup(tmp_path), ISTARVE)
    with pytest.raises(RimtasError, match="no port cmp"):
        pulse.deck(35, 4, Setup("tt", tmp_path / "h", tmp_path / "n", tmp_path, "schematic", {"cmp": 1e-15}), ISTARVE)


@pytest.mark.parametrize("code", [-1, 8])
def test_deck_code_outside_range_raises(tmp_path, code):
    with pytest.raises(RimtasError, match=f"TRIM code {code} is outside 0 to 7"):
        pulse.deck(35, code, local_setup(tmp_path), ISTARVE)


def test_deck_sets_trim_bits(tmp_path):
    text = pulse.deck(35, 6, local_setup(tmp_path), ISTARVE)
    assert "option temp=35" in text and f'.include "{tmp_path / "header.spice"}"' in text
    assert "vtrim0 trim0 0 0" in text
    assert "vtrim1 trim1 0 {vdd}" in text
    assert "vtrim2 trim2 0 {vdd}" in text
    assert "xdut vddp 0 in istarve_dut trim0 trim1 trim2 rst tsense_pulse" in text
    assert "iis vdd istarve 7.36781e-08" in text and "xbias" not in text
    for name in pulse.PULSE_NAMES + ("istarve", "rh2", "rh3"):
        assert f"meas tran {name} " in text, name


@pytest.mark.parametrize("current", [0, -1e-9, None, "74n", True])
def test_deck_without_a_usable_istarve_raises(tmp_path, current):
    with pytest.raises(RimtasError, match="ISTARVE of the width deck"):
        pulse.deck(35, 4, local_setup(tmp_path), current)


def test_starve_deck_loads_the_bias_cell_with_the_pulse_generator(tmp_path):
    text = pulse.starve_deck(20, local_setup(tmp_path))
    assert f'.include "{pulse.BIAS_NETLIST}"' in text
    assert "xbias vdd 0 vdd ibias iref vref istarve tsense_bias" in text
    assert "xdut vddp 0 in istarve_dut trim0 trim1 trim2 rst tsense_pulse" in text
    assert "vin in 0 0" in text and "option temp=20 method=gear reltol=1e-06 rshunt=1e12" in text
    assert re.search(r"(?m)^tran 1e-08 3e-06 0 1e-08$", text)
    assert "meas tran istarve avg i(vis) from=2e-06 to=3e-06" in text


@pytest.mark.parametrize("printed, message", [({"istarve": 0.0}, "ISTARVE is 0 A"),
                                              ({"istarve": -7e-8}, "ISTARVE is -7e-08 A")])
def test_starving_current_not_positive_raises(monkeypatch, tmp_path, printed, message):
    monkeypatch.setattr(pulse.ngspice, "run", lambda text, folder, expect=(): printed)
    with pytest.raises(RimtasError, match=message):
        pulse.starving_current(35, local_setup(tmp_path), tmp_path / "starve")


def test_starving_current_missing_measure_raises(monkeypatch, tmp_path):
    def fake_run(text, folder, expect=()):
        raise ngspice.NgspiceError(f"{folder / 'deck.sp'}: ngspice printed no {', '.join(expect)}")

    monkeypatch.setattr(pulse.ngspice, "run", fake_run)
    with pytest.raises(ngspice.NgspiceError, match="printed no istarve"):
        pulse.starving_current(35, local_setup(tmp_path), tmp_path / "starve")


# W_P AGAINST THE CHARGE OF THE STARVED STAGES

# The oxide thickness is parameter TOXO of model sg13g2_lv_nmos_psp (the PSP core
# of sg13_lv_nmos) in libs.tech/ngspice/models/sg13g2_moslv_parm.lib, which
# sg13g2_moslv_mod.lib includes. It is scaled by sg13g2_lv_nmos_toxo, which
# cornerMOSlv.lib sets to 1 at mos_tt.
EPS_OX = 3.45e-11        # F/m
MOS_MODELS = "libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
TOXO = re.compile(r"\.model sg13g2_lv_nmos_psp .*?\btoxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_nmos_toxo'", re.DOTALL)
CODE = 0


def oxide_capacitance():
    path = kit_path() / MOS_MODELS
    if not path.is_file():
        pytest.fail(f"{path} not found")
    match = TOXO.search(path.read_text())
    if not match:
        pytest.fail(f"{path}: no TOXO of sg13_lv_nmos")
    return EPS_OX / float(match.group(1))


def gate_area(device, units=1):
    return device["w"] * device["l"] * 1e-12 * units


def schematic_setup(folder):
    """The rendered schematic of tsense_pulse at tt, with its header, and VDD."""
    spice = folder / "spice"
    render_all(spice)
    vdd = corners()["tt"]["vdd"]
    header = folder / "header.spice"
    header.write_text(ngspice.model_header("tt") + f".temp 27\n.param vdd={vdd}\n")
    return Setup("tt", header, spice / "tsense_pulse.spice", folder, "schematic"), vdd


@pytest.fixture(scope="module")
def stage_run(tmp_path_factory):
    """One pulse deck at tt, 35 degC and code 0, with the current of one reference and one base leg unit."""
    folder = tmp_path_factory.mktemp("pulse")
    setup, vdd = schematic_setup(folder)
    spice = folder / "spice"

    probes = {"refunit": "@n.xdut.xmr_0.nsg13_lv_nmos[ids]", "legunit": "@n.xdut.xmlb_0.nsg13_lv_nmos[ids]"}
    window = f"from={pulse.PULSES[0] - 1e-6:.6g} to={pulse.PULSES[0]:.6g}"
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pulse, "BIAS_NETLIST", spice / "tsense_bias.spice")
        istarve = pulse.starving_current(35, setup, folder / "starve")
    text = pulse.deck(35, CODE, setup, istarve)
    text = text.replace("set num_threads=1", "set num_threads=1\nsave all " + " ".join(probes.values()), 1)
    text = text.replace(".endc", "\n".join(f"meas tran {name} avg {probe} {window}"
                                           for name, probe in probes.items()) + "\n.endc", 1)
    measured = pulse.run_width_deck(text, folder / "run")
    for name in ("istarve",) + tuple(probes):
        if name not in measured:
            pytest.fail(f"pulse deck printed no {name}")
    return vdd, measured


def stage_estimate(vdd, stage_current):
    """Sum over n1, n2 and n3 of C_node·(VDD/2)/I_s.

    C_node is the gate area of the next stage times the oxide capacitance. The
    drain junctions of the schematic (AD = W·0.34 um) add about a tenth and are left out.
    """
    cell = design_point()["tsense_pulse"]
    devices = cell["device"]
    loads = {"n1": (devices["stage_p"], devices["stage_n"]),     # MBP, MBN
             "n2": (devices["stage_p"], devices["stage_n"]),     # MCP, MCN
             "n3": (devices["stage_p"], devices["recover_n"])}   # MDP, MDN
    cox = oxide_capacitance()
    return sum(sum(gate_area(device) for device in load) * cox * vdd / 2 / stage_current
               for load in loads.values())


def design_stage_current(istarve):
    cell = design_point()["tsense_pulse"]
    return istarve * (cell["base_units"] + CODE) / cell["reference_units"]


def test_width_against_stage_charge(stage_run):
    vdd, measured = stage_run
    width = measured["fh1"] - measured["rh1"]
    estimate = stage_estimate(vdd, design_stage_current(measured["istarve"]))
    print(f"W_p at tt, 35 degC, code {CODE}: {width * 1e9:.0f} ns simulated, {estimate * 1e9:.0f} ns by hand "
          f"at I_STARVE {measured['istarve'] * 1e9:.1f} nA")
    assert measured["istarve"] > 0
    assert 1 / 1.6 < estimate / width < 1.6


def test_width_against_stage_charge_with_leg_gain(stage_run):
    """The same estimate with the measured current of a base leg unit over a reference unit.

    The gain does not depend on the code, so a code read backwards or a factor of 2
    still falls outside the bound.
    """
    vdd, measured = stage_run
    width = measured["fh1"] - measured["rh1"]
    gain = measured["legunit"] / measured["refunit"]
    estimate = stage_estimate(vdd, design_stage_current(measured["istarve"]) * gain)
    print(f"W_p at tt, 35 degC, code {CODE}: {width * 1e9:.0f} ns simulated, {estimate * 1e9:.0f} ns by hand "
          f"with a leg gain of {gain:.2f}")
    assert measured["refunit"] > 0
    assert 1 / 1.6 < estimate / width < 1.6


# CUT SHORT WHERE NGSPICE GIVES UP

def held_measures(width, rises=3):
    """Measures of a width deck whose held input fires rises pulses of width, RECOVERY apart."""
    rise = pulse.HELD + LATCH
    measured = {"rs": TIN + LATCH, "fs": TIN + LATCH + width, "tin": TIN, "idd": -IDD, "rh1": rise, "fh1": rise + width}
    for count in range(2, rises + 1):
        measured[f"rh{count}"] = rise + (count - 1) * (width + RECOVERY)
    return measured


def test_width_deck_cut_before_failed_step(monkeypatch, tmp_path):
    texts = []

    def fake_run(text, folder, expect=(), may_fail=()):
        texts.append(text)
        if len(texts) == 1:
            raise ngspice.NgspiceError("deck.sp: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 2.0e-05, "
                                       "timestep = 1.25e-20")
        return held_measures(WIDTH, rises=1)

    monkeypatch.setattr(pulse.ngspice, "run", fake_run)
    assert pulse.run_width_deck("* deck\ntran 1e-08 2.5e-05 0 1e-08\n", tmp_path / "run") == held_measures(WIDTH, 1)
    assert len(texts) == 2 and "tran 1e-08 1.995e-05 0 1e-08" in texts[1]


def test_width_deck_gear_failure_runs_trap_first(monkeypatch, tmp_path):
    texts = []

    def fake_run(text, folder, expect=(), may_fail=()):
        texts.append(text)
        if len(texts) < 3:
            raise ngspice.NgspiceError("Timestep too small; time = 2.0e-05, timestep = 1e-20")
        return held_measures(WIDTH, rises=1)

    monkeypatch.setattr(pulse.ngspice, "run", fake_run)
    pulse.run_width_deck("* deck\noption method=gear\ntran 1e-08 2.5e-05 0 1e-08\n", tmp_path / "run")
    assert "method=trap" in texts[1] and "2.5e-05" in texts[1]
    assert "method=trap" in texts[2] and "tran 1e-08 1.995e-05" in texts[2]


def test_width_deck_failure_before_held_input_runs_trap_then_half_step(monkeypatch, tmp_path):
    texts = []

    def fake_run(text, folder, expect=(), may_fail=()):
        texts.append(text)
        raise ngspice.NgspiceError(f"Timestep too small; time = {pulse.HELD / 2}, timestep = 1e-20")

    monkeypatch.setattr(pulse.ngspice, "run", fake_run)
    with pytest.raises(ngspice.NgspiceError):
        pulse.run_width_deck("* deck\noption method=gear\ntran 1e-08 2.5e-05 0 1e-08\n", tmp_path / "run")
    assert len(texts) == 3 and "method=trap" in texts[1]
    assert "method=gear" in texts[2] and "tran 1e-08 2.5e-05 0 5e-09" in texts[2]


def test_width_deck_other_failure_raises(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, folder, expect=(), may_fail=()):
        calls.append(text)
        raise ngspice.NgspiceError("deck.sp: ngspice failed: exit code 1")

    monkeypatch.setattr(pulse.ngspice, "run", fake_run)
    with pytest.raises(ngspice.NgspiceError):
        pulse.run_width_deck("* deck\ntran 1e-08 2.5e-05 0 1e-08\n", tmp_path / "run")
    assert len(calls) == 1


# BOUND FROM THE EXPECTED WIDTH

def fit_tables(**changes):
    """The tt table of design/fit.toml with some entries changed, as {corner: table}."""
    with open(ROOT / "design" / "fit.toml", "rb") as handle:
        table = dict(tomllib.load(handle)["fit"]["tt"])
    table.update(changes)
    return {"tt": table}


def test_expected_width_by_hand():
    fit = fit_tables(wp0=[800e-9 - 50e-9 * code for code in CODES], beta_w=[0.002] * 8, gamma_w=[0.0] * 8)
    assert pulse.expected_width("tt", 50, 3, fit) == pytest.approx(650e-9 * 1.03)
    assert pulse.expected_width("tt", 20, 3, fit) == pytest.approx(650e-9 * 0.97)
    # 1e-5/K^2 of code 3 alone adds 225e-5 at 50 degC
    bent = fit_tables(wp0=[800e-9 - 50e-9 * code for code in CODES], beta_w=[0.002] * 8,
                      gamma_w=[0.0, 0.0, 0.0, 1e-5, 0.0, 0.0, 0.0, 0.0])
    assert pulse.expected_width("tt", 50, 3, bent) == pytest.approx(650e-9 * (1.03 + 225e-5))
    assert pulse.expected_width("tt", 50, 2, bent) == pytest.approx(700e-9 * 1.03)
    assert pulse.stop_time("tt", 50, 3, fit) == pytest.approx(pulse.HELD + 10 * 1.5 * 650e-9 * 1.03)


def test_expected_width_unknown_corner_raises():
    with pytest.raises(RimtasError, match="no fit for corner 'nocorner'"):
        pulse.expected_width("nocorner", 35, 0, fit_tables())


def test_expected_width_not_positive_raises():
    with pytest.raises(RimtasError, match="W_p of code 0 at 20 degC"):
        pulse.expected_width("tt", 20, 0, fit_tables(beta_w=[0.1] * 8))


@pytest.mark.parametrize("widths", [[1e-6] * 7, [1e-6] * 7 + ["long"]])
def test_expected_width_garbled_fit_raises(widths):
    with pytest.raises(RimtasError, match="wp0"):
        pulse.expected_width("tt", 35, 0, fit_tables(wp0=widths))


def test_deck_ends_by_autostop_at_its_bound(tmp_path):
    text = pulse.deck(35, 6, local_setup(tmp_path), ISTARVE)
    options = re.search(r"(?m)^option .*$", text).group(0)
    assert options.endswith(" autostop")
    assert re.search(r"(?m)^tran 1e-08 (\S+) 0 1e-08$", text).group(1) == f"{pulse.stop_time('tt', 35, 6):.6g}"
    assert f".meas tran stop_rise when v(rst)={{vdd/2}} rise=3 from={pulse.HELD:.6g}" in text
    assert pulse.stop_time("tt", 35, 6) > pulse.HELD + pulse.LEVEL_SPAN * pulse.expected_width("tt", 35, 6)


def test_pulses_keep_their_spacing():
    assert [later - earlier for earlier, later in zip(pulse.PULSES, pulse.PULSES[1:])] == pytest.approx([2.5e-6] * 2)
    assert pulse.HELD - pulse.PULSES[-1] == pytest.approx(2.5e-6)
    assert pulse.PULSES[0] - pulse.RAMP >= 2e-6


def test_deck_measures_the_last_short_pulse_and_two_periods_of_current(tmp_path):
    text = pulse.deck(35, 6, local_setup(tmp_path), ISTARVE)
    last = pulse.PULSES[-1] - pulse.EDGE
    for name in ("rs", "fs", "tin"):
        assert re.search(rf"(?m)^meas tran {name} when .* from={last:.6g}$", text), name
    assert f"meas tran idd avg i(vdp) from={pulse.PULSES[1]:.6g} to={pulse.HELD:.6g}" in text
    assert pulse.HELD - pulse.PULSES[1] == pytest.approx(2 * pulse.SPACING)
    assert f"meas tran istarve avg i(vis) from={pulse.PULSES[0] - 1e-6:.6g} to={pulse.PULSES[0]:.6g}" in text


# RUNS THAT END BEFORE LEVEL_SPAN WIDTHS

def test_level_stop_three_rises_need_no_more():
    assert pulse.level_stop(held_measures(WIDTH), pulse.HELD + WIDTH) is None


@pytest.mark.parametrize("rises", [1, 2])
def test_level_stop_just_past_the_span(rises):
    measured = held_measures(WIDTH, rises)
    width = measured["fh1"] - measured["rh1"]
    span = pulse.HELD + pulse.LEVEL_SPAN * width
    assert pulse.level_stop(measured, span) is None
    assert pulse.level_stop(measured, span * (1 - 1e-9)) == pytest.approx(pulse.HELD + 10 * 1.5 * WIDTH)


@pytest.mark.parametrize("name", ["rh1", "fh1"])
def test_level_stop_missing_held_pulse_raises(name):
    measured = held_measures(WIDTH, 1)
    del measured[name]
    with pytest.raises(RimtasError, match=name):
        pulse.level_stop(measured, pulse.HELD + WIDTH)


def fake_runs(monkeypatch, answers):
    """Replace ngspice.run by one that returns answers in turn; returns the texts and may_fail it was given."""
    calls = []

    def fake_run(text, folder, expect=(), may_fail=()):
        calls.append((text, may_fail))
        return answers[len(calls) - 1]

    monkeypatch.setattr(pulse.ngspice, "run", fake_run)
    return calls


def test_width_deck_with_three_rises_runs_once(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [held_measures(WIDTH)])
    assert pulse.run_width_deck(f"* deck\ntran 1e-08 {pulse.HELD + WIDTH:.6g} 0 1e-08\n", tmp_path / "run") \
        == held_measures(WIDTH)
    assert len(calls) == 1
    assert {"rh2", "rh3", "stop_rise"} <= set(calls[0][1])


def test_width_deck_short_of_the_span_runs_again(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, [held_measures(WIDTH, 1), held_measures(WIDTH, 1)])
    changes = []
    text = f"* deck\ntran 1e-08 {pulse.HELD + 5 * WIDTH:.6g} 0 1e-08\n"
    assert pulse.run_width_deck(text, tmp_path / "run", changes) == held_measures(WIDTH, 1)
    assert len(calls) == 2 and len(changes) == 1
    assert f"tran 1e-08 {pulse.HELD + 15 * WIDTH:.6g} 0 1e-08" in calls[1][0]


def test_width_deck_still_short_raises(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [held_measures(WIDTH, 2), held_measures(2 * WIDTH, 2)])
    with pytest.raises(RimtasError, match="still ends before 10 W_p"):
        pulse.run_width_deck(f"* deck\ntran 1e-08 {pulse.HELD + 5 * WIDTH:.6g} 0 1e-08\n", tmp_path / "run")


def test_width_deck_without_held_fall_raises(monkeypatch, tmp_path):
    measured = held_measures(WIDTH, 1)
    del measured["fh1"]
    fake_runs(monkeypatch, [measured])
    with pytest.raises(RimtasError, match="fh1"):
        pulse.run_width_deck(f"* deck\ntran 1e-08 {pulse.HELD + 5 * WIDTH:.6g} 0 1e-08\n", tmp_path / "run")


def test_width_deck_without_tran_line_raises(monkeypatch, tmp_path):
    fake_runs(monkeypatch, [held_measures(WIDTH, 1)])
    with pytest.raises(RimtasError, match="no tran line"):
        pulse.run_width_deck("* deck\n", tmp_path / "run")


# TRAINS SPACED AS IN THE CORE

def test_train_deck_spaces_its_pulses_and_holds_no_input(tmp_path):
    spacing = 1.9e-6
    text = pulse.train_deck(35, 4, local_setup(tmp_path), ISTARVE, spacing)
    starts = [pulse.FIRST + index * spacing for index in range(pulse.TRAIN_PULSES)]
    line = re.search(r"(?m)^vin in 0 pwl .*$", text).group(0)
    for start in starts:
        assert f" {start:.6g} 0 {start + pulse.EDGE:.6g} {{vdd}}" in line
    assert line.endswith(" 0")
    assert "rh1" not in text and "stop_rise" not in text
    assert f".meas tran stop_fall when v(rst)={{vdd/2}} fall=1 from={starts[-1] - pulse.EDGE:.6g}" in text
    assert f"meas tran rp when v(rst)=half rise=1 from={starts[-2] - pulse.EDGE:.6g}" in text
    assert f"meas tran rs when v(rst)=half rise=1 from={starts[-1] - pulse.EDGE:.6g}" in text
    bound = starts[-1] + pulse.TRAIN_BOUND * pulse.BOUND_SHARE * pulse.expected_width("tt", 35, 4)
    assert float(re.search(r"(?m)^tran \S+ (\S+) 0 ", text).group(1)) == pytest.approx(bound, rel=1e-5)


@pytest.mark.parametrize("spacing", [0, 20e-9, -1e-6, 2e-4, "2u", None])
def test_train_deck_refuses_a_bad_spacing(tmp_path, spacing):
    with pytest.raises(RimtasError, match="pulse spacing"):
        pulse.train_deck(35, 4, local_setup(tmp_path), ISTARVE, spacing)


def test_train_widths_by_hand():
    # the last pulse 400 ns wide, the one before 402 ns
    measured = {"rs": 10e-6, "fs": 10.4e-6, "rp": 8e-6, "fp": 8.402e-6}
    assert pulse.train_widths(measured, "train") == pytest.approx((400e-9, 402e-9))
    with pytest.raises(RimtasError, match="no value for fp"):
        pulse.train_widths({key: value for key, value in measured.items() if key != "fp"}, "train")
    with pytest.raises(RimtasError, match="no pulse on RST"):
        pulse.train_widths({**measured, "fs": 9.9e-6}, "train")


def test_core_widths_space_each_pass_by_the_last(monkeypatch, tmp_path):
    gaps = {temp: 2e-6 for temp in TEMPERATURES}
    estimates = {(temp, code): 500e-9 for temp in TEMPERATURES for code in CODES}
    spacings = []

    def fake_train(temp, code, setup, istarve, spacing, numerics=pulse.NUMERICS):
        spacings.append((temp, code, spacing))
        return f"{spacing!r}"

    def fake_run(text, folder, changes=None, held=pulse.HELD):
        assert held is None
        # W_p grows by a tenth of the shortening of the gap below 3 us, settled to 1 ns
        width = 500e-9 + 0.1 * (3e-6 - (float(text) - 2e-6))
        return {"rs": 10e-6, "fs": 10e-6 + width, "rp": 8e-6, "fp": 8e-6 + width + 1e-9}

    monkeypatch.setattr(pulse, "train_deck", fake_train)
    monkeypatch.setattr(pulse, "run_width_deck", fake_run)
    monkeypatch.setattr(pulse, "starving_current", lambda temp, setup, folder: ISTARVE)
    values = pulse.core_widths(local_setup(tmp_path), 1, gaps, estimates)
    # first pass spaced by 2.5 us: 750 ns; second by 2.75 us: 725 ns, 3.4 % from the first
    assert [spacing for _, _, spacing in spacings] == pytest.approx([2.5e-6] * 24 + [2.75e-6] * 24)
    assert values["wp_core_ns_c3_50"] == pytest.approx(725.0)
    assert values["wp_core_pass_pct"] == pytest.approx(25 / 725 * 100)
    assert values["wp_core_settle_pct"] == pytest.approx(1 / 725 * 100)


def test_core_widths_without_a_gap_or_width_fail(tmp_path):
    estimates = {(temp, code): 500e-9 for temp in TEMPERATURES for code in CODES}
    with pytest.raises(RimtasError, match="no gap or first width for 50"):
        pulse.core_widths(local_setup(tmp_path), 1, {20: 2e-6, 35: 2e-6}, estimates)
    del estimates[35, 7]
    with pytest.raises(RimtasError, match="35 degC code 7"):
        pulse.core_widths(local_setup(tmp_path), 1, {temp: 2e-6 for temp in TEMPERATURES}, estimates)


def test_train_at_the_bench_spacing_against_the_short_input(stage_run, tmp_path):
    """A train spaced as the width deck gives the width deck's short-input W_p, a second deck of the same cell."""
    _, measured = stage_run
    setup, _ = schematic_setup(tmp_path)
    train = pulse.run_width_deck(pulse.train_deck(35, CODE, setup, measured["istarve"], pulse.SPACING),
                                 tmp_path / "train", held=None)
    width, earlier = pulse.train_widths(train, "train")
    short = measured["fs"] - measured["rs"]
    # the train's fourth pulse against the width deck's third, both 2.5 us after the one before
    assert width == pytest.approx(short, rel=2e-3)
    assert earlier == pytest.approx(width, rel=2e-3)

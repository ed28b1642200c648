import copy
import math
import os
import re
import subprocess
import sys

import pytest

from rimtas import RimtasError, characterise, fit
from rimtas.curvature import BOW_TEMPERATURES, CODES
from rimtas.spec import ROOT, design_point, read_toml

CASES = ROOT / "tests" / "cases"
RECORDED = CASES / "fit_tt.toml"
DIGEST = "0" * 64


def recorded():
    return read_toml(RECORDED)


def flat_results():
    """Results of a made-up corner, with every series flat unless a test changes it."""
    widths = {f"wp_core_ns_c{code}_{temp}": 800.0 * 4 / (4 + code) for code in CODES for temp in BOW_TEMPERATURES}
    results = {"bias": {}, "comparator": {}, "pulse": {**widths, "latch_delay_ns": 1.5}, "devices": {"cap_pf": 0.75, "vc_wiring_pf": 0.0}}
    for temp in BOW_TEMPERATURES:
        results["bias"].update({f"iptat_na_{temp}": 70.0, f"ictat_na_{temp}": 100.0, f"ibias_na_{temp}": 100.0,
                                f"iref_na_{temp}": 200.0, f"vref_mv_{temp}": 250.0})
        current = {20: 80.0, 35: 100.0, 50: 125.0}[temp]
        results["comparator"].update({f"ibias_na_{temp}": current, f"trip_offset_mv_{temp}": 0.0,
                                      f"delay_ns_{temp}": 1e4 / current + 10, f"cap_pf_{temp}": 0.75,
                                      f"vref_mv_{temp}": 250.0, f"charge_ns_{temp}": charge_ns(current)})
        results["devices"].update({f"dvgs_mv_{temp}": 70.0, f"vgs_m3_mv_{temp}": 175.0, f"r1_kohm_{temp}": 1000.0})
    return results


def charge_ns(current_na):
    """Time of 0.75 pF from 0 to 250 mV at a current in nA."""
    return 0.75e-12 * 0.25 / (current_na * 1e-9) * 1e9


def with_currents(results, currents):
    """Charge times of the charge deck that give these currents in nA."""
    return with_series(results, "comparator", "charge_ns", [charge_ns(current) for current in currents])


def with_series(results, group, name, values):
    results = copy.deepcopy(results)
    for temp, value in zip(BOW_TEMPERATURES, values):
        results[group][f"{name}_{temp}"] = value
    return results


# COMMITTED FIT

def test_committed_fit_matches_design():
    try:
        tables = fit.load_fit()
    except RimtasError as error:
        pytest.fail(f"design/fit.toml does not hold for the design of now, run 'python3 -m rimtas fit': {error}")
    assert set(tables) == {"tt", "slow", "fast"}


def test_committed_fit_says_how_it_was_made():
    head = fit.FIT_PATH.read_text().splitlines()[:2]
    assert "python3 -m rimtas fit" in head[0]
    assert any("Do not edit" in line for line in head)


# HAND CALCULATIONS

def test_n_from_recorded_run():
    table = fit.fit_corner(recorded(), 8)
    # I_PTAT of 72.48 nA across R1 of 1019.8 kohm gives 73.92 mV at 35 degC.
    dvgs = 72.48e-9 * 1019.8e3
    # kT/q is 26.555 mV at 308.15 K, and ln 8 is 2.0794.
    assert dvgs / (0.026555 * 2.0794) == pytest.approx(1.3386, rel=1e-3)
    assert table["n"] == pytest.approx(1.3386, rel=2e-3)


def test_resistor_against_kit_model():
    results = recorded()
    # One rhigh segment at 27 degC is 1360 ohm/sq over 40 um by (0.5 - 0.08) um, plus 160 ohm at each head.
    segment = 1360 * 40 / 0.42 + 2 * 160
    # tc1 -2300 ppm/K and tc2 2.1 ppm/K^2 from 27 degC.
    segment_35 = segment * (1 - 2300e-6 * 8 + 2.1e-6 * 64)
    assert 8 * segment_35 / 1e3 == pytest.approx(1019.6, rel=1e-3)
    assert results["devices"]["r1_kohm_35"] == pytest.approx(8 * segment_35 / 1e3, rel=5e-3)
    assert fit.fit_corner(results, 8)["k_r"] == pytest.approx((-2300e-6 + 2 * 2.1e-6 * 8) / (1 - 2300e-6 * 8 + 2.1e-6 * 64),
                                                              rel=1e-2)


def test_capacitance_against_kit_model():
    results = recorded()
    # 1.5 fF/um^2 over 22.3 um squared and 40 aF/um over its perimeter
    hand = 1.5e-15 * 22.3 ** 2 + 40e-18 * 4 * 22.3
    assert hand == pytest.approx(0.7495e-12, rel=1e-3)
    assert fit.fit_corner(results, 8)["capacitance"] == pytest.approx(hand, rel=5e-3)
    # The comparator bench reads C from the charging slope, with the wiring of V_C in it.
    assert results["comparator"]["cap_pf_35"] * 1e-12 == pytest.approx(hand, rel=3e-2)


def test_bias_current_by_hand():
    # 0.75 pF from 0 to 250 mV in 2343.75, 1875 and 1500 ns
    table = fit.fit_corner(with_currents(flat_results(), (80.0, 100.0, 125.0)), 8)
    assert table["ibias0"] == pytest.approx(100e-9)
    # (125 - 80) / 30 K / 100 nA
    assert table["k_b1"] == pytest.approx(0.015)
    # ((80 + 125) / 2 - 100) / 225 K^2 / 100 nA
    assert table["k_b2"] == pytest.approx(1.1111e-4, rel=1e-4)


def test_trip_point_by_hand():
    # One common-gate unit against two diode units at 100 nA of I_REF each: the formula is
    # zero at 35 degC, so the measured offsets set only the constant.
    results = with_series(flat_results(), "comparator", "trip_offset_mv", (0.0, -6.0, -11.0))
    table = fit.fit_corner(results, 8)
    assert table["vtrip0"] == pytest.approx(0.25 - 17e-3 / 3)
    assert table["vtrip1"] == pytest.approx(0.0, abs=1e-12)
    assert table["vtrip2"] == pytest.approx(0.0, abs=1e-15)


def test_measured_curvature_by_hand():
    results = with_series(flat_results(), "comparator", "trip_offset_mv", (0.0, -6.0, -11.0))
    # ((0 - 11) / 2 + 6) mV / 225 K^2, printed beside the fitted V_trip2
    assert fit.measured_curvature(results) == pytest.approx(0.5e-3 / 225)
    assert fit.measured_curvature(with_series(results, "comparator", "trip_offset_mv", (-11.0, -6.0, 0.0))) == \
        pytest.approx(0.5e-3 / 225)
    del results["comparator"]["trip_offset_mv_35"]
    with pytest.raises(RimtasError, match="trip_offset_mv_35"):
        fit.measured_curvature(results)


def test_trip_curvature_from_the_current_ratio():
    results = with_series(flat_results(), "bias", "ibias_na", (80.0, 100.0, 125.0))
    results = with_series(results, "comparator", "trip_offset_mv", (1.0, -5.0, -11.0))
    table = fit.fit_corner(results, 8)
    # n from 70 mV over 26.555 mV ln 8 is 1.26767.
    # n kT/q ln(100 nA / I_BIAS): 7.1459 mV at 20 degC (25.262 mV, ln 1.25), 0 at 35 and
    # -7.8773 mV at 50 degC (27.847 mV, ln 0.8).
    assert table["n"] == pytest.approx(1.26767, rel=1e-4)
    assert table["vtrip1"] == pytest.approx((-7.8773e-3 - 7.1459e-3) / 30, rel=1e-3)
    assert table["vtrip2"] == pytest.approx((7.1459e-3 - 7.8773e-3) / 2 / 225, rel=1e-3)
    # constant: the mean of (1 - 7.1459), (-5 - 0) and (-11 + 7.8773) mV
    assert table["vtrip0"] == pytest.approx(0.25 - 4.7562e-3, rel=1e-5)


def test_trip_units_follow_the_design():
    results = with_series(flat_results(), "bias", "ibias_na", (80.0, 100.0, 125.0))
    halved = fit.fit_corner(results, 8, units=(1, 2))
    doubled = fit.fit_corner(results, 8, units=(2, 2))
    # a fixed ratio of units only moves the constant, which the measured offsets set
    assert doubled["vtrip0"] == pytest.approx(halved["vtrip0"])
    assert doubled["vtrip2"] == pytest.approx(halved["vtrip2"])
    with pytest.raises(RimtasError, match="common-gate and diode units"):
        fit.fit_corner(results, 8, units=(0, 2))


def test_trip_without_reference_current_fails():
    results = with_series(flat_results(), "bias", "iref_na", (200.0, 0.0, 200.0))
    with pytest.raises(RimtasError, match="I_REF"):
        fit.fit_corner(results, 8)
    results = flat_results()
    del results["bias"]["iref_na_50"]
    with pytest.raises(RimtasError, match="iref_na_50"):
        fit.fit_corner(results, 8)


def test_delay_by_hand():
    # kappa of 1e-14 A*s and 10 ns: 210, 110 and 60 ns at 50, 100 and 200 nA
    results = with_currents(flat_results(), (50.0, 100.0, 200.0))
    results = with_series(results, "comparator", "delay_ns", (210.0, 110.0, 60.0))
    table = fit.fit_corner(results, 8)
    assert table["kappa"] == pytest.approx(1e-14)
    # 10 ns plus the latch delay of 1.5 ns
    assert table["t_logic"] == pytest.approx(11.5e-9)
    assert table["t_logic1"] == pytest.approx(0.0, abs=1e-18)


def test_delay_slope_by_hand():
    # 0.5 ns/K on top of the delay above: 202.5, 110 and 67.5 ns
    results = with_currents(flat_results(), (50.0, 100.0, 200.0))
    table = fit.fit_corner(with_series(results, "comparator", "delay_ns", (202.5, 110.0, 67.5)), 8)
    assert table["kappa"] == pytest.approx(1e-14)
    assert table["t_logic"] == pytest.approx(11.5e-9)
    assert table["t_logic1"] == pytest.approx(0.5e-9)


def test_delay_terms_against_a_solved_system():
    # 1/I of 20, 10 and 5 (1/A scaled), delay 3, 2, 2: kappa bends by 2.5 against 0.5, so 5 of delay per 1/I
    kappa, constant, slope = fit.delay_terms({20: 0.05, 35: 0.1, 50: 0.2}, {20: 3.0, 35: 2.0, 50: 2.0}, "test")
    for temp, inverse, delay in ((20, 20, 3.0), (35, 10, 2.0), (50, 5, 2.0)):
        assert kappa * inverse + constant + slope * (temp - 35) == pytest.approx(delay)
    assert kappa == pytest.approx(0.2)


def test_delay_terms_without_a_bend_in_current_fail():
    # 1/I falling in a straight line cannot be told from the slope
    with pytest.raises(RimtasError, match="straight in temperature"):
        fit.delay_terms({20: 1 / 30.0, 35: 1 / 20.0, 50: 1 / 10.0}, {20: 1.0, 35: 2.0, 50: 3.0}, "test")


def test_delay_counted_from_the_model_trip_point():
    # A trip point 5 mV under V_REF at every temperature adds 0.75 pF times 5 mV over
    # I_BIAS to the delay from V_REF: 75, 37.5 and 18.75 ns at 50, 100 and 200 nA.
    results = with_currents(flat_results(), (50.0, 100.0, 200.0))
    results = with_series(results, "comparator", "delay_ns", (210.0, 110.0, 60.0))
    results = with_series(results, "comparator", "trip_offset_mv", (-5.0, -5.0, -5.0))
    table = fit.fit_corner(results, 8)
    assert table["vtrip0"] == pytest.approx(0.245)
    assert table["kappa"] == pytest.approx(1e-14 + 0.75e-12 * 5e-3)
    assert table["t_logic"] == pytest.approx(11.5e-9)


def test_pulse_slope_by_hand():
    results = flat_results()
    for code in CODES:
        slope = 0.001 if code % 2 else 0.003
        base = 800.0 * 4 / (4 + code)
        for temp in BOW_TEMPERATURES:
            results["pulse"][f"wp_core_ns_c{code}_{temp}"] = base * (1 + slope * (temp - 35))
    table = fit.fit_corner(results, 8)
    assert table["beta_w"] == pytest.approx([0.003, 0.001] * 4)
    assert table["gamma_w"] == pytest.approx([0.0] * 8, abs=1e-15)
    assert table["wp0"][0] == pytest.approx(800e-9)
    assert table["wp0"][7] == pytest.approx(800e-9 * 4 / 11)


def test_held_widths_are_not_fitted():
    results = flat_results()
    held = {f"{kind}_c{code}_{temp}": 1.0 for kind in ("wp_ns", "wp_short_ns") for code in CODES
            for temp in BOW_TEMPERATURES}
    results["pulse"].update(held)
    assert fit.fit_corner(results, 8)["wp0"][0] == pytest.approx(800e-9)


def test_pulse_bend_by_hand():
    results = flat_results()
    # 800, 790 and 800 ns: 10 ns over 225 K^2 of 790 ns
    for temp, width in zip(BOW_TEMPERATURES, (800.0, 790.0, 800.0)):
        results["pulse"][f"wp_core_ns_c5_{temp}"] = width
    table = fit.fit_corner(results, 8)
    assert table["gamma_w"][5] == pytest.approx(10 / 225 / 790)
    assert table["beta_w"][5] == pytest.approx(0.0, abs=1e-15)
    assert table["gamma_w"][4] == pytest.approx(0.0, abs=1e-15)


def test_slopes_of_loops_by_hand():
    results = with_series(flat_results(), "devices", "dvgs_mv", (66.0, 70.0, 74.0))
    results = with_series(results, "devices", "vgs_m3_mv", (190.0, 175.0, 160.0))
    results = with_series(results, "devices", "r1_kohm", (1030.0, 1000.0, 970.0))
    table = fit.fit_corner(results, 8)
    assert table["k_p"] == pytest.approx(8 / 30 / 70)
    assert table["k_c"] == pytest.approx(30 / 30 / 175)
    assert table["k_r"] == pytest.approx(-60 / 30 / 1000)



def test_period_against_charge_deck():
    table = fit.fit_corner(recorded(), 8)
    # The charge deck at 35 degC takes C from 0 to V_REF in 1829.79 ns, OUT follows 160.61 ns later and the
    # latch 1.59 ns after that, 1991.98 ns in all. The charge and delay terms of the model give it back.
    results = recorded()
    bench = (results["comparator"]["charge_ns_35"] + results["comparator"]["delay_ns_35"]
             + results["pulse"]["latch_delay_ns"]) * 1e-9
    assert bench == pytest.approx(1991.98e-9, rel=1e-5)
    model = (table["capacitance"] * table["vtrip0"] / table["ibias0"] + table["kappa"] / table["ibias0"]
             + table["t_logic"])
    assert model == pytest.approx(bench, rel=1e-9)
    # I_BIAS0: 0.78042 pF times 250.45 mV over 1829.79 ns
    assert table["ibias0"] == pytest.approx(0.78042e-12 * 0.2504547 / 1829.79e-9, rel=1e-5)


# ORDER OF THE TEMPERATURES

def test_rising_and_falling_currents():
    rising = fit.fit_corner(with_currents(flat_results(), (80.0, 100.0, 125.0)), 8)
    falling = fit.fit_corner(with_currents(flat_results(), (125.0, 100.0, 80.0)), 8)
    assert rising["k_b1"] == pytest.approx(-falling["k_b1"])
    assert rising["k_b1"] > 0
    assert rising["k_b2"] == pytest.approx(falling["k_b2"])


def test_order_of_entries_does_not_matter():
    results = recorded()
    reversed_results = {name: dict(reversed(list(group.items()))) if isinstance(group, dict) else group
                        for name, group in reversed(list(results.items()))}
    assert fit.fit_corner(reversed_results, 8) == fit.fit_corner(results, 8)


def test_delay_falling_and_rising_with_current():
    results = with_currents(flat_results(), (50.0, 100.0, 200.0))
    slowing = fit.fit_corner(with_series(results, "comparator", "delay_ns", (210.0, 110.0, 60.0)), 8)
    # -1e-14 A*s over 50, 100 and 200 nA plus 310 ns
    speeding = fit.fit_corner(with_series(results, "comparator", "delay_ns", (110.0, 210.0, 260.0)), 8)
    assert slowing["kappa"] > 0 > speeding["kappa"]


# BAD RESULTS

def test_missing_group_fails():
    results = recorded()
    del results["devices"]
    with pytest.raises(RimtasError, match=r"\[devices\] is missing"):
        fit.fit_corner(results, 8)


def test_missing_temperature_fails():
    results = recorded()
    del results["bias"]["ibias_na_50"]
    with pytest.raises(RimtasError, match="ibias_na_50"):
        fit.fit_corner(results, 8)


def test_flat_charge_current_fails():
    with pytest.raises(RimtasError, match="kappa"):
        fit.fit_corner(with_currents(flat_results(), (100.0, 100.0, 100.0)), 8)


@pytest.mark.parametrize("charge", [0.0, -5.0])
def test_charge_deck_without_a_charge_time_fails(charge):
    with pytest.raises(RimtasError, match="no charge time"):
        fit.fit_corner(with_series(flat_results(), "comparator", "charge_ns", (1875.0, charge, 1875.0)), 8)


def test_results_of_another_design_fail(tmp_path):
    path = tmp_path / "results.toml"
    path.write_text(RECORDED.read_text())
    with pytest.raises(RimtasError, match="python3 -m rimtas fit --corner tt"):
        fit.read_results(path, digest=DIGEST)


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.toml"
    path.write_text(RECORDED.read_text().replace("cap_pf = ", 'cap_pf = "x" #'))
    with pytest.raises(RimtasError, match="cap_pf"):
        fit.read_results(path, digest=recorded()["design_digest"])


# FIT FILE

def written_fit(tmp_path, change=None):
    tables = {corner: fit.fit_corner(recorded(), 8) for corner in ("tt", "slow", "fast")}
    path = fit.write_fit(tables, tmp_path / "fit.toml", digest=DIGEST)
    if change:
        path.write_text(change(path.read_text()))
    return path


def test_fit_file_reads_back(tmp_path):
    tables = fit.load_fit(written_fit(tmp_path), digest=DIGEST)
    expected = fit.fit_corner(recorded(), 8)
    for key, value in tables["slow"].items():
        assert value == pytest.approx(expected[key], rel=1e-5)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        fit.load_fit(tmp_path / "fit.toml", digest=DIGEST)


def test_missing_key_fails(tmp_path):
    path = written_fit(tmp_path, lambda text: text.replace("k_b2", "# k_b2", 1))
    with pytest.raises(RimtasError, match=r"\[fit.tt\]: k_b2 missing"):
        fit.load_fit(path, digest=DIGEST)


def test_missing_corner_fails(tmp_path):
    path = written_fit(tmp_path, lambda text: text.replace("[fit.fast]", "[fit.other]"))
    with pytest.raises(RimtasError, match=r"\[fit.fast\] is missing"):
        fit.load_fit(path, digest=DIGEST)


@pytest.mark.parametrize("garble", ['"fast"', "true", "nan", "[1.0]"])
def test_garbled_value_fails(tmp_path, garble):
    def change(text):
        start = text.index("kappa", text.index("[fit.slow]"))
        end = text.index("#", start)
        return text[:start] + f"kappa       = {garble}  " + text[end:]
    with pytest.raises(RimtasError, match="kappa"):
        fit.load_fit(written_fit(tmp_path, change), digest=DIGEST)


def test_wrong_width_count_fails(tmp_path):
    path = written_fit(tmp_path, lambda text: re.sub(r"(wp0\s*= \[)", r"\g<1>1e-06, ", text, count=1))
    with pytest.raises(RimtasError, match="wp0"):
        fit.load_fit(path, digest=DIGEST)


def test_broken_toml_fails(tmp_path):
    path = written_fit(tmp_path, lambda text: text.replace("[fit.slow]", "[fit.slow"))
    with pytest.raises(RimtasError, match="not valid TOML"):
        fit.load_fit(path, digest=DIGEST)


def test_wrong_digest_names_the_command(tmp_path):
    with pytest.raises(RimtasError, match="python3 -m rimtas fit"):
        fit.load_fit(written_fit(tmp_path), digest="1" * 64)


def test_digest_follows_the_design(tmp_path):
    design = tmp_path / "tsense.toml"
    design.write_text(fit.DESIGN.read_text())
    first = fit.design_digest((design,) + fit.DIGEST_SOURCES[1:])
    design.write_text(fit.DESIGN.read_text().replace("pair_ratio = 8", "pair_ratio = 9"))
    assert fit.design_digest((design,) + fit.DIGEST_SOURCES[1:]) != first
    assert fit.design_digest() == fit.design_digest()


def test_digest_leaves_out_the_trim_codes(tmp_path):
    design = tmp_path / "tsense.toml"
    design.write_text(fit.DESIGN.read_text())
    first = fit.design_digest((design,) + fit.DIGEST_SOURCES[1:])
    text = fit.DESIGN.read_text()
    start = text.index("[tsense_core.trim]")
    code = design_point()["tsense_core"]["trim"]["tt"]
    design.write_text(text[:start] + text[start:].replace(f"tt = {code}", f"tt = {(code + 3) % 8}", 1))
    assert design.read_text() != text
    assert fit.design_digest((design,) + fit.DIGEST_SOURCES[1:]) == first


def test_digest_without_a_source_fails(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        fit.design_digest((tmp_path / "absent.toml",))


# CHARACTERISE AND THE VERB

def test_missing_netlists_name_the_command(tmp_path):
    with pytest.raises(RimtasError, match="signoff run signoff/tsense.toml --only pex"):
        characterise.netlist_paths(tmp_path)


def test_stale_netlists_fail(tmp_path):
    for cell in characterise.CELLS:
        path = tmp_path / f"{cell}.spice"
        path.write_text(f".subckt {cell}\n.ends\n")
        os.utime(path, (1, 1))
    with pytest.raises(RimtasError, match="older than"):
        characterise.netlist_paths(tmp_path)


def test_failed_run_keeps_good_results(tmp_path, monkeypatch):
    good = tmp_path / "tt" / characterise.RESULTS
    good.parent.mkdir()
    good.write_text(RECORDED.read_text())

    class Broken:
        CELL = "tsense_bias"

        @staticmethod
        def run_decks(setup, jobs):
            raise RimtasError("ngspice failed")

    monkeypatch.setattr(characterise, "BENCHES", {"bias": Broken})
    monkeypatch.setattr(characterise, "core_wiring", lambda core, cells: {})
    netlists = {cell: tmp_path / f"{cell}.spice" for cell in characterise.CELLS}
    with pytest.raises(RimtasError, match="ngspice failed"):
        characterise.characterise("tt", netlists, output=tmp_path)
    assert good.read_text() == RECORDED.read_text()


def test_verb_without_netlists_is_clear(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rimtas", "fit", "--netlists", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "signoff run signoff/tsense.toml --only pex" in result.stderr


def test_verb_with_unknown_corner_fails():
    result = subprocess.run([sys.executable, "-m", "rimtas", "fit", "--corner", "nocorner"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "unknown corner nocorner" in result.stderr


def test_results_text_refuses_nan():
    with pytest.raises(RimtasError, match="nan"):
        characterise.results_text("tt", DIGEST, "here", {"bias": {"ibias_na_35": math.nan}}, 1)


def test_verb_names_corners_not_characterised(tmp_path, monkeypatch, capsys):
    from rimtas.__main__ import main

    def recorded_run(corner, netlists, jobs):
        path = tmp_path / corner / characterise.RESULTS
        path.parent.mkdir()
        path.write_text(RECORDED.read_text())

    monkeypatch.setattr(characterise, "OUTPUT", tmp_path)
    monkeypatch.setattr(characterise, "netlist_paths", lambda folder: {})
    monkeypatch.setattr(characterise, "characterise", recorded_run)
    assert main(["fit", "--corner", "tt"]) == 2
    assert "python3 -m rimtas fit --corner slow --corner fast" in capsys.readouterr().err


# WIRING OF THE INTEGRATION NODE

def test_vc_wiring_against_hand_sum():
    # 30 fF to VSS, 2.5 fF to EN and 0.5 fF to VDD; the 40 fF on rst does not count
    assert characterise.wiring_capacitance(CASES / "core_wiring.spice", "vc") == pytest.approx(33e-15)


def test_vc_wiring_of_a_missing_net_file_or_value_fails(tmp_path):
    with pytest.raises(RimtasError, match="net vx not found"):
        characterise.wiring_capacitance(CASES / "core_wiring.spice", "vx")
    with pytest.raises(RimtasError, match="not found"):
        characterise.wiring_capacitance(tmp_path / "absent.spice", "vc")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "core_wiring.spice").read_text().replace("2.5e-15", "x2.5f"))
    with pytest.raises(RimtasError, match="cannot read the wiring capacitor"):
        characterise.wiring_capacitance(garbled, "vc")


PORT_WIRING = CASES / "port_wiring"


def port_cells(folder=PORT_WIRING):
    return {cell: folder / f"{cell}.spice" for cell in ("tsense_comparator", "tsense_pulse")}


def test_port_wiring_against_hand_sums():
    loads = characterise.core_wiring(PORT_WIRING / "tsense_core.spice", port_cells())
    femto = {bench: {port: farads * 1e15 for port, farads in ports.items()} for bench, ports in loads.items()}
    # the core's wiring on each net less the cell's own on its port; 1 fF of ibias couples to rst
    assert femto["comparator"] == pytest.approx({"vc": 29.5, "ibias": 7.0, "iref": 15.0, "vref": 17.0, "out": 10.5})
    # cmp is the pulse generator's IN, which its width deck drives from a source, so only RST and ISTARVE load it
    assert femto["pulse"] == pytest.approx({"rst": 36.0, "istarve": 13.0})


def test_port_wiring_of_a_cell_above_the_core_fails(tmp_path):
    cells = port_cells()
    heavy = tmp_path / "tsense_pulse.spice"
    heavy.write_text(cells["tsense_pulse"].read_text().replace("Cw2 RST VSS 15f", "Cw2 RST VSS 52f"))
    cells["tsense_pulse"] = heavy
    with pytest.raises(RimtasError, match="net rst carries less wiring than RST of tsense_pulse"):
        characterise.core_wiring(PORT_WIRING / "tsense_core.spice", cells)


def test_port_wiring_of_a_missing_net_fails(tmp_path):
    core = tmp_path / "tsense_core.spice"
    core.write_text((PORT_WIRING / "tsense_core.spice").read_text().replace("Cw5 cmp VSS 12f\n", ""))
    with pytest.raises(RimtasError, match="net cmp not found"):
        characterise.core_wiring(core, port_cells())


def test_train_gaps_by_hand():
    figures = {f"{name}_{temp}": value for temp in BOW_TEMPERATURES
               for name, value in (("charge_ns", 1875.0 + temp), ("delay_ns", 120.0))}
    gaps = characterise.train_gaps(figures, 1.5)
    # 1910 ns to V_REF, 120 ns to OUT and 1.5 ns of latch at 35 degC
    assert gaps[35] == pytest.approx(2031.5e-9)
    assert gaps[20] < gaps[35] < gaps[50]
    del figures["delay_ns_50"]
    with pytest.raises(RimtasError, match="no value for delay_ns_50"):
        characterise.train_gaps(figures, 1.5)
    with pytest.raises(RimtasError, match="low for"):
        characterise.train_gaps({**figures, "delay_ns_50": -5000.0}, 1.5)


def test_core_trains_need_the_latch_delay_and_short_widths(tmp_path):
    groups = {"comparator": {}, "pulse": {}}
    with pytest.raises(RimtasError, match="latch_delay_ns"):
        characterise.core_trains("tt", tmp_path / "header.spice", {}, tmp_path, {}, groups, 1)
    groups["comparator"] = {f"{name}_{temp}": 100.0 for temp in BOW_TEMPERATURES for name in ("charge_ns", "delay_ns")}
    groups["pulse"] = {"latch_delay_ns": 1.5}
    with pytest.raises(RimtasError, match="wp_short_ns_c0_20"):
        characterise.core_trains("tt", tmp_path / "header.spice", {}, tmp_path, {}, groups, 1)


def test_capacitance_adds_the_vc_wiring():
    results = recorded()
    results["devices"]["cap_pf"], results["devices"]["vc_wiring_pf"] = 0.75, 0.04
    assert fit.fit_corner(results, 8)["capacitance"] == pytest.approx(0.79e-12)
    del results["devices"]["vc_wiring_pf"]
    with pytest.raises(RimtasError, match="vc_wiring_pf"):
        fit.fit_corner(results, 8)

import argparse
import math
import re
from dataclasses import replace

import pytest

from rimtas import RimtasError, convergence, ngspice
from rimtas.__main__ import main
from rimtas.benches import comparator, pulse
from rimtas.benches.common import Numerics, Setup

BASE = 100.0
SHARE_STUDIES = sorted((study for study in convergence.STUDIES.values() if not study.absolute),
                       key=lambda study: study.name)


def rows(bench=BASE, halved=None, reference=BASE, name="figure"):
    halved = bench if halved is None else halved
    return {"bench": {name: bench}, "halved": {name: halved}, "reference": {name: reference}}


def judge(figures, tolerance, names=("figure",)):
    return convergence.judge(figures, names, tolerance)


# BENCH AGAINST THE REFERENCE

@pytest.mark.parametrize("study", SHARE_STUDIES, ids=lambda study: study.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_bench_just_inside_passes(study, sign):
    value = BASE * (1 + sign * study.tolerance * 0.999)
    assert judge(rows(bench=value), study.tolerance).passed


@pytest.mark.parametrize("study", SHARE_STUDIES, ids=lambda study: study.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_bench_just_past_fails(study, sign):
    value = BASE * (1 + sign * study.tolerance * 1.001)
    result = judge(rows(bench=value), study.tolerance)
    assert not result.passed
    assert len(result.problems) == 1
    assert result.problems[0].startswith(f"bench: 1 of 1 figures off the reference by more than "
                                         f"{study.tolerance * 100:g} %, worst figure at {'+' if sign > 0 else '-'}")


def test_negative_reference_is_measured_by_its_size():
    assert judge(rows(bench=-100.4, reference=-100.0), 0.005).passed
    assert not judge(rows(bench=-100.6, reference=-100.0), 0.005).passed


# HALVED STEP AGAINST THE BENCH

@pytest.mark.parametrize("study", SHARE_STUDIES, ids=lambda study: study.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_halved_just_inside_passes(study, sign):
    limit = study.tolerance * convergence.HALVED_SHARE
    halved = BASE * (1 + sign * limit * 0.999)
    assert judge(rows(halved=halved), study.tolerance).passed


@pytest.mark.parametrize("study", SHARE_STUDIES, ids=lambda study: study.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_halved_just_past_fails(study, sign):
    limit = study.tolerance * convergence.HALVED_SHARE
    halved = BASE * (1 + sign * limit * 1.001)
    result = judge(rows(halved=halved), study.tolerance)
    assert not result.passed
    assert len(result.problems) == 1 and result.problems[0].startswith("halved: 1 of 1 figures move")


def test_halved_move_is_counted_from_the_bench():
    # both rows 0.3 % high: the bench is inside 0.5 %, and the halved step moves nothing
    assert judge(rows(bench=100.3, halved=100.3), 0.005).passed
    # the halved row alone is near the reference, but it moved 0.3 % from the bench
    assert not judge(rows(bench=100.3, halved=100.0), 0.005).passed


# WORST FIGURE

@pytest.mark.parametrize("first, second", [(0.002, -0.003), (-0.003, 0.002), (0.003, -0.002), (-0.002, 0.003)])
def test_worst_takes_the_largest_size(first, second):
    name, share = convergence.worst({"a": first, "b": second})
    assert share == (first if abs(first) > abs(second) else second)
    assert name == ("a" if abs(first) > abs(second) else "b")


def test_worst_of_nothing():
    assert convergence.worst({}) == (None, None)


@pytest.mark.parametrize("failing", ["a", "b"])
def test_one_failing_figure_fails_the_corner(failing):
    figures = {"bench": {"a": BASE, "b": BASE}, "halved": {"a": BASE, "b": BASE}, "reference": {"a": BASE, "b": BASE}}
    figures["bench"][failing] = figures["halved"][failing] = BASE * 1.006
    result = judge(figures, 0.005, names=("a", "b"))
    assert not result.passed and len(result.problems) == 1 and f" {failing} " in result.problems[0]


# MISSING OR GARBLED FIGURES

@pytest.mark.parametrize("role", convergence.ROLES)
def test_missing_figure_fails(role):
    figures = rows()
    del figures[role]["figure"]
    result = judge(figures, 0.005)
    assert not result.passed and result.problems[0].startswith(f"{role}: no usable figure")


@pytest.mark.parametrize("role", convergence.ROLES)
def test_missing_row_fails(role):
    figures = rows()
    del figures[role]
    assert not judge(figures, 0.005).passed


@pytest.mark.parametrize("role", convergence.ROLES)
@pytest.mark.parametrize("garbled", [math.nan, math.inf, -math.inf, None, "100.0", True])
def test_garbled_figure_fails(role, garbled):
    figures = rows()
    figures[role]["figure"] = garbled
    assert not judge(figures, 0.005).passed


def test_zero_reference_fails():
    assert not judge(rows(bench=0.0, halved=0.0, reference=0.0), 0.005).passed


def test_no_figure_named_fails():
    assert not judge(rows(), 0.005, names=()).passed


# ABSOLUTE TOLERANCE

TRIP = convergence.TRIP
TRIP_BASE = 245.0  # mV


def judge_trip(figures, names=("figure",)):
    return convergence.judge(figures, names, TRIP.tolerance, convergence.study_unit(TRIP))


def test_trip_study_is_held_to_50_uv():
    assert TRIP.absolute and TRIP.unit == "mV" and TRIP.tolerance == 0.05
    assert convergence.halved_limit(TRIP.tolerance, "mV") == 0.05
    assert convergence.settings(TRIP)["reference"] == Numerics("gear", 1e-6, 2e-9)
    assert [convergence.study_unit(study) for study in SHARE_STUDIES] == [None, None]


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_bench_just_inside_passes(sign):
    assert judge_trip(rows(bench=TRIP_BASE + sign * 0.04995, reference=TRIP_BASE)).passed


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_bench_just_past_fails(sign):
    result = judge_trip(rows(bench=TRIP_BASE + sign * 0.05005, reference=TRIP_BASE))
    assert not result.passed and len(result.problems) == 1
    assert result.problems[0].startswith("bench: 1 of 1 figures off the reference by more than 0.05 mV, "
                                         f"worst figure at {'+' if sign > 0 else '-'}0.050")


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_halved_just_inside_passes(sign):
    assert judge_trip(rows(bench=TRIP_BASE, halved=TRIP_BASE + sign * 0.04995, reference=TRIP_BASE)).passed


@pytest.mark.parametrize("sign", [1, -1])
def test_trip_halved_just_past_fails(sign):
    result = judge_trip(rows(bench=TRIP_BASE, halved=TRIP_BASE + sign * 0.05005, reference=TRIP_BASE))
    assert not result.passed and len(result.problems) == 1
    assert result.problems[0].startswith("halved: 1 of 1 figures move 0.05 mV or more, worst figure by "
                                         f"{'+' if sign > 0 else '-'}0.050")


def test_trip_limit_does_not_scale_with_the_value():
    # 40 uV is 16 % of a 0.25 mV offset and still inside, and a zero offset is a usable reference
    assert judge_trip(rows(bench=0.29, halved=0.33, reference=0.25)).passed
    assert judge_trip(rows(bench=0.04, halved=0.0, reference=0.0)).passed
    assert not judge_trip(rows(bench=0.06, reference=0.0)).passed


@pytest.mark.parametrize("role", ["bench", "halved"])
@pytest.mark.parametrize("first, second", [(0.06, -0.07), (-0.07, 0.06), (0.07, -0.06), (-0.06, 0.07)])
def test_trip_worst_takes_the_largest_size(role, first, second):
    figures = {row: {"a": TRIP_BASE, "b": TRIP_BASE} for row in convergence.ROLES}
    # a bench row that is off carries the halved row with it, so that only one rule fails
    for row in (["bench", "halved"] if role == "bench" else ["halved"]):
        figures[row]["a"] += first
        figures[row]["b"] += second
    result = judge_trip(figures, names=("a", "b"))
    larger = "a" if abs(first) > abs(second) else "b"
    assert not result.passed and len(result.problems) == 1
    assert result.problems[0].startswith(f"{role}: 2 of 2 figures")
    assert f"worst {larger} " in result.problems[0]
    assert f"{max(first, second, key=abs):+.4f} mV" in result.problems[0]


@pytest.mark.parametrize("role", convergence.ROLES)
@pytest.mark.parametrize("garbled", [None, math.nan, math.inf, "245.0", True])
def test_trip_missing_or_garbled_figure_fails(role, garbled):
    figures = rows(reference=TRIP_BASE, bench=TRIP_BASE)
    if garbled is None:
        del figures[role]["figure"]
    else:
        figures[role]["figure"] = garbled
    result = judge_trip(figures)
    assert not result.passed and result.problems[0].startswith(f"{role}: no usable figure")


# RUNNING A STUDY WITHOUT NGSPICE

def netlist_args(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n")
    return argparse.Namespace(netlist=str(netlist), schematic=False)


def fake_study(values):
    """A study of one figure whose run returns values[role setting] or raises where that is an error."""
    def run(setup, numerics, case, folder, notes):
        outcome = values[numerics]
        if isinstance(outcome, Exception):
            raise outcome
        if numerics == convergence.REFERENCE:
            notes.append("1.000 us, run again with trap")
        return {"delay_ns_35": outcome}

    return replace(convergence.COMPARATOR, cases=(35,), names=("delay_ns_35",), run=run, needs=())


@pytest.fixture
def output(tmp_path, monkeypatch):
    monkeypatch.setattr(convergence, "OUTPUT", tmp_path / "out")
    return tmp_path / "out"


def test_study_writes_passing_table(tmp_path, output):
    bench = comparator.NUMERICS
    study = fake_study({bench: 50.2, bench.halved(): 50.21, convergence.REFERENCE: 50.0})
    results = convergence.run_study(study, ["tt"], netlist_args(tmp_path), jobs=1)
    text, judgement = results["tt"]
    assert judgement.passed and text.rstrip().endswith("comparator tt: PASS")
    assert (output / "comparator_tt.md").read_text() == text
    assert "| bench | gear | 1e-05 | 2 | delay_ns_35 | 50.2 | +0.400 % |" in text
    assert "| halved | gear | 1e-05 | 1 | delay_ns_35 | 50.21 | +0.420 % | +0.020 % |" in text
    assert "| reference | gear | 1e-06 | 2 | delay_ns_35 | 50 | +0.000 % |" in text
    assert "reference t35: 1.000 us, run again with trap" in text


def test_study_failing_bench_fails(tmp_path, output):
    bench = comparator.NUMERICS
    study = fake_study({bench: 50.6, bench.halved(): 50.6, convergence.REFERENCE: 50.0})
    text, judgement = convergence.run_study(study, ["tt"], netlist_args(tmp_path), jobs=1)["tt"]
    assert not judgement.passed
    assert "comparator tt: FAIL (bench: 1 of 1 figures off the reference by more than 1 %, worst delay_ns_35 at +1.200 %)" in text


def test_study_failed_run_fails(tmp_path, output):
    bench = comparator.NUMERICS
    study = fake_study({bench: 50.0, bench.halved(): RimtasError("deck.sp: ngspice failed: exit code 1"),
                        convergence.REFERENCE: 50.0})
    text, judgement = convergence.run_study(study, ["tt"], netlist_args(tmp_path), jobs=1)["tt"]
    assert not judgement.passed
    assert "failed run, halved 35 degC: deck.sp: ngspice failed" in text
    assert "| halved | gear | 1e-05 | 1 |  | missing |" in text


def test_study_of_another_setting(tmp_path, output):
    candidate = Numerics("gear", 1e-5, 1e-9)
    study = fake_study({candidate: 50.0, candidate.halved(): 50.0, convergence.REFERENCE: 50.0})
    text, judgement = convergence.run_study(study, ["tt"], netlist_args(tmp_path), jobs=1, numerics=candidate)["tt"]
    assert judgement.passed and "| halved | gear | 1e-05 | 0.5 |" in text


def test_unknown_corner_raises(tmp_path, output):
    with pytest.raises(RimtasError, match="unknown corner nocorner"):
        convergence.run_study(fake_study({}), ["nocorner"], netlist_args(tmp_path))


def test_missing_netlist_raises(tmp_path, output):
    args = argparse.Namespace(netlist=str(tmp_path / "absent.spice"), schematic=False)
    with pytest.raises(RimtasError, match="absent.spice not found"):
        convergence.run_study(fake_study({}), ["tt"], args)


def test_command_fails_on_fail(tmp_path, output, monkeypatch, capsys):
    bench = comparator.NUMERICS
    study = fake_study({bench: 50.0, bench.halved(): 50.2, convergence.REFERENCE: 50.0})
    monkeypatch.setitem(convergence.STUDIES, "comparator", study)
    netlist = netlist_args(tmp_path).netlist
    assert main(["convergence", "comparator", "--corner", "tt", "--netlist", netlist]) == 1
    assert capsys.readouterr().out.rstrip().endswith("comparator tt: FAIL (halved: 1 of 1 figures move 0.1 % or more, "
                                                     "worst delay_ns_35 by +0.400 %)")


def test_command_passes(tmp_path, output, monkeypatch, capsys):
    bench = comparator.NUMERICS
    study = fake_study({bench: 50.0, bench.halved(): 50.0, convergence.REFERENCE: 50.0})
    monkeypatch.setitem(convergence.STUDIES, "comparator", study)
    netlist = netlist_args(tmp_path).netlist
    assert main(["convergence", "comparator", "--corner", "tt", "--netlist", netlist, "--jobs", "9"]) == 0
    out = capsys.readouterr().out
    assert f"`python3 -m rimtas convergence comparator --corner tt --netlist {netlist}`" in out
    assert out.rstrip().endswith("comparator tt: PASS")


def test_unknown_study_is_clear(capsys):
    assert main(["convergence", "nostudy"]) == 2
    assert "unknown study 'nostudy'" in capsys.readouterr().err


@pytest.mark.parametrize("option", [["--step", "0"], ["--reltol", "0"], ["--step=-1"]])
def test_unusable_setting_is_clear(tmp_path, option, capsys):
    assert main(["convergence", "comparator", "--netlist", netlist_args(tmp_path).netlist, *option]) == 2
    assert "must be positive" in capsys.readouterr().err


# SETTINGS AND DECKS

def test_settings_of_a_bench():
    chosen = convergence.settings(convergence.PULSE)
    assert chosen["bench"] == Numerics("gear", 1e-6, 10e-9)
    assert chosen["halved"] == Numerics("gear", 1e-6, 5e-9)
    assert chosen["reference"] == Numerics("gear", 1e-6, 2e-9)


def test_unknown_integration_raises():
    with pytest.raises(RimtasError, match="neither gear nor trap"):
        Numerics("euler", 1e-4, 1e-9)


def setup(tmp_path, cell):
    return Setup("tt", tmp_path / "header.spice", tmp_path / f"{cell}.spice", tmp_path, "extracted")


TRIAL = Numerics("trap", 1e-5, 2.5e-9)


def option_line(text):
    return re.search(r"(?m)^option .*$", text).group(0), re.search(r"(?m)^tran .*$", text).group(0)


def test_pulse_deck_renders_bench_setting(tmp_path):
    options, tran = option_line(pulse.deck(20, 4, setup(tmp_path, pulse.CELL), 7e-8))
    assert options == "option temp=20 method=gear reltol=1e-06 rshunt=1e12 autostop"
    assert tran == f"tran 1e-08 {pulse.stop_time('tt', 20, 4):.6g} 0 1e-08"


def test_pulse_deck_renders_given_setting(tmp_path):
    options, tran = option_line(pulse.deck(20, 4, setup(tmp_path, pulse.CELL), 7e-8, TRIAL))
    assert options == "option temp=20 method=trap reltol=1e-05 rshunt=1e12 autostop"
    assert tran == f"tran 2.5e-09 {pulse.stop_time('tt', 20, 4):.6g} 0 2.5e-09"


@pytest.mark.parametrize("kind, period", [("charge", None), ("period", 2e-6)])
def test_comparator_deck_renders_setting(tmp_path, kind, period):
    folder = setup(tmp_path, comparator.CELL)
    ending = " autostop" if kind == "charge" else ""
    options, tran = option_line(comparator.deck(kind, 35, folder, period))
    assert options == "option temp=35 method=gear reltol=1e-05 rshunt=1e12" + ending
    assert tran.startswith("tran 2e-09 ") and tran.endswith(" 0 2e-09")
    options, tran = option_line(comparator.deck(kind, 35, folder, period, numerics=TRIAL))
    assert options == "option temp=35 method=trap reltol=1e-05 rshunt=1e12" + ending
    assert tran.startswith("tran 2.5e-09 ") and tran.endswith(" 0 2.5e-09")


def test_pulse_run_renders_setting_and_reads_widths(tmp_path, monkeypatch):
    texts = []

    def fake(text, folder, changes=None):
        texts.append(text)
        return {"rs": 13.501e-6, "fs": 14.101e-6, "rh1": 16.001e-6, "fh1": 16.581e-6}

    def fake_starve(temp, where, folder, numerics):
        texts.append(pulse.starve_deck(temp, where, numerics))
        return 7e-8

    monkeypatch.setattr(pulse, "run_width_deck", fake)
    monkeypatch.setattr(pulse, "starving_current", fake_starve)
    values = convergence.pulse_run(setup(tmp_path, pulse.CELL), TRIAL, (50, 7), tmp_path / "run", [])
    assert values == {"wp_ns_c7_50": pytest.approx(580), "wp_short_ns_c7_50": pytest.approx(600)}
    for text in texts:
        assert "method=trap reltol=1e-05" in text and "\ntran 2.5e-09 " in text
    assert "starving current" in texts[0].splitlines()[0] and "iis vdd istarve 7e-08" in texts[1]
    assert "code 7 at 50 degC" in texts[1].splitlines()[0]


def test_pulse_run_without_pulse_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(pulse, "run_width_deck", lambda text, folder, changes=None: {"rs": 1e-6, "fs": 1e-6,
                                                                                      "rh1": 2e-6, "fh1": 3e-6})
    monkeypatch.setattr(pulse, "starving_current", lambda temp, where, folder, numerics: 7e-8)
    with pytest.raises(RimtasError, match="no pulse on RST"):
        convergence.pulse_run(setup(tmp_path, pulse.CELL), TRIAL, (20, 0), tmp_path / "run", [])


def test_comparator_run_renders_setting_and_reads_delay(tmp_path, monkeypatch):
    texts = []

    def fake(text, folder, expect=(), may_fail=()):
        texts.append(text)
        return {"tvref_a": 21.5e-6, "tout_a": 21.5752e-6, "delay_a": 75.2e-9}

    monkeypatch.setattr(ngspice, "run", fake)
    values = convergence.comparator_run(setup(tmp_path, comparator.CELL), TRIAL, 50, tmp_path / "run", [])
    assert values == {"delay_ns_50": pytest.approx(75.2)}
    assert "method=trap reltol=1e-05" in texts[0] and "\ntran 2.5e-09 " in texts[0]


def test_every_pulse_case_gives_its_figures():
    names = {f"{kind}_c{code}_{temp}" for temp, code in convergence.PULSE.cases for kind in ("wp_ns", "wp_short_ns")}
    assert set(convergence.PULSE.names) == names and len(names) == 12


# TRIP POINT STUDY

def curve(value, slope, bend, bump=0.0):
    """{temp: value} on a parabola about 35 degC, with bump added at 35 degC alone."""
    return {temp: value + slope * (temp - 35) + bend * (temp - 35) ** 2 + (bump if temp == 35 else 0.0)
            for temp in convergence.BENCH_TEMPERATURES}


def test_least_squares_through_an_exact_parabola():
    fit = convergence.least_squares(curve(0.245, -3.8e-4, 1.2e-5))
    assert (fit.value, fit.slope, fit.bend) == pytest.approx((0.245, -3.8e-4, 1.2e-5), rel=1e-9)
    assert fit.bend_error == pytest.approx(0, abs=1e-15) and fit.rms == pytest.approx(0, abs=1e-12)


def test_least_squares_by_hand():
    # 30 uV added at 35 degC alone. Over -15..15 K in steps of 5 the squares of dT sum to 700
    # with a spread of 52500 K^4 about their mean of 100, so the fit takes d/3 into V0 and
    # -d/525 into V2, leaves residuals summing to 2d^2/3, and V2 has a standard error of
    # sqrt((2d^2/3) / 4 / 52500).
    bump = 30e-6
    fit = convergence.least_squares(curve(0.245, -3.8e-4, 1.2e-5, bump))
    assert fit.value == pytest.approx(0.245 + bump / 3, rel=1e-12)
    assert fit.slope == pytest.approx(-3.8e-4, rel=1e-9)
    assert fit.bend == pytest.approx(1.2e-5 - bump / 525, rel=1e-9)
    assert fit.bend_error == pytest.approx(bump / math.sqrt(315000), rel=1e-9)
    assert fit.rms == pytest.approx(bump * math.sqrt(2 / 21), rel=1e-9)


def test_least_squares_needs_four_temperatures():
    with pytest.raises(RimtasError, match="four temperatures or more"):
        convergence.least_squares({20: 0.25, 35: 0.245, 50: 0.24})


def trip_figures(trip, vref):
    return {f"vtrip_mv_{temp}": trip[temp] * 1e3 for temp in trip} | \
        {f"trip_offset_mv_{temp}": (trip[temp] - vref[temp]) * 1e3 for temp in trip}


def fake_trip_study(figures_of):
    def run(setup, numerics, temp, folder, notes):
        figures = figures_of[numerics]
        return {name: value for name, value in figures.items() if name.endswith(f"_{temp}")}

    return replace(TRIP, run=run, needs=())


TRIP_CURVE = curve(0.245, -3.8e-4, -5e-8, 30e-6)
VREF_CURVE = curve(0.25, -2e-5, -5.5e-7)


def test_trip_study_writes_both_parabolas(tmp_path, output):
    bench = TRIP.numerics
    figures = trip_figures(TRIP_CURVE, VREF_CURVE)
    nudged = {name: value + 0.002 for name, value in figures.items()}
    study = fake_trip_study({bench: figures, bench.halved(): nudged, convergence.REFERENCE: figures})
    text, judgement = convergence.run_study(study, ["tt"], netlist_args(tmp_path), jobs=1)["tt"]
    assert judgement.passed and text.rstrip().endswith("trip tt: PASS")
    assert (output / "trip_tt.md").read_text() == text
    assert "the halved step moving each figure by under 0.05 mV." in text
    assert re.search(r"\| halved \| gear \| 1e-05 \| 1 \| \w+ \| [-.\d]+ \| \+0.0020 mV \| \+0.0020 mV \|", text)
    bend = -5e-8 - 30e-6 / 525
    assert (f"| bench | V_trip | 7 points | {0.245 + 1e-5:.6f} | {-3.8e-4:.4e} | {bend:.3e} "
            f"| {30e-6 / math.sqrt(315000):.3e} | {30e-6 * math.sqrt(2 / 21) * 1e6:.1f} |") in text
    assert (f"| bench | V_trip | 3 points | {0.245 + 30e-6:.6f} | {-3.8e-4:.4e} "
            f"| {-5e-8 - 30e-6 / 225:.3e} |  |  |") in text
    assert f"| reference | trip offset | 7 points | {-0.005 + 1e-5:.6f} | {-3.6e-4:.4e} | {bend + 5.5e-7:.3e} " in text


def test_trip_study_with_a_missing_figure_fails(tmp_path, output):
    bench = TRIP.numerics
    figures = trip_figures(TRIP_CURVE, VREF_CURVE)
    broken = {name: value for name, value in figures.items() if name != "vtrip_mv_35"}
    study = fake_trip_study({bench: broken, bench.halved(): figures, convergence.REFERENCE: figures})
    text, judgement = convergence.run_study(study, ["tt"], netlist_args(tmp_path), jobs=1)["tt"]
    assert not judgement.passed
    assert "| bench | V_trip | none | no usable value at 35 degC |" in text
    assert "| bench | trip offset | 7 points |" in text
    assert "trip tt: FAIL (bench: no usable vtrip_mv_35 (None))" in text


def test_trip_run_reads_the_forced_deck(tmp_path, monkeypatch):
    texts = []

    def fake(text, folder, expect=(), may_fail=()):
        texts.append((text, expect))
        return {"vref_b": 0.2502, "ibias_b": 1.1e-7, "trip_b": 0.2451}

    monkeypatch.setattr(ngspice, "run", fake)
    values = convergence.trip_run(setup(tmp_path, comparator.CELL), TRIAL, 45, tmp_path / "run", [])
    assert values == {"trip_offset_mv_45": pytest.approx(-5.1), "vtrip_mv_45": pytest.approx(245.1)}
    (text, expect), = texts
    assert text.startswith("* tsense_comparator forced at 45 degC") and "vvc_b vc_b 0 pwl" in text
    assert "method=trap reltol=1e-05" in text and "\ntran 2.5e-09 " in text
    assert expect == ("vref_b", "ibias_b", "trip_b")


@pytest.mark.parametrize("measured, message", [
    ({"vref_b": 0.2502, "ibias_b": 0.0, "trip_b": 0.2451}, "bias cell has not started"),
    ({"vref_b": 0.2502, "ibias_b": 1.1e-7}, "no value for trip_b"),
])
def test_trip_run_without_a_trip_raises(tmp_path, monkeypatch, measured, message):
    monkeypatch.setattr(ngspice, "run", lambda text, folder, expect=(), may_fail=(): measured)
    with pytest.raises(RimtasError, match=message):
        convergence.trip_run(setup(tmp_path, comparator.CELL), TRIAL, 20, tmp_path / "run", [])


def test_every_trip_case_gives_its_figures():
    names = {f"{kind}_{temp}" for temp in TRIP.cases for kind in ("trip_offset_mv", "vtrip_mv")}
    assert TRIP.cases == (20, 25, 30, 35, 40, 45, 50)
    assert set(TRIP.names) == names and len(TRIP.names) == 14

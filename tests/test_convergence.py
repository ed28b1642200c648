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
STUDIES = sorted(convergence.STUDIES.values(), key=lambda study: study.name)


def rows(bench=BASE, halved=None, reference=BASE, name="figure"):
    halved = bench if halved is None else halved
    return {"bench": {name: bench}, "halved": {name: halved}, "reference": {name: reference}}


def judge(figures, tolerance, names=("figure",)):
    return convergence.judge(figures, names, tolerance)


# BENCH AGAINST THE REFERENCE

@pytest.mark.parametrize("study", STUDIES, ids=lambda study: study.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_bench_just_inside_passes(study, sign):
    value = BASE * (1 + sign * study.tolerance * 0.999)
    assert judge(rows(bench=value), study.tolerance).passed


@pytest.mark.parametrize("study", STUDIES, ids=lambda study: study.name)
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

@pytest.mark.parametrize("study", STUDIES, ids=lambda study: study.name)
@pytest.mark.parametrize("sign", [1, -1])
def test_halved_just_inside_passes(study, sign):
    limit = study.tolerance * convergence.HALVED_SHARE
    halved = BASE * (1 + sign * limit * 0.999)
    assert judge(rows(halved=halved), study.tolerance).passed


@pytest.mark.parametrize("study", STUDIES, ids=lambda study: study.name)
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

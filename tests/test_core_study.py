import pytest

from rimtas import RimtasError, core_study
from rimtas.benches import core


def edges(frequency, count=core_study.STUDY_PERIODS + 1, start=5e-6):
    return [start + index / frequency for index in range(count)]


def results(fosc, spread=None):
    """{setting: {temp: Result}} from {setting: {temp: Hz}}; spread slows the last study period by that share."""
    out = {}
    for name, row in fosc.items():
        out[name] = {}
        for temp, frequency in row.items():
            times = edges(frequency)
            if spread:
                times[-1] += spread / frequency
            out[name][temp] = core_study.Result(times, 10.0)
    return out


# f(20), f(35), f(50): slope 2 kHz/K, f(35) 1 kHz below the chord, so the bow is +0.5 degC
REFERENCE = {20: 400e3, 35: 429e3, 50: 460e3}


def shifted(bow_shift=0.0, scale=1.0):
    # moving f(35) by 2 kHz/K times the bow shift moves the bow by that shift
    return {20: 400e3 * scale, 35: (429e3 - 2e3 * bow_shift) * scale, 50: 460e3 * scale}


def test_bow_and_differences_against_hand_values():
    figures = core_study.compare(results({"bench": shifted(0.01), "halved": shifted(0.004), "reference": REFERENCE}))
    assert figures["reference"]["bow"] == pytest.approx(0.5)
    assert figures["bench"]["bow"] == pytest.approx(0.51)
    assert figures["bench"]["bow_c"] == pytest.approx(0.01)
    assert figures["halving"]["bow_c"] == pytest.approx(0.006)
    assert figures["bench"]["fosc_pct"] == pytest.approx(100 * 20 / 429e3, rel=1e-6)
    assert figures["bench"]["cpu"] == pytest.approx(30.0)
    assert core_study.verdict(figures) == []


@pytest.mark.parametrize("sign", (1, -1))
def test_bow_just_past_the_limit_in_both_signs(sign):
    inside = core_study.compare(results({"bench": shifted(sign * 0.0199), "halved": REFERENCE, "reference": REFERENCE}))
    outside = core_study.compare(results({"bench": shifted(sign * 0.0201), "halved": REFERENCE, "reference": REFERENCE}))
    assert core_study.verdict(inside) == []
    assert any("bench bow" in failure for failure in core_study.verdict(outside))


@pytest.mark.parametrize("scale", (1.00049, 0.99951, 1.00051, 0.99949))
def test_fosc_just_inside_and_past_the_limit_in_both_signs(scale):
    figures = core_study.compare(results({"bench": REFERENCE, "halved": shifted(scale=scale), "reference": REFERENCE}))
    failures = core_study.verdict(figures)
    if abs(scale - 1) < 0.0005:
        assert failures == []
    else:
        assert any("halved f_osc" in failure for failure in failures)


def test_periods_that_drift_fail():
    # the last of four periods 0.3 % long: two periods read 0.075 % fast against four
    figures = core_study.compare(results({"bench": REFERENCE, "halved": REFERENCE, "reference": REFERENCE}, spread=0.003))
    assert figures["reference"]["periods_pct"] == pytest.approx(0.075, rel=0.01)
    assert any("periods differ" in failure for failure in core_study.verdict(figures))


def test_missing_setting_temperature_or_edges_fail():
    with pytest.raises(RimtasError, match="no runs at the halved setting"):
        core_study.compare(results({"bench": REFERENCE, "reference": REFERENCE}))
    short = results({"bench": REFERENCE, "halved": REFERENCE, "reference": REFERENCE})
    del short["reference"][35]
    with pytest.raises(RimtasError, match="no run at 35"):
        core_study.compare(short)
    with pytest.raises(RimtasError, match="fewer than"):
        core_study.frequency(edges(400e3, count=3), core_study.STUDY_PERIODS)


def test_falling_frequency_has_no_bow():
    falling = {20: 460e3, 35: 429e3, 50: 400e3}
    with pytest.raises(RimtasError, match="does not rise"):
        core_study.compare(results({"bench": falling, "halved": REFERENCE, "reference": REFERENCE}))


def test_ramp_verdict_just_past_the_limit_in_both_orders():
    steps = (20e-9, 10e-9)
    assert core_study.ramp_verdict({20e-9: {20: 0.10, 50: 0.0}, 10e-9: {20: 0.0011, 50: 0.0}}, steps) == []
    assert core_study.ramp_verdict({20e-9: {20: 0.0, 50: 0.0}, 10e-9: {20: 0.0999, 50: 0.0}}, steps) == []
    assert len(core_study.ramp_verdict({20e-9: {20: 0.1001, 50: 0.0}, 10e-9: {20: 0.0, 50: 0.0}}, steps)) == 1
    assert len(core_study.ramp_verdict({20e-9: {20: 0.0, 50: 0.0}, 10e-9: {20: 0.0, 50: 0.1001}}, steps)) == 1


def test_analysis_time_of_a_missing_or_garbled_log(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        core_study.analysis_time(tmp_path)
    (tmp_path / "ngspice.log").write_text("Total analysis time (seconds) = \n")
    with pytest.raises(RimtasError, match="no analysis time"):
        core_study.analysis_time(tmp_path)
    (tmp_path / "ngspice.log").write_text("Total analysis time (seconds) = 12.5\n")
    assert core_study.analysis_time(tmp_path) == 12.5


def test_settings_halve_the_bench_step_and_keep_its_tolerance():
    bench, halved, reference = core_study.settings()
    assert halved.max_step == bench.max_step / 2 == core.MAX_STEP / 2
    assert halved.options == bench.options == core.OPTIONS
    assert "reltol=1e-6" in reference.options and reference.max_step == 2e-9


def test_ramp_verdict_of_a_stopped_run_fails():
    failures = core_study.ramp_verdict({20e-9: {20: 0.01, 50: 0.01}, 10e-9: {20: 0.01, 50: None}}, (20e-9, 10e-9))
    assert failures == ["50 degC: a run stopped, so the step's effect is not shown"]

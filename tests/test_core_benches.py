import math
from pathlib import Path

import pytest

from rimtas import RimtasError, curvature, model
from rimtas.spec import design_point, limits
from rimtas.benches import conversion, core, startup, supply, trim

CASES = Path(__file__).parent / "cases"


# WAVEFORM

def square(period, cycles, high=0.2e-6, step=10e-9, vdd=1.2):
    """OSC pulses of width high every period, sampled every step, and a supply current of 1 uA during each pulse."""
    times, osc, current = [], [], []
    for index in range(int(period * cycles / step) + 1):
        instant = index * step
        on = (instant % period) < high and instant >= period
        times.append(instant)
        osc.append(vdd if on else 0.0)
        current.append(-1e-6 if on else -0.1e-6)
    return times, osc, current


def test_rising_edges_interpolate():
    assert core.rising_edges([0, 1, 2, 3], [0, 0, 1.2, 1.2], 0.3) == [pytest.approx(1.25)]
    assert core.rising_edges([0, 1, 2], [1.2, 0, 0], 0.6) == []


def test_oscillation_takes_the_first_periods():
    times, osc, _ = square(2e-6, 12)
    found = core.oscillation(times, osc, 3e-6, 20e-6, 1.2)
    assert found.count == core.PERIODS + 1 and not found.short   # edges 5 ns before 4, 6 and 8 us
    assert found.first == pytest.approx(3.995e-6, abs=1e-9)
    assert found.fosc == pytest.approx(500e3, rel=1e-3)


def test_oscillation_at_the_bound_with_two_edges_is_measured_and_short():
    times, osc, _ = square(2e-6, 12)
    found = core.oscillation(times, osc, 3e-6, 6.5e-6, 1.2, periods=3)
    assert found.count == 2 and found.short
    assert found.fosc == pytest.approx(500e3, rel=1e-3)


def test_oscillation_with_one_edge_is_stopped():
    times, osc, _ = square(2e-6, 12)
    found = core.oscillation(times, osc, 3e-6, 5e-6, 1.2)
    assert found.count == 1 and found.short and found.fosc == 0.0


def test_sample_at_twice_the_model_period_is_measured_within_the_bound():
    # a model period of 2 us and a sample that runs at 4 us: the bound allows 3 k times 5 model periods
    run = core.Run("t20", 20, 4)
    stop = core.bound(run, 2e-6)
    assert stop == pytest.approx(run.start + 3 * 2 * 5 * 2e-6)
    times, osc, _ = square(4e-6, 12)
    found = core.oscillation(times, osc, run.start, stop, 1.2)
    assert not found.short and found.fosc == pytest.approx(250e3, rel=1e-3)


def test_sample_at_a_fifth_of_the_model_frequency_is_measured():
    # sample 8 at slow and 20 degC ran at 22 % of the model's f_osc; a model period of 2 us and a sample at 10 us
    run = core.Run("t20", 20, 1)
    stop = core.bound(run, 2e-6)
    times, osc, _ = square(10e-6, 8)
    found = core.oscillation(times, osc, run.start, stop, 1.2)
    assert found.count == core.PERIODS + 1 and found.fosc == pytest.approx(100e3, rel=1e-3)


def test_sample_just_inside_and_just_past_the_bound():
    # a model period of 2 us puts the bound at 65 us; a third edge at 64.5 us counts, one at 66 us does not
    run = core.Run("t20", 20, 1)
    stop = core.bound(run, 2e-6)
    assert stop == pytest.approx(65e-6)
    times, osc, _ = square(21.5e-6, 4)
    inside = core.oscillation(times, osc, run.start, stop, 1.2)
    assert not inside.short and inside.count == 3
    times, osc, _ = square(22e-6, 4)
    past = core.oscillation(times, osc, run.start, stop, 1.2)
    assert past.short and past.count == 2 and past.fosc == pytest.approx(1 / 22e-6, rel=1e-3)


def test_bound_needs_a_period():
    with pytest.raises(RimtasError, match="longest model period"):
        core.bound(core.Run("t20", 20, 4), 0.0)


def test_longest_period_takes_the_slowest_code_in_either_order():
    # flat_model: 1.25 us of charge plus W_p
    params = flat_model(wp0=[1.0e-6, 0.75e-6, 0.5e-6, 0.25e-6, 0.25e-6, 0.25e-6, 0.25e-6, 0.5e-6])
    assert core.longest_period(params, [0, 3], [20, 50]) == pytest.approx(2.25e-6)
    assert core.longest_period(params, [3, 0], [50, 20]) == pytest.approx(2.25e-6)
    assert core.longest_period(params, [3], [20]) == pytest.approx(1.5e-6)
    with pytest.raises(RimtasError, match="no code"):
        core.longest_period(params, [], [20])


def test_mean_current_against_hand_value():
    # 0.2 us at 1 uA and 1.8 us at 0.1 uA: 0.19 uA
    times, _, current = square(2e-6, 12)
    assert -core.mean_current(times, current, 4e-6, 18e-6) == pytest.approx(0.19e-6, rel=0.01)


def test_mean_current_needs_an_interval():
    with pytest.raises(RimtasError, match="no interval"):
        core.mean_current([0, 1], [0, 0], 1.0, 1.0)


def test_read_wave_rejects_garbled_and_missing(tmp_path):
    with pytest.raises(RimtasError, match="not found"):
        core.read_wave(tmp_path / "wave.txt")
    path = tmp_path / "wave.txt"
    path.write_text(" 0 0 0 0\n 1e-9 0.1 1e-9 nope\n")
    with pytest.raises(RimtasError, match="not a row of numbers"):
        core.read_wave(path)
    path.write_text(" 0 0 0\n")
    with pytest.raises(RimtasError, match="4 columns"):
        core.read_wave(path)
    path.write_text("")
    with pytest.raises(RimtasError, match="no waveform"):
        core.read_wave(path)


# DESIGN POINT

def test_trim_code_of_a_corner():
    design = {"tsense_core": {"trim": {"tt": 3, "slow": 8}}}
    assert core.trim_code("tt", design) == 3
    with pytest.raises(RimtasError, match="no code for corner 'fast'"):
        core.trim_code("fast", design)
    with pytest.raises(RimtasError, match="0 to 7"):
        core.trim_code("slow", design)


def test_window_counter_reads_both_numbers():
    assert core.window_counter({"counter": {"window_cycles": 256, "overhead_cycles": 2}}) == (256, 2)
    with pytest.raises(RimtasError, match="overhead_cycles"):
        core.window_counter({"counter": {"window_cycles": 256, "overhead_cycles": "two"}})
    with pytest.raises(RimtasError, match="table \\[counter\\]"):
        core.window_counter({})


def test_bench_period_of_an_unknown_corner_fails():
    with pytest.raises(RimtasError, match="no fit for corner 'nokit'"):
        core.bench_period("nokit", [0], [20])


# CONVERSION

HAND_FOSC = {20: 400e3, 25: 410e3, 30: 420.2e3, 35: 430.4e3, 40: 440.5e3, 45: 450.4e3, 50: 460e3}


def test_conversion_figures_against_hand_values():
    # t_win = 256/32768 s = 7.8125 ms, so N = f * 7.8125 ms:
    # 3125, 3203, 3282, 3362, 3441, 3518, 3593 (floors).
    # Line: T = 20 + 30 (N - 3125)/468. At 40 degC: 20 + 30*316/468 = 40.256, the largest error.
    # Resolution: 5/75 at 45 to 50 degC, 0.0667 degC per count.
    values = conversion.figures(HAND_FOSC, 256, 2)
    assert values["count_35"] == 3362
    assert values["error_c"] == pytest.approx(30 * 316 / 468 - 20, abs=1e-9)
    assert values["resolution_c"] == pytest.approx(5 / 75, abs=1e-9)
    assert values["rate_sps"] == pytest.approx(32768 / 258)


def test_error_just_past_the_limit_in_both_orders():
    # counts 1000 and 1300 at the ends, so one count is 0.1 degC
    low = {20: 1000, 35: 1155, 50: 1300}
    high = {20: 1000, 35: 1145, 50: 1300}
    assert conversion.two_point_error(low) == pytest.approx(0.5)
    assert conversion.two_point_error({**low, 35: 1156}) == pytest.approx(0.6)
    assert conversion.two_point_error(high) == pytest.approx(0.5)
    assert conversion.two_point_error({**high, 35: 1144, 40: 1200}) == pytest.approx(0.6)


def test_stopped_oscillator_fails_as_a_number():
    assert conversion.two_point_error({20: 0, 35: 0, 50: 0}) == conversion.STOPPED_ERROR
    values = conversion.figures({temp: 0.0 for temp in curvature.BENCH_TEMPERATURES}, 256, 2)
    assert values["error_c"] == 30.0 and values["resolution_c"] == 5.0


def test_resolution_picks_the_slowest_step_in_either_order():
    assert conversion.resolution({20: 0, 35: 150, 50: 160}) == pytest.approx(1.5)
    assert conversion.resolution({20: 0, 35: 10, 50: 160}) == pytest.approx(1.5)
    assert conversion.resolution({20: 0, 35: 151, 50: 302}) == pytest.approx(15 / 151)
    assert conversion.resolution({20: 0, 35: 149, 50: 300}) == pytest.approx(15 / 149)


def test_falling_count_fails_resolution():
    assert conversion.resolution({20: 100, 35: 90, 50: 200}) == 15.0


def test_conversion_rejects_missing_and_garbled_frequencies():
    with pytest.raises(RimtasError, match="no count at 50"):
        conversion.figures({20: 400e3, 35: 430e3}, 256, 2)
    with pytest.raises(RimtasError, match="f_osc at 35"):
        conversion.figures({20: 400e3, 35: math.nan, 50: 460e3}, 256, 2)


# TRIM

def trim_sweep(null, slope=0.1):
    """f_osc of every code with the bow slope * (code - null), on a 2 kHz/K line through 400 kHz at 20 degC."""
    return {code: {20: 400e3, 35: 430e3 - 2e3 * slope * (code - null), 50: 460e3} for code in curvature.CODES}


def trim_row_passes(value):
    row = next(row for row in limits()["spec"] if row["name"] == "trim_null")
    return row["min"] <= value <= row["max"]


@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_trim_null_of_a_hand_sweep_in_both_orders(slope):
    values = trim.figures(trim_sweep(3.25, slope))
    assert values["bow_c_c3"] == pytest.approx(-0.025 * slope / 0.1)
    assert values["null_code"] == pytest.approx(3.25)
    assert values["fosc_khz_c3_35"] == pytest.approx(430 - 2 * slope * (3 - 3.25))


@pytest.mark.parametrize("null, passes", [(-0.05, False), (0.0, True), (7.0, True), (7.05, False)])
@pytest.mark.parametrize("slope", [0.1, -0.1])
def test_trim_null_just_past_each_end(null, passes, slope):
    values = trim.figures(trim_sweep(null, slope))
    assert values["null_code"] == pytest.approx(null)
    assert trim_row_passes(values["null_code"]) is passes


@pytest.mark.parametrize("stopped", [{20: 0.0, 35: 0.0, 50: 0.0}, {20: 460e3, 35: 430e3, 50: 400e3},
                                     {20: 430e3, 35: 430e3, 50: 430e3}])
def test_trim_with_a_code_without_a_bow_fails_its_row(stopped):
    fosc = trim_sweep(3.5)
    fosc[5] = stopped
    values, null = trim.sweep(fosc)
    assert null is None and "bow_c_c5" not in values
    assert values["null_code"] == curvature.NO_NULL and not trim_row_passes(values["null_code"])


def test_trim_with_equal_end_bows_fails_its_row():
    fosc = {code: {20: 400e3, 35: 429e3, 50: 460e3} for code in curvature.CODES}
    values = trim.figures(fosc)
    assert values["bow_c_c7"] == pytest.approx(0.5)
    assert values["null_code"] == curvature.NO_NULL and not trim_row_passes(values["null_code"])


def test_trim_rejects_a_missing_run():
    fosc = trim_sweep(3.5)
    del fosc[2][35]
    with pytest.raises(RimtasError, match="code 2 at 35"):
        trim.figures(fosc)


@pytest.mark.parametrize("value", [None, "430e3", math.nan, -1.0])
def test_trim_rejects_a_garbled_frequency(value):
    fosc = trim_sweep(3.5)
    fosc[6][50] = value
    with pytest.raises(RimtasError, match="code 6: f_osc at 50 degC"):
        trim.figures(fosc)


# STARTUP AND SUPPLY

def start(reference, enable, ramp, ramp_reference=None):
    return {"reference": reference, "enable": enable, "ramp": ramp,
            "ramp_reference": reference if ramp_reference is None else ramp_reference}


def test_startup_takes_the_worst_start_in_either_order():
    first = {20: start(400e3, 404e3, 401e3), 50: start(460e3, 460e3, 460e3)}
    second = {20: start(400e3, 401e3, 404e3), 50: start(460e3, 460e3, 460e3)}
    assert startup.figures(first)["startup_fosc_error_pct"] == pytest.approx(1.0)
    assert startup.figures(second)["startup_fosc_error_pct"] == pytest.approx(1.0)


def test_startup_holds_the_ramp_to_its_own_reference():
    # the 1 ms ramp at its own step against the 1 us ramp at that step: 0.5 %, not the 1.5 % from the bench step
    measured = {20: start(400e3, 400e3, 396e3, ramp_reference=398e3), 50: start(460e3, 460e3, 460e3)}
    values = startup.figures(measured)
    assert values["ramp_error_pct_20"] == pytest.approx(100 * 2 / 398)
    assert values["startup_fosc_error_pct"] == pytest.approx(100 * 2 / 398)


def test_startup_just_past_the_limit():
    inside = {20: start(400e3, 403.96e3, 400e3), 50: start(460e3, 460e3, 460e3)}
    outside = {20: start(400e3, 404.04e3, 400e3), 50: start(460e3, 460e3, 460e3)}
    assert startup.figures(inside)["startup_fosc_error_pct"] < 1 < startup.figures(outside)["startup_fosc_error_pct"]


def test_startup_that_stopped_is_a_full_error():
    measured = {20: start(400e3, 0.0, 400e3), 50: start(460e3, 460e3, 460e3)}
    assert startup.figures(measured)["startup_fosc_error_pct"] == pytest.approx(100.0)


def test_startup_needs_every_run():
    with pytest.raises(RimtasError, match="no f_osc after ramp"):
        startup.figures({20: {"reference": 400e3, "enable": 400e3, "ramp_reference": 400e3}, 50: start(1, 1, 1)})
    with pytest.raises(RimtasError, match="at the step of the 1 ms ramp"):
        startup.figures({20: {"reference": 400e3, "enable": 400e3, "ramp": 400e3}, 50: start(1, 1, 1)})
    with pytest.raises(RimtasError, match="did not oscillate"):
        startup.figures({20: start(0.0, 0.0, 0.0), 50: start(1, 1, 1)})


def test_ramp_runs_take_their_own_step_and_periods():
    runs = startup.runs_at(20, 4)
    assert runs["ramp"].max_step == startup.RAMP_MAX_STEP == runs["ramp_reference"].max_step
    assert runs["ramp"].periods == startup.RAMP_PERIODS == runs["ramp_reference"].periods
    assert all(step < startup.RAMP_MAX_STEP for step in startup.RAMP_RETRY_STEPS)
    assert runs["reference"].max_step is None and runs["reference"].periods == core.PERIODS
    assert core.corner_step("tt") == core.MAX_STEP and core.corner_step("fast") < core.MAX_STEP
    assert startup.ramp_reference(20, 4, 5e-9).max_step == 5e-9


def test_supply_of_a_stopped_oscillator_is_an_error():
    with pytest.raises(RimtasError, match="no whole period"):
        supply.figures(core.Oscillation(0.0, 2, math.nan, math.nan), 0.0, 1.2)


def test_supply_figures_against_hand_values():
    values = supply.figures(core.Oscillation(400e3, 8, 0, 17.5e-6), -1.1e-6, 1.2)
    assert values["idd_ua"] == pytest.approx(1.1) and values["power_uw"] == pytest.approx(1.32)


# PLOTS

def test_plot_reads_figures_and_calibrates(tmp_path):
    from rimtas import plot
    figures = tmp_path / "figures.txt"
    text = "* corner tt\n" + "".join(f"fosc_khz_{temp} = {400 + 2 * (temp - 20)}\ncount_{temp} = {1000 + 10 * (temp - 20) + (5 if temp == 35 else 0)}\n"
                                       f"fosc_model_khz_{temp} = {440 + 2 * (temp - 20)}\n"
                                       for temp in curvature.BENCH_TEMPERATURES)
    figures.write_text(text)
    fosc, count = plot.read_conversion(figures)
    assert fosc[35] == 430 and count[35] == 1155
    error = plot.calibrated_error(count)
    assert error[35] == pytest.approx(0.5) and error[20] == 0 and error[50] == 0
    assert plot.read_model(figures)[20] == 440
    written = plot.plot_conversion({"tt": figures}, tmp_path)
    assert len(written) == 4 and all(path.read_text().startswith("<svg") for path in written)


def test_plot_without_model_figures_fails(tmp_path):
    from rimtas import plot
    figures = tmp_path / "figures.txt"
    figures.write_text("* corner tt\n" + "".join(f"fosc_khz_{temp} = 400\ncount_{temp} = {1000 + temp}\n"
                                                for temp in curvature.BENCH_TEMPERATURES))
    with pytest.raises(RimtasError, match="no model f_osc"):
        plot.plot_conversion({"tt": figures}, tmp_path)


def test_plot_rejects_missing_and_short_figures(tmp_path):
    from rimtas import plot
    with pytest.raises(RimtasError, match="not found"):
        plot.read_conversion(tmp_path / "figures.txt")
    figures = tmp_path / "figures.txt"
    figures.write_text("* corner tt\nfosc_khz_20 = 400\ncount_20 = 1000\n")
    with pytest.raises(RimtasError, match="no f_osc or count at 25"):
        plot.read_conversion(figures)
    with pytest.raises(RimtasError, match="no calibration line"):
        plot.calibrated_error({20: 10, 35: 10, 50: 10})


# MODEL ROWS

def flat_model(**changes):
    """A corner with a flat I_BIAS of 100 nA, 0.5 pF at 0.25 V and 0.25 us of T_d at every code: 1.5 us, 666.67 kHz."""
    values = {"n": 1.3, "k_p": 1 / 308.15, "k_r": -2.3e-3, "k_c": 5.56e-3, "i_ptat0": 70e-9, "i_ctat0": 100e-9,
              "ibias0": 100e-9, "k_b1": 0.0, "k_b2": 0.0, "capacitance": 0.5e-12, "vtrip0": 0.25,
              "vtrip1": 0.0, "vtrip2": 0.0, "wp0": [0.25e-6] * 8, "beta_w": [0.0] * 8, "gamma_w": [0.0] * 8,
              "kappa": 0.0, "t_logic": 0.0, "t_logic1": 0.0}
    values.update(changes)
    return model.Parameters.from_fit(values)


def test_model_fosc_error_against_hand_value():
    # 0.5 pF * 0.25 V / 100 nA = 1.25 us, plus 0.25 us: 666.67 kHz at every temperature
    fosc = {20: 600e3, 35: 700e3, 50: 666.67e3}
    values = conversion.model_figures(fosc, flat_model(), 3)
    assert values["fosc_model_khz_35"] == pytest.approx(666.667, rel=1e-5)
    assert values["fosc_error_pct"] == pytest.approx(11.111, rel=1e-3)      # 66.67 kHz of 600 kHz
    assert values["slope_hz_k"] == pytest.approx(66.67e3 / 30, rel=1e-3)
    assert values["slope_model_hz_k"] == pytest.approx(0.0, abs=1e-6)


def test_model_fosc_error_takes_the_worst_in_either_order():
    low = conversion.model_figures({20: 630e3, 35: 666.67e3, 50: 700e3}, flat_model(), 0)
    high = conversion.model_figures({20: 700e3, 35: 666.67e3, 50: 630e3}, flat_model(), 0)
    assert low["fosc_error_pct"] == pytest.approx(high["fosc_error_pct"]) == pytest.approx(5.820, rel=1e-3)


def test_model_fosc_error_just_past_the_limit():
    # 10 % above the model gives 9.09 %; 10 % below gives 11.1 %
    inside = conversion.model_figures({20: 733.33e3, 35: 666.67e3, 50: 700e3}, flat_model(), 0)
    outside = conversion.model_figures({20: 606e3, 35: 666.67e3, 50: 700e3}, flat_model(), 0)
    assert inside["fosc_error_pct"] < 10 < outside["fosc_error_pct"]


def test_model_fosc_of_a_stopped_oscillator_is_100_pct():
    values = conversion.model_figures({20: 0.0, 35: 0.0, 50: 0.0}, flat_model(), 0)
    assert values["fosc_error_pct"] == 100.0 and values["slope_error_pct"] == 100.0


def signed_curvature(first, last):
    """A fit whose dT^2 coefficient runs from one sign at code 0 to the other at code 7."""
    return flat_model(ibias0=112e-9, k_b1=0.0143, k_b2=43e-6, capacitance=0.75e-12,
                      wp0=[first * (last / first) ** (code / 7) for code in range(8)])


def test_code_distance_in_both_orders():
    params = signed_curvature(1.1e-6, 0.3e-6)
    picked = model.pick_code(params)
    assert trim.model_figures(picked + 2.4, params)["code_distance"] == 2
    assert trim.model_figures(picked - 2.4, params)["code_distance"] == 2
    assert trim.model_figures(picked + 0.4, params)["code_distance"] == 0
    assert trim.model_figures(picked + 1.6, params)["code_distance"] == 2


def test_code_distance_of_a_sweep_without_a_null():
    params = signed_curvature(1.1e-6, 0.3e-6)
    picked = model.pick_code(params)
    assert trim.model_figures(-3.0, params)["code_distance"] == picked
    assert trim.model_figures(11.0, params)["code_distance"] == 7 - picked


def test_code_distance_is_left_out_without_a_sweep_null():
    params = signed_curvature(1.1e-6, 0.3e-6)
    values = trim.model_figures(None, params)
    assert "code_distance" not in values and values["model_code"] == model.pick_code(params)


def test_model_without_a_null_takes_the_nearer_end():
    params = signed_curvature(0.2e-6, 0.1e-6)          # every code convex: the null lies below code 0
    values = trim.model_figures(0.3, params)
    assert values["model_null_inside"] == 0 and values["model_null_code"] < 0
    assert values["model_code"] == 0 and values["code_distance"] == 0


def test_corner_model_rejects_a_missing_corner_and_a_garbled_table():
    good = {"tt": {key: getattr(flat_model(), key) for key in ("n", "k_p", "k_r", "k_c", "i_ptat0", "i_ctat0",
                   "ibias0", "k_b1", "k_b2", "capacitance", "vtrip0", "vtrip1", "vtrip2", "kappa",
                   "t_logic", "t_logic1")}}
    for key in ("wp0", "beta_w", "gamma_w"):
        good["tt"][key] = list(getattr(flat_model(), key))
    assert core.corner_model("tt", good).ibias0 == 100e-9
    with pytest.raises(RimtasError, match="no fit for corner 'slow'"):
        core.corner_model("slow", good)
    good["tt"]["kappa"] = "fast"
    with pytest.raises(RimtasError, match="kappa"):
        core.corner_model("tt", good)


def test_design_codes_are_the_model_picks():
    from rimtas.fit import load_fit
    tables = load_fit()
    for corner, code in design_point()["tsense_core"]["trim"].items():
        params = core.corner_model(corner, tables)
        expected = curvature.nearest_code(model.null_code(params))
        assert code == expected, f"{corner}: design/tsense.toml holds code {code}, the model picks {expected}"


# TIME STEP RETRIES

def fake_runs(monkeypatch, tmp_path, failures, edges=3, end=2e-5):
    """ngspice stops on a time step too small for the first runs, then writes a wave with edges every 2 us."""
    from rimtas import ngspice
    from rimtas.benches.common import Setup
    calls = []

    def run(text, folder, expect=(), may_fail=()):
        calls.append(text)
        if len(calls) <= failures:
            raise ngspice.NgspiceError("deck.sp: ngspice failed: doAnalyses: TRAN:  Timestep too small; time = 1e-06")
        folder.mkdir(parents=True, exist_ok=True)
        rows = []
        for index in range(edges):
            rising = 6e-6 + 2e-6 * index
            rows += [f"{rising - 1e-9} 0 {rising - 1e-9} 0", f"{rising} 1.2 {rising} 0"]
        rows.append(f"{end} 0 {end} 0")
        (folder / "wave.txt").write_text("0 0 0 0\n" + "\n".join(rows) + "\n")
        return {"points": 2}

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(core, "deck", lambda run, setup, stop, max_step, options, periods: f"{max_step} {options}")
    setup = Setup("tt", tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, "given")
    return calls, setup


def test_stopped_step_runs_again_with_a_shorter_step_only(monkeypatch, tmp_path):
    calls, setup = fake_runs(monkeypatch, tmp_path, len(core.RETRY_SHARES))
    run = core.Run("t20", 20, 0)
    core.simulate(run, setup, 2e-6)
    steps = [core.MAX_STEP * share for share in core.RETRY_SHARES]
    assert calls == [f"{core.MAX_STEP} {core.OPTIONS}"] + [f"{step} {core.OPTIONS}" for step in steps]
    assert run.used_step == steps[-1]
    assert list(core.RETRY_SHARES) == sorted(core.RETRY_SHARES, reverse=True)
    assert all(0 < share < 1 for share in core.RETRY_SHARES)


def test_fast_corner_runs_at_its_own_step(monkeypatch, tmp_path):
    calls, setup = fake_runs(monkeypatch, tmp_path, 1)
    setup.corner = "fast"
    run = core.Run("t20", 20, 0)
    core.simulate(run, setup, 2e-6)
    step = core.corner_step("fast")
    assert calls == [f"{step} {core.OPTIONS}", f"{step * core.RETRY_SHARES[0]} {core.OPTIONS}"]


def test_stopped_step_on_every_attempt_fails_with_the_deck(monkeypatch, tmp_path):
    calls, setup = fake_runs(monkeypatch, tmp_path, 1 + len(core.RETRY_SHARES))
    with pytest.raises(RimtasError, match="deck.sp.*Timestep too small"):
        core.simulate(core.Run("t20", 20, 0), setup, 2e-6)
    assert len(calls) == 1 + len(core.RETRY_SHARES)


def test_run_that_ends_early_without_its_edges_fails(monkeypatch, tmp_path):
    calls, setup = fake_runs(monkeypatch, tmp_path, 0, edges=1, end=8e-6)
    with pytest.raises(RimtasError, match="before its bound"):
        core.simulate(core.Run("t20", 20, 0), setup, 2e-6)


def test_run_that_ends_at_its_last_edge_is_measured(monkeypatch, tmp_path):
    calls, setup = fake_runs(monkeypatch, tmp_path, 0, edges=3, end=10.1e-6)
    times, osc, _, stop = core.simulate(core.Run("t20", 20, 0), setup, 2e-6)
    found = core.oscillation(times, osc, 5e-6, stop, 1.2)
    assert found.fosc == pytest.approx(500e3, rel=1e-6) and not found.short


def slow_runs(monkeypatch, tmp_path, period):
    """ngspice writes a wave up to the deck's stop with a rising edge every period from 6 us."""
    from rimtas import ngspice
    from rimtas.benches.common import Setup
    stops = []

    def run(text, folder, expect=(), may_fail=()):
        stop = float(text)
        stops.append(stop)
        folder.mkdir(parents=True, exist_ok=True)
        rows, rising = [], 6e-6
        while period and rising <= stop:
            rows += [f"{rising - 1e-9} 0 {rising - 1e-9} 0", f"{rising} 1.2 {rising} 0"]
            rising += period
        rows.append(f"{stop} 0 {stop} 0")
        (folder / "wave.txt").write_text("0 0 0 0\n" + "\n".join(rows) + "\n")
        return {"points": 2}

    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setattr(core, "deck", lambda run, setup, stop, max_step, options, periods: f"{stop}")
    return stops, Setup("tt", tmp_path / "header.spice", tmp_path / "core.spice", tmp_path, "given")


def test_stopped_oscillator_ends_at_the_first_bound(monkeypatch, tmp_path):
    stops, setup = slow_runs(monkeypatch, tmp_path, 0)
    run = core.Run("t20", 20, 0)
    times, osc, _, stop = core.simulate(run, setup, 2e-6)
    assert stops == [pytest.approx(run.start + 3 * 2 * 2e-6)]
    assert core.oscillation(times, osc, run.start, stop, 1.2).fosc == 0


def test_run_with_too_few_edges_goes_on_to_five_model_periods(monkeypatch, tmp_path):
    # a sample at 4.5 times the model period of 2 us: two edges by 17 us, three by 65 us
    stops, setup = slow_runs(monkeypatch, tmp_path, 9e-6)
    run = core.Run("t20", 20, 0)
    times, osc, _, stop = core.simulate(run, setup, 2e-6)
    assert stops == [pytest.approx(17e-6), pytest.approx(65e-6)]
    found = core.oscillation(times, osc, run.start, stop, 1.2)
    assert not found.short and found.fosc == pytest.approx(1 / 9e-6, rel=1e-6)


def test_run_at_the_model_period_ends_at_the_first_bound(monkeypatch, tmp_path):
    stops, setup = slow_runs(monkeypatch, tmp_path, 2e-6)
    core.simulate(core.Run("t20", 20, 0), setup, 2e-6)
    assert stops == [pytest.approx(17e-6)]


# 1 MS RAMP AT FAST AND 50 DEGC

def test_ramp_deck_drives_en_and_trim_from_the_supply(tmp_path):
    # The kept case stopped on a time step too small at xcore.istarve, 0.707 ms
    # into the ramp; it differs from the bench's deck in the EN and TRIM sources.
    from rimtas.benches.common import Setup
    case = (CASES / "ramp_fast50_en_before_supply.sp").read_text().splitlines()
    assert "ven en 0 {vdd}" in case and "vtrim0 trim0 0 {vdd}" in case

    setup = Setup("fast", "header.spice", "tsense_core.spice", tmp_path, "given")
    run = startup.runs_at(50, 5)["ramp"]
    text = core.deck(run, setup, 1.015e-3, run.max_step).splitlines()
    assert "ven en vdd 0" in text and "vtrim0 trim0 vdd 0" in text and "vtrim2 trim2 vdd 0" in text
    assert "vtrim1 trim1 0 0" in text and "vdd vdd 0 pwl 0 0 0.001 {vdd}" in text
    assert not any(line.startswith("ven en 0") for line in text)

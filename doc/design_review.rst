Design review findings
======================

The plan of the sensor was read for failures of ordinary operation, of limits and mode changes, and of budgets. The first eight findings below come from that review. Findings 9 to 13 come from a second reading of the plan and the specification, where nothing had been simulated. Findings 14 to 18 come from a reading of the oscillator sections after tsense_bias was built. Findings 19 to 22 come from a review of the sections on resolved benches, planned area and sizing, made after tsense_core and the model were built. Finding 19 comes from runs on the extracted core, and findings 20 to 22 from a reading of the changed plan against the requirements, checked against the project's figures. Each entry gives the failing case, its severity, what was changed (or why nothing was), and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The starving_widened fault shortens every pulse about four times, which leaves about 0.33 °C of bow after calibration. That is under the 0.5 °C error limit, so the fault is not caught on the error row.
     - high
     - The entry on the error row stays, and where it is not caught it is listed with this analysis. A second entry, starving_trim, plants the same patch on the trim_null row, where W_p(0)/4 lies below the null at every corner. The curvature is never raised to make the error row catch it.
     - starving_widened is in signoff/tsense.toml. At the TRIM codes of the present fit (5, 2 and 5) the patched core errs by 0.373, 0.441 and 0.506 °C, so the error row catches it at fast, by 0.006 °C (model note, section starving_trim). starving_trim fails trim_null at slow (null −5.45) and fast (−1.73) and passes at tt (0.80) in a run of the trim bench on the patched core. In the two-core `.ci/run` of commit 3154ea2 its second trim sweep took the run to 60 minutes, so it is listed in signoff/pending and is not in signoff/tsense.toml.
   * - 2
     - With the PTAT pair ratio at 1 the PTAT loop carries only start-up current, I_BIAS clamps to zero and V_C never trips, so a period measure fails and the bench crashes, which signoff counts as no catch.
     - high
     - The conversion bench counts V_C resets over a fixed interval, so a stopped oscillator is a measured count of zero and resolution_c reads 30 °C/LSB. The start-up of tsense_bias is built so that it cannot carry the PTAT loop alone. Its sense stack turns the injection off once a copy of M1's current exceeds the leakage pull-up. Note that with a ratio of 1 the loop still carries 10 to 21 nA of its own, because DIBL of M2 and channel-length modulation of MP1 act as an effective ratio above 1, but the PTAT sink then stays below I_CTAT and I_BIAS clamps (0.053 nA at the fast corner, against a 1 nA row).
     - The bias_ratio_one row of the bias bench (a rendered copy of tsense_bias with a ratio of 1, I_BIAS under 1 nA at every corner), and the ptat_ratio_one fault in signoff, which must fail the resolution row. In tests/test_core_benches.py, test_stopped_oscillator_fails_as_a_number gives the conversion figures a zero f_osc at every temperature and expects error_c of 30 °C and resolution_c of 5 °C/LSB, and test_oscillation_with_too_few_edges_is_stopped reads a waveform with too few rising edges in its window as f_osc = 0.
   * - 3
     - A starving reference copied from V_REF/R3 rises 0.23 %/K with rhigh, and the stage trip point adds about −0.4 %/K. Half the pulse then acts like a 1/I_BIAS delay, the null moves or vanishes at the fast corner, and equation 7 with a constant K_d misplaces it by about three codes.
     - high
     - The pulse generator gets a starving reference of its own, set so that W_p is flat within 0.05 %/K at every corner and code. The model carries T_d(T) with a fitted slope before the expansion.
     - The pulse bench prints the slope of W_p at every corner and code (wp_tc_pct_k, 0.13 to 0.19 %/K on the extracted cell, pulse note, section Latch output) as a figure without a row. The model carries β_W and γ_W per corner and code, from pulse trains spaced as the core spaces them, so the slope moves the null that each corner's code is picked for, and its spread over samples counts in error_mc. The pulse_span row holds each code's bow with its own W_p(T), and the trim_null and model_trim rows are run by the trim bench on tsense_core. The starving reference is a copy of the bias cell's PTAT and CTAT loops, not one of its own, and stays in the pulse generator's pending row.
   * - 4
     - An input-AND-delayed-input one-shot ends its pulse when the comparator falls, about W_p/30 after it starts, for every code, and C is left partly charged.
     - high
     - The comparator's rising edge sets a latch, the latch drives the reset switch and the chain, and the chain's end clears it. Finding 12 changes the set to a level.
     - The pulse_short_input row of the pulse bench, which holds W_p after a 20 ns input within 2 % of W_p after a held input. It reads 3.8 to 4.9 % on the extracted cell (pulse note, section Latch output) and is pending.
   * - 5
     - A diode device with its own 100 nA beside the V_REF mix doubles the current in R3 and V_REF, which halves the ideal frequency and gives about 0.14 °C/LSB at the slow corner.
     - medium
     - The V_REF mix of tsense_bias leaves the cell at port IREF, biases the comparator's diode device and returns through port VREF into R3 as one branch. No other current reaches R3.
     - The ports of tsense_bias (the bias bench ties IREF to VREF). The resolution row at the slow corner comes with tsense_core and the conversion bench.
   * - 6
     - Leakage doubles about every 10 K and leaves about 0.1 °C of error per nA after calibration and the null. A start-up budget of 10 nA at 27 °C gives 1.2 to 1.9 °C of error.
     - medium
     - Every leakage into the PTAT loop, the I_BIAS node and V_C is held under 1 nA at the fast corner and 50 °C. The start-up injection devices are in series with the EN device. They are of minimum size, because the halo implant makes a long lv NMOS leak more than a short one (1.1 nA at 0.3 µm by 2 µm against 0.1 nA at 0.15 µm by 0.13 µm, fast corner and 50 °C). The EN switches are PMOS devices of 0.3 µm by 1 µm.
     - The bias_leakage row of the bias bench, on the extracted tsense_bias at every corner and 50 °C. The leakage of the reset switch into V_C comes with tsense_core.
   * - 7
     - With rppd (+170 ppm/K) the ΔT² coefficient of I_BIAS is already negative, the same sign as the reset-delay term, so no code crosses zero and trim_null fails at every corner.
     - medium
     - The resistors are rhigh. The sizing holds a hard constraint on the sign of the ΔT² coefficient at the end codes, written with the sign of finding 13.
     - In tests/test_model.py, test_rppd_leaves_no_null builds the bias coefficients with rppd and expects a negative K_B2, a negative ΔT² coefficient of f_osc at every code, and an error from the code pick that names the coefficients at codes 0 and 7. test_rhigh_bends_up_and_nulls expects a positive K_B2 with rhigh and code 6 picked. The trim_null row of the trim bench on tsense_core.
   * - 8
     - The counter needs at least 28 flip-flops, and the stock ORFS ring makes its die about 9,600 µm², so the tsense box is about 19,000 µm² against the 10,000 µm² of the first budget. The area model fails model_area if it follows the old table.
     - medium
     - The area model reads the counter's DIEAREA from its ORFS run. A ring-less grid for the counter, placed against the core, is the way to the smaller box.
     - Not built yet. The model_area row, with the area model and tsense_counter.
   * - 9
     - EN powers only the bias and oscillator. A conversion that starts while EN is low, or spans a rise or fall of EN, counts OSC for part of the window and still raises VALID. Half a window reads about 60 °C low.
     - high
     - EN is synchronised into the REFCLK domain. While it is low, VALID is cleared and the window held in reset, and after it rises the first window opens only after a stated settling time.
     - Not built yet. The counter's own bench with EN toggled mid-window, with tsense_counter. The rule is in the counter's pending row.
   * - 10
     - The latch is set by the comparator's rising edge. If the edge arrives while the chain's end still holds clear, for instance after a rise of EN in which the starving reference settles later than I_BIAS, the edge is lost, V_C stays above V_REF and the oscillator stops until EN or VDD is cycled.
     - high
     - The latch is set by level: whenever the comparator output is high and the chain has recovered, a pulse starts, so a V_C left above V_REF is always reset.
     - The pulse_level_set row of the pulse bench (a held input fires at least two pulses). The EN start-up of tsense_core with a late starving reference comes with the core.
   * - 11
     - No bench starts the sensor from EN or from the 1 ms ramp, although start-up from both ramps and on every rise of EN is required. A CTAT loop that stays off after EN rises leaves I_BIAS near 200 nA, and every row still passes.
     - high
     - tsense_bias is started from a 1 µs and a 1 ms VDD ramp and from a rising EN at every corner, at 20 and 50 °C, and I_BIAS must reach 95 % of its settled value in each case. The same cases on the extracted tsense_core, held to the conversion bench's f_osc, come with the core.
     - The bias_startup row of the bias bench for tsense_bias. The start-up bench of tsense_core is not built yet and is named in the core's pending row.
   * - 12
     - COUNT has no result register. With 2 REFCLK cycles between windows the result stands for about 61 µs in every 7.87 ms, so a host that reads 1 ms after VALID gets about 400 instead of about 3,125. Holding the count until RST_N instead stops the sensor after one conversion.
     - high
     - A 14-bit result register drives COUNT and is loaded once the counter is stable. Conversions run continuously and VALID marks each new result. The area budget gains about 700 µm².
     - Not built yet. The counter's own bench, reading COUNT late in the next window, with tsense_counter. The rule is in the counter's pending row.
   * - 13
     - W_p falls with the code, so code 0 gives the longest pulse and the most negative ΔT² coefficient of f_osc. The plan's constraint asks for a positive coefficient at code 0 and a negative one at code 7, so the optimiser would reject every design that can null the curvature.
     - high
     - The constraint is negative at code 0 and positive at code 7 at every corner, and a higher TRIM code shortens the pulse. With equation 6 and I_BIAS(T) = I_0(1 + K_B1·ΔT + K_B2·ΔT²), the ΔT² coefficient of f_osc has the sign of K_B2 − T_d·I_0·K_B1²/(C·V_REF + I_0·T_d), which falls as T_d grows. At 0.75 pF, 255 mV, 100 nA and K_B1 = 1.1 %/K, a K_B2 that nulls at 0.40 µs leaves the coefficient negative at 0.64 µs and positive at 0.27 µs.
     - In tests/test_model.py, test_signs_with_own_bias_current expects a negative ΔT² coefficient at code 0 and a positive one at code 7 with the K_B1, K_B2 and I_BIAS of each corner of the extracted tsense_bias and a geometric W_p from 1.1 µs at code 0 to 0.3 µs at code 7. test_signs_with_common_bias_current does the same with one I_BIAS of 112 nA for every corner and is a listed miss at the slow corner, where code 7 stays negative. The rule is in the optimiser's pending row.
   * - 14
     - The comparator trips at V_REF − n·kT/q·ln(I_BIAS/I_REF), which falls with temperature because I_BIAS rises faster than I_REF. That adds a term K_B1 times the trip slope to the ΔT² coefficient of f_osc, and with ±10 % on C the null moves from 0.35 to 0.61 µs to about 0.4 to 1.0 µs. A pulse cell sized to the first numbers has every code's coefficient positive at the slow corner.
     - high
     - The comparator bench measures the trip shift and the delay on the extracted comparator with a cap_cmim of 0.75 pF, so the capacitor corner is in every figure. The pulse bench computes each code's bow at its own corner from the bias cell, the comparator edge deck and the measured W_p, so the trim range is sized from the full period model.
     - The trip_shift_mv_k and trip_offset_abs_mv figures of the comparator bench, printed without a row because the model carries V_trip(T) per corner and their spread over samples counts in error_mc. The pulse_span row of the pulse bench at every corner, and the trim_null row of the trim bench on the extracted core.
   * - 15
     - A code step under 0.07 °C cannot be met. A span of 1.9 to 2.2 over codes 1 to 6 needs I_unit/I_base of 0.21 to 0.30 with binary legs, and one step then moves the error by 0.09 to 0.2 °C at the slow corner.
     - medium
     - The step is held to the error budget instead. The nearest code leaves half a step, and the pulse note gives the budget that the step row follows.
     - The pulse_step row of the pulse bench at every corner. The error and error_mc rows on the extracted core come with tsense_core.
   * - 16
     - The CI budget left out the start-up, bias, comparator and pulse benches, so the total is about 60 minutes with no margin.
     - medium
     - Every bench is timed on two cores as soon as it runs on an extracted cell, and runs are cut before the total passes 45 minutes. The pulse bench feeds all eight codes from one bias copy for that reason.
     - The CI time and the bench times in each closing note.
   * - 17
     - Under ptat_ratio_one the oscillator stops, N = 0 at every temperature, and the calibration line through N(20) = N(50) = 0 is 0/0, so the bench crashes or prints nan and the fault is caught by an error instead of its row.
     - high
     - error_c is 30 °C where N(50) ≤ N(20), and fosc_error_pct is 100 % where the oscillator has stopped, so both fail their rows as numbers.
     - In tests/test_core_benches.py, test_stopped_oscillator_fails_as_a_number expects error_c of 30 °C and test_model_fosc_of_a_stopped_oscillator_is_100_pct a fosc_error_pct of 100 %, both with a zero f_osc at every temperature. test_trim_with_a_stopped_code_fails expects no bow and a null_code outside 0 to 7 where one code has stopped, and test_startup_that_stopped_is_a_full_error a start-up error of 100 % where one start has. The ptat_ratio_one fault in signoff must fail the resolution row.
   * - 18
     - With one bias line shared by every stage, widening the device that sets the line four times makes W_p four times longer, and widening the stage devices makes it four times shorter. The second leaves 0.35 to 0.69 °C of error and may be missed at the fast corner, and a computation on one variant says nothing about the other.
     - medium
     - The patch of starving_widened names the device it widens, and its predicted error per corner is recorded before it lands. In tsense_pulse the line devices are MPL and MNL, and the stage devices are MAS, MBS, MCS and MDS.
     - tests/faults/starving_widened.patch widens the stage devices MAS, MBS and MCS. Its outcome per corner is recorded in the model note (section starving_trim): error 0.373, 0.441 and 0.506 °C at the present codes, and a trim sweep with no null in 0 to 7 at slow and fast. The variant on the line devices is not written.
   * - 19
     - At gear, reltol 1e-4 and steps of at most 20 ns the slow edges of the starved chain are stepped over, and single reset pulses jump between two widths 23 ns apart. At the fast corner and code 5 the bow reads +0.13 °C against −0.04 °C at 5 ns steps or reltol 1e-5, and mismatch samples 1 and 10 read 0.81 and 0.52 °C against 0.16 and 0.09 °C. error_mc, the error at the fast corner, the nulls of the trim sweep and model_trim were judged on that noise.
     - high
     - Each transient bench whose figure hangs on edge timing takes its step from a convergence study at each corner. Halving the step must move the figure by less than a tenth of its row's limit (0.02 °C for the bow), against a reference run at reltol 1e-6 and 2 ns steps.
     - The convergence studies: `python3 -m rimtas convergence core` for the conversion and trim decks at each corner and on mismatch sample 1 (core note, section Time step), and `convergence pulse` and `convergence comparator` (their notes). Their rules are tested in tests/test_core_study.py and tests/test_convergence.py. The core benches run at the step they resolve, 5 ns at reltol 1e-4.
   * - 20
     - The 1 ms VDD ramp at the fast corner and 50 °C stops on a time step too small at maximum steps of 20, 13 and 5 ns with reltol 1e-4, and ends only at reltol 1e-3. Once a retry may only shorten the step, that deck is a failed run and signoff fails on every landing.
     - high
     - The deck is diagnosed at the node where the step collapses and mended in the circuit or the source, never by a looser tolerance, and it is kept as a case. The 1 ms ramps take their step from a study of their own against the 1 % row of the start-up bench.
     - The start-up bench's 1 ms ramps at every corner, at 20 ns from their own study (`python3 -m rimtas convergence ramp`). The stopped deck is tests/cases/ramp_fast50_en_before_supply.sp, and test_ramp_deck_drives_en_and_trim_from_the_supply holds the bench to driving EN and TRIM from the supply. test_stopped_step_runs_again_with_a_shorter_step_only and test_stopped_step_on_every_attempt_fails_with_the_deck hold the retry rule. The stop itself was not traced to the circuit (core note, section Stopped time steps), and a retry at a slightly shorter step passes it.
   * - 21
     - The model's period is 6 to 8 % short. A sample with I_BIAS 40 % low runs at about 1.7 times the model's period (1.95 times at 2.5 sigma), and starving_widened on the line device runs code 0 at 50 °C at 2.3 times. A time bound of a few nominal periods ends such runs before their k-th edge. A working sample then reads error_c = 30 °C, a fault is caught as a stopped oscillator instead of by its row, and the bow divides by a negative f(50) − f(20).
     - high
     - The bound is the settling time plus 3·k times the longest model period over the run's codes. A run with an edge there but fewer than k + 1 goes on to 3·k times five of those periods, and a run with no edge stops at the first bound. A run that reaches its bound with two or more edges is measured from them and says so, and only fewer than two edges is N = 0. The bow module gives no bow where f(50) ≤ f(20).
     - test_oscillation_at_the_bound_with_two_edges_is_measured_and_short, test_oscillation_with_one_edge_is_stopped, test_sample_at_twice_the_model_period_is_measured_within_the_bound, test_run_with_too_few_edges_goes_on_to_five_model_periods, test_stopped_oscillator_ends_at_the_first_bound and test_run_that_ends_early_without_its_edges_fails in tests/test_core_benches.py, the bow of a falling f_osc in tests/test_curvature.py, and the faults on every landing.
   * - 22
     - At 5 ns steps (1.4 times the CPU) and runs of 5 to 15 µs of settling and periods, the 192 short runs and the six 1 ms ramps take 5,100 to 8,100 s of CPU, or 43 to 67 minutes on two cores before DRC, extraction and pytest.
     - medium
     - Converged runs need only 2 or 3 periods, and the ramps take their step from their own study against the 1 % row, which brings the estimate to about 4,400 s (37 minutes). Each bench prints its CPU time, and a table per bench comes before any further cut. No row, corner, sample or temperature that a row reads is dropped.
     - The cpu_s figure that every bench prints, the per-bench table in the core note, and the two-core CI time in each closing note.
   * - 24
     - At slow and 20 °C mismatch sample 8 ran at 22 % of the nominal f_osc and erred 0.56 °C.
     - high
     - Larger pair and PMOS units, and a mirror of long units for the PTAT copy.
     - error_mc_slow.

# Sensor model

The model predicts f_osc(T, code) of tsense_core, its slope and the TRIM code that nulls its curvature, from parameters fitted to ngspice runs of the three extracted cells. It never reads the core's own f_osc, because that is what it is held to. The equations are those of "A Low Power Low Inaccuracy Linearity-Compensated Temperature Sensor for Attachable Medical Devices" (sections III and IV), written in the project's names (rimtas/model.py). ΔT is T − T0 with T0 = 35 °C.

## Equations

| eq. | as used here |
|---|---|
| 1 | ΔV_GS = n·kT/q·ln N, with N = 8 |
| 2 | I_PTAT = I_PTAT0·(1 + k_p·ΔT)/(1 + k_r·ΔT) |
| 3 | I_CTAT = I_CTAT0·(1 − k_c·ΔT)/(1 + k_r·ΔT) |
| 4 | I_BIAS = I_BIAS0·(1 + K_B1·ΔT + K_B2·ΔT²) |
| 5 | f = I_BIAS/(C·V_REF) |
| 6 | f_osc = 1/(C·V_trip(T)/I_BIAS(T) + T_d(T, code)) |
| 7 | the ΔT² coefficient of f_osc, from a sympy expansion of equation 6 |

k_r is the resistor's own signed coefficient, (1/R)·dR/dT, so it is negative for rhigh and the paper's K_R is −k_r. The series of equations 2 and 3 as printed in the paper are kept beside the product forms, and a test holds them to each other.

The delay and the trip point are

    T_d(T, code) = W_p0(code)·(1 + β_W(code)·ΔT + γ_W(code)·ΔT²) + κ/I_BIAS(T) + t_logic + t_logic1·ΔT
    V_trip(T)    = V_trip0 + V_trip1·ΔT + V_trip2·ΔT²

and both are put into equation 6 before the expansion. The pulse width has a slope and a bend of its own at each code, because the starved chain recovers between pulses and the time it has to recover shortens as f_osc rises (see Pulse width in the core below). Equation 7 as printed holds K_d constant, and at the design's pulse widths it puts the null at code 7.46 against 4.86 from the full expansion (test_printed_equation7_holds_to_first_order_only, made-up sign case).

The null code is where the ΔT² coefficient crosses zero between neighbouring codes, linear in between. The model's pick is the nearest code. Where every code has a coefficient of one sign, the model raises an error naming the coefficients at codes 0 and 7, and returns no code. With rppd's +170 ppm/K in place of rhigh's −2300 ppm/K, I_BIAS from equations 2 to 4 bends the other way (K_B2 of −1.8 ppm/K² against +30 ppm/K²), and no code nulls it (finding 7, test_rppd_leaves_no_null).

The paper's own operating point is recomputed in test_paper_point_equation5: 1 pF, 255 mV and 80 nA give 313.7 kHz from equation 5.

## Fit

`python3 -m rimtas fit` runs rimtas/characterise.py at tt, slow and fast and writes design/fit.toml, which says that it is generated and carries a digest of the design point (without its TRIM codes) and the cell templates. A test fails when the design point has changed since the fit, and names the command to run again. The runs need the extracted netlists of `signoff run signoff/tsense.toml --only pex`.

The cells are characterised as the core holds them. The comparator's charge, forced and period decks and the pulse generator's width decks carry, at each port, the extracted wiring that tsense_core hangs on that net beyond the cell's own. It is read from the extracted core and the extracted cells with the coupling check's reader (rimtas/coupling.py), and coupling to other nets is counted as if to ground. The bias bench's figures are DC values and take no wiring. The fit run of commit 42e4a88 (below) read this wiring:

| port of the bench | net of tsense_core | added wiring (fF) |
|---|---|---|
| comparator VC | vc | 34.2 |
| comparator IBIAS | ibias | 6.6 |
| comparator IREF | iref | 20.6 |
| comparator VREF | vref | 20.4 |
| comparator OUT | cmp | 12.4 |
| pulse generator RST | rst | 44.2 |
| pulse generator ISTARVE | istarve | 10.0 |

The pulse generator's IN is driven by a source in its decks, so the wiring of cmp loads only the comparator.

| parameter | source |
|---|---|
| n, k_p | the R1 string of the extracted bias cell fed with the bias bench's I_PTAT at 20, 35 and 50 °C; ΔV_GS is the voltage across it |
| k_r | R1(T) from the same deck |
| k_c | the R2 string fed with I_CTAT, whose top is V_GS of M3 |
| I_PTAT0, I_CTAT0 | the bias bench on the extracted bias cell |
| C | an AC deck of the 22.3 µm cap_cmim at the corner, plus the extracted wiring capacitance on vc in tsense_core |
| I_BIAS0, K_B1, K_B2 | C·V_REF over the time the comparator's charge deck takes from V_C = 0 to V_REF, a parabola through 20, 35 and 50 °C |
| V_trip0 to V_trip2 | V_REF of the charge deck plus n·kT/q·ln((I_REF/2)/I_BIAS), with the bias bench's currents, and one constant offset, the mean of the comparator bench's three trip offsets less the formula |
| W_p0, β_W, γ_W | per code, a parabola through the W_p of pulse trains spaced as the core spaces them |
| κ, t_logic, t_logic1 | the comparator delay from the model's trip point, through the three temperatures as κ/I_BIAS plus a straight line, plus the pulse bench's latch delay |

I_BIAS in equation 6 is the current that charges C, not the bias bench's. The bias bench holds IBIAS at 0.3 V, while in the core the node sits just above V_C, and there the bias cell gives 4.5 % (tt), 3.7 % (slow) and 5.6 % (fast) less at 35 °C in the fit run below. With I_BIAS, V_trip and the delay taken this way, the charge and delay terms give back the charge deck's own time from the release of V_C to OUT at each of the three temperatures. At tt and 35 °C in that run, 1581.68 ns to V_REF, 111.17 ns to OUT and 1.62 ns of latch make 1694.47 ns, and the terms of design/fit.toml, rounded to six digits, give 1694.46 ns. The test test_period_against_charge_deck checks the same sum on the recorded tt results of the fit of commit ed5b245 on the former bias cell (tests/cases/fit_tt.toml), where 1829.79 ns, 160.61 ns and 1.59 ns make 1991.98 ns and the model's terms give the same to 1e-9.

The comparator delay from the trip point does not follow κ/I_BIAS alone. In the fit run below, a least-squares line in 1/I_BIAS through the three delays misses the delay at 35 °C by 0.57 ns at tt, 1.72 ns at slow and 0.44 ns at fast. At fast, 0.44 ns of period at 35 °C moves the bow by about 0.05 °C, most of the 0.06 °C between the sweep's bows of codes 4 and 5. The fit therefore adds a slope to t_logic and goes through the three delays, so κ carries the bend of the delay and t_logic and t_logic1 the rest. That is why t_logic is 45 to 128 ns.

Fitted parameters (design/fit.toml, from `python3 -m rimtas fit --corner C --jobs 2` at each corner in the working tree of commit 42e4a88 before it was committed, on the extracted netlists in build/signoff/tsense/netlists, finished on 2026-12-25 at 09:15 UTC at fast and 09:16 UTC at tt and slow):

| parameter | tt | slow | fast |
|---|---|---|---|
| n | 1.313 | 1.271 | 1.356 |
| k_p (1/K) | 3.546e-3 | 3.551e-3 | 3.587e-3 |
| k_r (1/K) | −2.309e-3 | −2.309e-3 | −2.309e-3 |
| k_c (1/K) | 5.564e-3 | 4.385e-3 | 7.358e-3 |
| I_PTAT0 (nA) | 71.1 | 55.1 | 97.8 |
| I_CTAT0 (nA) | 97.1 | 95.5 | 102.6 |
| I_BIAS0 (nA) | 122.2 | 72.8 | 199.1 |
| K_B1 (%/K) | 1.238 | 1.580 | 1.055 |
| K_B2 (ppm/K²) | 32.8 | 42.6 | 27.7 |
| C (pF) | 0.7841 | 0.8587 | 0.7095 |
| V_trip0 (mV) | 234.2 | 258.1 | 212.1 |
| V_trip1 (mV/K) | −0.405 | −0.462 | −0.389 |
| V_trip2 (V/K²) | −3.33e-7 | 8.42e-7 | −1.08e-6 |
| W_p0, code 0 to 7 (ns) | 1083 to 392 | 1123 to 410 | 946 to 333 |
| β_W over the codes (%/K) | 0.171 to 0.213 | 0.112 to 0.122 | 0.133 to 0.227 |
| γ_W over the codes (ppm/K²) | 12.1 to 23.4 | 6.9 to 8.3 | −14.3 to −8.8 |
| κ (A·s) | 1.57e-14 | 2.03e-14 | 1.09e-14 |
| t_logic (ns) | 62.9 | 128.1 | 45.4 |
| t_logic1 (ns/K) | −0.398 | −0.887 | −0.377 |

The hand checks are in tests/test_fit.py and tests/test_model.py. The first three run on the recorded tt results of the fit of commit ed5b245, on the former bias cell:

- n from one point, 72.48 nA through 1019.8 kΩ over 26.555 mV·ln 8, is 1.3386. In the fit run of 42e4a88, 71.09 nA through 1019.78 kΩ give 1.3128, the fitted n.
- R1 from the kit's rhigh card at 35 °C is 1019.6 kΩ against 1019.78 kΩ from the deck, in the recorded run and in the fit run of 42e4a88 alike.
- C from 1.5 fF/µm² and 40 aF/µm of the 22.3 µm square is 0.7495 pF, as the AC deck gives in both runs.
- f_osc of a made-up corner at 50 °C and code 0, with every term of T_d and V_trip in use, is 381.48 kHz worked by hand, and the model gives it to 0.1 %.
- The fitted tt corner at 35 °C and its code 5 (test_fitted_tt_corner_by_hand), from the values of design/fit.toml:

| term | worked by hand |
|---|---|
| C·V_trip0/I_BIAS0 | 0.784082 pF × 234.196 mV / 122.179 nA = 1502.95 ns |
| W_p0 of code 5 | 484.67 ns |
| κ/I_BIAS0 | 15.7142 fA·s / 122.179 nA = 128.62 ns |
| t_logic | 62.89 ns |
| period | 2179.13 ns, f_osc = 458.90 kHz |

The model gives 458.898 kHz, and the conversion bench printed the same model figure in the run below. The test fails when design/fit.toml changes, so that the sum is worked again.

## Trip point

The trip point is where V_C has risen so far that MCG can no longer carry I_BIAS. One MCG unit against two MD units in subthreshold puts it at V_REF + n·kT/q·ln((I_REF/2)/I_BIAS), and the fit takes its curvature from this form with the bias bench's I_BIAS and I_REF and the fitted n of the PTAT pair, whose 2 µm by 4 µm units have the W/L of the comparator's 1 µm by 2 µm unit. A constant offset, the mean of the measured offsets less the formula, sets its level, so the formula decides only the slope and the bend.

`python3 -m rimtas fit` prints, beside the fitted V_trip2, the curvature of a parabola through V_REF plus the three trip offsets of the forced deck with the core's wiring on its ports. In the fit run of 42e4a88 these were:

| corner | V_trip2 from the formula (V/K²) | three offsets with the core's wiring (V/K²) | model null with the formula | model null with the three offsets | sweep null |
|---|---|---|---|---|---|
| tt | −3.33e-7 | −5.93e-7 | 5.47 | 5.33 | 5.48 |
| slow | 8.42e-7 | 1.31e-6 | 1.68 | 1.85 | 1.72 |
| fast | −1.08e-6 | −1.43e-6 | 4.83 | 4.35 | 4.34 |

The nulls with the three offsets come from the model of design/fit.toml with V_trip2 alone replaced, and the sweep's nulls are those of the signoff run below. The offsets would bring the model to the sweep at fast, but leave it 0.16 code from the sweep at tt and 0.13 code at slow, where the formula leaves 0.01 and 0.04.

We compared the formula with the forced deck read at more temperatures on the former bias cell. `python3 -m rimtas convergence trip --corner tt --corner slow --corner fast --jobs 3` runs the forced deck at 20 to 50 °C in steps of 5 at the bench's setting, at half its step and at the reference setting, holds every trip point to 50 µV, and fits V_trip by least squares over the seven points. It was run at commit 9ce6716 on 2026-12-24 between 17:30 and 17:37 UTC (build/convergence/trip_CORNER.md), on decks without the core's wiring, and has not been run on the present bias cell. Every corner passed, with the largest move 6.2 µV at slow and 45 °C when the step was halved.

| corner | V_trip2 from the formula (fit of ed5b245) | seven-point least squares | three offsets of the bench | three offsets with the core's wiring (fit of ed5b245) |
|---|---|---|---|---|
| tt | 1.32e-7 | −5.30e-8 ± 6.3e-8 | −5.42e-8 | 1.89e-8 |
| slow | 2.65e-6 | 1.249e-5 ± 1.9e-6 | 1.204e-5 | 3.78e-6 |
| fast | −8.98e-7 | −1.262e-6 ± 5.6e-8 | −1.223e-6 | −1.181e-6 |

All in V/K², on the former bias cell. At tt and fast the seven points agreed with the three, and they lay 1.9e-7 and 3.6e-7 V/K² from the formula, about 0.1 and 0.3 code. At slow the measured trip offset fell by 2.5 to 3 mV per 5 K up to 40 °C and by only 0.4 to 0.5 mV per 5 K above it. Runs of the slow deck at 35, 40 and 45 °C with the waveforms kept (a script outside the command, 17:37 UTC, not kept) showed the V_C source current sagging as V_C rises, by about 0.3 % at 240 mV and 45 °C, and the 99 % point landing on that sag and not on the knee at 45 and 50 °C. The measured curvature at slow was therefore a property of the 99 % rule, and it moved by a factor of three when the ports carried the core's wiring. The formula has none of that, so the fit uses it at every corner.

## Pulse width in the core

The pulse bench spaces its short input pulses 2.5 µs apart. In the core the reset line stays low between pulses for the time C takes to reach the trip point plus the comparator and latch delays. In the fit run of 42e4a88 that time is 1.4 to 2.1 µs at tt, 2.7 to 4.6 µs at slow and 0.7 to 1.0 µs at fast from 50 to 20 °C. The starved chain recovers over that time, and a chain that had less time gives a longer pulse.

rimtas/characterise.py therefore runs pulse trains (pulse.train_deck, four short inputs and no held input) spaced by the charge deck's time to V_REF, its delay to OUT, the latch delay and W_p, and takes W_p from the last pulse. The first pass is spaced with the bench's short-input W_p, and the second with the widths of the first. In the fit run of 42e4a88 the second pass moved W_p by at most 0.013 % at tt, 0.014 % at slow and 1.6 % at fast (code 0 at 50 °C, where W_p is 58 % of the period), and the last pulse of a train lay within 0.010, 0.017 and 0.11 % of the one before.

| corner | W_p of code 0 in the core against the bench, 20 / 35 / 50 °C | code 4 | code 7 |
|---|---|---|---|
| tt | −0.6 / −0.5 / −0.1 % | 0.0 / 0.0 / +0.1 % | 0.0 / 0.0 / +0.1 % |
| slow | −1.4 / −1.7 / −1.9 % | 0.0 / 0.0 / 0.0 % | 0.0 / 0.0 / 0.0 % |
| fast | +1.2 / +2.8 / +4.8 % | +0.2 / +0.6 / +1.4 % | +0.1 / +0.4 / +0.9 % |

The table sets the second pass of the trains against the pulse bench's short-input W_p, both from the fit run of 42e4a88 with the core's wiring on the ports. At fast the width of code 0 grows by 3.6 % more at 50 °C than at 20 °C. With the bench's short-input widths of code 0 in place of the trains', the model's bow of code 0 at fast would be −0.19 °C, against −0.84 °C with the trains and −0.96 °C in the sweep.

## Against ngspice

The conversion and trim benches print the model's figures beside their own, from design/fit.toml and the corner's TRIM code. The tables come from `signoff run signoff/tsense.toml` on the extracted tsense_core of commit 42e4a88 (2026-12-25 from 09:27 UTC, eight cores, bench logs build/signoff/tsense/spec/conversion/CORNER/command.log and trim/CORNER/command.log).

| corner, code | f_osc 20 / 35 / 50 °C, ngspice (kHz) | model (kHz) | fosc_error_pct (row 10 %) | slope, ngspice / model (kHz/K) |
|---|---|---|---|---|
| tt, 5 | 384.5 / 453.9 / 522.9 | 388.5 / 458.9 / 528.8 | 1.13 | 4.61 / 4.68 |
| slow, 2 | 187.6 / 236.0 / 284.7 | 189.1 / 238.1 / 287.4 | 0.97 | 3.24 / 3.28 |
| fast, 5 | 689.7 / 778.3 / 867.4 | 697.0 / 786.8 / 876.6 | 1.09 | 5.92 / 5.99 |

![model f_osc against ngspice](img/model_fosc.svg)

![model error](img/model_error.svg)

The model runs 0.8 to 1.1 % fast over the seven temperatures of the conversion bench. On the former bias cell, before the cells were characterised in the core's context, it ran 6 to 8 % fast (commit ff6626b).

| corner | model null | model code | sweep null (row 0 to 7) | code_distance (row 1) |
|---|---|---|---|---|
| tt | 5.47 | 5 | 5.48 | 0 |
| slow | 1.68 | 2 | 1.72 | 0 |
| fast | 4.83 | 5 | 4.34 | 1 |

The model's null lies within half a code of the sweep's at every corner, 0.01 at tt, 0.04 at slow and 0.49 at fast. Its bows follow the sweep's to within 0.05 °C at every code except code 0 at fast, which the model puts 0.12 °C higher:

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt, model (°C) | −1.021 | −0.692 | −0.428 | −0.272 | −0.118 | −0.056 | 0.057 | 0.117 |
| tt, sweep | −0.979 | −0.671 | −0.412 | −0.259 | −0.106 | −0.047 | 0.050 | 0.118 |
| slow, model | −0.271 | −0.093 | 0.041 | 0.136 | 0.219 | 0.268 | 0.330 | 0.367 |
| slow, sweep | −0.272 | −0.097 | 0.038 | 0.128 | 0.214 | 0.262 | 0.318 | 0.354 |
| fast, model | −0.841 | −0.643 | −0.398 | −0.249 | −0.049 | 0.012 | 0.137 | 0.187 |
| fast, sweep | −0.962 | −0.618 | −0.354 | −0.218 | −0.020 | 0.039 | 0.159 | 0.197 |

The model's bows are worked with rimtas/model.py from design/fit.toml. At fast the sweep's bows rise by only 0.06 °C from code 4 to code 5, so a model error of 0.03 °C there is half a code. The rest of the difference at fast is not traced. The train's second pass still moved code 0 by 1.6 %, the reset switches' junctions on vc are in neither C nor the charge deck, and the curvature of the three trip offsets in place of the formula's would move the null at fast by half a code (Trip point).

The TRIM codes of design/tsense.toml are the model's picks (5, 2 and 5), and a test holds them to design/fit.toml. At these codes error_c is 0.042 °C at tt, 0.040 °C at slow and 0.050 °C at fast in the run above.

These are the attempts on the model_trim row. All but the last were made on the former bias cell, against the sweeps of their time:

| attempt | model null tt / slow / fast | sweep null tt / slow / fast |
|---|---|---|
| fit of the cells alone, against the core with the extracted cells and no core wiring | 4.47 / 1.51 / 5.05 | 5.67 / none / 5.47 |
| W_p of a 20 ns input in place of a held input (tt only) | 4.65 | 5.67 |
| vc wiring of the first floorplan (38 fF) in C, against that floorplan | 3.98 / 1.26 / 4.50 | 7.44 / 2.87 / none |
| vc wiring of the second floorplan (31 fF) in C | 4.28 / 5.32 / 5.26 | 4.80 / 1.02 / 4.12 |
| V_trip from the formula, W_p of the 20 ns input and the core's wiring on the cells' ports (commit 75d2492, fit run 17:26 to 17:32 UTC, not committed) | 4.78 / 1.44 / 5.61 | 4.80 / 1.02 / 4.12 |
| and I_BIAS from the charge deck, W_p of trains spaced as in the core per code, the delay through three temperatures (commit ed5b245) | 4.72 / 1.00 / 4.55 | 4.80 / 1.02 / 4.12 |
| the same fit on the present bias cell (commit 42e4a88) | 5.47 / 1.68 / 4.83 | 5.48 / 1.72 / 4.34 |

The sweep's nulls of the fourth row are those of the resolved benches (two-core `.ci/run` of 0c42e44). The row was first written against the unresolved ones (4.67 / 1.01 / 2.39).

## The sign case at slow

tests/test_model.py keeps test_signs_with_common_bias_current at slow as a strict expected failure. It is a made-up sign case with constant K_B1 and K_B2 from an earlier bias bench and a common I_BIAS0 of 112 nA, and it reads nothing of design/fit.toml, so no fit can change it. Code 7 (0.3 µs) stays at −0.27 Hz/K², and the slow corner's null would need 0.297 µs. The miss stays listed.

## starving_trim

The fault starving_widened widens the starving devices of the three starved stages four times, so W_p shrinks to about a third at every code. Its trim sweep was run on the extracted patched core with `python3 -m rimtas bench trim --corner C --jobs 2` in a worktree of commit 5480794 with the patch applied (2026-12-25, from 10:36 UTC, while other runs shared the machine). The sweep reads neither the fit nor the TRIM codes.

| corner | null code, patched | trim_null (0 to 7) | null code, clean | bows of codes 0 / 4 / 7, patched (°C) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.80 | passes | 5.48 | −0.143 / 0.332 / 0.473 | 564 |
| slow | −5.45 | fails | 1.72 | 0.268 / 0.542 / 0.611 | 624 |
| fast | −1.73 | fails | 4.34 | 0.114 / 0.441 / 0.574 | 733 |

Every bow moves positive. At slow and fast every bow is positive, and the line through codes 0 and 7 crosses zero below code 0. At tt the bows still cross between codes 0 and 1, so trim_null passes there, by 0.80 code. The fault is caught by trim_null at slow and fast.

With the entry in signoff/tsense.toml, the two-core `.ci/run` of commit 3154ea2 on the former bias cell (2026-12-24 19:01 to 20:01 UTC) caught it the same way, but its fault run swept the trim bench at the three corners one after the other on one core and ran on for 12 minutes after the other faults had ended. That run took 60 min 18 s against the 45 minutes, so the entry is not in signoff/tsense.toml and the fault is listed in signoff/pending with these figures.

starving_widened itself is judged on the error row. In the fault part of the signoff run of 42e4a88 the patched core erred by 0.373 °C at tt, 0.441 at slow and 0.506 at fast at the codes 5, 2 and 5, so the error row catches it at fast, by 0.006 °C. The bow that the reset pulse removes is about as large as the limit, so this catch depends on the design point. The curvature was not raised for it.

## Area

rimtas/area.py models the box of every cell from the kit's rules and the sizes in the design point. It computes each device's shape from the rule values, places the shapes with the writer's own floorplan planning and adds the channels, rings and leads, without Magic and without a drawn layout. The area bench compares it with the cell box that KLayout reads from the built GDS. In the signoff run of 42e4a88 it gave:

| cell | model (µm²) | KLayout box (µm²) | error |
|---|---|---|---|
| tsense_bias | 3467.7 | 3467.7 | 0 % |
| tsense_comparator | 259.4 | 259.4 | 0 % |
| tsense_pulse | 2484.6 | 2484.6 | 0 % |
| tsense_core | 22040.1 | 22040.1 | 0 % |

The comparator's 24.3 µm by 10.675 µm is counted by hand in tests/test_area.py from its rows, channels and ring. The model follows the writer, so a change to the writer must be made in the model too, and the bench shows it when it is not. The counter and the tsense box are not modelled yet.

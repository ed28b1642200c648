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

T_d(T, code) = W_p0(code)·(1 + β_W·ΔT) + κ/I_BIAS(T) + t_logic, and V_trip(T) = V_trip0 + V_trip1·ΔT + V_trip2·ΔT². Both are put into equation 6 before the expansion. Equation 7 as printed holds K_d constant, and at the design's pulse widths it puts the null at code 7.46 against 4.86 from the full expansion (test_printed_equation7_holds_to_first_order_only, made-up sign case).

The null code is where the ΔT² coefficient crosses zero between neighbouring codes, linear in between. The model's pick is the nearest code. Where every code has a coefficient of one sign, the model raises an error naming the coefficients at codes 0 and 7, and returns no code. With rppd's +170 ppm/K in place of rhigh's −2300 ppm/K, I_BIAS from equations 2 to 4 bends the other way (K_B2 of −1.8 ppm/K² against +30 ppm/K²), and no code nulls it (finding 7, test_rppd_leaves_no_null).

The paper's own operating point is recomputed in test_paper_point_equation5: 1 pF, 255 mV and 80 nA give 313.7 kHz from equation 5.

## Fit

`python3 -m rimtas fit` runs rimtas/characterise.py at tt, slow and fast and writes design/fit.toml, which says that it is generated and carries a digest of the design point (without its TRIM codes) and the cell templates. A test fails when the design point has changed since the fit, and names the command to run again. The runs need the extracted netlists of `signoff run signoff/tsense.toml --only pex`.

| parameter | source |
|---|---|
| n, k_p | the R1 string of the extracted bias cell fed with the bias bench's I_PTAT at 20, 35 and 50 °C; ΔV_GS is the voltage across it |
| k_r | R1(T) from the same deck |
| k_c | the R2 string fed with I_CTAT, whose top is V_GS of M3 |
| I_PTAT0, I_CTAT0, I_BIAS0, K_B1, K_B2 | the bias bench on the extracted bias cell, a parabola through 20, 35 and 50 °C |
| C | an AC deck of the 22.3 µm cap_cmim at the corner, plus the extracted wiring capacitance on vc in tsense_core |
| V_trip0 to V_trip2 | V_REF of the bias bench plus the trip offset of the comparator bench |
| W_p0, β_W | the pulse bench on the extracted pulse cell, held input; β_W is the mean relative slope over every code |
| κ, t_logic | the comparator delay from the trip point against 1/I_BIAS, a least-squares line over the three temperatures, plus the pulse bench's latch delay |

Fitted parameters (design/fit.toml, from `python3 -m rimtas fit --jobs 3` in a working clone of main on 2026-12-23 at about 19:50 UTC, with the core of commit 180d8e6, whose vc carries 38 fF of wiring):

| parameter | tt | slow | fast |
|---|---|---|---|
| n | 1.339 | 1.285 | 1.392 |
| k_p (1/K) | 3.578e-3 | 3.600e-3 | 3.602e-3 |
| k_r (1/K) | −2.309e-3 | −2.309e-3 | −2.309e-3 |
| k_c (1/K) | 5.552e-3 | 4.377e-3 | 7.336e-3 |
| I_PTAT0 (nA) | 72.5 | 55.7 | 100.4 |
| I_CTAT0 (nA) | 97.2 | 95.6 | 102.8 |
| I_BIAS0 (nA) | 111.7 | 57.6 | 196.3 |
| K_B1 (%/K) | 1.428 | 2.031 | 1.167 |
| K_B2 (ppm/K²) | 42.7 | 62.0 | 37.7 |
| C (pF) | 0.788 | 0.862 | 0.713 |
| V_trip0 (mV) | 244.4 | 269.2 | 220.7 |
| V_trip1 (mV/K) | −0.385 | −0.593 | −0.385 |
| β_W (%/K) | 0.170 | 0.119 | 0.118 |
| κ (A·s) | 1.72e-14 | 1.88e-14 | 1.57e-14 |
| t_logic (ns) | 10.0 | 107.1 | 1.8 |
| W_p0, code 0 to 7 (ns) | 1048 to 382 | 1112 to 402 | 871 to 318 |

The hand checks are in tests/test_fit.py and tests/test_model.py:

- n from one point, 72.48 nA through 1019.8 kΩ over 26.555 mV·ln 8, is 1.3386.
- R1 from the kit's rhigh card at 35 °C is 1019.6 kΩ against 1019.78 kΩ from the deck.
- C from 1.5 fF/µm² and 40 aF/µm of the 22.3 µm square is 0.7495 pF, as the AC deck gives.
- f_osc of a made-up corner at 50 °C and code 0, with every term of T_d and V_trip in use, is 381.48 kHz worked by hand, and the model gives it to 0.1 %. No fitted corner has been worked by hand.
- The period of code 6 at tt and 35 °C from the fitted table is within 0.5 % of the pulse bench's own period formula.

The slow corner's t_logic of 107 ns comes from a comparator delay that does not follow 1/I_BIAS there. The line misses the three delays by up to 3.7 ns at slow, against 0.15 ns at tt.

## Against ngspice

The conversion and trim benches print the model's figures beside their own, from design/fit.toml and the corner's TRIM code. The table comes from `.ci/run` on a clean clone of commit ff6626b (`signoff run signoff/tsense.toml` on the extracted tsense_core, 2026-12-23 between 20:50 and 21:20 UTC, bench logs build/signoff/tsense/spec/conversion/CORNER/command.log and trim/CORNER/command.log).

| corner, code | f_osc 20 / 35 / 50 °C, ngspice (kHz) | model (kHz) | fosc_error_pct (row 10 %) | slope, ngspice / model (kHz/K) |
|---|---|---|---|---|
| tt, 4 | 322.8 / 391.4 / 459.8 | 345.2 / 419.5 / 493.6 | 7.4 | 4.57 / 4.94 |
| slow, 5 | 137.5 / 191.6 / 248.2 | 145.8 / 204.7 / 263.6 | 6.9 | 3.69 / 3.93 |
| fast, 5 | 639.9 / 733.0 / 825.3 | 685.4 / 787.6 / 889.5 | 7.8 | 6.18 / 6.80 |

![model f_osc against ngspice](img/model_fosc.svg)

![model error](img/model_error.svg)

The model runs 6 to 8 % fast at every corner and temperature. Its C holds the MIM and the 31 fF of wiring on vc, but not the rest of what the drawn core adds. With every wiring capacitor taken out of the extracted core, f_osc at tt, 35 °C and code 6 rose from 340 to 494 kHz in the first floorplan, and the wiring of ISTARVE, vc, IBIAS and the pulse generator's own nets each took a share.

| corner | model null | model code | sweep null (row 0 to 7) | code_distance (row 1) |
|---|---|---|---|---|
| tt | 4.28 | 4 | 4.67 | 1 |
| slow | 5.32 | 5 | 1.01 | 4 |
| fast | 5.26 | 5 | 2.39 | 3 |

The TRIM codes of design/tsense.toml are the model's picks, and a test holds them to design/fit.toml. The model_trim row is met at tt only. Two things stand in the way:

- The sweep's bows are not resolved at the benches' steps. At fast they do not fall monotonically with the code (−0.48 °C at code 4, +0.35 at code 6, −0.24 at code 7). At tt and code 4, 20 ns steps with reltol 1e-4 gave a bow of −0.32 °C, against −0.24 to −0.25 °C at 5 ns steps or at reltol 1e-5, and −0.04 °C with reltol 1e-3 at 20 ns. One code moves the bow by about 0.1 to 0.2 °C, so an error of 0.08 °C is most of a code.
- At slow the fitted trip point's curvature comes from three trip offsets of the comparator bench. When the comparator's tracks were reordered, V_trip2 moved from 2.9e-6 to 1.2e-5 V/K² and the model's null from 1.3 to 5.3.

These are the attempts on the model_trim row so far:

| attempt | model null tt / slow / fast | sweep null tt / slow / fast |
|---|---|---|
| fit of the cells alone, against the core with the extracted cells and no core wiring | 4.47 / 1.51 / 5.05 | 5.67 / none / 5.47 |
| W_p of a 20 ns input in place of a held input (tt only) | 4.65 | 5.67 |
| vc wiring of the first floorplan (38 fF) in C, against that floorplan | 3.98 / 1.26 / 4.50 | 7.44 / 2.87 / none |
| vc wiring of the present floorplan (31 fF) in C | 4.28 / 5.32 / 5.26 | 4.67 / 1.01 / 2.39 |

## Area

rimtas/area.py models the box of every cell from the kit's rules and the sizes in the design point. It computes each device's shape from the rule values, places the shapes with the writer's own floorplan planning and adds the channels, rings and leads, without Magic and without a drawn layout. The area bench compares it with the cell box that KLayout reads from the built GDS.

| cell | model (µm²) | KLayout box (µm²) | error |
|---|---|---|---|
| tsense_bias | 2219.7 | 2219.7 | 0 % |
| tsense_comparator | 259.4 | 259.4 | 0 % |
| tsense_pulse | 2484.6 | 2484.6 | 0 % |
| tsense_core | 18240 | 18240 | 0 % |

The comparator's 24.3 µm by 10.675 µm is counted by hand in tests/test_area.py from its rows, channels and ring. The model follows the writer, so a change to the writer must be made in the model too, and the bench shows it when it is not. The counter and the tsense box are not modelled yet.

# tsense_pulse

## Circuit

tsense_pulse makes the reset pulse of the oscillator. A latch of three NAND gates is set by level: while IN (the comparator output) is high and the chain has recovered (ready high), sn is low and q is set. qb drives the output inverter at RST, which closes the reset switch of C, and RST starts a chain of current-starved inverters. The end of the chain pulls ready low, which clears q. The pulse width W_p is therefore the delay of the chain, whatever IN does after the set (finding 4), and a V_C left above V_REF fires the cell again as soon as the chain has recovered (finding 10).

The chain has three starved stages and a restoring stage:

- stage A (n1) is starved on its falling edge by MAS on the line vn, stage B (n2) on its rising edge by MBS on vp, and stage C (n3) on its falling edge by MCS on vn. The nodes carry no capacitor of their own. Their capacitance is the next stage's gates and, in the drawn cell, the wiring, which makes W_p about twice the schematic's.
- stage D (n4) is limited by four units on vp, so its edge is about four times faster, and the 4 µm long inverter MEP/MEN makes ready. Every gate that sees a starved edge is limited in this way, so no stage conducts more than a few times the starving current while its input crosses the middle.
- MDN, 0.15 µm by 8 µm, pulls n4 down when the chain recovers. It makes the recovery about 10 ns long, so a held input gives a train of pulses instead of sub-nanosecond glitches on RST.

The starving current comes in at ISTARVE from tsense_bias, which copies two half units of its CTAT loop and one half unit of its PTAT loop into it (73.2 nA at tt and 35 °C in the bias bench of the run below). It is not a copy of V_REF/R3, whose slope of +0.23 %/K would make about half the pulse act like a 1/I_BIAS delay (finding 3). A resistor reference of its own would need several megohms of rhigh, more area than all of tsense_bias, so the PTAT and CTAT loops that the bias cell already has were used. ISTARVE flows into 14 diode units MR. The base leg (4 units) and the trim legs (1, 2 and 4 units, each behind a switch on TRIM0 to TRIM2) are mirrors of MR with the same 0.15 µm by 6 µm geometry. The units are long so that MR runs saturated like the legs: with 0.3 µm by 2 µm units, MR sat at V_GS near 0.1 V, a leg carried about 1.5 times a reference unit, and that gain moved with the corner and the temperature. On the schematic with the former bias cell (commit 419d16e) a leg carried about 1.12 times a reference unit at tt and 35 °C (tests/test_pulse_bench.py). Their sum sets the PMOS line vp through MPL, and MPN and MNL copy it to the NMOS line vn. The starving current is

    I_s = I_STARVE · (4 + code) / 14

so a higher TRIM code shortens the pulse (finding 13), and W_p ∝ 1/(4 + code).

| port | function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| IN | comparator output, sets the latch by level |
| ISTARVE | starving reference current from tsense_bias |
| TRIM0, TRIM1, TRIM2 | trim code, TRIM2 the most significant bit, static during a conversion |
| RST | reset pulse, high for W_p, drives the gate of the reset switch |

## Testbench

`python3 -m rimtas bench pulse` runs one deck for each code at each of 20, 35 and 50 °C (templates/bench_pulse.sp.j2), 24 decks in all, at most three at once. Each starts from a 1 µs VDD ramp, and RST drives the gate of a 1 µm by 0.13 µm NMOS, the size of the reset switch. ISTARVE comes from a current source. Its value is read at each temperature from a starving deck (templates/bench_pulse_starve.sp.j2), in which one copy of tsense_bias (build/spice/tsense_bias.spice) feeds the pulse generator at code 0 with IN low, and ISTARVE is averaged from 2 to 3 µs.

- IN gets three 20 ns pulses 2.5 µs apart from 3 µs. The last gives the short-input width, so that it and the held input see the bias in the same state. The supply current of the cell is averaged over the two periods from 5.5 to 10.5 µs.
- IN is held high from 10.5 µs. The first pulse gives W_p, and the rises of RST within 10 W_p are counted, up to three. The deck ends by autostop at the third rise.
- The bench also runs the comparator's charge deck (unit a) at each temperature, on the comparator schematic, for I_BIAS, V_REF, C and the comparator delay of the corner. With them, each code's period is C·V_REF/I_BIAS + comparator delay + latch delay + W_p(T), and its bow is ((f(20) + f(50))/2 − f(35)) divided by (f(50) − f(20))/30, in °C. The null code is where the bow crosses zero, interpolated between neighbours, and extrapolated from codes 0 and 7 where no code crosses.

A cell whose held input does not fire three pulses runs to the deck's bound, which gives 10 widths of 1.5 times the W_p that design/fit.toml expects for the code, corner and temperature (wp0, beta_w and gamma_w). The fit only sets this bound, so it is read without holding it to the design digest. A deck that reaches its bound with fewer than three rises and less than 10 of its own measured W_p is run once more, up to 15 of them, and a second shortfall fails the bench.

Each pulse that the held input fires is a burst of fast edges, and ngspice now and then stops on one with a time step too small. Such a deck is first run again with trapezoidal integration. A failure after that, while the input is held, cuts the run 50 ns before it, so the pulses before it still count. At most three such reruns are made, and the bench says so on its error output.

## Time step

The width decks run at gear, reltol 1e-6 and a largest step of 10 ns. `python3 -m rimtas convergence pulse` runs the decks of codes 0, 4 and 7 (both ends of the trim and the code that lay nearest the null at tt when the study was set up) at 20 and 50 °C three times: at the bench's setting, at half its largest step, and at a reference of gear, reltol 1e-6 and 2 ns. It compares W_p of the held input and of the 20 ns input. At every corner the bench's W_p must lie within 0.5 % of the reference, and halving its step must move W_p by under a tenth of that, 0.05 %.

Every run of this section and its two subsections was made on 2026-12-24 with the former bias cell (before commit 42e4a88), which set ISTARVE, and none has been repeated on the present bias cell.

At the former setting of reltol 1e-4 and 10 ns, W_p read up to 1.3 % long, and halving the step still moved it by up to 0.9 %. The error came from the slow edges of the starved chain, which that tolerance let ngspice step over. Reltol 1e-5 was not enough. With reltol 1e-6 the largest step can stay at 10 ns, because the tolerance itself shortens the steps on those edges.

| setting | worst W_p against the reference, tt / slow / fast | worst move at half the step, tt / slow / fast | CPU of the six decks at tt | result |
|---|---|---|---|---|
| gear, reltol 1e-4, 10 ns | +1.26 / +1.16 / +0.89 % | −0.91 / −0.83 / −0.65 % | 46 s | fail |
| gear, reltol 1e-5, 10 ns | +0.36 / +0.53 / +0.26 % | −0.19 / −0.33 / −0.16 % | 61 s | fail |
| gear, reltol 1e-6, 10 ns | +0.07 / +0.10 / +0.04 % | −0.02 / −0.03 / −0.01 % | 111 s | pass |
| the same, on the decks from 3 µs that end by autostop | +0.07 / +0.10 / +0.04 % | −0.02 / −0.04 / +0.01 % | 70 s | pass |
| the same, with three short pulses | +0.07 / +0.10 / +0.04 % | −0.02 / −0.04 / +0.02 % | 61 s | pass |
| the same, with ISTARVE from a source (four short pulses) | +0.07 / +0.10 / +0.04 % | −0.03 / −0.03 / +0.01 % | 46 s | pass |
| the same, with three short pulses and ISTARVE from a source | +0.07 / +0.10 / +0.04 % | −0.02 / −0.03 / −0.02 % | 39 s | pass |

The rows come from `python3 -m rimtas convergence pulse` at commit 69336d6 (2026-12-24 02:03 UTC), from the same command with `--reltol 1e-05` at commit 60268a1 (02:49 UTC), from the command at commit 24c95f3 with the new setting (03:10 UTC), from the command at commit 41b4353 on the deck timing with four short pulses (04:45 UTC), from the command with `--netlist` at commit 56e565d with three short pulses (08:06 UTC), from the same at commit c5e36c7 with ISTARVE from a source (08:01 UTC), and from the same at commit 9e4c9e2 with both (09:15 UTC). The first four ran on build/extracted/tsense_pulse.spice, which `signoff extract signoff/tsense.toml` wrote from the layout of the branch, and the last three on the extracted cell of a clean `.ci/run` at commit 6097ac0. The last run gave:

| corner | setting | reltol | largest step (ns) | worst figure | W_p (ns) | against reference | against bench | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | bench | 1e-06 | 10 | wp_ns_c0_20 | 1017.27 | +0.071 % | | 39 |
| tt | halved | 1e-06 | 5 | wp_ns_c0_20 | 1017.12 | +0.056 % | −0.015 % | 45 |
| tt | reference | 1e-06 | 2 | | | | | 70 |
| slow | bench | 1e-06 | 10 | wp_short_ns_c0_20 | 1141.82 | +0.097 % | | 39 |
| slow | halved | 1e-06 | 5 | wp_short_ns_c0_20 | 1141.44 | +0.063 % | −0.034 % | 44 |
| slow | reference | 1e-06 | 2 | | | | | 69 |
| fast | bench | 1e-06 | 10 | wp_ns_c0_20 | 847.43 | +0.038 % | | 36 |
| fast | halved | 1e-06 | 5 | wp_ns_c4_20 | 419.37 | −0.005 % | −0.017 % | 43 |
| fast | reference | 1e-06 | 2 | | | | | 66 |

The worst figure of a row is the one furthest from the reference, or for the halved row the one that moved most. The command writes the table of every figure to build/convergence/pulse_CORNER.md. Code 0 was the worst case, and its W_p lay within 1.1 ns of the reference.

The retry path fired once in these runs, in the first one: at fast, 20 °C and code 0 with the halved step (reltol 1e-4, 5 ns) the deck stopped at 21.80 µs, ran again with trap, stopped at 6.88 µs and finished with gear at 2.5 ns. It did not fire in the other four runs, and no deck of the last two was run again for the level count.

`python3 -m rimtas bench pulse --corner tt` on the same extracted cell took 221 s and 648 s of CPU at the new setting (03:23 UTC, commit 24c95f3), against 106 s and 311 s at reltol 1e-4 (03:00 UTC, commit 75704b9). Both include the bench's three charging decks of the comparator, which now run at the comparator's reltol of 1e-5. Other runs shared the machine's eight cores, so the wall times are only a guide. At reltol 1e-4 two decks (codes 1 and 2 at 50 °C) had run again with trap, and at the new setting none did.

| figure at tt | reltol 1e-4 | reltol 1e-6 |
|---|---|---|
| W_p at code 0, 35 °C (ns) | 1048.07 | 1044.39 |
| W_p at code 7, 35 °C (ns) | 382.43 | 378.42 |
| bow of code 1, 2, 4 (°C) | −0.464, −0.251, −0.068 | −0.538, −0.325, −0.053 |
| null_code | 4.770 | 4.726 |
| step_error_c (°C) | 0.088 | 0.073 |
| wp_tc_pct_k (%/K) | 0.190 | 0.193 |
| short_input_pct | 4.32 | 4.39 |
| idd_max_na | 243.0 | 242.4 |

### Deck timing

The width decks are cut to where their figures are settled, at the numerics above. IN gets three short pulses, because the short-input width needs two pulses before it to settle: at slow, 50 °C and code 0 they gave 1161.00, 1184.25 and 1186.12 ns, and a fourth pulse gave 1186.19 ns. With the bias copy of the former decks, ISTARVE had settled to 15 ppm by 1.75 µs, but the NMOS line vn still lay 0.5 % above its final value when the first pulse comes at 3 µs. That pulse brought it to within 130 ppm by the second pulse and to within 1 ppm by the third (tt, 20 °C, code 0). The supply current is averaged over the two periods from the second pulse to the held input, 5.5 to 10.5 µs. The held input ends at its third rise, about 2 W_p after it is raised. The bench's three comparator decks are the charge deck (unit a), which ends by autostop once OUT has risen and V_C has passed V_REF.

The short pulses and the held input keep their spacing of 2.5 µs, because W_p grows when the chain has had less time to recover from the pulse before. At slow, 50 °C and code 0 the held input gave 1479.8, 1221.4, 1132.8, 1112.8 and 1107.7 ns when it came 1.5, 2.0, 2.5, 3.0 and 4.0 µs after the last short pulse. Both widths are therefore those of a chain that recovers for 2.5 µs less one W_p, as at one pulse per 2.5 µs.

Nearly all the CPU of a width deck goes to the matrix load, which evaluates the device models (12.5 of 13.9 s of analysis in the former deck at tt, 20 °C and code 0), so it follows the count of time points. That deck took 5115 time points and rejected 1450 more. Of the accepted points, 536 came before the first pulse, about 840 in each period of a short pulse and about 1230 after the held input. Within a period, about 250 points go to the 1 ns edges of IN and 250 to the end of the pulse and the recovery, and the rest are spread over the slow edges of the chain and the quiet time, at up to the largest step of 10 ns. Dropping the first short pulse was the only large cut found that keeps the numerics and the spacing. Two smaller ones were tried at slow, 50 °C and code 0 and not kept:

- a first pulse at 2.5 µs saved 0.5 % of the Newton iterations and moved the held W_p by −0.012 %.
- a first pulse at 2 µs saved 1.7 % and moved the short-input width by −0.011 %. It would also put the ISTARVE measure (the microsecond before the first pulse) at 1 to 2 µs, where ISTARVE is still settling.

The held input cannot end before its third rise without counting fewer pulses than the former deck. These profiles and trials ran on 2026-12-24 between 07:46 and 07:58 UTC with `rusage all` and the waveforms written out, and were not kept.

`python3 -m rimtas bench pulse --netlist` on the extracted cell of a clean `.ci/run` at commit 6097ac0 gave these figures with four short pulses (commit 6097ac0) and with three (commit 56e565d). At each corner the two were run one after the other, three times on 2026-12-24: from 07:52 to 08:02 UTC with the former deck first, from 08:08 to 08:17 UTC with the present deck first, and from 08:18 to 08:27 UTC with the former deck first. The figures of the three runs were the same to every printed digit. Other runs shared the machine, so the CPU of one bench moved by up to 30 % between its runs.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| wp_step_min_pct | ≥ 1 % | 8.1995 / 8.2017 | 8.0367 / 8.0254 | 8.2951 / 8.2981 |
| span_margin_codes | ≥ 0 | 1.2740 / 1.2785 | 0.1679 / 0.1694 | 2.1209 / 2.1019 |
| step_error_c | ≤ 0.3 °C | 0.0729 / 0.0726 | 0.1482 / 0.1482 | 0.1242 / 0.1155 |
| level_set_pulses | ≥ 2 | 3 / 3 | 3 / 3 | 3 / 3 |
| short_input_pct | ≤ 2 % | 4.3854 / 4.3853 | 4.9608 / 4.9522 | 3.8812 / 3.8826 |
| idd_max_na | ≤ 150 nA | 242.426 / 242.426 | 203.917 / 203.917 | 316.536 / 316.536 |
| null_code | | 4.7260 / 4.7215 | 1.1679 / 1.1694 | 3.1209 / 3.1019 |
| wp_tc_pct_k | | 0.1931 / 0.1937 | 0.1349 / 0.1352 | 0.1272 / 0.1271 |
| latch_delay_ns | | 1.310 / 1.307 | 1.650 / 1.645 | 1.040 / 1.044 |
| CPU (s), three runs | | 280 / 227, 313 / 233, 294 / 247 | 277 / 312, 297 / 244, 288 / 240 | 312 / 257, 269 / 230, 290 / 240 |
| time points | | 156,205 / 135,492 | 160,602 / 140,093 | 154,295 / 133,524 |

Each cell gives the former value and then the present one. The span row's limit is 0 codes, and its figure moved by up to 0.019 codes (fast), where one code step changes the bow by 0.12 °C. No figure of the other rows moved by as much as a tenth of its limit. Every bow moved by under 0.01 °C, by at most 0.0077 °C (code 0 at fast). The supply current is unchanged to every printed digit, because its window and the decks up to 10.5 µs are those of the former deck.

Every W_p but one moved by under 0.02 %. The short-input width of code 4 at tt and 35 °C moved by +0.022 % (535.20 to 535.32 ns). The present deck runs as the former one up to 10.5 µs and takes its third pulse, and in the former deck the second to fourth pulses gave 535.21, 535.32 and 535.20 ns. That move is thus the scatter of the integration from pulse to pulse, of the size that halving the step makes (up to 0.035 %, see Time step), and not a pulse that has not settled. The held W_p moved by at most 0.018 % (code 0 at tt, 50 °C).

The decks take 13 % fewer time points, and the median of the three runs took 61, 44 and 50 s less CPU at tt, slow and fast (21, 15 and 17 %). The first run of the present deck at slow took more CPU than the former one, at a load that the time points do not show. `python3 -m rimtas convergence pulse` passed at every corner on the present deck (Time step). No deck was run again, either for a time step or for the level count.

The first cut of the deck timing ended the width decks at the third rise of the held input, where they had run 9.2 µs · 4/(4 + code) past it, and cut the comparator decks to unit a alone.

`python3 -m rimtas bench pulse` on the extracted cell gave these figures with the former timing (commit c4af833) and the cut one (commit 6b428ed). At each corner the two were run one after the other on 2026-12-24 between 05:22 and 05:41 UTC, while other runs kept the load average of the machine between 5 and 9, so the CPU times are only comparable within a corner. The time points are the sum of the data rows of every deck, which do not depend on the load.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| wp_step_min_pct | ≥ 1 % | 8.197 / 8.200 | 8.041 / 8.037 | 8.296 / 8.295 |
| span_margin_codes | ≥ 0 | 1.2744 / 1.2740 | 0.1703 / 0.1679 | 2.1251 / 2.1209 |
| step_error_c | ≤ 0.3 °C | 0.0733 / 0.0729 | 0.1486 / 0.1482 | 0.1236 / 0.1242 |
| level_set_pulses | ≥ 2 | 3 / 3 | 3 / 3 | 3 / 3 |
| short_input_pct | ≤ 2 % | 4.386 / 4.385 | 4.951 / 4.961 | 3.882 / 3.881 |
| idd_max_na | ≤ 150 nA | 242.43 / 242.43 | 203.92 / 203.92 | 316.54 / 316.54 |
| null_code | | 4.7256 / 4.7260 | 1.1703 / 1.1679 | 3.1251 / 3.1209 |
| CPU (s) | | 607 / 369 | 663 / 388 | 773 / 399 |
| time points | | 251,285 / 156,205 | 240,631 / 160,602 | 266,595 / 154,295 |

Each cell gives the former value and then the cut one. No figure moved by as much as a tenth of its row's limit. The span row's limit is 0 codes, and its figure moved by under 0.005 codes. Every W_p moved by under 0.02 % and every bow by under 0.01 °C. The decks now take 33 to 42 % fewer time points, and the bench took 238 to 375 s less CPU at a corner. No deck was run again, either for a time step or for the level count.

### Starving current source

The width decks first carried their own copy of tsense_bias, whose 32 rhigh segments and mirrors took about half of each deck's time while they only held ISTARVE steady. ISTARVE moves by under 25 ppm between codes at the same temperature (tt, 35 °C, codes 0 to 7: 73.678 to 73.680 nA in the `.ci/run` of 2026-12-24 at 05:59 UTC, former bias cell), so one starving deck per temperature serves the eight codes. The source drops the mirror's output resistance, and no figure showed it.

`python3 -m rimtas bench pulse` with the source (commit d66758b) against the bench of main with its bias copies (commit 6097ac0, the clean `.ci/run` of 2026-12-24 at 06:52 UTC), both on the extracted cell of that run:

| figure | tt | slow | fast |
|---|---|---|---|
| largest move of W_p, held input | +0.019 % | +0.009 % | +0.016 % |
| largest move of W_p, 20 ns input | +0.012 % | +0.020 % | +0.011 % |
| largest move of a bow (°C) | +0.0014 | −0.0004 | −0.0048 |
| null_code | 4.7260 / 4.7263 | 1.1679 / 1.1676 | 3.1209 / 3.0999 |
| short_input_pct | 4.3854 / 4.3855 | 4.9608 / 4.9577 | 3.8812 / 3.8800 |
| idd_max_na | 242.426 / 242.426 | 203.917 / 203.914 | 316.536 / 316.535 |
| step_error_c | 0.0729 / 0.0725 | 0.1482 / 0.1482 | 0.1242 / 0.1215 |
| cpu_s | 286 / 170 | 287 / 169 | 300 / 164 |

Pairs give the bias copies first and then the source. The runs with the source were made on 2026-12-24 between 07:47 and 08:00 UTC, two decks at a time, while other runs shared the machine. The level count stayed at 3 everywhere. The moves are of the size that halving the step gives at reltol 1e-6 (Time step above), and each is under a tenth of its row's limit.

With both cuts, three short pulses and the source (commit 9e4c9e2), the same bench against the same former one gave:

| figure | tt | slow | fast |
|---|---|---|---|
| largest move of W_p, held input | +0.011 % | +0.014 % | +0.016 % |
| largest move of W_p, 20 ns input | −0.012 % | +0.019 % | −0.012 % |
| largest move of a bow (°C) | −0.0018 | +0.0011 | −0.0049 |
| null_code | 4.7260 / 4.7089 | 1.1679 / 1.1719 | 3.1209 / 3.1041 |
| short_input_pct | 4.3854 / 4.3804 | 4.9608 / 4.9538 | 3.8812 / 3.8813 |
| idd_max_na | 242.426 / 242.426 | 203.917 / 203.914 | 316.536 / 316.535 |
| step_error_c | 0.0729 / 0.0745 | 0.1482 / 0.1487 | 0.1242 / 0.1202 |
| cpu_s | 286 / 149 | 287 / 158 | 300 / 158 |

These ran on 2026-12-24 from 09:14 to 09:19 UTC, one deck at a time at each corner, beside the convergence runs above. The level count stayed at 3. The bench now takes about half the CPU of the former one.

## Budget of the rows

- Span: codes 1 to 6 must bracket the null of every corner, each code's bow computed with its own W_p(T). The null codes are kept at least one code from either end, so that mismatch can move them without leaving the range.
- Step: after calibration at 20 and 50 °C the error of a quadratic is largest at 35 °C and equals the bow, so one code step changes the error by the difference of neighbouring bows. We give 0.15 °C of the 0.5 °C error row to the trim, half a step, so the step around the null is held to 0.3 °C. The count quantisation (the resolution row, 0.1 °C) and mismatch take the rest.
- Slope: in the model of design/fit.toml (commit 42e4a88), a small change in the slope of W_p at every code moves the null by about 0.42 codes per 0.05 %/K at tt, 0.32 at slow and 1.0 at fast, where the bows of codes 4 and 5 lie close together. Half a code is therefore about 0.025 %/K at fast and 0.06 %/K at tt. The slope is a printed figure without a row. The model fits it for each corner and code as β_W, from pulse trains spaced as the core spaces them (the model note), and carries it into the period, so it moves the null that each corner's code is picked for, and its spread over mismatch samples counts in error_mc.
- Short input: W_p after a 20 ns input within 2 % of W_p after a held input, every code at 20, 35 and 50 °C.
- Current: 150 nA at one pulse per 2.5 µs, every code and temperature.

## Results

W_p at 35 °C in ns on the extracted cell, from `signoff run signoff/tsense.toml` on the extracted cells of commit 42e4a88 (2026-12-25 from 09:27 UTC, eight cores, bench logs build/signoff/tsense/spec/pulse/CORNER/command.log).

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | null code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1050 | 839 | 695 | 597 | 517 | 470 | 414 | 380 | 5.23 |
| slow | 1096 | 869 | 719 | 618 | 536 | 487 | 431 | 396 | 1.83 |
| fast | 891 | 716 | 593 | 510 | 440 | 400 | 352 | 323 | 3.24 |

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| wp_step_min_pct | ≥ 1 % | 8.2 | 8.0 | 8.3 |
| span_margin_codes | ≥ 0 | 0.77 | 0.83 | 2.24 |
| step_error_c | ≤ 0.3 °C | 0.106 | 0.152 | 0.115 |
| level_set_pulses | ≥ 2 | 3 | 3 | 3 |
| wp_tc_pct_k | no row | 0.200 | 0.142 | 0.123 |
| short_input_pct | ≤ 2 % | 4.4 | 5.0 | 3.9 |
| idd_max_na | ≤ 150 nA | 242 | 205 | 313 |
| latch_delay_ns | | 1.31 | 1.65 | 1.04 |

The codes bracket the null at every corner, with at least 0.77 codes to spare, and one code step moves the error by 0.11 to 0.15 °C, inside the 0.3 °C budget. The null codes of the bench's own period estimate lie 0.25 code below the core's trim sweep at tt, 0.11 code above it at slow and 1.10 codes below it at fast (5.48, 1.72 and 4.34 in the same run, the model note, Against ngspice). The cause of the difference has not been traced, so the span row is only a first screen. The short-input and current rows fail and are pending, and the slope of W_p is printed without a row:

- W_p rises by 0.12 to 0.20 %/K. The ISTARVE weight of two CTAT half units to one PTAT half unit was chosen for the span at the fast corner, where a flatter weight left W_p falling 0.14 %/K and no code nulled the curvature (finding 3). No fixed weight holds the slope under about 0.025 %/K (half a code of null at fast) at every corner, because the PTAT share of ISTARVE itself moves with the corner (see below, on the former bias cell).
- The short-input width differs from the held-input width by 3.9 to 5.0 %. The cause is not found yet. On the schematic at tt and code 0, with the former bias cell (commit cc11734), the held input delayed the rise of n2 by about 4 ns and that of n4 by about 7 ns (624 against 617 ns). Most of W_p is spent in stages C and D, whose loads are the gates of the 8 µm long MDN and of the 4 µm long ready inverter, so those devices set W_p more than the starved stages' own nodes do.
- The two line branches carry twice the starving current, and the cell draws 205 to 313 nA at one pulse per 2.5 µs.

The W_p check against a hand calculation of the stage charge is test_width_against_stage_charge in tests/test_pulse_bench.py. With the gate capacitance of the next stage and the measured I_STARVE it gave 595 ns against 622 ns simulated (schematic, tt, 35 °C, code 0) with the former bias cell at commit 419d16e, before the latch change below.

## Latch output

In the core at 20 ns steps, ngspice showed a runt set and a runt clear of the latch. RST discharges V_C within a few nanoseconds, so the comparator output falls again before the set is complete, and the chain started to recover from q at about 0.85 V. One run left the latch at its metastable point (q at 0.584 V). RST is therefore taken from qb through one inverter, and the chain starts from RST. A set that does not bring qb low starts no pulse, and the chain cannot clear the latch before RST has risen fully. The former buffer pair MFP and MFN is gone. The figures of Results are those of this latch.

## Attempts on the open rows

These runs were made in a working clone with `make` (render, draw and `signoff run` on the extracted cells) on 2026-12-23 between 07:50 and 09:00 UTC, with the former bias cell. The row marked main was the design of main at the time, before the latch change (Latch output). Their logs are not in the repository.

| change | tt null / slope | slow null / slope | fast null / slope | current tt / slow / fast (nA) | short input |
|---|---|---|---|---|---|
| from the first design: legs 0.15 µm by 6 µm, lines 0.5 µm by 4 µm, no stage capacitors, 12 reference units | 3.9 / 0.016 | 1.5 / 0.036 | −28.7 / 0.14 | 217 / 180 / 292 | 4.1 to 4.6 % |
| the same with 16 reference units and a 4 µm long ready inverter | 7.3 / 0.023 | 4.1 / 0.052 | 28.8 / 0.23 | 194 / 161 / 258 | 3.5 to 4.4 % |
| the same with 12 reference units | 4.5 / 0.019 | 1.9 / 0.038 | −44.6 / 0.14 | 216 / 180 / 287 | 3.7 to 4.4 % |
| the same with two CTAT half units to one PTAT half unit and 19 reference units | 7.2 / 0.17 | 2.7 / 0.12 | −8.9 / 0.033 | 213 / 181 / 278 | 3.5 to 4.3 % |
| the same with 14 reference units and a base leg of 4 (main) | 5.3 / 0.17 | 1.6 / 0.10 | 3.2 / 0.11 | 235 / 200 / 303 | 3.5 to 4.4 % |
| the same with a fast recovery device MDN | 3.7 / 0.14 | 0.7 / 0.12 | −56 / 0.10 | 177 / 149 / 234 | 4.8 to 7.4 % |
| a switched leg bank in each NMOS-starved stage instead of the NMOS line, 3:2 CTAT to PTAT in ISTARVE | 4.9 / 0.70 | 0.5 / 0.56 | 7.8 / 0.96 | 243 / 172 / 380 | 0.6 to 12 % |

Null codes are in codes and slopes in %/K. The first design of main (0.3 µm by 2 µm legs, 0.9 µm square capacitors on n1 to n3, one CTAT and one PTAT half unit) gave null codes of 8.9 at tt and 10.0 at fast on the extracted cell and slopes of 0.15 and 0.42 %/K. The longer legs fix the mirror, and with one CTAT and one PTAT half unit the slope at tt falls to about 0.02 %/K while the fast corner keeps about 0.14 %/K and no null. The slope row stays out of reach with any fixed weight of the PTAT and CTAT copies, because the share of I_PTAT in ISTARVE moves with the corner (43 % at tt and 49 % at fast with one half unit of each), and that alone moves the slope of W_p by about 0.12 %/K between the corners. A reference whose temperature slope does not move with the corner, or stages whose trip point does not, is the next step.

## Layout

![tsense_pulse](img/tsense_pulse.png)

The cell is 2484.6 µm² (area bench of the signoff run of 42e4a88). The 25 matched units (14 reference units, the base leg and the 1, 2 and 4 unit trim legs) share one row, with the legs in the middle of the reference units. That row is much longer than the others, so much of the cell is empty. Splitting the matched units over two rows in a common-centroid order is the way to a smaller cell.

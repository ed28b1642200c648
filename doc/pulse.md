# tsense_pulse

## Circuit

tsense_pulse makes the reset pulse of the oscillator. A latch of three NAND gates is set by level: while IN (the comparator output) is high and the chain has recovered (ready high), sn is low and q is set. q drives the output buffer at RST, which closes the reset switch of C, and starts a chain of current-starved inverters. The end of the chain pulls ready low, which clears q. The pulse width W_p is therefore the delay of the chain, whatever IN does after the set (finding 4), and a V_C left above V_REF fires the cell again as soon as the chain has recovered (finding 10).

The chain has three starved stages and a restoring stage:

- stage A (n1) is starved on its falling edge by MAS on the line vn, stage B (n2) on its rising edge by MBS on vp, and stage C (n3) on its falling edge by MCS on vn. Each node carries a 0.9 µm by 0.9 µm NMOS capacitor.
- stage D (n4) is limited by four units on vp, so its edge is about four times faster, and the 1 µm long inverter MEP/MEN makes ready. Every gate that sees a starved edge is limited in this way, so no stage conducts more than a few times the starving current while its input crosses the middle.
- MDN, 0.15 µm by 8 µm, pulls n4 down when the chain recovers. It makes the recovery about 10 ns long, so a held input gives a train of pulses instead of sub-nanosecond glitches on RST.

The starving current comes in at ISTARVE from tsense_bias, which copies one half unit of its CTAT loop and one half unit of its PTAT loop into it (about 43 nA at tt and 35 °C). It is not a copy of V_REF/R3, whose slope of +0.23 %/K would make about half the pulse act like a 1/I_BIAS delay (finding 3). A resistor reference of its own would need several megohms of rhigh, more area than all of tsense_bias, so the PTAT and CTAT loops that the bias cell already has were used. ISTARVE flows into 20 diode units MR. The base leg (5 units) and the trim legs (1, 2 and 4 units, each behind a switch on TRIM0 to TRIM2) are mirrors of MR with the same 0.3 µm by 2 µm geometry, so that their ratio follows the corners together. Note that the legs' drains sit at vp, about 0.9 V, against 0.11 V on MR, and DIBL makes each leg unit carry about 1.5 times a reference unit at tt and 35 °C. The starving current is therefore about 1.5 times the value below (tests/test_pulse_bench.py, test_width_against_stage_charge, a listed miss). A cascode on the legs or a diode at the legs' drain voltage would remove it. Their sum sets the PMOS line vp through MPL, and MPN and MNL copy it to the NMOS line vn. The starving current is

    I_s = I_STARVE · (5 + code) / 20

so a higher TRIM code shortens the pulse (finding 13), and W_p ∝ 1/(5 + code).

| port | function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| IN | comparator output, sets the latch by level |
| ISTARVE | starving reference current from tsense_bias |
| TRIM0, TRIM1, TRIM2 | trim code, TRIM2 the most significant bit, static during a conversion |
| RST | reset pulse, high for W_p, drives the gate of the reset switch |

## Testbench

`python3 -m rimtas bench pulse` runs one deck for each code at each of 20, 35 and 50 °C (templates/bench_pulse.sp.j2), 24 decks in all, at most three at once. One copy of tsense_bias (build/spice/tsense_bias.spice) feeds each deck from a 1 µs VDD ramp, and RST drives the gate of a 1 µm by 0.13 µm NMOS, the size of the reset switch.

- IN gets four 20 ns pulses 2.5 µs apart from 6 µs. The first gives the short-input width. The supply current of the cell is averaged over the two periods from 8.5 to 13.5 µs.
- IN is held high from 16 µs. The first pulse gives W_p, and the rises of RST within 10 W_p (or up to the end of the run at 19.5 µs) are counted.
- The bench also runs the comparator's charging deck at each temperature, on the comparator schematic, for I_BIAS, V_REF, C and the comparator delay of the corner. With them, each code's period is C·V_REF/I_BIAS + comparator delay + latch delay + W_p(T), and its bow is ((f(20) + f(50))/2 − f(35)) divided by (f(50) − f(20))/30, in °C. The null code is where the bow crosses zero, interpolated between neighbours, and extrapolated from codes 0 and 7 where no code crosses.

Each pulse that the held input fires is a burst of fast edges, and ngspice now and then stops on one with a time step too small. Such a deck is first run again with trapezoidal integration. A failure after that, while the input is held, cuts the run 50 ns before it, so the pulses before it still count. At most three such reruns are made, and the bench says so on its error output.

## Budget of the rows

- Span: codes 1 to 6 must bracket the null of every corner, each code's bow computed with its own W_p(T). The null codes are kept at least one code from either end, so that mismatch can move them without leaving the range.
- Step: after calibration at 20 and 50 °C the error of a quadratic is largest at 35 °C and equals the bow, so one code step changes the error by the difference of neighbouring bows. We give 0.15 °C of the 0.5 °C error row to the trim, half a step, so the step around the null is held to 0.3 °C. The count quantisation (the resolution row, 0.1 °C) and mismatch take the rest.
- Slope: with the comparator and bias figures of tt at 35 °C and the W_p of the codes, a change of 0.05 %/K in the slope of W_p moves the null by about 1.1 codes, so half a code is about 0.023 %/K. The row is held at 0.025 %/K.
- Current: 150 nA at one pulse per 2.5 µs, every code.

## Results

W_p at 35 °C in ns, from `python3 -m rimtas bench pulse --schematic` at each corner (commit 95f1554 with the stop at 19.5 µs, 2026-12-23 at about 10:10 UTC) and from `signoff run signoff/tsense.toml` on the extracted cell (commit ac33191, about 10:45 UTC, where the slow corner stopped because its code-0 pulse outlasted the run; the stop is now 26 µs).

| netlist | corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | slope (%/K) | null code |
|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 1718 | 1432 | 1228 | 1072 | 954 | 856 | 775 | 708 | −0.14 | 3.32 |
| schematic | slow | 1931 | 1611 | 1384 | 1209 | 1078 | 968 | 878 | 802 | −0.15 | 3.34 |
| schematic | fast | 1293 | 1079 | 924 | 807 | 716 | 643 | 582 | 531 | −0.43 | 23.6 |
| extracted | tt | 3266 | 2722 | 2345 | 2020 | 1620 | 1453 | 1317 | 1203 | −0.15 | 8.94 |
| extracted | fast | 2454 | 2001 | 1717 | 1499 | 1198 | 1075 | 974 | 891 | −0.42 | 9.95 |

The other figures of the same runs:

| figure | row | schematic tt | schematic slow | schematic fast | extracted tt | extracted fast |
|---|---|---|---|---|---|---|
| wp_step_min_pct | ≥ 1 % | 8.6 | 8.6 | 8.6 | 8.6 | 8.5 |
| step_error_c | ≤ 0.3 °C | 0.055 | 0.086 | 0.044 | 0.050 | 0.034 |
| short_input_pct | ≤ 2 % | 1.17 | 1.19 | 1.65 | 2.61 | 2.39 |
| level_set_pulses | ≥ 2 | 2 | 2 | 3 | 2 | 2 |
| idd_max_na | ≤ 150 nA | 147 | 110 | 206 | 233 | 280 |
| latch_delay_ns | | 0.28 | 0.36 | 0.21 | 1.16 | 0.92 |

On the schematic the codes bracket the null at tt and slow with two codes to spare, and one code step moves the error by 0.04 to 0.09 °C, well inside the 0.3 °C budget. Three things are open, and they are named in the pulse generator's pending row:

- The wiring of the drawn cell nearly doubles W_p, so the null code moves to 9 to 10 on the extracted cell. The MOS capacitors on n1 to n3 (about 10 fF each) are about what the wiring adds, so the next sizing drops them and shortens the leg row.
- W_p falls with temperature, 0.14 to 0.15 %/K at tt and slow and 0.43 %/K at fast. At fast that slope acts like a 1/I_BIAS delay, every bow is positive and no code nulls the curvature (finding 3). The stage trip point falls faster at fast than the one-to-one PTAT and CTAT mix of ISTARVE can follow. The first version fed the chain from the CTAT copy alone, and W_p then rose about 0.36 %/K at tt (schematic, code 3), so the flat mix lies between the two. A weight that is flat at every corner has not been found.
- The two line branches carry twice the starving current, and with the wiring the cell draws 233 nA at tt and 280 nA at fast at code 7.

The W_p check against a hand calculation of the stage charge is test_width_against_stage_charge in tests/test_pulse_bench.py.

## Attempts on the open rows

These runs were made in a working clone with `make` (render, draw and `signoff run` on the extracted cells) on 2026-12-23 between 08:20 and 09:30 UTC. None of them is the design of main, and their logs were not kept.

| change from main | tt null / slope | slow null / slope | fast null / slope | current tt / slow / fast (nA) | short input |
|---|---|---|---|---|---|
| legs 0.15 µm by 6 µm, lines 0.5 µm by 4 µm, no stage capacitors, 12 reference units | 3.9 / 0.016 | 1.5 / 0.036 | −28.7 / 0.14 | 217 / 180 / 292 | 4.1 to 4.6 % |
| the same with 16 reference units and a 4 µm long ready inverter | 7.3 / 0.023 | 4.1 / 0.052 | 28.8 / 0.23 | 194 / 161 / 258 | 3.5 to 4.4 % |
| the same with 12 reference units | 4.5 / 0.019 | 1.9 / 0.038 | −44.6 / 0.14 | 216 / 180 / 287 | 3.7 to 4.4 % |
| the same with a fast recovery device MDN | 3.7 / 0.14 | 0.7 / 0.12 | −56 / 0.10 | 177 / 149 / 234 | 4.8 to 7.4 % |
| a switched leg bank in each NMOS-starved stage instead of the NMOS line, 3:2 CTAT to PTAT in ISTARVE | 4.9 / 0.70 | 0.5 / 0.56 | 7.8 / 0.96 | 243 / 172 / 380 | 0.6 to 12 % |

Null codes are in codes and slopes in %/K. The longer legs fix the mirror: at 0.3 µm by 2 µm each unit runs at V_GS near 0.1 V, so the reference diode is not saturated while the legs are, and DIBL adds its own share. With 0.15 µm by 6 µm the slope at tt falls to about 0.02 %/K. The variant with 12 reference units brackets the null at tt and slow on the extracted cell and passes the gated rows, but without stage capacitors W_p rests on the wiring of the layout, the cell grows to 2315.5 µm², and the hand check of W_p needs the junction and wiring capacitance, so it was not taken into main. The fast corner stays out of reach with any fixed weight of the PTAT and CTAT copies, because the share of I_PTAT in ISTARVE is 43 % at tt and 49 % at fast, and that alone moves the slope of W_p by about 0.12 %/K between the corners. A reference whose temperature slope does not move with the corner, or stages whose trip point does not, is the next step.

## Layout

![tsense_pulse](img/tsense_pulse.png)

The cell is 1396.6 µm² (signoff run of commit ac33191). The 32 matched units (20 reference units, the base leg and the 1, 2 and 4 unit trim legs) share one row, with the legs in the middle of the reference units. That row is 92 µm long against about 38 µm for the others, so about half the cell is empty. Splitting the matched units over two rows in a common-centroid order is the way to a smaller cell.

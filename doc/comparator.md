# tsense_comparator

## Circuit

tsense_comparator is the current-mode comparator of the oscillator. The common-gate device MCG has its source at V_C, the top plate of C, and its gate on IREF. The diode device MD (two units of the same 1 µm by 2 µm NMOS) has its source at VREF and carries the V_REF mix of tsense_bias, which flows on through VREF into R3. No other current reaches R3, so V_REF is the bias cell's own value.

I_BIAS enters at IBIAS, the drain of MCG, and flows through MCG into C while V_C is below the trip point. MCG then works in triode and IBIAS sits just above V_C. Once V_C passes V_IREF − V_GS(MCG at I_BIAS), MCG can no longer carry I_BIAS, and IBIAS rises to VDD. The trip point is therefore

    V_trip = V_REF + n·kT/q·ln((I_REF/2)/I_BIAS)

for one MCG unit against two MD units. At tt and 35 °C the mix is about 240 nA and I_BIAS about 125 nA (bias bench and charge deck of the signoff run of 42e4a88), so one unit against two puts the trip near V_REF. Because I_BIAS rises faster with temperature than I_REF, the trip point falls against V_REF (finding 14).

IBIAS sits at V_C, up to about 270 mV, for most of the period, which is close to the threshold of a short lv NMOS. The first inverter therefore has two NMOS devices in series, and a 0.15 µm by 20 µm PMOS (ML) limits its shoot-through while IBIAS rises. The output inverter has a weak PMOS and a strong NMOS, because its input edge is slowed by ML.

| port | function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| VC | top plate of C, source of MCG |
| IBIAS | I_BIAS from tsense_bias, drain of MCG |
| IREF | V_REF mix from tsense_bias, gate and drain of MD |
| VREF | source of MD, into R3 of tsense_bias |
| OUT | high once V_C has passed the trip point |

## Testbench

`python3 -m rimtas bench comparator` runs four decks at each of 20, 35 and 50 °C (templates/bench_comparator.sp.j2), one for each of the units a, b and r and one for the supply current. Each instance of the comparator is fed by its own copy of tsense_bias, rendered from the design point (build/spice/tsense_bias.spice), started from a 1 µs VDD ramp. V_C is released at 20 µs in the charge and forced decks and at 3 µs in the period deck.

- Unit a (charge deck) charges a cap_cmim of 22.3 µm by 22.3 µm (0.75 pF at cap_typ) from I_BIAS through the comparator, as in the oscillator. The delay runs from V_C crossing V_REF to OUT crossing VDD/2. C is read from the time V_C takes from 0.1 V to 0.2 V, so the capacitor corner is in every figure. OUT drives an inverter of the pulse generator's input size.
- Unit b (forced deck) forces V_C from 0 to 0.4 V in 20 µs. The trip point is V_C where the current of the V_C source falls to 99 % of I_BIAS, which is read at 40 to 80 mV.
- Unit r (reference deck) loads a second bias copy as the bias bench does (IBIAS at 0.3 V, a 1 µm by 2 µm diode in the IREF path). Its deck ends at 5 µs, and V_REF is averaged over the last 2 µs of it. vref_shift_mv is the largest difference of V_REF between units a and r.
- The period deck resets C every period of unit a (charge time, 50 ns for the latch and a 0.5 µs reset) and averages the comparator's own supply current over the second and third periods. I_BIAS and the V_REF mix do not flow from that supply.

The units share no node, so each has a deck of its own, which ends at that unit's last edge. The charge deck ends by autostop once OUT has risen and V_C has passed V_REF, which is after every one of its measures, and the forced deck once OUT of unit b has risen. A unit that never trips runs its deck to the bound at 44 µs. The pulse bench runs the charge deck.

delay_trip_ns is the delay counted from V_C crossing the trip point, delay + C·(V_REF − V_trip)/I_BIAS. The fit takes delay_ns and counts the delay from its own trip point, whose curvature comes from n·kT/q·ln(I_REF/I_BIAS) and not from these offsets (the model note).

The delay is one trig-targ measure of the charge deck (delay_a). ngspice prints a measured time to seven digits, so the difference of the two crossing times at about 20 µs would be resolved to 10 ps only, 0.75 % of the delay at fast and 50 °C, which is −1.33 ns in the run of commit 42e4a88 because OUT rises before V_C reaches V_REF there.

## Time step

Every deck runs at gear, reltol 1e-5 and a largest step of 2 ns. `python3 -m rimtas convergence comparator` runs the charge deck at 20, 35 and 50 °C three times: at the bench's setting, at half its largest step, and at a reference of gear, reltol 1e-6 and 2 ns. At every corner the bench's delay_ns must lie within 1 % of the reference, and halving its step must move it by under a tenth of that, 0.1 %.

Every run of this section and of Deck timing was made on 2026-12-24 with the former bias cell (before commit 42e4a88), whose copies feed every comparator deck, and none has been repeated on the present bias cell.

At the former reltol of 1e-4 the delay at fast and 50 °C read 3.2 % short of the reference (6.717 against 6.936 ns). Reltol 1e-5 brings every delay within 0.04 % of the reference, for the same CPU time, so the bench now uses it. Its largest step stays at 2 ns.

| setting | worst delay against the reference, tt / slow / fast | worst move at half the step, tt / slow / fast | CPU of the three decks at tt | result |
|---|---|---|---|---|
| gear, reltol 1e-4, 2 ns | −0.16 / −0.04 / −3.17 % | +0.15 / +0.05 / +2.16 % | 114 s | fail at tt and fast |
| gear, reltol 1e-5, 2 ns | −0.02 / −0.01 / −0.03 % | +0.04 / +0.00 / +0.17 % | 117 s | fail at fast |
| the same, on the deck that ends by autostop | −0.02 / −0.01 / −0.03 % | +0.04 / +0.00 / +0.17 % | 97 s | fail at fast |

The first two rows were run at commit 24c95f3 on build/extracted/tsense_comparator.spice, which `signoff extract signoff/tsense.toml` wrote from the layout of the branch, the first with `python3 -m rimtas convergence comparator --reltol 1e-4` (2026-12-24 03:33 UTC) and the second with the command at the bench's new setting (03:19 UTC). The third is the command at commit 41b4353 (04:52 UTC), whose charging deck ended by autostop at the OUT edges. The command was run again at commit ae8dbbf (05:56 UTC), on the present deck, which also waits for V_C to pass V_REF. Both gave the bench delays of the former deck (the bench at commit c4af833) to the six digits printed, and the worst figures of the second run in the halved and reference rows, because autostop only cuts the deck after its last measure. The run at ae8dbbf shared the machine with other runs at a load average of about 8, and took more CPU than the one at 41b4353 for decks that end at the same time. It gave:

| corner | setting | reltol | largest step (ns) | worst figure | delay (ns) | against reference | against bench | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | bench | 1e-05 | 2 | delay_ns_50 | 71.6398 | −0.016 % | | 129 |
| tt | halved | 1e-05 | 1 | delay_ns_50 | 71.6661 | +0.021 % | +0.037 % | 245 |
| tt | reference | 1e-06 | 2 | | | | | 128 |
| slow | bench | 1e-05 | 2 | delay_ns_35 | 468.116 | −0.010 % | | 135 |
| slow | halved | 1e-05 | 1 | delay_ns_50 | 288.667 | −0.005 % | +0.003 % | 266 |
| slow | reference | 1e-06 | 2 | | | | | 133 |
| fast | bench | 1e-05 | 2 | delay_ns_50 | 6.93404 | −0.034 % | | 115 |
| fast | halved | 1e-05 | 1 | delay_ns_50 | 6.94595 | +0.137 % | +0.172 % | 237 |
| fast | reference | 1e-06 | 2 | | | | | 120 |

At 41b4353 the bench, halved and reference rows took 97, 210 and 110 s at tt, 108, 229 and 119 s at slow, and 94, 200 and 114 s at fast.

Since commit cab466a the study runs the charge deck alone, because delay_ns is a figure of unit a only. The command at commit 16a484d (2026-12-24 08:09 UTC, on the tsense_comparator that `.ci/run` extracted at commit 6097ac0) gave every delay of the table above to the six digits printed, except 6.94594 against 6.94595 ns in the halved row at fast, and the same verdicts. Its bench, halved and reference rows took 20, 41 and 21 s of CPU at tt, 23, 47 and 24 s at slow, and 20, 39 and 21 s at fast, at a load average of about 5.

The worst figure of a row is the one furthest from the reference, or for the halved row the one that moved most. The comparator decks have no retry path, and no deck failed in any of these runs.

The halved row failed at fast and 50 °C, where the delay moved by 12 ps when the step was halved, against a limit of 7 ps. The delay there was small because the trip point lay 21 mV below V_REF. Of the 69.6 ns from the trip point to OUT, V_C spent 62.7 ns rising from the trip point to V_REF, and delay_ns was the 6.9 ns left. At 0.33 V/µs, 7 ps is 2.3 µV of V_C, about 1e-5 of its value, which is the order of the integration's own error. Single runs of the charging deck at fast and 50 °C, made on 2026-12-24 with a script outside the command and not kept, moved the delay by 0.17 to 0.31 % at each halving from 2 to 0.5 ns, at reltol 1e-5 and at 1e-6. No step that the bench could afford met the rule at that point, so the row is open. Against delay_trip_ns the same 12 ps is 0.02 %. On the present bias cell the trip point at fast and 50 °C lies 22.4 mV below V_REF and delay_ns is −1.33 ns (Results), and the study has not been run there.

`python3 -m rimtas bench comparator` on the same extracted cell took 66 s and 179 s of CPU at tt with the new setting, against 56 s and 162 s at reltol 1e-4, and 54 s and 157 s at fast against 49 s and 143 s. The runs at reltol 1e-4 were made at commit 75704b9 (2026-12-24 03:02 and 03:03 UTC), those at 1e-5 at 24c95f3 (03:24 and 03:25 UTC). Other runs shared the machine's eight cores, so the wall times are only a guide.

| figure | tt, reltol 1e-4 | tt, reltol 1e-5 | fast, reltol 1e-4 | fast, reltol 1e-5 |
|---|---|---|---|---|
| delay_ns at 20 / 35 / 50 °C | 197.17 / 121.81 / 71.60 | 197.23 / 121.99 / 71.64 | 52.54 / 26.78 / 6.72 | 52.75 / 26.91 / 6.93 |
| delay_trip_ns at 20 / 35 / 50 °C | 195.06 / 158.68 / 132.04 | 195.12 / 158.87 / 132.08 | 95.75 / 81.50 / 69.41 | 95.95 / 81.63 / 69.63 |
| idd_max_na | 18.22 | 18.28 | 34.67 | 34.72 |

### Deck timing

V_REF, and I_BIAS of the bias copy that feeds no comparator, settle within 50 ppm by 2 µs at every corner, but the node min_n1 between the two series NMOS of the first inverter floats while IBIAS is low, and the first charge after the release depends on its voltage. At fast and 35 °C it leaks from 0.32 V at 3 µs to 0.08 V at 20 µs and 0.039 V at 30 µs, and at fast and 50 °C it has reached 0.038 V by 20 µs. At slow and 20 °C it stays near 0.36 V, where the supply ramp leaves it, up to the release. Released at 5 µs, the deck of all three units gave trip offsets at fast 0.02 to 0.17 mV higher and an I_BIAS of unit a up to 0.14 % lower than released at 20 µs, and released at 10 µs the offset at 35 °C was still 0.13 mV higher. The charge and forced decks therefore keep their release at 20 µs, where that offset lies 0.035 mV from its value after a hold of 60 µs or 100 µs (−15.327 mV). These were single runs of the deck on 2026-12-24, not kept.

We tried to set min_n1 by the circuit itself, as the oscillator does at every trip. V_C of units a and b was held at 0.4 V from 1.5 to 2.5 µs, through the reset switch of unit a and by the source of unit b, so that the comparator tripped once, and was released at 6 µs. min_n1 then lay at 0.10 to 0.18 V at the release. Against the release at 20 µs, the trip offset moved by +0.017 mV at fast and 50 °C, +0.063 mV at fast and 35 °C and +0.64 mV at slow and 20 °C, and the delay at slow and 20 °C by −0.84 % (801.35 to 794.63 ns), so the decks were left as they are. The figures at slow therefore hold for the min_n1 that the supply ramp leaves, which the oscillator discharges at its first trip.

A forced ramp that crosses 0 to 0.03 V and 0.08 to 0.17 V four times faster, at 20 mV/µs over the I_BIAS window and the trip point, ends 4.5 µs sooner. It moved the trip offset by +0.020 mV at fast and 35 °C, +0.002 mV at fast and 50 °C and −0.015 mV at slow and 20 °C, because min_n1 discharges along the ramp, so the ramp was kept too. Both trials were single runs on 2026-12-24 with a script outside the command, not kept.

The period deck releases V_C at 3 µs, 2 µs after the supply ramp, because its current is averaged over the second and third periods, after the first trip has discharged min_n1.

The three units used to share one deck, which ran to the last edge of all three. Unit b trips 11 to 14 µs after the release and unit a 1 to 6 µs after it, and V_REF of unit r has settled by 3 µs, so most of every unit's time points were spent waiting for the others. The units share no node, and a deck of unit a alone gave the figures of the deck of all three to the six digits printed, apart from delay_ns at slow and 20 °C (801.353 against 801.354 ns). The unit time points below count the time points of a deck once for every unit in it, and fell by a third.

`python3 -m rimtas bench comparator --netlist` on the tsense_comparator that `.ci/run` extracted at commit 6097ac0 gave these figures with the former decks (commit 6097ac0) and the present ones (commit 16a484d), run one after the other at each corner on 2026-12-24 between 08:02 and 08:05 UTC, at a load average of 4.3 to 5.6.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| vref_shift_mv | ≤ 2 mV | 0.1814, the same | 0.2055, the same | 0.1657, the same |
| idd_max_na | ≤ 50 nA | 18.2845 → 18.281 | 8.17093 → 8.17125 | 34.7219, the same |
| delay_ns at 20 / 35 / 50 °C |  | 197.229 / 121.989 / 71.6398, the same | 801.354 / 468.116 / 288.66 → 801.353 / 468.116 / 288.66 | 52.7497 / 26.9123 / 6.93404, the same |
| delay_trip_ns at 20 / 35 / 50 °C |  | 195.12 / 158.865 / 132.084 → 195.122 / 158.865 / 132.084 | 514.773 / 396.029 / 271.143, the same | 95.9514 / 81.6297 / 69.6333 → 95.9531 / 81.6297 / 69.6321 |
| trip_offset_mv at 20 / 35 / 50 °C |  | 0.2419 / −5.3164 / −10.6564 → 0.2417 / −5.3164 / −10.6563 | 13.7931 / 4.8917 / 1.5672, the same | −10.0572 / −15.2919 / −20.7243 → −10.0576 / −15.2919 / −20.7239 |
| cap_pf at 20 / 35 / 50 °C |  | 0.748477 / 0.748937 / 0.749523, the same | 0.822427 / 0.82267 / 0.822916, the same | 0.67563 / 0.674944 / 0.675085, the same |
| CPU (s) | | 106 → 73 | 112 → 79 | 99 → 65 |
| unit time points | | 167,946 → 106,670 | 187,848 → 125,675 | 157,345 → 98,610 |

Each cell gives the former value and then the present one. The largest moves are 0.4 µV of trip offset, 0.002 % of delay_trip_ns and 0.0001 % of delay_ns, and cap_pf did not move. Of the figures not in the table, only idd_na (by up to 0.0035 nA) and trip_shift_mv_k (by up to 3e-5 mV/K) moved. The bench took 30 to 35 % less CPU at a corner. The former change to autostop (commit 6b428ed against c4af833) had taken 42 to 75 s off at a corner, with every figure of the charging deck the same.

## Results

The table comes from `signoff run signoff/tsense.toml` on the extracted cells of commit 42e4a88 (2026-12-25 from 09:27 UTC, eight cores, bench logs build/signoff/tsense/spec/comparator/CORNER/command.log). The bias copy is the schematic of the same commit.

| figure | tt | slow | fast |
|---|---|---|---|
| I_BIAS at 20 / 35 / 50 °C (nA) | 101.2 / 123.4 / 147.7 | 56.5 / 73.2 / 91.4 | 170.9 / 202.3 / 236.4 |
| V_REF at 35 °C (mV) | 246.46 | 263.87 | 231.45 |
| C at 35 °C (pF) | 0.748 | 0.822 | 0.675 |
| delay from V_REF at 20 / 35 / 50 °C (ns) | 134 / 81 / 44 | 431 / 274 / 175 | 37 / 16 / −1.3 |
| delay from V_trip at 20 / 35 / 50 °C (ns) | 162 / 134 / 113 | 357 / 290 / 217 | 85 / 73 / 62 |
| trip point − V_REF at 20 / 35 / 50 °C (mV) | −3.8 / −8.7 / −13.6 | +5.1 / −1.4 / −4.7 | −12.0 / −17.0 / −22.4 |
| trip shift (mV/K) | −0.33 | −0.32 | −0.35 |
| V_REF shift against the bias bench's load (mV) | 0.13 | 0.13 | 0.12 |
| supply current at 20 / 35 / 50 °C (nA) | 14.7 / 16.9 / 19.2 | 6.3 / 7.7 / 9.3 | 28.9 / 31.9 / 35.1 |

At fast and 50 °C the trip point lies so far below V_REF that OUT rises before V_C reaches V_REF, so the delay from V_REF is negative there. The trip shift is −0.32 to −0.35 mV/K, as finding 14 predicts. The offset at 35 °C follows the ratio I_BIAS/I_REF (with the bias bench's I_REF), which is 0.35 at slow, 0.51 at tt and 0.67 at fast against the 0.5 of one MCG unit to two MD units, and it moves by about 16 mV over the corners. One fixed unit ratio cannot hold it within 5 mV at every corner. Weighting the V_REF mix so that the trip point is flat at 35 °C would change this too, and it changes tsense_bias.

The trip offset and the trip shift are printed figures without a row. The model carries V_trip(T) for each corner in the C·V term, from the formula above with one fitted offset, so the offset only scales f_osc, which calibration removes, and the shift moves the null that each corner's code is picked for. Their spread over mismatch samples counts in error_mc.

The first output inverter (0.3/0.15 µm wide, 0.5 µm long) drew 83 nA at fast after extraction, with the former bias cell, because about 4.7 fF of wiring on x slows the edge that ML limits, and the inverter conducted through most of it. The output PMOS is now weak (0.15 µm by 4 µm) and the NMOS strong (0.3 µm by 0.13 µm). The inverter then switches near the NMOS threshold early on the slow rise of x, and the weak PMOS caps its shoot-through. The comparator draws at most 35.1 nA at fast (table above).

The delay check against a second deck (tests/test_comparator_bench.py, test_delay_against_ideal_sources) replaces tsense_bias with ideal sources set to the values that the charge deck measured at tt and 35 °C on the schematic. Both decks release V_C at 5 µs to keep the test short. At commit 16a484d, with the former bias cell (pytest on 2026-12-24 at 08:10 UTC), it gave 82.1 ns against the charge deck's 80.8 ns. The same test with both decks released at 20 µs (08:01 UTC) gave both delays to 0.1 ns.

## Layout

![tsense_comparator](img/tsense_comparator.png)

The cell is 259.4 µm² (area bench of the signoff run of 42e4a88). The NMOS row holds the output inverter, the two series NMOS of the first inverter, and the matched group MD_0, MCG_0, MD_1, with the common-gate device between the two diode units. The PMOS row holds the output PMOS, the first inverter's PMOS and the 20 µm long limiter ML, which lies along the row. Every port is labelled on Metal2 at a stub that a lead from outside the cell can reach.

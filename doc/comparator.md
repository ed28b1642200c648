# tsense_comparator

## Circuit

tsense_comparator is the current-mode comparator of the oscillator. The common-gate device MCG has its source at V_C, the top plate of C, and its gate on IREF. The diode device MD (two units of the same 1 µm by 2 µm NMOS) has its source at VREF and carries the V_REF mix of tsense_bias, which flows on through VREF into R3. No other current reaches R3, so V_REF is the bias cell's own value.

I_BIAS enters at IBIAS, the drain of MCG, and flows through MCG into C while V_C is below the trip point. MCG then works in triode and IBIAS sits just above V_C. Once V_C passes V_IREF − V_GS(MCG at I_BIAS), MCG can no longer carry I_BIAS, and IBIAS rises to VDD. The trip point is therefore

    V_trip = V_REF + n·kT/q·ln((I_REF/2)/I_BIAS)

for one MCG unit against two MD units. At tt and 35 °C the mix is about 245 nA and I_BIAS about 110 nA, so one unit against two puts the trip near V_REF. Because I_BIAS rises faster with temperature than I_REF, the trip point falls against V_REF (finding 14).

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

`python3 -m rimtas bench comparator` runs two decks at each of 20, 35 and 50 °C (templates/bench_comparator.sp.j2). Each instance of the comparator is fed by its own copy of tsense_bias, rendered from the design point (build/spice/tsense_bias.spice), started from a 1 µs VDD ramp. V_C is released at 20 µs in the charging deck and at 5 µs in the period deck.

- Unit a charges a cap_cmim of 22.3 µm by 22.3 µm (0.75 pF at cap_typ) from I_BIAS through the comparator, as in the oscillator. The delay runs from V_C crossing V_REF to OUT crossing VDD/2. C is read from the time V_C takes from 0.1 V to 0.2 V, so the capacitor corner is in every figure. OUT drives an inverter of the pulse generator's input size.
- Unit b forces V_C from 0 to 0.4 V in 20 µs. The trip point is V_C where the current of the V_C source falls to 99 % of I_BIAS, which is read at 40 to 80 mV.
- Unit r loads a second bias copy as the bias bench does (IBIAS at 0.3 V, a 1 µm by 2 µm diode in the IREF path). vref_shift_mv is the largest difference of V_REF between units a and r.
- The second deck resets C every period of unit a (charge time, 50 ns for the latch and a 0.5 µs reset) and averages the comparator's own supply current over the second and third periods. I_BIAS and the V_REF mix do not flow from that supply.

The charging deck ends by autostop once OUT of units a and b has risen and V_C of unit a has passed V_REF, which is after every one of its measures. A unit that never trips runs the deck to its bound at 44 µs. The pulse bench runs unit a of this deck alone.

delay_trip_ns is the delay counted from V_C crossing the trip point, delay + C·(V_REF − V_trip)/I_BIAS. The model can take either V_REF with delay_ns, or V_trip with delay_trip_ns.

The delay is one trig-targ measure of the deck (delay_a). ngspice prints a measured time to seven digits, so the difference of the two crossing times at about 20 µs would be resolved to 10 ps only, 0.14 % of the delay at fast and 50 °C.

## Time step

The charging and period decks run at gear, reltol 1e-5 and a largest step of 2 ns. `python3 -m rimtas convergence comparator` runs the charging deck at 20, 35 and 50 °C three times: at the bench's setting, at half its largest step, and at a reference of gear, reltol 1e-6 and 2 ns. At every corner the bench's delay_ns must lie within 1 % of the reference, and halving its step must move it by under a tenth of that, 0.1 %.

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

The worst figure of a row is the one furthest from the reference, or for the halved row the one that moved most. The comparator decks have no retry path, and no deck failed in any of the four runs.

The halved row fails at fast and 50 °C, where the delay moves by 12 ps when the step is halved, against a limit of 7 ps. The delay there is small because the trip point lies 21 mV below V_REF. Of the 69.6 ns from the trip point to OUT, V_C spends 62.7 ns rising from the trip point to V_REF, and delay_ns is the 6.9 ns left. At 0.33 V/µs, 7 ps is 2.3 µV of V_C, about 1e-5 of its value, which is the order of the integration's own error. Single runs of the charging deck at fast and 50 °C, made on 2026-12-24 with a script outside the command and not kept, moved the delay by 0.17 to 0.31 % at each halving from 2 to 0.5 ns, at reltol 1e-5 and at 1e-6. No step that the bench can afford meets the rule at that point, so the row is open. Against delay_trip_ns the same 12 ps is 0.02 %.

`python3 -m rimtas bench comparator` on the same extracted cell took 66 s and 179 s of CPU at tt with the new setting, against 56 s and 162 s at reltol 1e-4, and 54 s and 157 s at fast against 49 s and 143 s. The runs at reltol 1e-4 were made at commit 75704b9 (2026-12-24 03:02 and 03:03 UTC), those at 1e-5 at 24c95f3 (03:24 and 03:25 UTC). Other runs shared the machine's eight cores, so the wall times are only a guide.

| figure | tt, reltol 1e-4 | tt, reltol 1e-5 | fast, reltol 1e-4 | fast, reltol 1e-5 |
|---|---|---|---|---|
| delay_ns at 20 / 35 / 50 °C | 197.17 / 121.81 / 71.60 | 197.23 / 121.99 / 71.64 | 52.54 / 26.78 / 6.72 | 52.75 / 26.91 / 6.93 |
| delay_trip_ns at 20 / 35 / 50 °C | 195.06 / 158.68 / 132.04 | 195.12 / 158.87 / 132.08 | 95.75 / 81.50 / 69.41 | 95.95 / 81.63 / 69.63 |
| idd_max_na | 18.22 | 18.28 | 34.67 | 34.72 |

### Deck timing

The charging deck ends by autostop once OUT of units a and b has risen and V_C of unit a has passed V_REF, 11 to 15 µs after the release instead of the former fixed 24 µs. V_C is still released at 20 µs. V_REF, and I_BIAS of the bias copy that feeds no comparator, settle within 50 ppm by 2 µs at every corner, but the node min_n1 between the two series NMOS of the first inverter floats while IBIAS is low, and the first charge after the release depends on its voltage. At fast and 35 °C it leaks from 0.32 V at 3 µs to 0.08 V at 20 µs and 0.039 V at 30 µs. Released at 5 µs, the charging deck gave trip offsets at fast 0.02 to 0.17 mV higher and an I_BIAS of unit a up to 0.14 % lower than released at 20 µs, and released at 10 µs the offset at 35 °C was still 0.13 mV higher. The deck therefore keeps its release at 20 µs, where that offset lies 0.035 mV from its value after a hold of 60 µs or 100 µs (−15.327 mV). These were single runs of the deck on 2026-12-24, not kept. The oscillator discharges min_n1 at every trip, so a charging deck that trips the comparator once before the charge it measures would be closer to operation, and could be released sooner.

The period deck releases V_C at 5 µs, because its current is averaged over the second and third periods, after the first trip has discharged min_n1.

`python3 -m rimtas bench comparator` on the extracted cell gave these figures with the former timing (commit c4af833) and the present one (commit 6b428ed), run one after the other at each corner on 2026-12-24 between 05:42 and 05:48 UTC, while the load average of the machine was about 7. The time points are the sum of the data rows of every deck.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| vref_shift_mv | ≤ 2 mV | 0.1814 / 0.1814 | 0.2055 / 0.2055 | 0.1657 / 0.1657 |
| idd_max_na | ≤ 50 nA | 18.2845 / 18.2845 | 8.17098 / 8.17093 | 34.7227 / 34.7219 |
| delay_max_ns | | 197.229 / 197.229 | 801.354 / 801.354 | 52.7497 / 52.7497 |
| trip_offset_mv at 20 / 35 / 50 °C | | 0.24 / −5.32 / −10.66, the same | 13.79 / 4.89 / 1.57, the same | −10.06 / −15.29 / −20.72, the same |
| CPU (s) | | 214 / 139 | 234 / 181 | 198 / 156 |
| time points | | 108,600 / 69,264 | 120,908 / 84,122 | 104,092 / 62,719 |

Each cell gives the former value and then the present one. Every figure of the charging deck is the same to the six digits printed. Only the supply current of the period deck moved, by at most 0.011 nA. The decks take 30 to 40 % fewer time points, and the bench took 42 to 75 s less CPU at a corner. An earlier pair made the same way at about 05:10 to 05:17 UTC, at load averages of 3.5 to 7 and with a charging deck that lacked only the marker on V_C, took 154 / 110, 158 / 145 and 193 / 145 s at tt, slow and fast, with the same time points.

## Results

The table comes from `signoff run signoff/tsense.toml` on the extracted tsense_comparator of commit d7c43ea, whose design point and layout of the comparator are those of main (run in a working clone on 2026-12-23 at about 09:05 UTC, bench logs build/signoff/tsense/spec/comparator/CORNER/command.log). The bias copy is the schematic of the same commit.

| figure | tt | slow | fast |
|---|---|---|---|
| I_BIAS at 20 / 35 / 50 °C (nA) | 85.9 / 107.9 / 132.1 | 39.6 / 55.8 / 73.6 | 157.2 / 188.4 / 222.9 |
| V_REF at 35 °C (mV) | 250.45 | 266.25 | 236.94 |
| C (pF) | 0.749 | 0.823 | 0.676 |
| delay from V_REF at 20 / 35 / 50 °C (ns) | 206 / 127 / 75 | 837 / 491 / 304 | 54 / 27 / 5 |
| delay from V_trip at 20 / 35 / 50 °C (ns) | 209 / 168 / 139 | 578 / 445 / 358 | 101 / 85 / 71 |
| trip point − V_REF at 20 / 35 / 50 °C (mV) | −0.3 / −5.9 / −11.3 | +12.5 / +3.1 / −4.8 | −10.8 / −16.0 / −21.8 |
| trip shift (mV/K) | −0.37 | −0.58 | −0.37 |
| V_REF shift against the bias bench's load (mV) | 0.18 | 0.21 | 0.17 |
| supply current at 20 / 35 / 50 °C (nA) | 15.3 / 17.8 / 20.4 | 5.9 / 7.6 / 9.3 | 31.5 / 34.9 / 38.5 |

The trip shift is −0.37 to −0.58 mV/K, as finding 14 predicts. The offset at 35 °C is set by the ratio I_BIAS/I_REF, which is 0.44 at tt and 0.61 at fast against the 0.5 of one MCG unit to two MD units, so it moves by about 19 mV over the corners. One fixed unit ratio cannot hold it within 5 mV at every corner. Weighting the V_REF mix so that the trip point is flat at 35 °C would change this too, and it changes tsense_bias.

The trip offset and the trip shift are printed figures without a row. The model carries V_trip(T) for each corner in the C·V term, so the offset only scales f_osc, which calibration removes, and the shift moves the null that each corner's code is picked for. Their spread over mismatch samples counts in error_mc.

The first output inverter (0.3/0.15 µm wide, 0.5 µm long) drew 83 nA at fast after extraction, because about 4.7 fF of wiring on x slows the edge that ML limits, and the inverter conducted through most of it. The output PMOS is now weak (0.15 µm by 4 µm) and the NMOS strong (0.3 µm by 0.13 µm). The inverter then switches near the NMOS threshold early on the slow rise of x, and the weak PMOS caps its shoot-through. That took the supply current at fast to 38.5 nA.

The delay check against a second deck (tests/test_comparator_bench.py, test_delay_against_ideal_sources) replaces tsense_bias with ideal sources set to the values that the bench measured at tt and 35 °C on the schematic. It gives 76.9 ns against the bench's 75.0 ns.

## Layout

![tsense_comparator](img/tsense_comparator.png)

The cell is 259.2 µm² (signoff run above). The NMOS row holds the output inverter, the two series NMOS of the first inverter, and the matched group MD_0, MCG_0, MD_1, with the common-gate device between the two diode units. The PMOS row holds the output PMOS, the first inverter's PMOS and the 20 µm long limiter ML, which lies along the row. Every port is labelled on Metal2 at a stub that a lead from outside the cell can reach.

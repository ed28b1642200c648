# tsense_core

## Circuit

tsense_core is the sensor's analog core. I_BIAS from tsense_bias flows through the common-gate device of tsense_comparator into the integration capacitor C, whose top plate is vc. Once vc passes the trip point, the comparator output sets the latch of tsense_pulse, and RST closes the reset switch MRS for the pulse width W_p. The TRIM code sets W_p, and so the part of the reset delay that cancels the curvature of I_BIAS.

| instance | contents |
|---|---|
| Xbias | tsense_bias: I_BIAS, the V_REF mix (IREF, VREF) and ISTARVE |
| Xcomparator | tsense_comparator, vc against V_REF |
| Xpulse | tsense_pulse, the level-set latch and the starved chain |
| XC | cap_cmim, 22.3 µm square, 0.75 pF at cap_typ, from vc to VSS |
| MRS | reset switch, 0.15 µm by 0.13 µm, gate RST |
| MRE | discharge of vc while EN is low, the same size, gate enb |
| MEP, MEN | EN inverter giving enb |
| MBP, MBN, MOP, MON | two-stage OSC buffer from RST |

The reset switches are short on purpose, because a long lv NMOS leaks more into vc at ff and 50 °C.

| port | function |
|---|---|
| VDD, VSS | 1.2 V supply and ground. Every figure holds with VDD at its value during calibration. The bias is not supply-compensated, so the reading moves with VDD, and the supply must be held at that value |
| EN | high runs the sensor; low powers the bias down and holds vc discharged |
| TRIM0 to TRIM2 | reset pulse code, a higher code gives a shorter pulse |
| OSC | buffered RST, one rising edge per period |

## Layout

The core is drawn whole by rimtas/layout/core.py on the shared writer. The three drawn cells are placed as instances, the core's own eight transistors are in two rows, and the MIM is drawn by the writer without a guard ring. Bottom to top:

- the core's NMOS row;
- tsense_bias, tsense_comparator and the capacitor side by side;
- tsense_pulse, directly over the bias cell so that ISTARVE runs straight up;
- the core's PMOS row under the n-tap, inside the ptap guard ring.

The comparator is raised to the top of its band, so IBIAS, IREF and its output leave it upward over Metal5. Every port is labelled on Metal2 in the top cell and vc on Metal3.

Switching nets (RST, oscb, OSC, the comparator output, EN, enb and the logic nets inside the pulse generator and comparator) are kept off the high-impedance nets. In the channels a quiet net takes the tracks nearest its pins, a switching net the far side, and a quiet trunk keeps two tracks from a switching one. On the strips beside the rows, quiet spines run nearest the rows and switching ones farthest, so no quiet spine lies between two switching ones. The bias cell's ISTARVE leads upwards to the pulse generator and so needs no spine. `python3 -m rimtas coupling NETLIST` prints the coupling of each high-impedance net from the extracted core and fails above 2 fF. The first floorplan, with ISTARVE on a 91 µm spine between the oscb and enb spines, coupled 23 fF of oscb onto ISTARVE. That alone slowed the oscillator from 379 to 340 kHz at tt, 35 °C and code 6, because every OSC edge kicked the starving reference of the pulse generator.

| net | wiring (fF), first floorplan | from switching nets | wiring (fF), now | from switching nets |
|---|---|---|---|---|
| istarve | 165.2 | 47.5 | 115.0 | 0.69 |
| ibias | 13.5 | 2.73 | 10.9 | 1.66 |
| iref | 123.4 | 53.0 | 25.8 | 0.31 |
| vref | 22.8 | 0.04 | 23.6 | 0.06 |
| vc | 38.2 | 10.7 | 34.6 | 0.29 |

The first floorplan's figures come from signoff's extraction in a working clone on 2026-12-23 between 19:30 and 21:00 UTC, and the present ones from the extraction of `signoff run signoff/tsense.toml` at commit 42e4a88 (2026-12-25, from 09:27 UTC). About 105 fF of the ISTARVE wiring is inside the pulse cell, where the reference-row gate net crosses the whole 177 µm row. Of the 1.66 fF on ibias, 1.36 fF lie inside the comparator, between its input node and the nodes of its first inverter.

The cell box is 184.7 µm by 119.4 µm (22,040 µm²), of which the children and the MIM take about 6,700 µm². The pulse cell's single row sets the width and the bias cell the height, and most of the area right of the capacitor is empty. Turning the bias cell by 90° gave about 14,800 µm² on the first bias cell, but Magic's ext2spice did not finish on that layout, so it is not used.

## Testbenches

Every core bench renders templates/bench_core.sp.j2 and starts the core from a VDD ramp. EN and the TRIM bits that are high are driven from the supply node itself, as logic on the same supply would drive them, except in the start-up bench's EN cycle. The runs use gear integration, reltol 1e-4 and steps of at most 5 ns, or 3 ns at the fast corner, the settings that the convergence study below holds to the reference.

| bench | runs | figures |
|---|---|---|
| supply | 1 µs ramp at 27 °C, the average supply current over the counted periods | idd_ua, power_uw |
| conversion | 20 to 50 °C in 5 °C steps at the corner's TRIM code; mismatch samples at 20, 35 and 50 °C | error_c, resolution_c, rate_sps, fosc_error_pct |
| trim | every code at 20, 35 and 50 °C | null_code, code_distance |
| startup | at 20 and 50 °C, a 1 µs ramp, a 1 µs ramp with EN low for 5 µs once the sensor has settled, and a 1 ms ramp | startup_fosc_error_pct |

The conversion bench's error and resolution come from transient runs, in which ngspice's devices make no noise. The sensor's own noise, mostly the 1/f noise of the subthreshold bias currents, is not averaged by one conversion and adds to every reading and to each calibration point. No figure here includes it, and the project has not measured it.

A run ends by count. f_osc is taken from the first two whole periods after the settling time, which is 4 µs after the end of the ramp or after the rise of EN. Every run carries a measure on each of the three rising edges of OSC, and ngspice's autostop ends the run at the last of them. A run first goes to the settling time plus 3 × 2 of the longest model period over the bench's codes and temperatures (design/fit.toml). A run with an edge there but fewer than three goes again, to the settling time plus 3 × 2 of five times that period, because a mismatch sample at slow and 20 °C has run at 22 % of the model's f_osc. A run with no edge by the first bound is a stopped oscillator, since one at a fifth of the model's f_osc would have shown an edge there. It ends at the first bound because a stopped core still takes steps of at most 5 ns (the ptat_ratio_one fault at slow took about 140 s of CPU for 164 µs). A run that reaches its bound with two edges is measured from them, and the bench says so on its error output and counts it in short_runs. A run with fewer than two edges is a stopped oscillator (f_osc = 0).

The 1 ms ramps cost most per run, because the sensor oscillates through most of the ramp (from about 0.4 V at fast and 50 °C), so they take a largest step of 20 ns from their own study below. Each ramp is held to a 1 µs ramp run at the same step, so that the step's own error in f_osc cancels, and both take f_osc from eight periods, which averages the period jitter of the coarser step.

A run that stops on a time step too small is run again with a shorter largest step, 0.8 and then 0.5 of its own (4 and 2.5 ns for the 5 ns runs), and 16, 10 and then 5 ns for the ramps. The tolerance is never loosened, and a run that still fails ends the bench with its deck named. Each bench prints its CPU seconds as cpu_s, the bench process and its ngspice runs together.

## Time step

`python3 -m rimtas convergence core` runs the conversion bench's deck at 20, 35 and 50 °C at a corner's TRIM code, on the nominal netlist and on mismatch sample 1, at the bench's setting, at half its step and at the reference (gear, reltol 1e-6, 2 ns). Each run measures four periods, so that f_osc from the benches' two periods can be held to it. The bench setting passes where f_osc lies within 0.05 % and the bow within 0.02 °C of the reference, at the bench step and at half of it, and between the two.

| corner | case | code | setting | largest step (ns) | reltol | f_osc 20/35/50 (kHz) | bow (°C) | f_osc from reference (%) | bow from reference (°C) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | nominal | 5 | bench | 5 | 1e-4 | 384.531/453.927/522.886 | -0.0472 | 0.0128 | 0.0007 | 83 |
| tt | nominal | 5 | halved | 2.5 | 1e-4 | 384.595/454.015/522.952 | -0.0523 | 0.0083 | 0.0044 | 123 |
| tt | nominal | 5 | reference | 2 | 1e-6 | 384.581/453.977/522.931 | -0.0479 | 0.0000 | 0.0000 | 268 |
| tt | sample 1 | 5 | bench | 5 | 1e-4 | 428.599/494.130/559.231 | -0.0494 | 0.0197 | 0.0080 | 90 |
| tt | sample 1 | 5 | halved | 2.5 | 1e-4 | 428.662/494.283/559.352 | -0.0634 | 0.0113 | 0.0059 | 128 |
| tt | sample 1 | 5 | reference | 2 | 1e-6 | 428.643/494.227/559.312 | -0.0574 | 0.0000 | 0.0000 | 259 |
| slow | nominal | 2 | bench | 5 | 1e-4 | 187.586/236.000/284.660 | +0.0378 | 0.0109 | 0.0025 | 104 |
| slow | nominal | 2 | halved | 2.5 | 1e-4 | 187.622/236.052/284.718 | +0.0364 | 0.0148 | 0.0010 | 173 |
| slow | nominal | 2 | reference | 2 | 1e-6 | 187.605/236.026/284.676 | +0.0354 | 0.0000 | 0.0000 | 323 |
| slow | sample 1 | 2 | bench | 5 | 1e-4 | 222.071/267.854/313.733 | +0.0157 | 0.0099 | 0.0006 | 107 |
| slow | sample 1 | 2 | halved | 2.5 | 1e-4 | 222.111/267.879/313.786 | +0.0226 | 0.0106 | 0.0063 | 160 |
| slow | sample 1 | 2 | reference | 2 | 1e-6 | 222.093/267.873/313.753 | +0.0163 | 0.0000 | 0.0000 | 257 |
| fast | nominal | 5 | bench | 3 | 1e-4 | 689.714/778.326/867.398 | +0.0388 | 0.0011 | 0.0006 | 96 |
| fast | nominal | 5 | halved | 1.5 | 1e-4 | 689.784/778.354/867.427 | +0.0425 | 0.0091 | 0.0031 | 132 |
| fast | nominal | 5 | reference | 2 | 1e-6 | 689.722/778.328/867.402 | +0.0394 | 0.0000 | 0.0000 | 244 |
| fast | sample 1 | 5 | bench | 3 | 1e-4 | 735.141/816.976/899.649 | +0.0765 | 0.0012 | 0.0006 | 105 |
| fast | sample 1 | 5 | halved | 1.5 | 1e-4 | 735.206/817.113/899.775 | +0.0689 | 0.0170 | 0.0083 | 214 |
| fast | sample 1 | 5 | reference | 2 | 1e-6 | 735.135/816.974/899.660 | +0.0771 | 0.0000 | 0.0000 | 370 |

The rows come from runs on 2026-12-25 at 10:30 UTC (tt) and 10:31 UTC (slow) at commit 1745955 and at 10:38 UTC (fast) at commit 5480794, on the extracted core of commit 42e4a88 with its TRIM codes (build/convergence/core_CORNER.md). Every corner and case passes. The fast corner runs at 3 ns, because on the first bias cell mismatch sample 1, whose I_BIAS was about 40 % high, read its bow 0.028 °C from the reference at 5 ns. In every case the study also held f_osc from two periods within 0.05 % of f_osc from four, so two periods suffice.

The settling time was checked with the conversion decks of the signoff run of 42e4a88 run on to 35 µs, at each corner and at 20 and 50 °C (working decks, 2026-12-25 10:43 UTC, not kept). Every period that starts 3.5 µs or more after the end of the ramp lies within 0.011 % of the last one, and the first counted edge comes at least 4 µs after it.

The 1 ms ramps have their own study, `python3 -m rimtas convergence ramp`, against the start-up row of 1 %. It runs each ramp and its 1 µs reference at the ramps' step of 20 ns and at 10 ns, and the error of f_osc after the ramp must move by under 0.1 % of f_osc when the step is halved.

| corner | code | temperature (°C) | largest step (ns) | f_osc after the 1 ms ramp (kHz) | after the 1 µs ramp (kHz) | error (%) |
|---|---|---|---|---|---|---|
| tt | 4 | 20 | 20 | 322.516 | 322.522 | 0.0018 |
| tt | 4 | 20 | 10 | 323.063 | 323.068 | 0.0014 |
| tt | 4 | 50 | 20 | 459.686 | 459.827 | 0.0307 |
| tt | 4 | 50 | 10 | 461.216 | 461.233 | 0.0036 |
| slow | 5 | 20 | 20 | 137.508 | 137.515 | 0.0052 |
| slow | 5 | 20 | 10 | 137.512 | 137.514 | 0.0015 |
| slow | 5 | 50 | 20 | 248.199 | 248.173 | 0.0105 |
| slow | 5 | 50 | 10 | 248.539 | 248.528 | 0.0045 |
| fast | 5 | 20 | 20 | 639.922 | 639.920 | 0.0003 |
| fast | 5 | 20 | 10 | 640.510 | 640.265 | 0.0383 |
| fast | 5 | 50 | 20 | 825.337 | 824.470 | 0.1052 |
| fast | 5 | 50 | 10 | 828.395 | 827.873 | 0.0630 |

The runs were made on 2026-12-24 at 04:26 (slow) and 04:28 UTC (tt) at commit aeae8fc and at 04:59 UTC (fast) at commit e0cb8b9 (build/convergence/ramp_CORNER.md). Every corner passes, the largest move being 0.042 % at fast and 50 °C. At fast the two ramps at 10 ns stopped on a time step too small and finished at 8 ns (20 °C) and 6 ns (50 °C), while their references ran at 10 ns, so those two errors also hold the small difference between the steps. The study's CPU time was 1,325 s at tt, 1,049 s at slow and 1,971 s at fast.

## Stopped time steps

Some runs stop on "timestep too small", and ngspice names xcore.istarve every time. Runs of the 1 ms ramp at fast and 50 °C stopped this way at steps of 20, 13 and 5 ns, and in the first `.ci/run` of the present benches (a clean clone, 2026-12-24 02:06 UTC) three of the six 1 ms ramps stopped at 5 ns (fast at 20 and 50 °C, tt at 50 °C). We took these decks apart as follows (working runs on 2026-12-24, 01:50 to 04:00 UTC):

- istarve is the first internal node of the flat extracted netlist, and with the first two device lines swapped the same deck passed the instant where it had stopped. The named node is therefore the first row of the matrix, not the node at fault.
- The stops land where the comparator trips or the latch clears. A short deck of mismatch sample 1 at fast, 35 °C and 2.5 ns stops 73 ns after the end of the ramp, while cmp rises by 0.2 V in one step, and it becomes our fastest case.
- In that deck the stopping instant stayed exactly where it was with option itl4=40, klu or gmin=1e-11, and so did a 1 ms ramp with itl4=40 or cshunt=1e-17. A step of 2 or 3 ns instead of 2.5 ns, trap instead of gear, reltol 1e-5 or another rshunt let the short deck pass, while trap at 5 ns still stopped a 1 ms ramp at fast and 20 °C. The step is cut because one instant of the trajectory cannot be passed, not because Newton runs out of iterations, which points at a device model at that bias rather than at the circuit.
- The drain of an off trim leg floats within 23 mV of 0 V. A 100 MΩ pull-up on it let two stopped ramps pass, but with the switches moved under the legs (so that an off leg keeps its drain on vp) a ramp at 100 ns still stopped, so that change was not kept.
- EN and the TRIM bits at 1.2 V from t = 0, ahead of the supply (tests/cases/ramp_fast50_en_before_supply.sp), stopped at 0.707 ms at 20 ns. Driven from the supply, as the benches now do, the same ramp passed at 20 ns.

The cause is not found, and no change to the circuit or the source removed every stop. A retry at a slightly shorter step passes the instant, so the benches retry at 0.8 and then 0.5 of a run's step, and at 16, 10 and 5 ns for the ramps. A retry never loosens the tolerance.

## Results

The tables come from `signoff run signoff/tsense.toml` on the extracted tsense_core of commit 42e4a88 (2026-12-25 from 09:27 UTC, on eight cores, bench logs build/signoff/tsense/spec/BENCH/CORNER/command.log). The TRIM codes are the model's picks of that commit's fit (the model note), and the benches ran at the settings above.

| figure | row | tt | slow | fast |
|---|---|---|---|---|
| TRIM code | | 5 | 2 | 5 |
| idd_ua at 27 °C | ≤ 4 µA | 1.42 | 1.04 | 2.05 |
| power_uw at 27 °C | ≤ 2 µW, stretch | 1.71 | 1.24 | 2.46 |
| error_c | ≤ 0.5 °C | 0.042 | 0.040 | 0.050 |
| resolution_c | ≤ 0.1 °C/LSB | 0.028 | 0.040 | 0.022 |
| rate_sps | ≥ 100 | 127.0 | 127.0 | 127.0 |
| null_code of the sweep | 0 to 7 | 5.48 | 1.72 | 4.34 |
| code_distance | ≤ 1 | 0 | 0 | 1 |
| fosc_error_pct | ≤ 10 % | 1.13 | 0.97 | 1.09 |
| startup_fosc_error_pct | ≤ 1 % | 0.149 | 0.016 | 0.051 |

![f_osc](img/core_fosc.svg)

![error after calibration](img/core_error.svg)

The bow of each code in the trim sweep, in °C:

| corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | −0.979 | −0.671 | −0.412 | −0.259 | −0.106 | −0.047 | +0.050 | +0.118 |
| slow | −0.272 | −0.097 | +0.038 | +0.128 | +0.214 | +0.262 | +0.318 | +0.354 |
| fast | −0.962 | −0.618 | −0.354 | −0.218 | −0.020 | +0.039 | +0.159 | +0.197 |

The bows rise with the code at every corner. The model's code is the sweep's nearest at tt and slow and one above it at fast, where the bows of codes 4 and 5 differ by 0.06 °C.

Over the 30 mismatch samples at tt (code 5), error_c runs from 0.013 to 0.144 °C (sample 7), with a median of 0.062 °C, so error_mc is met. On the eight samples at slow (code 2) that CI runs for error_mc_slow, it runs from 0.021 to 0.124 °C (sample 7), and sample 8 errs 0.061 °C. The first 30 samples at slow run outside CI with `signoff sim signoff/tsense.toml conversion --corner slow --samples 30` (commit 85043d4, 2026-12-25 from 10:14 UTC, runs in build/study/slow30). There error_c runs from 0 to 0.143 °C (sample 21), with a median of 0.040 °C, and f_osc at 20 °C from 146 to 254 kHz against 188 kHz on the nominal netlist. resolution_c stays under 0.045 °C/LSB on every sample.

## CPU time

`.ci/run` on a clean clone of commit aa42caf under `taskset -c 0,1`, with no other run on the machine, took 38 minutes 43 s and 4,579 s of CPU (2026-12-24 from 09:30 to 10:09 UTC). Each bench printed its cpu_s, the bench process and its ngspice runs together, except the pulse and comparator benches, which at that commit counted their ngspice runs alone. The last column gives the totals of the former run, on a clean clone of commit eab16b9 (05:59 to 06:50 UTC, 50 minutes 27 s and 5,960 s of CPU):

| bench | runs per corner | tt | slow | fast | all, aa42caf | all, eab16b9 |
|---|---|---|---|---|---|---|
| supply | 1 | 9 | 11 | 10 | 29 | 30 |
| conversion, corners | 7 | 59 | 66 | 75 | 200 | 207 |
| conversion, 30 samples at tt | 3 each | | | | 850 | 835 |
| trim | 24 | 243 | 283 | 240 | 766 | 733 |
| startup | 8, two of them 1 ms ramps | 461 | 326 | 734 | 1,520 | 1,916 |
| pulse | 24 width decks, 3 starving decks and 3 charge decks | 140 | 144 | 147 | 431 | 1,098 |
| comparator | 3 units at 3 temperatures and a period deck | 76 | 83 | 65 | 223 | 422 |
| bias | 3 | 20 | 20 | 20 | 60 | 85 |

The benches took 4,079 s, against 5,325 s before. pytest took 77 s beside signoff (181 s before), and the faults 222 s of wall time after the benches (269 s before).

Two changes cut the CPU, and neither drops a run that a row reads. The pulse bench's width decks take ISTARVE from a current source at the bias cell's value, which a starving deck reads once per temperature, and they give three short pulses instead of four (pulse note, Deck timing). The comparator bench runs each unit in a deck of its own, which ends at that unit's last edge (comparator note). Their figures moved by under a tenth of each row's limit.

The core benches did not change, yet the start-up bench took 1,520 s against 1,916 s, and the 1 ms ramps 117 to 392 s each against 142 to 476 s. The earlier run shared the machine with other simulations on the other six cores, which slowed each ngspice run by about a fifth; a clean run on all eight cores at commit 6097ac0 (06:52 UTC) had given 4,374 s for the benches. A CPU figure is therefore only comparable with one taken at the same load.

The 1 ms ramps still cost most per run, because the sensor oscillates through most of the ramp, and at reltol 1e-4 the cost is set by the edges, not by the largest step. `python3 -m rimtas convergence ramp --step 40` (07:39 to 07:51 UTC, commit 6097ac0) showed that 40 ns steps do not serve: at tt and 20 °C the ramp finished only at 32 ns and its error moved by 0.308 % against the 20 ns run, over the 0.1 % limit, and at fast and 50 °C it stopped at 40 and 32 ns. At slow it passed and cut the ramps from 115 and 149 s to 77 and 113 s. The ramp at fast and 20 °C took 279 s at 40 ns against 290 s at 20 ns.

At the former fit's code 1 the slow corner's 1 ms ramp at 50 °C stopped on a time step too small at 20 ns in every run and finished on its retry at 16 ns, which cost about 260 s more CPU than one pass. At the present codes (5, 2 and 5) every ramp finished at 20 ns in the run of 74bc2b1 below.

| run | commit | starving_trim in signoff | wall | bench CPU | spec | faults |
|---|---|---|---|---|---|---|
| two-core `.ci/run`, 19:01 UTC | 3154ea2 | yes | 60 min 18 s | 5,169 s | 2,638 s | 964 s |
| two-core `.ci/run`, 20:04 UTC | 4d1cba5 | no | 49 min 24 s | 5,247 s | 2,677 s | 276 s |
| two-core `.ci/run`, 20:54 UTC | 2c94987 | no | 45 min 55 s | 4,776 s | 2,446 s | 295 s |
| two-core `.ci/run`, 2026-12-25 10:49 UTC | 74bc2b1 | no | 87 min 30 s | 9,114 s | 4,721 s | 503 s |

Every run was on a clean clone under `taskset -c 0,1`, with CI=true and an empty HOME. The run of 74bc2b1 is on the present bias cell and adds the eight samples at slow (247 s of CPU). Its benches took 1,802, 852 and 1,169 s for the start-up bench at tt, slow and fast, 535, 479 and 442 s for the trim bench, 1,429 s for the 30 samples at tt and 511 s for the comparator bench. The host ran much slower that day: the comparator bench of the former cell at tt, whose cell and decks did not change, took 138.6 s of CPU on two cores of it (former design point at commit cff1a85, 12:18 UTC), against 76 s in the run of aa42caf and 144 s in the run of 74bc2b1. On the same host a core deck of the present cell takes about 1.3 times the CPU of the former one (trim deck at fast, code 5 and 35 °C: 25.7 s against 19.9 s), because the extracted bias cell has more devices and the run more time points. The trim bench at tt took 218 s, 268 s and 222 s of CPU in them, against 201 s in the run of 0c42e44 at 14:35 UTC that took 40 min 19 s, so the host ran 10 to 30 % slower than then. starving_trim sweeps the trim bench at the three corners one after the other on one core, and its fault run ended 12 minutes after the other faults.

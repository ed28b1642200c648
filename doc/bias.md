# tsense_bias

## Circuit

tsense_bias makes the charging current I_BIAS of the oscillator and the reference V_REF. A subthreshold pair of M1 (one unit) and M2 (eight units) with R1 under M2 and a PMOS mirror forms the PTAT loop, so ΔV_GS drops across R1. In the CTAT loop the follower M4 puts V_GS of M3 across R2, and the MOS capacitor MC on d3 damps that loop. Two PMOS units of the PTAT loop (MNF) feed the diode MND of the sink mirror, three long NMOS units, and eight such units (MNS) sink the PTAT copy at node pb. Two PMOS copies of the CTAT loop (MPS) source I_CTAT there, and the diode MPB carries the difference. MPO mirrors it out of port IBIAS. Four PTAT units and two CTAT units source the V_REF mix out of IREF. That current passes the comparator's diode device and returns through VREF into R3.

The start-up node su is pulled up by leakage of MSP. While su is high, MSI and MSJ pull the mirror gates pp and pc low through MSE. Once both loops conduct, the stack MSA and MSB pulls su to ground. EN low pulls pp, pc and pb to VDD, which also turns MNF off so that the sink mirror carries no current, and opens the NMOS branches of M2, M4 and MNS with the series switches MBP, MBC and MBS in their drains.

| port | function |
|---|---|
| VDD, VSS | 1.2 V supply and ground |
| EN | high runs the bias, low powers it down |
| IBIAS | I_BIAS, sourced into the comparator and C |
| IREF | V_REF mix, sourced into the comparator's diode device |
| VREF | return of the V_REF mix into R3 |
| ISTARVE | two half PMOS units of the CTAT loop (MPT on pc) and one of the PTAT loop (MPU on pp), the starving reference of tsense_pulse |

## Design point

The sizes are in design/tsense.toml. These are the changes from the first hand values, and why they were made:

- The PTAT copy at pb passes a mirror of its own. I_BIAS is the difference of about 3.2·I_PTAT and I_CTAT, so at slow and 20 °C (about 156 nA less 98 nA) the mismatch of the PTAT copy reaches I_BIAS magnified 2.7 times. The first cell took the copy straight from M1 with two NMOS units of 1 µm by 2 µm, and it had PMOS units of 1 µm by 2 µm. On 30 mismatch samples at slow and 20 °C its I_BIAS had a sigma of 51 % of the mean (38 nA), one sample kept 0.9 nA, and in the core mismatch sample 8 ran at 22 % of the nominal f_osc and erred 0.56 °C after calibration. Now MNF (two PMOS units on pp) feeds MND (three NMOS units of 0.5 µm by 10 µm), and MNS (eight such units) sinks the copy. The PTAT pair units are 2 µm by 4 µm, four times the former gate area at the same W/L, and the PMOS units 1 µm by 4 µm. The mirror's drains no longer sit at the same voltages as those of the loop, so the copy is about 3.2·I_PTAT where the unit count gives 2.67, and I_BIAS at slow and 20 °C rose from 41 nA to 58 nA.
- PMOS units of 1 µm by 8 µm gave less spread (11.9 % against 14.2 % at slow and 20 °C), but their gate capacitance slowed the loops so much that the core's first counted period at slow and 20 °C was 0.5 % short. The start-up sense stack MSA and MSB went from 0.5 µm to 1 µm wide for the same reason. With 0.5 µm, I_BIAS of the extracted cell was still 12 % high 4 µs after the ramp at slow and 20 °C, against 0.001 % on the schematic, and su carries 46 fF of wiring there against 19 fF in the first layout. With 1 µm it is 0.11 % high. A stack of 2 µm turned the injection off before the CTAT loop was up in the schematic at fast and 50 °C.
- The V_REF mix went from one PTAT and one CTAT unit to four and two. Near 35 °C, V(g3) falls by about 0.55 %/K and V(r1) rises by about 0.35 %/K. With I_CTAT/I_PTAT near 1.3 the weights 2:1 therefore make V_REF flat at 35 °C. Doubling the mix to 4:2 halves R3, so R3 went from 21 to 8 segments for about 250 mV. That costs 125 nA of supply current at tt, and the comparator's diode device is biased with 250 nA in place of about 100 nA. With 2:1 and 16 segments V_REF is the same.
- The branch switches MBP, MBC and MBS (0.3 µm by 0.13 µm, gate on EN) were added. Without them, EN low holds the drains of M2, M4 and MNS at VDD through the EN switches, and their off current flowed from VDD: 7.4 nA at tt and 24.9 nA at fast and 50 °C (schematic runs of the bench on 2026-12-23 at 05:23 UTC, on the first cell). With the switches it was 0.49 nA and 2.9 nA. The switches cost about 170 µm² of layout.
- The start-up injectors MSI and MSJ went from W = 0.3 µm, L = 2 µm to the minimum of 0.15 µm by 0.13 µm. Because of the halo implant, a long lv NMOS leaks more than a short one. At ff and 50 °C with 0.85 V on the drain, the off current is 1.1 nA at 0.3/2 and 0.1 nA at 0.15/0.13.
- MPT (two devices) and MPU (one), each half a PMOS unit (0.5 µm by 4 µm), have their drains at ISTARVE. They copy two half units of the CTAT loop and one half unit of the PTAT loop into the pulse generator, about 73 nA at tt and 35 °C. The weight was chosen for the slope of W_p (pulse note). Their gates sit on pc and pp, which the EN switches already pull to VDD, so ISTARVE is off while EN is low.

R1 stays at 8 segments, R2 at 14 and MC at two units of 2 µm by 2 µm. A wider M3 would save R2 segments, because its V_GS falls. Its V_GS then has a larger relative slope, which needs a larger PTAT share in V_REF, and a larger corner spread, which leaves less I_BIAS at the slow corner where V_GS of M3 is largest. The resistors add up to 30 segments of 40 µm (32 with the dummies), where the first point had 41.

## Testbench

`python3 -m rimtas bench bias` runs three decks (templates/bench_bias_start.sp.j2), one at each of 20, 35 and 50 °C, with at most three ngspice runs at once. Every instance of the cell starts from a VDD ramp or an EN edge. IBIAS is held at 0.3 V, near V_C while C charges, and IREF feeds VREF through a diode-connected sg13_lv_nmos of 1 µm by 2 µm as a stand-in for the comparator. Gear integration is used because the trapezoidal rule left a ±56 nA ringing in the IBIAS ammeter after the EN edge. The decks also run at reltol 1e-4 with rshunt 1e14. At the default reltol, ngspice stopped with a time step too small on node se during the 1 µs ramp at slow and 50 °C on the extracted netlist, and without rshunt the IREF node, which floats while EN is low, stopped it at the EN edge at tt and 50 °C. 1e14 Ω adds about 0.01 pA per node, three decades below the smallest leakage that the bench reports.

- The settled values are the mean over 1.2 to 1.3 ms after a 1 µs ramp. I_PTAT and I_CTAT are the currents into copies of the cell's own R1 and R2 strings, which are traced in the netlist from r1 and g3 to VSS and driven with V(r1) and V(g3).
- The start cases are a 1 µs ramp, a 1 ms ramp, and EN rising 100 µs after a 1 µs ramp. Each is read as the mean over the last 10 µs of the 200 µs after its event, at 20 and 50 °C, against the settled mean of the same instance over 1.2 to 1.3 ms.
- The leakage is read at 50 °C in a copy of the netlist where every device that is off while the loops run (an NMOS with its gate on su, a PMOS with its gate on EN) and has a terminal on pp, ng, pb or pc gets a 0 V ammeter in series with that terminal. The devices are found by connection because extraction renumbers them. leak_max_na is the larger of the sums into the PTAT loop (pp and ng) and into pb. The sum into pc is recorded as leak_ctat_na.
- The same copy gets a 2 nA step into d3 at 0.8 ms, and ctat_overshoot_pct records the overshoot of V(g3).
- The ratio-one copy is rendered from the design point with pair_ratio = 1 and runs at 50 °C.
- The power-down current idd_off_na is the mean supply current of the EN unit over the 50 µs before EN rises, at 20 and 50 °C.

Under signoff the decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Outside it, `--corner` and `--schematic` (or `--netlist`) select the corner and netlist, and the run folder is build/bench/bias/CORNER/KIND (schematic, extracted or given).

## Results

The tables below come from `signoff run signoff/tsense.toml` on the extracted tsense_bias of commit 42e4a88, run on eight cores from 2026-12-25 09:27 UTC (the bias bench ran at 09:40 UTC, logs build/signoff/tsense/spec/bias/CORNER/command.log).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| startup_worst_pct | ≥ 95 % | 100.0 | 100.0 | 100.0 |
| ibias_min_na | ≥ 30 nA | 104.9 | 58.3 | 178.2 |
| leak_max_na | ≤ 1 nA | 0.012 | 0.0015 | 0.126 |
| ratio_one_ibias_na | ≤ 1 nA | 0.0056 | 0.0010 | 0.053 |
| ratio_one_iptat_na | | 13.7 | 9.9 | 20.5 |
| startup_time_us | | 0.10 | 0.11 | 0.03 |
| ctat_overshoot_pct | | 0.01 | 0.0 | 0.02 |
| idd_na_35 | | 1078 | 875 | 1422 |
| idd_off_na_50 | | 0.56 | 0.13 | 3.00 |

The start-up time is counted from the end of each ramp or the EN edge, so a negative value would mean that I_BIAS passed 90 % before VDD reached 1.2 V. The supply current of the cell includes I_BIAS, the V_REF mix, ISTARVE and the feed of the sink mirror.

| corner | T (°C) | I_PTAT (nA) | I_CTAT (nA) | I_BIAS (nA) | V_REF (mV) | I_REF (nA) | ISTARVE (nA) |
|---|---|---|---|---|---|---|---|
| tt | 20 | 65.1 | 101.4 | 104.9 | 246.7 | 233.7 | 74.1 |
| tt | 35 | 71.1 | 97.1 | 128.0 | 246.3 | 241.6 | 73.2 |
| tt | 50 | 77.6 | 91.9 | 153.2 | 245.7 | 249.4 | 71.9 |
| slow | 20 | 50.4 | 98.2 | 58.3 | 264.1 | 200.2 | 64.1 |
| slow | 35 | 55.1 | 95.5 | 75.6 | 263.7 | 207.0 | 63.8 |
| slow | 50 | 60.1 | 92.2 | 94.4 | 263.2 | 213.9 | 63.4 |
| fast | 20 | 89.5 | 109.6 | 178.2 | 231.7 | 292.4 | 94.1 |
| fast | 35 | 97.8 | 102.6 | 210.9 | 231.3 | 302.2 | 91.9 |
| fast | 50 | 106.8 | 94.0 | 247.0 | 230.6 | 311.9 | 89.0 |

I_BIAS is 3.10 to 3.22 times I_PTAT less I_CTAT over the corners and temperatures, and 115 nA at 27 °C and tt from the fit below. V_REF moves by up to 1.1 mV over 20 to 50 °C, with a slope of about −35 µV/K at tt, so a slightly larger PTAT share would flatten it further. Its level follows V_GS of M3 over the corners (231 to 264 mV).

With a ratio of 1 the PTAT loop still carries 10 to 21 nA while su stays near ground, so the start-up is off. M2 has its drain well above that of M1, and DIBL of M2 and the channel-length modulation of MP1 then act as an effective ratio above 1. I_BIAS still clamps, because the PTAT sink at pb stays below I_CTAT, and what is left (0.053 nA at fast) is the conduction of MPB and MPO while MPS is in triode.

## Mismatch

No row of the bias bench is judged on mismatch samples. The rows that see the spread are error_mc at tt and error_mc_slow at slow, on the core (core note, Results). To size the mirrors we ran one instance of the schematic cell, loaded as in the bias bench (IBIAS at 0.3 V, IREF through a 1 µm by 2 µm diode) and started from a 1 µs ramp, on 30 seeds (working decks on 2026-12-25 between 07:35 and 10:20 UTC, not kept). With the first cell this deck gave the same mean, sigma and least value of I_BIAS at 20 °C as `signoff sim signoff/tsense.toml bias --corner slow --schematic --samples 30`. The subsets switch the mismatch of the other instances off (mm_ok = 0).

| cell | corner, T | mean of I_BIAS (nA) | sigma | least (nA) | greatest (nA) |
|---|---|---|---|---|---|
| first | slow, 20 °C | 38.1 | 51 % | 0.9 | 84.6 |
| present | slow, 20 °C | 56.7 | 14.2 % | 40.7 | 70.9 |
| present | tt, 20 °C | 102.7 | 9.7 % | 82.1 | 120.9 |
| present | tt, 35 °C | 125.6 | 8.0 % | 104.4 | 144.6 |

| draws switched on, slow and 20 °C | sigma, first cell | sigma, present cell |
|---|---|---|
| PTAT pair and the PTAT copy (M1, M2, MNS, and MNF and MND now) | 39.8 % | 10.8 % |
| PMOS mirrors (MP1 to MP4, MPS, MPB, MPO) | 18.3 % | 7.5 % |
| R1, R2, M3 and M4 | 2.9 % | 2.1 % |

At slow and 20 °C the present cell keeps I_BIAS 2.5 sigma below its mean at 36.5 nA, above the 30 nA that the plan asks of a sample there. Calibration removes the offset and gain of each sample, but I_BIAS also sets the compression of the reset delay, so the curvature null of a corner holds less well on a sample whose current is far from the nominal one.

## Layout

The cell is 3467.7 µm² (signoff figure tsense_bias.area_um2 of the run above), against 2219.7 µm² for the first cell. The resistor array of 32 rhigh strips sits in the middle, with the R1, R2 and R3 segments interleaved and one dummy strip at each end. The PTAT pair is one common-centroid row with a dummy at each end, at the bottom, and the long units of the sink mirror lie flat in the rows between it and the array. The PMOS devices share one n-well above the array, with the starving copies MPT and MPU in their rows and MPO last, in the top row, so that the IBIAS lead that the core takes upwards does not pass the EN switches. The layout writer drops any floorplan whose lowest PMOS row lies more than 19 µm under the n-tap (LU.a allows 20 µm). Metal3 channels run between the rows, and Metal4 spines in a strip on each side of the array join them. IBIAS, IREF, VREF and ISTARVE are routed as quiet nets and EN as a noisy one. A ptap ring on VSS surrounds the cell.

![tsense_bias](img/tsense_bias.png)

The picture is written by `python3 -m rimtas picture` from build/gds/tsense_bias.gds.

## Stability

The bench shows no oscillation at any corner (the peak-to-peak of I_BIAS over the settled window is under 1e-4 %). After the 2 nA step into d3, the overshoot of V(g3) on the extracted netlist is at most 0.02 % (fast corner). The first cell, with PMOS units of half the present gate area on pc, overshot by up to 3.2 % (slow corner).

To check what MC does, we ran a one-off deck (not kept in the repository) on 2026-12-23, on the schematic of the design point before the V_REF mix was doubled. Its CTAT loop differs only by one MRC gate less on pc. The deck starts one instance from a 1 µs ramp, steps 2 nA into d3 at 300 µs and uses 20 ns time steps, at each corner and at 20 and 50 °C. The overshoot of V(g3) was 0 to 3 % with MC as drawn, 0 to 2 % with an ideal 100 fF, 5 to 12 % with one MC unit and 7 to 15 % with no MC. At these sizes the loop does not oscillate without MC, but it has less damping. The two units keep it near the ideal capacitor at every corner. Four units brought the extracted overshoot at slow from 11 % to 8 % in a coarser version of the bench step, which was not worth 8 µm² more.

## Curvature of I_BIAS

We fit I_BIAS(T) = I_35·(1 + K_B1·ΔT + K_B2·ΔT²) with ΔT = T − 35 °C through the three settled points of the table at each corner. The bow is the distance at 35 °C between I_BIAS and the line through 20 and 50 °C, divided by the slope of that line.

| corner | I_35 (nA) | K_B1 (%/K) | second-order coefficient (pA/K²) | K_B2 (ppm/K²) | bow (°C) |
|---|---|---|---|---|---|
| tt | 128.0 | 1.26 | 4.7 | 37 | 0.65 |
| slow | 75.6 | 1.59 | 3.4 | 45 | 0.64 |
| fast | 210.9 | 1.09 | 7.4 | 35 | 0.72 |

At tt the bow is 1.05 nA against a slope of 1.61 nA/K, which gives 0.65 °C. The bow is 0.64 to 0.72 °C over the corners, well above the 0.43 to 0.48 °C that the plan estimated from equations 2 to 4. I_PTAT alone bows by 0.53 °C at tt (0.22 nA at 35 °C against 0.42 nA/K), close to the 0.52 °C of the plan's PSP probe of the PTAT core. The rest comes from I_CTAT, which lies 0.42 nA above its own line at 35 °C. Subtracting it adds to the upward bend of I_BIAS, and the PTAT copy weighs about 3.2 in place of 2, which adds more. The curvature has the sign that the reset delay cancels, but there is about 1.4 times more of it than the plan assumed, so the null pulse width and the trim range of tsense_pulse must be set from these values. Note also that the bow of I_BIAS alone is above the 0.5 °C error limit, so the error row may well catch the starving_widened fault.

# tsense_pulse

## Circuit

tsense_pulse makes the reset pulse of the oscillator. A latch of three NAND gates is set by level: while IN (the comparator output) is high and the chain has recovered (ready high), sn is low and q is set. q drives the output buffer at RST, which closes the reset switch of C, and starts a chain of current-starved inverters. The end of the chain pulls ready low, which clears q. The pulse width W_p is therefore the delay of the chain, whatever IN does after the set (finding 4), and a V_C left above V_REF fires the cell again as soon as the chain has recovered (finding 10).

The chain has three starved stages and a restoring stage:

- stage A (n1) is starved on its falling edge by MAS on the line vn, stage B (n2) on its rising edge by MBS on vp, and stage C (n3) on its falling edge by MCS on vn. Each node carries a 0.9 µm by 0.9 µm NMOS capacitor.
- stage D (n4) is limited by four units on vp, so its edge is about four times faster, and the 1 µm long inverter MEP/MEN makes ready. Every gate that sees a starved edge is limited in this way, so no stage conducts more than a few times the starving current while its input crosses the middle.
- MDN, 0.15 µm by 8 µm, pulls n4 down when the chain recovers. It makes the recovery about 10 ns long, so a held input gives a train of pulses instead of sub-nanosecond glitches on RST.

The starving current comes in at ISTARVE from tsense_bias, which copies one half unit of its CTAT loop and one half unit of its PTAT loop into it (about 43 nA at tt and 35 °C). It is not a copy of V_REF/R3, whose slope of +0.23 %/K would make about half the pulse act like a 1/I_BIAS delay (finding 3). A resistor reference of its own would need several megohms of rhigh, more area than all of tsense_bias, so the PTAT and CTAT loops that the bias cell already has were used. ISTARVE flows into 20 diode units MR. The base leg (5 units) and the trim legs (1, 2 and 4 units, each behind a switch on TRIM0 to TRIM2) are mirrors of MR with the same 0.3 µm by 2 µm geometry, so the ratio holds at every corner. Their sum sets the PMOS line vp through MPL, and MPN and MNL copy it to the NMOS line vn. The starving current is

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

A gear run that stops on a time step too small, which happens now and then on the fast edges of the held input, is rerun once with trapezoidal integration, and the bench says so on its error output.

## Budget of the rows

- Span: codes 1 to 6 must bracket the null of every corner, each code's bow computed with its own W_p(T). The null codes are kept at least one code from either end, so that mismatch can move them without leaving the range.
- Step: after calibration at 20 and 50 °C the error of a quadratic is largest at 35 °C and equals the bow, so one code step changes the error by the difference of neighbouring bows. We give 0.15 °C of the 0.5 °C error row to the trim, half a step, so the step around the null is held to 0.3 °C. The count quantisation (the resolution row, 0.1 °C) and mismatch take the rest.
- Slope: with the comparator and bias figures of tt at 35 °C and the W_p of the codes, a change of 0.05 %/K in the slope of W_p moves the null by about 1.1 codes, so half a code is about 0.023 %/K. The row is held at 0.025 %/K.
- Current: 150 nA at one pulse per 2.5 µs, every code.

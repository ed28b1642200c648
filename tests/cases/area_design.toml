# A fixed copy of design/tsense.toml for the area tests, so that the hand count of
# tsense_comparator does not move when the design point is resized.

# tsense_bias was sized with the bias bench at tt, slow and fast; the bias note
# gives the reasons and the measured weights. The DIBL of the lv NMOS at
# L = 2 um makes each MNS unit sink more than the M1 current, so R1 is 8
# segments. PTAT and CTAT units in V_REF at 2:1 make it flat at 35 degC with R2
# of 14 segments, and the mix is doubled to 4:2 so that R3 needs 8 segments.

[tsense_bias]
pair_ratio = 8          # M2 units to M1 units
iref_ptat_units = 4     # PMOS units of the PTAT loop into the V_REF branch (was 1)
iref_ctat_units = 2     # PMOS units of the CTAT loop into the V_REF branch (was 1)
sink_feed_units = 2     # PMOS units of the PTAT loop into the sink mirror's diode
sink_diode_units = 3    # NMOS units of the sink mirror's diode
subtract_ptat_units = 8 # NMOS units of the sink mirror that sink the PTAT copy
subtract_ctat_units = 2 # PMOS units of the CTAT loop that source into the node
starve_ctat_units = 2   # PMOS units of the CTAT loop into ISTARVE, the pulse generator's reference
starve_ptat_units = 1   # PMOS units of the PTAT loop into ISTARVE

# Resistors are strings of equal rhigh segments.
[tsense_bias.resistor]
w = 0.5
segment_l = 40.0
r1_segments = 8         # was 6
r2_segments = 14
r3_segments = 8         # was 21
dummies = 1             # dummy segments at each end of the array

# Transistors: w and l in um, units is the count of unit devices.
[tsense_bias.device.nunit]    # PTAT pair unit, also the PTAT sink copies
type = "nmos"
w = 1.0
l = 2.0

[tsense_bias.device.nsink]    # PTAT sink mirror unit
type = "nmos"
w = 0.5
l = 10.0

[tsense_bias.device.punit]    # mirror unit, 50 nA at the operating point
type = "pmos"
w = 1.0
l = 2.0

[tsense_bias.device.m3]       # CTAT reference device
type = "nmos"
w = 2.0
l = 2.0

[tsense_bias.device.m4]       # follower that puts V_GS of M3 across R2
type = "nmos"
w = 1.0
l = 1.0

[tsense_bias.device.ccomp]    # MOS capacitor on the CTAT loop's high-impedance node
type = "nmos"
w = 2.0
l = 2.0
units = 2

[tsense_bias.device.starve_unit]  # half a mirror unit; two CTAT and one PTAT give ISTARVE near 67 nA
type = "pmos"
w = 0.5
l = 2.0

[tsense_bias.device.su_pullup]  # start-up sense pull-up, leakage only
type = "pmos"
w = 2.0
l = 0.13

[tsense_bias.device.su_sense]   # start-up sense stack, one device per loop
type = "nmos"
w = 0.5
l = 1.0

[tsense_bias.device.su_inject]  # start-up injection into each PMOS mirror gate
type = "nmos"
w = 0.15
l = 0.13
# Minimum length on purpose: the halo of the lv NMOS makes a long device leak
# more, 1.1 nA at W = 0.3, L = 2 against 0.1 nA here at ff and 50 degC.

[tsense_bias.device.su_enable]  # start-up enable, in series with the injection devices
type = "nmos"
w = 0.3
l = 1.0

[tsense_bias.device.en_switch]  # EN-low pull-ups of the PMOS mirror gates
type = "pmos"
w = 0.3
l = 1.0

[tsense_bias.device.branch_switch]  # EN-high series switches in the drains of M2, M4 and MNS
type = "nmos"
w = 0.3
l = 0.13

# Common-gate device MCG at V_C against the diode MD at V_REF. MCG carries
# I_BIAS and MD the V_REF mix, about 112 and 245 nA at tt and 35 degC, so one
# unit against two puts the trip point near V_REF at 35 degC.
[tsense_comparator]
common_gate_units = 1
diode_units = 2
first_n_stack = 2       # series NMOS of the first inverter, whose input sits at V_C until the trip

[tsense_comparator.device.unit]
type = "nmos"
w = 1.0
l = 2.0

[tsense_comparator.device.limit]    # caps the first inverter's shoot-through near 100 nA
type = "pmos"
w = 0.15
l = 20.0

[tsense_comparator.device.first_p]
type = "pmos"
w = 0.3
l = 0.13

[tsense_comparator.device.first_n]
type = "nmos"
w = 0.15
l = 0.13

[tsense_comparator.device.out_p]    # weak on purpose: the inverter switches near the NMOS threshold on the slow rise of x, and this PMOS caps its shoot-through
type = "pmos"
w = 0.15
l = 4.0

[tsense_comparator.device.out_n]
type = "nmos"
w = 0.3
l = 0.13

# The starving line carries I_STARVE/reference_units per leg unit, times
# base_units plus the code, so a higher TRIM code shortens the pulse.
[tsense_pulse]
reference_units = 14
base_units = 4
restore_units = 4       # the restoring stage runs at four times the stage current

[tsense_pulse.device.leg]      # long, so that the diode units run saturated like the legs
type = "nmos"
w = 0.15
l = 6.0

[tsense_pulse.device.trim_switch]
type = "nmos"
w = 0.3
l = 0.13

[tsense_pulse.device.line_p]
type = "pmos"
w = 0.5
l = 4.0

[tsense_pulse.device.line_n]
type = "nmos"
w = 0.5
l = 4.0

[tsense_pulse.device.stage_p]
type = "pmos"
w = 0.3
l = 0.13

[tsense_pulse.device.stage_n]
type = "nmos"
w = 0.15
l = 0.13


[tsense_pulse.device.recover_n]   # weak on purpose: the chain recovers in about 10 ns, so a held input fires a train, not a glitch
type = "nmos"
w = 0.15
l = 8.0

[tsense_pulse.device.gate_p]
type = "pmos"
w = 0.3
l = 0.13

[tsense_pulse.device.gate_n]
type = "nmos"
w = 0.3
l = 0.13

[tsense_pulse.device.slow_p]    # long channel, because its input edge is slow
type = "pmos"
w = 0.3
l = 4.0

[tsense_pulse.device.slow_n]
type = "nmos"
w = 0.15
l = 4.0

[tsense_pulse.device.drive_p]
type = "pmos"
w = 0.6
l = 0.13

[tsense_pulse.device.drive_n]
type = "nmos"
w = 0.3
l = 0.13

# C is a cap_cmim square, 0.75 pF at cap_typ. The reset switches are short on
# purpose, since a long lv NMOS leaks more into V_C at ff and 50 degC.
[tsense_core]
cap_side = 22.3         # um

# TRIM code of each corner, read by the conversion, supply and start-up
# benches. Until the model predicts them, each is the code nearest the null
# of the brute-force trim sweep (python3 -m rimtas bench trim), or the code of
# the least bow where a corner has no null. The sweep ran on tsense_core with
# the extracted bias, comparator and pulse cells, because the schematic core
# has neither junction nor wiring capacitance and its logic edges are too fast
# for the benches' time steps: it gave spurious OSC edges at every corner.
[tsense_core.trim]
tt = 6                  # null at code 5.67
slow = 1                # no null, every code bows between +0.09 and +0.51 degC
fast = 5                # null at code 5.47

[tsense_core.device.reset]      # discharges C during the pulse, and while EN is low
type = "nmos"
w = 0.15
l = 0.13

[tsense_core.device.inv_p]
type = "pmos"
w = 0.3
l = 0.13

[tsense_core.device.inv_n]
type = "nmos"
w = 0.15
l = 0.13

[tsense_core.device.drive_p]    # OSC driver
type = "pmos"
w = 0.6
l = 0.13

[tsense_core.device.drive_n]
type = "nmos"
w = 0.3
l = 0.13

# The counter's window and the cycles that a conversion adds to it. The
# counter's RTL reads the same two numbers.
[counter]
window_cycles = 256     # N_win, REFCLK cycles of 32.768 kHz
overhead_cycles = 2

* tsense_pulse starving current from tsense_bias at {{ temp }} degC, corner {{ corner }}
.include "{{ header }}"
.include "{{ netlist }}"
.include "{{ bias_netlist }}"

vdd vdd 0 pwl 0 0 {{ ramp }} {vdd}
vin in 0 0

* BIAS
xbias vdd 0 vdd ibias iref vref istarve tsense_bias
vib ibias 0 {{ ibias_voltage }}
xdiode iref iref vref 0 sg13_lv_nmos {{ diode }}
vis istarve istarve_dut 0

* PULSE GENERATOR
vdp vddp vdd 0
{%- for bit in range(3) %}
vtrim{{ bit }} trim{{ bit }} 0 0
{%- endfor %}
xdut vddp 0 in istarve_dut trim0 trim1 trim2 rst tsense_pulse
xswitch vc rst 0 0 sg13_lv_nmos {{ switch }}
vvc vc 0 0.1

.control
set num_threads=1
option temp={{ temp }} method={{ numerics.method }} reltol={{ '%g'|format(numerics.reltol) }} rshunt=1e12
tran {{ '%.6g'|format(numerics.step) }} {{ '%.6g'|format(stop) }} 0 {{ '%.6g'|format(numerics.step) }}
meas tran istarve avg i(vis) from={{ '%.6g'|format(stop - window) }} to={{ '%.6g'|format(stop) }}
.endc
.end

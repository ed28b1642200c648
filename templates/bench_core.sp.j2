* tsense_core {{ title }} at {{ temp }} degC, corner {{ corner }}
.include "{{ header }}"
.include "{{ netlist }}"

* EN and the TRIM bits are driven from logic on the same supply, so they follow the ramp.
vdd vdd 0 pwl 0 0 {{ ramp }} {vdd}
{%- if en_low is none %}
ven en vdd 0
{%- else %}
ven en 0 pwl 0 0 {{ ramp }} {vdd} {{ en_low }} {vdd} {{ '%.6g'|format(en_low + en_edge) }} 0 {{ en_high }} 0 {{ '%.6g'|format(en_high + en_edge) }} {vdd}
{%- endif %}
{%- for bit in bits %}
vtrim{{ loop.index0 }} trim{{ loop.index0 }} {{ 'vdd' if bit else 0 }} 0
{%- endfor %}
xcore vdd 0 en trim0 trim1 trim2 osc tsense_core
cload osc 0 {{ load }}

* The run ends at the last of these edges.
{%- for index in range(1, edges + 1) %}
.meas tran {{ edge_name }}{{ index }} when v(osc)={{ '%.6g'|format(level) }} rise={{ index }} from={{ '%.6g'|format(start) }}
{%- endfor %}

.control
set num_threads=1
save v(osc) i(vdd)
option temp={{ temp }} {{ options }} autostop
tran {{ step }} {{ '%.6g'|format(stop) }} 0 {{ max_step }}
wrdata wave.txt v(osc) i(vdd)
let points = length(time)
print points
.endc
.end

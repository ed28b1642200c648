* tsense_pulse at {{ temp }} degC, corner {{ corner }}, codes {{ codes|join(" ") }}
.include "{{ header }}"
.include "{{ netlist }}"
.include "{{ bias_netlist }}"

vdd vdd 0 pwl 0 0 {{ ramp }} {vdd}

* BIAS
* ISTARVE of tsense_bias flows into a stand-in of the cell's reference diode,
* and an ideal copy of it feeds each code. The copies keep the eight cells'
* switching off the bias loops, which would otherwise see it eight times.
xbias vdd 0 vdd ibias iref vref istarve tsense_bias
vib ibias 0 {{ ibias_voltage }}
xdiode iref iref vref 0 sg13_lv_nmos {{ diode }}
vsense istarve starve 0
{%- for unit in range(reference_units) %}
xstarve{{ unit }} starve starve 0 0 sg13_lv_nmos {{ leg }}
{%- endfor %}
vin in 0 pwl 0 0{% for start in pulses %} {{ '%.6g'|format(start) }} 0 {{ '%.6g'|format(start + edge) }} {vdd} {{ '%.6g'|format(start + edge + width) }} {vdd} {{ '%.6g'|format(start + 2 * edge + width) }} 0{% endfor %} {{ '%.6g'|format(held) }} 0 {{ '%.6g'|format(held + edge) }} {vdd}
{%- for code in codes %}

* CODE {{ code }}
fis_{{ code }} vdd istarve_{{ code }} vsense 1
vdp_{{ code }} vddp_{{ code }} vdd 0
{%- for bit in range(3) %}
vtrim{{ bit }}_{{ code }} trim{{ bit }}_{{ code }} 0 {{ '{vdd}' if (code // 2 ** bit) % 2 else 0 }}
{%- endfor %}
xdut_{{ code }} vddp_{{ code }} 0 in istarve_{{ code }} trim0_{{ code }} trim1_{{ code }} trim2_{{ code }} rst_{{ code }} tsense_pulse
xswitch_{{ code }} vc_{{ code }} rst_{{ code }} 0 0 sg13_lv_nmos {{ switch }}
vvc_{{ code }} vc_{{ code }} 0 0.1
{%- endfor %}

.control
set num_threads=1
option temp={{ temp }} method=gear reltol=1e-4 rshunt=1e12
tran {{ step }} {{ stop }} 0 {{ step }}
let half = {vdd}/2
{%- for code in codes %}
meas tran rs_{{ code }} when v(rst_{{ code }})=half rise=1 from={{ '%.6g'|format(pulses[0] - edge) }}
meas tran fs_{{ code }} when v(rst_{{ code }})=half fall=1 from={{ '%.6g'|format(pulses[0] - edge) }}
meas tran tin_{{ code }} when v(in)=half rise=1 from={{ '%.6g'|format(pulses[0] - edge) }}
meas tran idd_{{ code }} avg i(vdp_{{ code }}) from={{ '%.6g'|format(pulses[1]) }} to={{ '%.6g'|format(pulses[-1]) }}
meas tran is_{{ code }} avg i(vsense) from={{ '%.6g'|format(pulses[0] - 1e-6) }} to={{ '%.6g'|format(pulses[0]) }}
meas tran rh1_{{ code }} when v(rst_{{ code }})=half rise=1 from={{ '%.6g'|format(held) }}
meas tran fh1_{{ code }} when v(rst_{{ code }})=half fall=1 from={{ '%.6g'|format(held) }}
meas tran rh2_{{ code }} when v(rst_{{ code }})=half rise=2 from={{ '%.6g'|format(held) }}
meas tran rh3_{{ code }} when v(rst_{{ code }})=half rise=3 from={{ '%.6g'|format(held) }}
{%- endfor %}
.endc
.end

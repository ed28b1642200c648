* tsense_pulse code {{ code }} at {{ temp }} degC, corner {{ corner }}
.include "{{ header }}"
.include "{{ netlist }}"

vdd vdd 0 pwl 0 0 {{ ramp }} {vdd}
vin in 0 pwl 0 0{% for start in pulses %} {{ '%.6g'|format(start) }} 0 {{ '%.6g'|format(start + edge) }} {vdd} {{ '%.6g'|format(start + edge + width) }} {vdd} {{ '%.6g'|format(start + 2 * edge + width) }} 0{% endfor %}{% if held %} {{ '%.6g'|format(held) }} 0 {{ '%.6g'|format(held + edge) }} {vdd}{% endif %}

* STARVING CURRENT
* A source at the ISTARVE that the bias cell gives this cell at this
* temperature, from the starving deck. The bias cell's devices took about
* half of each deck's time, and W_p moved by under 0.02 % without them.
iis vdd istarve {{ '%.7g'|format(istarve) }}
vis istarve istarve_dut 0

* PULSE GENERATOR
vdp vddp vdd 0
{%- for bit in range(3) %}
vtrim{{ bit }} trim{{ bit }} 0 {{ '{vdd}' if (code // 2 ** bit) % 2 else 0 }}
{%- endfor %}
xdut vddp 0 in istarve_dut trim0 trim1 trim2 rst tsense_pulse
xswitch vc rst 0 0 sg13_lv_nmos {{ switch }}
vvc vc 0 0.1
{%- for node, farads in wiring.items() %}
cwire_{{ node }} {{ node }} 0 {{ '%.6g'|format(farads) }}
{%- endfor %}

{%- if held %}
* The run ends at this rise, the third of the held input, by autostop. It is
* printed to six digits only, so the figures come from the measures below.
.meas tran stop_rise when v(rst)={vdd/2} rise=3 from={{ '%.6g'|format(held) }}
{%- else %}
* The run ends by autostop once the last pulse has ended.
.meas tran stop_fall when v(rst)={vdd/2} fall=1 from={{ '%.6g'|format(pulses[-1] - edge) }}
{%- endif %}

.control
set num_threads=1
option temp={{ temp }} method={{ numerics.method }} reltol={{ '%g'|format(numerics.reltol) }} rshunt=1e12 autostop
tran {{ '%.6g'|format(numerics.step) }} {{ '%.6g'|format(stop) }} 0 {{ '%.6g'|format(numerics.step) }}
let half = {vdd}/2
meas tran rs when v(rst)=half rise=1 from={{ '%.6g'|format(pulses[-1] - edge) }}
meas tran fs when v(rst)=half fall=1 from={{ '%.6g'|format(pulses[-1] - edge) }}
meas tran tin when v(in)=half rise=1 from={{ '%.6g'|format(pulses[-1] - edge) }}
meas tran istarve avg i(vis) from={{ '%.6g'|format(pulses[0] - 1e-6) }} to={{ '%.6g'|format(pulses[0]) }}
{%- if held %}
meas tran idd avg i(vdp) from={{ '%.6g'|format(pulses[1]) }} to={{ '%.6g'|format(held) }}
meas tran rh1 when v(rst)=half rise=1 from={{ '%.6g'|format(held) }}
meas tran fh1 when v(rst)=half fall=1 from={{ '%.6g'|format(held) }}
meas tran rh2 when v(rst)=half rise=2 from={{ '%.6g'|format(held) }}
meas tran rh3 when v(rst)=half rise=3 from={{ '%.6g'|format(held) }}
{%- else %}
meas tran rp when v(rst)=half rise=1 from={{ '%.6g'|format(pulses[-2] - edge) }}
meas tran fp when v(rst)=half fall=1 from={{ '%.6g'|format(pulses[-2] - edge) }}
{%- endif %}
.endc
.end

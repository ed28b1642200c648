* tsense_bias start-up and operating point at {{ temp }} degC, corner {{ corner }}
.include "{{ header }}"
.include "{{ netlist }}"
{%- for path in extra_netlists %}
.include "{{ path }}"
{%- endfor %}

* OUTPUT LOADS
vibias ibias_bus 0 {{ ibias_voltage }}
{%- for unit in units %}
{%- set n = unit.name %}

* {{ unit.title|upper }}
vdd_{{ n }} vdd_{{ n }} 0 pwl 0 0 {{ unit.ramp }} {vdd}
{%- if unit.en_at is not none %}
ven_{{ n }} en_{{ n }} 0 pwl 0 0 {{ unit.en_at }} 0 {{ '%.6g'|format(unit.en_at + en_edge) }} {vdd}
{%- else %}
ven_{{ n }} en_{{ n }} vdd_{{ n }} 0
{%- endif %}
vib_{{ n }} ibias_{{ n }} ibias_bus 0
vir_{{ n }} iref_{{ n }} diode_{{ n }} 0
xdiode_{{ n }} diode_{{ n }} diode_{{ n }} vref_{{ n }} 0 sg13_lv_nmos {{ diode }}
vis_{{ n }} istarve_{{ n }} starve_{{ n }} 0
xstarve_{{ n }} starve_{{ n }} starve_{{ n }} 0 0 sg13_lv_nmos {{ diode }}
x{{ n }} vdd_{{ n }} 0 en_{{ n }} ibias_{{ n }} iref_{{ n }} vref_{{ n }} istarve_{{ n }} {{ unit.cell }}
{%- for replica in unit.replicas %}
b{{ replica.name }} {{ replica.name }}_top 0 v=v(x{{ n }}.{{ replica.net }})
v{{ replica.name }} {{ replica.name }}_top {{ replica.name }}_0 0
{%- for line in replica.lines %}
{{ line }}
{%- endfor %}
{%- endfor %}
{%- endfor %}

.control
set num_threads=1
option temp={{ temp }} method=gear reltol=1e-4 rshunt=1e12
tran {{ step }} {{ stop }} 0 {{ step }}

* SETTLED OPERATING POINT
meas tran ibias avg i(vib_s) from={{ settle_from }} to={{ stop }}
meas tran ibias_early avg i(vib_s) from={{ early_from }} to={{ early_to }}
meas tran ibias_pp pp i(vib_s) from={{ settle_from }} to={{ stop }}
meas tran iptat avg i(vrep_s_r1) from={{ settle_from }} to={{ stop }}
meas tran ictat avg i(vrep_s_r2) from={{ settle_from }} to={{ stop }}
meas tran vref avg v(vref_s) from={{ settle_from }} to={{ stop }}
meas tran iref avg i(vir_s) from={{ settle_from }} to={{ stop }}
meas tran istarve avg i(vis_s) from={{ settle_from }} to={{ stop }}
meas tran idd avg i(vdd_s) from={{ settle_from }} to={{ stop }}
{%- if cases %}

* START-UP CASES
{%- for case in cases %}
meas tran end_{{ case.name }} avg i(vib_{{ case.unit }}) from={{ '%.6g'|format(case.end - end_span) }} to={{ '%.6g'|format(case.end) }}
meas tran final_{{ case.name }} avg i(vib_{{ case.unit }}) from={{ settle_from }} to={{ stop }}
let threshold_{{ case.name }} = 0.9*final_{{ case.name }}
meas tran t90_{{ case.name }} when i(vib_{{ case.unit }})=$&threshold_{{ case.name }} rise=1
{%- endfor %}
meas tran idd_off avg i(vdd_e) from={{ '%.6g'|format(en_at / 2) }} to={{ en_at }}
{%- endif %}
{%- if ammeters %}

* OFF-DEVICE CURRENTS
{%- for index in ammeters %}
meas tran leak{{ index }} avg i(v.xp.vleak{{ index }}) from={{ settle_from }} to={{ stop }}
{%- endfor %}
meas tran g3_before avg v(xp.g3) from={{ '%.6g'|format(kick_at - 50e-6) }} to={{ kick_at }}
meas tran g3_peak max v(xp.g3) from={{ kick_at }} to={{ '%.6g'|format(kick_at + 200e-6) }}
meas tran g3_after avg v(xp.g3) from={{ '%.6g'|format(settle_from - 100e-6) }} to={{ settle_from }}
{%- endif %}
{%- if ratio_one %}

* PAIR RATIO ONE
meas tran one_ibias avg i(vib_r) from={{ settle_from }} to={{ stop }}
meas tran one_iptat avg i(vrep_r_r1) from={{ settle_from }} to={{ stop }}
{%- endif %}
.endc
.end

* tsense_comparator {{ kind }} at {{ temp }} degC, corner {{ corner }}
.include "{{ header }}"
.include "{{ netlist }}"
.include "{{ bias_netlist }}"

.model reset_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16
vdd vdd 0 pwl 0 0 {{ ramp }} {vdd}
{%- for unit in units %}
{%- set n = unit.name %}

* {{ unit.title|upper }}
xbias_{{ n }} vdd 0 vdd ibias_{{ n }} iref_{{ n }} vref_{{ n }} istarve_{{ n }} tsense_bias
xstarve_{{ n }} istarve_{{ n }} istarve_{{ n }} 0 0 sg13_lv_nmos {{ diode }}
{%- if unit.kind == "reference" %}
vib_{{ n }} ibias_{{ n }} 0 {{ ibias_voltage }}
xdiode_{{ n }} iref_{{ n }} iref_{{ n }} vref_{{ n }} 0 sg13_lv_nmos {{ diode }}
{%- else %}
vdc_{{ n }} vddc_{{ n }} vdd 0
xdut_{{ n }} vddc_{{ n }} 0 vc_{{ n }} ibias_{{ n }} iref_{{ n }} vref_{{ n }} out_{{ n }} tsense_comparator
xloadp_{{ n }} load_{{ n }} out_{{ n }} vdd vdd sg13_lv_pmos {{ load_p }}
xloadn_{{ n }} load_{{ n }} out_{{ n }} 0 0 sg13_lv_nmos {{ load_n }}
{%- for port, farads in wiring.items() %}
cwire_{{ port }}_{{ n }} {{ port }}_{{ n }} 0 {{ '%.6g'|format(farads) }}
{%- endfor %}
{%- if unit.kind == "forced" %}
vvc_{{ n }} vc_{{ n }} 0 pwl 0 0 {{ start }} 0 {{ '%.6g'|format(start + forced_span) }} {{ forced_top }}
{%- else %}
vcap_{{ n }} vc_{{ n }} cap_{{ n }} 0
xc_{{ n }} cap_{{ n }} 0 cap_cmim w={{ cap_side }}u l={{ cap_side }}u
s_{{ n }} vc_{{ n }} 0 reset_{{ n }} 0 reset_switch
{%- if unit.kind == "charge" %}
vreset_{{ n }} reset_{{ n }} 0 pwl 0 1 {{ start }} 1 {{ '%.6g'|format(start + 1e-9) }} 0
{%- else %}
vreset_{{ n }} reset_{{ n }} 0 pulse 1 0 {{ start }} 1n 1n {{ '%.6g'|format(period - reset_width) }} {{ '%.6g'|format(period) }}
{%- endif %}
{%- endif %}
{%- endif %}
{%- endfor %}

{%- if kind in ("charge", "forced") %}

* The run ends at the last of these edges, by autostop, once every figure below has been passed.
* OUT can rise before V_C reaches V_REF, so the charged unit waits for both. Only autostop
* reads these measures: ngspice prints them again after the control block, where vref_a is
* the measure below and no longer the node.
{%- for unit in units if unit.kind != "reference" %}
.meas tran stop_out_{{ unit.name }} when v(out_{{ unit.name }})={vdd/2} rise=1 from={{ '%.6g'|format(start) }}
{%- if unit.kind == "charge" %}
.meas tran stop_vc_{{ unit.name }} when v(vc_{{ unit.name }})=v(vref_{{ unit.name }}) rise=1 from={{ '%.6g'|format(start) }}
{%- endif %}
{%- endfor %}
{%- endif %}

.control
set num_threads=1
option temp={{ temp }} method={{ numerics.method }} reltol={{ '%g'|format(numerics.reltol) }} rshunt=1e12{{ ' autostop' if kind in ('charge', 'forced') else '' }}
tran {{ '%.6g'|format(numerics.step) }} {{ '%.6g'|format(stop) }} 0 {{ '%.6g'|format(numerics.step) }}
let half = {vdd}/2
{%- for unit in units %}
{%- set n = unit.name %}
meas tran vref_{{ n }} avg v(vref_{{ n }}) from={{ '%.6g'|format(start - settle_span) }} to={{ start }}
{%- if unit.kind == "charge" %}
meas tran ibias_{{ n }} avg i(vcap_{{ n }}) from={{ '%.6g'|format(start + 0.2e-6) }} to={{ '%.6g'|format(start + 0.6e-6) }}
meas tran tvref_{{ n }} when v(vc_{{ n }})=vref_{{ n }} rise=1 from={{ start }}
meas tran tout_{{ n }} when v(out_{{ n }})=half rise=1 from={{ start }}
let outhalf_{{ n }} = v(out_{{ n }}) - half
meas tran delay_{{ n }} trig v(vc_{{ n }}) val=vref_{{ n }} rise=1 td={{ start }} targ outhalf_{{ n }} val=0 rise=1 td={{ start }}
meas tran vcout_{{ n }} find v(vc_{{ n }}) at=tout_{{ n }}
meas tran tlow_{{ n }} when v(vc_{{ n }})={{ slope_from }} rise=1 from={{ start }}
meas tran thigh_{{ n }} when v(vc_{{ n }})={{ slope_to }} rise=1 from={{ start }}
{%- elif unit.kind == "forced" %}
meas tran ibias_{{ n }} avg i(vvc_{{ n }}) from={{ '%.6g'|format(start + forced_span * 0.1) }} to={{ '%.6g'|format(start + forced_span * 0.2) }}
let knee_{{ n }} = {{ knee }}*ibias_{{ n }}
meas tran tknee_{{ n }} when i(vvc_{{ n }})=knee_{{ n }} fall=1 from={{ start }}
meas tran trip_{{ n }} find v(vc_{{ n }}) at=tknee_{{ n }}
{%- elif unit.kind == "period" %}
meas tran idd_{{ n }} avg i(vdc_{{ n }}) from={{ '%.6g'|format(start + period) }} to={{ '%.6g'|format(start + 3 * period) }}
meas tran tout_{{ n }} when v(out_{{ n }})=half rise=2 from={{ start }}
{%- endif %}
{%- endfor %}
.endc
.end

* tsense_core
* Rendered by rimtas from design/tsense.toml; edit the template, not this file.
{%- macro mos(name, d, g, s, b, dev) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ dev.type }} w={{ dev.w }}u l={{ dev.l }}u
{%- endmacro %}
{%- set d = cell.device %}
.subckt tsense_core VDD VSS EN TRIM0 TRIM1 TRIM2 OSC

* CELLS
Xbias VDD VSS EN ibias iref vref istarve tsense_bias
Xcomparator VDD VSS vc ibias iref vref cmp tsense_comparator
Xpulse VDD VSS cmp istarve TRIM0 TRIM1 TRIM2 rst tsense_pulse

* INTEGRATION CAPACITOR AND RESET
XC vc VSS cap_cmim w={{ cell.cap_side }}u l={{ cell.cap_side }}u
{{- mos("MRS", "vc", "rst", "VSS", "VSS", d.reset) }}
{{- mos("MRE", "vc", "enb", "VSS", "VSS", d.reset) }}
{{- mos("MEP", "enb", "EN", "VDD", "VDD", d.inv_p) }}
{{- mos("MEN", "enb", "EN", "VSS", "VSS", d.inv_n) }}

* OUTPUT BUFFER
{{- mos("MBP", "oscb", "rst", "VDD", "VDD", d.inv_p) }}
{{- mos("MBN", "oscb", "rst", "VSS", "VSS", d.inv_n) }}
{{- mos("MOP", "OSC", "oscb", "VDD", "VDD", d.drive_p) }}
{{- mos("MON", "OSC", "oscb", "VSS", "VSS", d.drive_n) }}
.ends tsense_core

* tsense_comparator
* Rendered by rimtas from design/tsense.toml; edit the template, not this file.
{%- macro mos(name, d, g, s, b, dev) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ dev.type }} w={{ dev.w }}u l={{ dev.l }}u
{%- endmacro %}
{%- macro units(name, count, d, g, s, b, dev) %}
{%- for i in range(count) %}{{ mos(name ~ "_" ~ i, d, g, s, b, dev) }}{% endfor %}
{%- endmacro %}
{%- macro stack(name, count, d, g, s, b, dev) %}
{%- for i in range(count) %}
X{{ name }}_{{ i }} {{ d if i == 0 else (name ~ "_n" ~ i)|lower }} {{ g }} {{ s if i == count - 1 else (name ~ "_n" ~ (i + 1))|lower }} {{ b }} sg13_lv_{{ dev.type }} w={{ dev.w }}u l={{ dev.l }}u
{%- endfor %}
{%- endmacro %}
{%- set d = cell.device %}
.subckt tsense_comparator VDD VSS VC IBIAS IREF VREF OUT

* CURRENT-MODE INPUT
{{- units("MCG", cell.common_gate_units, "IBIAS", "IREF", "VC", "VSS", d.unit) }}
{{- units("MD", cell.diode_units, "IREF", "IREF", "VREF", "VSS", d.unit) }}

* CURRENT-LIMITED FIRST INVERTER
{{- units("ML", 1, "lim", "VSS", "VDD", "VDD", d.limit) }}
{{- units("MIP", 1, "x", "IBIAS", "lim", "VDD", d.first_p) }}
{{- stack("MIN", cell.first_n_stack, "x", "IBIAS", "VSS", "VSS", d.first_n) }}

* OUTPUT INVERTER
{{- units("MOP", 1, "OUT", "x", "VDD", "VDD", d.out_p) }}
{{- units("MON", 1, "OUT", "x", "VSS", "VSS", d.out_n) }}
.ends tsense_comparator

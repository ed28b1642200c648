* tsense_bias
* Rendered by rimtas from design/tsense.toml; edit the template, not this file.
{%- macro mos(name, d, g, s, b, dev) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ dev.type }} w={{ dev.w }}u l={{ dev.l }}u
{%- endmacro %}
{%- macro units(name, count, d, g, s, b, dev) %}
{%- for i in range(count) %}{{ mos(name ~ "_" ~ i, d, g, s, b, dev) }}{% endfor %}
{%- endmacro %}
{%- macro rstring(name, count, top, bottom, r) %}
{%- for i in range(count) %}
X{{ name }}_{{ i }} {{ top if i == 0 else (name ~ "_n" ~ i)|lower }} {{ bottom if i == count - 1 else (name ~ "_n" ~ (i + 1))|lower }} VSS rhigh w={{ r.w }}u l={{ r.segment_l }}u
{%- endfor %}
{%- endmacro %}
{%- set d = bias.device %}
.subckt tsense_bias VDD VSS EN IBIAS IREF VREF ISTARVE

* PTAT CORE
{{- units("M1", 1, "ng", "ng", "VSS", "VSS", d.nunit) }}
{{- units("M2", bias.pair_ratio, "pd2", "ng", "r1", "VSS", d.nunit) }}
{{- units("MP1", 2, "ng", "pp", "VDD", "VDD", d.punit) }}
{{- units("MP2", 2, "pp", "pp", "VDD", "VDD", d.punit) }}
{{- rstring("R1", bias.resistor.r1_segments, "r1", "VSS", bias.resistor) }}

* CTAT LOOP
{{- units("M3", 1, "d3", "g3", "VSS", "VSS", d.m3) }}
{{- units("M4", 1, "pd4", "d3", "g3", "VSS", d.m4) }}
{{- units("MP3", 2, "d3", "pc", "VDD", "VDD", d.punit) }}
{{- units("MP4", 2, "pc", "pc", "VDD", "VDD", d.punit) }}
{{- units("MC", d.ccomp.units, "VSS", "d3", "VSS", "VSS", d.ccomp) }}
{{- rstring("R2", bias.resistor.r2_segments, "g3", "VSS", bias.resistor) }}

* PTAT SINK MIRROR
{{- units("MNF", bias.sink_feed_units, "nd", "pp", "VDD", "VDD", d.punit) }}
{{- units("MND", bias.sink_diode_units, "nd", "nd", "VSS", "VSS", d.nsink) }}

* SUBTRACTION AND OUTPUT MIRROR
{{- units("MNS", bias.subtract_ptat_units, "pds", "nd", "VSS", "VSS", d.nsink) }}
{{- units("MPS", bias.subtract_ctat_units, "pb", "pc", "VDD", "VDD", d.punit) }}
{{- units("MPB", 1, "pb", "pb", "VDD", "VDD", d.punit) }}
{{- units("MPO", 1, "IBIAS", "pb", "VDD", "VDD", d.punit) }}

* STARVING REFERENCE COPY
{{- units("MPT", bias.starve_ctat_units, "ISTARVE", "pc", "VDD", "VDD", d.starve_unit) }}
{{- units("MPU", bias.starve_ptat_units, "ISTARVE", "pp", "VDD", "VDD", d.starve_unit) }}

* V_REF BRANCH
{{- units("MRP", bias.iref_ptat_units, "IREF", "pp", "VDD", "VDD", d.punit) }}
{{- units("MRC", bias.iref_ctat_units, "IREF", "pc", "VDD", "VDD", d.punit) }}
{{- rstring("R3", bias.resistor.r3_segments, "VREF", "VSS", bias.resistor) }}

* START-UP
{{- units("MSP", 1, "su", "VDD", "VDD", "VDD", d.su_pullup) }}
{{- units("MSA", 1, "su", "ng", "sa", "VSS", d.su_sense) }}
{{- units("MSB", 1, "sa", "g3", "VSS", "VSS", d.su_sense) }}
{{- units("MSI", 1, "pp", "su", "se", "VSS", d.su_inject) }}
{{- units("MSJ", 1, "pc", "su", "se", "VSS", d.su_inject) }}
{{- units("MSE", 1, "se", "EN", "VSS", "VSS", d.su_enable) }}

* POWER-DOWN
{{- units("MEP", 1, "pp", "EN", "VDD", "VDD", d.en_switch) }}
{{- units("MEC", 1, "pc", "EN", "VDD", "VDD", d.en_switch) }}
{{- units("MEB", 1, "pb", "EN", "VDD", "VDD", d.en_switch) }}
{{- units("MBP", 1, "pp", "EN", "pd2", "VSS", d.branch_switch) }}
{{- units("MBC", 1, "pc", "EN", "pd4", "VSS", d.branch_switch) }}
{{- units("MBS", 1, "pb", "EN", "pds", "VSS", d.branch_switch) }}
.ends tsense_bias

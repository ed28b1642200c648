* tsense_pulse
* Rendered by rimtas from design/tsense.toml; edit the template, not this file.
{%- macro mos(name, d, g, s, b, dev) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ dev.type }} w={{ dev.w }}u l={{ dev.l }}u
{%- endmacro %}
{%- macro units(name, count, d, g, s, b, dev) %}
{%- for i in range(count) %}{{ mos(name ~ "_" ~ i, d, g, s, b, dev) }}{% endfor %}
{%- endmacro %}
{%- set d = cell.device %}
.subckt tsense_pulse VDD VSS IN ISTARVE TRIM0 TRIM1 TRIM2 RST

* STARVING REFERENCE AND TRIM LEGS
{{- units("MR", cell.reference_units, "ISTARVE", "ISTARVE", "VSS", "VSS", d.leg) }}
{{- units("MLB", cell.base_units, "vp", "ISTARVE", "VSS", "VSS", d.leg) }}
{%- for bit in range(3) %}
{{- mos("MT" ~ bit, "vp", "TRIM" ~ bit, "leg" ~ bit, "VSS", d.trim_switch) }}
{{- units("ML" ~ bit, 2 ** bit, "leg" ~ bit, "ISTARVE", "VSS", "VSS", d.leg) }}
{%- endfor %}
{{- units("MPL", 1, "vp", "vp", "VDD", "VDD", d.line_p) }}
{{- units("MPN", 1, "vn", "vp", "VDD", "VDD", d.line_p) }}
{{- units("MNL", 1, "vn", "vn", "VSS", "VSS", d.line_n) }}

* LEVEL-SET LATCH
{{- mos("MSP0", "sn", "IN", "VDD", "VDD", d.gate_p) }}
{{- mos("MSP1", "sn", "ready", "VDD", "VDD", d.gate_p) }}
{{- mos("MSN0", "sn", "IN", "sa", "VSS", d.gate_n) }}
{{- mos("MSN1", "sa", "ready", "VSS", "VSS", d.gate_n) }}
{{- mos("MQP0", "q", "sn", "VDD", "VDD", d.gate_p) }}
{{- mos("MQP1", "q", "qb", "VDD", "VDD", d.gate_p) }}
{{- mos("MQN0", "q", "sn", "qa", "VSS", d.gate_n) }}
{{- mos("MQN1", "qa", "qb", "VSS", "VSS", d.gate_n) }}
{{- mos("MBP0", "qb", "ready", "VDD", "VDD", d.gate_p) }}
{{- mos("MBP1", "qb", "q", "VDD", "VDD", d.gate_p) }}
{{- mos("MBN0", "qb", "ready", "ba", "VSS", d.gate_n) }}
{{- mos("MBN1", "ba", "q", "VSS", "VSS", d.gate_n) }}

* STARVED CHAIN
{{- mos("MAP", "n1", "RST", "VDD", "VDD", d.stage_p) }}
{{- mos("MAN", "n1", "RST", "a1", "VSS", d.stage_n) }}
{{- units("MAS", 1, "a1", "vn", "VSS", "VSS", d.line_n) }}
{{- units("MBS", 1, "b1", "vp", "VDD", "VDD", d.line_p) }}
{{- mos("MBP", "n2", "n1", "b1", "VDD", d.stage_p) }}
{{- mos("MBN", "n2", "n1", "VSS", "VSS", d.stage_n) }}
{{- mos("MCP", "n3", "n2", "VDD", "VDD", d.stage_p) }}
{{- mos("MCN", "n3", "n2", "c1", "VSS", d.stage_n) }}
{{- units("MCS", 1, "c1", "vn", "VSS", "VSS", d.line_n) }}

* RESTORING STAGES
{{- units("MDS", cell.restore_units, "d1", "vp", "VDD", "VDD", d.line_p) }}
{{- mos("MDP", "n4", "n3", "d1", "VDD", d.stage_p) }}
{{- mos("MDN", "n4", "n3", "VSS", "VSS", d.recover_n) }}
{{- mos("MEP", "ready", "n4", "VDD", "VDD", d.slow_p) }}
{{- mos("MEN", "ready", "n4", "VSS", "VSS", d.slow_n) }}

* OUTPUT BUFFER
* RST is taken from qb and starts the chain, so a runt set that leaves q
* half way cannot start a pulse, and the chain cannot clear the latch before
* RST has fully risen.
{{- mos("MGP", "RST", "qb", "VDD", "VDD", d.drive_p) }}
{{- mos("MGN", "RST", "qb", "VSS", "VSS", d.drive_n) }}
.ends tsense_pulse

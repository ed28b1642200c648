* tsense_core, extracted by Magic
.subckt tsense_core VDD VSS EN TRIM0 TRIM1 TRIM2 OSC
Cw0 istarve VSS 1.0e-14
Cw1 istarve oscb
Cw2 vc rst 1e-15
.ends tsense_core

* tsense_core, a small flat extraction for the wiring sum
.subckt tsense_core VDD VSS EN TRIM0 TRIM1 TRIM2 OSC
X0 vc rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X1 vc VSS cap_cmim l=22.3u w=22.3u
Cw0 vc VSS 30f
Cw1 EN vc 2.5e-15
Cw2 VDD vc 0.5f
Cw3 rst VSS 40f
.ends tsense_core

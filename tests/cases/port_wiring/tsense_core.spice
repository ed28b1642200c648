* tsense_core, a small flat extraction for the port wiring of the cell benches
.subckt tsense_core VDD VSS EN TRIM0 TRIM1 TRIM2 OSC
X0 vc rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X1 vc VSS cap_cmim l=22.3u w=22.3u
Cw0 vc VSS 30f
Cw1 ibias VSS 10f
Cw2 ibias rst 1f
Cw3 iref VSS 20f
Cw4 vref VSS 20f
Cw5 cmp VSS 12f
Cw6 rst VSS 50f
Cw7 istarve VSS 118f
.ends tsense_core

* tsense_core, extracted by Magic
.subckt tsense_core VDD VSS EN TRIM0 TRIM1 TRIM2 OSC
X0 istarve istarve VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X1 ibias ibias VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X2 iref iref VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X3 vref vref VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X4 vc vc VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X5 rst rst VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X6 oscb oscb VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X7 OSC OSC VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X8 cmp cmp VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X9 EN EN VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X10 enb enb VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X11 xpulse_sn xpulse_sn VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X12 xpulse_sa xpulse_sa VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X13 xpulse_q xpulse_q VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X14 xpulse_qa xpulse_qa VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X15 xpulse_qb xpulse_qb VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X16 xpulse_ba xpulse_ba VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X17 xpulse_ready xpulse_ready VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X18 xpulse_n1 xpulse_n1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X19 xpulse_a1 xpulse_a1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X20 xpulse_b1 xpulse_b1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X21 xpulse_n2 xpulse_n2 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X22 xpulse_n3 xpulse_n3 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X23 xpulse_c1 xpulse_c1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X24 xpulse_d1 xpulse_d1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X25 xpulse_n4 xpulse_n4 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X26 xcomparator_x xcomparator_x VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X27 xcomparator_min_n1 xcomparator_min_n1 VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
X28 xcomparator_lim xcomparator_lim VSS VSS sg13_lv_nmos ad=0.1p pd=1.3u as=0.1p ps=1.3u w=0.15u l=0.13u
Cw0 istarve VSS 1.0e-14
Cw1 istarve oscb 1.5e-15
Cw2 istarve enb 0.4e-15
Cw3 istarve xpulse_n3 0.12f
Cw4 ibias VSS 4.0e-15
Cw5 ibias xcomparator_x 0.8e-15
Cw6 xcomparator_min_n1 ibias 1.201e-15
Cw7 iref VDD 2.0e-15
Cw8 iref rst 0.3e-15
Cw9 OSC iref 0.9e-15
Cw10 vref VSS 3.0e-15
Cw11 vc VSS 2.0e-14
Cw12 vc rst 0.999e-15
Cw13 enb vc 0.999e-15
Cw14 ibias vc 2.0e-15
Cw15 EN OSC 5e-15
.ends tsense_core

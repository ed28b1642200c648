* tsense_bias, extracted by Magic
.subckt tsense_bias VDD VSS EN IBIAS IREF VREF
X0 ng ng VSS VSS sg13_lv_nmos w=1u l=2u
X1 pp ng r1__2 VSS sg13_lv_nmos w=1u l=2u
X2 a_10_20# pp VDD VDD sg13_lv_pmos w=1u l=2u
X3 r1 a_5_7# VSS rhigh w=0.5u l=40u
X4 a_5_7# VSS__1 VSS rhigh w=0.5u
+ l=40u
X5 VSS VSS VSS rhigh w=0.5u l=40u
X6 g3 n_r2 VSS rhigh w=0.5u l=40u
X7 n_r2 VSS VSS rhigh w=0.5u l=40u
X8 pp__1 su se VSS sg13_lv_nmos w=0.15u l=0.13u
X9 pc su se VSS sg13_lv_nmos w=0.15u l=0.13u
X10 se EN VSS VSS sg13_lv_nmos w=0.3u l=1u
X11 pp EN VDD VDD sg13_lv_pmos w=0.3u l=1u
X12 VDD EN pb VDD sg13_lv_pmos w=0.3u l=1u
X13 su ng sa VSS sg13_lv_nmos w=0.5u l=1u
Rw0 r1 r1__2 12.5
Rw1 pp pp__1 3.1
Rw2 VSS VSS__1 0.8
Cw0 pp VSS 1.2e-15
Rfloat0 a_99_1# 0 1e15
.ends tsense_bias

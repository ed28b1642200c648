* tsense_comparator, a small flat extraction for the port wiring of the cell benches
.subckt tsense_comparator VDD VSS VC IBIAS IREF VREF OUT
X0 VC IREF IBIAS VSS sg13_lv_nmos w=1u l=2u
Cw0 VC VSS 0.5f
Cw1 IBIAS VSS 4f
Cw2 IREF VSS 5f
Cw3 VREF VSS 3f
Cw4 OUT VSS 1.5f
.ends tsense_comparator

* two_inverters: a buffer of two static inverters, for the shared layout writer
.subckt two_inverters VDD VSS A Y
XMN_0 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMN_1 Y mid VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_0 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
XMP_1 Y mid VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends two_inverters

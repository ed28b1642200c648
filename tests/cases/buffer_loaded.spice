* buffer_loaded: two_inverters placed as a drawn cell, with a MOS load on Y at each rail
.subckt two_inverters VDD VSS A Y
XMN_0 mid A VSS VSS sg13_lv_nmos w=1u l=0.13u
XMN_1 Y mid VSS VSS sg13_lv_nmos w=1u l=0.13u
XMP_0 mid A VDD VDD sg13_lv_pmos w=2u l=0.13u
XMP_1 Y mid VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends two_inverters

.subckt buffer_loaded VDD VSS A Y
Xbuf VDD VSS A Y two_inverters
XMN_0 VSS Y VSS VSS sg13_lv_nmos w=1u l=1u
XMP_0 VDD Y VDD VDD sg13_lv_pmos w=1u l=1u
.ends buffer_loaded

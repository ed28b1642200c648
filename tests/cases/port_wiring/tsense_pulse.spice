* tsense_pulse, a small flat extraction for the port wiring of the cell benches
.subckt tsense_pulse VDD VSS IN ISTARVE TRIM0 TRIM1 TRIM2 RST
X0 VSS ISTARVE ISTARVE VSS sg13_lv_nmos w=0.15u l=6u
Cw0 IN VSS 3.5f
Cw1 ISTARVE VSS 105f
Cw2 RST VSS 15f
.ends tsense_pulse

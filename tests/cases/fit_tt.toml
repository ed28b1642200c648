corner = "tt"
design_digest = "c7f729dcad9345bd77b7f5070dbb98fd80c9a44155046d5409cf8c9a09654617"
netlists = "/work/wt-fit/build/signoff/tsense/netlists"
finished = "2026-12-23 18:37 UTC"
seconds = 213

[bias]
startup_worst_pct = 100.0
startup_time_us = 0.027799999999993195
ibias_min_na = 88.87356
leak_max_na = 0.012542062999999999
ratio_one_ibias_na = 0.009706735999999999
ratio_one_iptat_na = 15.083689999999999
iptat_na_20 = 66.30426
iptat_na_35 = 72.48107999999999
iptat_na_50 = 79.11344
ictat_na_20 = 101.5642
ictat_na_35 = 97.24012
ictat_na_50 = 92.07688999999999
ibias_na_20 = 88.87356
ibias_na_35 = 111.7393
ibias_na_50 = 136.75160000000002
vref_mv_20 = 250.44280000000003
vref_mv_35 = 250.27480000000003
vref_mv_50 = 249.8638
iref_na_20 = 237.2589
iref_na_35 = 245.4242
iref_na_50 = 253.6836
istarve_na_20 = 74.51312
istarve_na_35 = 73.63019
istarve_na_50 = 72.4228
startup_pct_ramp1u_20 = 100.0
startup_pct_ramp1m_20 = 100.0
startup_pct_en_20 = 100.0
startup_pct_ramp1u_50 = 100.0
startup_pct_ramp1m_50 = 100.0
startup_pct_en_50 = 100.0
startup_us_ramp1u_20 = -0.228515
startup_us_ramp1m_20 = -55.79110000000006
startup_us_en_20 = 0.027799999999993195
startup_us_ramp1u_50 = -0.2882653999999999
startup_us_ramp1m_50 = -74.3909
startup_us_en_50 = 0.006899999999994801
leak_bias_na = 0.0018554179999999997
leak_ctat_na = 0.012506801
leak_ptat_na = 0.012542062999999999
idd_na_20 = 928.4440000000001
idd_na_35 = 980.622
idd_na_50 = 1035.296
idd_off_na_20 = 0.19688360000000002
idd_off_na_50 = 0.5276422000000001
ctat_overshoot_pct = 1.2186379928296096
ripple_pct = 2.178308795562528e-05
settle_drift_pct = 8.949402761082581e-05

[comparator]
ibias_na_20 = 85.85087999999999
vref_mv_20 = 250.6251
vref_bench_mv_20 = 250.44369999999998
delay_ns_20 = 206.05000000000118
cap_pf_20 = 0.7486196736000009
delay_trip_ns_20 = 208.53956000000113
vc_at_edge_mv_20 = 271.2398
trip_offset_mv_20 = -0.2854999999999941
idd_na_20 = 15.340689999999999
ibias_na_35 = 107.9409
vref_mv_35 = 250.45460000000003
vref_bench_mv_35 = 250.2761
delay_ns_35 = 127.11000000000156
cap_pf_35 = 0.7491530223599998
delay_trip_ns_35 = 167.84598376000173
vc_at_edge_mv_35 = 266.0666
trip_offset_mv_35 = -5.869400000000025
idd_na_35 = 17.827820000000003
ibias_na_50 = 132.093
vref_mv_50 = 250.0416
vref_bench_mv_50 = 249.8654
delay_ns_50 = 74.65000000000106
cap_pf_50 = 0.7498259144999971
delay_trip_ns_50 = 138.53673690000068
vc_at_edge_mv_50 = 260.8284
trip_offset_mv_50 = -11.254500000000029
idd_na_50 = 20.42981
trip_shift_mv_k = -0.3656333333333345
trip_offset_abs_mv = 5.869400000000025
vref_shift_mv = 0.18139999999999823
delay_max_ns = 206.05000000000118
idd_max_na = 20.42981

[pulse]
wp_ns_c0_20 = 1021.1999999999996
wp_ns_c1_20 = 817.5500000000003
wp_ns_c2_20 = 678.4000000000001
wp_ns_c3_20 = 583.7499999999993
wp_ns_c4_20 = 506.9100000000009
wp_ns_c5_20 = 460.80000000000075
wp_ns_c6_20 = 407.54999999999916
wp_ns_c7_20 = 374.41999999999905
wp_ns_c0_35 = 1048.069999999999
wp_ns_c1_35 = 838.7099999999999
wp_ns_c2_35 = 695.0800000000015
wp_ns_c3_35 = 597.4800000000009
wp_ns_c4_35 = 518.119999999999
wp_ns_c5_35 = 471.21000000000055
wp_ns_c6_35 = 416.30000000000143
wp_ns_c7_35 = 382.43000000000035
wp_ns_c0_50 = 1080.9199999999998
wp_ns_c1_50 = 861.6599999999995
wp_ns_c2_50 = 712.5299999999991
wp_ns_c3_50 = 615.2299999999992
wp_ns_c4_50 = 532.9800000000018
wp_ns_c5_50 = 484.3599999999989
wp_ns_c6_50 = 427.92000000000115
wp_ns_c7_50 = 392.7600000000013
bow_c0 = -0.8065682012634383
bow_c1 = -0.4638946256030122
bow_c2 = -0.2508837730194549
bow_c3 = -0.19677230995079964
bow_c4 = -0.0677968661233692
bow_c5 = 0.02022806801752896
bow_c6 = 0.10570153763798955
bow_c7 = 0.17257490472176806
wp_step_min_pct = 8.129063918537653
wp_tc_pct_k = 0.1899364228216316
null_code = 4.770200702619662
span_margin_codes = 1.229799297380338
step_error_c = 0.08802493414089815
short_input_pct = 4.315511163337225
level_set_pulses = 3.0
idd_max_na = 243.0086
latch_delay_ns = 1.2999999999994625

[devices]
dvgs_mv_20 = 69.98957999999999
vgs_m3_mv_20 = 187.6159
r1_kohm_20 = 1055.581949033139
r2_kohm_20 = 1847.2640950256093
dvgs_mv_35 = 73.91457
vgs_m3_mv_35 = 173.5357
r1_kohm_35 = 1019.7774370911692
r2_kohm_35 = 1784.610097149201
dvgs_mv_50 = 77.92311000000001
vgs_m3_mv_50 = 158.7103
r1_kohm_50 = 984.9541367433903
r2_kohm_50 = 1723.6713794308214
cap_pf = 0.7495247
r1_segments = 8.0
r2_segments = 14.0

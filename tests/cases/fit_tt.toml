corner = "tt"
design_digest = "40a54ef3bae89083c689060570e8dc7b26b60a51e2aad5be2bce0ad00c5bc86c"
netlists = "build/signoff/tsense/netlists"
finished = "2026-12-23 20:42 UTC"
seconds = 174

[bias]
startup_worst_pct = 100.0
startup_time_us = 0.0278
ibias_min_na = 88.87356
leak_max_na = 0.01254206
ratio_one_ibias_na = 0.009706736
ratio_one_iptat_na = 15.08369
iptat_na_20 = 66.30426
iptat_na_35 = 72.48108
iptat_na_50 = 79.11344
ictat_na_20 = 101.5642
ictat_na_35 = 97.24012
ictat_na_50 = 92.07689
ibias_na_20 = 88.87356
ibias_na_35 = 111.7393
ibias_na_50 = 136.7516
vref_mv_20 = 250.4428
vref_mv_35 = 250.2748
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
startup_us_ramp1m_20 = -55.7911
startup_us_en_20 = 0.0278
startup_us_ramp1u_50 = -0.2882654
startup_us_ramp1m_50 = -74.3909
startup_us_en_50 = 0.0069
leak_bias_na = 0.001855418
leak_ctat_na = 0.0125068
leak_ptat_na = 0.01254206
idd_na_20 = 928.444
idd_na_35 = 980.622
idd_na_50 = 1035.296
idd_off_na_20 = 0.1968836
idd_off_na_50 = 0.5276422
ctat_overshoot_pct = 1.218638
ripple_pct = 2.178309e-05
settle_drift_pct = 8.949403e-05

[comparator]
ibias_na_20 = 85.87971
vref_mv_20 = 250.6251
vref_bench_mv_20 = 250.4437
delay_ns_20 = 197.17
cap_pf_20 = 0.748476
delay_trip_ns_20 = 195.0652
vc_at_edge_mv_20 = 271.1726
trip_offset_mv_20 = 0.2415
idd_na_20 = 13.5019
ibias_na_35 = 107.9783
vref_mv_35 = 250.4547
vref_bench_mv_35 = 250.2761
delay_ns_35 = 121.81
cap_pf_35 = 0.7489375
delay_trip_ns_35 = 158.6852
vc_at_edge_mv_35 = 266.1419
trip_offset_mv_35 = -5.3164
idd_na_35 = 15.82565
ibias_na_50 = 132.1421
vref_mv_50 = 250.0416
vref_bench_mv_50 = 249.8654
delay_ns_50 = 71.6
cap_pf_50 = 0.7495232
delay_trip_ns_50 = 132.0408
vc_at_edge_mv_50 = 261.0597
trip_offset_mv_50 = -10.6558
idd_na_50 = 18.2215
trip_shift_mv_k = -0.3632433
trip_offset_abs_mv = 5.3164
vref_shift_mv = 0.1814
delay_max_ns = 197.17
idd_max_na = 18.2215

[pulse]
wp_ns_c0_20 = 1021.2
wp_short_ns_c0_20 = 1065.27
wp_ns_c1_20 = 817.55
wp_short_ns_c1_20 = 851.4
wp_ns_c2_20 = 678.4
wp_short_ns_c2_20 = 706.12
wp_ns_c3_20 = 583.75
wp_short_ns_c3_20 = 606.53
wp_ns_c4_20 = 506.91
wp_short_ns_c4_20 = 527.18
wp_ns_c5_20 = 460.8
wp_short_ns_c5_20 = 477.5
wp_ns_c6_20 = 407.55
wp_short_ns_c6_20 = 423.17
wp_ns_c7_20 = 374.42
wp_short_ns_c7_20 = 387.81
wp_ns_c0_35 = 1048.07
wp_short_ns_c0_35 = 1092.51
wp_ns_c1_35 = 838.71
wp_short_ns_c1_35 = 872.56
wp_ns_c2_35 = 695.08
wp_short_ns_c2_35 = 722.93
wp_ns_c3_35 = 597.48
wp_short_ns_c3_35 = 621.27
wp_ns_c4_35 = 518.12
wp_short_ns_c4_35 = 538.51
wp_ns_c5_35 = 471.21
wp_short_ns_c5_35 = 488.16
wp_ns_c6_35 = 416.3
wp_short_ns_c6_35 = 431.68
wp_ns_c7_35 = 382.43
wp_short_ns_c7_35 = 396.6
wp_ns_c0_50 = 1080.92
wp_short_ns_c0_50 = 1125.76
wp_ns_c1_50 = 861.66
wp_short_ns_c1_50 = 885.6
wp_ns_c2_50 = 712.53
wp_short_ns_c2_50 = 731.86
wp_ns_c3_50 = 615.23
wp_short_ns_c3_50 = 638.22
wp_ns_c4_50 = 532.98
wp_short_ns_c4_50 = 553.08
wp_ns_c5_50 = 484.36
wp_short_ns_c5_50 = 501.66
wp_ns_c6_50 = 427.92
wp_short_ns_c6_50 = 443.42
wp_ns_c7_50 = 392.76
wp_short_ns_c7_50 = 406.16
bow_c0 = -0.8065682
bow_c1 = -0.4638946
bow_c2 = -0.2508838
bow_c3 = -0.1967723
bow_c4 = -0.06779687
bow_c5 = 0.02022807
bow_c6 = 0.1057015
bow_c7 = 0.1725749
wp_step_min_pct = 8.129064
wp_tc_pct_k = 0.1899364
null_code = 4.770201
span_margin_codes = 1.229799
step_error_c = 0.08802493
short_input_pct = 4.315511
level_set_pulses = 3.0
idd_max_na = 243.0086
latch_delay_ns = 1.3

[devices]
dvgs_mv_20 = 69.98958
vgs_m3_mv_20 = 187.6159
r1_kohm_20 = 1055.582
r2_kohm_20 = 1847.264
dvgs_mv_35 = 73.91457
vgs_m3_mv_35 = 173.5357
r1_kohm_35 = 1019.777
r2_kohm_35 = 1784.61
dvgs_mv_50 = 77.92311
vgs_m3_mv_50 = 158.7103
r1_kohm_50 = 984.9541
r2_kohm_50 = 1723.671
cap_pf = 0.7495247
r1_segments = 8.0
r2_segments = 14.0
vc_wiring_pf = 0.03089561

corner = "tt"
design_digest = "40a54ef3bae89083c689060570e8dc7b26b60a51e2aad5be2bce0ad00c5bc86c"
netlists = "build/signoff/tsense/netlists"
finished = "2026-12-24 18:08 UTC"
seconds = 317

[wiring]
comparator_vc_ff = 30.5106
comparator_ibias_ff = 7.60189
comparator_iref_ff = 14.62571
comparator_vref_ff = 16.47427
comparator_out_ff = 10.95234
pulse_rst_ff = 38.43947
pulse_istarve_ff = 13.37412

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
ibias_na_20 = 81.88223
vref_mv_20 = 250.6251
vref_bench_mv_20 = 250.4437
delay_ns_20 = 247.8151
cap_pf_20 = 0.749116
charge_ns_20 = 2297.85
delay_trip_ns_20 = 292.1982
vc_at_edge_mv_20 = 273.8461
trip_offset_mv_20 = -4.8513
idd_na_20 = 18.21633
ibias_na_35 = 102.9425
vref_mv_35 = 250.4547
vref_bench_mv_35 = 250.2761
delay_ns_35 = 160.6055
cap_pf_35 = 0.7496685
charge_ns_35 = 1829.79
delay_trip_ns_35 = 234.3099
vc_at_edge_mv_35 = 268.9482
trip_offset_mv_35 = -10.1208
idd_na_35 = 21.59227
ibias_na_50 = 125.9637
vref_mv_50 = 250.0416
vref_bench_mv_50 = 249.8654
delay_ns_50 = 101.6927
cap_pf_50 = 0.7503532
charge_ns_50 = 1496.12
delay_trip_ns_50 = 191.873
vc_at_edge_mv_50 = 263.9887
trip_offset_mv_50 = -15.1388
idd_na_50 = 25.08228
trip_shift_mv_k = -0.3429167
trip_offset_abs_mv = 10.1208
vref_shift_mv = 0.1814
delay_max_ns = 247.8151
idd_max_na = 25.08228
cpu_s = 123.817

[pulse]
wp_ns_c0_20 = 1011.46
wp_short_ns_c0_20 = 1056.155
wp_ns_c1_20 = 809.61
wp_short_ns_c1_20 = 843.661
wp_ns_c2_20 = 670.83
wp_short_ns_c2_20 = 698.874
wp_ns_c3_20 = 576.96
wp_short_ns_c3_20 = 600.16
wp_ns_c4_20 = 499.87
wp_short_ns_c4_20 = 520.605
wp_ns_c5_20 = 454.13
wp_short_ns_c5_20 = 471.113
wp_ns_c6_20 = 400.77
wp_short_ns_c6_20 = 416.623
wp_ns_c7_20 = 367.9
wp_short_ns_c7_20 = 381.746
wp_ns_c0_35 = 1038.47
wp_short_ns_c0_35 = 1083.265
wp_ns_c1_35 = 830.77
wp_short_ns_c1_35 = 864.96
wp_ns_c2_35 = 687.61
wp_short_ns_c2_35 = 715.761
wp_ns_c3_35 = 591.33
wp_short_ns_c3_35 = 614.733
wp_ns_c4_35 = 511.72
wp_short_ns_c4_35 = 532.528
wp_ns_c5_35 = 465.33
wp_short_ns_c5_35 = 482.291
wp_ns_c6_35 = 410.16
wp_short_ns_c6_35 = 426.001
wp_ns_c7_35 = 376.53
wp_short_ns_c7_35 = 390.354
wp_ns_c0_50 = 1071.69
wp_short_ns_c0_50 = 1117.138
wp_ns_c1_50 = 856.52
wp_short_ns_c1_50 = 890.999
wp_ns_c2_50 = 708.11
wp_short_ns_c2_50 = 736.394
wp_ns_c3_50 = 608.87
wp_short_ns_c3_50 = 632.333
wp_ns_c4_50 = 526.26
wp_short_ns_c4_50 = 547.221
wp_ns_c5_50 = 478.88
wp_short_ns_c5_50 = 495.924
wp_ns_c6_50 = 421.54
wp_short_ns_c6_50 = 437.558
wp_ns_c7_50 = 386.91
wp_short_ns_c7_50 = 400.836
bow_c0 = -0.811282
bow_c1 = -0.5323102
bow_c2 = -0.3236423
bow_c3 = -0.1809738
bow_c4 = -0.04853527
bow_c5 = 0.02269074
bow_c6 = 0.1232071
bow_c7 = 0.1823683
wp_step_min_pct = 8.199239
wp_tc_pct_k = 0.1933293
null_code = 4.681426
span_margin_codes = 1.318574
step_error_c = 0.07122601
short_input_pct = 4.41886
level_set_pulses = 3.0
idd_max_na = 260.5067
latch_delay_ns = 1.586
cpu_s = 326.9734
wp_core_ns_c0_20 = 1049.59
wp_core_ns_c1_20 = 841.82
wp_core_ns_c2_20 = 698.54
wp_core_ns_c3_20 = 600.06
wp_core_ns_c4_20 = 520.56
wp_core_ns_c5_20 = 471.03
wp_core_ns_c6_20 = 416.62
wp_core_ns_c7_20 = 381.76
wp_core_ns_c0_35 = 1075.93
wp_core_ns_c1_35 = 863.2
wp_core_ns_c2_35 = 715.46
wp_core_ns_c3_35 = 614.6
wp_core_ns_c4_35 = 532.53
wp_core_ns_c5_35 = 482.34
wp_core_ns_c6_35 = 426.0
wp_core_ns_c7_35 = 390.35
wp_core_ns_c0_50 = 1111.1
wp_core_ns_c1_50 = 891.1
wp_core_ns_c2_50 = 736.99
wp_core_ns_c3_50 = 632.896
wp_core_ns_c4_50 = 547.347
wp_core_ns_c5_50 = 496.357
wp_core_ns_c6_50 = 437.602
wp_core_ns_c7_50 = 400.947
wp_core_pass_pct = 0.01344706
wp_core_settle_pct = 0.009865771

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

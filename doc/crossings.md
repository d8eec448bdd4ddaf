# Crossings

The crossings are corners that the specification's ranges allow but sign-off does not run: slow devices when cold (ss, −20 °C), fast devices when hot at the lowest supply (ff, 110 °C, 0.665 V), and the passives spread against the devices (ss with R and C × 0.85, ff with × 1.15). Each block's shortest bench ran once at every crossing and at the sign-off corner beside it, on schematic transistors through `signoff sim`: the block decks, and the osc bench's tuning of all 16 bands without its band steps. This table was made by `python3 -m dewfall.crossings` on 2026-12-21. The ugb rows are from a run of the ugb deck alone (`--only ugb`) on a4d021d's buffer and deck: the input pair of 32 one-fin units, vctrl compared with the taps' operating-point voltages, 1 kOhm sources. Every other row is from the earlier run of every bench that 51095e9 recorded, before the bias's split reference capacitor, the V-to-I's filter bypass and the replica amplifier's unit groups, which leave the operating point within 0.25 %.

A crossing keeps its sign-off corner's values but for the ones it names. ss is 0.665 V and 110 °C with R and C × 1.15, ff is 0.735 V and −20 °C with R and C × 0.85, and every net carries 0.15 fF. A figure in bold misses its limit, and "failed" marks a run that gave no readable figure.

| bench | figure | limit | ss (sign-off corner) | ss, −20 °C | ss, R and C × 0.85 | ff (sign-off corner) | ff, 110 °C, 0.665 V | ff, R and C × 1.15 |
|---|---|---|---|---|---|---|---|---|
| osc | f_lowest_ghz | ≤ 4 | 1.634 | 1.545 | 2.5 | 2.947 | 2.895 | 1.858 |
| osc | f_highest_ghz | ≥ 6 | 6.987 | 7.264 | 8.702 | 10.89 | 9.805 | 8.344 |
| osc | overlap_min_pct | ≥ 30 | 96.13 | 83.02 | 97.17 | 125.9 | 118.1 | 87.18 |
| osc | f_max_ghz |  | 7.72 | 8.246 | 9.276 | 12.34 | 10.89 | 9.587 |
| osc | kv_over_f_min |  | 0.9341 | 1.082 | 0.7521 | 0.9994 | 0.9303 | 1.074 |
| osc | kv_over_f_max |  | 1.274 | 1.37 | 1.036 | 1.212 | 1.164 | 1.273 |
| osc | power_mw |  | 1.39 | 1.345 | 1.741 | 2.29 | 1.907 | 1.756 |
| pfd | reset_pulse_ps | 20 to 30 at tt | 35.34 | 31.58 | 35.34 | 21.28 | 26.46 | 21.27 |
| pfd | updn_skew_rise_ps | -2 to 2 | 0.374 | 0.313 | 0.374 | 0.278 | 0.35 | 0.275 |
| pfd | updn_skew_fall_ps | -2 to 2 | -0.2 | -0.138 | -0.201 | -0.058 | -0.115 | -0.057 |
| pfd | up_upb_rise_ps |  | -2.515 | -1.773 | -2.517 | -0.937 | -1.509 | -0.935 |
| pfd | up_upb_fall_ps |  | -1.558 | -1.096 | -1.554 | -1.299 | -1.457 | -1.301 |
| pfd | dn_dnb_rise_ps |  | -2.832 | -2.056 | -2.834 | -1.191 | -1.807 | -1.186 |
| pfd | dn_dnb_fall_ps |  | -1.194 | -0.802 | -1.188 | -1.153 | -1.219 | -1.148 |
| pfd | pfd_sampler_power_uw |  | 4.148 | 3.6 | 4.148 | 5.507 | 5.242 | 5.681 |
| pfd | net_minus_error_0_ps |  | -0.574 | -0.451 | -0.575 | -0.336 | -0.465 | -0.332 |
| pfd | q_err_0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd | error_in_p20_ps |  | 19.99 | 20 | 19.99 | 20 | 20 | 20 |
| pfd | net_pulse_p20_ps |  | 21.84 | 21.48 | 21.84 | 21.4 | 21.75 | 21.4 |
| pfd | net_minus_error_p20_ps |  | 1.842 | 1.485 | 1.842 | 1.4 | 1.751 | 1.404 |
| pfd | error_in_m20_ps |  | -19.99 | -19.99 | -19.99 | -19.99 | -19.98 | -19.99 |
| pfd | net_pulse_m20_ps |  | -23.06 | -22.42 | -23.06 | -21.99 | -22.66 | -22 |
| pfd | net_minus_error_m20_ps |  | -3.072 | -2.435 | -3.074 | -1.999 | -2.675 | -2.008 |
| pfd | q_err_p15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd | q_err_m15 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd | q_err_p60 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | q_err_m60 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | rst_updn_max_mv |  | 0.3029 | 0.3056 | 0.304 | 0.3834 | 0.3435 | 0.3824 |
| pfd | r5_pass | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| pfd | lock_threshold_pos_ps |  | 39.61 | 36.8 | 39.61 | 25.55 | 29.77 | 24.14 |
| pfd | lock_threshold_neg_ps |  | 39.61 | 35.39 | 39.61 | 25.55 | 29.77 | 24.14 |
| pfd | measure_failures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| div | div_ratio_n16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| div | div_ratio_n20 | 20 | 20 | 20 | 20 | 20 | 20 | 20 |
| div | div_ratio_n24 | 24 | 24 | 24 | 24 | 24 | 24 | 24 |
| div | div_ratio_dev_max | ≤ 0.25 | 0.00036 | 0.00039 | 0.00032 | 9.5e-05 | 0.000125 | 0.0001 |
| div | div_offset_n16 |  | 0.04832 | -0.01421 | 0.04855 | -0.1786 | -0.0967 | -0.1782 |
| div | div_offset_n20 |  | 0.00332 | -0.04969 | 0.003545 | -0.2021 | -0.1292 | -0.2019 |
| div | div_offset_n24 |  | -0.04538 | -0.09069 | -0.04524 | -0.2301 | -0.165 | -0.2298 |
| div | div_edge8_offset_n16 |  | 0.04821 | -0.01434 | 0.04844 | -0.1785 | -0.0967 | -0.1782 |
| div | div_latency_ps |  | 99.08 | 87.62 | 99.09 | 58.59 | 72.72 | 58.57 |
| div | div_release_phase |  | 0.5072 | 0.5115 | 0.5074 | 0.5043 | 0.5065 | 0.5046 |
| div | div_level_reset_v |  | 8.824e-06 | -2.724e-05 | 5.729e-06 | -5.252e-05 | -4.226e-06 | -5.065e-05 |
| div | p_tspc2_mw |  | 0.005326 | 0.004985 | 0.005326 | 0.007846 | 0.006572 | 0.007847 |
| div | p_count_mw |  | 0.003733 | 0.003347 | 0.003733 | 0.004753 | 0.004312 | 0.00475 |
| div | f_test_ghz |  | 16.1 | 16.1 | 16.1 | 16.1 | 16.1 | 16.1 |
| div | count_ok_fmax | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| div | fmax_headroom_ghz | ≥ 0 | 8.38 | 7.854 | 6.821 | 3.764 | 5.208 | 6.513 |
| ring | f_b0_vlo_ghz |  | 1.634 | 1.546 | 2.5 | 2.948 | 2.895 | 1.86 |
| ring | f_b0_vmid_ghz |  | 1.83 | 1.739 | 2.764 | 3.36 | 3.245 | 2.132 |
| ring | f_b0_vhi_ghz |  | 2.035 | 1.967 | 3.011 | 3.801 | 3.605 | 2.423 |
| ring | f_b7_vlo_ghz |  | 2.581 | 2.432 | 3.813 | 4.374 | 4.278 | 2.861 |
| ring | f_b7_vmid_ghz |  | 2.898 | 2.739 | 4.221 | 4.979 | 4.786 | 3.276 |
| ring | f_b7_vhi_ghz |  | 3.25 | 3.116 | 4.624 | 5.635 | 5.324 | 3.728 |
| ring | f_b8_vlo_ghz |  | 2.816 | 2.644 | 4.112 | 4.695 | 4.588 | 3.099 |
| ring | f_b8_vmid_ghz |  | 3.159 | 2.982 | 4.557 | 5.344 | 5.128 | 3.547 |
| ring | f_b8_vhi_ghz |  | 3.547 | 3.397 | 4.993 | 6.047 | 5.703 | 4.037 |
| ring | f_b15_vlo_ghz |  | 5.889 | 5.953 | 7.569 | 8.849 | 8.246 | 6.687 |
| ring | f_b15_vmid_ghz |  | 6.414 | 6.542 | 8.16 | 9.849 | 9.02 | 7.488 |
| ring | f_b15_vhi_ghz |  | 6.978 | 7.256 | 8.702 | 10.89 | 9.809 | 8.341 |
| ring | kvf_b8_per_v |  | 1.276 | 1.398 | 1.068 | 1.232 | 1.175 | 1.287 |
| ring | kvf_win_b0_per_v |  | 1.154 | 1.273 | 0.9741 | 1.209 | 1.152 | 1.256 |
| ring | kvf_win_b7_per_v |  | 1.215 | 1.313 | 1.01 | 1.207 | 1.15 | 1.261 |
| ring | kvf_win_b8_per_v |  | 1.217 | 1.329 | 1.018 | 1.205 | 1.145 | 1.259 |
| ring | kvf_win_b15_per_v |  | 0.8931 | 1.048 | 0.7309 | 0.987 | 0.9121 | 1.052 |
| ring | f_max_ghz |  | 7.711 | 8.24 | 9.279 | 12.34 | 10.89 | 9.586 |
| ring | p_osc_mw |  | 1.311 | 1.269 | 1.667 | 2.194 | 1.826 | 1.653 |
| ring | band_skew_ps | ≤ 10 | 7.02 | 6.58 | 7.08 | 5.72 | 6.17 | 5.48 |
| strongarm | power_uw |  | 1.186 | 1.007 | 1.185 | 1.553 | 1.499 | 1.554 |
| strongarm | kickback_mv | ≤ 0.1 | 0.02717 | 0.03192 | 0.0426 | 0.06293 | 0.0507 | 0.04173 |
| strongarm | kickback_c1_uv |  | 1.825 | 2.267 | 4.567 | 7.425 | 5.417 | 2.939 |
| strongarm | kickback_tap_mv |  | 0.4366 | 0.4535 | 0.5876 | 0.8311 | 0.7131 | 0.6183 |
| strongarm | threshold_above_mv | -15 to 15 | 0.0945 | 0.09495 | -0.1414 | 0.08047 | -0.1415 | -0.1109 |
| strongarm | threshold_below_mv | -15 to 15 | -0.1169 | -0.1173 | 0.04367 | 0.1069 | 0.04374 | -0.03116 |
| strongarm | resolve_ps | ≤ 2000 | 87.63 | 207 | 88.84 | 94.56 | 66.07 | 93.83 |
| strongarm | input_branch_pf | ≤ 0.2 | 0.1162 | 0.1158 | 0.08609 | 0.08644 | 0.08634 | 0.1164 |
| ugb | track_mv_vlo |  | -0.2965 | -0.6777 | -0.4949 | -0.2532 | -0.1415 | -0.1481 |
| ugb | track_mv_vmid |  | -0.1036 | -0.2253 | -0.199 | -0.0688 | -0.0266 | -0.03762 |
| ugb | track_mv_vhi |  | -0.1161 | -0.1053 | -0.1657 | -0.105 | -0.1125 | -0.08995 |
| ugb | track_mv_worst | ≤ 5 | 0.2965 | 0.6777 | 0.4949 | 0.2532 | 0.1415 | 0.1481 |
| ugb | ugb_idd_ua |  | 134 | 131.6 | 179.1 | 203.2 | 184.2 | 151.9 |
| ugb | precharge_ns | ≤ 200 | 111.6 | 124.5 | 70.58 | 61.29 | 58.42 | 107.4 |
| ugb | settle_ns_mid_hi |  | 15.45 | 17.32 | 9.508 | 7.629 | 8.093 | 8.836 |
| ugb | settle_ns_hi_mid |  | 25.47 | 19.57 | 16.99 | 8.844 | 12.61 | 14.56 |
| ugb | settle_ns_mid_lo |  | 35.81 | 135.6 | 58.69 | 10.19 | 14.39 | 15.92 |
| ugb | settle_ns_lo_mid |  | 15.09 | 17.14 | 14.78 | 7.432 | 7.888 | 9.122 |
| ugb | settle_ns_worst | ≤ 120 | 35.81 | **135.6** missed | 58.69 | 10.19 | 14.39 | 15.92 |
| ugb | c1_mv_precharge |  | 137.3 | 142.7 | 57.65 | 63.51 | 56.37 | 151.8 |
| ugb | c1_mv_mid_hi |  | 35.43 | 35.04 | 14.56 | 15.72 | 14.47 | 38.43 |
| ugb | c1_mv_hi_mid |  | 34.41 | 34.02 | 14.21 | 15.59 | 14.3 | 37.45 |
| ugb | c1_mv_mid_lo |  | 34.64 | 34.04 | 13.84 | 15.42 | 14.2 | 37.81 |
| ugb | c1_mv_lo_mid |  | 34.58 | 34.45 | 14.47 | 15.71 | 14.34 | 37.53 |
| cp | up_ua_vlo |  | 82.23 | 81.88 | 103.6 | 127 | 113.7 | 96.06 |
| cp | up_ua_vmid |  | 80.91 | 81.34 | 101.3 | 125.8 | 112 | 94.99 |
| cp | up_ua_vhi |  | 76.58 | 79.59 | 93.49 | 123.2 | 107.3 | 93.1 |
| cp | dn_ua_vlo |  | 82.41 | 81.88 | 103.5 | 127.2 | 114.2 | 96.17 |
| cp | dn_ua_vmid |  | 80.87 | 81.3 | 101.1 | 125.8 | 112.1 | 95.06 |
| cp | dn_ua_vhi |  | 76.58 | 79.49 | 93.17 | 123.2 | 107.5 | 93.17 |
| cp | mismatch_pct_vlo |  | -0.2198 | 0.000977 | 0.04733 | -0.1023 | -0.3967 | -0.118 |
| cp | mismatch_pct_vmid |  | 0.04549 | 0.04341 | 0.1581 | -0.031 | -0.03124 | -0.07577 |
| cp | mismatch_pct_vhi |  | 0.004179 | 0.122 | 0.3386 | -0.03004 | -0.1732 | -0.0816 |
| cp | mismatch_pct_worst | ≤ 4 | 0.2198 | 0.122 | 0.3386 | 0.1023 | 0.3967 | 0.118 |
| cp | leak_na_en0 | ≤ 50 | 0.09112 | 0.03826 | 0.1437 | 0.1077 | 0.08623 | 0.1089 |
| cp | leak_na_idle | ≤ 50 | 0.09135 | 0.03803 | 0.1433 | 0.1077 | 0.08612 | 0.1089 |
| cp | boost_up_ua |  | 156 | 160.4 | 189 | 249.1 | 218.8 | 188.6 |
| cp | boost_dn_ua |  | 156.1 | 160.1 | 187.6 | 249.5 | 218.2 | 189 |
| cp | boost_mismatch_pct |  | -0.05831 | 0.1616 | 0.7349 | -0.1412 | 0.2334 | -0.2452 |
| cp | cp_idd_ua |  | 188.9 | 188.6 | 236.2 | 294.3 | 262.3 | 223.1 |
| cp | up_pulse_ps |  | 30.19 | 29.99 | 30.19 | 30.05 | 30.13 | 30.05 |
| cp | dn_pulse_ps |  | 30.19 | 29.95 | 30.19 | 30.02 | 30.09 | 30.02 |
| cp | ripple_mv |  | 0.1451 | 0.1473 | 0.2208 | 0.2286 | 0.2176 | 0.15 |
| cp | drift_uv_cycle |  | -0.3 | -0.5 | -0.75 | -1.2 | -0.8 | -0.5 |
| outbuf | rise_6g_ps | ≤ 25 | 19.75 | 16.15 | 15.32 | 7.514 | 9.855 | 9.575 |
| outbuf | fall_6g_ps | ≤ 25 | 18.58 | 16.22 | 14.43 | 7.857 | 9.762 | 10.11 |
| outbuf | duty_err_6g_pct |  | 0.9805 | 0.9391 | 0.9484 | 0.552 | 0.684 | 0.6458 |
| outbuf | power_6g_uw |  | 87.55 | 86.62 | 71.43 | 94.85 | 78.42 | 114.7 |
| outbuf | in_rise_6g_ps |  | 6.315 | 5.229 | 6.263 | 4.25 | 5.432 | 4.306 |
| outbuf | rise_4g_ps | ≤ 37.5 | 19.75 | 16.15 | 15.32 | 7.514 | 9.854 | 9.575 |
| outbuf | fall_4g_ps | ≤ 37.5 | 18.58 | 16.23 | 14.43 | 7.858 | 9.766 | 10.11 |
| outbuf | duty_err_4g_pct |  | 0.654 | 0.626 | 0.6325 | 0.3679 | 0.4563 | 0.4308 |
| outbuf | power_4g_uw |  | 58.53 | 57.62 | 47.79 | 63.22 | 52.34 | 76.47 |
| outbuf | in_rise_4g_ps |  | 6.315 | 5.229 | 6.263 | 4.25 | 5.432 | 4.306 |

## Misses

- ugb `settle_ns_worst` at ss, −20 °C: 135.6 against ≤ 120 (*dewfall-synth: architecture and budgets*, "Blocks").

The limits come from the specification's rows for the osc bench, and otherwise from the block budgets of *dewfall-synth: architecture and budgets*, "Blocks", and the decks' own checks. `fmax_headroom_ghz` is the divider deck's test frequency less the highest frequency that the ring reached at the same column (band 15, vctrl at vdd, the larger of the ring deck's and the osc bench's).

# flf3 at the crossings

## 1. Runs

The crossings are corners beyond the locked ones, each run once outside CI. Processes ss and ff run with typical resistors and capacitors at -40 and 85 C, at the specification's 1.8 V and at 1.62 V beyond it. ss_rlow_clow and ff_rhigh_chigh, where the passives cross the transistors, are locked corners and run at every temperature in the sign-off, run L11.

`python3 -m errflf.report.crossings` at commit c4a14f1 ran them on the netlist that run L11 extracted from flf3, and on the cells' netlists that run C9 extracted. The ac, supply and startup testbenches of flf3 find their own trim code at 27 C. The op testbenches of ota_se, ota_do, bias, vcm and precharge hold the code that flf3 found at the same crossing. A figure is judged by its row of the specification or of signoff/cells.toml. A testbench that fails to simulate leaves no figure, and each of its rows counts as missed there.

## 2. ss, -40 C, 1.8 V

flf3 found code 27. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 0.9291 | 0.7 to 1.3 | met |
| flf3_ac | lp_dc_gain | -0.02029 | -1 to 1 | met |
| flf3_supply | idd_enabled | 39.41 | 80 or less | met |
| flf3_supply | idd_disabled | 0.001862 | 0.5 or less | met |
| flf3_startup | t_enable | 2.001 | 5 or less | met |
| flf3_ac | lp_atten_3mhz | 4.77 | 25 or more | missed, stretch |
| flf3_ac | hp_shape | 0.46 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 1.164 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.791 | 3.74 to 5.61 | missed |
| op_se | se_gm_up | 0.993 | 0.95 or more | met |
| op_se | se_gm_down | 0.9964 | 0.95 or more | met |
| op_se | se_gm_over_gout | 123.1 | 100 or more | met |
| op_se | se_idd | 5.79 | 12 or less | met |
| op_se | se_idd_off | 1.915e-07 | 0.05 or less | met |
| op_do | do_gmp | 21.96 | 14.96 to 22.44 | met |
| op_do | do_gmn | -5.491 | -5.61 to -3.74 | met |
| op_do | do_gm_second | 1 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 483.5 | 100 or more | met |
| op_do | do_gmn_over_gout | 483.5 | 100 or more | met |
| op_do | do_idd | 6.511 | 13.5 or less | met |
| op_do | do_idd_off | 1.904e-06 | 0.05 or less | met |
| op_bias | bias_idd | 6.985 | 10 or less | met |
| op_bias | bias_idd_off | 6.935e-07 | 0.05 or less | met |
| op_vcm | vcm_level | 0.497 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.345 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 2.298e-06 | 0.05 or less | met |
| op_precharge | precharge_level | 0.4994 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 1 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 0.2794 | 1 or less | met |
| op_precharge | precharge_idd | 36 | 45 or less | met |
| op_precharge | precharge_idd_filt | 4.607e-06 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 1.092e-07 | 0.05 or less | met |

## 3. ff, 85 C, 1.8 V

flf3 found code 27. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 1.028 | 0.7 to 1.3 | met |
| flf3_ac | lp_dc_gain | -0.02124 | -1 to 1 | met |
| flf3_supply | idd_enabled | 57.06 | 80 or less | met |
| flf3_supply | idd_disabled | 0.008466 | 0.5 or less | met |
| flf3_startup | t_enable | 2.001 | 5 or less | met |
| flf3_ac | lp_atten_3mhz | 8.862 | 25 or more | missed, stretch |
| flf3_ac | hp_shape | 0.479 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 1.001 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.829 | 3.74 to 5.61 | missed |
| op_se | se_gm_up | 0.9956 | 0.95 or more | met |
| op_se | se_gm_down | 1.001 | 0.95 or more | met |
| op_se | se_gm_over_gout | 116.1 | 100 or more | met |
| op_se | se_idd | 8.568 | 12 or less | met |
| op_se | se_idd_off | 0.0001268 | 0.05 or less | met |
| op_do | do_gmp | 22.48 | 14.96 to 22.44 | missed |
| op_do | do_gmn | -5.621 | -5.61 to -3.74 | missed |
| op_do | do_gm_second | 1 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 479.6 | 100 or more | met |
| op_do | do_gmn_over_gout | 479.6 | 100 or more | met |
| op_do | do_idd | 9.64 | 13.5 or less | met |
| op_do | do_idd_off | 9.177e-05 | 0.05 or less | met |
| op_bias | bias_idd | 9.672 | 10 or less | met |
| op_bias | bias_idd_off | 0.0001305 | 0.05 or less | met |
| op_vcm | vcm_level | 0.4981 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.351 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 0.003144 | 0.05 or less | met |
| op_precharge | precharge_level | 0.5001 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 1 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 0.2801 | 1 or less | met |
| op_precharge | precharge_idd | 35.99 | 45 or less | met |
| op_precharge | precharge_idd_filt | 0.006298 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 0.002395 | 0.05 or less | met |

## 4. ff, 85 C, 1.62 V

flf3 found code 28. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 0.6549 | 0.7 to 1.3 | missed |
| flf3_ac | lp_dc_gain | -0.07506 | -1 to 1 | met |
| flf3_supply | idd_enabled | 57.38 | 80 or less | met |
| flf3_supply | idd_disabled | 0.007607 | 0.5 or less | met |
| flf3_startup | t_enable | 2.002 | 5 or less | met |
| flf3_ac | lp_atten_3mhz | 7.82 | 25 or more | missed, stretch |
| flf3_ac | hp_shape | 0.457 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 1.577 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.966 | 3.74 to 5.61 | missed |
| op_se | se_gm_up | 0.9577 | 0.95 or more | met |
| op_se | se_gm_down | 1.035 | 0.95 or more | met |
| op_se | se_gm_over_gout | 109.8 | 100 or more | met |
| op_se | se_idd | 8.653 | 12 or less | met |
| op_se | se_idd_off | 0.0001244 | 0.05 or less | met |
| op_do | do_gmp | 22.45 | 14.96 to 22.44 | missed |
| op_do | do_gmn | -5.613 | -5.61 to -3.74 | missed |
| op_do | do_gm_second | 0.9999 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 432 | 100 or more | met |
| op_do | do_gmn_over_gout | 432 | 100 or more | met |
| op_do | do_idd | 9.732 | 13.5 or less | met |
| op_do | do_idd_off | 8.813e-05 | 0.05 or less | met |
| op_bias | bias_idd | 9.687 | 10 or less | met |
| op_bias | bias_idd_off | 0.0001248 | 0.05 or less | met |
| op_vcm | vcm_level | 0.4978 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.215 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 0.002673 | 0.05 or less | met |
| op_precharge | precharge_level | 0.4998 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 1 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 0.2825 | 1 or less | met |
| op_precharge | precharge_idd | 32.34 | 45 or less | met |
| op_precharge | precharge_idd_filt | 0.005354 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 0.002066 | 0.05 or less | met |

## 5. ss, -40 C, 1.62 V

No testbench of flf3 found a code. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | none | 0.7 to 1.3 | missed, the run failed |
| flf3_ac | lp_dc_gain | none | -1 to 1 | missed, the run failed |
| flf3_supply | idd_enabled | none | 80 or less | missed, the run failed |
| flf3_supply | idd_disabled | none | 0.5 or less | missed, the run failed |
| flf3_startup | t_enable | none | 5 or less | missed, the run failed |
| flf3_ac | lp_atten_3mhz | none | 25 or more | missed, the run failed, stretch |
| flf3_ac | hp_shape | none | 0.9 to 1.1 | missed, the run failed, stretch |
| flf3_ac | bp_shape | none | 0.85 to 0.93 | missed, the run failed, stretch |
| op_se | se_gm | none | 3.74 to 5.61 | missed, the run failed |
| op_se | se_gm_up | none | 0.95 or more | missed, the run failed |
| op_se | se_gm_down | none | 0.95 or more | missed, the run failed |
| op_se | se_gm_over_gout | none | 100 or more | missed, the run failed |
| op_se | se_idd | none | 12 or less | missed, the run failed |
| op_se | se_idd_off | none | 0.05 or less | missed, the run failed |
| op_do | do_gmp | none | 14.96 to 22.44 | missed, the run failed |
| op_do | do_gmn | none | -5.61 to -3.74 | missed, the run failed |
| op_do | do_gm_second | none | 0.98 to 1.02 | missed, the run failed |
| op_do | do_gmp_over_gout | none | 100 or more | missed, the run failed |
| op_do | do_gmn_over_gout | none | 100 or more | missed, the run failed |
| op_do | do_idd | none | 13.5 or less | missed, the run failed |
| op_do | do_idd_off | none | 0.05 or less | missed, the run failed |
| op_bias | bias_idd | none | 10 or less | missed, the run failed |
| op_bias | bias_idd_off | none | 0.05 or less | missed, the run failed |
| op_vcm | vcm_level | none | 0.49 to 0.51 | missed, the run failed |
| op_vcm | vcm_idd | none | 1 to 2 | missed, the run failed |
| op_vcm | vcm_idd_off | none | 0.05 or less | missed, the run failed |
| op_precharge | precharge_level | none | 0.49 to 0.51 | missed, the run failed |
| op_precharge | precharge_input | none | 0.99 to 1.01 | missed, the run failed |
| op_precharge | precharge_time | none | 1 or less | missed, the run failed |
| op_precharge | precharge_idd | none | 45 or less | missed, the run failed |
| op_precharge | precharge_idd_filt | none | 0.05 or less | missed, the run failed |
| op_precharge | precharge_idd_off | none | 0.05 or less | missed, the run failed |

## 6. Misses

The table below gives every binding or cell row missed at a crossing. Each stands in signoff/pending under its key.

| Crossing | Row | Value | Key |
|---|---|---|---|
| ss, -40 C, 1.8 V | se_gm | 5.791 | errflf:crossing-ss-m40c-1v80-se_gm |
| ff, 85 C, 1.8 V | se_gm | 5.829 | errflf:crossing-ff-85c-1v80-se_gm |
| ff, 85 C, 1.8 V | do_gmp | 22.48 | errflf:crossing-ff-85c-1v80-do_gmp |
| ff, 85 C, 1.8 V | do_gmn | -5.621 | errflf:crossing-ff-85c-1v80-do_gmn |
| ff, 85 C, 1.62 V | lp_f3db | 0.6549 | errflf:crossing-ff-85c-1v62-lp_f3db |
| ff, 85 C, 1.62 V | se_gm | 5.966 | errflf:crossing-ff-85c-1v62-se_gm |
| ff, 85 C, 1.62 V | do_gmp | 22.45 | errflf:crossing-ff-85c-1v62-do_gmp |
| ff, 85 C, 1.62 V | do_gmn | -5.613 | errflf:crossing-ff-85c-1v62-do_gmn |
| ss, -40 C, 1.62 V | lp_f3db | none | errflf:crossing-ss-m40c-1v62-lp_f3db |
| ss, -40 C, 1.62 V | lp_dc_gain | none | errflf:crossing-ss-m40c-1v62-lp_dc_gain |
| ss, -40 C, 1.62 V | idd_enabled | none | errflf:crossing-ss-m40c-1v62-idd_enabled |
| ss, -40 C, 1.62 V | idd_disabled | none | errflf:crossing-ss-m40c-1v62-idd_disabled |
| ss, -40 C, 1.62 V | t_enable | none | errflf:crossing-ss-m40c-1v62-t_enable |
| ss, -40 C, 1.62 V | se_gm | none | errflf:crossing-ss-m40c-1v62-se_gm |
| ss, -40 C, 1.62 V | se_gm_up | none | errflf:crossing-ss-m40c-1v62-se_gm_up |
| ss, -40 C, 1.62 V | se_gm_down | none | errflf:crossing-ss-m40c-1v62-se_gm_down |
| ss, -40 C, 1.62 V | se_gm_over_gout | none | errflf:crossing-ss-m40c-1v62-se_gm_over_gout |
| ss, -40 C, 1.62 V | se_idd | none | errflf:crossing-ss-m40c-1v62-se_idd |
| ss, -40 C, 1.62 V | se_idd_off | none | errflf:crossing-ss-m40c-1v62-se_idd_off |
| ss, -40 C, 1.62 V | do_gmp | none | errflf:crossing-ss-m40c-1v62-do_gmp |
| ss, -40 C, 1.62 V | do_gmn | none | errflf:crossing-ss-m40c-1v62-do_gmn |
| ss, -40 C, 1.62 V | do_gm_second | none | errflf:crossing-ss-m40c-1v62-do_gm_second |
| ss, -40 C, 1.62 V | do_gmp_over_gout | none | errflf:crossing-ss-m40c-1v62-do_gmp_over_gout |
| ss, -40 C, 1.62 V | do_gmn_over_gout | none | errflf:crossing-ss-m40c-1v62-do_gmn_over_gout |
| ss, -40 C, 1.62 V | do_idd | none | errflf:crossing-ss-m40c-1v62-do_idd |
| ss, -40 C, 1.62 V | do_idd_off | none | errflf:crossing-ss-m40c-1v62-do_idd_off |
| ss, -40 C, 1.62 V | bias_idd | none | errflf:crossing-ss-m40c-1v62-bias_idd |
| ss, -40 C, 1.62 V | bias_idd_off | none | errflf:crossing-ss-m40c-1v62-bias_idd_off |
| ss, -40 C, 1.62 V | vcm_level | none | errflf:crossing-ss-m40c-1v62-vcm_level |
| ss, -40 C, 1.62 V | vcm_idd | none | errflf:crossing-ss-m40c-1v62-vcm_idd |
| ss, -40 C, 1.62 V | vcm_idd_off | none | errflf:crossing-ss-m40c-1v62-vcm_idd_off |
| ss, -40 C, 1.62 V | precharge_level | none | errflf:crossing-ss-m40c-1v62-precharge_level |
| ss, -40 C, 1.62 V | precharge_input | none | errflf:crossing-ss-m40c-1v62-precharge_input |
| ss, -40 C, 1.62 V | precharge_time | none | errflf:crossing-ss-m40c-1v62-precharge_time |
| ss, -40 C, 1.62 V | precharge_idd | none | errflf:crossing-ss-m40c-1v62-precharge_idd |
| ss, -40 C, 1.62 V | precharge_idd_filt | none | errflf:crossing-ss-m40c-1v62-precharge_idd_filt |
| ss, -40 C, 1.62 V | precharge_idd_off | none | errflf:crossing-ss-m40c-1v62-precharge_idd_off |

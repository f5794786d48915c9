# flf3 at the crossings

## 1. Runs

The crossings are corners beyond the locked ones, each run once outside CI. Processes ss and ff run with typical resistors and capacitors at -40 and 85 C, at the specification's 1.8 V and at 1.62 V beyond it. ss_rlow_clow and ff_rhigh_chigh, where the passives cross the transistors, are locked corners and run at every temperature in the sign-off, run B1.

`python3 -m errflf.report.crossings` at commit 898063c ran them on the netlist that run B1 extracted from flf3, and on the cells' netlists that run B1 extracted. The ac, supply and startup testbenches of flf3 find their own trim code at 27 C. The op testbenches of ota_se, ota_do, bias, vcm and precharge hold the code that flf3 found at the same crossing. A figure is judged by its row of the specification or of signoff/cells.toml.

## 2. ss, -40 C, 1.8 V

flf3 found code 26. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 1.036 | 0.7 to 1.3 | met |
| flf3_ac | lp_dc_gain | -0.02027 | -1 to 1 | met |
| flf3_supply | idd_enabled | 37.75 | 80 or less | met |
| flf3_supply | idd_disabled | 0.003865 | 0.5 or less | met |
| flf3_startup | t_enable | 0.04272 | 5 or less | met |
| flf3_ac | lp_atten_3mhz | 26.15 | 25 or more | met, stretch |
| flf3_ac | hp_shape | 0.2948 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 0.6297 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.628 | 3.74 to 5.61 | missed |
| op_se | se_gm_up | 0.9935 | 0.95 or more | met |
| op_se | se_gm_down | 0.9951 | 0.95 or more | met |
| op_se | se_gm_over_gout | 123.3 | 100 or more | met |
| op_se | se_idd | 5.534 | 12 or less | met |
| op_se | se_idd_off | 1.916e-07 | 0.05 or less | met |
| op_do | do_gmp | 21.34 | 14.96 to 22.44 | met |
| op_do | do_gmn | -5.335 | -5.61 to -3.74 | met |
| op_do | do_gm_second | 1 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 485.7 | 100 or more | met |
| op_do | do_gmn_over_gout | 485.7 | 100 or more | met |
| op_do | do_idd | 6.223 | 13.5 or less | met |
| op_do | do_idd_off | 1.904e-06 | 0.05 or less | met |
| op_bias | bias_idd | 6.701 | 10 or less | met |
| op_bias | bias_idd_off | 6.935e-07 | 0.05 or less | met |
| op_vcm | vcm_level | 0.497 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.345 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 2.298e-06 | 0.05 or less | met |
| op_precharge | precharge_level | 0.4994 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 1 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 0.4354 | 1 or less | met |
| op_precharge | precharge_idd | 36 | 45 or less | met |
| op_precharge | precharge_idd_filt | 4.607e-06 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 1.092e-07 | 0.05 or less | met |

## 3. ff, 85 C, 1.8 V

flf3 found code 26. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 1.042 | 0.7 to 1.3 | met |
| flf3_ac | lp_dc_gain | -0.02105 | -1 to 1 | met |
| flf3_supply | idd_enabled | 54.54 | 80 or less | met |
| flf3_supply | idd_disabled | 0.01126 | 0.5 or less | met |
| flf3_startup | t_enable | 0.03015 | 5 or less | met |
| flf3_ac | lp_atten_3mhz | 25.19 | 25 or more | met, stretch |
| flf3_ac | hp_shape | 0.3181 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 0.6367 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.668 | 3.74 to 5.61 | missed |
| op_se | se_gm_up | 0.9962 | 0.95 or more | met |
| op_se | se_gm_down | 1 | 0.95 or more | met |
| op_se | se_gm_over_gout | 117.2 | 100 or more | met |
| op_se | se_idd | 8.176 | 12 or less | met |
| op_se | se_idd_off | 0.0001268 | 0.05 or less | met |
| op_do | do_gmp | 21.89 | 14.96 to 22.44 | met |
| op_do | do_gmn | -5.472 | -5.61 to -3.74 | met |
| op_do | do_gm_second | 1 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 486.8 | 100 or more | met |
| op_do | do_gmn_over_gout | 486.8 | 100 or more | met |
| op_do | do_idd | 9.199 | 13.5 or less | met |
| op_do | do_idd_off | 9.177e-05 | 0.05 or less | met |
| op_bias | bias_idd | 9.255 | 10 or less | met |
| op_bias | bias_idd_off | 0.0001305 | 0.05 or less | met |
| op_vcm | vcm_level | 0.4981 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.351 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 0.003144 | 0.05 or less | met |
| op_precharge | precharge_level | 0.5001 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 1 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 0.4367 | 1 or less | met |
| op_precharge | precharge_idd | 35.99 | 45 or less | met |
| op_precharge | precharge_idd_filt | 0.006298 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 0.002395 | 0.05 or less | met |

## 4. ff, 85 C, 1.62 V

flf3 found code 26. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 0.7926 | 0.7 to 1.3 | met |
| flf3_ac | lp_dc_gain | -0.09181 | -1 to 1 | met |
| flf3_supply | idd_enabled | 52.15 | 80 or less | met |
| flf3_supply | idd_disabled | 0.01047 | 0.5 or less | met |
| flf3_startup | t_enable | 0.5215 | 5 or less | met |
| flf3_ac | lp_atten_3mhz | 26.38 | 25 or more | met, stretch |
| flf3_ac | hp_shape | 0.3209 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 0.6328 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.625 | 3.74 to 5.61 | missed |
| op_se | se_gm_up | 0.9674 | 0.95 or more | met |
| op_se | se_gm_down | 1.024 | 0.95 or more | met |
| op_se | se_gm_over_gout | 112.3 | 100 or more | met |
| op_se | se_idd | 7.843 | 12 or less | met |
| op_se | se_idd_off | 0.0001244 | 0.05 or less | met |
| op_do | do_gmp | 21.23 | 14.96 to 22.44 | met |
| op_do | do_gmn | -5.308 | -5.61 to -3.74 | met |
| op_do | do_gm_second | 0.9999 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 447.9 | 100 or more | met |
| op_do | do_gmn_over_gout | 447.9 | 100 or more | met |
| op_do | do_idd | 8.822 | 13.5 or less | met |
| op_do | do_idd_off | 8.813e-05 | 0.05 or less | met |
| op_bias | bias_idd | 8.808 | 10 or less | met |
| op_bias | bias_idd_off | 0.0001248 | 0.05 or less | met |
| op_vcm | vcm_level | 0.4978 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.215 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 0.002673 | 0.05 or less | met |
| op_precharge | precharge_level | 0.4998 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 1 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 0.441 | 1 or less | met |
| op_precharge | precharge_idd | 32.34 | 45 or less | met |
| op_precharge | precharge_idd_filt | 0.005354 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 0.002066 | 0.05 or less | met |

## 5. ss, -40 C, 1.62 V

flf3 found code 26. The table below gives every figure.

| Testbench | Row | Value | Bound | Status |
|---|---|---|---|---|
| flf3_ac | lp_f3db | 0.4565 | 0.7 to 1.3 | missed |
| flf3_ac | lp_dc_gain | -0.09751 | -1 to 1 | met |
| flf3_supply | idd_enabled | 35.39 | 80 or less | met |
| flf3_supply | idd_disabled | 0.003877 | 0.5 or less | met |
| flf3_startup | t_enable | 6.381 | 5 or less | missed |
| flf3_ac | lp_atten_3mhz | 27.99 | 25 or more | met, stretch |
| flf3_ac | hp_shape | 0.3002 | 0.9 to 1.1 | missed, stretch |
| flf3_ac | bp_shape | 0.6229 | 0.85 to 0.93 | missed, stretch |
| op_se | se_gm | 5.554 | 3.74 to 5.61 | met |
| op_se | se_gm_up | 0.9069 | 0.95 or more | missed |
| op_se | se_gm_down | 1.049 | 0.95 or more | met |
| op_se | se_gm_over_gout | 122.7 | 100 or more | met |
| op_se | se_idd | 5.209 | 12 or less | met |
| op_se | se_idd_off | 6.845e-08 | 0.05 or less | met |
| op_do | do_gmp | 20.35 | 14.96 to 22.44 | met |
| op_do | do_gmn | -5.086 | -5.61 to -3.74 | met |
| op_do | do_gm_second | 0.9999 | 0.98 to 1.02 | met |
| op_do | do_gmp_over_gout | 461.4 | 100 or more | met |
| op_do | do_gmn_over_gout | 461.3 | 100 or more | met |
| op_do | do_idd | 5.857 | 13.5 or less | met |
| op_do | do_idd_off | 5.382e-07 | 0.05 or less | met |
| op_bias | bias_idd | 6.242 | 10 or less | met |
| op_bias | bias_idd_off | 1.922e-07 | 0.05 or less | met |
| op_vcm | vcm_level | 0.4965 | 0.49 to 0.51 | met |
| op_vcm | vcm_idd | 1.208 | 1 to 2 | met |
| op_vcm | vcm_idd_off | 6.247e-07 | 0.05 or less | met |
| op_precharge | precharge_level | 0.4989 | 0.49 to 0.51 | met |
| op_precharge | precharge_input | 0.9985 | 0.99 to 1.01 | met |
| op_precharge | precharge_time | 1.65 | 1 or less | missed |
| op_precharge | precharge_idd | 32.35 | 45 or less | met |
| op_precharge | precharge_idd_filt | 1.258e-06 | 0.05 or less | met |
| op_precharge | precharge_idd_off | 3.78e-08 | 0.05 or less | met |

## 6. Misses

The table below gives every binding or cell row missed at a crossing. Each stands in signoff/pending under its key.

| Crossing | Row | Value | Key |
|---|---|---|---|
| ss, -40 C, 1.8 V | se_gm | 5.628 | errflf:crossing-ss-m40c-1v80-se_gm |
| ff, 85 C, 1.8 V | se_gm | 5.668 | errflf:crossing-ff-85c-1v80-se_gm |
| ff, 85 C, 1.62 V | se_gm | 5.625 | errflf:crossing-ff-85c-1v62-se_gm |
| ss, -40 C, 1.62 V | lp_f3db | 0.4565 | errflf:crossing-ss-m40c-1v62-lp_f3db |
| ss, -40 C, 1.62 V | t_enable | 6.381 | errflf:crossing-ss-m40c-1v62-t_enable |
| ss, -40 C, 1.62 V | se_gm_up | 0.9069 | errflf:crossing-ss-m40c-1v62-se_gm_up |
| ss, -40 C, 1.62 V | precharge_time | 1.65 | errflf:crossing-ss-m40c-1v62-precharge_time |

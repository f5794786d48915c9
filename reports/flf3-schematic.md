# flf3 on the schematic

## 1. Run

Every figure here comes from run S2, `signoff run signoff/flf3.toml` at commit c880384, on the schematic netlists of flf3 and its cells, since the block has no layout yet. Each testbench finds its trim code at 27 C and IN = VCM with the taps loaded, holds it at the run's temperature, and prints the worst of IN = 0.8, 0.9 and 1.0 V. A prediction is the sizing's figure of the sizes file, found the same way, and the goal is 15 %.

## 2. Trim codes

The table below gives the code that each corner takes at 27 C.

| Corner | Simulated | Predicted |
|---|---|---|
| ff_rhigh_chigh | 31 | 31 |
| ff_rlow_clow | 21 | 28 |
| ss_rhigh_chigh | 31 | 31 |
| ss_rlow_clow | 22 | 28 |
| tt | 30 | 31 |

Over the 40 mismatch samples at tt the code runs from 28 to 31.

## 3. Rows

The table below gives each row's worst figure over the corners and temperatures, or over the mismatch samples for a row that names them, with the margin to its nearer bound.

| Row | Limit | Worst | At | Input (V) | Margin | Status |
|---|---|---|---|---|---|---|
| lp_f3db | 0.7 or more and 1.3 or less MHz | 0.8512 | ss_rhigh_chigh, 85 C | 1 | +0.1512 | met |
| lp_dc_gain | -1 or more and 1 or less dB | -0.02589 | ss_rhigh_chigh, 85 C | 0.8 | +0.9741 | met |
| idd_enabled | 80 or less uA | 68.05 | tt, 85 C |  | +11.95 | met |
| idd_disabled | 0.5 or less uA | 0.005878 | ff_rlow_clow, 85 C |  | +0.4941 | met |
| t_enable | 5 or less us | 4.63 | ss_rhigh_chigh, -40 C | 0.8 | +0.3696 | met |
| lp_f3db_mc | 0.7 or more and 1.3 or less MHz | 1.059 | tt, sample 24 | 0.8 | +0.2409 | met |
| lp_dc_gain_mc | -1 or more and 1 or less dB | -0.2876 | tt, sample 19 | 0.8 | +0.7124 | met |
| idd_enabled_mc | 80 or less uA | 63.4 | tt, sample 15 |  | +16.6 | met |
| t_enable_mc | 5 or less us | 6.875 | tt, sample 19 | 0.8 | -1.875 | missed |
| lp_atten_3mhz | 25 or more dB | 19.43 | tt, -40 C |  | -5.57 | missed, stretch |
| hp_shape | 0.9 or more and 1.1 or less | 0.4689 | ss_rlow_clow, -40 C |  | -0.4311 | missed, stretch |
| bp_shape | 0.85 or more and 0.93 or less | 0.6839 | ss_rlow_clow, 85 C |  | -0.1661 | missed, stretch |

## 4. Predicted beside simulated

The table below gives the three figures that the sizing predicts at each corner and temperature. lp_f3db and t_enable are the worst of the three inputs, and idd is read at VCM. The predicted t_enable is the 2 us after which the testbench raises EN_FILT and the filter's predicted settling to 1 % of IN = 0.8 V.

| At | lp_f3db (MHz) | Predicted | idd (uA) | Predicted | t_enable (us) | Predicted |
|---|---|---|---|---|---|---|
| ff_rhigh_chigh, -40 C | 0.8677 | 0.7301 (+18.8 %) | 40.16 | 38.41 (+4.6 %) | 4.571 | 2.733 (+67.3 %) |
| ff_rhigh_chigh, 27 C | 0.8644 | 0.728 (+18.7 %) | 51.19 | 48.02 (+6.6 %) | 4.454 | 2.736 (+62.8 %) |
| ff_rhigh_chigh, 85 C | 0.8633 | 0.7237 (+19.3 %) | 59.54 | 56.29 (+5.8 %) | 4.437 | 2.739 (+62.0 %) |
| ff_rlow_clow, -40 C | 1.023 | 1.04 (-1.7 %) | 35.38 | 49.83 (-29.0 %) | 4.261 | 2.792 (+52.6 %) |
| ff_rlow_clow, 27 C | 1.017 | 1.033 (-1.5 %) | 46.01 | 63.13 (-27.1 %) | 4.199 | 2.835 (+48.1 %) |
| ff_rlow_clow, 85 C | 1.017 | 1.027 (-1.0 %) | 56.41 | 74.61 (-24.4 %) | 4.197 | 2.834 (+48.1 %) |
| ss_rhigh_chigh, -40 C | 0.8539 | 0.7203 (+18.6 %) | 40.69 | 38.92 (+4.6 %) | 4.63 | 2.745 (+68.7 %) |
| ss_rhigh_chigh, 27 C | 0.8516 | 0.7143 (+19.2 %) | 49.5 | 49.29 (+0.4 %) | 4.538 | 2.747 (+65.2 %) |
| ss_rhigh_chigh, 85 C | 0.8512 | 0.714 (+19.2 %) | 58.94 | 58.2 (+1.3 %) | 4.521 | 3.154 (+43.3 %) |
| ss_rlow_clow, -40 C | 1.033 | 1.029 (+0.4 %) | 39.95 | 50.93 (-21.6 %) | 4.288 | 2.851 (+50.4 %) |
| ss_rlow_clow, 27 C | 1.035 | 1.016 (+1.9 %) | 49.95 | 65.48 (-23.7 %) | 4.216 | 2.868 (+47.0 %) |
| ss_rlow_clow, 85 C | 1.042 | 0.998 (+4.4 %) | 59.69 | 78.08 (-23.6 %) | 4.213 | 2.877 (+46.4 %) |
| tt, -40 C | 1.045 | 0.8971 (+16.5 %) | 44.94 | 46.76 (-3.9 %) | 4.204 | 2.599 (+61.8 %) |
| tt, 27 C | 1.045 | 0.8895 (+17.4 %) | 55.98 | 59.38 (-5.7 %) | 4.144 | 2.931 (+41.4 %) |
| tt, 85 C | 1.049 | 0.8874 (+18.2 %) | 68.05 | 70.33 (-3.2 %) | 4.136 | 2.93 (+41.2 %) |

The predictions that miss the 15 % goal are given in the table below. Each corner's misses of a figure stand in signoff/pending as one row errflf:sizing:FIGURE:CORNER.

| Figure | At | Error |
|---|---|---|
| lp_f3db_mhz | ff_rhigh_chigh, -40 C | +18.8 % |
| t_settle_us | ff_rhigh_chigh, -40 C | +67.3 % |
| lp_f3db_mhz | ff_rhigh_chigh, 27 C | +18.7 % |
| t_settle_us | ff_rhigh_chigh, 27 C | +62.8 % |
| lp_f3db_mhz | ff_rhigh_chigh, 85 C | +19.3 % |
| t_settle_us | ff_rhigh_chigh, 85 C | +62.0 % |
| idd_on_ua | ff_rlow_clow, -40 C | -29.0 % |
| t_settle_us | ff_rlow_clow, -40 C | +52.6 % |
| idd_on_ua | ff_rlow_clow, 27 C | -27.1 % |
| t_settle_us | ff_rlow_clow, 27 C | +48.1 % |
| idd_on_ua | ff_rlow_clow, 85 C | -24.4 % |
| t_settle_us | ff_rlow_clow, 85 C | +48.1 % |
| lp_f3db_mhz | ss_rhigh_chigh, -40 C | +18.6 % |
| t_settle_us | ss_rhigh_chigh, -40 C | +68.7 % |
| lp_f3db_mhz | ss_rhigh_chigh, 27 C | +19.2 % |
| t_settle_us | ss_rhigh_chigh, 27 C | +65.2 % |
| lp_f3db_mhz | ss_rhigh_chigh, 85 C | +19.2 % |
| t_settle_us | ss_rhigh_chigh, 85 C | +43.3 % |
| idd_on_ua | ss_rlow_clow, -40 C | -21.6 % |
| t_settle_us | ss_rlow_clow, -40 C | +50.4 % |
| idd_on_ua | ss_rlow_clow, 27 C | -23.7 % |
| t_settle_us | ss_rlow_clow, 27 C | +47.0 % |
| idd_on_ua | ss_rlow_clow, 85 C | -23.6 % |
| t_settle_us | ss_rlow_clow, 85 C | +46.4 % |
| lp_f3db_mhz | tt, -40 C | +16.5 % |
| t_settle_us | tt, -40 C | +61.8 % |
| lp_f3db_mhz | tt, 27 C | +17.4 % |
| t_settle_us | tt, 27 C | +41.4 % |
| lp_f3db_mhz | tt, 85 C | +18.2 % |
| t_settle_us | tt, 85 C | +41.2 % |

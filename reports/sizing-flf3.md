# flf3 sizing: predicted beside simulated

## 1. Run

Every figure here comes from run Z4: `python3 -m errflf.gmid.sweep`, then `errflf size specs/flf3.toml` and `errflf report specs/flf3.toml`, at commit dc9263d with uncommitted changes. The predictions come from the gm/ID tables and from the extracted MiM array and OTA output wiring of sign-off run C2 at 87e48a3. The simulated figures are ngspice runs of the sized OTAs on the schematic, each at the corner, temperature and trim code of its row, its bias line fed with the bias current that the sizing predicts. The bias core is predicted here, and reports/cells.md gives the figures of the bias cell.

ngspice 45 drops the .model temperature coefficient of a resistor whose value depends on node voltages. The body of res_xhigh_po is such a resistor, so every simulation here and in signoff sees it flat over temperature. The sizing therefore predicts twice, as simulated and with the kit's body tc put back (tc1 = -1.47e-3 - 5e-7 x the sheet resistance, -2.47e-3 at the typical level), and the current rule holds for both.

## 2. Design

The table below gives the choices that the sizing made.

| Item | Choice |
|---|---|
| gm of each integrator | 18.696 uS at C1 = 3.152 pF as extracted |
| k, every current into the HP node | 0.25 |
| tracking | way a, attempt ends (cut-off study, section 6) |
| input pairs and bias core | sky130_fd_pr__nfet_01v8_lvt, 1/4 um fingers |
| ota_do pair | 3 fingers a side, tail 6 fingers of 4/1 um |
| ota_se pair at k = 1 | 12 fingers a side, 12 tail fingers a side |
| loads and mirrors | PMOS 4/2 um, NMOS 2/8 um |
| bias core | M1 3 fingers, M2 12, line diode 6 tail fingers at 2 times a branch's current, R nominal 50.35 kOhm |
| trim ladder | 25 + 31 LSB of 1.41/3.64 um units of 4 LSB |
| trim switches | 6 fingers of 4/0.15 um sky130_fd_pr__nfet_01v8 each, sources up to 0.07 V |
| Rs ladder of ota_se at k = 1 | 31 + 31 LSB of 1.41/4.3 um units, the same TRIM bits |
| Rs switches at k = 1 | 8 fingers of 4/0.15 um sky130_fd_pr__nfet_01v8 each, sources up to 0.41 V |
| caps | 8 : 4 : 2 units of 19.2 um, about 18018 um2 with the dummy ring |
| LP output noise, 1 kHz to 10 MHz | 156 uVrms at 27 C, each OTA 3 x 4kT/gm at its input |
| steady VCM | 2 x 3 units of 0.35/30 um |
| precharge | 2 x 1 units of 0.35/3.4 um, switches 2 fingers of 4/0.35 um sky130_fd_pr__nfet_01v8_lvt |

## 3. Trim switches

Each TRIM bit closes an NMOS across its segment, gate at VDD, body at VSS. Its on-resistance is read from the tables at the two smallest VDS and carried back to VDS = 0, at the highest source voltage the segment reaches, and the sizing keeps it under 5% of one LSB at every corner and temperature in both views. The table below gives the largest ratio of each ladder.

| Ladder | Switch | Largest Ron over LSB | At |
|---|---|---|---|
| bias core | 6 x 4/0.15 um | 4.23% | ss_rlow_clow, 85 C, kit tc |
| Rs of ota_se at k = 1 | 8 x 4/0.15 um | 3.83% | ss_rlow_clow, 85 C, kit tc |

## 4. The HP summing node

The HP node carries no capacitor, and only k times gm loads it, so its own capacitance sets a pole that raises the cut-off. The sizing estimates it from the drain capacitance of the five output branches at their bias, OTA_3's input pair with half its gate-source part bootstrapped by the tail, the extracted output wiring of each landed cell and a planned metal2 trunk of 300 um. The table below gives it at tt, 27 C.

| Part | fF |
|---|---|
| output devices | 13.3 |
| OTA_3 input | 33.4 |
| cell output wiring | 109.9 |
| trunk | 24.2 |
| total | 180.8 |

Over every corner and temperature it spans 179 to 183 fF. At rho = 1 the first estimate of 154 fF raises lp_f3db by 9.1%, so the integrators are sized for 18.696 uS instead of 20.400 uS and every corner trims what is left.

## 5. Largest load on each tap

The target file states the largest capacitance on each tap, which the flf3 testbenches put on each tap alone and on all three at once. The table below gives each load and whether the model keeps lp_f3db inside 0.7 to 1.3 MHz with that tap alone loaded at every corner, temperature and input, each corner trimmed at 27 C with the load on, as simulated and with the kit's tc. The model leaves out the OTAs' excess phase and the zeros, so the sign-off's rows decide.

| Tap | Node | Largest load (pF) | Model holds it alone |
|---|---|---|---|
| lp | c0 | 0.250 | yes |
| bp | c1 | 0.250 | yes |
| hp | hp | 0.020 | yes |

With all three at once the model holds the row.

## 6. Supply current

The current rule holds the tt, 27 C total at 38 uA or less and refuses a worst prediction above 70 uA. The table below gives the totals of OTAs, bias and steady VCM, each corner at its 27 C code for the input that draws the most.

| Where | integrators (uA) | ota_se (uA) | bias (uA) | vcm (uA) | total (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 17.59 | 10.44 | 5.51 | 1.36 | 34.90 |
| ff_rhigh_chigh, 85 C, as simulated | 27.42 | 16.26 | 8.46 | 1.18 | 53.32 |
| ss_rhigh_chigh, 85 C, kit body tc | 33.72 | 20.01 | 10.62 | 1.38 | 65.73 |

The trim span grew from x0.750 to x1.300 to x0.697 to x1.407 so that no corner takes an end code at 27 C. The wider span costs -0.35 uA at tt, 27 C and +2.68 uA on the worst total with the kit's tc.

The table below gives the levers of the current rule.

| Lever | Taken | Effect |
|---|---|---|
| 1, currents into the HP node times k | taken | k = 0.25 |
| 2, tails from shared bias lines | taken | 4 branch currents of about 1.38 uA at tt, 27 C with the line |
| 3, temperature-flat gm from pnp_05v5 | not taken | serves way b only, which has no headroom (cut-off study) |
| 4, five-transistor integrators | not taken | the rule holds without it |

The sizing refused k = 1: the supply current at tt, 27 C is predicted at 68.61 uA, over the budget of 38 uA.

The sizing refused k = 0.5: the supply current at tt, 27 C is predicted at 39.74 uA, over the budget of 38 uA.

## 7. Predicted beside simulated

The goal is 15%. The table below gives, for each figure, the row furthest from its simulated value over every corner and temperature.

| Figure | Worst at | Predicted | Simulated | Error |
|---|---|---|---|---|
| ota_do_gm_second_us | ss_rhigh_chigh, 85 C | -5.158 | -5.122 | +0.7 % |
| ota_do_gm_us | ss_rhigh_chigh, 85 C | 20.63 | 20.49 | +0.7 % |
| ota_do_idd_ua | ff_rhigh_chigh, -40 C | 5.863 | 5.884 | -0.4 % |
| ota_se_gm_down_rel | ss_rhigh_chigh, 85 C | 0.9902 | 1.01 | -1.9 % |
| ota_se_gm_up_rel | ff_rhigh_chigh, -40 C | 1.016 | 0.9933 | +2.3 % |
| ota_se_gm_us | ss_rhigh_chigh, 27 C | 5.139 | 5.368 | -4.3 % |
| ota_se_idd_ua | tt, -40 C | 4.163 | 4.173 | -0.2 % |

Every one of the 105 rows meets the goal.

## 8. Sizing rules at every corner

The table below gives the figures that the sizing holds, predicted from the tables, each at its worst corner and temperature.

| Figure | Rule | Worst | At |
|---|---|---|---|
| gm/ID of the ota_do pair at 27 C | 16 or less | 15.43 | ff_rlow_clow, 27 C |
| gm/gout of ota_do | 100 or more, 120 kept | 310 | ss_rhigh_chigh, 85 C |
| ota_se gm at each input over its gm at VCM | 0.95 or more | 0.970 | ff_rlow_clow, -40 C |
| tail VDS over VDSsat, IN = 0.8 V, top code | 50 mV or more | 52 mV | ota_se at ss_rlow_clow, -40 C |

## 9. Enable time

t_enable is predicted as the bias start, the precharge of every cap node from 0 V through the divider and its switches, and the filter's settling to 1 % of IN = 0.8 V (8% of its step from VCM). The bias start is the bias line's gate capacitance charged by the core current in three time constants, until the bias cell is simulated. The table below gives the three corners with the longest totals.

| At | Bias (us) | Precharge (us) | Filter (us) | Total (us) | Precharge current (uA) |
|---|---|---|---|---|---|
| ss_rhigh_chigh, 85 C | 0.75 | 0.87 | 0.81 | 2.43 | 31.5 |
| tt, 85 C | 0.75 | 0.67 | 0.81 | 2.24 | 36.2 |
| tt, 27 C | 0.75 | 0.67 | 0.82 | 2.24 | 36.2 |

The precharge divider draws 31.5 to 42.6 uA over every corner and temperature.

## 10. Every row

The table below gives every compared row.

| Figure | Corner | Temperature | Code | Predicted | Simulated | Error |
|---|---|---|---|---|---|---|
| ota_do_gm_us | tt | -40 C | 19 | 18.1 | 18.07 | +0.1 % |
| ota_do_gm_second_us | tt | -40 C | 19 | -4.525 | -4.518 | +0.1 % |
| ota_do_idd_ua | tt | -40 C | 19 | 4.677 | 4.694 | -0.4 % |
| ota_se_gm_us | tt | -40 C | 19 | 4.557 | 4.714 | -3.3 % |
| ota_se_idd_ua | tt | -40 C | 19 | 4.163 | 4.173 | -0.2 % |
| ota_se_gm_up_rel | tt | -40 C | 19 | 1.011 | 0.9947 | +1.6 % |
| ota_se_gm_down_rel | tt | -40 C | 19 | 0.9992 | 0.9866 | +1.3 % |
| ota_do_gm_us | tt | 27 C | 19 | 18.09 | 18.03 | +0.4 % |
| ota_do_gm_second_us | tt | 27 C | 19 | -4.523 | -4.507 | +0.4 % |
| ota_do_idd_ua | tt | 27 C | 19 | 5.865 | 5.883 | -0.3 % |
| ota_se_gm_us | tt | 27 C | 19 | 4.574 | 4.71 | -2.9 % |
| ota_se_idd_ua | tt | 27 C | 19 | 5.218 | 5.229 | -0.2 % |
| ota_se_gm_up_rel | tt | 27 C | 19 | 0.9962 | 0.9972 | -0.1 % |
| ota_se_gm_down_rel | tt | 27 C | 19 | 0.9923 | 0.9934 | -0.1 % |
| ota_do_gm_us | tt | 85 C | 19 | 18.16 | 18.06 | +0.6 % |
| ota_do_gm_second_us | tt | 85 C | 19 | -4.541 | -4.516 | +0.6 % |
| ota_do_idd_ua | tt | 85 C | 19 | 6.894 | 6.914 | -0.3 % |
| ota_se_gm_us | tt | 85 C | 19 | 4.592 | 4.718 | -2.7 % |
| ota_se_idd_ua | tt | 85 C | 19 | 6.131 | 6.145 | -0.2 % |
| ota_se_gm_up_rel | tt | 85 C | 19 | 0.992 | 0.9978 | -0.6 % |
| ota_se_gm_down_rel | tt | 85 C | 19 | 0.9915 | 0.9974 | -0.6 % |
| ota_do_gm_us | ss_rhigh_chigh | -40 C | 29 | 20.76 | 20.69 | +0.3 % |
| ota_do_gm_second_us | ss_rhigh_chigh | -40 C | 29 | -5.19 | -5.173 | +0.3 % |
| ota_do_idd_ua | ss_rhigh_chigh | -40 C | 29 | 5.914 | 5.931 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | -40 C | 29 | 5.165 | 5.371 | -3.8 % |
| ota_se_idd_ua | ss_rhigh_chigh | -40 C | 29 | 5.265 | 5.274 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | -40 C | 29 | 1.011 | 0.994 | +1.7 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | -40 C | 29 | 1.001 | 0.9946 | +0.6 % |
| ota_do_gm_us | ss_rhigh_chigh | 27 C | 29 | 20.65 | 20.55 | +0.5 % |
| ota_do_gm_second_us | ss_rhigh_chigh | 27 C | 29 | -5.163 | -5.137 | +0.5 % |
| ota_do_idd_ua | ss_rhigh_chigh | 27 C | 29 | 7.522 | 7.545 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | 27 C | 29 | 5.139 | 5.368 | -4.3 % |
| ota_se_idd_ua | ss_rhigh_chigh | 27 C | 29 | 6.694 | 6.708 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | 27 C | 29 | 1.011 | 0.995 | +1.6 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | 27 C | 29 | 1.006 | 1.003 | +0.3 % |
| ota_do_gm_us | ss_rhigh_chigh | 85 C | 29 | 20.63 | 20.49 | +0.7 % |
| ota_do_gm_second_us | ss_rhigh_chigh | 85 C | 29 | -5.158 | -5.122 | +0.7 % |
| ota_do_idd_ua | ss_rhigh_chigh | 85 C | 29 | 8.912 | 8.939 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | 85 C | 29 | 5.196 | 5.378 | -3.4 % |
| ota_se_idd_ua | ss_rhigh_chigh | 85 C | 29 | 7.928 | 7.946 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | 85 C | 29 | 0.9888 | 0.9944 | -0.6 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | 85 C | 29 | 0.9902 | 1.01 | -1.9 % |
| ota_do_gm_us | ss_rlow_clow | -40 C | 4 | 15.24 | 15.21 | +0.2 % |
| ota_do_gm_second_us | ss_rlow_clow | -40 C | 4 | -3.811 | -3.803 | +0.2 % |
| ota_do_idd_ua | ss_rlow_clow | -40 C | 4 | 3.744 | 3.757 | -0.3 % |
| ota_se_gm_us | ss_rlow_clow | -40 C | 4 | 3.923 | 4.066 | -3.5 % |
| ota_se_idd_ua | ss_rlow_clow | -40 C | 4 | 3.332 | 3.34 | -0.2 % |
| ota_se_gm_up_rel | ss_rlow_clow | -40 C | 4 | 1.013 | 0.9947 | +1.8 % |
| ota_se_gm_down_rel | ss_rlow_clow | -40 C | 4 | 0.9947 | 0.9837 | +1.1 % |
| ota_do_gm_us | ss_rlow_clow | 27 C | 4 | 15.31 | 15.25 | +0.4 % |
| ota_do_gm_second_us | ss_rlow_clow | 27 C | 4 | -3.828 | -3.812 | +0.4 % |
| ota_do_idd_ua | ss_rlow_clow | 27 C | 4 | 4.676 | 4.69 | -0.3 % |
| ota_se_gm_us | ss_rlow_clow | 27 C | 4 | 3.943 | 4.068 | -3.1 % |
| ota_se_idd_ua | ss_rlow_clow | 27 C | 4 | 4.16 | 4.169 | -0.2 % |
| ota_se_gm_up_rel | ss_rlow_clow | 27 C | 4 | 1.008 | 0.9975 | +1.1 % |
| ota_se_gm_down_rel | ss_rlow_clow | 27 C | 4 | 0.9904 | 0.9913 | -0.1 % |
| ota_do_gm_us | ss_rlow_clow | 85 C | 4 | 15.42 | 15.34 | +0.5 % |
| ota_do_gm_second_us | ss_rlow_clow | 85 C | 4 | -3.856 | -3.835 | +0.5 % |
| ota_do_idd_ua | ss_rlow_clow | 85 C | 4 | 5.498 | 5.513 | -0.3 % |
| ota_se_gm_us | ss_rlow_clow | 85 C | 4 | 3.953 | 4.08 | -3.1 % |
| ota_se_idd_ua | ss_rlow_clow | 85 C | 4 | 4.889 | 4.9 | -0.2 % |
| ota_se_gm_up_rel | ss_rlow_clow | 85 C | 4 | 1.005 | 0.9983 | +0.7 % |
| ota_se_gm_down_rel | ss_rlow_clow | 85 C | 4 | 0.9904 | 0.9954 | -0.5 % |
| ota_do_gm_us | ff_rlow_clow | -40 C | 3 | 15.5 | 15.48 | +0.1 % |
| ota_do_gm_second_us | ff_rlow_clow | -40 C | 3 | -3.874 | -3.87 | +0.1 % |
| ota_do_idd_ua | ff_rlow_clow | -40 C | 3 | 3.665 | 3.677 | -0.3 % |
| ota_se_gm_us | ff_rlow_clow | -40 C | 3 | 3.97 | 4.036 | -1.6 % |
| ota_se_idd_ua | ff_rlow_clow | -40 C | 3 | 3.262 | 3.268 | -0.2 % |
| ota_se_gm_up_rel | ff_rlow_clow | -40 C | 3 | 0.9916 | 0.9942 | -0.3 % |
| ota_se_gm_down_rel | ff_rlow_clow | -40 C | 3 | 0.97 | 0.9815 | -1.2 % |
| ota_do_gm_us | ff_rlow_clow | 27 C | 3 | 15.56 | 15.49 | +0.4 % |
| ota_do_gm_second_us | ff_rlow_clow | 27 C | 3 | -3.889 | -3.872 | +0.4 % |
| ota_do_idd_ua | ff_rlow_clow | 27 C | 3 | 4.529 | 4.54 | -0.2 % |
| ota_se_gm_us | ff_rlow_clow | 27 C | 3 | 3.968 | 4.033 | -1.6 % |
| ota_se_idd_ua | ff_rlow_clow | 27 C | 3 | 4.028 | 4.034 | -0.2 % |
| ota_se_gm_up_rel | ff_rlow_clow | 27 C | 3 | 0.9949 | 0.9976 | -0.3 % |
| ota_se_gm_down_rel | ff_rlow_clow | 27 C | 3 | 0.9775 | 0.9884 | -1.1 % |
| ota_do_gm_us | ff_rlow_clow | 85 C | 3 | 15.69 | 15.59 | +0.6 % |
| ota_do_gm_second_us | ff_rlow_clow | 85 C | 3 | -3.923 | -3.898 | +0.6 % |
| ota_do_idd_ua | ff_rlow_clow | 85 C | 3 | 5.299 | 5.31 | -0.2 % |
| ota_se_gm_us | ff_rlow_clow | 85 C | 3 | 3.963 | 4.042 | -2.0 % |
| ota_se_idd_ua | ff_rlow_clow | 85 C | 3 | 4.711 | 4.718 | -0.2 % |
| ota_se_gm_up_rel | ff_rlow_clow | 85 C | 3 | 0.9837 | 0.9989 | -1.5 % |
| ota_se_gm_down_rel | ff_rlow_clow | 85 C | 3 | 0.9906 | 0.9919 | -0.1 % |
| ota_do_gm_us | ff_rhigh_chigh | -40 C | 29 | 21.44 | 21.42 | +0.1 % |
| ota_do_gm_second_us | ff_rhigh_chigh | -40 C | 29 | -5.359 | -5.354 | +0.1 % |
| ota_do_idd_ua | ff_rhigh_chigh | -40 C | 29 | 5.863 | 5.884 | -0.4 % |
| ota_se_gm_us | ff_rhigh_chigh | -40 C | 29 | 5.215 | 5.415 | -3.7 % |
| ota_se_idd_ua | ff_rhigh_chigh | -40 C | 29 | 5.218 | 5.231 | -0.2 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | -40 C | 29 | 1.016 | 0.9933 | +2.3 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | -40 C | 29 | 0.9877 | 0.9896 | -0.2 % |
| ota_do_gm_us | ff_rhigh_chigh | 27 C | 29 | 21.3 | 21.25 | +0.3 % |
| ota_do_gm_second_us | ff_rhigh_chigh | 27 C | 29 | -5.326 | -5.312 | +0.3 % |
| ota_do_idd_ua | ff_rhigh_chigh | 27 C | 29 | 7.378 | 7.401 | -0.3 % |
| ota_se_gm_us | ff_rhigh_chigh | 27 C | 29 | 5.261 | 5.403 | -2.6 % |
| ota_se_idd_ua | ff_rhigh_chigh | 27 C | 29 | 6.564 | 6.578 | -0.2 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | 27 C | 29 | 0.997 | 0.996 | +0.1 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | 27 C | 29 | 0.981 | 0.9958 | -1.5 % |
| ota_do_gm_us | ff_rhigh_chigh | 85 C | 29 | 21.33 | 21.2 | +0.6 % |
| ota_do_gm_second_us | ff_rhigh_chigh | 85 C | 29 | -5.332 | -5.3 | +0.6 % |
| ota_do_idd_ua | ff_rhigh_chigh | 85 C | 29 | 8.679 | 8.705 | -0.3 % |
| ota_se_gm_us | ff_rhigh_chigh | 85 C | 29 | 5.207 | 5.406 | -3.7 % |
| ota_se_idd_ua | ff_rhigh_chigh | 85 C | 29 | 7.719 | 7.736 | -0.2 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | 85 C | 29 | 1.006 | 0.9967 | +1.0 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | 85 C | 29 | 0.9922 | 0.9997 | -0.7 % |

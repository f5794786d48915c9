# flf3 sizing: predicted beside simulated

## 1. Run

Every figure here comes from run Z2: `python3 -m errflf.gmid.sweep`, then `errflf size specs/flf3.toml` and `errflf report specs/flf3.toml`, at commit 98f5721. The predictions come from the gm/ID tables and from the extracted MiM array and OTA output wiring of sign-off run C2 at 87e48a3. The simulated figures are ngspice runs of the sized OTAs on the schematic, each at the corner, temperature and trim code of its row, its bias line fed with the bias current that the sizing predicts. The bias core itself is predicted only until its cell exists.

ngspice 45 drops the .model temperature coefficient of a resistor whose value depends on node voltages. The body of res_xhigh_po is such a resistor, so every simulation here and in signoff sees it flat over temperature. The sizing therefore predicts twice, as simulated and with the kit's body tc put back (tc1 = -1.47e-3 - 5e-7 x the sheet resistance, -2.47e-3 at the typical level), and the current rule holds for both.

## 2. Design

The table below gives the choices that the sizing made.

| Item | Choice |
|---|---|
| gm of each integrator | 18.698 uS at C1 = 3.152 pF as extracted |
| k, every current into the HP node | 0.25 |
| tracking | way a, attempt ends (cut-off study, section 6) |
| input pairs and bias core | sky130_fd_pr__nfet_01v8_lvt, 1/4 um fingers |
| ota_do pair | 3 fingers a side, tail 6 fingers of 4/1 um |
| ota_se pair at k = 1 | 12 fingers a side, 12 tail fingers a side |
| loads and mirrors | PMOS 4/2 um, NMOS 2/2 um |
| bias core | M1 3 fingers, M2 12, line diode 3 tail fingers, R nominal 50.89 kOhm |
| trim ladder | 26 + 31 LSB of 1.41/3.59 um units of 4 LSB |
| trim switches | 6 fingers of 4/0.15 um sky130_fd_pr__nfet_01v8 each, sources up to 0.07 V |
| Rs ladder of ota_se at k = 1 | 32 + 31 LSB of 1.41/4.25 um units, the same TRIM bits |
| Rs switches at k = 1 | 8 fingers of 4/0.15 um sky130_fd_pr__nfet_01v8 each, sources up to 0.41 V |
| caps | 8 : 4 : 2 units of 19.2 um, about 18018 um2 with the dummy ring |
| LP output noise, 1 kHz to 10 MHz | 156 uVrms at 27 C, each OTA 3 x 4kT/gm at its input |
| steady VCM | 2 x 3 units of 0.35/30 um |
| precharge | 2 x 1 units of 0.35/4 um, switches 2 fingers of 4/0.35 um sky130_fd_pr__nfet_01v8_lvt |

## 3. Trim switches

Each TRIM bit closes an NMOS across its segment, gate at VDD, body at VSS. Its on-resistance is read from the tables at the two smallest VDS and carried back to VDS = 0, at the highest source voltage the segment reaches, and the sizing keeps it under 5% of one LSB at every corner and temperature in both views. The table below gives the largest ratio of each ladder.

| Ladder | Switch | Largest Ron over LSB | At |
|---|---|---|---|
| bias core | 6 x 4/0.15 um | 4.29% | ss_rlow_clow, 85 C, kit tc |
| Rs of ota_se at k = 1 | 8 x 4/0.15 um | 3.87% | ss_rlow_clow, 85 C, kit tc |

## 4. The HP summing node

The HP node carries no capacitor, and only k times gm loads it, so its own capacitance sets a pole that raises the cut-off. The sizing estimates it from the drain capacitance of the five output branches at their bias, OTA_3's input pair with half its gate-source part bootstrapped by the tail, the extracted output wiring of each landed cell and a planned metal2 trunk of 300 um. The table below gives it at tt, 27 C.

| Part | fF |
|---|---|
| output devices | 9.3 |
| OTA_3 input | 33.4 |
| cell output wiring | 109.9 |
| trunk | 24.2 |
| total | 176.8 |

Over every corner and temperature it spans 175 to 179 fF. At rho = 1 the first estimate of 154 fF raises lp_f3db by 9.1%, so the integrators are sized for 18.698 uS instead of 20.400 uS and every corner trims what is left.

## 5. Largest load on each tap

The table below gives the largest capacitance on one tap for which lp_f3db stays inside 0.7 to 1.3 MHz at every corner, temperature and input, each corner trimmed at 27 C with the load on, as simulated and with the kit's tc. The flf3 testbenches load each tap with it.

| Tap | Node | Largest load (pF) |
|---|---|---|
| lp | c0 | 1.208 |
| bp | c1 | 2.646 |
| hp | hp | 0.077 |

## 6. Supply current

The current rule holds the tt, 27 C total at 38 uA or less and refuses a worst prediction above 70 uA. The table below gives the totals of OTAs, bias and steady VCM, each corner at its 27 C code for the input that draws the most.

| Where | integrators (uA) | ota_se (uA) | bias (uA) | vcm (uA) | total (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 17.30 | 10.25 | 4.06 | 1.36 | 32.97 |
| ss_rhigh_chigh, 85 C, as simulated | 27.30 | 16.18 | 6.41 | 1.18 | 51.06 |
| ss_rhigh_chigh, 85 C, kit body tc | 34.44 | 20.41 | 8.13 | 1.38 | 64.37 |

The trim span grew from x0.750 to x1.300 to x0.697 to x1.400 so that no corner takes an end code at 27 C. The wider span costs +0.76 uA at tt, 27 C and +4.84 uA on the worst total with the kit's tc.

The table below gives the levers of the current rule.

| Lever | Taken | Effect |
|---|---|---|
| 1, currents into the HP node times k | taken | k = 0.25 |
| 2, tails from shared bias lines | taken | 3 core legs of about 1.35 uA at tt, 27 C |
| 3, temperature-flat gm from pnp_05v5 | not taken | serves way b only, which has no headroom (cut-off study) |
| 4, five-transistor integrators | not taken | the rule holds without it |

The sizing refused k = 1: the supply current at tt, 27 C is predicted at 57.68 uA, over the budget of 38 uA.

The sizing refused k = 0.5: the supply current at tt, 27 C is predicted at 42.63 uA, over the budget of 38 uA.

## 7. Predicted beside simulated

The goal is 15%. The table below gives, for each figure, the row furthest from its simulated value over every corner and temperature.

| Figure | Worst at | Predicted | Simulated | Error |
|---|---|---|---|---|
| ota_do_gm_second_us | ff_rlow_clow, 85 C | -3.948 | -3.916 | +0.8 % |
| ota_do_gm_us | ff_rlow_clow, 85 C | 15.79 | 15.66 | +0.9 % |
| ota_do_idd_ua | tt, -40 C | 4.6 | 4.617 | -0.3 % |
| ota_se_gm_down_rel | ss_rhigh_chigh, 85 C | 0.9903 | 1.01 | -2.0 % |
| ota_se_gm_up_rel | ss_rhigh_chigh, -40 C | 1.011 | 0.995 | +1.6 % |
| ota_se_gm_us | ss_rhigh_chigh, 27 C | 5.242 | 5.439 | -3.6 % |
| ota_se_idd_ua | tt, -40 C | 4.09 | 4.1 | -0.2 % |

Every one of the 105 rows meets the goal.

## 8. Sizing rules at every corner

The table below gives the figures that the sizing holds, predicted from the tables, each at its worst corner and temperature.

| Figure | Rule | Worst | At |
|---|---|---|---|
| gm/ID of the ota_do pair at 27 C | 16 or less | 15.46 | ff_rlow_clow, 27 C |
| gm/gout of ota_do | 100 or more, 120 kept | 129 | ss_rhigh_chigh, 85 C |
| ota_se gm at each input over its gm at VCM | 0.95 or more | 0.970 | ff_rlow_clow, -40 C |
| tail VDS over VDSsat, IN = 0.8 V, top code | 50 mV or more | 55 mV | ota_se at ss_rlow_clow, -40 C |

## 9. Enable time

t_enable is predicted as the bias start, the precharge of every cap node from 0 V through the divider and its switches, and the filter's settling to 1 % of IN = 0.8 V (8% of its step from VCM). The bias start is the bias line's gate capacitance charged by the core current in three time constants, until the bias cell is simulated. The table below gives the three corners with the longest totals.

| At | Bias (us) | Precharge (us) | Filter (us) | Total (us) | Precharge current (uA) |
|---|---|---|---|---|---|
| ss_rhigh_chigh, 85 C | 1.45 | 1.01 | 0.80 | 3.27 | 26.7 |
| ss_rhigh_chigh, 27 C | 1.45 | 1.01 | 0.76 | 3.22 | 26.7 |
| tt, -40 C | 1.45 | 0.78 | 0.83 | 3.06 | 30.7 |

The precharge divider draws 26.7 to 36.2 uA over every corner and temperature.

## 10. Every row

The table below gives every compared row.

| Figure | Corner | Temperature | Code | Predicted | Simulated | Error |
|---|---|---|---|---|---|---|
| ota_do_gm_us | tt | -40 C | 19 | 18.07 | 18.04 | +0.2 % |
| ota_do_gm_second_us | tt | -40 C | 19 | -4.516 | -4.51 | +0.1 % |
| ota_do_idd_ua | tt | -40 C | 19 | 4.6 | 4.617 | -0.3 % |
| ota_se_gm_us | tt | -40 C | 19 | 4.608 | 4.672 | -1.4 % |
| ota_se_idd_ua | tt | -40 C | 19 | 4.09 | 4.1 | -0.2 % |
| ota_se_gm_up_rel | tt | -40 C | 19 | 0.9943 | 0.9961 | -0.2 % |
| ota_se_gm_down_rel | tt | -40 C | 19 | 0.9827 | 0.9857 | -0.3 % |
| ota_do_gm_us | tt | 27 C | 19 | 18.06 | 17.98 | +0.5 % |
| ota_do_gm_second_us | tt | 27 C | 19 | -4.516 | -4.496 | +0.4 % |
| ota_do_idd_ua | tt | 27 C | 19 | 5.766 | 5.783 | -0.3 % |
| ota_se_gm_us | tt | 27 C | 19 | 4.551 | 4.671 | -2.6 % |
| ota_se_idd_ua | tt | 27 C | 19 | 5.126 | 5.137 | -0.2 % |
| ota_se_gm_up_rel | tt | 27 C | 19 | 1.009 | 0.9982 | +1.1 % |
| ota_se_gm_down_rel | tt | 27 C | 19 | 0.9922 | 0.9927 | -0.1 % |
| ota_do_gm_us | tt | 85 C | 19 | 18.14 | 18.01 | +0.7 % |
| ota_do_gm_second_us | tt | 85 C | 19 | -4.534 | -4.505 | +0.6 % |
| ota_do_idd_ua | tt | 85 C | 19 | 6.779 | 6.797 | -0.3 % |
| ota_se_gm_us | tt | 85 C | 19 | 4.57 | 4.681 | -2.4 % |
| ota_se_idd_ua | tt | 85 C | 19 | 6.026 | 6.039 | -0.2 % |
| ota_se_gm_up_rel | tt | 85 C | 19 | 1.003 | 0.9985 | +0.4 % |
| ota_se_gm_down_rel | tt | 85 C | 19 | 0.9915 | 0.9967 | -0.5 % |
| ota_do_gm_us | ss_rhigh_chigh | -40 C | 30 | 21.18 | 21.1 | +0.4 % |
| ota_do_gm_second_us | ss_rhigh_chigh | -40 C | 30 | -5.296 | -5.277 | +0.4 % |
| ota_do_idd_ua | ss_rhigh_chigh | -40 C | 30 | 6.027 | 6.044 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | -40 C | 30 | 5.265 | 5.442 | -3.2 % |
| ota_se_idd_ua | ss_rhigh_chigh | -40 C | 30 | 5.358 | 5.367 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | -40 C | 30 | 1.011 | 0.995 | +1.6 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | -40 C | 30 | 1.001 | 0.9946 | +0.6 % |
| ota_do_gm_us | ss_rhigh_chigh | 27 C | 30 | 21.05 | 20.92 | +0.6 % |
| ota_do_gm_second_us | ss_rhigh_chigh | 27 C | 30 | -5.262 | -5.232 | +0.6 % |
| ota_do_idd_ua | ss_rhigh_chigh | 27 C | 30 | 7.669 | 7.691 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | 27 C | 30 | 5.242 | 5.439 | -3.6 % |
| ota_se_idd_ua | ss_rhigh_chigh | 27 C | 30 | 6.818 | 6.832 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | 27 C | 30 | 1.005 | 0.9956 | +0.9 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | 27 C | 30 | 1.006 | 1.003 | +0.3 % |
| ota_do_gm_us | ss_rhigh_chigh | 85 C | 30 | 21.03 | 20.86 | +0.8 % |
| ota_do_gm_second_us | ss_rhigh_chigh | 85 C | 30 | -5.258 | -5.215 | +0.8 % |
| ota_do_idd_ua | ss_rhigh_chigh | 85 C | 30 | 9.099 | 9.124 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | 85 C | 30 | 5.303 | 5.453 | -2.8 % |
| ota_se_idd_ua | ss_rhigh_chigh | 85 C | 30 | 8.088 | 8.106 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | 85 C | 30 | 0.9887 | 0.9947 | -0.6 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | 85 C | 30 | 0.9903 | 1.01 | -2.0 % |
| ota_do_gm_us | ss_rlow_clow | -40 C | 4 | 15.32 | 15.31 | +0.1 % |
| ota_do_gm_second_us | ss_rlow_clow | -40 C | 4 | -3.831 | -3.829 | +0.0 % |
| ota_do_idd_ua | ss_rlow_clow | -40 C | 4 | 3.719 | 3.732 | -0.3 % |
| ota_se_gm_us | ss_rlow_clow | -40 C | 4 | 3.991 | 4.056 | -1.6 % |
| ota_se_idd_ua | ss_rlow_clow | -40 C | 4 | 3.307 | 3.314 | -0.2 % |
| ota_se_gm_up_rel | ss_rlow_clow | -40 C | 4 | 0.997 | 0.9959 | +0.1 % |
| ota_se_gm_down_rel | ss_rlow_clow | -40 C | 4 | 0.9838 | 0.9829 | +0.1 % |
| ota_do_gm_us | ss_rlow_clow | 27 C | 4 | 15.39 | 15.33 | +0.4 % |
| ota_do_gm_second_us | ss_rlow_clow | 27 C | 4 | -3.847 | -3.834 | +0.3 % |
| ota_do_idd_ua | ss_rlow_clow | 27 C | 4 | 4.645 | 4.658 | -0.3 % |
| ota_se_gm_us | ss_rlow_clow | 27 C | 4 | 3.952 | 4.06 | -2.7 % |
| ota_se_idd_ua | ss_rlow_clow | 27 C | 4 | 4.129 | 4.138 | -0.2 % |
| ota_se_gm_up_rel | ss_rlow_clow | 27 C | 4 | 1.008 | 0.9983 | +1.0 % |
| ota_se_gm_down_rel | ss_rlow_clow | 27 C | 4 | 0.9898 | 0.9906 | -0.1 % |
| ota_do_gm_us | ss_rlow_clow | 85 C | 4 | 15.5 | 15.42 | +0.5 % |
| ota_do_gm_second_us | ss_rlow_clow | 85 C | 4 | -3.875 | -3.856 | +0.5 % |
| ota_do_idd_ua | ss_rlow_clow | 85 C | 4 | 5.463 | 5.478 | -0.3 % |
| ota_se_gm_us | ss_rlow_clow | 85 C | 4 | 3.964 | 4.074 | -2.7 % |
| ota_se_idd_ua | ss_rlow_clow | 85 C | 4 | 4.857 | 4.867 | -0.2 % |
| ota_se_gm_up_rel | ss_rlow_clow | 85 C | 4 | 1.007 | 0.9989 | +0.9 % |
| ota_se_gm_down_rel | ss_rlow_clow | 85 C | 4 | 0.9904 | 0.9949 | -0.5 % |
| ota_do_gm_us | ff_rlow_clow | -40 C | 3 | 15.61 | 15.57 | +0.2 % |
| ota_do_gm_second_us | ff_rlow_clow | -40 C | 3 | -3.902 | -3.893 | +0.2 % |
| ota_do_idd_ua | ff_rlow_clow | -40 C | 3 | 3.643 | 3.655 | -0.3 % |
| ota_se_gm_us | ff_rlow_clow | -40 C | 3 | 3.987 | 4.033 | -1.1 % |
| ota_se_idd_ua | ff_rlow_clow | -40 C | 3 | 3.239 | 3.246 | -0.2 % |
| ota_se_gm_up_rel | ff_rlow_clow | -40 C | 3 | 0.9916 | 0.9957 | -0.4 % |
| ota_se_gm_down_rel | ff_rlow_clow | -40 C | 3 | 0.9698 | 0.9806 | -1.1 % |
| ota_do_gm_us | ff_rlow_clow | 27 C | 3 | 15.66 | 15.57 | +0.6 % |
| ota_do_gm_second_us | ff_rlow_clow | 27 C | 3 | -3.916 | -3.892 | +0.6 % |
| ota_do_idd_ua | ff_rlow_clow | 27 C | 3 | 4.503 | 4.513 | -0.2 % |
| ota_se_gm_us | ff_rlow_clow | 27 C | 3 | 3.986 | 4.031 | -1.1 % |
| ota_se_idd_ua | ff_rlow_clow | 27 C | 3 | 4.002 | 4.009 | -0.2 % |
| ota_se_gm_up_rel | ff_rlow_clow | 27 C | 3 | 0.9949 | 0.9987 | -0.4 % |
| ota_se_gm_down_rel | ff_rlow_clow | 27 C | 3 | 0.9775 | 0.9877 | -1.0 % |
| ota_do_gm_us | ff_rlow_clow | 85 C | 3 | 15.79 | 15.66 | +0.9 % |
| ota_do_gm_second_us | ff_rlow_clow | 85 C | 3 | -3.948 | -3.916 | +0.8 % |
| ota_do_idd_ua | ff_rlow_clow | 85 C | 3 | 5.267 | 5.277 | -0.2 % |
| ota_se_gm_us | ff_rlow_clow | 85 C | 3 | 3.982 | 4.042 | -1.5 % |
| ota_se_idd_ua | ff_rlow_clow | 85 C | 3 | 4.682 | 4.689 | -0.1 % |
| ota_se_gm_up_rel | ff_rlow_clow | 85 C | 3 | 0.9837 | 0.9996 | -1.6 % |
| ota_se_gm_down_rel | ff_rlow_clow | 85 C | 3 | 0.9906 | 0.9914 | -0.1 % |
| ota_do_gm_us | ff_rhigh_chigh | -40 C | 29 | 21.24 | 21.17 | +0.3 % |
| ota_do_gm_second_us | ff_rhigh_chigh | -40 C | 29 | -5.309 | -5.294 | +0.3 % |
| ota_do_idd_ua | ff_rhigh_chigh | -40 C | 29 | 5.698 | 5.717 | -0.3 % |
| ota_se_gm_us | ff_rhigh_chigh | -40 C | 29 | 5.248 | 5.329 | -1.5 % |
| ota_se_idd_ua | ff_rhigh_chigh | -40 C | 29 | 5.065 | 5.078 | -0.2 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | -40 C | 29 | 0.9956 | 0.9953 | +0.0 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | -40 C | 29 | 0.9732 | 0.9885 | -1.5 % |
| ota_do_gm_us | ff_rhigh_chigh | 27 C | 29 | 21.1 | 20.99 | +0.5 % |
| ota_do_gm_second_us | ff_rhigh_chigh | 27 C | 29 | -5.274 | -5.248 | +0.5 % |
| ota_do_idd_ua | ff_rhigh_chigh | 27 C | 29 | 7.155 | 7.176 | -0.3 % |
| ota_se_gm_us | ff_rhigh_chigh | 27 C | 29 | 5.189 | 5.318 | -2.4 % |
| ota_se_idd_ua | ff_rhigh_chigh | 27 C | 29 | 6.36 | 6.374 | -0.2 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | 27 C | 29 | 0.9969 | 0.9973 | -0.0 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | 27 C | 29 | 0.9942 | 0.9948 | -0.1 % |
| ota_do_gm_us | ff_rhigh_chigh | 85 C | 29 | 21.12 | 20.94 | +0.9 % |
| ota_do_gm_second_us | ff_rhigh_chigh | 85 C | 29 | -5.28 | -5.236 | +0.8 % |
| ota_do_idd_ua | ff_rhigh_chigh | 85 C | 29 | 8.41 | 8.433 | -0.3 % |
| ota_se_gm_us | ff_rhigh_chigh | 85 C | 29 | 5.219 | 5.323 | -2.0 % |
| ota_se_idd_ua | ff_rhigh_chigh | 85 C | 29 | 7.475 | 7.492 | -0.2 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | 85 C | 29 | 0.9904 | 0.9977 | -0.7 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | 85 C | 29 | 0.9803 | 0.9987 | -1.8 % |

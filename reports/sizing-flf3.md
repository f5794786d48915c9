# flf3 sizing: predicted beside simulated

## 1. Run

Every figure here comes from run Z1: `python3 -m errflf.gmid.sweep`, then `errflf size specs/flf3.toml` and `errflf report specs/flf3.toml`, at commit 69f555c. The predictions come from the gm/ID tables. The simulated figures are ngspice runs of the sized OTAs on the schematic, each at the corner, temperature and trim code of its row, its bias line fed with the bias current that the sizing predicts. The bias core itself is predicted only until its cell exists.

ngspice 45 drops the .model temperature coefficient of a resistor whose value depends on node voltages. The body of res_xhigh_po is such a resistor, so every simulation here and in signoff sees it flat over temperature. The sizing therefore predicts twice, as simulated and with the kit's body tc put back (tc1 = -1.47e-3 - 5e-7 x the sheet resistance, -2.47e-3 at the typical level), and the current rule holds for both.

## 2. Design

The table below gives the choices that the sizing made.

| Item | Choice |
|---|---|
| gm of each integrator | 19.385 uS at C1 = 2.995 pF |
| k, every current into the HP node | 0.25 |
| tracking rule | way a, Rs in a ladder of its own on the same TRIM bits |
| input pairs and bias core | sky130_fd_pr__nfet_01v8_lvt, 1/4 um fingers |
| ota_do pair | 3 fingers a side, tail 6 fingers of 2/1 um |
| ota_se pair at k = 1 | 8 fingers a side, 8 tail fingers a side |
| loads and mirrors | PMOS 4/2 um, NMOS 2/2 um |
| bias core | M1 3 fingers, M2 12, line diode 3 tail fingers, R nominal 48.79 kOhm |
| trim ladder | 37 + 31 LSB of 1.41/2.64 um units of 4 LSB |
| Rs ladder of ota_se at k = 1 | 46 + 31 LSB of 1.41/2.65 um units, the same TRIM bits |
| caps | 8 : 4 : 2 units of 19.2 um, about 18018 um2 with the dummy ring |
| LP output noise, 1 kHz to 10 MHz | 156 uVrms at 27 C, each OTA 3 x 4kT/gm at its input |
| steady VCM | 2 x 3 units of 0.35/30 um |
| precharge | 2 x 1 units of 0.35/4 um, switches 2 fingers of 4/0.35 um sky130_fd_pr__nfet_01v8_lvt |

## 3. Supply current

The current rule holds the tt, 27 C total at 38 uA or less and refuses a worst prediction above 70 uA. The table below gives the totals of OTAs, bias and steady VCM.

| Where | integrators (uA) | ota_se (uA) | bias (uA) | vcm (uA) | total (uA) |
|---|---|---|---|---|---|
| tt, 27 C | 19.49 | 7.71 | 4.61 | 1.36 | 33.17 |
| ss_rhigh_chigh, 85 C, as simulated | 26.80 | 10.59 | 6.35 | 1.18 | 44.93 |
| ss_rhigh_chigh, 85 C, kit body tc | 33.74 | 13.34 | 8.05 | 1.38 | 56.51 |

The table below gives the levers of the current rule.

| Lever | Taken | Saves |
|---|---|---|
| 1, currents into the HP node times k | taken | 29.6 uA at tt, 27 C, 40.7 uA worst as simulated |
| 2, tails from shared bias lines | taken | five diode legs of about 1.54 uA, 7.7 uA at tt, 27 C |
| 3, temperature-flat gm from pnp_05v5 | not taken | serves way b only, which has no headroom (cut-off study) |
| 4, five-transistor integrators | not taken | the rule holds without it |

The sizing refused k = 1: the supply current at tt, 27 C is predicted at 62.78 uA, over the budget of 38 uA.

The sizing refused k = 0.5: the supply current at tt, 27 C is predicted at 43.04 uA, over the budget of 38 uA.

## 4. Predicted beside simulated

The goal is 15%. The table below gives, for each figure, the row furthest from its simulated value over every corner and temperature.

| Figure | Worst at | Predicted | Simulated | Error |
|---|---|---|---|---|
| ota_do_gm_second_us | ff_rhigh_chigh, 85 C | -5.386 | -5.344 | +0.8 % |
| ota_do_gm_us | ff_rhigh_chigh, 85 C | 21.54 | 21.37 | +0.8 % |
| ota_do_idd_ua | ff_rhigh_chigh, -40 C | 5.889 | 5.915 | -0.4 % |
| ota_se_gm_down_rel | ff_rlow_clow, -40 C | 0.9749 | 0.9559 | +2.0 % |
| ota_se_gm_up_rel | ff_rhigh_chigh, -40 C | 1.005 | 0.9864 | +1.8 % |
| ota_se_gm_us | ff_rhigh_chigh, -40 C | 5.176 | 5.274 | -1.9 % |
| ota_se_idd_ua | ss_rhigh_chigh, 85 C | 5.297 | 5.316 | -0.4 % |

Every one of the 105 rows meets the goal.

## 5. Sizing rules at every corner

The table below gives the figures that the sizing holds, predicted from the tables, each at its worst corner and temperature.

| Figure | Rule | Worst | At |
|---|---|---|---|
| gm/ID of the ota_do pair at 27 C | 16 or less | 14.83 | ff_rlow_clow, 27 C |
| gm/gout of ota_do | 100 or more, 120 kept | 129 | ss_rhigh_chigh, 85 C |
| tail VDS over VDSsat, IN = 0.8 V, top code | 50 mV or more | 56 mV | ota_se at ss_rlow_clow, -40 C |

## 6. Enable time

t_enable is predicted as the bias start, the precharge of every cap node from 0 V through the divider and its switches, and the filter's settling to 1 % of IN = 0.8 V (8% of its step from VCM). The bias start is the bias line's gate capacitance charged by the core current in three time constants, until the bias cell is simulated. The table below gives the three corners with the longest totals.

| At | Bias (us) | Precharge (us) | Filter (us) | Total (us) | Precharge current (uA) |
|---|---|---|---|---|---|
| ss_rhigh_chigh, 27 C | 0.57 | 0.98 | 0.56 | 2.10 | 26.7 |
| ss_rhigh_chigh, 85 C | 0.57 | 0.98 | 0.55 | 2.10 | 26.7 |
| ss_rhigh_chigh, -40 C | 0.57 | 0.98 | 0.56 | 2.10 | 26.7 |

The precharge divider draws 26.7 to 36.2 uA over every corner and temperature.

## 7. Every row

The table below gives every compared row.

| Figure | Corner | Temperature | Code | Predicted | Simulated | Error |
|---|---|---|---|---|---|---|
| ota_do_gm_us | tt | -40 C | 21 | 19.57 | 19.55 | +0.2 % |
| ota_do_gm_second_us | tt | -40 C | 21 | -4.894 | -4.887 | +0.1 % |
| ota_do_idd_ua | tt | -40 C | 21 | 5.184 | 5.205 | -0.4 % |
| ota_se_gm_us | tt | -40 C | 21 | 4.85 | 4.888 | -0.8 % |
| ota_se_idd_ua | tt | -40 C | 21 | 3.074 | 3.083 | -0.3 % |
| ota_se_gm_up_rel | tt | -40 C | 21 | 0.9862 | 0.9844 | +0.2 % |
| ota_se_gm_down_rel | tt | -40 C | 21 | 0.9762 | 0.9652 | +1.1 % |
| ota_do_gm_us | tt | 27 C | 21 | 19.47 | 19.39 | +0.4 % |
| ota_do_gm_second_us | tt | 27 C | 21 | -4.868 | -4.849 | +0.4 % |
| ota_do_idd_ua | tt | 27 C | 21 | 6.498 | 6.525 | -0.4 % |
| ota_se_gm_us | tt | 27 C | 21 | 4.797 | 4.877 | -1.6 % |
| ota_se_idd_ua | tt | 27 C | 21 | 3.853 | 3.866 | -0.3 % |
| ota_se_gm_up_rel | tt | 27 C | 21 | 0.9924 | 0.9923 | +0.0 % |
| ota_se_gm_down_rel | tt | 27 C | 21 | 0.9928 | 0.9795 | +1.4 % |
| ota_do_gm_us | tt | 85 C | 21 | 19.5 | 19.38 | +0.6 % |
| ota_do_gm_second_us | tt | 85 C | 21 | -4.876 | -4.846 | +0.6 % |
| ota_do_idd_ua | tt | 85 C | 21 | 7.647 | 7.678 | -0.4 % |
| ota_se_gm_us | tt | 85 C | 21 | 4.823 | 4.887 | -1.3 % |
| ota_se_idd_ua | tt | 85 C | 21 | 4.534 | 4.55 | -0.3 % |
| ota_se_gm_up_rel | tt | 85 C | 21 | 1 | 0.995 | +0.5 % |
| ota_se_gm_down_rel | tt | 85 C | 21 | 0.9883 | 0.9865 | +0.2 % |
| ota_do_gm_us | ss_rhigh_chigh | -40 C | 31 | 21.01 | 20.93 | +0.4 % |
| ota_do_gm_second_us | ss_rhigh_chigh | -40 C | 31 | -5.252 | -5.234 | +0.3 % |
| ota_do_idd_ua | ss_rhigh_chigh | -40 C | 31 | 5.949 | 5.967 | -0.3 % |
| ota_se_gm_us | ss_rhigh_chigh | -40 C | 31 | 5.113 | 5.201 | -1.7 % |
| ota_se_idd_ua | ss_rhigh_chigh | -40 C | 31 | 3.527 | 3.534 | -0.2 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | -40 C | 31 | 0.9919 | 0.9875 | +0.4 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | -40 C | 31 | 0.9824 | 0.9724 | +1.0 % |
| ota_do_gm_us | ss_rhigh_chigh | 27 C | 31 | 20.84 | 20.73 | +0.5 % |
| ota_do_gm_second_us | ss_rhigh_chigh | 27 C | 31 | -5.211 | -5.184 | +0.5 % |
| ota_do_idd_ua | ss_rhigh_chigh | 27 C | 31 | 7.542 | 7.572 | -0.4 % |
| ota_se_gm_us | ss_rhigh_chigh | 27 C | 31 | 5.098 | 5.19 | -1.8 % |
| ota_se_idd_ua | ss_rhigh_chigh | 27 C | 31 | 4.472 | 4.486 | -0.3 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | 27 C | 31 | 0.9947 | 0.9935 | +0.1 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | 27 C | 31 | 1.002 | 0.9864 | +1.6 % |
| ota_do_gm_us | ss_rhigh_chigh | 85 C | 31 | 20.82 | 20.66 | +0.7 % |
| ota_do_gm_second_us | ss_rhigh_chigh | 85 C | 31 | -5.204 | -5.167 | +0.7 % |
| ota_do_idd_ua | ss_rhigh_chigh | 85 C | 31 | 8.934 | 8.972 | -0.4 % |
| ota_se_gm_us | ss_rhigh_chigh | 85 C | 31 | 5.151 | 5.202 | -1.0 % |
| ota_se_idd_ua | ss_rhigh_chigh | 85 C | 31 | 5.297 | 5.316 | -0.4 % |
| ota_se_gm_up_rel | ss_rhigh_chigh | 85 C | 31 | 0.9954 | 0.9949 | +0.1 % |
| ota_se_gm_down_rel | ss_rhigh_chigh | 85 C | 31 | 0.9874 | 0.9947 | -0.7 % |
| ota_do_gm_us | ss_rlow_clow | -40 C | 3 | 16.68 | 16.66 | +0.1 % |
| ota_do_gm_second_us | ss_rlow_clow | -40 C | 3 | -4.17 | -4.167 | +0.1 % |
| ota_do_idd_ua | ss_rlow_clow | -40 C | 3 | 4.206 | 4.221 | -0.4 % |
| ota_se_gm_us | ss_rlow_clow | -40 C | 3 | 4.246 | 4.271 | -0.6 % |
| ota_se_idd_ua | ss_rlow_clow | -40 C | 3 | 2.493 | 2.5 | -0.3 % |
| ota_se_gm_up_rel | ss_rlow_clow | -40 C | 3 | 0.9803 | 0.9803 | -0.0 % |
| ota_se_gm_down_rel | ss_rlow_clow | -40 C | 3 | 0.9686 | 0.958 | +1.1 % |
| ota_do_gm_us | ss_rlow_clow | 27 C | 3 | 16.69 | 16.63 | +0.4 % |
| ota_do_gm_second_us | ss_rlow_clow | 27 C | 3 | -4.173 | -4.159 | +0.3 % |
| ota_do_idd_ua | ss_rlow_clow | 27 C | 3 | 5.262 | 5.284 | -0.4 % |
| ota_se_gm_us | ss_rlow_clow | 27 C | 3 | 4.289 | 4.271 | +0.4 % |
| ota_se_idd_ua | ss_rlow_clow | 27 C | 3 | 3.12 | 3.13 | -0.3 % |
| ota_se_gm_up_rel | ss_rlow_clow | 27 C | 3 | 0.9807 | 0.9902 | -1.0 % |
| ota_se_gm_down_rel | ss_rlow_clow | 27 C | 3 | 0.966 | 0.9748 | -0.9 % |
| ota_do_gm_us | ss_rlow_clow | 85 C | 3 | 16.77 | 16.68 | +0.5 % |
| ota_do_gm_second_us | ss_rlow_clow | 85 C | 3 | -4.193 | -4.172 | +0.5 % |
| ota_do_idd_ua | ss_rlow_clow | 85 C | 3 | 6.195 | 6.219 | -0.4 % |
| ota_se_gm_us | ss_rlow_clow | 85 C | 3 | 4.297 | 4.287 | +0.2 % |
| ota_se_idd_ua | ss_rlow_clow | 85 C | 3 | 3.673 | 3.685 | -0.3 % |
| ota_se_gm_up_rel | ss_rlow_clow | 85 C | 3 | 0.9774 | 0.9938 | -1.6 % |
| ota_se_gm_down_rel | ss_rlow_clow | 85 C | 3 | 0.9734 | 0.9828 | -1.0 % |
| ota_do_gm_us | ff_rlow_clow | -40 C | 2 | 17.04 | 17.02 | +0.2 % |
| ota_do_gm_second_us | ff_rlow_clow | -40 C | 2 | -4.261 | -4.255 | +0.1 % |
| ota_do_idd_ua | ff_rlow_clow | -40 C | 2 | 4.125 | 4.143 | -0.4 % |
| ota_se_gm_us | ff_rlow_clow | -40 C | 2 | 4.246 | 4.281 | -0.8 % |
| ota_se_idd_ua | ff_rlow_clow | -40 C | 2 | 2.446 | 2.454 | -0.3 % |
| ota_se_gm_up_rel | ff_rlow_clow | -40 C | 2 | 0.9774 | 0.9787 | -0.1 % |
| ota_se_gm_down_rel | ff_rlow_clow | -40 C | 2 | 0.9749 | 0.9559 | +2.0 % |
| ota_do_gm_us | ff_rlow_clow | 27 C | 2 | 17.05 | 16.96 | +0.5 % |
| ota_do_gm_second_us | ff_rlow_clow | 27 C | 2 | -4.262 | -4.24 | +0.5 % |
| ota_do_idd_ua | ff_rlow_clow | 27 C | 2 | 5.114 | 5.131 | -0.3 % |
| ota_se_gm_us | ff_rlow_clow | 27 C | 2 | 4.267 | 4.276 | -0.2 % |
| ota_se_idd_ua | ff_rlow_clow | 27 C | 2 | 3.032 | 3.04 | -0.3 % |
| ota_se_gm_up_rel | ff_rlow_clow | 27 C | 2 | 0.9878 | 0.9892 | -0.1 % |
| ota_se_gm_down_rel | ff_rlow_clow | 27 C | 2 | 0.9714 | 0.9722 | -0.1 % |
| ota_do_gm_us | ff_rlow_clow | 85 C | 2 | 17.15 | 17.01 | +0.8 % |
| ota_do_gm_second_us | ff_rlow_clow | 85 C | 2 | -4.287 | -4.254 | +0.8 % |
| ota_do_idd_ua | ff_rlow_clow | 85 C | 2 | 5.983 | 6 | -0.3 % |
| ota_se_gm_us | ff_rlow_clow | 85 C | 2 | 4.263 | 4.289 | -0.6 % |
| ota_se_idd_ua | ff_rlow_clow | 85 C | 2 | 3.547 | 3.556 | -0.2 % |
| ota_se_gm_up_rel | ff_rlow_clow | 85 C | 2 | 0.9906 | 0.9934 | -0.3 % |
| ota_se_gm_down_rel | ff_rlow_clow | 85 C | 2 | 0.9782 | 0.9797 | -0.1 % |
| ota_do_gm_us | ff_rhigh_chigh | -40 C | 31 | 21.7 | 21.65 | +0.3 % |
| ota_do_gm_second_us | ff_rhigh_chigh | -40 C | 31 | -5.426 | -5.414 | +0.2 % |
| ota_do_idd_ua | ff_rhigh_chigh | -40 C | 31 | 5.889 | 5.915 | -0.4 % |
| ota_se_gm_us | ff_rhigh_chigh | -40 C | 31 | 5.176 | 5.274 | -1.9 % |
| ota_se_idd_ua | ff_rhigh_chigh | -40 C | 31 | 3.491 | 3.503 | -0.3 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | -40 C | 31 | 1.005 | 0.9864 | +1.8 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | -40 C | 31 | 0.9873 | 0.9695 | +1.8 % |
| ota_do_gm_us | ff_rhigh_chigh | 27 C | 31 | 21.53 | 21.43 | +0.4 % |
| ota_do_gm_second_us | ff_rhigh_chigh | 27 C | 31 | -5.382 | -5.359 | +0.4 % |
| ota_do_idd_ua | ff_rhigh_chigh | 27 C | 31 | 7.395 | 7.426 | -0.4 % |
| ota_se_gm_us | ff_rhigh_chigh | 27 C | 31 | 5.239 | 5.257 | -0.3 % |
| ota_se_idd_ua | ff_rhigh_chigh | 27 C | 31 | 4.385 | 4.399 | -0.3 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | 27 C | 31 | 0.9872 | 0.9934 | -0.6 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | 27 C | 31 | 0.975 | 0.9821 | -0.7 % |
| ota_do_gm_us | ff_rhigh_chigh | 85 C | 31 | 21.54 | 21.37 | +0.8 % |
| ota_do_gm_second_us | ff_rhigh_chigh | 85 C | 31 | -5.386 | -5.344 | +0.8 % |
| ota_do_idd_ua | ff_rhigh_chigh | 85 C | 31 | 8.699 | 8.733 | -0.4 % |
| ota_se_gm_us | ff_rhigh_chigh | 85 C | 31 | 5.179 | 5.264 | -1.6 % |
| ota_se_idd_ua | ff_rhigh_chigh | 85 C | 31 | 5.158 | 5.175 | -0.3 % |
| ota_se_gm_up_rel | ff_rhigh_chigh | 85 C | 31 | 0.9986 | 0.9957 | +0.3 % |
| ota_se_gm_down_rel | ff_rhigh_chigh | 85 C | 31 | 0.9965 | 0.9884 | +0.8 % |

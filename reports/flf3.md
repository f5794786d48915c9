# flf3

## 1. Design

flf3 is the third-order Butterworth low-pass filter of the sensor channel, with LP, BP and HP taps, built as a multi-output follow-the-leader-feedback structure of two single-ended OTAs, three dual-output OTAs and three grounded MiM capacitors. A constant-gm bias with a 5-bit trim sets every OTA's transconductance, and a precharge window starts LP at IN and the inner nodes at half the supply. Its design is described in doc/flf3.rst and its layout in reports/flf3-layout.md.

The LP response of the built block does not peak at tt, 27 C, with the testbench loads or with every tap unloaded (run V3).

## 2. Ports

The ports are given in the table below, in subcircuit order.

| Port | Function |
|---|---|
| VDD, VSS | 1.8 V supply and ground |
| IN | signal input, 0.9 V +/- 0.1 V at DC, from a source of 150 kOhm or less, for which t_enable holds with the flat resistor body and with the kit's tc |
| LP, BP, HP | low-pass, band-pass and high-pass taps, each loaded with anything from none up to LP 250 fF, BP 250 fF and HP 20 fF, alone or together. With the kit's tc, idd_enabled and lp_dc_gain hold with each load alone and with none, and lp_f3db misses at the rhigh_chigh corners at -40 C with any of them (run E2) |
| EN_BIAS | enables bias, vcm and the five OTAs, and with EN_FILT low opens the precharge |
| EN_FILT | ends the precharge and lets the filter run. Must be low when EN_BIAS rises. A start with EN_FILT high does not settle. |
| TRIM[4:0] | trim code, found at 27 C and held |

## 3. Runs

Every extracted figure comes from run L9, `signoff run signoff/flf3.toml` at commit 4f6a97a, on the netlist that Magic extracts from the layout. Each testbench finds its trim code at 27 C and IN = VCM with its own tap loads, holds it at the run's temperature, and prints the worst of IN = 0.8, 0.9 and 1.0 V. The schematic figures come from run S2 (reports/flf3-schematic.md), made before the enable and precharge changes of design review B-10 and B-11 and the zeros of B-19.

The kit-tc figures come from run K4, `python3 -m errflf.report.kit_tc` on the same extracted netlist, where every res_xhigh_po body follows the kit's tc, which ngspice drops. The body scale is 1 during the trim search at 27 C and the kit's factor at the run's temperature over its factor at 27 C after it, at -40 and 85 C.

## 4. Binding rows

The table below gives each binding row's worst figure over the corners and temperatures, or over the 40 mismatch samples for a row that names them, with the margin to its nearer bound and the schematic and kit-tc figures beside it. The rows from t_recover on are the project's own rows of signoff/flf3.toml, and those named kit_tc run in the sign-off itself on a copy of the netlist whose res_xhigh_po bodies follow the kit's tc.

| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |
|---|---|---|---|---|---|---|---|---|
| lp_f3db | 0.7 or more and 1.3 or less MHz | 0.7631 | ss_rhigh_chigh, -40 C | 1 | +0.06306 | 0.8512 (ss_rhigh_chigh, 85 C) | 0.6398 (ss_rhigh_chigh, -40 C) | met |
| lp_dc_gain | -1 or more and 1 or less dB | -0.02484 | ss_rhigh_chigh, 85 C | 0.8 | +0.9752 | -0.02589 (ss_rhigh_chigh, 85 C) | -0.02373 (tt, 85 C) | met |
| idd_enabled | 80 or less uA | 59.32 | ss_rhigh_chigh, 85 C |  | +20.68 | 68.05 (tt, 85 C) | 74.19 (ss_rhigh_chigh, 85 C) | met |
| idd_disabled | 0.5 or less uA | 0.008607 | ff_rhigh_chigh, 85 C |  | +0.4914 | 0.005878 (ff_rlow_clow, 85 C) | 0.008546 (ff_rhigh_chigh, 85 C) | met |
| t_enable | 5 or less us | 2.002 | ss_rhigh_chigh, 85 C | 0.8 | +2.998 | 4.63 (ss_rhigh_chigh, -40 C) | 2.002 (ss_rhigh_chigh, 85 C) | met |
| lp_f3db_mc | 0.7 or more and 1.3 or less MHz | 1.09 | tt, sample 2 | 0.8 | +0.2095 | 1.059 (tt, sample 24) |  | met |
| lp_dc_gain_mc | -1 or more and 1 or less dB | -0.2033 | tt, sample 32 | 0.8 | +0.7967 | -0.2876 (tt, sample 19) |  | met |
| idd_enabled_mc | 80 or less uA | 64.33 | tt, sample 25 |  | +15.67 | 63.4 (tt, sample 15) |  | met |
| t_enable_mc | 5 or less us | 2.525 | tt, sample 40 | 0.8 | +2.475 | 6.875 (tt, sample 19) |  | met |
| t_recover | 4 or less us | 1.969 | ff_rlow_clow, -40 C |  | +2.031 |  |  | met |
| t_enable_source | 5 or less us | 2.92 | ff_rhigh_chigh, -40 C |  | +2.08 |  | 3.172 (ff_rhigh_chigh, -40 C) | met |
| lp_f3db_unloaded | 0.7 or more and 1.3 or less MHz | 0.7482 | ss_rhigh_chigh, -40 C | 1 | +0.04821 |  |  | met |
| lp_dc_gain_unloaded | -1 or more and 1 or less dB | -0.02487 | ss_rhigh_chigh, 85 C | 0.8 | +0.9751 |  |  | met |
| lp_f3db_lp_alone | 0.7 or more and 1.3 or less MHz | 0.7262 | ss_rhigh_chigh, -40 C | 1 | +0.02618 |  |  | met |
| lp_f3db_bp_alone | 0.7 or more and 1.3 or less MHz | 0.7807 | ss_rhigh_chigh, -40 C | 1 | +0.08071 |  |  | met |
| lp_f3db_hp_alone | 0.7 or more and 1.3 or less MHz | 0.7533 | ss_rhigh_chigh, -40 C | 1 | +0.05326 |  |  | met |
| t_recover_unloaded | 4 or less us | 1.81 | ss_rlow_clow, -40 C |  | +2.19 |  |  | met |
| t_recover_hp_alone | 4 or less us | 2.228 | ff_rlow_clow, -40 C |  | +1.772 |  |  | met |
| lp_f3db_kit_tc | 0.7 or more and 1.3 or less MHz | 0.6393 | ss_rhigh_chigh, -40 C | 1 | -0.06067 |  |  | missed |
| idd_enabled_kit_tc | 80 or less uA | 74.34 | ss_rhigh_chigh, 85 C |  | +5.657 |  |  | met |
| t_enable_source_kit_tc | 5 or less us | 3.177 | ff_rhigh_chigh, -40 C |  | +1.823 |  |  | met |

## 5. Stretch rows

The table below gives the stretch rows, which the ac, thd and noise testbenches measure in the same way. They gate nothing.

| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |
|---|---|---|---|---|---|---|---|---|
| lp_atten_3mhz | 25 or more dB | 6.795 | ss_rhigh_chigh, -40 C |  | -18.21 | 19.43 (tt, -40 C) | 6.454 (ss_rhigh_chigh, -40 C) | missed |
| thd | -40 or less dB | no value at ss_rlow_clow, -40 C | | | |  |  | not measured |
| out_noise | 200 or less uVrms | 711.6 | ss_rlow_clow, 27 C | 1 | -511.6 |  |  | missed |
| hp_shape | 0.9 or more and 1.1 or less | 0.3642 | ss_rlow_clow, -40 C |  | -0.5358 | 0.4689 (ss_rlow_clow, -40 C) | 0.3224 (ss_rlow_clow, -40 C) | missed |
| bp_shape | 0.85 or more and 0.93 or less | 1.149 | ss_rhigh_chigh, -40 C |  | -0.2187 | 0.6839 (ss_rlow_clow, 85 C) | 1.172 (ss_rhigh_chigh, -40 C) | missed |

## 6. Predicted beside simulated

The table below gives the three figures that the sizing predicts at each corner and temperature. lp_f3db and t_enable are the worst of the three inputs, and idd is read at VCM. The predicted t_enable is the 2 us after which the testbench raises EN_FILT and the filter's predicted settling to 1 % of IN = 0.8 V.

| At | lp_f3db (MHz) | Predicted | idd (uA) | Predicted | t_enable (us) | Predicted |
|---|---|---|---|---|---|---|
| ff_rhigh_chigh, -40 C | 0.8257 | 1.024 (-19.4 %) | 39.28 | 38.41 (+2.3 %) | 2.001 | 2.522 (-20.7 %) |
| ff_rhigh_chigh, 27 C | 0.8369 | 1.024 (-18.3 %) | 49.08 | 48.02 (+2.2 %) | 2.001 | 2.523 (-20.7 %) |
| ff_rhigh_chigh, 85 C | 0.8449 | 1.015 (-16.7 %) | 57.45 | 56.29 (+2.1 %) | 2.002 | 2.527 (-20.8 %) |
| ff_rlow_clow, -40 C | 1.032 | 1.012 (+2.0 %) | 31.35 | 25.31 (+23.9 %) | 2.001 | 2.811 (-28.8 %) |
| ff_rlow_clow, 27 C | 1.036 | 1.022 (+1.3 %) | 38.56 | 30.95 (+24.6 %) | 2.001 | 2.821 (-29.1 %) |
| ff_rlow_clow, 85 C | 1.04 | 1.019 (+2.0 %) | 44.79 | 35.87 (+24.8 %) | 2.001 | 2.807 (-28.7 %) |
| ss_rhigh_chigh, -40 C | 0.7631 | 1.02 (-25.2 %) | 39.81 | 38.92 (+2.3 %) | 2.002 | 2.527 (-20.8 %) |
| ss_rhigh_chigh, 27 C | 0.8032 | 1.01 (-20.5 %) | 50.28 | 49.29 (+2.0 %) | 2.002 | 2.527 (-20.8 %) |
| ss_rhigh_chigh, 85 C | 0.8236 | 1.011 (-18.5 %) | 59.32 | 58.2 (+1.9 %) | 2.002 | 2.81 (-28.8 %) |
| ss_rlow_clow, -40 C | 1.021 | 1.021 (-0.1 %) | 31.52 | 25.39 (+24.1 %) | 2.001 | 2.869 (-30.2 %) |
| ss_rlow_clow, 27 C | 1.043 | 1.02 (+2.2 %) | 39.13 | 31.31 (+25.0 %) | 2.001 | 2.865 (-30.1 %) |
| ss_rlow_clow, 85 C | 1.058 | 1.009 (+4.8 %) | 45.77 | 36.51 (+25.4 %) | 2.002 | 2.853 (-29.8 %) |
| tt, -40 C | 1.024 | 1.035 (-1.0 %) | 39.23 | 31.36 (+25.1 %) | 2.001 | 2.815 (-28.9 %) |
| tt, 27 C | 1.046 | 1.018 (+2.8 %) | 49.22 | 38.95 (+26.4 %) | 2.001 | 2.79 (-28.3 %) |
| tt, 85 C | 1.063 | 1.023 (+3.8 %) | 57.84 | 45.52 (+27.1 %) | 2.002 | 2.8 (-28.5 %) |

The predictions that miss the 15 % goal are given in the table below. Each corner's misses of a figure stand in signoff/pending as one row errflf:sizing:FIGURE:CORNER.

| Figure | At | Error |
|---|---|---|
| lp_f3db_mhz | ff_rhigh_chigh, -40 C | -19.4 % |
| t_settle_us | ff_rhigh_chigh, -40 C | -20.7 % |
| lp_f3db_mhz | ff_rhigh_chigh, 27 C | -18.3 % |
| t_settle_us | ff_rhigh_chigh, 27 C | -20.7 % |
| lp_f3db_mhz | ff_rhigh_chigh, 85 C | -16.7 % |
| t_settle_us | ff_rhigh_chigh, 85 C | -20.8 % |
| idd_on_ua | ff_rlow_clow, -40 C | +23.9 % |
| t_settle_us | ff_rlow_clow, -40 C | -28.8 % |
| idd_on_ua | ff_rlow_clow, 27 C | +24.6 % |
| t_settle_us | ff_rlow_clow, 27 C | -29.1 % |
| idd_on_ua | ff_rlow_clow, 85 C | +24.8 % |
| t_settle_us | ff_rlow_clow, 85 C | -28.7 % |
| lp_f3db_mhz | ss_rhigh_chigh, -40 C | -25.2 % |
| t_settle_us | ss_rhigh_chigh, -40 C | -20.8 % |
| lp_f3db_mhz | ss_rhigh_chigh, 27 C | -20.5 % |
| t_settle_us | ss_rhigh_chigh, 27 C | -20.8 % |
| lp_f3db_mhz | ss_rhigh_chigh, 85 C | -18.5 % |
| t_settle_us | ss_rhigh_chigh, 85 C | -28.8 % |
| idd_on_ua | ss_rlow_clow, -40 C | +24.1 % |
| t_settle_us | ss_rlow_clow, -40 C | -30.2 % |
| idd_on_ua | ss_rlow_clow, 27 C | +25.0 % |
| t_settle_us | ss_rlow_clow, 27 C | -30.1 % |
| idd_on_ua | ss_rlow_clow, 85 C | +25.4 % |
| t_settle_us | ss_rlow_clow, 85 C | -29.8 % |
| idd_on_ua | tt, -40 C | +25.1 % |
| t_settle_us | tt, -40 C | -28.9 % |
| idd_on_ua | tt, 27 C | +26.4 % |
| t_settle_us | tt, 27 C | -28.3 % |
| idd_on_ua | tt, 85 C | +27.1 % |
| t_settle_us | tt, 85 C | -28.5 % |

## 7. Output noise

The table below gives the LP output noise from 1 kHz to 10 MHz at each corner and temperature, the most of the three inputs, beside the sizing's prediction of run Z4 (reports/sizing-flf3.md), which takes each OTA as three times 4kT/gm at its input at 27 C and no flicker noise. The density plot of section 9 shows where the rest comes from.

| At | lp_noise (uVrms) | Predicted | Error |
|---|---|---|---|
| ff_rhigh_chigh, 27 C | 654.6 | 156 | +319.6 %, missed |
| ff_rlow_clow, 27 C | 699.1 | 156 | +348.1 %, missed |
| ss_rhigh_chigh, 27 C | 686.7 | 156 | +340.2 %, missed |
| ss_rlow_clow, 27 C | 711.6 | 156 | +356.1 %, missed |
| tt, 27 C | 698.6 | 156 | +347.9 %, missed |

## 8. Mismatch

Over the 40 samples that gave a cut-off, lp_f3db has a mean of 1.0427 MHz and a standard deviation of 25.6 kHz, and the trim code runs from 24 to 30. The histogram below shows the worst of the three inputs of each sample.

![lp_f3db over the mismatch samples](flf3-histogram.png)

## 9. Plots

The plots below come from run P5, `python3 -m errflf.report.plots`, which reruns the ac, startup, noise and thd testbenches of the same extracted netlist at tt, ss_rhigh_chigh and ff_rlow_clow at 27 C with each corner's found code, and writes their responses. The Bode plots and the noise density are at IN = 0.9 V, and the spectrum is that of LP at tt and IN = 1.0 V over the thd testbench's record of one period of 100 kHz.

![Bode plots of LP, BP and HP](flf3-bode.png)

![LP, BP, HP and EN_FILT after EN_BIAS rises](flf3-step.png)

![LP spectrum with a 100 mVpp sine at 100 kHz](flf3-spectrum.png)

![LP output noise density](flf3-noise.png)

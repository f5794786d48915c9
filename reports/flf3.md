# flf3

## 1. Design

flf3 is the third-order Butterworth low-pass filter of the sensor channel, with LP, BP and HP taps, built as a multi-output follow-the-leader-feedback structure of two single-ended OTAs, three dual-output OTAs and three grounded MiM capacitors. A constant-gm bias with a 5-bit trim sets every OTA's transconductance, and a precharge window starts LP at IN and the inner nodes at half the supply. Its design is described in doc/flf3.rst and its layout in reports/flf3-layout.md.

The LP response of the built block peaks by 1.1 dB at tt, 27 C with the testbench loads (run V2), so it does not yet have the Butterworth shape there. Unloaded it does not peak.

## 2. Ports

The ports are given in the table below, in subcircuit order.

| Port | Function |
|---|---|
| VDD, VSS | 1.8 V supply and ground |
| IN | signal input, 0.9 V +/- 0.1 V at DC, from a source of 150 kOhm or less, the largest for which t_enable holds |
| LP, BP, HP | low-pass, band-pass and high-pass taps, each loaded with anything from none up to LP 1.297 pF, BP 2.862 pF and HP 73.5 fF at once |
| EN_BIAS | enables bias, vcm and the five OTAs, and with EN_FILT low opens the precharge |
| EN_FILT | ends the precharge and lets the filter run. Must be low when EN_BIAS rises. A start with EN_FILT high does not settle. |
| TRIM[4:0] | trim code, found at 27 C and held |

## 3. Runs

Every extracted figure comes from run L8, `signoff run signoff/flf3.toml` at commit 4f9160a, on the netlist that Magic extracts from the layout. Each testbench finds its trim code at 27 C and IN = VCM with the taps loaded, or unloaded for the unloaded rows, holds it at the run's temperature, and prints the worst of IN = 0.8, 0.9 and 1.0 V. The schematic figures come from run S2 (reports/flf3-schematic.md), made before the enable and precharge changes of design review B-10 and B-11 and the zeros of B-19.

The kit-tc figures come from run K3, `python3 -m errflf.report.kit_tc` on the same extracted netlist, where every res_xhigh_po body follows the kit's tc, which ngspice drops. The body scale is 1 during the trim search at 27 C and the kit's factor at the run's temperature over its factor at 27 C after it, at -40 and 85 C.

## 4. Binding rows

The table below gives each binding row's worst figure over the corners and temperatures, or over the 40 mismatch samples for a row that names them, with the margin to its nearer bound and the schematic and kit-tc figures beside it. t_recover, t_enable_source and the two unloaded rows are the project's own rows of signoff/flf3.toml.

| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |
|---|---|---|---|---|---|---|---|---|
| lp_f3db | 0.7 or more and 1.3 or less MHz | 0.7372 | ss_rhigh_chigh, 27 C | 1 | +0.03725 | 0.8512 (ss_rhigh_chigh, 85 C) | 0.624 (ss_rhigh_chigh, -40 C) | met |
| lp_dc_gain | -1 or more and 1 or less dB | -0.02482 | ss_rhigh_chigh, 85 C | 0.8 | +0.9752 | -0.02589 (ss_rhigh_chigh, 85 C) | -0.02298 (ff_rhigh_chigh, 85 C) | met |
| idd_enabled | 80 or less uA | 71.55 | tt, 85 C |  | +8.455 | 68.05 (tt, 85 C) | 88.84 (tt, 85 C) | met |
| idd_disabled | 0.5 or less uA | 0.008731 | ff_rhigh_chigh, 85 C |  | +0.4913 | 0.005878 (ff_rlow_clow, 85 C) | 0.00869 (ff_rhigh_chigh, 85 C) | met |
| t_enable | 5 or less us | 0.2376 | ss_rhigh_chigh, -40 C | 1 | +4.762 | 4.63 (ss_rhigh_chigh, -40 C) | 0.2539 (ss_rhigh_chigh, -40 C) | met |
| lp_f3db_mc | 0.7 or more and 1.3 or less MHz | 0.8967 | tt, sample 20 | 1 | +0.1967 | 1.059 (tt, sample 24) |  | met |
| lp_dc_gain_mc | -1 or more and 1 or less dB | -0.2706 | tt, sample 16 | 0.8 | +0.7294 | -0.2876 (tt, sample 19) |  | met |
| idd_enabled_mc | 80 or less uA | 69.01 | tt, sample 15 |  | +10.99 | 63.4 (tt, sample 15) |  | met |
| t_enable_mc | 5 or less us | 2.636 | tt, sample 39 | 0.8 | +2.364 | 6.875 (tt, sample 19) |  | met |
| t_recover | 4 or less us | 2.943 | ff_rlow_clow, -40 C |  | +1.057 |  |  | met |
| t_enable_source | 5 or less us | 4.599 | ff_rhigh_chigh, -40 C |  | +0.4011 |  | 5.311 (ff_rhigh_chigh, -40 C) | met |
| lp_f3db_unloaded | 0.7 or more and 1.3 or less MHz | 0.7837 | ff_rhigh_chigh, -40 C | 1 | +0.08371 |  |  | met |
| lp_dc_gain_unloaded | -1 or more and 1 or less dB | -0.02483 | ss_rhigh_chigh, 85 C | 0.8 | +0.9752 |  |  | met |

## 5. Stretch rows

The table below gives the stretch rows, which the ac, thd and noise testbenches measure in the same way. They gate nothing.

| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |
|---|---|---|---|---|---|---|---|---|
| lp_atten_3mhz | 25 or more dB | 13.25 | tt, -40 C |  | -11.75 | 19.43 (tt, -40 C) | 12.59 (tt, 85 C) | missed |
| thd | -40 or less dB | -52.59 | ss_rlow_clow, 85 C | 0.8 | +12.59 |  |  | met |
| out_noise | 200 or less uVrms | 692.7 | ss_rlow_clow, 27 C | 1 | -492.7 |  |  | missed |
| hp_shape | 0.9 or more and 1.1 or less | 0.3548 | ss_rlow_clow, -40 C |  | -0.5452 | 0.4689 (ss_rlow_clow, -40 C) | 0.3265 (ss_rlow_clow, -40 C) | missed |
| bp_shape | 0.85 or more and 0.93 or less | 0.694 | ss_rlow_clow, 85 C |  | -0.156 | 0.6839 (ss_rlow_clow, 85 C) | 0.6802 (ss_rlow_clow, 85 C) | missed |

## 6. Predicted beside simulated

The table below gives the three figures that the sizing predicts at each corner and temperature. lp_f3db and t_enable are the worst of the three inputs, and idd is read at VCM. The predicted t_enable is the 2 us after which the testbench raises EN_FILT and the filter's predicted settling to 1 % of IN = 0.8 V.

| At | lp_f3db (MHz) | Predicted | idd (uA) | Predicted | t_enable (us) | Predicted |
|---|---|---|---|---|---|---|
| ff_rhigh_chigh, -40 C | 0.7408 | 0.7301 (+1.5 %) | 39.28 | 38.41 (+2.3 %) | 0.1614 | 2.733 (-94.1 %) |
| ff_rhigh_chigh, 27 C | 0.7398 | 0.728 (+1.6 %) | 49.08 | 48.02 (+2.2 %) | 0.1666 | 2.736 (-93.9 %) |
| ff_rhigh_chigh, 85 C | 0.7406 | 0.7237 (+2.3 %) | 57.45 | 56.29 (+2.1 %) | 0.1714 | 2.739 (-93.7 %) |
| ff_rlow_clow, -40 C | 1.023 | 1.04 (-1.6 %) | 40.91 | 49.83 (-17.9 %) | 0.1141 | 2.792 (-95.9 %) |
| ff_rlow_clow, 27 C | 1.02 | 1.033 (-1.3 %) | 51.12 | 63.13 (-19.0 %) | 0.1159 | 2.835 (-95.9 %) |
| ff_rlow_clow, 85 C | 1.023 | 1.027 (-0.4 %) | 59.84 | 74.61 (-19.8 %) | 0.121 | 2.834 (-95.7 %) |
| ss_rhigh_chigh, -40 C | 0.7377 | 0.7203 (+2.4 %) | 39.81 | 38.92 (+2.3 %) | 0.2376 | 2.745 (-91.3 %) |
| ss_rhigh_chigh, 27 C | 0.7372 | 0.7143 (+3.2 %) | 50.28 | 49.29 (+2.0 %) | 0.229 | 2.747 (-91.7 %) |
| ss_rhigh_chigh, 85 C | 0.7384 | 0.714 (+3.4 %) | 59.32 | 58.2 (+1.9 %) | 0.2325 | 3.154 (-92.6 %) |
| ss_rlow_clow, -40 C | 1.049 | 1.029 (+1.9 %) | 43.3 | 50.93 (-15.0 %) | 0.164 | 2.851 (-94.2 %) |
| ss_rlow_clow, 27 C | 1.056 | 1.016 (+4.0 %) | 54.9 | 65.48 (-16.2 %) | 0.1569 | 2.868 (-94.5 %) |
| ss_rlow_clow, 85 C | 1.068 | 0.998 (+7.0 %) | 64.92 | 78.08 (-16.9 %) | 0.1589 | 2.877 (-94.5 %) |
| tt, -40 C | 0.9592 | 0.8971 (+6.9 %) | 47.61 | 46.76 (+1.8 %) | 0.1667 | 2.599 (-93.6 %) |
| tt, 27 C | 0.9574 | 0.8895 (+7.6 %) | 60.48 | 59.38 (+1.9 %) | 0.1664 | 2.931 (-94.3 %) |
| tt, 85 C | 0.9579 | 0.8874 (+7.9 %) | 71.55 | 70.33 (+1.7 %) | 0.1748 | 2.93 (-94.0 %) |

The predictions that miss the 15 % goal are given in the table below. Each corner's misses of a figure stand in signoff/pending as one row errflf:sizing:FIGURE:CORNER.

| Figure | At | Error |
|---|---|---|
| t_settle_us | ff_rhigh_chigh, -40 C | -94.1 % |
| t_settle_us | ff_rhigh_chigh, 27 C | -93.9 % |
| t_settle_us | ff_rhigh_chigh, 85 C | -93.7 % |
| idd_on_ua | ff_rlow_clow, -40 C | -17.9 % |
| t_settle_us | ff_rlow_clow, -40 C | -95.9 % |
| idd_on_ua | ff_rlow_clow, 27 C | -19.0 % |
| t_settle_us | ff_rlow_clow, 27 C | -95.9 % |
| idd_on_ua | ff_rlow_clow, 85 C | -19.8 % |
| t_settle_us | ff_rlow_clow, 85 C | -95.7 % |
| t_settle_us | ss_rhigh_chigh, -40 C | -91.3 % |
| t_settle_us | ss_rhigh_chigh, 27 C | -91.7 % |
| t_settle_us | ss_rhigh_chigh, 85 C | -92.6 % |
| t_settle_us | ss_rlow_clow, -40 C | -94.2 % |
| idd_on_ua | ss_rlow_clow, 27 C | -16.2 % |
| t_settle_us | ss_rlow_clow, 27 C | -94.5 % |
| idd_on_ua | ss_rlow_clow, 85 C | -16.9 % |
| t_settle_us | ss_rlow_clow, 85 C | -94.5 % |
| t_settle_us | tt, -40 C | -93.6 % |
| t_settle_us | tt, 27 C | -94.3 % |
| t_settle_us | tt, 85 C | -94.0 % |

## 7. Output noise

The table below gives the LP output noise from 1 kHz to 10 MHz at each corner and temperature, the most of the three inputs, beside the sizing's prediction of run Z4 (reports/sizing-flf3.md), which takes each OTA as three times 4kT/gm at its input at 27 C and no flicker noise. The density plot of section 9 shows where the rest comes from.

| At | lp_noise (uVrms) | Predicted | Error |
|---|---|---|---|
| ff_rhigh_chigh, 27 C | 610.8 | 156 | +291.5 %, missed |
| ff_rlow_clow, 27 C | 676.4 | 156 | +333.6 %, missed |
| ss_rhigh_chigh, 27 C | 619.4 | 156 | +297.1 %, missed |
| ss_rlow_clow, 27 C | 692.7 | 156 | +344.0 %, missed |
| tt, 27 C | 662.1 | 156 | +324.4 %, missed |

## 8. Mismatch

Over the 40 samples that gave a cut-off, lp_f3db has a mean of 0.9657 MHz and a standard deviation of 35.6 kHz, and the trim code runs from 31 to 31. The histogram below shows the worst of the three inputs of each sample.

![lp_f3db over the mismatch samples](flf3-histogram.png)

## 9. Plots

The plots below come from run P4, `python3 -m errflf.report.plots`, which reruns the ac, startup, noise and thd testbenches of the same extracted netlist at tt, ss_rhigh_chigh and ff_rlow_clow at 27 C with each corner's found code, and writes their responses. The Bode plots and the noise density are at IN = 0.9 V, and the spectrum is that of LP at tt and IN = 1.0 V over the thd testbench's record of one period of 100 kHz.

![Bode plots of LP, BP and HP](flf3-bode.png)

![LP, BP, HP and EN_FILT after EN_BIAS rises](flf3-step.png)

![LP spectrum with a 100 mVpp sine at 100 kHz](flf3-spectrum.png)

![LP output noise density](flf3-noise.png)

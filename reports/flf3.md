# flf3

## 1. Design

flf3 is the third-order Butterworth low-pass filter of the sensor channel, with LP, BP and HP taps, built as a multi-output follow-the-leader-feedback structure of two single-ended OTAs, three dual-output OTAs and three grounded MiM capacitors. A constant-gm bias with a 5-bit trim sets every OTA's transconductance, and a precharge window starts LP at IN and the inner nodes at half the supply. Its design is described in doc/flf3.rst and its layout in reports/flf3-layout.md.

The LP response of the built block peaks by 3.8 dB at tt, 27 C with the testbench loads, and by 4.1 dB unloaded at code 0, the code that the unloaded block takes (run P1). So it does not yet have the Butterworth shape.

## 2. Ports

The ports are given in the table below, in subcircuit order.

| Port | Function |
|---|---|
| VDD, VSS | 1.8 V supply and ground |
| IN | signal input, 0.9 V +/- 0.1 V at DC |
| LP, BP, HP | low-pass, band-pass and high-pass taps |
| EN_BIAS | enables bias, vcm and the five OTAs, and with EN_FILT low opens the precharge |
| EN_FILT | ends the precharge and lets the filter run. Must be low when EN_BIAS rises. A start with EN_FILT high does not settle. |
| TRIM[4:0] | trim code, found at 27 C and held |

## 3. Runs

Every extracted figure comes from run B1, `signoff run signoff/flf3.toml` at commit 898063c, on the netlist that Magic extracts from the layout. Each testbench finds its trim code at 27 C and IN = VCM with the taps loaded, holds it at the run's temperature, and prints the worst of IN = 0.8, 0.9 and 1.0 V. The schematic figures come from run S2 (reports/flf3-schematic.md), made before the enable and precharge changes of design review B-10 and B-11.

The kit-tc figures come from run K2, `python3 -m errflf.report.kit_tc` on the same extracted netlist, where every res_xhigh_po body follows the kit's tc, which ngspice drops. The body scale is 1 during the trim search at 27 C and the kit's factor at the run's temperature over its factor at 27 C after it, at -40 and 85 C.

## 4. Binding rows

The table below gives each binding row's worst figure over the corners and temperatures, or over the 40 mismatch samples for a row that names them, with the margin to its nearer bound and the schematic and kit-tc figures beside it.

| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |
|---|---|---|---|---|---|---|---|---|
| lp_f3db | 0.7 or more and 1.3 or less MHz | 1.043 | ff_rlow_clow, -40 C | 0.9 | +0.2566 | 0.8512 (ss_rhigh_chigh, 85 C) | 1.197 (tt, 85 C) | met |
| lp_dc_gain | -1 or more and 1 or less dB | -0.02473 | ss_rhigh_chigh, 85 C | 0.8 | +0.9753 | -0.02589 (ss_rhigh_chigh, 85 C) | -0.02453 (ss_rlow_clow, 85 C) | met |
| idd_enabled | 80 or less uA | 59.32 | ss_rhigh_chigh, 85 C |  | +20.68 | 68.05 (tt, 85 C) | 74.19 (ss_rhigh_chigh, 85 C) | met |
| idd_disabled | 0.5 or less uA | 0.0117 | ff_rhigh_chigh, 85 C |  | +0.4883 | 0.005878 (ff_rlow_clow, 85 C) | 0.01156 (ff_rhigh_chigh, 85 C) | met |
| t_enable | 5 or less us | 0.04774 | ss_rhigh_chigh, 85 C | 1 | +4.952 | 4.63 (ss_rhigh_chigh, -40 C) | 0.04987 (ss_rhigh_chigh, 85 C) | met |
| lp_f3db_mc | 0.7 or more and 1.3 or less MHz | 1.053 | tt, sample 36 | 0.8 | +0.2472 | 1.059 (tt, sample 24) |  | met |
| lp_dc_gain_mc | -1 or more and 1 or less dB | -0.2173 | tt, sample 23 | 1 | +0.7827 | -0.2876 (tt, sample 19) |  | met |
| idd_enabled_mc | 80 or less uA | 59.78 | tt, sample 12 |  | +20.22 | 63.4 (tt, sample 15) |  | met |
| t_enable_mc | 5 or less us | 3.406 | tt, sample 36 | 0.8 | +1.594 | 6.875 (tt, sample 19) |  | met |

## 5. Stretch rows

The table below gives the stretch rows, which the ac, thd and noise testbenches measure in the same way. They gate nothing.

| Row | Limit | Worst | At | Input (V) | Margin | Schematic | Kit tc | Status |
|---|---|---|---|---|---|---|---|---|
| lp_atten_3mhz | 25 or more dB | 24.94 | ff_rhigh_chigh, -40 C |  | -0.06431 | 19.43 (tt, -40 C) | 21.22 (ff_rhigh_chigh, 85 C) | missed |
| thd | -40 or less dB | -52.38 | ss_rhigh_chigh, 85 C | 0.8 | +12.38 |  |  | met |
| out_noise | 200 or less uVrms | 777.3 | ss_rlow_clow, 27 C | 1 | -577.3 |  |  | missed |
| hp_shape | 0.9 or more and 1.1 or less | 0.2697 | ss_rlow_clow, -40 C |  | -0.6303 | 0.4689 (ss_rlow_clow, -40 C) | 0.2397 (ss_rlow_clow, -40 C) | missed |
| bp_shape | 0.85 or more and 0.93 or less | 0.6203 | ss_rlow_clow, 85 C |  | -0.2297 | 0.6839 (ss_rlow_clow, 85 C) | 0.6122 (ss_rlow_clow, 85 C) | missed |

## 6. Predicted beside simulated

The table below gives the three figures that the sizing predicts at each corner and temperature. lp_f3db and t_enable are the worst of the three inputs, and idd is read at VCM. The predicted t_enable is the 2 us after which the testbench raises EN_FILT and the filter's predicted settling to 1 % of IN = 0.8 V.

| At | lp_f3db (MHz) | Predicted | idd (uA) | Predicted | t_enable (us) | Predicted |
|---|---|---|---|---|---|---|
| ff_rhigh_chigh, -40 C | 0.9792 | 0.7301 (+34.1 %) | 39.28 | 38.41 (+2.3 %) | 0.02787 | 2.733 (-99.0 %) |
| ff_rhigh_chigh, 27 C | 0.9768 | 0.728 (+34.2 %) | 49.08 | 48.02 (+2.2 %) | 0.03003 | 2.736 (-98.9 %) |
| ff_rhigh_chigh, 85 C | 0.9766 | 0.7237 (+35.0 %) | 57.45 | 56.29 (+2.1 %) | 0.03288 | 2.739 (-98.8 %) |
| ff_rlow_clow, -40 C | 1.043 | 1.04 (+0.3 %) | 33.32 | 49.83 (-33.1 %) | 0.0234 | 2.792 (-99.2 %) |
| ff_rlow_clow, 27 C | 1.039 | 1.033 (+0.5 %) | 41.15 | 63.13 (-34.8 %) | 0.02526 | 2.835 (-99.1 %) |
| ff_rlow_clow, 85 C | 1.039 | 1.027 (+1.2 %) | 47.88 | 74.61 (-35.8 %) | 0.02741 | 2.834 (-99.0 %) |
| ss_rhigh_chigh, -40 C | 0.9686 | 0.7203 (+34.5 %) | 39.81 | 38.92 (+2.3 %) | 0.04603 | 2.745 (-98.3 %) |
| ss_rhigh_chigh, 27 C | 0.967 | 0.7143 (+35.4 %) | 50.28 | 49.29 (+2.0 %) | 0.04642 | 2.747 (-98.3 %) |
| ss_rhigh_chigh, 85 C | 0.9674 | 0.714 (+35.5 %) | 59.32 | 58.2 (+1.9 %) | 0.04774 | 3.154 (-98.5 %) |
| ss_rlow_clow, -40 C | 1.033 | 1.029 (+0.3 %) | 33.58 | 50.93 (-34.1 %) | 0.03871 | 2.851 (-98.6 %) |
| ss_rlow_clow, 27 C | 1.031 | 1.016 (+1.5 %) | 41.87 | 65.48 (-36.1 %) | 0.03851 | 2.868 (-98.7 %) |
| ss_rlow_clow, 85 C | 1.039 | 0.998 (+4.1 %) | 49.08 | 78.08 (-37.1 %) | 0.03928 | 2.877 (-98.6 %) |
| tt, -40 C | 1.041 | 0.8971 (+16.1 %) | 37.6 | 46.76 (-19.6 %) | 0.03274 | 2.599 (-98.7 %) |
| tt, 27 C | 1.037 | 0.8895 (+16.6 %) | 47.07 | 59.38 (-20.7 %) | 0.03387 | 2.931 (-98.8 %) |
| tt, 85 C | 1.042 | 0.8874 (+17.5 %) | 55.23 | 70.33 (-21.5 %) | 0.03613 | 2.93 (-98.8 %) |

The predictions that miss the 15 % goal are given in the table below. Each corner's misses of a figure stand in signoff/pending as one row errflf:sizing:FIGURE:CORNER.

| Figure | At | Error |
|---|---|---|
| lp_f3db_mhz | ff_rhigh_chigh, -40 C | +34.1 % |
| t_settle_us | ff_rhigh_chigh, -40 C | -99.0 % |
| lp_f3db_mhz | ff_rhigh_chigh, 27 C | +34.2 % |
| t_settle_us | ff_rhigh_chigh, 27 C | -98.9 % |
| lp_f3db_mhz | ff_rhigh_chigh, 85 C | +35.0 % |
| t_settle_us | ff_rhigh_chigh, 85 C | -98.8 % |
| idd_on_ua | ff_rlow_clow, -40 C | -33.1 % |
| t_settle_us | ff_rlow_clow, -40 C | -99.2 % |
| idd_on_ua | ff_rlow_clow, 27 C | -34.8 % |
| t_settle_us | ff_rlow_clow, 27 C | -99.1 % |
| idd_on_ua | ff_rlow_clow, 85 C | -35.8 % |
| t_settle_us | ff_rlow_clow, 85 C | -99.0 % |
| lp_f3db_mhz | ss_rhigh_chigh, -40 C | +34.5 % |
| t_settle_us | ss_rhigh_chigh, -40 C | -98.3 % |
| lp_f3db_mhz | ss_rhigh_chigh, 27 C | +35.4 % |
| t_settle_us | ss_rhigh_chigh, 27 C | -98.3 % |
| lp_f3db_mhz | ss_rhigh_chigh, 85 C | +35.5 % |
| t_settle_us | ss_rhigh_chigh, 85 C | -98.5 % |
| idd_on_ua | ss_rlow_clow, -40 C | -34.1 % |
| t_settle_us | ss_rlow_clow, -40 C | -98.6 % |
| idd_on_ua | ss_rlow_clow, 27 C | -36.1 % |
| t_settle_us | ss_rlow_clow, 27 C | -98.7 % |
| idd_on_ua | ss_rlow_clow, 85 C | -37.1 % |
| t_settle_us | ss_rlow_clow, 85 C | -98.6 % |
| lp_f3db_mhz | tt, -40 C | +16.1 % |
| idd_on_ua | tt, -40 C | -19.6 % |
| t_settle_us | tt, -40 C | -98.7 % |
| lp_f3db_mhz | tt, 27 C | +16.6 % |
| idd_on_ua | tt, 27 C | -20.7 % |
| t_settle_us | tt, 27 C | -98.8 % |
| lp_f3db_mhz | tt, 85 C | +17.5 % |
| idd_on_ua | tt, 85 C | -21.5 % |
| t_settle_us | tt, 85 C | -98.8 % |

## 7. Output noise

The table below gives the LP output noise from 1 kHz to 10 MHz at each corner and temperature, the most of the three inputs, beside the sizing's prediction of run Z4 (reports/sizing-flf3.md), which takes each OTA as three times 4kT/gm at its input at 27 C and no flicker noise. The density plot of section 9 shows where the rest comes from.

| At | lp_noise (uVrms) | Predicted | Error |
|---|---|---|---|
| ff_rhigh_chigh, 27 C | 723 | 156 | +363.5 %, missed |
| ff_rlow_clow, 27 C | 764 | 156 | +389.8 %, missed |
| ss_rhigh_chigh, 27 C | 736.2 | 156 | +371.9 %, missed |
| ss_rlow_clow, 27 C | 777.3 | 156 | +398.3 %, missed |
| tt, 27 C | 753.2 | 156 | +382.8 %, missed |

## 8. Mismatch

Over the 40 samples that gave a cut-off, lp_f3db has a mean of 1.0324 MHz and a standard deviation of 10.0 kHz, and the trim code runs from 23 to 28. The histogram below shows the worst of the three inputs of each sample.

![lp_f3db over the mismatch samples](flf3-histogram.png)

## 9. Plots

The plots below come from run P3, `python3 -m errflf.report.plots`, which reruns the ac, startup, noise and thd testbenches of the same extracted netlist at tt, ss_rhigh_chigh and ff_rlow_clow at 27 C with each corner's found code, and writes their responses. The Bode plots and the noise density are at IN = 0.9 V, and the spectrum is that of LP at tt and IN = 1.0 V over the thd testbench's record of one period of 100 kHz.

![Bode plots of LP, BP and HP](flf3-bode.png)

![LP, BP, HP and EN_FILT after EN_BIAS rises](flf3-step.png)

![LP spectrum with a 100 mVpp sine at 100 kHz](flf3-spectrum.png)

![LP output noise density](flf3-noise.png)

# flf3 cut-off study

## 1. Run

Every figure here comes from run Z4 of reports/sizing-flf3.md at commit dc9263d with uncommitted changes. "Tables" are the gm/ID predictions as the simulator sees the kit, "kit tc" the same with the kit's body tc of res_xhigh_po put back, and "simulated" the ngspice runs of the sized OTAs, whose gm and rho give the cut-off over the predicted capacitance of each cap node and of the HP node. The cap nodes carry the extracted MiM array of sign-off run C2 at 87e48a3. The trim switches are drawn in every run. Each corner is trimmed at 27 C for each DC input of 0.8, 0.9, 1 V. The simulator cannot show the kit tc.

## 2. Trim

TRIM[4:0] closes switches across segments of the bias core's res_xhigh_po ladder, R = LSB x (25 + 31 - code) with each closed segment in parallel with its switch, so code 31 gives the most gm. At tt, 27 C the gm of the core's M1 runs from x0.698 (code 0) to x1.398 (code 31) of its value at code 19, and the largest step is 3.32%. The table below gives the code each corner takes at 27 C at each input.

| Corner | IN = 0.8 V, tables | IN = 0.9 V, tables | IN = 1 V, tables | IN = 0.8 V, kit tc | IN = 0.9 V, kit tc | IN = 1 V, kit tc |
|---|---|---|---|---|---|---|
| tt | 19 | 19 | 19 | 19 | 19 | 18 |
| ss_rhigh_chigh | 29 | 29 | 29 | 29 | 29 | 29 |
| ss_rlow_clow | 4 | 4 | 3 | 4 | 3 | 3 |
| ff_rlow_clow | 4 | 3 | 3 | 4 | 2 | 3 |
| ff_rhigh_chigh | 30 | 29 | 29 | 29 | 29 | 29 |

## 3. Cut-off over corners and temperatures

Untrimmed, every corner holds the code that tt takes at 27 C and VCM, 19. Trimmed, each corner holds its own 27 C code at every temperature. The table below gives lp_f3db in MHz at the input where the trimmed tables read it lowest.

| At | IN (V) | Untrimmed, tables | Untrimmed, simulated | Trimmed, tables | Trimmed, simulated | Trimmed, kit tc |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.8 | 1.031 | 1.058 | 1.031 | 1.058 | 0.866 |
| tt, 27 C | 0.8 | 1.025 | 1.065 | 1.025 | 1.065 | 1.031 |
| tt, 85 C | 0.8 | 1.027 | 1.071 | 1.027 | 1.071 | 1.172 |
| ss_rhigh_chigh, -40 C | 0.9 | 0.788 | 0.820 | 1.024 | 1.074 | 0.869 |
| ss_rhigh_chigh, 27 C | 0.9 | 0.792 | 0.819 | 1.018 | 1.073 | 1.024 |
| ss_rhigh_chigh, 85 C | 1 | 0.786 | 0.819 | 1.017 | 1.069 | 1.173 |
| ss_rlow_clow, -40 C | 0.8 | 1.392 | 1.448 | 1.026 | 1.058 | 0.889 |
| ss_rlow_clow, 27 C | 0.8 | 1.393 | 1.459 | 1.024 | 1.066 | 1.029 |
| ss_rlow_clow, 85 C | 0.8 | 1.405 | 1.470 | 1.024 | 1.073 | 1.177 |
| ff_rlow_clow, -40 C | 0.8 | 1.380 | 1.442 | 1.021 | 1.058 | 0.879 |
| ff_rlow_clow, 27 C | 0.8 | 1.400 | 1.449 | 1.028 | 1.064 | 1.027 |
| ff_rlow_clow, 85 C | 1 | 1.401 | 1.453 | 1.010 | 1.059 | 1.172 |
| ff_rhigh_chigh, -40 C | 0.9 | 0.791 | 0.823 | 1.026 | 1.077 | 0.874 |
| ff_rhigh_chigh, 27 C | 1 | 0.800 | 0.819 | 1.035 | 1.069 | 1.041 |
| ff_rhigh_chigh, 85 C | 0.9 | 0.789 | 0.822 | 1.024 | 1.075 | 1.212 |

The table below gives the spreads over every corner, temperature and input.

| Case | Least (MHz) | Greatest (MHz) | Ratio |
|---|---|---|---|
| untrimmed, tables | 0.776 | 1.432 | 1.845 |
| trimmed, tables | 1.010 | 1.054 | 1.044 |
| trimmed, simulated | 1.053 | 1.110 | 1.054 |
| trimmed, kit tc | 0.862 | 1.212 | 1.406 |

## 4. Margins to the limits

The least trimmed cut-off, 0.862 MHz (kit tc), lies 23.1% above 0.7 MHz. The greatest, 1.212 MHz (kit tc), lies 6.8% below 1.3 MHz.

## 5. The 27 C centre

25 dB at 3 MHz holds for a cut-off up to 1.150 MHz. The trimmed cut-off moves over temperature by the ratios in the table below, each over its own corner's 27 C value at the same input.

| Case | Least | At | Greatest | At | Centre of equal shortfalls (MHz) |
|---|---|---|---|---|---|
| tables | 0.979 | ff_rlow_clow, 85 C | 1.015 | tt, -40 C | 1.020 |
| kit tc | 0.836 | ff_rhigh_chigh, -40 C | 1.170 | ss_rhigh_chigh, 85 C | 1.029 |

The centre of this run is 1.030 MHz. With the kit tc the drift alone would take it from 0.861 to 1.205 MHz. The 0.9 to 1.1 MHz window (1.400 : 1 needed against 1.222 : 1) and the 25 dB bound cannot both hold with the kit tc, so the centre stays where the two shortfalls are equal.

## 6. Tracking rule, three attempts

rho is ota_se's transconductance over k times ota_do's, 1 by design, and the rule holds it within 2 %. Three ways of holding it were each sized in full. In ends, the Rs ladder has its own unit and fixed part, set so that the least and greatest rho over every corner and temperature lie equally far from 1 at each end code. In lifted, the bias core's M1 and its ladder are lifted by a follower to the input pairs' source voltage, so that M1 runs at their VSB as well as their gm/ID, with the Rs ladder fitted as in ends. In ratio, M1 is lifted the same way and Rs keeps the bias ladder's own ratio, so that geometry alone sets rho. The table below gives rho at VCM at both end codes over every corner and temperature.

| Attempt | Code | Least, tables | Greatest, tables | Least, simulated | Greatest, simulated | Largest departure, tables |
|---|---|---|---|---|---|---|
| ends | 0 | 0.9790 | 1.0420 | 0.9986 | 1.0680 | 4.20% |
| ends | 31 | 0.9802 | 1.0390 | 1.0091 | 1.1187 |  |
| lifted | 0 | 0.9639 | 1.0438 | 1.0015 | 1.0717 | 4.38% |
| lifted | 31 | 0.9753 | 1.0303 | 1.0186 | 1.1191 |  |
| ratio | 0 | 0.9601 | 1.0210 | 0.9815 | 1.0479 | 8.10% |
| ratio | 31 | 1.0223 | 1.0810 | 1.0625 | 1.1692 |  |

The sizing takes the attempt whose tables depart least from 1, ends. Simulated, its rho departs up to 11.87% from 1, so the rule stays unmet and errflf:R3-1 stays in signoff/pending with this figure. gm x R of the beta multiplier is constant only where M1 runs in weak or in strong inversion. Near gm/ID 14 it moves with corner, temperature and code, and Rs, which sets most of ota_se's gm, does not follow it.

Way b needs an undegenerated pair near gm/ID 5. The table below gives its VGS at L = 0.5 um, VSB = 0, ss, -40 C and the source voltage that leaves at IN = 0.8 V.

| Device | VGS (V) | Sources (V) |
|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1.065 | -0.265 |
| sky130_fd_pr__nfet_01v8_lvt | 0.955 | -0.155 |

Both put the sources at or below ground, so way b has no headroom at 1.8 V, and the sizing takes way a.

## 7. A halved tail mirror

With every OTA's tail mirror ratio halved, drawn as the bias line's diode in twice as many fingers, each corner is trimmed at 27 C as the testbench would trim it, and lp_f3db is read at every temperature and input with the extracted array, the HP node and the trim switches in. The table below gives the least figure of each view.

| View | Least lp_f3db (MHz) | At | Code | rho | Margin to the limit |
|---|---|---|---|---|---|
| tables | 0.904 | ss_rhigh_chigh, -40 C, IN = 0.8 V | 31 | 1.348 | +29.1% |
| simulated | 0.905 | ss_rhigh_chigh, -40 C, IN = 0.8 V | 31 |  | +29.4% |
| kit tc | 0.763 | ss_rhigh_chigh, -40 C, IN = 0.8 V | 31 | 1.331 | +9.0% |

The least figure of the tables and the simulation, 0.904 MHz, lies above the 0.7 MHz limit, so lp_f3db is not predicted to catch the fault. Halving every tail lowers the integrators' gm more than ota_se's, whose Rs sets most of its gm, so rho rises, and the trim at 27 C takes back much of the fall in gm.

## 8. Tap shapes

hp_shape is the HP tap's -3.01 dB frequency, relative to its gain at 20 MHz, over the LP one, and bp_shape the BP tap's peak over the LP -3.01 dB frequency. Both are stretch rows, and the exact Butterworth gives 1.000 and 0.891. The table below gives them from the graph with each cap node, the HP node's capacitance and rho at every corner, temperature and input, each corner trimmed at 27 C. No testbench reads them yet.

| Row | View | Limits | Least | At | Greatest | At |
|---|---|---|---|---|---|---|
| hp_shape | tables | 0.9 to 1.1 | 0.408 | ss_rlow_clow, -40 C, IN = 1 V | 0.529 | ff_rhigh_chigh, -40 C, IN = 0.8 V |
| bp_shape | tables | 0.85 to 0.93 | 0.911 | ss_rlow_clow, 27 C, IN = 1 V | 0.964 | ff_rhigh_chigh, -40 C, IN = 0.8 V |
| hp_shape | kit tc | 0.9 to 1.1 | 0.396 | ss_rlow_clow, -40 C, IN = 1 V | 0.532 | ff_rhigh_chigh, 85 C, IN = 0.8 V |
| bp_shape | kit tc | 0.85 to 0.93 | 0.907 | ss_rlow_clow, 85 C, IN = 1 V | 0.980 | ff_rhigh_chigh, -40 C, IN = 0.8 V |

At tt, 27 C the HP node's 181 fF and k times gm set a pole at 3.98 MHz. It lowers the HP tap's gain at 20 MHz, so the HP tap reaches -3.01 dB of that gain well below the LP cut-off. With the same capacitance, k = 1 would put the pole at 15.9 MHz, still below 20 MHz, at a current that the rule refuses.

# flf3 cut-off study

## 1. Run

Every figure here comes from run Z1 of reports/sizing-flf3.md at commit 69f555c. "Tables" are the gm/ID predictions as the simulator sees the kit, "kit tc" the same with the kit's body tc of res_xhigh_po put back, and "simulated" the ngspice runs of the sized OTAs, whose gm and rho give the cut-off over the MiM capacitance of the tables. The simulator cannot show the kit tc.

## 2. Trim

TRIM[4:0] shorts segments of the bias core's res_xhigh_po ladder, R = LSB x (37 + 31 - code), so code 31 gives the most gm. At tt, 27 C the gm of the core's M1 runs from x0.753 (code 0) to x1.274 (code 31) of its value at code 19, and the largest step is 2.33%. The ladder's ends are set from the core's own gm, which falls slower than 1/R away from weak inversion. The table below gives the code each corner takes at 27 C.

| Corner | Code, tables | Code, kit tc |
|---|---|---|
| tt | 21 | 21 |
| ss_rhigh_chigh | 31 | 31 |
| ss_rlow_clow | 3 | 3 |
| ff_rlow_clow | 2 | 2 |
| ff_rhigh_chigh | 31 | 31 |

## 3. Cut-off over corners and temperatures

Untrimmed, every corner holds the tt code 21. Trimmed, each corner holds its own 27 C code at every temperature. The table below gives lp_f3db in MHz.

| At | Untrimmed, tables | Untrimmed, simulated | Trimmed, tables | Trimmed, simulated | Trimmed, kit tc |
|---|---|---|---|---|---|
| tt, -40 C | 1.031 | 1.039 | 1.031 | 1.039 | 0.892 |
| tt, 27 C | 1.019 | 1.036 | 1.019 | 1.036 | 1.025 |
| tt, 85 C | 1.025 | 1.039 | 1.025 | 1.039 | 1.184 |
| ss_rhigh_chigh, -40 C | 0.800 | 0.802 | 0.964 | 0.982 | 0.825 |
| ss_rhigh_chigh, 27 C | 0.789 | 0.802 | 0.962 | 0.980 | 0.967 |
| ss_rhigh_chigh, 85 C | 0.792 | 0.805 | 0.972 | 0.982 | 1.119 |
| ss_rlow_clow, -40 C | 1.357 | 1.363 | 1.024 | 1.029 | 0.896 |
| ss_rlow_clow, 27 C | 1.355 | 1.359 | 1.034 | 1.029 | 1.036 |
| ss_rlow_clow, 85 C | 1.342 | 1.361 | 1.036 | 1.033 | 1.155 |
| ff_rlow_clow, -40 C | 1.373 | 1.384 | 1.024 | 1.032 | 0.897 |
| ff_rlow_clow, 27 C | 1.360 | 1.378 | 1.029 | 1.031 | 1.034 |
| ff_rlow_clow, 85 C | 1.373 | 1.379 | 1.028 | 1.034 | 1.168 |
| ff_rhigh_chigh, -40 C | 0.811 | 0.814 | 0.975 | 0.995 | 0.839 |
| ff_rhigh_chigh, 27 C | 0.815 | 0.813 | 0.988 | 0.992 | 0.994 |
| ff_rhigh_chigh, 85 C | 0.815 | 0.815 | 0.976 | 0.993 | 1.141 |

The table below gives the spreads.

| Case | Least (MHz) | Greatest (MHz) | Ratio |
|---|---|---|---|
| untrimmed, tables | 0.789 | 1.373 | 1.740 |
| trimmed, tables | 0.962 | 1.036 | 1.077 |
| trimmed, simulated | 0.980 | 1.039 | 1.061 |
| trimmed, kit tc | 0.825 | 1.184 | 1.435 |

## 4. Margins to the limits

The least trimmed cut-off, 0.825 MHz (kit tc), lies 17.9% above 0.7 MHz. The greatest, 1.184 MHz (kit tc), lies 8.9% below 1.3 MHz.

## 5. The 27 C centre

25 dB at 3 MHz holds for a cut-off up to 1.150 MHz. The trimmed cut-off moves over temperature by the ratios in the table below, each over its own corner's 27 C value.

| Case | Least | At | Greatest | At | Centre of equal shortfalls (MHz) |
|---|---|---|---|---|---|
| tables | 0.986 | ff_rhigh_chigh, -40 C | 1.011 | tt, -40 C | 1.019 |
| kit tc | 0.844 | ff_rhigh_chigh, -40 C | 1.156 | ss_rhigh_chigh, 85 C | 1.030 |

The centre of this run is 1.030 MHz. With the kit tc the cut-off then spans 0.869 to 1.191 MHz. The 0.9 to 1.1 MHz window (1.370 : 1 needed against 1.222 : 1) and the 25 dB bound cannot both hold, so the centre is chosen where the shortfall to 0.9 MHz at the cold end equals the shortfall to the 25 dB bound at the hot end, 1.030 MHz. As simulated the drift is 1.025 : 1 and any centre from 0.9 to 1.1 MHz meets both.

## 6. Tracking rule, ways a and b

rho is ota_se's transconductance over k times ota_do's, 1 by design. The table below gives its least and greatest value at both end codes over every corner and temperature for way a.

| Code | Least, tables | Greatest, tables | Least, simulated | Greatest, simulated |
|---|---|---|---|---|
| 0 | 0.9711 | 1.0189 | 0.9775 | 1.0258 |
| 31 | 0.9539 | 1.0215 | 0.9744 | 1.0545 |

The largest simulated departure from 1 is +5.45% at ss_rlow_clow, 85 C, code 31, against the 2 % of the tracking rule. The beta multiplier holds gm x R only where its M1 runs in weak or in strong inversion. Near gm/ID 14 the integrators' gm rises slower than 1/R over the trim, so an Rs in the bias ladder's own ratio would move rho between the end codes. The Rs ladder therefore keeps the switched segments but has its own unit and fixed part, fitted at tt, 27 C to the nominal code and to the slope between the end codes. What remains moves with corner and temperature, because the input pairs sit about 0.25 V above M1 and their gm/ID departs from its own.

Way b needs an undegenerated pair near gm/ID 5. The table below gives its VGS at L = 0.5 um, VSB = 0, ss, -40 C and the source voltage that leaves at IN = 0.8 V.

| Device | VGS (V) | Sources at IN = 0.8 V (V) |
|---|---|---|
| sky130_fd_pr__nfet_01v8 | 1.065 | -0.265 |
| sky130_fd_pr__nfet_01v8_lvt | 0.955 | -0.155 |

Both put the sources at or below ground, so way b has no headroom at 1.8 V, and the sizing takes way a.

## 7. A halved tail mirror

With every OTA's tail mirror halved and ss_rhigh_chigh held at code 31, the top of the trim, the table below gives lp_f3db in MHz.

| At | Tables | Simulated | rho, tables |
|---|---|---|---|
| ss_rhigh_chigh, -40 C | 0.754 | 0.761 | 1.273 |
| ss_rhigh_chigh, 27 C | 0.769 | 0.772 | 1.262 |
| ss_rhigh_chigh, 85 C | 0.788 | 0.781 | 1.276 |

The lowest is 0.761 MHz simulated, at -40 C, above the 0.7 MHz limit, so lp_f3db does not catch the fault. Halving every tail lowers the integrators' gm more than ota_se's, whose Rs sets most of its gm, so rho rises and the cut-off of rho / (s^3 + 2 s^2 + 2 s + rho) rises with it.

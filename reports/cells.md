# Central cells: ota_se, ota_do, mim_cc

Run: `signoff run signoff/cells.toml` on commit 8630590 (2026-12-23), verdict SIGNOFF PASS
(drc, lvs, pex, spec). Every figure below was simulated by that run on the netlist that
Magic extracted from the layout (capacitance only, signoff's default). "Predicted" is the
hand calculation of errflf.sizing.ota and errflf.sizing.caps; the gm/ID tables and the
15 % comparison of predicted and simulated figures come with the sizing issue.
Corners: tt, ss_rhigh_chigh, ff_rlow_clow at 1.8 V; the OTA rows also at -40, 27, 85 C.

| Row | Limit (project's own, signoff/cells.toml) | Predicted | Simulated (tt, 27 C) | Simulated (worst over corners) |
|---|---|---|---|---|
| ota_se gm | 14.33 to 21.49 uS | 17.9 uS | 17.70 uS | 15.52 to 20.57 uS |
| ota_se gm at IN = VCM + 100 mV, over gm at VCM | at least 0.95 | - | 0.981 | 0.972 (ff_rlow_clow, -40 C) |
| ota_se gm at IN = VCM - 100 mV, over gm at VCM | at least 0.95 | - | 0.977 | 0.963 (ff_rlow_clow, 85 C) |
| ota_se gm/gout | at least 100 | - | 129 | 115 (ss_rhigh_chigh, 85 C) |
| ota_se idd (bias current aside) | at most 14 uA | 12.8 uA | 12.18 uA | 12.37 uA |
| ota_se idd, EN low | at most 0.05 uA | - | 1.2e-6 uA | 7.9e-5 uA (ff_rlow_clow, 85 C) |
| ota_do gm into OUTP / OUTN | 14.33 to 21.49 uS / -21.49 to -14.33 uS | +/-17.9 uS | +17.65 / -17.65 uS | 15.76 to 20.39 uS |
| ota_do gm/gout, each output | at least 100 | - | 304 | 289 (ss_rhigh_chigh, 85 C) |
| ota_do outputs apart | at most 5 % | 0 | 0.000 % | 0.003 % |
| ota_do idd (bias current aside) | at most 9.5 uA | 7.8 uA | 7.33 uA | 7.48 uA |
| ota_do idd, EN low | at most 0.05 uA | - | 1.6e-6 uA | 4.4e-5 uA (ff_rlow_clow, 85 C) |
| mim_cc C0 / C2 | 3.96 to 4.04 | 4 | 3.9949 (-0.13 %) | 3.9942; 40 samples 3.9931 to 3.9973 |
| mim_cc C1 / C2 | 1.98 to 2.02 | 2 | 1.9968 (-0.16 %) | 1.9964; 40 samples 1.9960 to 1.9977 |
| mim_cc C0, C1, C2 | +/-20 % of 6, 3, 1.5 pF | 5.99, 3.00, 1.50 pF | 6.306, 3.152, 1.579 pF | up to 7.061, 3.530, 1.767 pF (ss_rhigh_chigh) |
| area ota_se, ota_do, mim_cc | - | - | 4562, 3700, 16953 um2 | - |

Notes:
- The OTA benches feed IBIAS from an ideal current source (1.6 uA for ota_se, 1.3 uA for
  ota_do), so gm moves with process and temperature here; in flf3 a constant-gm bias sets it.
- On the undegenerated ota_do the same offset measure gives 0.705 (+100 mV) and 0.674
  (-100 mV) at tt, 27 C (`signoff sim signoff/cells.toml op_do --corner tt`, extracted
  netlist): the case 1 of the second review of the plan, fixed in ota_se.
- The extracted capacitances lie 4.4 % over the kit model's units because Magic adds about
  33 fF of plate-to-plate capacitance in each unit; it is the same in every unit and leaves
  the ratios alone. The ratio error that remains comes from the metal4 wiring.
- Predicted idd: the tails of errflf.sizing.ota, 4 x 3.2 uA for ota_se and 3 x 2.6 uA for
  ota_do; the measured figures lie 4 to 6 % under them.

# Central cells: sign-off figures

## 1. Run

Every figure in sections 2 to 4 comes from run C1, `signoff run signoff/cells.toml` at
commit 60904f2, which ends SIGNOFF PASS with drc, lvs, pex and spec passed. The rows
were simulated on the netlists that Magic extracted from the layouts, with capacitance
only. The corners are tt, ss_rhigh_chigh and ff_rlow_clow at 1.8 V. The OTA rows run at
-40, 27 and 85 C at each corner, and the ratio rows of mim_cc also over 40 mismatch
samples at tt. The targets and their basis are in doc/central_cells.rst, section 4.

The OTA testbenches feed IBIAS from an ideal current source, 1.6 uA for ota_se and
1.3 uA for ota_do, so gm moves with process and temperature here. In flf3 a constant-gm
bias will set it.

## 2. ota_se

The table below gives the figures of ota_se, with the predicted figure where the first-cut
calculation gives one.

| Row | Target | Predicted | tt, 27 C | Range over corners and temperatures |
|---|---|---|---|---|
| gm | 14.33 to 21.49 uS | 17.9 uS | 17.70 uS | 15.52 to 20.57 uS |
| gm at IN = VCM + 100 mV over gm at VCM | 0.95 or more | | 0.981 | 0.972 to 0.987 |
| gm at IN = VCM - 100 mV over gm at VCM | 0.95 or more | | 0.977 | 0.963 to 1.008 |
| gm/gout | 100 or more | | 129 | 115 to 142 |
| idd, bias current aside | 14 uA or less | 12.8 uA | 12.18 uA | 11.87 to 12.37 uA |
| idd with EN low | 0.05 uA or less | | 1.2e-6 uA | 1.6e-7 to 7.9e-5 uA |
| area | | | 4562 um2 | |

## 3. ota_do

The table below gives the figures of ota_do in the same way.

| Row | Target | Predicted | tt, 27 C | Range over corners and temperatures |
|---|---|---|---|---|
| gm into OUTP | 14.33 to 21.49 uS | 17.9 uS | 17.65 uS | 15.76 to 20.39 uS |
| gm into OUTN | -21.49 to -14.33 uS | -17.9 uS | -17.65 uS | -20.39 to -15.76 uS |
| gm/gout at OUTP and at OUTN | 100 or more | | 304 | 289 to 317 |
| outputs apart | 5 % or less | 0 | 0.000 % | 0.000 to 0.003 % |
| idd, bias current aside | 9.5 uA or less | 7.8 uA | 7.33 uA | 7.09 to 7.48 uA |
| idd with EN low | 0.05 uA or less | | 1.6e-6 uA | 1.1e-6 to 4.4e-5 uA |
| area | | | 3700 um2 | |

The predicted currents are the sums of the branch currents of doc/central_cells.rst. The
simulated currents lie 4 to 6 % under them.

## 4. mim_cc

The table below gives the figures of mim_cc.

| Row | Target | Predicted | tt | Range |
|---|---|---|---|---|
| C0/C2 | 3.96 to 4.04 | 4 | 3.9949 | 3.9942 to 3.9954 over corners, 3.9931 to 3.9973 over 40 samples |
| C1/C2 | 1.98 to 2.02 | 2 | 1.9968 | 1.9964 to 1.9971 over corners, 1.9960 to 1.9977 over 40 samples |
| C0 | 4.8 to 7.2 pF | 5.99 pF | 6.306 pF | 5.595 to 7.061 pF |
| C1 | 2.4 to 3.6 pF | 3.00 pF | 3.152 pF | 2.797 to 3.530 pF |
| C2 | 1.2 to 1.8 pF | 1.50 pF | 1.579 pF | 1.401 to 1.767 pF |
| area | | | 16953 um2 | |

The extracted capacitances lie about 5 % over the kit model's units, most of it the
plate capacitance that Magic adds to every unit alike. The ratios therefore keep only the
error of the metal4 wiring.

## 5. Schematic against extracted

The test tests/test_extraction.py runs each testbench with `signoff sim` on the
schematic and on the extracted netlist at every corner and temperature, without
mismatch samples. The table below gives the largest difference of each main figure,
extracted over schematic, at commit 60904f2.

| Testbench | Figure | Largest difference |
|---|---|---|
| op_se | gm | 0.000 % |
| op_do | gm into OUTP and OUTN | 0.000 % |
| cap | C0/C2 | -0.145 % |
| cap | C1/C2 | -0.180 % |
| cap | C0 | +5.98 %, not held to 2 % |

The same test finds the degeneration resistor of ota_se as `res_xhigh_po_0p35 l=9` in
both netlists. Netlisting the resistor exactly as Magic extracts it therefore changed no
netlist line, and every one of the 212 figures of run C1 equals the figure of the same
run at commit 09420b8.

## 6. gm of ota_do away from VCM

The op_do testbench also prints gm at IN = VCM +/- 100 mV, which has no row because
ota_do never holds an offset in flf3. The table below gives it at tt from
`signoff sim signoff/cells.toml op_do --corner tt --samples 0` at commit 60904f2.

| Temperature | +100 mV | -100 mV |
|---|---|---|
| -40 C | 0.622 | 0.583 |
| 27 C | 0.705 | 0.674 |
| 85 C | 0.752 | 0.724 |

An undegenerated pair loses a third of its gm at 100 mV, which is why OTA_in and OTA_0
are ota_se.

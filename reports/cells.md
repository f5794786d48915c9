# Central cells: sign-off figures

## 1. Run

Every figure in sections 2 to 6 comes from run C5, `signoff run signoff/cells.toml` at
commit 802de45, except those that section 4 gives from run C6, the same command at commit
95fe1be, on the sizes of sizing run Z4. drc, lvs and pex passed for all six
cells, and 39 of 41 spec rows passed. The two rho rows fail and stand in signoff/pending
as out of reach. The run ended SIGNOFF FAIL, since the start-up rows, which it passed,
were still listed there, so the configuration is not signed off. The rows were simulated
on the netlists that Magic extracted from the layouts, with capacitance only.

Run C7, the same command at commit b521822, adds the seventh cell, zeros, and its
figures do not replace those above, since the other six cells are drawn as before.
drc, lvs and pex passed for all seven cells, 40 of 42 spec rows passed, the two rho rows
failed as listed, and the run ended SIGNOFF OPEN.

The corners are the five of flf3 at 1.8 V, each at -40, 27 and 85 C. Every corner
carries the trim code that the sizing finds for it at 27 C and IN = VCM (tt 19,
ss_rhigh_chigh 29, ss_rlow_clow 4, ff_rlow_clow 3, ff_rhigh_chigh 29), and every
testbench but trim holds it at each temperature. Every OTA is biased by the bias cell.
The targets and their basis are in doc/central_cells.rst, section 8. A prediction is the
sizing's figure of run Z4, and the goal is 15 %.

## 2. ota_se and ota_do

The table below gives the figures of both OTAs.

| Row | Target | Predicted | tt, 27 C | Range over corners and temperatures |
|---|---|---|---|---|
| ota_se gm | 3.74 to 5.61 uS | 4.674 uS | 4.715 uS | 4.040 to 5.423 uS |
| ota_se gm at VCM + 100 mV over gm at VCM | 0.95 or more | | 0.997 | 0.993 to 0.999 |
| ota_se gm at VCM - 100 mV over gm at VCM | 0.95 or more | | 0.994 | 0.981 to 1.011 |
| ota_se gm/gout | 100 or more | | 124.2 | 113.9 to 126.8 |
| ota_se idd, bias cell apart | 12 uA or less | | 5.26 uA | 3.27 to 8.02 uA |
| ota_do gm into OUTP | 14.96 to 22.44 uS | 18.696 uS | 18.09 uS | 15.21 to 21.47 uS |
| ota_do gm into OUTN | -5.61 to -3.74 uS | -4.674 uS | -4.523 uS | -5.369 to -3.802 uS |
| OUTN over k times OUTP | 0.98 to 1.02 | 1 | 1.0000 | 0.99994 to 1.0000 |
| ota_do gm/gout at OUTP and OUTN | 100 or more | | 513.9 | 414.7 to 599.4 |
| ota_do idd, bias cell apart | 13.5 uA or less | | 5.92 uA | 3.68 to 9.02 uA |
| idd with EN low, each OTA | 0.05 uA or less | | 3.3e-6 uA | 1.8e-7 to 1.3e-4 uA |
| area, ota_se and ota_do | | | 15758 and 7566 um2 | |

Both gm figures lie within 3.2 % of their predictions at tt, 27 C.

## 3. bias and the trim

The table below gives the figures of the bias cell and of the trim testbench, in which
one ota_se and one ota_do follow the bias cell over all 32 codes.

| Row | Target | Predicted | tt, 27 C | Range over corners and temperatures |
|---|---|---|---|---|
| idd, core and line | 10 uA or less | | 6.22 uA | 4.28 to 9.01 uA |
| idd with EN low | 0.05 uA or less | | 3.9e-6 uA | 5.4e-7 to 1.3e-4 uA |
| rho at TRIM = 0 | 0.98 to 1.02 | 0.979 to 1.042 | 1.031 | 0.996 to 1.067, pending, out of reach |
| rho at TRIM = 31 | 0.98 to 1.02 | 0.980 to 1.039 | 1.048 | 1.008 to 1.118, pending, out of reach |
| trim range | 1.87 to 2.06 | 2.001 | 1.975 | 1.918 to 2.029 |
| largest step | 4 % or less | 3.32 % | 3.24 % | 3.04 to 3.40 % |
| every code raises both gm | 1 | | 1 | 1 at every corner and temperature |
| line within 1 % from 0 V | 1.0 us or less | | 0.456 us | 0.346 to 0.742 us |
| line within 1 % from off | 1.0 us or less | | 0.458 us | 0.348 to 0.746 us |
| line after a slow EN_BIAS | 0.99 to 1.01 | | 1.0000 | 1.0000 |
| area | | | 11811 um2 | |

The predicted rho is the spread of the tables at each end code over every corner and
temperature. Simulated rho lies up to 7.6 % above it at code 31, within the 15 % goal but
not within the tracking rule's 2 %. The line carries twice a core branch's current, so
that it charges the tails of the five OTAs within the start-up share. The slowest
start-up, at ss_rlow_clow, -40 C, leaves 25 % of the share. Design review finding B-4
gives the trade.

## 4. vcm and precharge

The table below gives the figures of vcm and of precharge. The precharge testbench loads
C0, C1 and C2 with their units of the array, and C0 and C1 with the largest LP and BP
loads of run Z4, and holds IN at 1.0 V. The precharge rows and both areas come from run
C6, after C0's switch moved from the divider to IN (design review B-11).

| Row | Target | tt, 27 C | Range over corners and temperatures |
|---|---|---|---|
| VCM over VDD | 0.49 to 0.51 | 0.4976 | 0.4965 to 0.4983 |
| VCM current | 1 to 2 uA | 1.35 uA | 1.17 to 1.59 uA |
| VCM idd with EN low | 0.05 uA or less | 1.5e-5 uA | 1.2e-6 to 3.1e-3 uA |
| C1 over VDD, window open | 0.49 to 0.51 | 0.4997 | 0.4993 to 0.5001 |
| C0 over IN, window open | 0.99 to 1.01 | 1.0000 | 1.0000 to 1.0000 |
| precharge time, every node from 0 V to 1 % | 1.0 us or less | 0.440 us | 0.372 to 0.509 us |
| precharge current, window open | 45 uA or less | 35.97 uA | 31.30 to 42.33 uA |
| idd with EN_FILT high | 0.05 uA or less | 3.0e-5 uA | 2.4e-6 to 6.3e-3 uA |
| idd with both enables low | 0.05 uA or less | 1.1e-5 uA | 1.1e-7 to 2.4e-3 uA |
| area, vcm and precharge | | 307 and 725 um2 | |

## 5. The block's current

The block testbench runs two ota_se, three ota_do, bias and vcm together, with the OTAs'
inputs and outputs held at a fixed 0.9 V. The table below gives the current beside the
sizing's prediction.

| Row | Target | Predicted | Simulated |
|---|---|---|---|
| tt, 27 C | 80 uA or less | 34.90 uA | 35.82 uA |
| worst as simulated | 80 uA or less | 53.32 uA at ff_rhigh_chigh, 85 C | 53.27 uA at ss_rhigh_chigh, 85 C |
| worst with the kit's body tc | | 65.73 uA at ss_rhigh_chigh, 85 C | not simulated |
| EN low | 0.5 uA or less | | 7.8e-6 to 3.8e-3 uA |

The simulated current lies within 2.7 % of the prediction at each point shown.

## 6. mim_cc

The table below gives the figures of mim_cc, whose array is unchanged since run C1.

| Row | Target | Predicted | tt | Range |
|---|---|---|---|---|
| C0/C2 | 3.96 to 4.04 | 4 | 3.9949 | 3.9942 to 3.9954 over corners, 3.9931 to 3.9973 over 40 samples |
| C1/C2 | 1.98 to 2.02 | 2 | 1.9968 | 1.9964 to 1.9971 over corners, 1.9960 to 1.9977 over 40 samples |
| C0 | 4.8 to 7.2 pF | 5.99 pF | 6.306 pF | 5.595 to 7.061 pF |
| C1 | 2.4 to 3.6 pF | 3.00 pF | 3.152 pF | 2.797 to 3.530 pF |
| C2 | 1.2 to 1.8 pF | 1.50 pF | 1.579 pF | 1.401 to 1.767 pF |
| area | | | 16953 um2 | |

## 7. Schematic against extracted

The test tests/test_extraction.py runs each testbench with `signoff sim` on the
schematic and on the extracted netlist at every corner and temperature. The table below
gives the largest difference of each main figure, extracted over schematic, at commit
a4d9c06, on the sizes of run Z3, whose bias line carried a branch's current.

| Testbench | Figure | Largest difference |
|---|---|---|
| op_se | gm | +0.002 % |
| op_do | gm into OUTP, into OUTN | +0.006 %, +0.008 % |
| op_bias | idd | +0.009 % |
| op_vcm | VCM over VDD, idd | +0.004 %, +0.013 % |
| op_precharge | level, idd | +0.024 %, +0.026 % |
| trim | rho at TRIM = 0, at TRIM = 31, trim range | -0.010 %, -0.010 %, -0.005 % |
| block | idd of the five OTAs, bias and vcm | +0.010 % |

The trim testbench on the schematic raises both gm at every one of the 32 codes at each
corner and temperature. The same test finds every res_xhigh_po of the six cells in
both netlists with the same model and length.

## 8. Crossings at 1.62 V

The op testbenches of ota_se, ota_do, bias, vcm and precharge ran once at commit a4d9c06
on the extracted netlists at 1.62 V at ss_rhigh_chigh and ff_rlow_clow, each at -40, 27 and 85 C, with the
codes found at 1.8 V. Every cell works there. The op testbenches of ota_se, ota_do and
precharge ran again at commit 1a5723a, with the doubled bias line, and gave the same
misses. The misses are given in the table below and
stand in signoff/pending.

| Row | Target | Figure | At |
|---|---|---|---|
| ota_se gm at VCM + 100 mV | 0.95 or more | 0.915 and 0.938 | ss_rhigh_chigh and ff_rlow_clow, -40 C |
| ota_do gm into OUTP | 14.96 uS or more | 14.77 uS | ff_rlow_clow, -40 C |
| ota_do gm into OUTN | -3.74 uS or less | -3.69 uS | ff_rlow_clow, -40 C |
| precharge time | 1.0 us or less | 1.002 to 1.006 us | ss_rhigh_chigh, each temperature |

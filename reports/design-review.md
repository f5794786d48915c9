# Design review, round 1: coverage

Each finding of *Design review of the architecture, round 1* with the test or run that
covers it in this project and its status. Open findings stand in signoff/pending as
`errflf:DR-N`. Nothing here was simulated for this report; the only coverage so far is what
the skeleton and central-cells issue builds.

| ID | Finding | Covered by | Status |
|---|---|---|---|
| DR-1 | Precharge and VCM have a time budget but no current budget, so charging 10.5 pF from 0 V either breaks the supply row or the enable time | t_enable from 0 V at ss_rhigh_chigh, -40 C, and the precharge current printed by the supply bench (flf3 issue) | not built yet |
| DR-2 | A min/max spread test cannot see eq. 15 with its indices swapped, since Butterworth coefficients are palindromic | element values in index order for both structures, a fourth-order Bessel case, fault 1 (synthesis issue) | not built yet |
| DR-3 | A planted fault that patches a template or the sizing never reaches the extracted netlist, GDS or Verilator library that signoff judges | each [[fault]] with a relative-path build (`make layout`, `make cosim`), checked by signoff's faults check (issues that build each part) | not built yet |
| DR-4 | The cut-off window cannot hold untrimmed over R/C corners and temperature; a trim searched inside each temperature run would also hide the drift and fault 2 | the cut-off study (sizing issue); the trimmed ac bench, code found at 27 C and held, and fault 2 at ss_rhigh_chigh (flf3 issue) | not built yet |
| DR-5 | Reading the 62.8 uS / 5 pF check at -3.000 dB gives 1.997 MHz, not the published pole frequency 1.999 MHz | published-checks test at -10 log10(2) dB on a fine sweep, within 0.5 kHz (synthesis issue) | not built yet |
| DR-6 | The disabled current at cold corners is picoamps: it prints as if a unit prefix were missing, or slightly negative at default gmin and abstol | op benches of ota_se and ota_do print idd_off_ua with gmin and abstol at 1e-15, listed under as_printed in the cells configuration (skeleton and central-cells issue); the flf3 supply bench and its 1 MOhm and 10 GOhm load test (flf3 issue) | partly: central cells only, no sign-off run recorded here yet |
| DR-7 | At the planned inversion level the input pairs give THD worse than -40 dB at -40 C | sizing constraint test for IC >= 2 (gm/ID <= 16 at 27 C) (sizing issue); thd row at -40 C (flf3 issue) | not built yet |
| DR-8 | Bare Pelgrom sizing misses the 5 mV offset on this kit, and a larger pair trades offset against kickback | comparator sizing from the kit's mismatch expression with the latch share, against a 40-sample run and the kickback bench (sequencer and comparator issue) | not built yet |
| DR-9 | An absolute BP row in 0.7 to 1.3 MHz leaves a narrower f0 window than the R/C spread, because BP peaks at 0.891 f0 | hp_shape and bp_shape printed by the ac bench (flf3 issue) | not built yet |

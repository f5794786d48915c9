Design review
=============

The table below holds every finding of the five design reviews of the Errflf
architecture. DR-1 to DR-9 are the first review, R2-1 to R2-4 the four cases of the
second, R3-0 to R3-6 the third, R4-1 to R4-6 the fourth, and R5-A to R5-D with R5-1 to
R5-5 the fifth. S-1 to S-9 were found while sizing flf3 from the gm/ID tables, T-1 to T-3
are the three attempts at the tracking rule of R3-1, B-1 to B-5 were found while
building the second set of central cells, B-6 to B-9 while simulating flf3 on its
schematic, and B-10 to B-25 on its extracted block.
Severity is high where a binding row of the specification would fail, medium where a
check would pass or fail wrongly or a stretch row would fail, and low where a figure
would be misread. A finding that no test or run covers yet stands in
signoff/pending under the key given.

Sixty-nine runs are named. Run C1 is ``signoff run signoff/cells.toml`` at commit
60904f2. Run C2 is the same command at commit 87e48a3, whose extracted capacitance
errflf/sizing/extracted.toml holds. Run C4 is the same command on the second set of
cells at commit a4d9c06, and run C5 the same at commit 802de45, whose figures stand in
reports/cells.md. Run Z2 is the sizing run at commit 98f5721, and run Z4 the sizing run
of the second set with the bias line at twice a branch's current, whose figures stand in
reports/sizing-flf3.md and reports/cutoff-study.md. Run S2 is ``signoff run
signoff/flf3.toml`` at commit c880384 on the schematic of flf3, whose figures stand in
reports/flf3-schematic.md. Run L1 is the same command at commit 19c334d on the layout of
flf3. Run L2 is the same command at commit 0a3b6a5, after the fix of B-10. Run L3 is the
same command as ``.ci/run`` made it on a clean clone of commit 4ca9440. Run C6 is
``signoff run signoff/cells.toml`` at commit 95fe1be, after the fix of B-11, and run L4
``signoff run signoff/flf3.toml`` at commit 56177f3. Run L5 is the same command at
commit b028f5d, after the fix of B-13, whose figures stand in reports/flf3-layout.md.
Run K1 is ``python3 -m errflf.report.kit_tc`` and run P1 ``python3 -m
errflf.report.plots``, both on the netlist that run L5 extracted. Run L6 is ``signoff
run signoff/flf3.toml --only spec`` at commit c38db0d, with the thd and noise
testbenches, and run P2 the plots of its netlist. Run X1 is ``python3 -m
errflf.report.crossings`` at commit c38db0d. Run B0 is ``.ci/run`` on a clean clone of
commit ee88d67 with an empty HOME, pinned to two cores by taskset. Run B1 is the same at
commit 898063c, which brought one trim search a chip, and run B2 the same at commit
24bbb26, with pytest beside the sign-offs. Run A2 is ``signoff run`` of the cells at
commit 24bbb26 and of flf3 at commit d322ff7, whose flf3 testbenches are the same, each
alone on two cores. A row below that cites run B1 means the cells or flf3 sign-off inside
it, and reports/ci-budget.md gives the time of runs B0, B2 and A2.
Run X2 is ``.venv/bin/python -m errflf.report.crossings`` on the netlists that run B1
extracted, whose figures stand in reports/flf3-crossings.md. Runs K2 and P3 are the
kit-tc and plot runs on the same netlist of flf3, and reports/flf3.md gives their
figures with those of run B1.
Run V1 is an ac analysis of the netlist that signoff extracts from the layout of commit
84a2a33, through the ac testbench's operating-point transient at tt, 27 C, and run V2
the same on the layout of commit b521822. Run F1 is benches/flf3_step.sp and
benches/flf3_startup.sp of commit 90fc50c, each with its own trim search, on the netlist
of run V1 at every corner and at -40, 27 and 85 C, and runs Q1 and Q2 the same on the
netlists extracted at commits 1327112 and b521822. Run L7 is ``signoff run
signoff/flf3.toml`` and run C7 ``signoff run signoff/cells.toml``, both at commit
b521822. Runs K3 and P4 are the kit-tc and plot runs, and run X3 the crossings, on the
netlists that runs L7 and C7 extracted. Run F2 is benches/flf3_unloaded.sp of commit
4f9160a with its own search on the netlist of run V1 at every corner and temperature,
run W1 the ac testbench with a quarter, a half and three quarters of each tap load on
the netlist of run Q2, and run L8 ``signoff run signoff/flf3.toml`` at commit 4f9160a,
whose extracted netlist is that of run L7. Run F3 is the testbenches of commit 7343b9f
through errflf.sim.signoff_bench on the netlist extracted from the layout of 61293cd, at
the corners that the commit names. Run E1 is the ac search and the step testbench on
copies of that netlist edited as each attempt in the message of commit c9376bb gives.
Run L9 is ``signoff run signoff/flf3.toml`` at commit 4f6a97a, and run C8 ``signoff run
signoff/cells.toml`` at commit dc9263d, whose cells are the same. Run E2 is the step
testbench with LP or BP alone loaded and the ac and supply testbenches with the kit's tc
and each tap alone or none loaded, on the netlist that run L9 extracted. Runs K4, P5 and
X4 are the kit-tc, plot and crossings runs on the netlists of runs L9 and C8, and run V3
is run V1 on the netlist of run L9.
Run M1 is the step testbench with the kit's tc through a copy of errflf.sim.signoff_bench
on the netlist of run L9 at ff_rlow_clow, -40 C, codes 12 to 14. Run M2 is the same
testbench and the trim searches on copies of that netlist whose zeros bodies are scaled
as the message of commit 90e7c4e gives, and run M3 the searches and step testbenches
with the kit's tc on the netlist extracted at 90e7c4e, at ss, ff and tt with rlow_clow,
-40 C, every load set, each at its found code and both neighbours. Run M4 is the same at
tt_rlow_clow, tt_rhigh_chigh, ss and ff at -40 and 85 C. Runs N1, N2, N3 and N4 are the
attempts and the current sweep that the message of commit 6684211 gives. Run L10 is
``signoff run signoff/flf3.toml`` at commit 90e7c4e, stopped before its faults, and run
L11 the flf3 sign-off inside ``.ci/run`` on a clean clone of commit c4a14f1, whose
testbenches at ff_rhigh_chigh all stopped on a failed search. Run C9 is ``signoff run
signoff/cells.toml`` at commit bb31d02, whose cells are the same. Runs K5 and X5 are the
kit-tc and crossings runs on the netlists of runs L11 and C9, and run M5 the run that
the message of commit cb966d7 gives.
Run T1 is ``signoff run signoff/flf3_passives.toml`` at commit 3975a36, and run U1 its
ac testbenches with the kit's tc rerun at -40 C on its searches and netlist. Runs T2, L13
and V4 are that command, ``signoff run signoff/flf3.toml`` stopped after its ac, supply
and startup testbenches, and ``signoff run`` of a copy of the first, not kept, that holds
lp_f3db flat at -40, 27 and 85 C and with the kit's tc at -40 C at tt, tt_rhigh_chigh,
tt_rlow_clow, ss and ff, all three at commit 20d990c. Runs T3, L14 and V5 are the same
three at commit 90161aa, L14 in full.
The sizing report's sections are cited as sizing, the study's as study.

.. list-table::
   :header-rows: 1
   :widths: 6 40 7 30 17

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The cap nodes start at 0 V after a long off. A res_xhigh_po divider that brings
       10.5 pF to VCM within 1 % in 1 us draws 30 uA at tt and 40 uA at rlow, 85 C, and
       10 pF of VCM decoupling drops VCM to 0.44 V by charge sharing.
     - high
     - A precharge phase with EN_BIAS high and EN_FILT low drives the cap nodes through
       strong switches from a source that is on only then. VCM comes from a 1 to 2 uA
       divider with 2 pF at most, and idd_enabled is read in steady state.
     - the precharge rows of signoff/cells.toml in run C5 (time, level and current with
       the array and tap loads), and t_enable of flf3 from 0 V in run S2 on the
       schematic, 4.630 us at ss_rhigh_chigh, -40 C
   * - DR-2
     - Fourth-order Butterworth coefficients are palindromic, so eq. 15 with its
       indices swapped gives g_a from 2.613 to 0.383, the same minimum and maximum, and
       a spread test on them passes.
     - medium
     - Element values are asserted in index order for both structures, with a
       fourth-order Bessel case, and the graph builder refuses a negative gm.
     - tests/test_spread.py, and the fault eq15_swap of signoff/flf3.toml, which
       ``signoff run signoff/flf3.toml`` reports caught
   * - DR-3
     - The spec rows run on the netlist extracted from build/layout, so a fault patched
       into a template or the sizing without a build step never reaches what is judged.
     - medium
     - Each fault entry has a build with relative paths, and the sizes live in one place
       that netlist and layout both read.
     - partly, tests/test_cells.py::test_line_fingers_reach_netlist_and_layout, the
       faults ring_gap and tail_mirror_halved of signoff/flf3.toml in run L5, and
       errflf:DR-3 for fault 5
   * - DR-4
     - res_xhigh_po moves +/-15 % and the MiM +12.6/-11.9 %, so a 1.00 MHz design gives
       1.335 MHz at rlow_clow, 27 C, and the R/C corners alone use 1.74 of the
       1.86 : 1 window. A trim searched inside each temperature run would hide the
       drift and a halved tail mirror.
     - high
     - TRIM[4:0] with an LSB of 4 % or less and a range of x0.75 to x1.30, the code
       found at 27 C and held at the run temperature.
     - study sections 2 to 5 and 7 of run Z4, the trimmed ac testbench of flf3 in run L5
       on the extracted block, and its fault tail_mirror_halved
   * - DR-5
     - 62.8 uS on 5 pF gives f0 = 1.99899 MHz, but a measure at -3.000 dB reads
       1.99741 MHz and prints 1.997.
     - low
     - The check compares the pole frequency g/(2 pi C1) and reads the ideal AC at
       -10 log10(2) dB on a fine sweep, within 0.5 kHz.
     - tests/test_ideal.py, run S1 of doc/synthesis.rst: 1 998 986 Hz read at
       -10 log10(2) dB, 1 997 405 Hz at -3.000 dB
   * - DR-6
     - At tt, -40 C the disabled current is picoamperes and prints as 1e-6 uA, which
       reads as a missing unit prefix. At the default gmin and abstol it can come out
       negative, which fails a row with a maximum only.
     - medium
     - idd_off_ua is listed under as_printed, and the testbench sets gmin and abstol to
       1e-15 for that measure.
     - rows se_idd_off and do_idd_off in run C1, idd_disabled of flf3 in run S2, and
       tests/test_flf3_benches.py::test_supply_on_a_resistor at 1 MOhm and 10 GOhm
   * - DR-7
     - An EKV pair at gm/ID 18.8 in a time-domain model of flf3 gives a THD of -41 dB at
       27 C but -37 dB at -40 C.
     - medium
     - The input pairs run at IC of 2 or more, gm/ID 16 or less at 27 C, and the current
       budget carries it.
     - tests/test_sizing.py and sizing section 8 of run Z4 (gm/ID at 27 C at every
       trimmed corner), the thd testbench of run L6 on the extracted block (-53.1 dB at
       worst at -40 C, at ff_rhigh_chigh and IN = 1.0 V), and
       tests/test_flf3_benches.py::test_thd_reads_a_known_harmonic
   * - DR-8
     - nfet_01v8 scales its Vth mismatch by (0.064/L + 0.992)(0.245/W + 0.965)
       (0.056/WL + 0.999), so a pair sized by bare Pelgrom for 4 mV (2.8/0.5 um) gives
       4.9 mV. At W/L = 4/0.5 it gives 4.0 mV and about 8.4 mV of the 10 mV kickback.
     - medium
     - The comparator is sized from the kit's expression plus the latch share at 4 mV,
       with kickback predicted from the same sizes, both beside the 40-sample figures.
     - not built yet, errflf:DR-8
   * - DR-9
     - The BP tap peaks at 0.891 f0, so an absolute BP row of 0.7 to 1.3 MHz beside
       lp_f3db leaves f0 only 0.786 to 1.3 MHz, narrower than the R/C spread.
     - medium
     - Shape rows replace it, HP over LP -3.01 dB in 0.9 to 1.1 and BP peak over LP
       -3.01 dB in 0.85 to 0.93.
     - the ac testbench of flf3 prints both in run L5 on the extracted block (0.270 to
       0.352 and 0.620 to 0.652, errflf:flf3-stretch-hp_shape and -bp_shape),
       tests/test_flf3_benches.py::test_ac_reads_a_first_order_low_pass, and S-8 for
       what the sizing predicts
   * - R2-1
     - At DC OTA_in and OTA_0 hold IN - VCM, up to 100 mV, where a plain pair at
       gm/ID 16 keeps 0.68 of its gm. That puts the -3.01 dB point of
       k / (s^3 + 2s^2 + 2s + k) at 0.577 f0.
     - high
     - OTA_in and OTA_0 are both ota_se, which keeps 0.95 of its gm at 100 mV. The ac,
       startup and thd testbenches run at IN = 0.8, 0.9 and 1.0 V.
     - rows se_gm_up and se_gm_down in run C1, the ac and startup testbenches of flf3 at
       three inputs in run S2, and tests/test_flf3_benches.py::test_ac_prints_the_input_nearest_a_bound
   * - R2-2
     - The trim code is searched per corner on flf3's TRIM pins, but nothing on a die
       can find or load it, so a die with R and C high runs at about 0.73 MHz at 27 C.
     - high
     - The sequencer has a loadable TRIM and a calibration mode, and the channel
       testbench loads each corner's code through it.
     - not built yet, errflf:R2-2
   * - R2-3
     - At IN = 0.9 V the precharge leaves every node at its final value, so t_enable
       reads only the enable transients and the 2.2 us of filter settling is never
       exercised.
     - high
     - The startup and channel testbenches run at IN = 0.8 and 1.0 V with the threshold
       20 mV nearer VCM, and the sequencer's counts come from the time to 1 % of the
       step from VCM.
     - partly, t_step_us of the startup testbench of flf3 in run S2, and errflf:R2-3 and
       errflf:fault5-early-strobe for the channel testbench
   * - R2-4
     - With an inverter output stage the StrongARM resets with its latch when the burst
       ends, so the decision is gone before the host reads it.
     - high
     - An SR latch output stage holds the decision to the next strobe, and the channel
       testbench reads it again after power-down.
     - not built yet, errflf:R2-4
   * - R3-0
     - The code found at 27 C at ss_rhigh_chigh raises gm x1.30, and the resistor's tc
       and the hot pairs raise the current again. The landed cells, about 59 uA at tt,
       27 C with bias and VCM, reach about 109 uA at ss_rhigh_chigh, 85 C against the
       80 uA row.
     - high
     - The tt, 27 C total is held at 38 uA or less, and the sizing refuses a predicted
       worst current above 70 uA.
     - tests/test_sizing.py (the current rule just past each budget), sizing section 6 of
       run Z4, and idd_enabled of flf3 in run S2 on the schematic, 58.94 uA at
       ss_rhigh_chigh, 85 C against 58.20 uA predicted
   * - R3-1
     - Rs sets most of ota_se's Gm and the trim does not reach it. The top code raises
       the integrators x1.30 but ota_se x1.10, so at ss_rhigh_chigh the cut-off stops at
       0.788 MHz at 27 C and falls to 0.683 MHz at -40 C.
     - high
     - The tracking rule holds rho within 2 % at both end codes, by trimming Rs alike or
       by an undegenerated pair in strong inversion.
     - out of reach after T-1 to T-3, the rows rho_low and rho_high of signoff/cells.toml
       in run C5, study section 6 of run Z4, lp_f3db of flf3 at ss_rhigh_chigh, -40 C in
       run S2 on the schematic (0.854 MHz), and errflf:R3-1
   * - R3-2
     - Scaled to k = 0.54 of its current, the degenerated ota_se falls only from 17.48 to
       14.48 uS, so rho = 1.53. A temperature-flat bias leaves Rs with its tc, and rho
       is 0.920 at -40 C and 1.061 at 85 C.
     - high
     - k scales widths and currents and Rs by 1/k, and the temperature-flat bias serves
       only an undegenerated ota_se.
     - partly, doc/sizing.rst section 3.4 and the rows rho_low and rho_high at -40 and
       85 C in run C5, which stand out of reach with R3-1, and errflf:R3-2
   * - R3-3
     - The finding held that ota_se's schematic names res_xhigh_po_0p35 (52.0 kOhm at
       tt for 0.35 x 9 um) while Magic extracts the generic res_xhigh_po (66.2 kOhm).
       Here Magic 8.3.629 extracts res_xhigh_po_0p35 l=9, and signoff's model set
       defines that name as the generic model at w = 0.35 um, 66.1 kOhm. The
       52.0 kOhm belongs to the separate 0p35 model of libs.tech/ngspice.
     - low
     - None needed. Schematic and extraction name the same model and size, and the
       gm of both OTAs agrees to print precision at every corner and temperature.
     - tests/test_extraction.py::test_schematic_and_extracted_agree and
       tests/test_extraction.py::test_resistors_netlisted_as_extracted
   * - R3-4
     - The current rule used tc1 = -2.47e-3, but the res_xhigh_po body has -1.47e-3 and
       R at 85 C is 0.924 of R at 27 C. The trimmed cut-off then moves about x0.90 to
       x1.09 over temperature, not x0.857 to x1.167.
     - medium
     - The rule is restated with the kit's tc and the simulated x1.83 current factor,
       and the cut-off study sets the 27 C centre again.
     - study section 5 of run Z4, and finding S-2 below, which corrects the tc
   * - R3-5
     - At IN = 0.9 V the step from VCM is under 1 mV, below ngspice's default
       tolerance, so the step-relative settling figure has no value there and a worst
       of three picks noise.
     - medium
     - That figure is read at IN = 0.8 and 1.0 V only, with reltol and vntol tightened
       until 1 mV is resolved.
     - t_step_us of the startup testbench of flf3 in run S2, and
       tests/test_flf3_benches.py::test_startup_is_rc_times_ln_100
   * - R3-6
     - An undegenerated pair at gm/ID near 5 needs VGS = 1.06 V at ss, -40 C, which puts
       its sources below ground. The landed ota_se at IN = 0.8 V, ss, -40 C has its
       sources at 0.118 V, the tail at the edge of saturation before the top code.
     - high
     - The strong-inversion pair is used only where the study shows headroom, and the
       sizer keeps every tail 50 mV above VDSsat at IN = 0.8 V, ss, -40 C with the top
       code and reports that margin.
     - sizing section 8 (tail margin) and study section 6 (way b) of run Z4, and the row
       rho_high at -40 C in run C5
   * - S-1
     - An nfet_01v8 input pair near gm/ID 15 at ss, -40 C puts its sources about 0.1 V
       above ground at IN = 0.8 V, too low for a tail in saturation with the top trim code.
     - high
     - The input pairs and the bias core's NMOS are nfet_01v8_lvt, which the tables now
       hold.
     - sizing section 8 of run Z4, the tail margin
   * - S-2
     - The kit's res_xhigh_po body has tc1 = -1.47e-3 - 5e-7 x its sheet resistance, so
       -2.47e-3 at the typical level and not the -1.47e-3 of R3-4. ngspice 45 drops that
       .model tc for the body, whose value is an expression of node voltages, so every
       simulation sees the body flat over temperature.
     - high
     - The sizing predicts as simulated and with the kit's tc put back, and the current
       rule holds for both. No signed-off figure can show the tc.
     - tests/test_sizing.py::test_body_tc_from_the_kit, the kit tc columns of the study of
       run Z4, and errflf:kit-body-tc
   * - S-3
     - Near gm/ID 14 the beta multiplier holds gm x R only roughly, so the integrators' gm
       rises slower than 1/R over the trim. Rs in the bias ladder's own ratio therefore
       moves rho by several percent between the end codes.
     - high
     - The Rs ladder keeps the switched segments and takes its own unit and fixed part,
       fitted to the integrators' gm at tt, 27 C. rho is still outside 2 % at some corners.
     - study section 6 of run Z4 (T-3), and errflf:R3-1
   * - S-4
     - 1/(1/gm1 + Rs/2) leaves out the body effect of the degenerated pair and reads the
       gm of ota_se about 9 % high, as tests/test_sizing.py shows.
     - medium
     - ota_se's gm comes from the large-signal solution of the split tail, with VGS taken
       at each source's own VSB.
     - tests/test_sizing.py::test_split_gm_between_its_bounds, and the ota_se rows of sizing
       section 7 of run Z4
   * - S-5
     - A second output mirror at k drawn as one device of k times the width misses k by
       more than 10 %, since the kit's width bins differ.
     - medium
     - The loads and mirrors are 1/k equal fingers with one finger on each second output.
     - the ota_do_gm_second_us rows of sizing section 7 of run Z4
   * - S-6
     - With every tail mirror ratio halved the integrators' gm falls more than ota_se's,
       whose Rs sets most of its gm. rho rises to 1.348 and lifts the cut-off, so at
       ss_rhigh_chigh, -40 C, IN = 0.8 V with the trim at code 31 lp_f3db is 0.904 MHz,
       29.1 % above 0.7 MHz, and the spec row does not catch fault 2.
     - medium
     - None yet. The design is not made weaker to catch a fault. The fault's form or the
       row that catches it is settled with the flf3 block.
     - study section 7 of run Z4, and errflf:fault2-tail-mirror-halved
   * - S-7
     - The on-resistance of a trim switch read as 1/gds at VDS = 0 from the tables comes
       out about 15 % under ngspice's, 194 against 225 Ohm for one 4/0.15 um finger with
       its source at 0.3 V at ss_rhigh_chigh, -40 C, so a switch sized on it can pass 5 % of an LSB and miss it.
     - medium
     - The on-resistance is ID / VDS at the two smallest VDS of the tables, carried back
       to VDS = 0, which agrees with an ngspice operating point within 2 %.
     - tests/test_losses.py::test_switch_against_an_operating_point
   * - S-8
     - The HP node's pole near 4 MHz lowers the HP tap's gain at 20 MHz, which hp_shape
       reads as its reference. The graph predicts hp_shape of 0.396 to 0.532 against 0.9
       to 1.1 and bp_shape of 0.907 to 0.980 against 0.85 to 0.93. k = 1 would move the
       pole only to about 16 MHz at a current the rule refuses.
     - medium
     - None yet. Both rows are stretch rows, and the current rule is not eased for them.
       A buffer on the HP tap or a smaller node is weighed with the flf3 block.
     - study section 8 of run Z4,
       tests/test_losses.py::test_tap_shapes_against_the_butterworth_and_numpy, and
       errflf:flf3-stretch-hp_shape and errflf:flf3-stretch-bp_shape
   * - S-9
     - The tables predict ota_se's gm 1.4 to 3.6 % under ngspice at the middle codes and
       further under at code 31, while ota_do agrees within 1 %. Rs fitted on the tables
       therefore leaves the simulated rho above the predicted one, up to 1.119 against
       1.039 at code 31.
     - medium
     - None yet. The gap lies within the 15 % goal of the predictions but not within the
       2 % of the tracking rule, which T-1 to T-3 show out of reach in any case.
     - sizing section 7 and study section 6 of run Z4, and errflf:R3-1
   * - R4-1
     - A stand-in that scales the resistor bodies in the deck in which the trim is
       searched at 27 C trims the drift away, so tt prints about 1.03 MHz at both ends.
     - high
     - The scale is a deck parameter, 1 during the search and the tc factor after it.
     - tests/test_kit_tc.py, and the kit-tc run K1 in reports/flf3.md
   * - R4-2
     - One row of cells beside the array boxes flf3 at 68,000 to 94,000 um2.
     - high
     - Two or three rows, folded ladders, and a floorplan that refuses a box above
       70,000 um2 before DRC.
     - tests/test_floorplan.py::test_box_is_the_hand_sum_of_the_subcells and
       ::test_a_plan_one_percent_over_is_refused_and_named, and the floorplan of run L5,
       533.10 x 123.60 um
   * - R4-3
     - At code 31 five closed switches sit in series with the ladder's fixed part, and a
       2/0.15 um switch is 0.36 to 0.54 kOhm against an LSB of 1.13 kOhm, so
       ss_rhigh_chigh at -40 C falls to about 0.72 MHz with the kit's tc.
     - medium
     - The sizing models every switch at every corner and temperature and keeps it under
       5 % of an LSB (6 fingers of 4/0.15 um in the core, 4.23 % at most). It takes C
       from run C2, reads the cut-off at the worst of three inputs and widens the span
       until no corner takes an end code at 27 C. The least cut-off is then 0.862 MHz with
       the kit's tc.
     - tests/test_losses.py, sizing section 3 and study sections 2 to 4 of run Z4
   * - R4-4
     - At IN = 0.8 V the halved tails sit near 0.7 MHz, and the extracted array and the HP
       node move that by several percent, so fault 2's verdict can change between
       landings.
     - medium
     - The fault is judged at the worst of three inputs with the extracted array and the
       HP node, with its margin recorded, and finally on the extracted block.
     - study section 7 of run Z4, and the fault tail_mirror_halved of signoff/flf3.toml
       in run L5, caught by lp_f3db at 0.69992 MHz at ss_rhigh_chigh, -40 C,
       IN = 0.8 V, code 31, 0.01 % under its bound. In run L9 it survives at
       0.807 MHz, listed in signoff/pending.
   * - R4-5
     - The guard-ring check sees only declared rings, so an undrawn, undeclared ring
       passes.
     - medium
     - The check finds every MOS gate in the GDS and its enclosing ring.
     - tests/test_rules.py::test_drawn_case,
       ::test_ring_gone_from_drawing_and_declaration_leaves_its_gate_outside and
       ::test_built_cell_passes, and the fault ring_gap of signoff/flf3.toml in run L1
   * - R4-6
     - The HP node has no capacitor and only k gm loads it, so 0.1 pF there raises
       lp_f3db by 5.5 % at k = 1/4, and the rlow corners cannot trim further down.
     - high
     - The sizing estimates the node from its devices, wiring and trunk (181 fF at tt,
       27 C) and sizes gm for the centre over the first estimate's shift (x1.091). It
       carries the node into every cut-off, checks the loop's stability and states the
       largest load on each tap (1.297, 2.862 and 0.074 pF on LP, BP and HP).
     - tests/test_losses.py, sizing sections 4 and 5 of run Z4, and the flf3 testbenches
       of run S2, which load all three taps (B-8)
   * - R5-A
     - At tt, 27 C, code 26, the extracted LP tap peaked by 3.8 dB at 557 kHz with the
       testbenches' tap loads, and by 4.1 dB unloaded at code 0, which the unloaded block
       takes (run V1). The mirrors of the OTAs and the pole of the HP node add phase in
       the loop.
     - high
     - The zero ladders of B-21 leave no peak with the loads or unloaded (run V3).
       Rated loads, a lp_peak_db row and the block's shape are not built yet.
     - not covered yet, errflf:R5-A
   * - R5-B
     - A third-order Chebyshev and a fourth-order band-pass target each build the
       Butterworth flf3 again and rewrite 16 tracked files, and 0.5 and 2 MHz
       Butterworth targets are refused after minutes with messages that name neither.
     - high
     - None yet.
     - not covered yet, errflf:R5-B
   * - R5-C
     - In run L6 the thd testbench reads -18.21 dB at ff_rhigh_chigh, 85 C, IN = 1.0 V.
       At the default reltol the EN_FILT edge throws BP and v2 from 0.9 V to about -1 V
       in one 5.6 ns step, and the block stays latched with LP at 0 V (B-16).
     - medium
     - The startup and thd transients run at reltol 1e-4. Every operating point and
       transient is checked before a figure is read. LP must lie within 50 mV of IN, HP
       within 0.1 V of VCM and LP's gain at 1 kHz within 3 dB of 0 dB, and in a
       transient LP's mean within 50 mV of IN and the fundamental within 10 % of the
       tone. A wrong state ends the run with exit status 1. The operating-point
       transients keep the default reltol, since 1e-4 there nearly doubles each ac run
       and CI would not fit two cores. A wrong state there reruns the transient at half
       the step and then by ngspice's own sequence.
     - tests/test_flf3_benches.py::test_thd_refuses_a_fundamental_off_the_tone,
       ::test_lp_off_in_is_a_wrong_state with the search and with a held code, and
       ::test_thd_record_reads_the_long_forms_distortion, the thd row of run B1, met at
       -52.38 dB at worst (ss_rhigh_chigh, 85 C, IN = 0.8 V), and errflf:R5-C for the
       operating-point transients
   * - R5-D
     - A clean-clone CI at ee88d67 pinned to two cores takes 112 min 53 s, of which
       flf3's spec check is 78 minutes, against the specification's 60 minutes.
     - high
     - Each chip's trim search runs once for all its testbenches and temperatures, and
       visits each code once on a line through 1/f. The thd record is one period at
       50 ns steps, the flf3 start-up steps at 50 ns, the bias start-up runs 1.25 us
       and the slow enable steps at 200 ns, each read between steps or at the end.
       pytest simulates each cell testbench once a session and sizes flf3 in a
       process of its own from the start, and runs beside the sign-offs.
     - reports/ci-budget.md with runs B0, B2 and A2, tests/test_signoff_bench.py, the
       long-form tests of tests/test_flf3_benches.py and tests/test_op_bench.py, and
       errflf:ci-two-cores while run B2 takes longer than 60 minutes
   * - R5-1
     - A block model within 15 % lands near the kit-tc run's 74.19 uA at
       ss_rhigh_chigh, 85 C, over the current rule's 70 uA, so the sizing of
       specs/flf3.toml would be refused.
     - high
     - None yet.
     - not covered yet, errflf:R5-1
   * - R5-2
     - LP sits in its band 0.047 us after EN_BIAS at every corner, so a sequencer that
       strobes at EN_FILT still decides right there, and only the mismatch samples
       settle late.
     - high
     - None yet. The channel's strobe_margin row over the 40 samples judges fault 5.
     - not covered yet, errflf:R5-2
   * - R5-3
     - Fault 2 patches errflf/sizing/sizes.toml, so once the sizes move beside the target
       the patch no longer applies, or leaves the committed sizes unchanged.
     - medium
     - None yet.
     - not covered yet, errflf:R5-3
   * - R5-4
     - With integrators of finite gm ro = A, the ideal graph's BP tap at 1 kHz is off by
       14.1 dB and 79 degrees at A = 100, against the Verilog-A model's 0.5 dB and 5
       degrees, while LP stays within 0.1 dB.
     - medium
     - None yet.
     - not covered yet, errflf:R5-4
   * - R5-5
     - The guard-ring check would stop at its KLayout import under a new virtual
       environment.
     - low
     - None needed. The check runs in a subprocess under $PYTHON_EXE, and
       errflf/layout/rules.py imports only the standard library and KLayout.
     - `make test` in run B1, which runs the check from .venv
   * - T-1
     - ends. The Rs ladder has its own unit and fixed part, set so that the least and
       greatest rho at each end code lie equally far from 1. rho departs up to 4.20 % in
       the tables and simulates 0.999 to 1.119.
     - high
     - Taken as the best of the three, and the rule stays unmet.
     - reports/tracking/ends.md, study section 6 of run Z4, and errflf:R3-1
   * - T-2
     - lifted. As T-1 with the core's M1 and ladder lifted by a follower to the input
       pairs' source voltage. rho departs up to 4.38 % in the tables and simulates 1.002
       to 1.119, and the follower adds a fourth core leg.
     - high
     - Not taken, since its tables depart further than T-1's.
     - reports/tracking/lifted.md, study section 6 of run Z4
   * - T-3
     - ratio. M1 lifted as in T-2 and Rs in the bias ladder's own ratio. rho departs up to
       8.10 % in the tables and simulates 0.982 to 1.169.
     - high
     - Not taken, since its tables depart furthest.
     - reports/tracking/ratio.md, study section 6 of run Z4
   * - B-1
     - ota_se's Rs ladder took the bias ladder's segments (26 fixed LSB) where the sizing had
       fitted 32, and its inner nodes s0 to s5 took the names of the pair's sources s1 and
       s2, shorting segments. gm read 14.2 uS against the 4.67 uS design.
     - high
     - The sizes file carries ota_se's own segments, and ladder nodes are named apart
       from their ends.
     - tests/test_cells.py::test_ladder_nodes_stay_apart_from_its_ends and
       tests/test_cells.py::test_ota_se_ladder_is_k_times_longer
   * - B-2
     - A plain first operating-point iteration settled ota_se's ladder nodes near 12 V at
       tt, 27 C, a false state with no current, while -40 and 85 C were right.
     - medium
     - Every cell testbench starts its operating points at gmin stepping (noopiter).
     - the se_gm rows at tt, 27 C in run C5
   * - B-3
     - With every mirror at 2 um the tables passed the integrators' gm/gout, but ngspice
       gave 70 for ota_do and 33 for ota_se at ss_rhigh_chigh, 85 C. ota_se's gm is k
       times the integrators' on the same branch currents.
     - high
     - NMOS mirrors at 8 um, ota_se's PMOS at 4 um in twice the fingers, and the PMOS
       mirrors from 2 um, since the bias core shares their unit and at 1 um its trim range
       fell to 1.37.
     - the gm/gout rows of ota_se and ota_do in run C5
   * - B-4
     - Four 0.42/16 um pull-up fingers in series charged the extracted wiring of the
       start-up node so slowly that the line stayed at 0 V for 0.8 us, and start-up took
       1.61 us at ss_rhigh_chigh, -40 C. A pull-up of half that length, or two sensing
       fingers, held the core above its code-0 current at ff_rhigh_chigh, -40 C.
     - high
     - One 0.42/16 um pull-up finger against four fingers of the line diode's unit.
       The line then took 1.0035 us at ss_rlow_clow, -40 C in run C4, since it charged
       the OTA tails at a branch's current, so P3 and the line diode were doubled.
     - the start_zero, start_off and trim rows in run C5
   * - B-5
     - The precharge divider was sized for the cap nodes alone. With the LP and BP tap
       loads it took 1.14 us at ss_rhigh_chigh, 85 C.
     - high
     - The sizing counts the tap loads in the precharge time, and the divider's units are
       3.4 um long.
     - the precharge_time row in run C5
   * - B-6
     - flf3 has more than one operating point. Gmin stepping settled it latched, with LP
       at -0.73 V and HP at 1.75 V, at tt, 27 C, code 27, and a transient from the cap
       nodes at VCM with the bias from 0 V left it in a 250 kHz limit cycle at
       ss_rlow_clow, -40 C, IN = 0.9 V. The ac figures there read -20 dB at 1 kHz.
     - medium
     - Each ac analysis starts from the transient and runs again by ngspice's own
       sequence (plain iteration, gmin and source stepping) where LP's gain at 1 kHz lies
       3 dB or more off 0 dB. The supply testbench checks LP and HP at its operating
       point the same way.
     - every ac and supply run of run S2 gives its figures, and
       tests/test_flf3_benches.py::test_found_code_gives_the_searched_cutoff_in_a_fresh_run
   * - B-7
     - Under mismatch at tt, 9 of 40 samples leave LP outside its 1 % band at the end of
       the 7 us start-up run, 6.875 us worst at sample 19, IN = 0.8 V, against the 5 us
       of t_enable_mc. Five lie within 0.16 us of it. In three, LP still moves by over
       1 % within 40 ns of the end, so the filter is still swinging there, as in the
       limit cycle of B-6. In
       sample 13 at IN = 1.0 V, v2 and HP swing between the rails for 3 us after EN_FILT
       rises. HP is not precharged and starts near 0.1 V.
     - high
     - None yet. Every corner settles by 4.63 us. A precharge switch on HP, tried on a
       scratch copy, made 21 of 40 samples miss, so it was not kept.
     - flf3:spec:t_enable_mc/schematic in run S2
   * - B-8
     - The sizing states each tap's largest load with the other taps bare, and the
       testbenches load all three at once. The trim then takes code 30 at tt and the top
       code at both rhigh corners, where lp_f3db is 0.851 MHz at ss_rhigh_chigh, 85 C.
     - medium
     - None yet. Every binding row holds on the schematic with all three loads.
     - the lp_f3db and idd_enabled rows of run S2 on the schematic
   * - B-9
     - The simulated cut-off lies 16.5 to 19.3 % above the sizing's at tt and both rhigh
       corners, and the filter settles 41 to 69 % slower than predicted. Without the tap
       loads the LP tap peaks by 1.4 dB near 1 MHz at tt, 27 C, code 19. The prediction
       takes each OTA as its gm with the HP node's capacitance, so a pole in the OTAs'
       mirrors is left out of it.
     - medium
     - None yet.
     - section 4 of reports/flf3-schematic.md, and the errflf:sizing rows
   * - B-10
     - On the block extracted in run L1 the filter falls into a slew-limited limit
       cycle near 220 kHz after the enable, with BP in triangles and v2 between the
       rails. The startup testbench leaves LP swinging at the end of its 7 us run at 12
       of 15 corner runs, and the trim search's start transients fall into the same
       cycle, so 14 of 15 ac runs give no value. A transient of that netlist at tt,
       27 C, code 28 settles from the enable at IN = 0.8 V but not at 1.0 V, while a
       200 mV input step from the settled state settles within 2 us. The schematic with
       the 887 extracted wiring capacitors that map onto its nets repeats the cycle, and
       with either the OTAs' internal ones or the rest alone it settles.
     - high
     - The OTAs are enabled with EN_BIAS, so that they settle while the precharge holds
       the cap nodes, and EN_FILT only ends the precharge. Each testbench finds its
       operating points by a transient that follows the same sequence, integrated by
       Gear's method, since the trapezoidal rule at its 100 ns steps left the filter
       ringing. A 2 pF decoupling capacitor on VCM, tried first on a scratch copy, left
       the cycle at IN = 1.0 V.
     - every corner run of the flf3 spec rows in run L2, and
       tests/test_flf3_netlist.py::test_otas_run_from_en_bias_and_en_filt_ends_the_precharge
   * - B-11
     - In run L2, mismatch sample 28 at tt, code 27, falls into a limit cycle at
       IN = 0.8 V when the precharge ends, with LP between 0.24 and 1.38 V, while the
       other 39 samples and every corner settle. A 3 us ramp of IN from 0.9 to 0.8 V
       from the settled state leaves that sample settled at 0.806 V, so the cycle is
       started by the 100 mV step from VCM at the release. HP, which the precharge does
       not hold, sits at 0.26 V before the release.
     - high
     - The precharge drives C0, which carries LP, to IN instead of half the supply, so
       that the filter starts from its DC state and the release makes no step. BP and
       v2 stay at half the supply. On a copy of sample 28's extracted netlist with that
       switch moved to IN, LP settles at 0.806 V. A 2 kOhm switch from HP to 0.9 V,
       tried first on a scratch copy, left the cycle.
     - the precharge_input row of signoff/cells.toml in run C6, the flf3 *_mc rows of run L5, and
       tests/test_flf3_netlist.py::test_precharge_holds_lp_at_in_and_the_other_nodes_at_half_the_supply
   * - B-12
     - In run L2 the supply testbench's operating point in the precharge window, found
       by ngspice's own sequence, put the cap nodes at -1.08 V at ss_rhigh_chigh, 27 C,
       and idd_precharge_ua read -195,225 uA there and -263,842 uA at ss_rlow_clow,
       85 C. No row reads that figure.
     - low
     - The window's operating point comes from the transient too. A rerun of that deck
       gave 81.6 uA.
     - the supply runs of run L3
   * - B-13
     - In run L4 the operating-point transient of mismatch sample 33 at code 15 and
       IN = VCM ended latched, with BP and v2 at -1.12 V and LP at 0.01 V, and ngspice's
       own sequence kept it there, so the trim search printed an error. A 5 ns transient
       of the same sample and code settles at 0.901 V, and so do optran transients of
       50 and 200 ns steps, and of 100 ns steps to 10 us.
     - medium
     - Where the first transient leaves the filter off its line, a second one at 50 ns
       steps to 8 us runs before ngspice's own sequence.
     - sample 33 of run L5
   * - B-14
     - At the crossing ss, -40 C, 1.62 V, beyond the specification's supply, flf3 trims
       to code 26 at 27 C and its cut-off falls to 0.457 MHz at -40 C, and t_enable
       reaches 6.38 us. ota_se keeps 0.907 of its gm at VCM + 100 mV there.
     - medium
     - None yet. The specification's supply is 1.8 V, where every corner holds.
     - reports/flf3-crossings.md, and the errflf:crossing rows in signoff/pending
   * - B-15
     - The op_precharge testbench's operating point at the crossing ff, 85 C, 1.8 V
       converges by gmin stepping to a false solution with C1 at 1.022 of VDD and
       -19,190 uA of supply current, and its time is then read against that level.
     - medium
     - The window's operating point comes from a transient from 0 V of 4 us, integrated
       by Gear's method (B-18). At every locked corner it gives the levels and current
       of gmin stepping within 1e-5. The disabled points keep gmin stepping.
     - tests/test_crossings.py::test_precharge_window_holds_its_level_at_the_hot_fast_crossing,
       the precharge rows of the cells sign-off in run B1, and run X2, where the level
       reads 0.5001 of VDD, the time 0.437 us and the current 35.99 uA at ff, 85 C,
       1.8 V
   * - B-16
     - In run L6 the thd testbench reads -18.2 dB at ff_rhigh_chigh, 85 C, IN = 1.0 V,
       while the other 44 figures of the corners and inputs lie at -52.4 dB or better.
       At the EN_FILT edge one 5.6 ns step throws BP and v2 from 0.9 V to about -1 V,
       and the block stays latched with LP at 0 V, so the fundamental is 0.012 mV.
     - medium
     - The startup and thd transients run at reltol 1e-4, and each checks LP's mean
       against IN, and the thd testbench its fundamental against the tone, before it
       reads a figure.
     - tests/test_flf3_benches.py::test_thd_refuses_a_fundamental_off_the_tone and
       ::test_lp_off_in_is_a_wrong_state, and the thd row of run B1, which reads
       -61.78 dB there
   * - B-17
     - The thd testbench's trim search ran with its tone on, so each operating-point
       transient ended wherever the sine stood at 6 us, 29 mV below VCM at IN = VCM,
       and the code was found off VCM.
     - low
     - The tone's amplitude is a parameter, 0 during the testbench's own search and
       50 mV after it. In the sign-off the thd testbench holds its chip's code from
       benches/flf3_search.sp, which has no tone.
     - the thd runs of run B1, which hold the code of the ac runs at the same corners
   * - B-18
     - optran's transient of the precharge cell alone, integrated by the trapezoidal
       rule, ends with the supply current off its steady value by up to 41 %, 44.1
       against 31.3 uA at ff_rhigh_chigh, 85 C, and by a different share at every
       length.
     - low
     - The cell's operating-point transient is integrated by Gear's method, as flf3's
       are, and gives 31.33 uA at 4 and at 40 us.
     - the precharge_idd row of the cells sign-off in run B1
   * - B-19
     - A 0.2 V step of IN, or a precharge short of IN, locked the extracted loop into
       a limit cycle (run F1).
     - high
     - A series resistor with each capacitor puts a zero at 2.5 f0.
     - t_recover, t_enable_source, run L7
   * - B-20
     - Unloaded, both rlow_clow corners trimmed to code 0 at 1.43 to 1.50 MHz, above
       the 1.3 MHz bound (run F2).
     - high
     - The zeros of B-19 take the unloaded peaking that raised the cut-off.
     - lp_f3db_unloaded, runs L8 and W1
   * - B-21
     - Unloaded or with HP alone loaded, a 0.2 V step locked the rlow_clow corners at
       code 0 into a limit cycle (run F3).
     - high
     - Zero ladders on TRIM[4:2] hold the zeros at 2.2 f0 at every code.
     - t_recover_unloaded, t_recover_hp_alone, run L9
   * - B-22
     - A tap loaded alone, or the kit's tc, pushed lp_f3db, idd_enabled and
       t_enable_source past their rows (run F3).
     - high
     - B-21's zeros re-centre the trim, and the stated tap loads are smaller.
     - the alone and kit_tc rows, run L9
   * - B-23
     - With the kit's tc at -40 C a 0.2 V step locked the rlow_clow corners at codes 12
       and 13 into a limit cycle (run M1).
     - high
     - Each zeros bit segment holds 1.4 times its LSB count, which lowers the zero at
       the low codes.
     - the step kit_tc rows at three codes, runs M3 and L10
   * - B-24
     - With the kit's tc lp_f3db falls below 0.7 MHz at the rhigh_chigh corners at
       -40 C, which hold the top code at 27 C (run L9).
     - high
     - None. Three attempts (commit message) left it out of reach, since idd_enabled
       bounds the top code's gm.
     - the lp_f3db kit_tc rows, run L10
   * - B-25
     - With the kit's tc lp_f3db passed 1.3 MHz at 85 C, from the zeros' steps at
       TRIM[2]'s carries and a high centre (run T1).
     - high
     - The trim centred at 0.96 MHz.
     - flf3_passives rows, runs T3 and L14

Sizing
======

1. Overview
-----------

errflf.sizing turns the element table of the synthesis into device sizes for SKY130 at
1.8 V. It reads gm/ID tables that errflf.gmid builds from ngspice runs of the kit's
models at every corner and temperature of signoff/flf3.limits.toml, sizes the OTAs,
the constant-gm bias with its trim, the capacitor array, the steady VCM divider and the
precharge path, and predicts every branch current, gm, f0, rho and t_enable at every
corner and temperature with the trim code that corner takes at 27 C. A sizing whose
current breaks the current rule is refused. ``errflf size`` writes the sizes to
errflf/sizing/sizes.toml, the one file that netlists and layouts read, and ``errflf
report`` simulates the sized OTAs beside their predictions. The figures of the last run
stand in reports/sizing-flf3.md and reports/cutoff-study.md.

2. gm/ID tables
---------------

2.1 Sweeps
~~~~~~~~~~

``make tables`` runs ``python3 -m errflf.gmid.sweep``. It reads the corners and the
temperatures from the limits file and composes each corner's model set as signoff does,
from libs.tech/combined of the PDK. Corners that share a process share a transistor
sweep, since the transistor models read no resistor or capacitor parameter. Each run has
its own folder and one ngspice thread, and a process pool runs them on every core. The
run folders are removed once the tables are written and kept when a run fails. The grids
are given in the table below.

====================  ==========================================================
Quantity              Grid
====================  ==========================================================
devices               nfet_01v8, pfet_01v8, nfet_01v8_lvt
L                     0.15 (0.35 for the low-Vt device), 0.5, 1, 2 and 4 um
W of one finger       1, 2 and 4 um
VGS                   0 to 1.8 V in 10 mV steps
VDS                   0.05, 0.1, 0.2, 0.4, 0.6, 0.9, 1.2 and 1.8 V
VSB                   0, 0.2, 0.4, 0.6 and 0.9 V
saved                 id, gm, gds, vth, cgg, cdd, cgs
res_xhigh_po          w = 0.35, 0.69 and 1.41 um, l = 1 to 32 um, R = a + b l
cap_mim_m3_1          units of 19.2 and 10 um
====================  ==========================================================

2.2 Lookups
~~~~~~~~~~~

errflf.gmid.table gives a curve at a tabulated L and W, interpolated in VSB and VDS,
and a point on it by gm/ID, by ID/W or by VGS. id, gm and gds are interpolated in their
logarithm. A lookup outside the table, a device or corner that the table lacks, and a
missing table folder are errors. The last names the command that builds the tables.

2.3 The body tc of res_xhigh_po
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit gives the body of res_xhigh_po a .model tc1 of -1.47e-3 - 5e-7 x the sheet
resistance, which is -2.47e-3 at the typical level, -2.62e-3 high and -2.32e-3 low, with
tc2 = 2.7e-6. The body's value is an expression of its own terminal voltages, and
ngspice 45 drops the .model tc of such a resistor. Every simulation, signoff's among
them, therefore sees the body flat over temperature, and so do the tables. The sizing
predicts twice, as simulated and with the kit's body tc put back on each resistor, and
both predictions must meet the current rule.

3. Circuit choices
------------------

3.1 Input pairs
~~~~~~~~~~~~~~~

The input pairs and the bias core's NMOS are nfet_01v8_lvt. An nfet_01v8 pair near
gm/ID 15 at ss, -40 C leaves its sources about 0.1 V above ground at IN = 0.8 V, too low
for a tail in saturation. The integrator pair is the pair unit and finger count whose
gm/ID at tt, 27 C comes nearest under the design point, which starts 0.5 below the
budget's gm/ID of 16 and steps down until every corner, trimmed at 27 C, stays within
16. The tail current is then set for the design gm.

3.2 Bias core and trim
~~~~~~~~~~~~~~~~~~~~~~

The bias is a beta multiplier. M1 is a diode of the pair unit at the pairs' current
density, M2 is four times as wide with a res_xhigh_po ladder under its source, and a
PMOS mirror closes the loop. The tails copy the core current through a diode of tail
fingers on a bias line shared by every OTA. The ladder is

    R = LSB x (fixed + 31 - TRIM)

in units of four LSB. Bits 0 and 1 are four and two units side by side, bit 2 one unit,
bits 3 and 4 two and four units in a row, and TRIM[n] high closes an nfet_01v8 switch of
4/0.15 um fingers across bit n, gate at VDD and body at VSS. Each switch is modelled at
every corner and temperature as its on-resistance in parallel with the segment it
shorts. The on-resistance is ID / VDS from the tables at their two smallest VDS, carried
back to VDS = 0, at the highest source voltage that segment reaches. A switch has the
fewest fingers that keep it under 5 % of one LSB everywhere, as simulated and with the
kit's tc, and the error of a refused switch names the corner and temperature.

The ends of the ladder start from the core's own gm at tt, 27 C, within x0.75 and x1.30 of
the nominal code, and the largest step is checked against 4 %. The span then widens until
no corner takes code 0 or 31 at 27 C at any DC input, with every loss in and in both
views. The sizing report gives what the wider span costs in current.

3.3 ota_se and the tracking rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ota_se keeps the degenerated split tail (way a). Its pair runs at the integrators'
density. Its gm is found from the large-signal solution of the split tail, which holds
the body effect that 1/(1/gm1 + Rs/2) leaves out. The pair's finger count is the least
that keeps 0.955 of its gm at VCM +/- 100 mV at tt and every temperature, and every
corner is then held to 0.955. Rs is a ladder with the bias ladder's switched segments,
drawn with switches of its own. Way b is out of reach at 1.8 V, as reports/cutoff-study.md
shows.

``errflf size`` sizes three attempts at the tracking rule in full and takes the one whose
rho at the two end codes, over every corner and temperature, departs least from 1. The
table below names them.

=========  ==================================================================================
Attempt    Rs and bias core
=========  ==================================================================================
ends       Rs has its own unit and fixed part, set at each end code so that the least and
           greatest rho over every corner and temperature lie equally far from 1
lifted     as ends, with the core's M1 and ladder lifted by a follower to the input pairs'
           source, so that M1 runs at their VSB as well as their gm/ID
ratio      M1 lifted as in lifted, and Rs in the bias ladder's own ratio, so that geometry
           alone sets rho
=========  ==================================================================================

3.4 Current rule and k
~~~~~~~~~~~~~~~~~~~~~~

Every current into the HP node is scaled by k (OTA_in, OTA_0, the integrators' second
outputs and the HP node's load). ota_se at k has its finger counts times k and each Rs
unit as 1/k units in a row, and the integrators' loads and mirrors are 1/k fingers each
with one finger on each second output. The sizing takes the largest k of 1, 1/2 and 1/4
whose tt, 27 C total is within 38 uA and whose worst total, as simulated and with the
kit's body tc, is within 70 uA. Otherwise it refuses with the budget, corner and
temperature that failed. The totals hold three ota_do, two ota_se, the bias core's two
branches with its line at twice a branch's current (a branch more where the core is
lifted) and the steady VCM divider.

3.5 Capacitors, VCM and precharge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The array is 4 : 2 : 1 in the fewest units whose side lies within 10 to 20 um. The steady
VCM divider is two res_xhigh_po strings for about 1.5 uA. The precharge divider has units
of 0.35/3.4 um for about 35 uA at tt, 27 C, and its cap node switches are low-Vt NMOS of
4/0.35 um, as many fingers as keep them under a tenth of the divider's Thevenin
resistance at every corner. Its predicted time counts the LP and BP tap loads on C0 and
C1. With 4 um units at 30 uA the precharge cell took 1.14 us at ss_rhigh_chigh, 85 C.

The mirrors follow the cells' simulated gm/gout, which the tables read too high. The
NMOS mirrors are 8 um long, ota_se's PMOS mirror 4 um in twice the fingers, and the PMOS
mirror unit, which the bias core shares, starts at 2 um (doc/central_cells.rst,
section 2.3). The sizing report gives the array's area and the LP output noise of the
synthesised graph at the chosen k, each OTA taken as 3 x 4kT/gm at its input.

3.6 Zeros
~~~~~~~~~

Each capacitor joins its cap node through a ladder of res_xhigh_po in the cell zeros, a
fixed segment and one segment for each of ZERO_BITS = (4, 3, 2), each bit segment with
its switch. The fixed segment takes the bias ladder's fixed LSB and the lower bits' at
their midpoint, and each bit segment ZERO_BIT_GAIN = 1.4 times its bit's LSB count. The
LSB is the one with which a ladder that followed the bias ladder exactly would put the
zero at ZERO_OVER_F0 = 2.2 times f0 at tt, 27 C and the nominal code. The gain leaves the
top codes' zero there and lowers it towards the low codes, about 1.95 f0 where the
low-passive corners trim, since their smaller tails slew longer after a 0.2 V step of
IN. Each segment is drawn as the fewest resistors in parallel of
the narrowest width, 0.35 or 1.41 um, that is at least 2 um long. The zeros' lead
cancels most of the excess phase of the OTAs' mirrors and the HP node's pole, which the
predictions leave out, and so the predictions of section 4 leave out the zeros too.

4. Predictions
--------------

4.1 Operating points
~~~~~~~~~~~~~~~~~~~~

Each OTA is solved with its pair's source where its VGS puts it, its tail copied from the
bias line at the tail's own VDS, and its output mirrors at their own VDS. The output gm
is the pair's gm times the mean gain of the two mirror paths. ota_se's gm at IN = 0.8
and 1.0 V is its gm at VCM times its large-signal gm there over its gm at VCM, with its
sides held. The trim code of each corner and input is the one whose lp_f3db lies
nearest f0 at 27 C, found by bisection, and it is held at every other temperature. The
testbenches' trim search aims at the lower centre_mhz of the target file, so a
simulated corner takes a few codes below the sizing's.

4.2 Cut-off
~~~~~~~~~~~

lp_f3db is the lowest -3.01 dB crossing of the LP tap of the graph with its three cap
nodes and the HP node's own capacitance, which with k times gm sets a pole that raises
the cut-off. The cap nodes carry the bare MiM units of the tables times the extracted
over bare ratio of the array at that corner's cap level. errflf/sizing/extracted.toml
holds those ratios and the extracted output wiring of each landed cell, generated by
``python3 -m errflf.sizing.extracted`` from a named ``signoff run signoff/cells.toml``
with its run name and commit. A missing, garbled or out-of-range entry is an error.

The HP node's capacitance is the drain capacitance of the five output branches at their
bias (cdd of the tables, carried linearly in W to a finger narrower than the tables),
OTA_3's input pair with half of its cgs bootstrapped by its tail, the extracted output
wiring of each branch's cell and a planned metal2 trunk of 300 um. The integrators'
gm is sized for the centre divided by the shift that the first estimate causes at
rho = 1, so that the trim is left to absorb only the spread.

4.3 Tap loads
~~~~~~~~~~~~~

The target file states the largest capacitance on each tap, under [loads]. The sizing
writes them to sizes.toml, and the flf3 testbenches put each on its tap alone and all
three at once. The sizing also reports whether its model holds lp_f3db with each load
alone and with all three, at every corner, temperature and input, each corner trimmed at
27 C with the load on. The model leaves out the OTAs' excess phase and the zeros, so the
sign-off's rows decide.

4.4 Tap shapes and fault 2
~~~~~~~~~~~~~~~~~~~~~~~~~~

hp_shape and bp_shape are predicted from the same graph. The HP tap is read at its lowest
-3.01 dB crossing relative to its gain at 20 MHz, and the BP tap at its peak, each over
the LP cut-off. Fault 2 halves every tail mirror's ratio, which the prediction and the
report's testbenches draw as the bias line's diode in twice as many fingers. Each corner
is then trimmed again at 27 C, as the ac testbench would trim it.

4.5 Enable time
~~~~~~~~~~~~~~~

t_enable is predicted as the bias start, the precharge of every cap node from 0 V, and
the filter's settling to 1 % of IN = 0.8 V. The bias start is the bias line's gate
capacitance charged by the core current in three time constants until the bias cell is
simulated.

5. Commands and outputs
-----------------------

The commands below run from the repository root, after ``make tables``.

===========================  ================================================================
Command                      Does
===========================  ================================================================
``errflf size SPEC``         sizes the filter, writes errflf/sizing/sizes.toml and
                             build/sizing/NAME.pickle, and renders the landed cells again
``errflf report SPEC``       simulates the sized OTAs at every corner and temperature and writes
                             reports/sizing-flf3.md and reports/cutoff-study.md
===========================  ================================================================

The landed cells ota_se, ota_do and mim_cc keep their first-cut sizes, which sizes.toml
holds under [cells]. The sized OTAs need low-Vt pairs, loads in fingers and Rs in
switched segments, so they take new templates and layouts.

6. Tests
--------

tests/test_gmid.py holds the tables against second ngspice runs. tests/test_losses.py
holds a trim switch against its own ngspice operating point, the ladder at code 31
against a hand sum, a switch just over and just under its share of an LSB, an end code
refused with its corner named and found in either order, the HP node's shift against
the ideal graph, a missing or garbled extracted entry, and the bias core's bracket
exactly at its least M2 VDS. tests/test_sizing.py
holds each kind of predicted figure against a hand calculation, the current rule just
past each budget, the worst corner found in either order, refused inputs, a check that
sizes.toml is what ``errflf size`` gives now, and the predicted OTA figures against their
ngspice runs at every corner and temperature. A row outside the 15 % goal must stand in
signoff/pending as ``errflf:sizing:FIGURE:CORNER:TEMPERATURE`` with both figures, and a
listed row that meets the goal fails.

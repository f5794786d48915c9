Central cells of flf3
=====================

1. Overview
-----------

The third-order filter flf3 is built from seven cells. The integrators are ota_do, a
symmetrical OTA with a second output at k = 1/4. OTA_in and OTA_0, the two OTAs whose
input sits away from VCM at DC, are ota_se, a single-output OTA with a degenerated split
tail, drawn at k. The bias cell is a constant-gm beta multiplier whose resistor TRIM[4:0]
sets, and every OTA mirrors its tails from the one bias line it gives. vcm holds the
filter's common mode, precharge brings the cap nodes to half the supply before the filter
runs, mim_cc is the capacitor array, and zeros joins each capacitor to its cap node
through a series resistor.

Every size stands in errflf/sizing/sizes.toml, which ``errflf size`` writes, and netlist,
testbench and layout all read it there. The figures of the last sign-off are in
reports/cells.md, and the layout is described in doc/layout.rst.

2. ota_se and ota_do
--------------------

2.1 Circuit
~~~~~~~~~~~

Both OTAs take a single-ended input. An NMOS pair has IN on M1 and VCM on M2, with PMOS
diode loads P1 and P2. Po mirrors P1 and sources the current of M1 into the output. Pm
mirrors P2 into the NMOS mirror Nm and No, which sinks the current of M2. So the output
current is +gm (IN - VCM). ota_do adds the opposite branches for OUTN at k. Po2 mirrors
P2 and Pm2 mirrors P1 into Nm2 and No2, each one finger where the main branches have
1/k, and OUTN receives -k gm (IN - VCM).

The tails mirror NBIAS, the bias cell's line, through a pass switch inside each cell.
ota_se splits its tail into two mirrors, one under each side of the pair, and puts a
ladder of res_xhigh_po between the two sources. The ladder has the segments of the bias
resistor, a switch across each bit segment with its gate at TRIM[n], so that the trim
moves Rs with the bias current. At k every finger count is k times the sized cell's and
each ladder unit is 1/k units in series.

The ports are given in the table below, in subcircuit order.

==========  =========  ==============================================================
Port        Cell       Function
==========  =========  ==============================================================
IN          both       signal input
VCM         both       reference input, the filter's common mode
OUT         ota_se     output, +Gm (IN - VCM)
OUTP        ota_do     output, +gm (IN - VCM)
OUTN        ota_do     output, -k gm (IN - VCM)
NBIAS       both       the bias line, a gate of 6 diode fingers in the bias cell
EN          both       enable, active high
TRIM[4:0]   ota_se     trim code, the same bits as the bias cell's
VDD, VSS    both       1.8 V supply and ground
==========  =========  ==============================================================

2.2 Power-down
~~~~~~~~~~~~~~

With EN low, the PMOS switches pull d1 and d2 to VDD, which turns off every PMOS load and
mirror. The NMOS switches pull the NMOS mirror gates and the tail gate to VSS, and the
pass switch opens the tail gate from NBIAS, so one disabled cell leaves the line to the
others. An inverter inside the cell makes the inverted enable.

2.3 Mirror lengths
~~~~~~~~~~~~~~~~~~

The output conductance sets gm/gout, which the finite integrator gain needs at 100 or
more. The NMOS mirrors are 8 um long, and ota_se's PMOS mirror is 4 um long in twice the
fingers. ota_se's gm is k times the integrators' on the same branch currents, so its
output must be four times as stiff. With every mirror at 2 um, ngspice gave gm/gout of
70 for ota_do and 33 for ota_se at ss_rhigh_chigh, 85 C, although the gm/ID tables had
passed the integrators. The NMOS output device then drew five times the PMOS's gds.

3. bias
-------

3.1 Circuit
~~~~~~~~~~~

M1 is a diode of three nfet_01v8_lvt fingers, the input pairs' unit, and M2 is twelve of
them with the trimmed resistor under its source, so K = 4. P1 and P2 are equal PMOS
devices and P3 is two of them. P2 is the diode, P1 feeds M1 and P3 feeds the line diode
Ml. Ml is six fingers of the tail unit, so every tail finger carries the core current
and the line twice a branch's. In a beta multiplier
gm of M1 is a multiple of 1/R that K and the inversion level set, so gm of every pair
follows 1/R and the trim reaches every OTA.

The ports are given in the table below, in subcircuit order.

==========  ==============================================================
Port        Function
==========  ==============================================================
EN          EN_BIAS of flf3, active high
TRIM[4:0]   trim code, static while the cell runs
NBIAS       the bias line to every OTA's tail mirrors
VDD, VSS    1.8 V supply and ground
==========  ==============================================================

3.2 Trim
~~~~~~~~

The resistor is a ladder of 1.41 um res_xhigh_po units. Its resistance is
R = LSB (fixed + 31 - code), so TRIM = 31 shorts every bit segment and gives the most
current. Bit n shorts 2^n LSB through six 4/0.15 um fingers in parallel. A unit is four
LSB, bits 0 and 1 are units in parallel, and the fixed part is whole units and a pair
of units in parallel. The segments are given in the table below.

============  ===================  =====================
Segment       Units in series      Strings in parallel
============  ===================  =====================
bit 0         1                    4
bit 1         1                    2
bit 2         1                    1
bit 3         2                    1
bit 4         4                    1
fixed         6                    1
fixed, half   1                    2
============  ===================  =====================

ota_se's ladder has the same bit segments and a fixed part of its own, 32 LSB in eight
units, sized so that rho at both end codes lies centred on 1 over every corner.

3.3 Start-up and power-down
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The zero-current state has NBIAS at 0 V. A 0.42/16 um PMOS pull-up then holds node x
high, and Mst pulls the PMOS gates down into M1 until the core runs. Mpd, four fingers of
the line diode's unit, senses NBIAS and pulls x low against the pull-up, which then draws
0.2 uA or less. With EN low, the switches pull M1's gate, NBIAS and x to VSS and the PMOS
gates to VDD, and the pull-up is off. The first pull-up, four such fingers in series,
charged the wiring of x so slowly that the extracted line stayed at 0 V for 0.8 us at
ss_rhigh_chigh, -40 C. A pull-up of half the length, or two sensing fingers, left x high
enough at code 0 at ff_rhigh_chigh, -40 C to lift the core's current. Once the core
runs, the line charges the gates of the OTA tails at its own current. With P3 at one
finger that took the start-up to 1.0035 us at ss_rlow_clow, -40 C, and with two it takes
0.742 us.

4. vcm
------

Two equal strings of three 0.35/30 um res_xhigh_po units divide the supply between a
PMOS head switch and an NMOS foot switch, both on while EN is high. With EN low both
open, and a third switch holds VCM at VSS so that no node floats. The cell has no
capacitor. The OTAs load VCM only with their gates. The ports are EN, VCM, VDD and VSS,
in that order.

5. precharge
------------

5.1 Circuit
~~~~~~~~~~~

A divider of one 0.35/3.4 um res_xhigh_po unit above and one below holds its middle at
half the supply. Two switches of two 4/0.35 um nfet_01v8_lvt fingers each connect the
middle to C1 and C2, and a third connects C0 to IN. C0 carries LP, which follows IN at
DC, so the filter starts from its DC state and the end of the window makes no step. The
divider's foot switch is two such fingers and its head switch is a PMOS of four times
their width, so that both on-resistances match.

5.2 Window
~~~~~~~~~~

The source and the switches are on only while EN_BIAS is high and EN_FILT low. The window
``on`` is a NOR of the inverted EN_BIAS and EN_FILT, and ``off`` is its inverse. The
states are given in the table below.

==========  ==========  ==============================================================
EN_BIAS     EN_FILT     State
==========  ==========  ==============================================================
0           0           off, cap nodes isolated
1           0           precharge, C0 driven to IN, C1 and C2 to half the supply
1           1           filter running, cap nodes isolated
0           1           off, cap nodes isolated. Must not precede a start, since
                        EN_BIAS rising with EN_FILT high skips the precharge.
==========  ==========  ==============================================================

The ports are EN_BIAS, EN_FILT, IN, C0, C1, C2, VDD and VSS, in that order.

6. mim_cc
---------

6.1 Array
~~~~~~~~~

C0 : C1 : C2 = 4 : 2 : 1 are drawn as 8, 4 and 2 equal units of cap_mim_m3_1, so the
ratios rest on unit matching and not on the absolute MiM capacitance. Every bottom plate
is on VSS. The ports are given in the table below.

==========  ==============================================================
Port        Function
==========  ==============================================================
C0          top plates of the 8 units of C0, filter node V0
C1          top plates of the 4 units of C1, filter node V1
C2          top plates of the 2 units of C2, filter node V2
VSS         bottom plates and dummy units
==========  ==============================================================

6.2 Unit
~~~~~~~~

The kit model gives C = Ca (w + dw)(l + dw). For C = 0.75 pF at tt, (w + 0.15)^2 = 375 um2
and w = 19.21 um, drawn as w = l = 19.2 um. The unit at each MiM corner is given in the
table below.

===========  ===========  ========  ============  ==========
Corner       Ca (fF/um2)  dw (um)   Unit (fF)     Change
===========  ===========  ========  ============  ==========
tt           2.00         0.15      748.8
cap high     2.23         0.245     843.2         +12.6 %
cap low      1.78         0.055     659.9         -11.9 %
===========  ===========  ========  ============  ==========

C0, C1 and C2 are then 5.99, 3.00 and 1.50 pF at tt. Mismatch of 0.47 % um over the
square root of the area gives 0.024 % per unit and 0.019 % on C0/C2, so the ratios rest
on the wiring.

6.3 Wiring and extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted ratio error is about (w0/8 - w2/2) / Cu for C0/C2 and (w1/4 - w2/2) / Cu
for C1/C2, where w is each net's wiring capacitance and Cu the unit. The routes are
therefore laid out for equal wiring per unit, not for the least wiring in all. Magic's
extraction also puts about 33 fF between the top and bottom plate of every unit, the
same in each, which leaves the ratios alone and raises the extracted values by 4.4 %.

7. zeros
--------

Each capacitor of mim_cc joins its cap node through a short ladder of res_xhigh_po. A
fixed segment leads, and a segment for each of TRIM[4:2] follows, each with an NMOS
switch across it whose gate is that trim bit. The fixed segment holds the bias ladder's
fixed LSB and the two lower bits' at their midpoint, and each bit segment 1.4 times its
bit's LSB count, 16, 8 or 4. So each ladder falls with the code a little faster than the
bias ladder does. The zero of each integrator sits near 2.2 f0 at the top codes, where the
high-passive corners trim, and near 1.95 f0 at the low codes, where the low-passive
corners trim and their smaller tails slew longer after a step of IN. Each segment
is one resistor, or a few in parallel, of the narrowest width that is at least 2 um
long. C1's and C2's segments are two and four times C0's, so that the three zeros
coincide. Every body is on VSS. The ports are given in the table below.

============  ============================================================
Port          Function
============  ============================================================
C0, C1, C2    cap nodes LP, BP and v2, where the OTAs and the precharge meet
T0, T1, T2    top plates of C0, C1 and C2 in mim_cc
TRIM2..TRIM4  trim bits, each closing the switches across its segments
VSS           resistor bodies, switch bodies and guard ring
============  ============================================================

No row of signoff/cells.toml measures the ladders. The flf3 sign-off holds them through
the block's rows, and the cells sign-off checks their layout.

8. Cell targets
---------------

No locked limits file covers the central cells, so signoff/cells.toml holds targets of
the project's own. Each row holds at the five corners of flf3 and at -40, 27 and 85 C.
Every corner carries the trim code that the sizing finds for it at 27 C, and every bench
but trim holds it at each temperature. The design gm is 18.70 uS. The basis of each row
is given in the table below.

=============================  ======================  ==========================================
Row                            Target                  Basis
=============================  ======================  ==========================================
ota_do gm into OUTP            14.96 to 22.44 uS       18.70 uS +/-20 %, the rest of the cut-off
                                                       window is left to the trim
ota_do gm into OUTN            -5.61 to -3.74 uS       -k x 18.70 uS +/-20 %
OUTN over k times OUTP         0.98 to 1.02            the HP node sums k currents, 2 % as rho
ota_se gm                      3.74 to 5.61 uS         k x 18.70 uS +/-20 %
gm/gout at each output         100 or more             finite integrator gain moves the poles by
                                                       about gout/gm, under 1 %
ota_se gm at VCM +/- 100 mV    0.95 or more            OTA_in and OTA_0 hold IN - VCM at DC
rho at TRIM = 0 and 31         0.98 to 1.02            the tracking rule
trim range                     1.87 to 2.06            the range of sizing run Z2, 1.965, +/-5 %
largest trim step              4 % or less             the trim's LSB rule
trim order                     1                       every code raises both gm
bias line from 0 V, from off   1.0 us or less          the bias share of t_enable
line after a slow EN_BIAS      0.99 to 1.01            no stuck state
VCM, precharge level           0.49 to 0.51 of VDD     half the supply within 2 %
precharge C0 over IN           0.99 to 1.01            LP starts at its DC level within 1 %
VCM current                    1 to 2 uA               the steady divider of the architecture
precharge time                 1.0 us or less          the precharge share of t_enable
precharge current              45 uA or less           40 uA at rlow, 85 C with 12 % margin
idd, ota_se, ota_do, bias      12, 13.5 and 10 uA      each cell's share of the 80 uA of
                                                       idd_enabled in proportion to its current
                                                       at tt, 27 C
block current                  80 uA or less           idd_enabled of flf3
idd with EN low, each cell     0.05 uA or less         a tenth of the block's 0.5 uA shared
block current with EN low      0.5 uA or less          idd_disabled of flf3
C0/C2, C1/C2                   4 and 2 within 1 %      the FLF coefficients are these ratios
C0, C1, C2                     6, 3, 1.5 pF +/-20 %    kit corners, plate parasitic and wiring
                                                       stay inside, a lost net or a doubled
                                                       array does not
=============================  ======================  ==========================================

rho is ota_se's transconductance over k times ota_do's, both fed from one bias cell. Its
two rows stand out of reach after three recorded attempts (doc/design_review.rst, T-1 to
T-3), each record in reports/tracking.

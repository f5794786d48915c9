Central cells of flf3
=====================

1. Overview
-----------

The third-order filter flf3 is built from three cells. The integrators are ota_do, a
symmetrical OTA with two outputs. OTA_in and OTA_0, the two OTAs whose input sits away
from VCM at DC, are ota_se, a single-output OTA with a degenerated split tail. The
capacitors C0, C1 and C2 are one array, mim_cc. Their sizes stand under [cells] and
[caps] of errflf/sizing/sizes.toml, which ``errflf size`` writes, and netlist, testbench
and layout all read them there. The figures of the last sign-off are in reports/cells.md.
The layout is described in doc/layout.rst.

2. ota_se and ota_do
--------------------

2.1 Circuit
~~~~~~~~~~~

Both OTAs take a single-ended input. An NMOS pair has IN on M1 and VCM on M2, with PMOS
diode loads P1 and P2. Po mirrors P1 and sources the current of M1 into the output. Pm
mirrors P2 into the NMOS mirror Nm and No, which sinks the current of M2. So the output
current is +gm (IN - VCM). ota_do adds the opposite branches for OUTN. Po2 mirrors P2,
Pm2 mirrors P1 into Nm2 and No2, and OUTN receives -gm (IN - VCM).

ota_se splits the tail into two mirrors, one under each side of the pair, and puts a
res_xhigh_po resistor Rs between the two sources. Its transconductance is
Gm = 1 / (1/gm1 + Rs/2).

The ports are given in the table below, in subcircuit order.

==========  =========  ==============================================================
Port        Cell       Function
==========  =========  ==============================================================
IN          both       signal input
VCM         both       reference input, the filter's common mode
OUT         ota_se     output, +Gm (IN - VCM)
OUTP        ota_do     output, +gm (IN - VCM)
OUTN        ota_do     output, -gm (IN - VCM)
IBIAS       both       bias current into a diode, mirrored 1 : 2 into the tail
EN          both       enable, active high
VDD, VSS    both       1.8 V supply and ground
==========  =========  ==============================================================

2.2 Power-down
~~~~~~~~~~~~~~

With EN low, S1 and S2 pull d1 and d2 to VDD, which turns off every PMOS load and
mirror. S3 and S4 pull the NMOS mirror gates to VSS, and S5 pulls the tail mirror gate
to VSS, which opens the tail. An inverter inside the cell makes the inverted enable.

2.3 First-cut sizing
~~~~~~~~~~~~~~~~~~~~

The first cut is a calculation in the EKV model. It stands until the gm/ID tables of
errflf.gmid replace it. The design transconductance is gm = 2 pi f0 C1 with f0 = 0.95 MHz
and C1 = 3 pF. The input pair of ota_do runs at an inversion coefficient of 2 so that the
THD at -40 C stays below -40 dB. The steps are given in the table below, with
n = 1.3, UT = 25.9 mV and mu Cox = 390 uA/V2.

====================================  ==============================================  ==================
Quantity                              Formula                                         Value
====================================  ==============================================  ==================
gm per OTA                            2 pi f0 C1                                      17.9 uS
gm/ID of the ota_do pair at IC = 2    2 / (n UT (1 + sqrt(1 + 4 IC)))                 14.9 /V
drain current per side                gm / (gm/ID)                                    1.20 uA
specific current per square           2 n mu Cox UT^2                                 0.68 uA
W/L per side                          ID / (IC x specific current)                    0.88
drawn pair, per side                  two fingers, L = 2 um for matching              2 x 0.8/2 um
output conductance allowed            gm / 100                                        0.18 uS
output PMOS 2/2 um at 1.3 uA          gds                                             about 17 nS
output NMOS 1/4 um at 1.3 uA          gds                                             about 42 nS
====================================  ==============================================  ==================

At the hand figure of 1.2 uA per side, the schematic of ota_do gives 16.73 uS. The first
cut therefore feeds 1.3 uA into IBIAS, which gives 17.65 uS. Both runs are the op_do
testbench on cells/ota_do.spice at tt and 27 C with signoff's model set. With a PMOS
VGS magnitude of about 1.1 V at 1.3 uA, d1 and d2 sit near 0.65 V and the tail near 0.2 V at
VCM = 0.9 V. The 2/2 um tail mirror keeps its VDS,sat near 0.1 V.

2.4 Linear range of ota_se
~~~~~~~~~~~~~~~~~~~~~~~~~~

OTA_in and OTA_0 hold IN - VCM across their pairs at DC, up to 100 mV. An undegenerated
pair at gm/ID 14 loses about a third of its gm there (ota_do in reports/cells.md,
section 6), and the cut-off falls with it. ota_se is sized to
keep 0.95 of its gm, as the table below gives.

====================================  ==============================================
Choice                                Reason
====================================  ==============================================
3.2 uA per side (1.6 uA into IBIAS)   100 mV across the OTA drives gm x 0.1 V = 1.8 uA
                                      out, about a quarter of the bias of each side
Rs 0.35 x 9 um res_xhigh_po           66.1 kOhm at tt, so Rs/2 is 33 kOhm
M1, M2 two 4/1 um fingers per side    1/gm1 about 23 kOhm, from Gm = 17.7 uS at tt
PMOS loads and mirrors 4/2 um         gm at +100 mV falls less than with 2/2 um
====================================  ==============================================

With 2/2 um loads, gm at VCM + 100 mV falls to 0.968 of its value at VCM against 0.981
with 4/2 um (op_se testbench, schematic, tt, 27 C). The price of the linear range is
current, about 12 uA per ota_se against 5 uA for an undegenerated cell.

Rs sets about 60 % of 1/Gm, and the bias trim does not reach it. The tracking rule between
ota_se and ota_do over the trim range is therefore still open, and so is the supply
current at the trimmed hot corner (doc/design_review.rst).

3. mim_cc
---------

3.1 Array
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

3.2 Unit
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

3.3 Wiring and extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

The extracted ratio error is about (w0/8 - w2/2) / Cu for C0/C2 and (w1/4 - w2/2) / Cu
for C1/C2, where w is each net's wiring capacitance and Cu the unit. The routes are
therefore laid out for equal wiring per unit, not for the least wiring in all. Magic's
extraction also puts about 33 fF between the top and bottom plate of every unit, the
same in each, which leaves the ratios alone and raises the extracted values by 4.4 %.

4. Cell targets
---------------

No locked limits file covers the central cells, so signoff/cells.toml holds targets of
the project's own. Their basis is given in the table below.

=============================  ====================  ==========================================
Row                            Target                Basis
=============================  ====================  ==========================================
gm of each OTA                 14.33 to 21.49 uS     17.9 uS +/-20 %, the rest of the cut-off
                                                     window is left to the trim and R/C corners
gm/gout at each output         100 or more           finite integrator gain moves the poles by
                                                     about gout/gm, under 1 %
ota_do outputs apart           5 % or less           the FLF coefficients stay within 5 %
ota_se gm at VCM +/- 100 mV    0.95 or more          OTA_in and OTA_0 hold IN - VCM at DC
ota_se idd                     14 uA or less         4 branches of 3.2 uA with 10 % margin
ota_do idd                     9.5 uA or less        5 branches, 7.8 uA, with 22 % margin
idd with EN low, each OTA      0.05 uA or less       five OTAs use a tenth of the block's 0.5 uA
C0/C2, C1/C2                   4 and 2 within 1 %    the FLF coefficients are these ratios
C0, C1, C2                     6, 3, 1.5 pF +/-20 %  kit corners, plate parasitic and wiring
                                                     stay inside, a lost net or a doubled
                                                     array does not
=============================  ====================  ==========================================

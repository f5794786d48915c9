Synthesis
=========

1. Overview
-----------

errflf.synthesis turns a target response into a graph of single-ended-input OTAs and
grounded capacitors in one of the two follow-the-leader-feedback structures of *New
High-Order Filter Structures Using Only Single-Ended-Input OTAs and Grounded
Capacitors* (Chang, Al-Hashimi, Sun, Ross). Each OTA has one input at a node and its
other input at VCM, which is an AC ground. The graph is proved twice. sympy derives
V(node)/V(in) of every node by nodal analysis in exact rationals and requires it to equal
the target. ngspice then runs the graph as ideal VCCS and capacitors and compares it with
the target in magnitude and phase. Ideal elements belong to this check only.

2. Targets
----------

2.1 Prototypes
~~~~~~~~~~~~~~

errflf.synthesis.prototypes gives low-pass prototypes of order 1 to 8 from scipy, with a
monic denominator. The table below gives the normalisation of each kind.

=============  ===============================================  ================
Kind           At 1 rad/s                                       Parameter
=============  ===============================================  ================
butterworth    3.01 dB down, the pole radius                    none
chebyshev1     the end of the ripple band                       ripple_db
bessel         unit group delay at DC, so a_0 = a_1             none
=============  ===============================================  ================

2.2 Coefficients
~~~~~~~~~~~~~~~~

A polynomial in s is held in ascending powers, a_0 first. It is built only with its
order named, ``Polynomial(ascending=...)`` or ``Polynomial(descending=...)``, because a
bare array such as 1, 2.613, 3.414 reads two ways. Every coefficient is kept as the exact
fraction of the number given, so that the element values and the identity are exact.

2.3 Refused targets
~~~~~~~~~~~~~~~~~~~

A target is refused, and nothing is written, in the cases below. The message names the
problem.

* order 0, or an order above 8 for a prototype
* a denominator root on the imaginary axis or in the right half-plane
* a numerator of higher degree than the denominator, or a zero numerator
* a coefficient that is NaN, infinite or not a number
* a zero a_n
* a coefficient array given without its order
* a spec file with a missing, unknown or misspelt key or section

A negative a_n is not refused. Numerator and denominator are both negated.

3. Structures
-------------

3.1 Multi-output structure
~~~~~~~~~~~~~~~~~~~~~~~~~~

The multi-output structure of the paper's Section II, Fig. 1, has nodes V_0 to V_n. Node
V_i carries a_i s^i / D(s), so V_0 is the low-pass tap and V_n the high-pass tap. The
n + 2 OTAs are given in the table below, with every current into V_n multiplied by the
summing scale k, which is 1 unless a sizing sets it.

================  =======  =====================================  ===============  ============
OTA               Input    Output currents                        gm, equal gm     gm, equal C
================  =======  =====================================  ===============  ============
OTA_in            IN       +k IN into V_n                         k                k
OTA_0             V_0      -k V_0 into V_n                        k                k
OTA_i, i = 1..n   V_i      +gm V_i into V_(i-1), -k V_i into V_n  1                g_a(i-1)
================  =======  =====================================  ===============  ============

C_i loads V_i for i = 0 to n-1, and V_n has no capacitor. OTA_n's second output is V_n's
own load. Under equal gm, C_i = a_(i+1) / a_i. Under equal C, every C_i is 1, the
integrator OTA_i has g_a(i-1) = a_(i-1) / a_i of eq. 15, and its second output has the
mirror ratio k / g_a(i-1), so that it still sinks k V_i. KCL at V_n is eq. 8 and each
capacitor node is eq. 7.

3.2 Universal structure
~~~~~~~~~~~~~~~~~~~~~~~

The universal structure of the paper's Section III, Fig. 2, keeps the core of Fig. 1 with
unit capacitors and takes its output at V_n. The 2n + 2 OTAs are given in the table below.

================  =======  ===================================  ===========================
OTA               Input    Outputs                              gm
================  =======  ===================================  ===========================
OTA_a0            V_0      -g_a0 into V_n                       a_0 / a_1
OTA_ai, i = 1..n  V_i      +g_ai into V_(i-1), -g_ai into V_n   a_i / a_(i+1), g_an = a_n
OTA_bj, j < n     -IN      +g_bj into V_(n-1-j)                 eq. 17
OTA_bn            IN       +g_bn into V_n                       b_n
================  =======  ===================================  ===========================

The OTAs g_bj with j below n take IN on their inverting input. The sympy identity chose
this polarity, with which the triangular system of eq. 17 holds as printed. A negative
g_b is drawn as a positive gm with the inputs of its OTA swapped, and an OTA whose g_b is
zero is left out. The graph builder refuses a negative or zero gm.

4. Element values
-----------------

Element values are normalised to a prototype at 1 rad/s. A target file scales them with
f0 and a unit capacitance. A normalised capacitance c is c times the unit capacitance,
and a normalised transconductance g is g times 2 pi f0 times the unit capacitance.

5. Target files
---------------

``errflf synth SPEC.toml`` reads the [target] section of a spec file, prints the element
table and writes the ideal deck into build/synth/NAME/. ``errflf design`` runs it first.
The keys are given in the table below.

====================================  ============  ===========================================
Key                                   Needed for    Meaning
====================================  ============  ===========================================
kind                                  every target  butterworth, chebyshev1, bessel or custom
order                                 a prototype   1 to 8
ripple_db                             chebyshev1    pass-band ripple in dB
numerator_ascending or _descending    custom        numerator coefficients in the order named
denominator_ascending or _descending  custom        denominator coefficients in the order named
structure                             every target  multi-output or universal
design                                multi-output  equal-gm or equal-c
taps                                  multi-output  tap name = node index
f0_mhz                                every target  the frequency of 1 rad/s of the prototype
c_unit_pf                             every target  the unit capacitance
====================================  ============  ===========================================

specs/flf3.toml holds the first target, a third-order Butterworth low-pass filter in the
multi-output structure with equal gm, f0 of 1.03 MHz and a unit capacitance of 3 pF. Its
taps are LP at V_0, BP at V_1 and HP at V_3. A job takes the name of its spec file, so
flf3.toml prints as flf3 and writes into build/synth/flf3/.

6. Checks
---------

6.1 Identity
~~~~~~~~~~~~

errflf.synthesis.identity writes KCL at every node of the graph with V(in) = 1, in exact
rationals, and solves it for V(node) in sympy. The difference from the target at every
node with a target must cancel to zero. A graph whose matrix is singular, such as one
with a floating node, is refused.

6.2 Ideal AC
~~~~~~~~~~~~

errflf.synthesis.ideal writes the graph as a deck with one VCCS for each OTA output and
one capacitor for each capacitor, and runs it in batch ngspice through spicelib, in its
own run folder with one thread. The standard sweep runs from 0.01 f0 to 100 f0 at 20
points a decade. The check divides the simulated V(node)/V(in) by the target at every
point and takes the worst error in magnitude and in phase. The limits are given in the
table below.

========================================  =============
Figure                                    Limit
========================================  =============
worst magnitude error                     1e-3 dB
worst phase error                         1e-2 degrees
points compared, at least                 50
floor below which a point is left out     -180 dB
========================================  =============

A point is left out only where both responses lie below the floor. There the absolute
error of the ngspice solution, about 1e-14 V, is no longer small against the response.
The capacitor nodes need no shunt resistor, because every node is driven by a VCCS and a
nonzero a_0 makes the DC matrix regular. A warning or an error in the ngspice log fails
the run, since ngspice falls back to a transient operating point on a singular matrix
and still writes its raw file.

6.3 Published checks
~~~~~~~~~~~~~~~~~~~~

The paper's third-order Butterworth examples are built as the multi-output structure
with equal gm. The pole frequency is f0 = g / (2 pi C1). The check reads the LP tap of
the ideal AC at -10 log10(2) dB on a linear sweep from 0.98 f0 to 1.02 f0 in steps of
1e-4 f0, and requires the reading within 0.5 kHz of f0. A reading at -3.000 dB lies
below the pole frequency by the factor (10^0.3 - 1)^(1/6), 0.99921, so it is not used.

7. Results
----------

Run S1 is ``python3 -m pytest -q -s -k "published_f0 or 3db" tests/test_ideal.py`` at
commit 4670ac5. Run S2 is ``errflf synth specs/flf3.toml`` at the same commit. The
published examples and flf3 have the element values in the table below. Every OTA output
of each has the gm given. Run S2 read flf3 at its first centre of 0.95 MHz. At the
present f0 of 1.03 MHz every OTA of the same table has 19.42 uS.

======================  ==========  ==========  ==========  ==========  ===========
Filter                  gm (uS)     C0 (pF)     C1 (pF)     C2 (pF)     f0 (kHz)
======================  ==========  ==========  ==========  ==========  ===========
paper, first example    56          18          9           4.5         990.297
paper, second example   62.8        10          5           2.5         1998.986
flf3                    17.91       6           3           1.5         950
======================  ==========  ==========  ==========  ==========  ===========

The readings of run S1 are given in the table below.

======================  ===============  =========================  ===================
Filter                  f0, formula      at -10 log10(2) dB         at -3.000 dB
======================  ===============  =========================  ===================
paper, first example    990 297 Hz       990 297 Hz
paper, second example   1 998 986 Hz     1 998 986 Hz               1 997 405 Hz
======================  ===============  =========================  ===================

The -3.000 dB reading misses f0 by 1.58 kHz against the 0.5 kHz allowed. In run S2 the
ideal AC of flf3 differs from its target by at most 2.6e-11 dB and 1.5e-9 degrees over
its four nodes.

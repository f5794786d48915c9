Guard-ring rule check
=====================

1. Design
---------

errflf.layout.rules checks the guard rings of a cell on its GDS. It reads the GDS with
KLayout and flattens the cell through every instance, mirrored ones included. It finds
every MOS gate and every tap ring in the drawing, checks each ring's shape, contacts
and tie to its rail, and checks that every gate lies inside a ring of the right kind.
It then compares the rings found with those that the cell's layout writer declares in
build/layout/CELL.rings.json.

The check reads the drawing only. The writer's declaration is compared with the
drawing, but it never stands in for it, so a ring that is neither drawn nor declared
still leaves its gates outside every ring.

The check runs under the Python named by PYTHON_EXE, which must hold the klayout
module. The project's own Python need not have it.

2. Layers
---------

The check reads the sky130 GDS layers in the table below, as Magic writes them.

=========  =========  ==========================================================
Layer      GDS        Read as
=========  =========  ==========================================================
nwell      64/20      n-well
diff       65/20      diffusion of the transistors
tap        65/44      tap diffusion of the rings
poly       66/20      gate poly
licon      66/44      contact from tap to li1
li1        67/20      local interconnect
mcon       67/44      contact from li1 to metal1
met1-met5  68-72/20   metals
via1-via4  68-71/44   vias between the metals
nsdm       93/44      n+ implant
psdm       94/20      p+ implant
labels     67-72/5    text labels on li1 and met1 to met5
=========  =========  ==========================================================

3. Gates and rings
------------------

3.1 Gates
~~~~~~~~~

A gate is a connected area of poly over diff. A gate outside every n-well is an NMOS
gate and a gate inside one n-well is a PMOS gate. A gate across the edge of an n-well
fails.

A ring encloses a gate when the gate lies wholly inside the ring's inner edge. An
NMOS gate needs a p+ ring around it. A PMOS gate needs an n+ ring around it that lies
inside the n-well of the gate.

3.2 Rings
~~~~~~~~~

Every connected area of tap is a ring. Its kind follows from its implant. A ring wholly
under psdm is a p+ ring, and a ring wholly under nsdm is an n+ ring. A p+ ring must lie
off every n-well, and an n+ ring wholly inside one.

A ring must be one closed loop, a tap area with one opening. It must also be a
rectangular frame of one width, as the guard_ring proc of errflf.layout.magic draws
it. Its box is its outer edge.

4. Contacts
-----------

4.1 Contacts counted
~~~~~~~~~~~~~~~~~~~~

A licon counts as a contact of the ring when it lies wholly on the ring's tap and
under li1. An mcon counts when it lies wholly on the ring's tap, over li1 and under
metal1. Each kind is counted and measured on its own.

4.2 Pitch
~~~~~~~~~

The pitch of a contact is its size plus its least spacing in the sky130 rules, as
the table below gives. Magic draws the contact arrays at this pitch.

=======  =========  ===============  ==========
Contact  Size (um)  Spacing (um)     Pitch (um)
=======  =========  ===============  ==========
licon    0.17       0.17             0.34
mcon     0.17       0.19             0.36
=======  =========  ===============  ==========

4.3 Gap
~~~~~~~

The gap is measured along the ring's centreline, the loop midway between its outer
and inner edges. Each contact on a side covers the centreline along its own length.
A contact whose centre lies in a corner square, the square of the ring's width where
two sides meet, covers the centreline across the whole square. The gap is the longest
stretch of centreline that no contact covers, round the whole loop. A ring fails where
the gap of either kind of contact is wider than its pitch.

Contacts at the least spacing thus leave a gap of that spacing and pass. One missing
contact leaves a gap of a pitch plus a spacing and fails, on a side or in a corner.

The corner squares are treated apart because Magic fills each corner square with its
own contact and each side with its own array. The first contact of a side may then
lie up to 0.43 um from the contact of the corner, which is more than a pitch, while
the ring is contacted all round.

5. Rail tie
-----------

A ring's net starts at the metal1 over its mcon contacts. It grows through every
contact and via that overlaps a conductor of the net, as the table below gives, until
it grows no further.

=========  =========  ==========
Lower      Cut        Upper
=========  =========  ==========
tap        licon      li1
li1        mcon       met1
met1       via1       met2
met2       via2       met3
met3       via3       met4
met4       via4       met5
=========  =========  ==========

The labels on the net's conductors are its names. A ring is tied when its declared
rail is one of them. Any other name on the net is a short.

6. Declaration
--------------

6.1 Format
~~~~~~~~~~

Each transistor cell's layout writer declares its rings in build/layout/CELL.rings.json.
A top cell declares every ring of its subcells in its own coordinates. The table below
gives the fields.

=========  ==================================================================
Field      Meaning
=========  ==================================================================
cell       name of the cell in the GDS
rings      list of the rings, each with the four fields below
kind       p for a p+ ring in the substrate, n for an n+ ring in an n-well
rail       name of the label that the ring must reach
box        outer edges x1, y1, x2, y2 in um, in the cell's coordinates
width      ring width in um
=========  ==================================================================

A declared ring matches the ring drawn whose box lies within 0.01 um of its box. Its
kind, rail and width must then agree, the width within the same tolerance.

6.2 Cells without transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cell without MOS gates needs no declaration, and mim_cc has none. Without a
declaration the check passes only a cell that holds no gate and no ring. A cell with
gates and no declaration fails.

A cell of resistors alone may still draw a guard ring, as zeros does. Its declaration
then holds ``"mos": false``, and its rings are checked as any other cell's. A gate in
such a cell fails it. A declaration without ``mos`` declares a cell with gates.

7. Failures
-----------

The check fails a cell on any of the findings in the table below. Each is reported on
the line of its ring or gate.

======================================  ==========================================
Finding                                 Reported as
======================================  ==========================================
gate inside no ring of its kind         ``outside every p+ ring``, or ``outside
                                        every n+ ring in its n-well``
gate across an n-well edge              ``across an n-well edge``
tap area without exactly one opening    ``not one closed loop``
closed ring of another shape            ``not a rectangular frame of one width``
tap under neither implant alone         ``tap under neither psdm nor nsdm alone``
p+ ring touching an n-well              ``p+ ring over an n-well``
n+ ring not inside an n-well            ``n+ ring outside an n-well``
gap wider than the pitch                ``licon gap G over its P pitch``, or the
                                        same for mcon
no metal1 over the ring's mcon          ``no metal1 contacted to the ring``
declared rail not on the ring's net     ``not tied to RAIL``
other label on the ring's net           ``shorted to NAME``
ring drawn, not declared                ``not declared``
ring declared, not drawn                ``declared, not drawn``
kind or width other than declared       ``declared KIND``, ``declared width W``
gates and no declaration                ``N MOS gates and no declaration of rings``
gates in a cell declared without them   ``N MOS gates in a cell declared without
                                        them``
======================================  ==========================================

8. Inputs that cannot be checked
--------------------------------

A check that cannot run fails with exit code 2 and one line that gives the reason.
The table below lists the cases.

======================================  ==========================================
Input                                   Reason given
======================================  ==========================================
GDS or declaration named and missing    ``is missing``
GDS that KLayout cannot read            ``is not a readable GDS``
declaration that is not JSON            ``is not JSON``
declaration field that does not parse   the field and what is wrong with it
cell of the declaration not in the GDS  ``holds no cell``
no declaration and several top cells    ``top cells and no declaration names one``
empty cell                              ``is empty``
rings declared, no gate in the GDS and  ``holds no MOS gate``
no ``"mos": false``
no klayout module                       ``the klayout module is missing``
======================================  ==========================================

When PYTHON_EXE is unset or names no executable, errflf.layout.rules.run raises
CheckError before any check starts, and ``errflf rules`` exits with code 2.

9. Output
---------

The check prints one line for each ring, with the cell, the kind, the box in um, the
names on the ring's net, the gates it encloses, the count and gap of each kind of
contact, and the verdict. A ring declared but not drawn and each failing gate take a
line of their own. The last line gives the counts of rings and gates and the verdict
of the cell. An example follows. ::

    vcm        p  (0.000, 0.000, 4.990, 5.830)             vss   gates   3  licon   52 gap 0.190  mcon   50 gap 0.190  pass
    vcm        p  (0.000, 6.130, 5.800, 43.290)            vss   gates   0  licon  240 gap 0.215  mcon  230 gap 0.190  pass
    vcm        n  (0.000, 43.890, 3.960, 48.845)           vdd   gates   2  licon   42 gap 0.170  mcon   40 gap 0.190  pass
    vcm: 3 rings, 5 gates, pass

The exit codes are given in the table below.

====  ==========================================
Code  Meaning
====  ==========================================
0     every ring and gate passes
1     at least one finding of section 7
2     the check cannot run, section 8
====  ==========================================

10. Commands
------------

``errflf layout`` ends with one Magic run that writes build/layout/CELL.gds beside each
CELL.mag it built, from build/layout/gds.tcl. The commands below then run the check.

.. list-table::
   :header-rows: 1

   * - Command
     - Checks
   * - ``$PYTHON_EXE -m errflf.layout.rules CELL.gds CELL.rings.json``
     - one cell against its declaration
   * - ``$PYTHON_EXE -m errflf.layout.rules CELL.gds``
     - one cell without a declaration
   * - ``python3 -m errflf.cli rules [CELL ...]``
     - each built cell, with its declaration where one exists

``make test`` runs ``errflf rules`` on every built cell after ``make layout``, before
pytest.

11. Tests
---------

tests/test_rules.py draws small cases around one transistor and writes their GDS with
klayout under PYTHON_EXE into a temporary folder once a session, since no GDS is
committed. Their ring declarations stand in tests/cases/rules, and a test checks that
they are current. ``PYTHONPATH=. python3 tests/test_rules.py`` writes them again. The
table below gives the cases and their verdicts.

==============  ======================================================  =========
Case            Drawing                                                 Verdict
==============  ======================================================  =========
closed          closed, contacted p+ ring around one NMOS gate          pass
gap_over        licon gap 0.005 um wider than the pitch                 fail
gap_under       licon gap 0.005 um narrower than the pitch              pass
contact_gone    one mcon missing on a side                              fail
corner_gone     the licon of one corner missing                         fail
corner_lead     a side's first licon as far from the corner as Magic    pass
                draws it
gate_outside    a second NMOS gate outside the ring                     fail
ring_gone       ring removed from the drawing and the declaration       fail
untied          no via1 from the ring to its rail                       fail
open            a slot across the top side of the ring                  fail
undrawn         a second ring declared and not drawn                    fail
wrong_rail      p+ ring declared on vdd                                 fail
shorted         a second label on the ring's rail                       fail
pmos            n+ ring in an n-well around one PMOS gate               pass
pmos_well       n+ ring outside the n-well of its PMOS gate             fail
mirrored        two instances of closed, one mirrored upside down       pass
mirror_missed   the mirrored instance declared at its unmirrored box    fail
no_mos          metal3 only, no declaration                             pass
undeclared      closed without its declaration                          fail
no_gates        a declared ring and no gate                             no check
resistors       a ring and no gate, declared without MOS gates          pass
resistors_open  the same with a slot across the ring                    fail
mos_undeclared  closed, declared without MOS gates                      fail
==============  ======================================================  =========

Further tests give the check a missing or garbled GDS, a missing or garbled
declaration, no PYTHON_EXE and a Python without klayout, and each fails. The last test
runs the check on every built cell and fails unless each passes.

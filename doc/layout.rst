Layout
======

errflf draws the layouts of ota_se, ota_do, bias, vcm, precharge and mim_cc, and of
the block flf3 that places them, as Tcl scripts for Magic.
Python in errflf.layout computes every coordinate, and Magic in batch mode draws
the cell. Every device comes from one of Magic's sky130 device generators, and no
cell of the PDK is copied.

.. contents::
   :local:

1. Devices
----------

errflf uses four of Magic's sky130 generators, as the table below lists.

.. list-table::
   :header-rows: 1

   * - Generator
     - Draws
   * - sky130_fd_pr__nfet_01v8
     - nfet fingers
   * - sky130_fd_pr__nfet_01v8_lvt
     - the input pairs, the bias core and the precharge switches
   * - sky130_fd_pr__pfet_01v8
     - pfet fingers
   * - sky130_fd_pr__res_xhigh_po_0p35
     - the VCM and precharge dividers
   * - sky130_fd_pr__res_xhigh_po_1p41
     - the trim ladders of bias and ota_se
   * - sky130_fd_pr__cap_mim_m3_1
     - the MiM units of mim_cc

1.1 Fingers
~~~~~~~~~~~

Every transistor finger is one generated device with one gate stripe. Its gate
contact lies on the top only, so the gate is reached from above and the source
and drain from below. The row router then never needs two nets on one metal in
one place.

The generator draws metal1 over a contact only where the contact is long enough
for an mcon. errflf therefore asks the generator for no vias and lands every
terminal itself, from the local interconnect over the contact, outside the device.

The table below gives the generator parameters of a finger besides w and l.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - nf, m
     - 1
     - one stripe, one device
   * - guard
     - 0
     - no guard ring of the generator's own
   * - topc, botc
     - 1, 0
     - gate contact on the top only
   * - full_metal
     - 0
     - no full-length metal over the contacts
   * - viasrc, viadrn, viagate
     - 0
     - no vias on source, drain or gate

A resistor is one straight body with a contact at each end. Its parameters
besides w and l are m = 1, nx = 1, guard = 0, full_metal = 0 and vias = 0.

1.2 Terminals read back
~~~~~~~~~~~~~~~~~~~~~~~

errflf reads the generated cells back instead of assuming their drawing. It
writes build/layout/devices.tcl, which generates each variant (generator, w and l)
once and prints the name that Magic gave its cell. It then reads the rectangles
of each cell's .mag file and finds the terminals relative to the lower-left
corner of the cell's bounding box. The table below lists them.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Transistor
     - Resistor
   * - left
     - diffusion contact left of the channel
     - contact of the bottom end
   * - right
     - diffusion contact right of the channel
     - none
   * - gate
     - poly contact above the channel
     - contact of the top end
   * - channel
     - the nmos or pmos area
     - the xpolyres body

A transistor cell is refused unless it holds one channel, one diffusion contact
on either side of it and one poly contact above it. A resistor cell is refused
unless it holds one body and two end contacts.

The .mag reader takes every rectangle of every layer section in microns. A
lambda is 10 nm unless the file sets magscale. The checkpaint, properties and
labels sections are skipped. A file without the magic header line, a rectangle
outside a section or a garbled number is refused.

2. Transistor rows and their routing
------------------------------------

2.1 Rows
~~~~~~~~

The layout of ota_se, ota_do, bias, vcm and precharge is a stack of rows of
fingers, each inside its own guard ring. An nfet or resistor row lies in a p+
ring tied to VSS. A pfet row lies in an n-well, in an n+ ring tied to VDD. One
builder, errflf.layout.cell, draws all five from their device lists.

Each cell names its rows as bands. A band holds groups from left to right, and it
may fold into several rows of near-equal width. A fold cuts only within a group
that is not matched, so a matched group stays whole in one row with its dummies.
Among the cuts that give the same widest row, the builder takes the fewest that
part two resistors joined in place (section 2.5), since such a cut costs the net
two tracks and a spine.

Within a row the fingers stand in groups. A group holds fingers of one variant
at one pitch and is drawn by one call of the pair proc. A group that mixes device
sizes is refused. The table below gives the rows of each cell from bottom to top,
with their groups from left to right.

.. list-table::
   :header-rows: 1

   * - Cell
     - Rows
   * - ota_se
     - nfet (tail, pair, trim, nmirror, nswitch), the ladder folded into two
       rows, pfet (pmirror, pswitch)
   * - ota_do
     - nfet (tail, pair, nswitch), nmirror, pfet (pmirror, pswitch)
   * - bias
     - core, nfet (line, trim, startup, nswitch), ladder, pfet (pmirror, pullup,
       pswitch)
   * - vcm
     - nfet (nswitch), ladder, pfet (pswitch)
   * - precharge
     - nfet (switch, pulldown, nlogic) folded into two rows, ladder, pfet
       (pullup, plogic)

The widest matched group sets the width of a cell. ota_do's nmirror row sets the
width of both OTAs, and ota_se's ladder folds to it. The bias core takes a row of
its own. precharge folds its nfet row to stay near the height of vcm, which stands
beside it in flf3. Its pfet row stays whole, since the spines of fourteen nets do
not fit over a folded one.

Each row stacks from bottom to top as follows. Above the lower side of the guard
ring lies a channel of horizontal metal2 tracks for the source and drain nets of
the row. Above the channel lie the mcon landings of the sources and drains, then
the fingers, then the landings of the gates, and then a second channel for the
gate nets. The upper side of the guard ring closes the row.

A net's span on a channel reaches from its outermost terminals to its spine.
Nets whose spans lie apart share a track, which the left-edge rule of channel
routing assigns. A channel therefore has as many tracks as the most spans that
overlap at one place.

The rows lie one above the other with their left edges aligned. Two rings of one
kind stand one row gap apart. A pfet row and an nfet row stand a further n-well
margin apart, which keeps the p+ ring clear of the n-well. The n-wells of two
neighbouring pfet rows overlap and merge.

The table below gives the dimensions of a row.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Value (um)
   * - guard ring width
     - 0.6
   * - ring inner edge to the first finger, past the 0.48 um that a poly
       resistor keeps from diffusion
     - 0.5
   * - ring inner edge to the centre of the first track
     - 0.3
   * - metal2 track height
     - 0.32
   * - metal2 track pitch
     - 0.46
   * - gap between two nets on one track
     - 0.3
   * - device edge to the centre of its mcon landing
     - 0.3
   * - landings to the nearest track, centre to centre
     - 0.3
   * - gap between fingers of a group, added to the finger width for the pitch,
       for transistors and resistors alike
     - 0.3
   * - gap between groups
     - 0.8
   * - gap between the outer edges of two rings
     - 0.3
   * - n-well beyond the n+ ring on every side, and the further gap between
       rings of two kinds
     - 0.3
   * - metal1 stub width, as wide as a via1
     - 0.26
   * - metal3 spine width
     - 0.4
   * - metal3 spine pitch
     - 0.7
   * - spine beyond the centre of its outermost via2
     - 0.2
   * - top edge to any metal3 but a port's spine
     - 1.0

2.2 Terminal routes
~~~~~~~~~~~~~~~~~~~

Every terminal reaches its track the same way. A local-interconnect stub runs
from the contact to an mcon landing outside the device. A vertical metal1 stub
runs from the landing to the track of its net, with a via1 on that track only.
Sources and drains go down to the lower channel and gates up to the upper one.
Vertical metal1 and horizontal metal2 therefore never meet another net.

The metal1 stub reaches 0.06 um past the mcon and 0.03 um past the via1. A track
reaches 0.3 um past the centre of its outermost via.

2.3 Spines
~~~~~~~~~~

A net with tracks in more than one row or channel gets a vertical metal3 spine,
and so does every port. The rows use no metal3, so the spines stand over them on
a grid of the spine pitch. Each spine takes the free place of the grid nearest the
median of its tracks' ends, which keeps its tracks short. Its tracks run on to it,
and a via2 joins each of them to it. A via2 lies only on the spine of its own net,
so a spine crosses the tracks of other nets without touching them. The track and
the spine enclose the via2, so it carries no pads. A net that is no port and has
one track only keeps that track inside its row.

Each ring is tied to its rail by a via1 on the ring's lower side under the rail's
spine. Where the spine lies beyond the ring, the via1 sits at the ring's nearer
end and a metal2 track runs from it to the spine.

Every port's spine runs up to the top edge of the cell, where the level above
drops its vias onto it. Every other spine ends at its outermost via2, and the top
edge stands at least the clearance of the table above it. Each port is a metal3
pin 0.4 um wide over the top 0.8 um of its spine, in the order of the netlist's
ports. The vdd port is marked as power and the vss port as ground.

2.4 Guard rings
~~~~~~~~~~~~~~~

A guard ring is a closed ring of tap diffusion, contacted all round, with local
interconnect and metal1 all round. Each layer is inset from both edges of the
ring so that the sky130 enclosures hold. The table below gives the insets.

.. list-table::
   :header-rows: 1

   * - Layer
     - Inset (um)
     - Enclosure it gives
   * - tap diffusion
     - 0
     -
   * - local interconnect
     - 0.04
     - li over licon 0.08 um
   * - metal1
     - 0.11
     - metal1 over mcon 0.06 um
   * - tap contact
     - 0.12
     - tap over licon 0.12 um
   * - mcon
     - 0.17
     -

The guard ring proc does not draw the n-well. The row router draws it for each
pfet row.

2.5 Interdigitation
~~~~~~~~~~~~~~~~~~~

Matched fingers in a group are interdigitated. A pattern is a string of letters,
one for each finger from left to right, with a dummy D at both ends. Where at most
one device has an odd number of fingers, the pattern is a palindrome, so every
device's centroid lies at the middle of the row and a linear gradient cancels.
ABBA is the pattern of two fingers each, and TBTTBT the pattern of a 1 to 2
mirror. With more odd counts the fingers of each device are spread as evenly as
the counts allow, and the device with more fingers leads where two positions tie.

The table below gives the pattern of each group.

.. list-table::
   :header-rows: 1

   * - Group
     - Pattern
   * - tail, pair, nmirror, pmirror, core, line
     - interdigitated between two dummies
   * - ladder
     - netlist order, each string turned up and down the row
   * - every other group
     - netlist order without dummies

A dummy has the size of the first device of its group, and all its terminals are
tied to the rail of its ring. A resistor is a finger as well. Its bottom end
routes down like a source or drain, and its top end routes up like a gate. Each
resistor after the first of a string is turned so that it meets its neighbour at
the same end, and a net that joins only those two ends is drawn in local
interconnect at their landings and takes no track.

The device lists come from errflf.netlist, which reads the sizes file as the
netlist does, so the layout and the schematic cannot drift apart.

3. The MiM array
----------------

mim_cc holds C0, C1 and C2 as 8, 4 and 2 equal MiM units in a common-centroid
array. A core of 5 by 3 units lies inside one ring of dummies, which makes an
array of 7 by 5 units. The placement below has row 0 on top. ::

    D  D  D  D  D  D  D
    D  C0 C1 C2 C0 C0 D
    D  C0 C1 D  C1 C0 D
    D  C0 C0 C2 C1 C0 D
    D  D  D  D  D  D  D

The core is point-symmetric about its centre unit, so the three centroids
coincide exactly. It was chosen over a 4 by 4 core because every net routes on
metal4 alone, without a crossing, and with about the same wiring per unit. Equal
wiring per unit matters because the extracted ratios include the wiring. The
routes are drawn for this core only, so other unit counts are refused.

3.1 Unit
~~~~~~~~

A unit is one sky130_fd_pr__cap_mim_m3_1 of w = l = 19.2 um. errflf generates it
once in build/layout/mim_cc_probe.tcl and reads its metal3, its top plate and its
via3 column back. The generator draws the via3 column on the unit's right, where
it lifts the bottom plate to metal4, so a top plate is reached from its left, top
or bottom only.

The unit pitch is 22.75 um across and 22.0 um up. It leaves one vertical metal4
track between a via3 column and the next top plate, and two horizontal tracks
between rows. The tracks are 0.5 um wide with 0.5 um between the two of a
channel.

3.2 Routes
~~~~~~~~~~

Every signal route runs on metal4. A route lands 1 um inside the left, top or
bottom edge of a top plate. A landing 8 um off the plate's centre, towards a
corner, keeps a stub short. The table below gives the route of each net.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
   * - c2
     - A spine from the top edge into the upper C2, on down beside the centre
       dummy into the lower C2.
   * - c1
     - From the top edge into the upper left pair, round the left and lower side
       of the lower C2 into the lower right pair.
   * - c0
     - Two spines in the channels left of the first and the last core column,
       joined by a track under the core's bottom row, out at the bottom edge.

A dummy's top plate is tied across to its own via3 column, so that both of its
plates sit on VSS.

3.3 Metal3 plane
~~~~~~~~~~~~~~~~

The bottom plates join one metal3 plane on VSS over the gaps of the array. The
plane is cut from under the signal tracks, as a track over the plane has about
twice the capacitance. Where a cut would strand a bottom plate, gaps are filled
again until every bottom plate reaches VSS. Gaps under c0 alone are filled first,
because c0's wiring weighs least per unit.

The plane is drawn on a grid of units and gaps. A gap reaches 0.05 um into the
units beside it, and a crossing of two gaps only abuts the gaps round it, so no
corner juts out. A filled crossing that would touch a unit's corner alone is left
open. Magic and KLayout read such a point contact as a width and spacing error,
and as unrelated metal3 next to the MiM cap (capm.11).

3.4 Ports
~~~~~~~~~

Each port of mim_cc is a pin 1 um long at an edge of the array, as the table
below gives.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - c0
     - metal4
     - bottom edge, on the left c0 spine
   * - c1
     - metal4
     - top edge, on the c1 spine
   * - c2
     - metal4
     - top edge, on the c2 spine
   * - vss
     - metal3
     - left edge, in the gap between the two lower core rows

4. The Magic Tcl writer
-----------------------

4.1 Scripts
~~~~~~~~~~~

Every layout is one Tcl script that Magic runs in batch mode. ``make cells``
writes the scripts to build/layout, and ``make layout`` runs them. Coordinates
are in microns on Magic's 5 nm internal grid. The table below gives the order of
a script.

.. list-table::
   :header-rows: 1

   * - Part
     - Lines
   * - banner
     - the script's name and a note that errflf generated it
   * - set-up
     - ``drc off``, ``units microns``, ``snap internal``
   * - procs
     - one proc for each primitive
   * - cell
     - ``load CELL -force``
   * - drawing
     - calls of the procs with the coordinates that Python computed
   * - close
     - ``select top cell``, ``expand``, ``writeall force``, ``quit -noprompt``

The table below lists the procs.

.. list-table::
   :header-rows: 1

   * - Proc
     - Arguments
     - Draws
   * - rect
     - layer x1 y1 x2 y2
     - one box of paint
   * - devcell
     - gencell args
     - nothing, returns the cell of a variant and generates it on first use
   * - device
     - inst gencell x y args
     - one device with the lower-left corner of its bounding box at (x, y), and
       prints ``DEVICE inst gencell cell``
   * - pair
     - names pattern x0 y0 pitch cells
     - one device for each letter of pattern, left to right at one pitch, named
       by names, where cells maps each letter to its generator and parameters
   * - ring_strips
     - layer x1 y1 x2 y2 w d
     - the four sides of a ring of width w, each inset by d from both its edges
   * - guard_ring
     - kind x1 y1 x2 y2 w
     - a p+ ring for kind p or an n+ ring for kind n
   * - mim_unit
     - inst x y side
     - one MiM unit of w = l = side
   * - mim_array
     - names xs ys side
     - one MiM unit for each name, rows from the top, with the lower-left x of
       each column and the lower-left y of each row
   * - wire
     - layer x1 y1 x2 y2
     - one box of a route
   * - via
     - kind x1 y1 x2 y2
     - one contact box
   * - port_label
     - name layer x1 y1 x2 y2 index use
     - one box with a label, made a port of that index and use

Magic names a generated cell by a hash of its parameters, so a second call for
the same variant would make a cell that already exists. devcell therefore
generates each variant once and hands its cell to every instance.

4.2 What the writer refuses
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The writer checks every argument in Python and stops with LayoutError on a
garbled one. Magic would paint something else or nothing, without an error, for a
NaN, an unknown layer or a name with a space or a bracket. The table below lists
what is refused.

.. list-table::
   :header-rows: 1

   * - Argument
     - Refused when
   * - coordinate
     - not a number, not finite, beyond 10 000 um or off the 5 nm grid
   * - name
     - not a plain identifier, while a port name may end in an index [n]
   * - layer
     - not one that errflf paints
   * - via
     - not viali, via1 to via4, polycont or mimcapcontact
   * - generator
     - not one of the four in section 1
   * - generator parameter
     - not a finite number of zero or more
   * - box
     - empty or inverted
   * - guard ring
     - kind neither p nor n, or a width of zero or less or of half the box's
       smaller side or more
   * - MiM unit
     - side outside 2 to 30 um
   * - pair
     - a letter without a device, instance names not distinct or not one for
       each letter, or a pitch of zero or less
   * - MiM grid
     - a row without one name for each column, or not one row for each y
   * - port
     - a use other than signal, power or ground, or a port labelled twice

4.3 Running Magic
~~~~~~~~~~~~~~~~~

errflf runs ``magic -dnull -noconsole`` with the sky130A.magicrc of the PDK under
PDK_ROOT, in the layout folder, for at most 600 s. Magic exits 0 after most Tcl
errors, so errflf also searches its output for error lines and fails on any.

5. The flf3 block
-----------------

5.1 Floorplan
~~~~~~~~~~~~~

errflf.layout.flf3 reads the instances of cells/flf3.spice and the built subcells'
boxes and port labels from their .mag files before Magic runs. errflf.layout.floorplan
then places them. The instances fall into two rows and an array column, which the
table below names in signal order from left to right.

.. list-table::
   :header-rows: 1

   * - Place
     - Instances
   * - lower row
     - XOTA_in, XOTA_0, XOTA_1
   * - upper row
     - XOTA_2, XOTA_3, Xbias, Xvcm, Xprecharge, Xzeros
   * - array column, at the right
     - Xcaps

Every port of a subcell lies on its top edge, and the floorplanner refuses a subcell
with a port elsewhere. The lower row stands upright and the upper row is mirrored, so
that both face one routing channel between them. An upper cell whose drops would cross
a lower cell's drops of another net moves right in 0.1 um steps until they clear.

The floorplanner prints the block's box and every instance's place, and refuses a box
above 70,000 um2 with an error that names the box. errflf layout then stops before
Magic runs.

5.2 Routing
~~~~~~~~~~~

Each signal net has one metal1 track along the channel at a 0.7 um pitch. Each port
drops to its track on metal2 through via1 and via2 from its metal3 label. A pin
column at the left edge carries EN_BIAS, EN_FILT and TRIM[4:0] on metal2 verticals to
the bottom edge. An array column beside the array carries the array's three ports on
metal2 verticals, which reach the array around its top and bottom edges. The array's
plates stay inside the array.

5.3 Supply and pins
~~~~~~~~~~~~~~~~~~~

A 2 um ring of metal4 (VSS) under metal5 (VDD) encloses the block. A strap of each runs
along the channel and beside the array, and each subcell's supply port reaches its
strap on a metal3 stub. The table below gives the pins of the top cell, each labelled
on its metal.

.. list-table::
   :header-rows: 1

   * - Pins
     - Edge
     - Metal
   * - IN, LP, BP, HP
     - left
     - metal1
   * - EN_BIAS, EN_FILT, TRIM[4:0]
     - bottom
     - metal2
   * - VDD
     - ring
     - metal5
   * - VSS
     - ring
     - metal4

5.4 Guard rings
~~~~~~~~~~~~~~~

The block draws no ring of its own. build/layout/flf3.rings.json declares each
subcell's rings moved to its place, and the guard-ring rule check (Guard-ring rule
check, section 1) checks them on the block's GDS.


==========================
Layout of the mixer cells
==========================

The cells are drawn by the layout generator in layout/, which runs under
``klayout -zz`` and reads design/mixer.json (``make layout``, one GDS a cell
in build/gds/). The transconductor mixer_gm is drawn with its guard rings
without the router, and the extraction of the top cell that holds it is
given in the note Run time of the benches, section 1.2. This note covers the placement and the router, the
switch quad mixer_switch and the load pair mixer_load that are drawn with
them, and the top cell mixer that places and wires all of them. Each cell
has a module of its own (layout/mixer_gm.py, layout/mixer_switch.py,
layout/mixer_load.py and layout/mixer.py), and layout/cells.py lists them.
The kit's layers, grid, widths, spaces, cut sizes and enclosures that the
generator uses are given once in layout/kit.py, which the drawing
primitives, the router and the cell modules read, and a cell module holds
only its own design spaces. The own layout checks of section 7 keep a layer
table of their own, so that a wrong layer number in the generator is not
shared by its check.


1 Placement
===========

layout/placement.py places the units of a cell in rows from an order such
as "1234/4321" or "ABBA", one symbol a unit and one row between slashes.
Every row has the same length, and every symbol occurs the same number of
times, or the order is refused. Each row gets one dummy slot at each end.
All slots have one fixed pitch, and every instance is centred in its slot,
so a dummy of one finger sits at the centre of its slot too. A row can be
flipped at its x axis, which the switch quad uses to turn the gate bars of
its lower row outward.

A unit is named by its symbol and the letter of its occurrence (1a and 1b
for the two units of switch 1, pa and pb for the two if_p segments), and a
dummy by d, its row letter when there are several rows, and l or r (dal,
dbr, dl). These are the instance names of cells/mixer_switch.spice and
cells/mixer_load.spice without their prefix. The placement returns the box
of every finger (the gate over Activ of a MOS, the body of a resistor) by
unit name, and the centroid of a unit or of all units of a symbol as the
area-weighted mean of their finger centres. The array centre is the centre
of the box around the fingers of all units but the dummies.

tests/test_placement.py holds a small quad of 1 um units with two fingers
at a 1.5 um pitch and a 3 um row pitch against hand values. Every switch
of "1234/4321" has its centroid at the array centre (4.5 um, 2.5 um), and
the broken order "1234/1234" puts switch 1 at 2.25 um and switch 4 at
6.75 um, one and a half pitches off.


2 Router
========

layout/router.py routes on a square grid over adjacent metals of the kit,
Metal1 to Metal4 by default and up to Metal5 and TopMetal1 where a
cap_cmim plate is to be reached. The track widths and the pitch follow from
the kit's rules, as listed in the following table. A track must hold a
0.19 um via cut with 0.05 um of metal all round and, as a lone via pad,
the least area of its metal. The pitch holds a track beside a line wider
than the wide-line width, so that a wire of several merged tracks keeps
its space.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Metal
     - Track width (um)
     - Space kept (um)
     - Preferred direction
   * - Metal1
     - 0.30
     - 0.22 (M1.e)
     - vertical
   * - Metal2 to Metal5
     - 0.38
     - 0.24 (Mn.e)
     - horizontal on Metal2 and Metal4, vertical on Metal3 and Metal5
   * - TopMetal1
     - 1.64
     - 1.64 (TM1.b)
     - horizontal

The pitch is 0.62 um on Metal1 to Metal5. A TopMetal1 line spans several
tracks, and a TopVia1 gets a Metal5 pad of 0.62 um. A router built with
another width or pitch refuses a pitch that leaves less than the kit's
space between tracks.

Three kinds of drawing go through the router. ``path`` draws a net along
given grid points, a change of layer at one point being a via. ``route``
joins every pin of a net by an A* search, nearest pin first, at a cost of
one pitch a step, two against the preferred direction and three a via, and
gives up after 400000 nodes. A route can be held to some of the router's
layers, and the top cell keeps its searched wires on Metal1 to Metal4, or
Metal1 to Metal5 for the gate nets, whose pins include a capacitor plate.
``wire`` draws one rectangle anywhere, for the strips, straps and plates of
a cell. A wire of a net can be several tracks
wide (a span of 2 gives 1.00 um), for the nets that carry the pair current
or the RF.

Every shape is held against the metal already registered before it is
drawn. It must keep the kit's space to every other net, 0.24 um beside a
line wider than 0.39 um on Metal2 to Metal5 and 0.22 um beside one wider
than 0.3 um on Metal1, and must either touch its own net's metal or keep
the same space to it, because a narrower gap is a notch. The search treats
a node near its own net's metal as a notch only where the square of its
track would add metal, so a node inside a tab that already joins a head or
a plate stays free. ``path`` holds its nodes against the other nets only,
because its author gives the points and each of its wires is held against
the net's own metal by the same rule as every other shape. Every cut keeps
the via space to every other cut of its layer. Each breach stops the
generator with an error that names the net, the layer and the point. At
the end the router fails on a net whose pins are not joined by metal and
vias, and on any metal or via shape in the cell, the PCells included, that
was not registered with a net or as a blockage. tests/test_router.py holds
these cases on small generated areas, the spacing cases measured on the
drawn shapes: two parallel wires at 0.21 um on Metal2 are drawn, and a
pitch or a wire one 5 nm grid step closer is refused. So are a line one
step inside the wide-line space on Metal1 and on Metal2, the wide line
drawn first or second, and a cut one step inside the via space.


3 Switch quad
=============

mixer_switch holds the eight units and four dummies of
cells/mixer_switch.spice, each switch of 60 um in 6 fingers of 10 um at
L 0.13 um being two units of 3 fingers. The lower row holds switches 1, 2,
3 and 4 and the upper row 4, 3, 2 and 1, between dummies of one finger, in
slots of 4 tracks (2.48 um). The gate bars face outward, so the lower row
is flipped. A closed P+ substrate ring, 0.8 um wide with Metal1 and Metal2
over it, surrounds the quad at 0.6 um and carries vss. Each dummy has its
strips, its gate bar and the Metal1 between them joined in one plate, tied
to the ring side beside it.

In each unit, every source and drain strip is widened to 0.21 um on Metal1
and joined by Via1 to a Metal2 strap across the slot, the source strap on
the half of the row that faces the other row and the drain strap on the
outer half. The wiring of the nets is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Nets
     - Trunk
     - Unit to trunk
   * - src_p, src_n
     - Metal4, two tracks, between the rows (src_p on the upper pair of
       grid rows, src_n on the lower pair), out to the left edge
     - Metal3 stub of one track from the source strap, stitched to the
       strap by a Via2 at every grid row over it, Via3 at the trunk
   * - if_p, if_n
     - Metal4, two tracks, if_p beyond the upper gate trunks and if_n
       beyond the lower ones, out to the right edge
     - Metal3 line of two tracks a column, through both units of the
       column, whose drains share a net, stitched to both drain straps
   * - gate_p, gate_n
     - Metal2, one track a net beyond each row's gate bars, joined by the
       search to each other and to the ports over the left dummy slot
     - Metal1 from the gate bar to the trunk, Via1 at the trunk

Each switch's two units sit in mirrored columns of the two rows, so the
sum over both units of the wire from the strap centre to the port is the
same for every switch, and the generator checks it for each pair. It stops
with an error when the two switches of a pair differ by more than 1 nm or
reach their port over another layer sequence. For design/mixer.json the
generator finds a drain sum of 50.84 um and a source sum of 29.325 um for
all four switches, each over Metal2, Metal3 and Metal4. The two units of a
switch differ (12.47 um and 38.37 um on the drains of switch 1), because
each port sits at one end of its trunk. The ports are listed in the following
table, each labelled on its metal outside the ring.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Port
     - Metal
     - Place
   * - src_p, src_n
     - Metal4
     - left edge, at the middle of the cell
   * - if_p, if_n
     - Metal4
     - right edge, if_p at the top and if_n at the bottom
   * - gate_p, gate_n
     - Metal3
     - top edge, over the left dummy slot
   * - vss
     - Metal2
     - bottom side of the substrate ring

The cell is 21.46 um by 34.12 um, and the whole sign-off run of project
commit 899c52d, which sized the mixer to trial 546, reports 732.22 um2.


4 Load pair
===========

mixer_load holds the four rppd segments and two dummies of
cells/mixer_load.spice in one row, in the order if_p, if_n, if_n, if_p
between the dummies, in slots of 4 tracks (2.48 um), inside a closed
substrate ring on vss. Each segment is 1 um by 7.185 um, with its lower head
on a grid row. A head that no grid row crosses gets a Metal1 tab away from
the body, and Metal1 is kept off each body 0.4 um in from its ends. The
upper heads of the four segments are joined by a Metal2 trunk of two tracks
on vdd. The lower heads of the if_n segments drop on Metal1 to a Metal2
trunk of two tracks three rows lower, and those of the if_p segments to a
second trunk three rows lower again, which spans the if_n pair. The search
ties the dummy heads to the ring with wires of one track, and joins each
trunk to its port with wires of two tracks. The ports are on Metal3, vdd at
the top edge and if_p and if_n at the bottom edge, and vss is labelled on
Metal2 on the bottom side of the ring. The same sign-off run reports
405.88 um2.

The lower heads sit on a grid row. Where no row crosses an upper head, as
at 7.185 um, the head takes a Metal1 tab up to the next row, 0.165 um
above it, and the supply stub is anchored on the tab. The router's map of
free nodes passes over a shape that lies inside more metal of its own net,
so the head under the tab does not block that anchor as a notch.
tests/test_router.py draws a head and its tab in both orders and routes
from the tab, and keeps a head without a tab blocked, and
tests/test_layout.py draws the load at 6.625 um and 7.185 um beside the
other lengths.


5 Sign-off
==========

In the whole sign-off run of CI (``signoff run signoff/mixer.toml``),
mixer_switch and mixer_load pass DRC, LVS and PEX beside mixer_gm. Their
extraction within the top cell is given in the note Run time of the
benches, section 1.2.
tests/test_layout.py builds both cells from design/mixer.json and checks
that every port is labelled once on its metal, that the twelve MOS and six
rppd instances are placed, and that the same design gives the same GDS.
It builds the quad with 4 fingers of 5 um and with 8 fingers of 10 um and
the load with segments of 4.27 um, 6.625 um, 7.185 um, 8 um and 12.35 um,
and those layouts are checked only by the router's own rules, not by the
kit's DRC.

The PMOS of mixer_gm has 6 fingers, and its gate bar is short enough that
a gate line crosses its end over 0.54 um only. The Metal2 pad under such a
crossing grows along the bar to the least area of 0.144 um2 (M2.d), with
its Via1 and Via2 cuts kept where the line and the bar meet.
tests/test_layout.py checks the least Metal2 area of mixer_gm with PMOS
rows of 6, 7 and 20 fingers by its own measurement on the GDS.

The design file reader (alymixsizer/design.py) refuses a MOS length and an
rppd length off the 5 nm grid, so that such a length stops the build before
the layout is drawn, where the kit's DRC would find it only afterwards. A
design file with an odd switch finger count
(tests/cases/design_odd_switch_fingers.json) stops the layout with the key
switch.nmos.ng named. The guard-ring and common-centroid checks on the GDS
itself are described in section 7.


6 Top cell
==========

The top cell mixer places mixer_gm, mixer_switch and mixer_load as child
cells beside the coupling capacitors Cc, the source resistors RB, the LO
capacitors Clo, the gate resistors RG, the replica resistor Rrep and the
replica NMOS of cells/mixer.spice. Its parts are listed in the following
table from the bottom of the cell to the top.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Placement
   * - RF ports
     - rf_p and rf_n on Metal3 below mixer_gm, on the RF lines of its
       inverters
   * - mixer_gm
     - centred on the axis, its outputs at its upper edge
   * - Cc
     - two cap_cmim of 35.45 um square side by side, their MIM edges 1 um
       from the axis, the top plate on gm_n or gm_p and the bottom plate on
       src_n or src_p
   * - RB
     - one rppd above each Cc, its lower head on the plate and its upper
       head on the ring of the quad
   * - mixer_switch
     - mirrored at its diagonal, so that the sources face Cc, the IF leaves
       upward and the gates face the right edge
   * - mixer_load
     - centred above the quad, five grid rows higher, with the IF wiring
       between them
   * - RG, Clo
     - on the right of the quad, the gate resistors beside it and the two
       LO capacitors of 18 um square stacked beside them
   * - Rrep, replica
     - above the LO capacitors, the NMOS in a substrate ring of its own
   * - LO ports
     - lo_p and lo_n on Metal4 at the right edge, one on each Clo top plate
   * - IF ports
     - if_p and if_n on Metal3 at the upper edge
   * - Supply ports
     - vdd and vss on Metal2 at the left edge

The RF enters at the bottom, the LO from the right and the IF leaves at the
top. The dimensions in this section are those of the GDS that ``make layout``
draws from design/mixer.json at project commit 1b9ebb3, whose whole sign-off
run reports 15473 um2. The cell measures 84.71 um by 182.66 um. The two halves of the RF path
are mirror images of each other at the axis. The router of the top cell
has its columns at odd multiples of half the pitch, so that the axis lies
between two columns and every node of one half has a node in the other.
The RF pads, the wires from the transconductor outputs to the Cc top
plates, the wires from the Cc bottom plates to the quad sources and the
wires of RB are drawn as paths on the left half and mirrored.
tests/test_layout.py compares the shapes of the top cell on Metal3,
Metal4, Metal5 and TopMetal1 below the quad with their mirror image.

Each output of mixer_gm is taken from the top end of its Metal3 line to a
via stack 1.73 um above the cell, and from there by a TopMetal1 tab of one
track into the Cc top plate, 3.1 um from the end of the line in all. The
outputs therefore reach Cc away from the RF lines at the lower edge of
mixer_gm and from vloc, whose decoupling capacitor lies under the
transconductor's upper edge. Each Cc bottom plate reaches its quad source
port by a Metal4 wire of two tracks, 6.8 um long, with Via4 cuts on the
plate's upper edge.

The top cell registers the metal of each child with its router. The child's
labels name its ports, and every shape that touches a labelled shape on
the same metal carries the label's net in the top cell, the port names of
mixer_gm being mapped to gm_p and gm_n. All other metal of a child is a
blockage. A label that the top cell does not join, and a joined net that
the child does not label, stop the generator.

The searched wires are kept out of mixer_gm, out of both Cc and the gap
between them (1.5 um inside the plate edges), out of the Clo plates, and
0.45 um inside the inner edge of the rings of the quad and the load, and
Metal1 is kept off every resistor body. The supply trunks are drawn first.
vdd runs three tracks wide (1.62 um) from its port at the left edge to a
Metal2 escape over the Rdd head of mixer_gm, in the 2.4 um between the
transconductor and Cc. vss runs three tracks wide from its port to the left
side of the NMOS ring of mixer_gm. The search then joins the load pair, the
replica branch and the rings of the quad, the load and the replica to those
ports, the IF nets from the quad to the load and the IF ports, the gate nets
from the quad to RG and the Clo bottom plates, and vbias between RG, Rrep
and the replica. Every ring of the cell is tied to vss, and the substrate
has no other ground.

Besides the eight ports, the top cell labels the inner nets that the
benches probe (gm_p, gm_n, src_p, src_n, gate_p, gate_n and vbias), so that
the probes of the noise bench hold under a layout fault, which keeps only
the nets labelled in the top cell. tests/test_layout.py checks that each
label lies once on its metal, that each child is placed once, that the
ports leave on their sides of the cell, and that the same design gives the
same GDS. A design file with the inverter NMOS at a quarter of its width,
the fault nmos_w_quarter, builds the top cell too.

In the whole sign-off run of CI the top cell passes DRC, LVS and PEX with
the other cells, and its area is reported as the active area of the
specification. The fault rf_short_layout (tests/faults/rf_short_layout.patch)
draws Metal2 over the feedback resistor of the inverter on rf_p, from head
to head, and the lvs check fails on it. The extracted figures and their
cost are given in the notes First schematic results of the mixer,
section 5, and Run time of the benches, section 1.2.


7 Own layout checks
===================

``make check-layout`` reads the GDS of each of the four cells and checks
what the kit's decks do not. checks/structure.py checks the guard rings and
the common centroid, and checks/rules.py measures LU.b and the space beside
wide metal. Both read the GDS alone, flattened, and neither reads the
placement data of the generator. Each writes its report to build/check/
(structure.json and rules.json) and prints one line per ring, device and
rule. The target first builds every cell that it can, and a cell whose GDS
is missing or which fails a check makes it fail, after the other cells have
been checked. CI runs it after the prediction check and before the sign-off
run.

The structure check finds the devices by their layers. An NMOS gate finger
is GatPoly over Activ outside the N-well and outside pSD, a PMOS gate
finger is GatPoly over Activ inside the N-well, and an rppd segment is the
PolyRes body. The nets at the terminals are those of KLayout's connectivity
extraction through Activ, GatPoly, the contacts, Metal1 to Metal5 and the
vias, named by the labels on each metal. A device is the set of fingers
with the same kind, gate net and diffusion or head nets, and a dummy has
every terminal on one net. The guard rings are the taps that close around
a hole, Activ under pSD outside the N-well for the substrate ring and
Activ in the N-well outside pSD for the well ring. Every NMOS finger must
lie in a hole of a substrate ring, every PMOS finger in a hole of a well
ring, and the segments of the load pair in a substrate ring, the innermost
ring being the guard. The Metal1 over that ring must close around the
fingers, and its contacts must close around them when each is grown by
0.5 um, so that no gap between neighbouring contacts exceeds 1.0 um in x
or y. An open tap, open Metal1 or a contact gap is reported at its
position, found by closing the layer by 1.0 um. The largest contact gap
is reported as twice the least growth that closes the contacts, which may
read 1 nm above the drawn gap. The resistors RF and Rdd of
mixer_gm, the resistors of the top cell outside the load and the MIM
capacitors lie outside the rings and are not required in one.

The matched arrays are the NMOS of mixer_switch and the rppd segments of
mixer_load, in their own GDS and as the child cells in the GDS of mixer.
The centroid of a device is the area-weighted centre of its fingers and
the centre of the array is the centre of the box around the fingers of all
its devices, dummies left out. Each device must lie at the centre within
less than one grid step of 5 nm in x and in y, and every two devices, so
each pair of the quad and the pair of loads, must share their centroid to
the same step.

The rules script measures the two rules in the following table on every
cell.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - Measure
   * - LU.b
     - every part of the N+ area outside an N-well (Activ without pSD) lies
       within 20 um of a substrate tie (Activ under pSD outside the
       N-well, with a contact)
   * - Metal1
     - 0.22 um beside a part wider than 0.3 um over a parallel run above
       1 um, 0.6 um where the width and the run exceed 10 um
   * - Metal2 to Metal5
     - 0.24 um beside a part wider than 0.39 um over a parallel run above
       1 um, 0.6 um where the width and the run exceed 10 um
   * - TopMetal2
     - 5 um beside a part wider than 5 um over a parallel run above 50 um

For LU.b each tie rectangle is grown by a radius, with corner arcs of 64
segments whose vertices lie on the circle, and the largest distance is
found by bisection to 1 nm. The wide part of a metal is what remains after
it is shrunk and grown by half the width, so a line of exactly the width
is not wide. The parallel run is the length of the wide part's edge that
the other edge faces, and the space is that of the facing edges, within
one polygon as well as between two.

``make check-layout`` in the fresh-clone CI of project commit 819ae3a gave
the figures in the following table. Every ring is closed and every
centroid lies at the centre of its array with no offset.

.. list-table::
   :header-rows: 1
   :widths: 18 42 20 20

   * - Cell
     - Rings (largest contact gap)
     - LU.b, largest
     - Least wide space
   * - mixer_gm
     - substrate ring with 46 NMOS fingers (0.516 um), well ring with 12
       PMOS fingers (0.520 um)
     - 8.820 um
     - 0.240 um on Metal2
   * - mixer_switch
     - substrate ring with 28 NMOS fingers (0.470 um), devices of 6
       fingers each
     - 7.715 um
     - 0.240 um on Metal2 to Metal4
   * - mixer_load
     - substrate ring with 6 rppd segments (0.446 um), devices of 2
       segments each
     - no N+
     - 0.240 um on Metal2
   * - mixer
     - the rings of its three children and the replica's substrate ring
       with 1 NMOS finger (0.480 um)
     - 8.820 um
     - 0.240 um on Metal2 to Metal4

The LU.b figure of mixer_gm agrees with a hand calculation from the
floorplan: the N+ nearest the axis lies 0.30 um from it, and the inner edge
of the substrate ring lies 9.12 um from the axis, which leaves 8.82 um.

The Metal2 source and drain straps of a row of mixer_gm are both wider
than 0.39 um and face each other over more than 1 um, so they are drawn
0.24 um apart (Mn.e). The kit's DRC deck as the sign-off runs it does not
report a narrower space between two such lines, and the rules script
measures it. The deck's Mn.e rule, run alone with no_feol on two small
layouts, reports 0.21 um between a 2 um line and a 0.2 um line, but
nothing between two 2 um lines. The whole sign-off run in the fresh-clone
CI of 819ae3a met every binding row and gave a worst gain of 9.047
dB at ss and 1.08 V and a worst isolation under mismatch of 62.303 dB. The
other worst figures equal those of the note First schematic results of the
mixer, section 5, to the digits given there.

The faults guard_ring_removed and centroid_broken are run by the sign-off
with the command ``make check-layout``, and that CI caught both, with the
other three faults. The first patch
(tests/faults/guard_ring_removed.patch) draws the substrate ring of
mixer_switch into a scratch cell that is deleted, and the check prints
that the 28 NMOS fingers lie in no closed substrate ring. The LU.b
measure fails on the same cell, and the top cell is not built, because
mixer_switch then has no vss on Metal2 for it to join. The second patch
(tests/faults/centroid_broken.patch) exchanges the units 1b and 4b of the
quad and leaves out the generator's own check of the pair wires, which
refuses that placement. The check prints that switches 1 and 4 lie
3.72 um off the centre of their array, in mixer_switch and in mixer.

tests/test_structure.py and tests/test_rules.py run both scripts on small
layouts that the tests draw. They hold a ring with a gap of one grid step
in its Activ or its Metal1, contact gaps of 1.00 um and 1.01 um, a finger
outside every ring, a PMOS in a substrate ring only, two nested rings, a
centroid one grid step off, an area-weighted centroid against the value by
hand, LU.b at 20 um and 20.01 um and across a corner at 15 um, and each
spacing rule at its width, its run and its space and at 0.01 um past each.
Where the scripts pick a largest or least value, two unequal values are
drawn in both orders. A missing GDS, a cell that is not in the file, a
GDS that cannot be read and a missing Activ or Metal1 layer each fail with
a message.

The checks have limits that the tests do not lift. A ring counts only when
its tap closes as one polygon, so taps that meet only at their corners read
as an open ring. Of two nested rings the outer one guards nothing, and its
closure is not checked. Nets are told apart by their label names, so two
unconnected pieces with one label count as one net. LU.b counts a tie only
when it holds a contact and takes only Manhattan ties.


8 Known misses
==============

A random draw of design mutations at review left two survivors, each a
change of the design that moved no judged figure. They are listed in the
following table with what would catch them.

.. list-table::
   :header-rows: 1
   :widths: 26 42 32

   * - Mutation
     - Effect
     - What would catch it
   * - Cdec, the local-supply decoupling capacitor of the transconductor
       (gm.cdec of design/mixer.json), four times as wide
     - No judged figure changed. The area of mixer_gm rose from 2450 um2
       to 9517 um2, which only the stretch row active_area of the top cell
       (at most 20000 um2) will see. No binding row sees it.
     - A bound on the cell area in the project's own layout check, or the
       stretch area row once it is judged
   * - One Via2 block of the drain line of a switch column of
       mixer_switch left out
     - Nothing changed, because the other stitch vias of the strap carry
       the current.
     - A count of the stitch vias per drain column in the own structure
       check, which is not built, or a current-density and electromigration
       check, which is not in the flow

==========================
Layout of the mixer cells
==========================

The cells are drawn by the layout generator in layout/, which runs under
``klayout -zz`` and reads design/mixer.json (``make layout``, one GDS a cell
in build/gds/). The transconductor mixer_gm is drawn with its guard rings
without the router, and the extraction of the top cell that holds it is
given in the note Run time of the benches, section 1.2. This note covers the placement and the router, the
switch quad mixer_switch and the load pair mixer_load that are drawn with
them, the top cell mixer that places and wires all of them, and the gain
that the extracted layout loses against the schematic. Each cell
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
slots of 6 tracks (3.72 um). The gate bars face outward, so the lower row
is flipped. A closed P+ substrate ring, 0.8 um wide with Metal1 and Metal2
over it, surrounds the quad at 0.6 um and carries vss. Each dummy has its
strips, its gate bar and the Metal1 between them joined in one plate, tied
to the ring side beside it.

In each unit, every source and drain strip is joined by Via1 to a Metal2
strap 2 um tall across the slot, the source strap at the end of the
fingers that faces the other row and the drain strap at the outer end. A
strip is widened from the PCell's 0.16 um to 0.21 um on Metal1 only under
its own strap, where it holds the Via1 cuts. The short straps and strips
keep the source and IF metal of a unit from overlapping and facing each
other along the whole finger (section 8). The wiring of the nets is listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Nets
     - Trunk
     - Unit to trunk
   * - src_p, src_n
     - Metal4, two tracks, between the rows (src_p on the upper pair of
       grid rows, src_n on the lower pair, two free rows between them),
       out to the left edge
     - Metal3 stub of two tracks from the source strap, with a block of
       two by two Via2 on the strap and of two by two Via3 at the trunk
   * - if_p, if_n
     - Metal4, two tracks, if_p beyond the upper gate trunks and if_n
       beyond the lower ones, out to the right edge
     - Metal3 line of two tracks a column, through both units of the
       column, whose drains share a net, stitched to both drain straps
   * - gate_p, gate_n
     - Metal2, one track a net beyond each row's gate bars, a free row
       between gate_p and gate_n, joined by the search to each other and to
       the ports over the left dummy slot
     - Metal1 on the third track of the slot, over the unit, from the gate
       bar to the trunk, Via1 at the trunk

Each switch's two units sit in mirrored columns of the two rows, so the
sum over both units of the wire from the strap centre to the port is the
same for every switch, and the generator checks it for each pair. It stops
with an error when the two switches of a pair differ by more than 1 nm or
reach their port over another layer sequence. For design/mixer.json the
generator of project commit db1aaba finds a drain sum of 62.0 um and a source sum of 35.14 um for
all four switches, each over Metal2, Metal3 and Metal4. The two units of a
switch differ (47.86 um and 14.14 um on the drains of switch 1), because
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

The cell is 28.9 um by 36.6 um, and the whole sign-off run of attempt 5
of section 8 (project commit db1aaba) reports 1057.7 um2.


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

The rows of mixer_gm are stacked 1.15 um apart, Activ to Activ, with a
gate bar above each row. The bar holds two rows of contacts on each finger
and is tall enough for two rows of Via1 and Via2 under each gate line, and
its Metal1 reaches across every gate line over the row. The PMOS row has 6
fingers, so a gate line crosses the end of its row, and the bar is drawn
out to the far edge of that line. A Metal2 pad whose crossing is shorter
than the least area of 0.144 um2 (M2.d) needs grows along the bar, with
its Via1 and Via2 cuts kept where the line and the bar meet.
tests/test_layout.py checks the least Metal2 area of mixer_gm with PMOS
rows of 6, 7 and 20 fingers by its own measurement on the GDS. The source
and drain straps of each row are 2 um tall, the source strap at the lower
end of the fingers and the drain strap at the upper end, and the drain and
gate lines over the rows are 1.8 um wide.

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
     - two cap_cmim of 35.45 um square side by side, their MIM edges 3 um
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
draws from design/mixer.json at project commit db1aaba (attempt 5 of
section 8), whose whole sign-off run reports 16482 um2. The cell measures
88.43 um by 186.38 um. The two halves of the RF path
are mirror images of each other at the axis. The router of the top cell
has its columns at odd multiples of half the pitch, so that the axis lies
between two columns and every node of one half has a node in the other.
The RF pads, the wires from the transconductor outputs to the Cc top
plates, the wires from the Cc bottom plates to the quad sources and the
wires of RB are drawn as paths on the left half and mirrored.
tests/test_layout.py compares the shapes of the top cell on Metal3,
Metal4, Metal5 and TopMetal1 below the quad with their mirror image.

Each output of mixer_gm is taken from the top end of its Metal3 line by a
Metal3 wire of three tracks to a via block just above the cell, three by
three tracks (1.62 um square) with nine Via3, nine Via4 and four TopVia1
cuts, and from there by a TopMetal1 tab 2.26 um wide into the Cc top plate.
The outputs therefore reach Cc away from the RF lines at the lower edge of
mixer_gm and from vloc, whose decoupling capacitor lies under the
transconductor's upper edge. Each Cc bottom plate reaches its quad source
port by a Metal4 wire of two tracks, doubled on Metal5 and stitched by a
Via4 at every grid node along it, which jogs on Metal5 1 um over the inner
edge of the plate.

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
vdd runs four tracks wide (2.24 um) from its port at the left edge to a
Metal2 escape of the same width over the Rdd head of mixer_gm, between the
transconductor and Cc. vss runs four tracks wide from its port to the left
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

The own checks (``python -m checks.structure`` and ``python -m
checks.rules``, as ``make check-layout`` runs them) on the GDS of project
commit db1aaba gave the figures in the following table. Every ring is closed and every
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
       PMOS fingers (0.540 um)
     - 8.820 um
     - 0.270 um on Metal2
   * - mixer_switch
     - substrate ring with 28 NMOS fingers (0.520 um), devices of 6
       fingers each
     - 10.815 um
     - 0.240 um on Metal2 and Metal3
   * - mixer_load
     - substrate ring with 6 rppd segments (0.446 um), devices of 2
       segments each
     - no N+
     - 0.240 um on Metal2
   * - mixer
     - the rings of its three children and the replica's substrate ring
       with 1 NMOS finger (0.480 um)
     - 10.815 um
     - 0.240 um on Metal2 to Metal4

The LU.b figure of mixer_gm agrees with a hand calculation from the
floorplan: the N+ nearest the axis lies 0.30 um from it, and the inner edge
of the substrate ring lies 9.12 um from the axis, which leaves 8.82 um.

In mixer_gm the Metal2 pad of a gate line lies 0.27 um above the drain
strap of its row and 0.29 um below the source strap of the row above, all
of them wider than 0.39 um over more than 1 um, so each pair keeps the
0.24 um of Mn.e. The kit's DRC deck as the sign-off runs it does not
report a narrower space between two such lines, and the rules script
measures it. The deck's Mn.e rule, run alone with no_feol on two small
layouts, reports 0.21 um between a 2 um line and a 0.2 um line, but
nothing between two 2 um lines. The whole sign-off run in the fresh-clone
CI of 819ae3a met every binding row and gave a worst gain of 9.047
dB at ss and 1.08 V and a worst isolation under mismatch of 62.303 dB. The
other worst figures equal those of the note First schematic results of the
mixer, section 5, to the digits given there. Section 8 gives the figures of the
layouts drawn since.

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


8 Gain lost to extraction
=========================

The gain bench reads less on the extracted top cell than on the schematic,
because the wiring adds capacitance to the RF nodes and resistance in
series with them. ``make loss`` (``alymixsizer loss``, outside CI) extracts
the four cells with ``signoff extract`` and runs the gain bench at ss and
1.08 V and at tt and 1.0 V with each cell extracted in turn under the
schematic top cell, with the three cells together and with the whole top
cell. It gives the gain at the pins, the gain from the source EMF and the
supply current of each run, sums the extracted capacitance of each cell by
net pair, and writes design/extraction_loss.md with the commit that it was
made at. The gains of this section were made by that command on the
extraction of each commit named, with ``--extracted`` on the netlists that
``signoff extract`` wrote for that commit's GDS.

8.1 Where the gain goes
-----------------------

The loss at the pins at ss and 1.08 V before the attempts of section 8.2
(project commit d6f3249, whose GDS equals that of the whole sign-off run of
00e56ad) and after attempt 5 (db1aaba) is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Extracted
     - d6f3249
     - db1aaba
   * - mixer_gm
     - 1.447 dB
     - 1.117 dB
   * - mixer_switch
     - 0.565 dB
     - 0.390 dB
   * - mixer_load
     - -0.024 dB
     - -0.024 dB
   * - the three cells
     - 1.999 dB
     - 1.491 dB
   * - the whole top cell
     - 2.835 dB
     - 1.880 dB

A probe outside the project split the loss of the whole top cell further at
ss and 1.08 V. On the flat extraction it set the wire resistors of chosen
nets to 1 mohm and left out the capacitors of chosen nets. With every wire
resistor at 1 mohm and every capacitor left out, the extracted devices
alone give 11.695 dB, 0.19 dB below the schematic, at both commits. The
loss of each kind of parasitic against the devices alone is listed in the
following table, with only that kind kept on the nets named. A capacitor
between two groups counts in both, so the rows do not add up.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Nets
     - C, d6f3249
     - C, db1aaba
     - R, d6f3249
     - R, db1aaba
   * - gm_p, gm_n
     - 0.927 dB
     - 0.731 dB
     - 0.470 dB
     - 0.101 dB
   * - src_p, src_n
     - 0.575 dB
     - 0.424 dB
     - 0.267 dB
     - 0.149 dB
   * - rf_p, rf_n
     - 0.098 dB
     - 0.093 dB
     - 0.343 dB
     - 0.170 dB
   * - vss
     - 0.713 dB
     - 0.612 dB
     - 0.041 dB
     - 0.043 dB
   * - vdd
     - 0.012 dB
     - 0.017 dB
     - 0.052 dB
     - 0.036 dB
   * - vloc of mixer_gm
     - 0.166 dB
     - 0.128 dB
     - 0.019 dB
     - 0.037 dB
   * - if_p, if_n
     - 0.223 dB
     - 0.165 dB
     - -0.060 dB
     - -0.057 dB
   * - gate_p, gate_n
     - 0.070 dB
     - 0.062 dB
     - 0.000 dB
     - 0.000 dB
   * - every net
     - 1.547 dB
     - 1.203 dB
     - 1.150 dB
     - 0.483 dB

The same probe measured the resistance of the wire resistors between
terminals. From the drains of each inverter to its Cc it was 24.1 ohm at
d6f3249, 22 ohm of it in the one Via3, one Via4 and one TopVia1 cut of the
output stack (9, 9 and 2.2 ohm a cut in the extraction), and 5.4 ohm at
db1aaba. From each Cc bottom plate to the switch sources it was 6.6 ohm
and 3.2 ohm, and from the RF pin to the gates of the two NMOS rows and the
PMOS row 9.7, 11.3 and 26.3 ohm against 4.6, 5.7 and 7.6 ohm.

8.2 Attempts
------------

Each attempt is listed in the following table with what was changed and
why, the gain of the whole top cell from ``make loss`` at ss and 1.08 V
and at tt and 1.0 V with its loss, and the worst gain (at ss and 1.08 V in
each run) and the area of the top cell in the whole sign-off run
(``signoff run signoff/mixer.toml``) of the same commit. Every binding row
was met in each of these runs, and DRC, LVS, PEX and the five faults
passed. The sizing, the limits and the extraction allowance are unchanged.

.. list-table::
   :header-rows: 1
   :widths: 8 44 24 24

   * - Attempt
     - Change and reason
     - make loss, ss 1.08 V and tt 1.0 V
     - Sign-off run
   * - before (d6f3249)
     - none
     - 9.047 dB and 8.580 dB (2.835 dB and 2.848 dB lost)
     - 9.047 dB, 15473 um2 (run of 00e56ad)
   * - 1 (cdcf704)
     - The output stack of each inverter became a block of three by three
       tracks with nine Via3, nine Via4 and four TopVia1 cuts, because its
       single cuts held 22 ohm of the 24.1 ohm between the drains and Cc.
       The gate bar of each mixer_gm row reaches across the whole gate
       line, because the PMOS row met its line over 0.54 um with one cut of
       each via, 26.3 ohm from the pin.
     - 9.366 dB and 8.906 dB (2.516 dB and 2.522 dB)
     - 9.367 dB, 15578 um2
   * - 2 (1353ee4)
     - The source and drain straps became 2 um tall, from 9.85 um in
       mixer_gm and 4.85 um in the quad, and the strips are widened to
       0.21 um only under their own strap. Each strap had lain over the
       other net's strips along half the fingers. In mixer_gm out_p to vss
       fell from 58.6 fF to 43.6 fF and out_p to rf_n from 17.8 fF to
       14.3 fF, and in the quad the four source to IF pairs from 55.4 fF to
       40.3 fF.
     - 9.601 dB and 9.134 dB (2.282 dB and 2.293 dB)
     - 9.601 dB, 15578 um2
   * - 3 (4303478)
     - Source stubs of the quad two tracks wide in slots of 6 tracks, with
       two by two Via2 and Via3 where one Via3 a unit had cost about 24 ohm,
       and the two source trunks two rows apart, where they had coupled
       11.3 fF side by side. Rows of mixer_gm 1.15 um apart for gate bars
       with two rows of Via1 and Via2 under each gate line. Metal5 over
       each top-cell source line, stitched down by Via4 along it.
     - 9.843 dB and 9.376 dB (2.040 dB and 2.051 dB)
     - 9.843 dB, 15904 um2
   * - 4 (f293d44)
     - Drain and gate lines of mixer_gm 1.8 um wide instead of 1.2 um, two
       rows of contacts (15 ohm each in the extraction) on every gate bar,
       the LO gate trunks of the quad a row apart (gate_p to gate_n 15.6 fF
       before), and supply trunks four tracks wide, because their IR drop
       adds to Rdd.
     - 9.939 dB and 9.483 dB (1.944 dB and 1.945 dB)
     - 9.939 dB, 16135 um2
   * - 5 (db1aaba)
     - The MIM edges of the two Cc 3 um from the axis instead of 1 um, with
       the source lines jogged on Metal5 onto their plates, and the supply
       escape over Rdd as wide as its trunk. The bottom plates had faced
       each other 0.8 um apart along 36.65 um. A differential coupling
       costs most, src_p to src_n 19 mdB a fF against 9 mdB a fF from gm to
       vss in the probe, and src_p to src_n fell from 6.8 fF to 4.9 fF and
       gm_p to gm_n from 4.7 fF to 3.3 fF.
     - 10.003 dB and 9.547 dB (1.880 dB and 1.881 dB)
     - 10.003 dB, 16482 um2

In the whole sign-off run of db1aaba the worst P1dB is -14.5 dBm at ss and
1.2 V, against -13.75 dBm in that of 00e56ad, because more RF current now
reaches the switch pairs. The row asks for at least -20 dBm. The worst
isolation under mismatch is 60.4 dB in the run of db1aaba against 62.3 dB
in that of 00e56ad, for a limit of 40 dB.

8.3 Why 1.5 dB is not reached
-----------------------------

The target was a loss of at most 1.5 dB at both points, and the best
layout, attempt 5, loses 1.880 dB and 1.881 dB. The five attempts gained
0.32, 0.23, 0.24, 0.10 and 0.06 dB at ss and 1.08 V, each after the larger
contributors that the probe of section 8.1 named had been taken.

About 0.75 dB is set by the devices and capacitors themselves, which this
layout work does not change. The extracted devices alone lose 0.19 dB. The
drain and source strips of a finger are 0.16 um of Metal1 0.50 um apart
along 20 um, and the kit's sidewall capacitance of 28.735 aF/um over
(s - 0.057 um) gives 64.9 aF/um, so the 23 gaps of each inverter's NMOS
hold 30 fF from its output to vss and the 6 gaps of its PMOS (0.525 um
apart) 7.4 fF to vloc. In the quad, 0.35 um gaps along 10 um, six a switch,
hold 5.9 fF from each source net to each IF net. The Metal5 bottom plate
of each Cc, 36.65 um square, holds 9.6 fF of area (7.136 aF/um2) and
4.0 fF of fringe (27.527 aF/um) to the substrate on its source net. The
schematic netlists of cells/ (unchanged since d6f3249) with only these
capacitors added, run by a probe outside the project on the gain bench,
gave 11.320 dB at ss and 1.08 V and 10.871 dB at tt and 1.0 V, 0.56 dB
below the schematic at both points.

With every wire resistor of the attempt 5 extraction at 1 mohm, the whole
top cell still loses 1.39 dB at ss and 1.08 V (section 8.1). The target
therefore leaves 0.11 dB for the resistance of the whole cell, which costs
0.48 dB now. It is spread over the RF input (0.17 dB, 4.6 ohm to 7.6 ohm
to the gates of a row, through taps whose Via1, Via2 and contact cuts
count 9, 9 and 15 ohm each in the extraction), the sources (0.15 dB,
3.2 ohm), the outputs (0.10 dB, 5.4 ohm, 2.7 ohm of it from the drains to
the top of the drain line inside mixer_gm) and the three supply nets
(about 0.04 dB each, taken one at a time). The supply wiring lies in
series with Rdd and lowers the local supply, and the whole top cell draws
1.336 mA at ss and 1.08 V against 1.382 mA on the schematic. Attempts 1 to
5 took the loss to resistance from 1.150 dB to 0.483 dB, and the last two
of them gained 0.16 dB together. The loss plus 0.5 dB, 2.38 dB, lies below
the extraction allowance of 3 dB, which does not fall (architecture
section 4.3).

8.4 Hand checks
---------------

The summed capacitance of the top cell's net vbias was held against its
drawn metal at project commit db1aaba. The extraction sums 4.208 fF for
vbias, 4.060 fF of it to vss. The metal of vbias, found by klayout.db from
the GDS of build/gds/mixer.gds by the net of its label with the kit's
connectivity (poly outside Activ and the resistor bodies, Metal1 over
neither poly nor diffusion of its own net), and the kit's capacitance per
area and per length of edge to the substrate give the figures in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 30 20

   * - Layer
     - Area
     - Perimeter
     - Per area and per length
     - Capacitance
   * - poly
     - 0.752 um2
     - 7.040 um
     - 87.433 aF/um2, 44.537 aF/um
     - 0.379 fF
   * - Metal1
     - 5.390 um2
     - 42.110 um
     - 35.015 aF/um2, 39.585 aF/um
     - 1.856 fF
   * - Metal2
     - 1.702 um2
     - 10.480 um
     - 18.180 aF/um2, 34.798 aF/um
     - 0.396 fF
   * - Metal3
     - 1.087 um2
     - 6.480 um
     - 11.994 aF/um2, 31.352 aF/um
     - 0.216 fF

Area and perimeter give 2.847 fF, 32% below the extraction, which misses
the 20% that the check allows. A third of the net lies beside other metal.
With the kit's sidewall capacitance on each edge of vbias that faces
other metal within 2 um, at its spacing (Metal1 0.248 fF, Metal2 0.389 fF,
Metal3 0.626 fF, poly 0.002 fF, the Metal3 term from 2.86 um beside a line
0.24 um away), the hand figure is 4.112 fF, 2.3% below the extraction.

In design/extraction_loss.md, made at f86fff9 on the layout of db1aaba,
the losses of the three cells extracted one at a time add up to 1.483 dB
at ss and 1.08 V and 1.479 dB at tt and 1.0 V, against 1.492 dB and
1.486 dB with the three together (its section 2), within 0.3 dB. At
d6f3249 the sums were 1.987 dB and 1.989 dB against 1.999 dB at both
points. Magic numbers the nets anew in each extraction, and two
extractions of the same GDS moved these gains by up to 0.001 dB.


9 Known misses
==============

Random draws of design and layout mutations at review left four survivors,
each a change that moved no judged figure past its limit. They are listed
in the following table with what would catch them.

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
   * - The LO gate-bias resistors RG (mixer.rg of design/mixer.json) four
       times as wide, a quarter of their resistance
     - The extracted gain at ss and 1.08 V moved by -0.015 dB and the area
       of the top cell rose from 15473 um2 to 15926 um2. No row broke.
     - A bound on RG against the gate capacitance that it loads the LO
       with, or a figure of the LO swing at the switch gates, neither of
       which is built
   * - One Metal2 jog of the gate line in the mirrored half of mixer_gm
       moved up by one 5 nm grid step
     - No figure changed, because nothing compares the two halves of the
       RF path in mixer_gm.
     - A comparison of the two halves of mixer_gm with their mirror image,
       as tests/test_layout.py makes for the top cell below the quad

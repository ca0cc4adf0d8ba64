The array cdac12
================

``cdac12`` is the whole differential array: on each side an MSB block
on the comparator node, an LTOP sheet that holds the LSB capacitors,
C0, Cx and the bridge, and 14 bottom-plate switches. ``gledac build``
plans it from the sizing and writes its netlist
(build/spice/cdac12.spice) and the Magic script that draws it
(build/cdac12/tile.tcl). ``make`` runs both and writes
build/gds/cdac12.gds, build/mag/cdac12.mag and build/lef/cdac12.lef.
Every capacitor site is drawn by the procedures of the leaf cells
(doc/cells.rst), and the switches are the cells of doc/switch.rst at
the finger counts below.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - direction
     - meaning
   * - TOPP, TOPN
     - TopMetal1
     - inout
     - comparator nodes, top plates of the MSB blocks
   * - LTOPP, LTOPN
     - TopMetal1
     - inout
     - LSB floating nodes, for sampling and measurement
   * - S2 to S15
     - Metal4, left edge
     - in
     - 0 holds capacitor C_i at VCM, 1 applies its decision
   * - D2 to D15
     - Metal4, left edge
     - in
     - decision D_(i-1), to the switch of side P
   * - DB2 to DB15
     - Metal4, right edge
     - in
     - complement of D_(i-1), to the switch of side N
   * - REF
     - Metal3, left edge
     - in
     - reference R, driven from a source of at most 50 Ohm, such as a
       buffer, and not from a bare tap of a resistor string
   * - VCM
     - Metal3, left edge
     - in
     - common mode, R/2, driven as REF; also the bottom plates of C0
       and Cx
   * - VDD, VSS
     - Metal3, left edge
     - supply
     - switch supply and ground; VSS is also the Metal4 shield and
       the dummy ring

Each LTOP node is designed for a fixed external load of 10 fF to
ground, the off-state capacitance of its sampling switch and wire, with
a leakage of at most 1 nA at 125 C. The trim of C0 + Cx counts this
load. Nothing may be drawn above the arrays: both arrays of each side
carry the kit's NoMetFiller marker (160/0), which the kit's fill
scripts honour on every metal from Metal1 to TopMetal2, and the LEF
carries an obstruction on TopMetal2 over them, because metal above an
LTOP sheet would change its capacitance to ground after the trim. The
kit's per-layer nofill layers (datatype 23) are not drawn: Magic reads
them back as obstructions on its metal planes and drops the sidewall
and fringe capacitance beside them, while it reads the marker onto its
comment plane and extracts the metal under it as drawn.

Floorplan
---------

The two sides are mirror images about the vertical centre line, P on
the left. From the left edge a side holds four Metal3 straps (VSS,
VDD, REF and VCM), the LTOP sheet, a gap of 4.9 um, and the MSB block
in its dummy ring, which meets the ring of the other side at the
centre. The switches stand in three rows below the arrays, with a
channel of Metal4 tracks under each row and a channel of Metal4 buses
between the arrays and the first row.

.. list-table::
   :header-rows: 1

   * - part
     - sites
     - contents
   * - LTOP sheet
     - 51 by 48
     - C5 to C15, C0 and Cx on one LTOP TopMetal1 sheet; a Cx ring on
       its outer edge
   * - bridge block
     - 26 by 24, in the upper corner of the sheet next to the MSB block
     - 152 bridge units of 2 by 2 MIMs (Cs = 608 units), 4 slots of
       Cx at its lower corner, ringed by an L of Cx sites and by the
       outer ring
   * - MSB block
     - 39 by 43, in a ring of VSS dummies one site wide
     - C2, C3 and C4 in common centroid, two taps at opposite corners
       and 14 spare units (top plate on TOP, Metal5 on VSS)

The Cx ring of the sheet has 245 sites. ``split -cx auto`` takes the
larger of the excursion bound (px = 39) and the ring plus the trim
range of 30 units, rounded up until Cs is a whole number of bridge
units, which gives px = 69, Cx = 276 units and Cs = 608 units.
``build`` iterates this with the size of the sheet until the ring no
longer moves. Beside the ring, Cx takes 16 sites in the bridge block
and 19 sites above the LSB capacitors, which the trim may remove. The
sheet has 16 more sites on VCM without a MIM, which the trim may
restore.

The MSB block is point-symmetric: every unit has a unit of the same
capacitor at the mirror image through the block centre, so the centroid
of each capacitor is the centre and a linear gradient cancels in each
capacitor. The sides are mirrored, so a gradient across the array acts
on both sides alike. The surroundings of the units are described in the
next section. The LSB capacitors fill the columns of the
sheet from its outer edge and are not in common centroid, since their
weights are a quarter of their units or less: C5 lies 16.6 sites (43 um)
off the centre of the sheet, where a gradient of 1 percent per mm moves
its weight by 0.07 LSB. ``build`` prints the centroid error of each
capacitor in sites, from the centre of its block or sheet.

MSB block
---------

The capacitance per MIM of an MSB unit depends on its surroundings. In
the extraction of the first array a unit inside the block carried
0.2234 fF of top-to-bottom wiring, a unit beside the dummy ring
0.1955 fF, one at a corner of the ring 0.1655 fF, and a unit beside a
tap about 0.9 fF more, where the tap's Metal5 island is on TOP. The MSB
capacitors must agree per MIM within 0.01 percent of the MSB unit,
because a spread of 0.01 percent gives a DNL and an INL of about
0.09 LSB and 0.02 percent about 0.18 LSB (tests/extraction.test,
extraction-2.7). The block therefore gives each capacitor its share of
every kind of surroundings.

The two taps stand at the upper left and the lower right corner of the
block, each between the dummy ring and two spare sites, so no unit
stands beside a tap. The tap at the upper left corner joins the bridge
of the LTOP sheet (Wiring, below); the other keeps the block
point-symmetric. The sides of the units that face the dummy ring are
dealt to C2, C3 and C4 in proportion to their units. The outer column
on each side holds C2 and three spare sites, and the upper and lower
sites of the other columns hold C3 and C4 in turn, so that every side
facing the ring belongs to the capacitor that needs it. C3, the
capacitor of odd count, fills the centre column. Each other column holds
the capacitor of its upper and lower sites and C2, interleaved evenly
along its height, so no column holds more than two capacitors.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units
     - sides facing the ring
     - sides per unit
   * - C2
     - 872
     - 80
     - 0.0917
   * - C3
     - 501
     - 46
     - 0.0918
   * - C4
     - 288
     - 26
     - 0.0903

A corner site counts as two sides. The four taps' and spares' sides make
up the rest of the 164. ``build`` tries up to five spare pairs at the
foot of the outer column and keeps the count with the least spread of
sides per unit (two pairs). Two taps with two spare neighbours each and
the 1,661 units need 1,667 sites, one more pair than a block of 37 by
45 holds, so the block is 39 by 43 with 14 spare sites and is 5.18 um
wider a side than the first one. ``build`` prints the sides of each
capacitor (RING_SIDES) and the taps (MSB_TAPS).

Wiring
------

Each column of a block carries at most two bottom-plate lines in the
gaps between its islands, under the Metal4 shield: the first capacitor
of the column from the bottom takes the Metal3 line on its left, the
second the Metal2 line on its right. A site joins its line by a stub
under its own plate, so no line runs under the plate of another
capacitor. The lines leave the block at its lower edge, and each joins
the Metal4 bus of its capacitor in the channel below. A Metal5 drop
takes each bus down to the Metal2 BOT sheet of its switch.

The VCM sites of the sheet are joined on Metal3 through the middle of
their sites: the ring columns and the L run vertically, the top ring
row and the lower row of the L horizontally, and the Cx and empty sites
above the LSB capacitors of a column join the row above them. The
lower ring row goes straight down to the VCM bus. The bridge units are
joined on Metal3 in the same way, and a Metal2 line along the gaps
between rows takes TOP from the bridge block across the gap to the tap
at the upper left corner of the MSB block, a site without a MIM whose
Metal5 joins the TOP sheet through TopVia1. The line leaves the bridge
block from its row nearest the tap, so it runs only a few um beside
the sheet: with the tap at the lower left corner it ran 45 um down the
gap beside the lines of C13 and C15 and coupled them to TOP by 0.072
unit (Magic couples Metal2 edges up to 8 um apart).

The TopMetal1 of the dummy ring goes down to the Metal4 frame through a
strap along the upper edge of each MSB block. The frames of the sheet
and of the MSB blocks are joined across the gap and at the centre on
Metal4 and reach the VSS strap at the lower left corner of the sheet.

Each switch takes S and D from Metal2 in its decoder, REF from its rail
between the decoder and the fingers, and VCM from its rail past the
last finger, each through Metal3 down to a Metal4 track of the channel
below its row. S and the REF and VCM tracks cross the whole array, so
one track joins both sides. The supply rails of a row join across the
centre and reach the VDD and VSS straps at both edges.

Extraction and trim
-------------------

``make measure`` extracts the array drawn with the committed trim
(cells/cdac12.trim) with ``signoff extract``, runs rules/array.py on it
for the area of the slots (below), and runs ``gledac build -extracted
-slots``, which prints the figures below for each side and writes the
trim that follows to build/cdac12.trim when Cp lies within the trim
range of 30 units. ``make trim`` fails where it does not. The
extraction reads build/gds/cdac12.gds, the array as drawn with its
NoMetFiller marker, which is the layout that signoff extracts as well.
``study/nofill_marker.sh`` extracts it once as drawn and once from a
copy without the marker and compares every pair of nets: at commit
578f1e0 the two netlists hold the same 5,294 pairs of nets with the
same capacitance to the last digit (18,327.9853 fF of wiring in each)
and the same MIMs. The first array drew the kit's nofill layers
instead, and there the top-to-bottom parasitic of a unit was 0.179 fF
with them and 0.223 fF without them in a flat extraction of a test
sheet of 14 by 14 sites.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - limit
   * - UNIT_MSB_FF, UNIT_LSB_FF
     - capacitance per MIM of the MSB and of the LSB array: the
       cap_cmim by the kit's area and edge terms plus the extracted
       coupling of the top plate to the array's bottom plates, over the
       count of MIMs
     - the two agree within 0.1 percent
   * - PER_MIM_FF_C2 .. C15
     - the same for each capacitor
     -
   * - MSB_SPREAD_PERCENT, MSB_SPREAD_CAPS
     - the largest less the least capacitance per MIM of C2, C3 and C4,
       in percent of the MSB unit, and the two capacitors
     - 0.01 percent
   * - TOP_COUPLING_WORST
     - the LSB capacitor with the largest direct coupling of its bottom
       plate to TOP, in MSB units
     - below 0.05 unit
   * - CP and its parts
     - the capacitance of LTOP that the trim must compensate, in LSB
       units: the external load, LTOP to static nets other than VCM,
       LTOP to VCM beyond the Cx MIMs, the bridge beyond its MIMs, the
       ratio of the LSB to the MSB unit, and less the slots (CP_SLOT)
     - 20 units with the load; 30 units of trim range
   * - CP_EXTRACTED
     - the same with the slots, as the extraction gives it
     -

The trim moves C0 + Cx so that Cs = (C_LSB + Cp) / (k - 1) holds for
the extracted capacitances, as ``gledac split -cp`` computes it. It
removes the MIMs of designated Cx sites (the Cx sites above the LSB
capacitors, then those in the bridge block) or restores MIMs on the
empty sites, so every site of the ring and its Metal5 stay. A trim past
30 units either way is refused. The trim has converged when the
extraction of the trimmed array gives the same trim. signoff's
``rebuilt`` check holds cells/cdac12.trim equal to build/cdac12.trim.

Slots
~~~~~

Magic's extraction takes TopMetal1 over a gap between two Metal5
islands, with the Metal4 shield under the gap, as a plate of TopMetal1
over Metal4: 19.309 aF/um2 in the default variant of the kit's
extraction rules, 4.63 aF per um of a 0.24 um gap. A gap 0.24 um wide
in Metal5 0.49 um thick is a slot that the field hardly enters: a 2D
field solve of the cross-section (``python3 doc/slot_field.py``, 51 s)
gives 0.0011 aF per um from TopMetal1 to the Metal4 bar under it,
1/4,000 of the plate, and the field over the gap ends on the edges of
the islands instead (110.2 aF per um per site to Metal5 against 100.4
for the plates alone). The same solve gives the kit's plates of
TopMetal1 over Metal5 and over Metal4 without islands to the third
decimal, and the coupling to the bar rises to 2.05 aF per um at a gap
of 1 um and 12.06 at 2 um. The solve is 2D, with one oxide of 4.1, and
leaves out the vias and the MIMs.

rules/array.py reports the area of these slots under each LTOP sheet
(SLOT_UM2), and ``gledac build -slots`` takes the plate on that area
out of Cp: 2,840.868 um2, 54.85 fF or 22.93 units a side. In a flat
Magic extraction of a copy of the array (trim -14) whose Metal4 under
the LTOPP sheet was cut free of VSS and labelled apart (doc/slot_cut.py
on the array of commit 2af1a60 without its nofill layers), LTOPP coupled 56.09 fF to that Metal4 and
19.17 fF to the rest of VSS, so the area accounts for all but 1.24 fF
of the coupling to the shield.

signoff's netlist keeps the plate, so in its benches LTOP carries
22.93 units of Cp that the trim does not compensate; that stands in
signoff/pending as a fault of the tool (gledac:tool:slot_coupling), with
the figures of the steps bench on both netlists (doc/steps.rst).

Figures
~~~~~~~

``make measure`` at commit 2b4a5a2 (trim -13, signoff 1.6c,
2026-12-25) gives the same figures on both sides.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - capacitance per MIM, MSB and LSB
     - 2.38861 fF and 2.39188 fF, +0.137 percent, past the limit of
       0.1 percent
   * - hand value
     - 2.404 fF: 2.168 fF of the MIM and 0.236 fF of top-to-bottom
       wiring of a unit inside a sheet (doc/cells.rst)
   * - per MIM, C2, C3 and C4
     - 2.38861 fF, 2.38859 fF and 2.38866 fF
   * - spread of C2 to C4
     - 0.0028 percent, C4 against C3
   * - largest direct coupling to TOP
     - C6, 0.0011 unit
   * - LTOP to VSS
     - 75.2 fF, 31.46 units, of which the slots are 54.85 fF
   * - CP_EXTRACTED
     - 36.04 units: load 4.18, VSS 31.46, VCM 3.16, bridge 0.56, unit
       ratio -3.33
   * - Cp
     - 13.11 units, less the slots (-22.93)
   * - trim
     - -13 units, residual -0.11 units, converged

Cp of 13.11 units lies within the budget of 20 units: 4.18 of the
load, 8.53 of the sheet's edges and its other couplings to VSS, 3.16
of the Cx sites beyond their MIMs (each of the 13 sites without its
MIM keeps some wiring), 0.56 of the bridge, and -3.33 because the LSB
unit is 0.137 percent larger than the MSB unit. The first pass of this
block, drawn with the trim of -14 of the first array, gave Cp 13.23
and a trim of -13; the second pass, drawn with -13, gave -13 again
(Cp 13.12 before the TopVia1 of the upper left tap was moved below its
stack, 13.11 after).

The MSB unit is smaller than the LSB unit because 152 of the 1,661 MSB
units face the dummy ring on at least one side, each side with about
0.028 fF less wiring, while every LSB unit lies inside its sheet. The
trim takes the difference into Cp (CP_RATIO), so the LSB weights hold,
but the capacitance per MIM of the two arrays agrees only within
0.137 percent against the limit of 0.1 percent, and that row stands in
signoff/pending (gledac:build:per_mim_agreement). Ring dummies with
their top plate on TOP would give every MSB unit the surroundings of a
unit inside the block and meet it, at the cost of about 400 fF from
TOP to VSS a side, which scales the range at TOP by about 8 percent.

Rule checks
-----------

``gledac check`` runs the project's own rule checks on the built array
and its switch cells, and then ``signoff run`` whole; ``-only rules``
leaves signoff out. Each check is KLayout Python under rules/ and prints
every violation with its place.

.. list-table::
   :header-rows: 1

   * - check
     - script
     - what must hold
   * - wide-metal space
     - rules/metal_space.py
     - the space rules of wide metal (M1.e to M5.f, TM2.bR), which the
       kit's deck checks only in part
   * - LU.b
     - rules/latchup.py
     - every part of an N+ area outside a well lies within 20 um of a
       substrate tie, with the kit deck's own definitions of both
   * - ring
     - rules/array.py
     - a ring of VSS dummies round each MSB block, and Cx units (MIM on
       LTOP, Metal5 on VCM) on the whole outer ring of each LTOP sheet
       and round its bridge block, with the nets of the Metal5 islands
       found by connectivity
   * - shield
     - rules/array.py
     - VSS Metal4 under every gap between Metal5 islands of an array
   * - under_plate
     - rules/array.py
     - no Metal2 or Metal3 of a bottom-plate net under the Metal5 island
       of a MIM of another net
   * - keepout_tm1
     - rules/array.py
     - VSS TopMetal1 at least 4.9 um from each LTOP sheet
   * - nofill, lef_obs
     - rules/array.py
     - the NoMetFiller marker (160/0) over every MIM and over both
       arrays of each side, no layer of datatype 23 anywhere in the
       layout, and the LEF's obstruction on TopMetal2 over the arrays

``gledac rules FILE.gds`` runs the first two on any layout. ``make rules``
runs it on every leaf cell and on the array, and ``make test`` calls
``gledac check``. On the revision that holds this document (``bin/gledac
check -only rules`` at commit 578f1e0, 2026-12-25) every check passes:
the farthest N+ area lies 3.74 um from a tie in the array and in both
switch cells, each MSB block has 168 ring sites and each LTOP sheet
245, the 10,254 um2 of gaps are covered, VSS TopMetal1 keeps 4.9 um
from LTOP, and the marker covers every MIM. The planted
faults missing_dummy_ring (the ring sites without their MIMs) and
missing_shield (no Metal4 frame) are caught by ``gledac check -only
rules`` in the faults check of ``signoff run``.

Switches
--------

.. list-table::
   :header-rows: 1

   * - row
     - switches (fingers)
   * - 1, under the arrays
     - C2 (109), C5 (83), C3 (63)
   * - 2
     - C6 (48), C4 (36), C7 (27), C8 (16), C9 (9)
   * - 3
     - C10 (5), C11 (3), C12 (2), C13 (1), C14 (1), C15 (1)

Figures
-------

The figures come from ``bin/gledac build`` and ``signoff run
signoff/cdac12.toml`` at commit 2b4a5a2 (signoff 1.6c, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 500.60 um by 197.04 um
   * - area
     - 98,638 um2, against 100,000 um2
   * - MIMs
     - 8,524 (4,262 a side)
   * - DRC (kit deck)
     - no violation
   * - LVS
     - match, with every port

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
     - reference R
   * - VCM
     - Metal3, left edge
     - in
     - common mode, R/2; also the bottom plates of C0 and Cx
   * - VDD, VSS
     - Metal3, left edge
     - supply
     - switch supply and ground; VSS is also the Metal4 shield and
       the dummy ring

Each LTOP node is designed for a fixed external load of 10 fF to
ground, the off-state capacitance of its sampling switch and wire, with
a leakage of at most 1 nA at 125 C. The trim of C0 + Cx counts this
load. Nothing may be drawn above the arrays: both arrays of each side
carry the kit's nofill layers from Metal1 to TopMetal2, and the LEF
carries an obstruction on TopMetal2 over them, because metal above an
LTOP sheet would change its capacitance to ground after the trim.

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
     - 37 by 45, in a ring of VSS dummies one site wide
     - C2, C3 and C4 in common centroid, two taps and two spare units
       (top plate on TOP, Metal5 on VSS)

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
on both sides alike. Capacitors alternate in runs of whole columns in
proportion to their size. The LSB capacitors fill the columns of the
sheet from its outer edge and are not in common centroid, since their
weights are a quarter of their units or less: C5 lies 16.6 sites (43 um)
off the centre of the sheet, where a gradient of 1 percent per mm moves
its weight by 0.07 LSB. ``build`` prints the centroid error of each
capacitor in sites, from the centre of its block or sheet.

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
between rows takes TOP from the bridge block across the gap to a tap
of the MSB block, a site without a MIM whose Metal5 joins the TOP
sheet through TopVia1.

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
signoff/cdac12.toml --only drc,lvs,pex,lef`` on the revision that holds
this document (signoff 1.6c, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - size
     - 490.24 um by 197.04 um
   * - area
     - 96,597 um2, against 100,000 um2
   * - MIMs
     - 8,526 (4,263 a side)
   * - DRC (kit deck)
     - no violation
   * - LVS
     - match, with every port

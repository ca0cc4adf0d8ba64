Capacitor leaf cells
====================

Every capacitor of ``cdac12`` is built from one site, drawn by
``cells/capcells.tcl`` and placed on a grid of two steps. A site holds
one ``cap_cmim`` of 1.15 um by 1.15 um on its own Metal5 island. The
unit cell, the dummy and the bridge unit differ only in where the two
plates go. ``cells/draw.tcl`` runs the scripts in Magic, and ``make``
writes build/mag and build/gds.

Site
----

.. list-table::
   :header-rows: 1

   * - item
     - value
     - set by
   * - MIM
     - 1.15 um by 1.15 um, 1.3225 um2, centred in the site
     - MIM.a (1.14 um) and MIM.f (1.30 um2)
   * - unit capacitance
     - 2.168 fF typical (1.5 fF/um2 and 40 aF/um of edge in the kit
       model)
     - kit model ``cap_cmim``
   * - Metal5 island
     - 2.35 um square
     - MIM.c (0.6 um)
   * - pitch
     - 2.59 um in both directions, 6.7081 um2
     - the island and 0.24 um of Metal5 space (M5.e)
   * - step where the top-plate net changes
     - 2.90 um
     - TV1.d (0.42 um) around the Vmim and TM1.b (1.64 um)
   * - bottom plate
     - Via4, a Metal4 pad, Via3 and a Metal3 pad under the MIM (the port
       BOT)
     - inside the island
   * - top plate
     - the MIM contact (Vmim) to the TopMetal1 sheet (the port TOP or
       LTOP)
     - TM1.a, TM1.b
   * - Metal4 frame
     - VSS, 0.45 um wide along each edge of the site, under the gaps
       between islands
     - at least 0.565 um from the Metal4 pad

The rule values are kept in the ``rules`` dict of ``cells/capcells.tcl``
and the site geometry is derived from them. A Metal5 island of 2.35 um
with 0.24 um of space gives the pitch of 2.59 um. The bottom-plate stack
sits under the MIM, inside the island, so the Metal4 frame under the
gaps has no hole and every gap between islands is shielded from the
Metal3 bottom-plate lines below.

The layout rules (SG13G2 Layout Rules, section 6.11, and the change
history of revision 0.2) removed the former Via4-to-MIM rule MIM.i, and
the kit's KLayout deck, which signoff runs, has no such rule. Magic's
own deck still carries it as a 0.81 um space between Via4 and the
``mimcap`` type. These cells paint the whole MIM as the contact type
``mimcc``, which that rule does not name, so Magic's interactive DRC
reports no error on ``cdac_abut`` (``drc check`` in ``drc(full)``
style, run on 2026-12-25). A MIM drawn as ``mimcap`` with a smaller
``mimcc`` on it is flagged by that rule for a Via4 under it. The kit's
deck and the project's own rule checks are the reference.

Top plates
----------

Sites of one top-plate net share one TopMetal1 sheet. Where two
neighbouring sites belong to different nets, the column or row boundary
between them takes the wider step of 2.90 um, and both landings are
pulled back to 0.055 um outside the MIM. The Vmim cut of Magic's MIM
contact is 0.42 um and centred, so it lies 0.365 um inside the MIM, and
the pulled landing keeps 0.42 um of TopMetal1 around it. TV1.d applies,
since Vmim takes the place of TopVia1 inside a MIM, and the kit's deck
does not check it there. The two pulled landings are 1.64 um apart
(TM1.b), and a landing is 1.695 um from the MIM of the other net.

Where two sites of other nets meet only at a corner, that quadrant of
each landing is cut in the same way. A sheet crosses a wider step that
another row or column needs by reaching half of it from each side. A
site pulled on two opposite sides would leave a landing of 1.26 um,
narrower than TM1.a (1.64 um), so the grid procedure refuses a site that
is one site wide between other nets, and the landing width and the rule
are named in the message.

No TopVia1 fits inside the grid, because Magic's rules keep TopVia1
1.117 um from every MIM contact. The TopMetal1 of the dummies is
therefore taken down to Metal5 and to the Metal4 frame by a strap at the
outer edge of the grid (``left_strap``), and ``TOP`` and ``LTOP`` must
leave the array through sites that carry no MIM. The tiler provides
both.

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - contents
     - ports
   * - ``cdac_unit``
     - 1 by 1 site
     - one MIM, Metal5 plate to BOT
     - TOP (TopMetal1), BOT (Metal3), VSS (Metal4)
   * - ``cdac_dummy``
     - 1 by 1 site
     - one MIM, both plates on VSS, Metal5 through Via4 to Metal4
     - VSS (TopMetal1 and Metal4, joined by the level above)
   * - ``cdac_bridge``
     - 2 by 2 sites
     - four MIMs on their own islands, MIM plates on LTOP, Metal5
       plates joined on Metal3 to TOP
     - LTOP (TopMetal1), TOP (Metal3), VSS (Metal4)
   * - ``cdac_abut``
     - 11 by 7 sites
     - 3 by 3 units on TOP, a bridge unit on LTOP, a dummy ring at least
       two sites wide, the VSS strap on the left edge
     - TOP, LTOP, B1 to B9 (Metal3), VSS
   * - ``cdac_edge``
     - an LTOP sheet of 6 by 4 sites and two dummy rings
     - a bridge unit, an LSB unit L1 beside it, an LSB unit L2 behind a
       Cx unit, 18 Cx units on VCM, VSS dummies 1.64 um from the sheet
       on its left and lower edges (VSSN) and 4.9 um from it on its
       right and upper edges (VSSF)
     - LTOP, TOP, L1, L2, VCM (Metal3), VSS (the frame under the sheet),
       VSSN, VSSF

``cdac_abut`` makes DRC and LVS judge the junctions between units,
dummies and the bridge unit: pulled sides, cut corners, the wider steps
and the strap. ``cdac_edge`` gives the couplings that the tiler needs on
the LSB side. Its dummy rings are on ports of their own so that the
extraction separates the two edge distances. Each cell's schematic
(``cells/*.spice``) is written apart from the layout. The MIM top plate
is the first terminal of ``cap_cmim``.

Results
-------

The figures below come from ``make`` and ``signoff run
signoff/cdac12.toml --only drc,lvs,pex`` on the revision that holds this
document (signoff 1.6c, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - cell
     - DRC (kit deck)
     - LVS
     - area (um2)
     - wiring (fF)
   * - ``cdac_unit``
     - no violation
     - 1 device, 3 ports
     - 6.7081
     - 1.872
   * - ``cdac_dummy``
     - no violation
     - 1 device, 1 port
     - 6.7081
     - 1.005
   * - ``cdac_bridge``
     - no violation
     - 4 devices, 3 ports
     - 26.83
     - 6.362
   * - ``cdac_abut``
     - no violation
     - 77 devices, 12 ports
     - 595.24
     - 41.24
   * - ``cdac_edge``
     - no violation
     - 48 devices, 8 ports
     - 601.90
     - 51.68

The planted fault tests/faults/cut_cmim_spacing.patch moves every MIM
0.05 um towards one edge of its island. The faults check of
``signoff run`` applies it to a copy, rebuilds, and expects DRC to fail
on MIM.c.

The extracted netlists (build/signoff/cdac12/netlists) give the
following couplings. A unit is 2.168 fF.

.. list-table::
   :header-rows: 1

   * - coupling
     - value
     - where
   * - TOP to BOT, lone unit
     - 0.202 fF (2.370 fF with the MIM)
     - ``cdac_unit``
   * - TOP to B5, unit with TOP on all sides
     - 0.236 fF (2.404 fF with the MIM)
     - ``cdac_abut``, centre
   * - TOP to B2, B4, B6, B8, one side pulled
     - 0.196 to 0.208 fF
     - ``cdac_abut``, edges
   * - TOP to B1, B3, B7, B9, two sides pulled
     - 0.166 to 0.175 fF
     - ``cdac_abut``, corners
   * - LTOP to L2, LSB unit inside the LTOP sheet
     - 0.223 fF
     - ``cdac_edge``
   * - LTOP to TOP across the bridge, per MIM
     - 0.223 fF inside the LTOP sheet, 0.212 fF alone, 0.166 fF pulled
       on all sides
     - ``cdac_edge``, ``cdac_bridge``, ``cdac_abut``
   * - BOT to VSS, lone unit
     - 0.559 fF
     - ``cdac_unit``
   * - LTOP to VSS TopMetal1 1.64 um away
     - 2.16 fF on 25.9 um of edge, 0.083 fF/um
     - ``cdac_edge``, VSSN
   * - LTOP to VSS TopMetal1 4.9 um away
     - 0.80 fF on 25.9 um of edge, 0.031 fF/um
     - ``cdac_edge``, VSSF
   * - LTOP to the frame under the sheet
     - 0.55 fF for 24 sites
     - ``cdac_edge``, VSS
   * - bridge Metal5 (TOP) to the plate of an LSB unit beside it
     - 0.491 fF, 0.23 unit
     - ``cdac_edge``, TOP to L1
   * - bridge Metal5 (TOP) to the plate of an LSB unit behind a Cx unit
     - none extracted
     - ``cdac_edge``, TOP to L2
   * - bridge Metal5 (TOP) to the Cx plates and their Metal3
     - 3.59 fF
     - ``cdac_edge``, TOP to VCM

The edge figures agree with the 0.082 fF/um at 1.64 um and 0.031 fF/um
at 4.92 um that the plan takes for a TopMetal1 edge.

Notes for the tiler
-------------------

An LSB plate beside the bridge couples 0.23 unit straight to ``TOP``,
past the bridge, while one behind a Cx unit couples none that the
extraction resolves. The bridge block is therefore ringed by Cx units,
whose bottom plates stay at VCM, and the direct coupling of every
capacitor to ``TOP`` must stay below 0.05 unit.

The parasitic from a top plate to its own bottom plate depends on the
neighbours. A unit whose landing is pulled on one side carries 0.03 to
0.04 fF less, and one pulled on two sides 0.06 to 0.07 fF less, than a
unit inside its sheet, 1.3 to 3.2 percent of a MIM. The units on the
edge of each active block must be spread over the capacitors in
proportion to their size, or the active units ringed by MIMs of the same
top net whose bottom plates are fixed. ``gledac build`` compares the
extracted capacitance per MIM of the arrays within 0.1 percent.

VSS TopMetal1 1.64 um from LTOP adds 0.083 fF per um of edge to Cp, and
at 4.9 um 0.031 fF/um, so the VSS dummy ring of the MSB block keeps
4.9 um from the LTOP sheet, and the LTOP sheet is ringed by Cx units
instead of dummies.

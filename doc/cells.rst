Capacitor leaf cells
====================

Every capacitor of ``cdac12`` is built from one site, drawn by
``cells/capcells.tcl`` and placed on a fixed grid. A site holds one
``cap_cmim`` of 1.15 um by 1.15 um on its own Metal5 island. The unit
cell, the dummy and the bridge unit differ only in where the two plates
go. ``cells/draw.tcl`` runs the scripts in Magic, and ``make`` writes
build/mag and build/gds.

Site
----

.. list-table::
   :header-rows: 1

   * - item
     - value
     - set by
   * - MIM
     - 1.15 um by 1.15 um, 1.3225 um2
     - MIM.a (1.14 um) and MIM.f (1.30 um2)
   * - unit capacitance
     - 2.17 fF typical (1.5 fF/um2 and 40 aF/um of edge in the kit model)
     - kit model ``cap_cmim``
   * - Metal5 island
     - 2.35 um square, MIM centred on it
     - MIM.c (0.6 um)
   * - Via4 tab
     - 0.30 um by 0.46 um below the island, Via4 0.815 um from the MIM
     - MIM.i of Magic's rule deck (0.81 um)
   * - pitch
     - 2.80 um (x) by 3.05 um (y), 8.54 um2
     - TM1.b in x, the tab and 0.24 um of wide Metal5 space in y
   * - bottom plate
     - Via4, Metal4 pad, Via3, Metal3 pad (the port BOT)
     -
   * - top plate
     - TopVia1 over the MIM, TopMetal1 sheet (the port TOP or LTOP)
     - MIM.d, TM1.a, TM1.b

The x pitch follows from TopMetal1. A landing that faces a site of
another top-plate net is pulled back to the edge of the MIM contact, and
two such landings must keep 1.64 um (TM1.b), so the pitch is at least
1.15 + 1.64 = 2.79 um. The y pitch is the island (2.35 um), the Via4 tab
(0.46 um) and the space of 0.24 um from the tab to the island below.
Via4 cannot sit under the island, because it must keep 0.81 um from the
MIM.

The plan assumed a pitch of about 2.6 um. The area of the sites at
2.80 um by 3.05 um, and what it leaves of the 100,000 um2 for the
switches and the routing, are given in doc/sizing.rst from ``gledac
noise``. ``gledac build`` will print the estimate again before it tiles.

A Metal4 frame on VSS lies under the gaps between islands and shields
them from the bottom-plate lines below. The frame has a hole of 0.77 um
by 1.13 um around each bottom-plate stack, so a small part of each gap
is not shielded.

Top plates
----------

Sites of one top-plate net share one TopMetal1 sheet. Where two sites of
different nets meet, both landings are pulled back to the MIM contact,
and where they meet only at a corner, that quadrant of each landing is
cut. A net region must therefore be at least two sites wide in each
direction (TM1.a), and the grid procedure refuses a site that is one
site wide between other nets.

No TopVia1 fits inside the grid. Magic's rules keep TopVia1 1.117 um
from every MIM contact, and the gap between two MIMs is 1.65 um wide.
The TopMetal1 of the dummies is therefore taken down to Metal5 and the
Metal4 frame by a strap at the outer edge of the grid
(``left_strap``), and ``TOP`` and ``LTOP`` must leave the array through
sites that carry no MIM. The tiler provides both.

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
     - one MIM, both plates on VSS, no bottom-plate stack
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

The abutment cell exists so that DRC and LVS judge the junctions
between units, dummies and the bridge unit: pulled sides, cut corners,
the frame holes that reach into the site below, and the strap. Its TOP
sheet and the Metal5 plates of its bridge unit are joined by the level
above, as in the array.

Each cell's schematic (``cells/*.spice``) is written apart from the
layout. The MIM top plate is the first terminal of ``cap_cmim``.

Results
-------

The figures below come from ``make`` and
``signoff run signoff/cdac12.toml`` on the revision that holds this
document (signoff 1.6c, 2026-12-24).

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
     - 8.54
     - 2.253
   * - ``cdac_dummy``
     - no violation
     - 1 device, 1 port
     - 8.54
     - 1.172
   * - ``cdac_bridge``
     - no violation
     - 4 devices, 3 ports
     - 34.16
     - 7.931
   * - ``cdac_abut``
     - no violation
     - 77 devices, 12 ports
     - 687.47
     - 47.84

The planted fault tests/faults/cut_cmim_spacing.patch moves every MIM
0.05 um towards one edge of its island. The faults check of the same run
applies it to a copy, rebuilds, and DRC reports MIM.c on every cell.

The extracted netlists (build/signoff/cdac12/netlists) give the
following wiring capacitances.

.. list-table::
   :header-rows: 1

   * - coupling
     - value
     - where
   * - TOP to BOT, lone unit
     - 0.253 fF
     - ``cdac_unit``
   * - TOP to B5, unit with TOP on all sides
     - 0.306 fF
     - ``cdac_abut``, centre
   * - TOP to B2, B4, B6, B8, one side pulled
     - 0.226 to 0.255 fF
     - ``cdac_abut``, edges
   * - TOP to B1, B3, B7, B9, two sides pulled
     - 0.182 to 0.202 fF
     - ``cdac_abut``, corners
   * - BOT to VSS, lone unit
     - 0.730 fF
     - ``cdac_unit``
   * - LTOP to TOP across the bridge, per MIM
     - 0.281 fF (sheet whole), 0.193 fF (pulled on all sides)
     - ``cdac_bridge``, ``cdac_abut``
   * - LTOP to VSS, bridge sheet ringed by dummies
     - 1.58 fF on a perimeter of 16.3 um, 0.097 fF/um
     - ``cdac_abut``

The LTOP edge figure agrees with the 0.082 fF/um that the plan gives for
a TopMetal1 edge at 1.64 um from VSS, the rest being the Metal5 and
Metal4 below the edge.

Open points for the tiler
-------------------------

The parasitic from a top plate to its own bottom plate depends on the
neighbours. A unit whose landing is pulled on one side carries about
0.06 fF less, and one pulled on two sides about 0.11 fF less, than a
unit inside its sheet, which is 3 to 5 percent of a MIM. If the units on
the edge of the MSB array fell unevenly on the capacitors, C2 could
differ by several units from its nominal ratio, far past the INL limit.
The tiler must give each capacitor a share of edge units in proportion
to its size, or surround the active units with a ring of MIMs on the
same top net whose bottom plates are fixed (Cx, whose bottom plates
stay at VCM, can form it on the LSB side). ``gledac build`` compares the
extracted capacitance per MIM of the arrays within 0.1 percent.

The plan keeps VSS TopMetal1 at least 4.9 um from the LTOP sheet. A
dummy next to LTOP is at 1.65 um, as in ``cdac_abut``, so the dummies
beside LTOP need their TopMetal1 moved away or their MIM left out, and
the dummy ring of the LSB side has to be planned with that rule.

Nothing above the arrays is kept clear yet. TopMetal2 routing or metal
fill over the LTOP sheet adds to Cp after sign-off. The array must carry
no-fill and no-routing regions up to TopMetal2 over both sheets, and the
datasheet must state the keep-out.

The LTOP ports will also see the sampling switch of the user. Its
capacitance has to be a fixed load stated in the port table, connected
in every bench, and counted in the Cp budget and in the trim.

Design review
=============

The plan of ``cdac12`` went through one review before design work, and a
second set of cases was raised later by reading the plan and the
specification. Each case is listed below with the part of the design
that answers it and the test, check or issue part that covers it. A case
whose part is not built yet is named as such, and the item stands in
signoff/pending under the row given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or issue part
   * - 1
     - LSB capacitors on cells with a shared Metal5 plate carry less
       top-to-bottom parasitic per MIM than unit cells, and 0.3 percent
       already gives 1.65 LSB of INL
     - high
     - every MIM of the array, the bridge included, is one site with its
       own Metal5 island (doc/cells.rst). The extraction of
       ``cdac_abut`` shows that a unit on the edge of its sheet still
       carries 0.03 to 0.07 fF less than one inside it, so the tiler must
       balance edge units
     - LVS and extraction of ``cdac_unit``, ``cdac_bridge`` and
       ``cdac_abut`` in ``signoff run``; ``make measure`` compares the
       capacitance per MIM of the two arrays within 0.1 percent
       (tests/extraction.test, extraction-2.2, 2.3). The tiled array reads
       0.137 percent, because the MSB units that face the dummy ring carry
       less wiring than those inside (pending:
       gledac:build:per_mim_agreement)
   * - 2
     - a trim read from the last extraction is missing in a clean
       checkout, and a silent Cp of zero gives 5 LSB of INL
     - high
     - the trim is a committed view with a ``[[rebuilt]]`` entry, and a
       missing or unreadable extraction is an error
     - cells/cdac12.trim (-13 units) and the ``rebuilt`` check of
       ``signoff run``; tests/extraction.test (extraction-1.*, 4.*)
   * - 3
     - the LSB node passes 1.4 V at ff_hot once decisions carry the
       errors that the settling rows and the redundancy allow
     - high
     - ``gledac split`` sizes Cx with a charge model of the array as
       wired over every decision path with errors within 65 percent of
       q, and the excursion bench forces the worst path
     - tests/split.test (split-2.*, split-3.*, the charge model with
       comparator errors picks px = 39). The excursion bench is not
       built yet (pending: cdac12:spec:lsb_node_m*)
   * - 4
     - one bridge unit short does not fail DNL (true DNL 0.99 LSB),
       while INL reads 3 LSB
     - high
     - the fault is planted as one bridge unit of four MIMs and caught
       by inl_max. The dnl_max entry stays and is listed as a miss
       where it does not fail
     - faults bridge_one_unit_short_inl and _dnl in ``signoff run``: DNL
       stays at 0.98 LSB (a listed miss), and inl_max fails without the
       fault as well, so neither catches it yet (pending:
       cdac12:faults:bridge_one_unit_short_*)
   * - 5
     - a short bridge planted before the trim is trimmed away
     - high
     - the fault patch drops one bridge unit after the trim, and the
       trim may move C0 + Cx only as far as the Cp budget explains
     - ``gledac split -cp`` refuses a trim past 30 units
       (tests/split.test, split-5.*); the fault patch
       (tests/faults/bridge_one_unit_short.patch) changes the bridge
       block of the trimmed array
   * - 6
     - a bridge cell's Metal5 beside an LSB cell couples to TOP past the
       bridge (0.4 to 0.5 LSB per edge)
     - medium
     - Cx units ring the bridge cells (case 21). In ``cdac_edge`` an LSB
       plate beside the bridge couples 0.491 fF (0.23 unit) to TOP, and
       one behind a Cx unit couples none that the extraction resolves
     - ``cdac_edge`` in ``signoff run`` (doc/cells.rst). The ring rule
       check and the coupling check of the tiled array are not built yet
       (pending: gledac:rules:dummy_ring_and_shield, gledac:build)
   * - 7
     - a .noise analysis of the top node reads about twice the sampled
       kT/C noise
     - medium
     - the noise bench samples with trnoise on the sampling resistors
       over a fixed count of seeded runs
     - tests/noise.test (noise-1.*, kT/C by hand). The noise bench is
       not built yet (pending: cdac12:spec:ktc_noise)
   * - 8
     - resistance extraction of about 8,500 MIMs may not fit the CI
       budget
     - medium
     - the whole array is timed with ``signoff extract`` once tiled
     - not built yet (pending: gledac:build)
   * - 9
     - the exact solve of eq. (44) for the binary case gives px = 135.10
       and Cs = 446.97 units, not 447.0114
     - low
     - tests hold eq. (45) to px > 135 and print the exact solve beside
       the thesis value
     - tests/split.test (split-1.3, split-1.4)
   * - 10
     - a switch cell per few units takes at least 64,000 um2, and with
       the capacitor sites passes 0.1 mm2
     - high
     - one switch per capacitor and side, 28 in all, with 8 units per
       finger (doc/switch.rst). The sites are 2.59 um square (case 14).
       The areas of the sites, the switch cells and the routing
       channels are given in doc/sizing.rst
     - ``cdac_sw1`` and ``cdac_sw109`` in ``signoff run`` (DRC, LVS,
       extraction, the switch testbench). ``gledac noise`` estimates the
       array with 5 um routing channels and refuses an estimate past
       100,000 um2 (tests/noise.test, noise-4.*). The tiled array is not
       built yet (pending: gledac:build, cdac12:spec:area)
   * - 11
     - 1,602 switch cells make a transient take 14 to 42 minutes
     - high
     - 28 switch cells, and the settle reference runs in the same
       transient. A switch cell of 109 fingers has 494 transistor fingers
     - switch testbench time in ``signoff run``. The settle bench is not
       built yet (pending: cdac12:spec:settle_c*)
   * - 12
     - LTOP TopMetal1 beside VSS TopMetal1 at 1.64 um adds 23 to 25 units
       of Cp
     - medium
     - VSS TopMetal1 keeps at least 4.9 um from LTOP. ``cdac_edge``
       measures 0.083 fF/um for an LTOP edge 1.64 um from VSS TopMetal1
       and 0.031 fF/um at 4.9 um, as the plan takes (doc/cells.rst)
     - ``gledac split -cp`` takes the trim range of 30 units
       (tests/split.test, split-5.2, split-5.3). The tiled array keeps
       4.9 um (rules/array.py, keepout_tm1), and its Cp is 14.38 units
       once the plate through the Metal5 slots is left out
       (doc/array.rst)
   * - 13
     - eq. (19) counts one side, so a check against it on cdac12 is off
       by 1.7 to 3.4 times
     - medium
     - e_cr2 is per side, and a charge model of the array as wired
       gives 583.84 C R^2 per side at px = 39; it counts the MIMs
       alone, not the bottom-plate wiring (doc/sizing.rst)
     - tests/split.test (split-4.1 holds the model to eq. (19) per side
       and for both sides, split-4.2). The energy bench is not written,
       and switching_energy is a stretch row that signoff prints as not
       measured

Second set of cases
-------------------

Both cases hold for the plan and return as cases 16 and 17 of the
review of the change below, where their covering parts are named.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or issue part
   * - 1
     - the user's sampling switch on LTOPP and LTOPN adds about 30 fF
       (14 units) of Cp that no bench carries, about 3.5 LSB of INL
     - high
     - the port table states a fixed LTOP load, every bench connects it,
       and the Cp budget and the trim count it
     - case 16 below
   * - 2
     - TopMetal2 routing or fill over the LTOP sheet adds Cp after sign-off
       (a 20 um VSS strap over 120 um adds about 14 units)
     - high
     - no-fill and no-routing regions up to TopMetal2 over both sheets,
       required by the layout rule check and stated in the datasheet
     - case 17 below

Found during the work
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or issue part
   * - 1
     - eq. (16) as printed gives twice OR (438 instead of 219 for N = 10,
       M = 12 of section 3.2.1)
     - low
     - ``gledac weights`` drops the factor of 2 and prints the result as
       OR_EQ16 beside OR from eq. (11), and stops if they differ
     - tests/weights.test
   * - 2
     - the first cells, at 2.80 um by 3.05 um, kept the Via4 tab 0.81 um
       from the MIM after a rule that the layout rules have since
       removed
     - medium
     - the cells are redrawn at 2.59 um with the stack under the MIM
       (case 14)
     - tests/cells.test, DRC of every leaf cell
   * - 3
     - no TopVia1 fits inside the grid (1.117 um from every MIM contact
       against a gap of 1.65 um), so the dummy top plates and the top
       nets can only be brought out at the edge of the array
     - medium
     - a TopMetal1 strap on the edge of the dummy ring ties the dummy
       plates to VSS, and TOP and LTOP leave through sites without MIM
     - ``cdac_abut`` (strap). Feed-through sites are part of ``gledac
       build``
   * - 4
     - the top-to-bottom parasitic of a unit depends on its neighbours
       (0.236 fF inside a sheet, 0.166 fF at a corner)
     - high
     - the tiler balances edge units among the capacitors or rings the
       active units with MIMs of the same top net (doc/cells.rst)
     - not built yet (pending: gledac:build)
   * - 5
     - the REF and VSS paths of the switch are not interlocked with each
       other, so a change of D while S is high could join REF and VSS
       through BOT for a moment
     - medium
     - D must be stable from before S rises until after S falls, as the
       SAR logic sets each decision before its S (doc/switch.rst, Operation)
     - not simulated. The SAR logic is not built yet (pending: sarlogic)
   * - 6
     - ngspice reads a failed measurement as 1 where it is the first
       argument of min or max, so a summary figure could print a value
       although one of its inputs was not found
     - medium
     - each summary of the switch testbench adds the sum of its inputs
       at zero weight, so that it fails with any failed input
     - tests/bench.test
   * - 7
     - the LSB excursion was taken over a sweep of sampled inputs, which
       missed the worst input by up to 0.13 mV, so the px of ``-cx auto``
       moved between 36 and 39 with the count of inputs (36 at 3,992 to
       4,000 and at 8,001 inputs, 39 at 4,001)
     - medium
     - the excursion is taken over intervals of the input on which each
       decision path holds, so it does not depend on a count of inputs
       (doc/sizing.rst)
     - tests/split.test (split-2.8 against a sweep, split-3.4 with 101
       inputs)
   * - 8
     - tcllib's ``math::statistics::Inverse-cdf-normal`` interpolates a
       table that ends near z = 5.16, short of the 5.374 that the
       comparator noise needs
     - medium
     - the normal quantile comes from tcllib's ``math::special::invnorm``
     - tests/noise.test (noise-2.3 against mpmath down to a tail of
       1e-15)
   * - 9
     - Magic's extraction takes TopMetal1 over each 0.24 um gap between
       Metal5 islands as a plate onto the Metal4 shield, 54.85 fF (22.93
       units) of LTOP to VSS a side, which put Cp at 35.67 units, past the
       trim range; a 2D field solve of the slot gives 1/4,000 of the plate
     - high
     - ``gledac build -slots`` leaves the plate on the slot area that
       rules/array.py measures out of Cp (13.11 units, trim -13), and
       signoff's netlist, which keeps it, stands in signoff/pending as a
       fault of the tool
     - tests/extraction.test (extraction-4.3 to 4.8), tests/array_rules.test
       (array_rules-1.3a, 2.4, 4.3); doc/slot_field.py and
       doc/slot_cut.py, run once (doc/array.rst); pending:
       gledac:tool:slot_coupling
   * - 10
     - the capacitors of the MSB block differ in capacitance per MIM
       (2.3884 fF for C2, 2.3919 fF for C3), and 0.15 percent of C3 is
       0.73 LSB, so DNL stays near 1 LSB and 2 codes go missing at ff_hot
       even without the slot plate
     - high
     - the ring sides are dealt in proportion and the taps stand between
       spare sites (case 25 below)
     - ``make measure`` (MSB_SPREAD_PERCENT, 0.0028 percent a side);
       tests/extraction.test (extraction-6.2)
   * - 11
     - documents took the switch bench's load for the array's, named no
       source for REF and VCM, and the energy model omitted the wiring
     - medium
     - stated in doc/switch.rst, doc/array.rst (Ports), doc/sizing.rst
     - none; no bench measures the array's return to VCM

Review of the change to pitch, LTOP load and keep-out
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or issue part
   * - 14
     - at 2.80 um by 3.05 um the array's floorplan takes about
       101,400 um2
     - high
     - sites of 2.59 um with the bottom-plate stack under the MIM, as the
       layout rules allow since MIM.i was removed (doc/cells.rst)
     - DRC, LVS and extraction of the four capacitor cells and
       ``cdac_edge`` in ``signoff run``; ``gledac noise`` estimates the
       area from the new site (tests/noise.test, noise-4.*). The area of
       the tiled array is not measured yet (pending: cdac12:spec:area)
   * - 15
     - the kit's deck passed Metal5 islands 0.23 um apart, under M5.e
     - high
     - the project's own wide-metal space check, ``gledac rules``, runs
       on every leaf cell
     - tests/rules.test (Metal5 islands at 0.235 um fail and at 0.24 um
       pass); the ``rules`` target of ``make test``
   * - 16
     - a sampling switch on LTOP adds about 30 fF that no bench carries
     - high
     - a fixed external load of 10 fF on each LTOP in the port table, the
       trim and every bench
     - ``make measure`` counts 4.18 units of load; the steps bench
       carries an sg13_lv NMOS of 10.04 fF on each LTOP (doc/steps.rst)
   * - 17
     - metal or fill over the LTOP sheet after sign-off changes Cp
     - high
     - the kit's NoMetFiller marker over both arrays, which the kit's
       fill scripts honour on Metal1 to TopMetal2, and an OBS on
       TopMetal2 in the LEF, both required by the rule check and stated
       in the datasheet
     - rules/array.py (nofill, lef_obs) in ``gledac check``;
       tests/array_rules.test (array_rules-7.*, 8.1). The datasheet is
       not written yet (pending: gledac:datasheet)
   * - 18
     - a landing pulled to the MIM edge encloses the Vmim by only
       0.365 um, under TV1.d
     - medium
     - a step of 2.90 um where the top-plate net changes, with landings
       0.055 um past the MIM
     - tests/cells.test (cells-1.2, cells-2.*); DRC of ``cdac_abut``
   * - 19
     - C0 + Cx cannot ring the LSB side, so VSS dummies would sit beside
       LTOP
     - high
     - Cx is at least the ring's site count plus the trim range, and
       ``split -cx auto`` takes the larger of that and the excursion
       bound
     - not built yet (pending: gledac:build)
   * - 20
     - an off NMOS as the LTOP load leaks about 6 LSB of charge over a
       conversion at ff_hot
     - high
     - the bench load has drain and source on LTOP, and the port table
       states at most 1 nA of leakage at 125 C
     - not built yet (pending: cdac12:spec:settle_c*, gledac:datasheet)
   * - 21
     - a one-site VSS ring round the bridge cannot be drawn, and a
       two-site ring adds about 20 units of Cp
     - medium
     - Cx units ring the bridge block, their Metal5 at VCM shielding the
       bridge's TOP plate from the LSB plates
     - ``cdac_edge`` (an LSB plate behind a Cx unit couples none to TOP
       that the extraction resolves). The coupling check of the tiled
       array is not built yet (pending: gledac:build)
   * - 22
     - the CI budget does not close with the leaf cells at 27 minutes
       and the array's share added
     - medium
     - budgets per stage, and the switch bench split into a dead-time
       deck and a settling deck
     - not built yet (pending: gledac:build)
   * - 23
     - one rc transient of the array's size takes about 273 s, so the
       planned bench runs need 4.8 times the bench budget
     - high
     - ``option klu`` in every bench, rc and the transistor switches
       only where settling is judged, a lighter netlist elsewhere
     - the steps bench keeps the capacitors of the extracted netlist,
       about 5 s a run against 5 min for the whole netlist, with steps
       equal within 0.17 percent at tt (doc/steps.rst). The settle
       bench is not written (pending: cdac12:spec:settle_c*)

Review of the change to the MSB surroundings and the extraction
---------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix or reason
     - covering test or issue part
   * - 25
     - the kit's per-layer nofill layers (datatype 23) are read by Magic
       as obstructions, so every sidewall and fringe beside them drops
       from the extraction
     - high
     - the tiler draws the kit's NoMetFiller marker (160/0) over the
       arrays in place of the nofill layers; Magic reads it onto its
       comment plane and extracts the metal as drawn
     - rules/array.py (nofill: the marker over every MIM and array, no
       datatype 23 drawn), tests/array_rules.test (array_rules-7.1 to
       7.4); ``study/nofill_marker.sh``, whose extractions with and
       without the marker agree in every net pair (doc/array.rst)
   * - 30
     - a spread of 0.02 percent per MIM between C2, C3 and C4 gives a
       DNL of 0.175 LSB and an INL of 0.17 LSB in a SAR model, not the
       0.1 LSB that the plan gave
     - low
     - the spread is held within 0.01 percent of the MSB unit; the
       sides that face the dummy ring are dealt to C2, C3 and C4 in
       proportion to their units (80, 46 and 26 sides), and no unit
       stands beside a tap
     - ``make measure`` prints MSB_SPREAD_PERCENT (0.0028 percent on
       each side); tests/extraction.test (extraction-2.4 to 2.7, the SAR
       model at 0.01 and 0.02 percent, and 6.2 on the extraction);
       tests/array.test (array-1.16, 1.17)

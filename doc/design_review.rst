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
       carries 0.05 to 0.12 fF less than one inside it, so the tiler must
       balance edge units
     - LVS and extraction of ``cdac_unit``, ``cdac_bridge`` and
       ``cdac_abut`` in ``signoff run``. The comparison of the
       capacitance per MIM within 0.1 percent is part of ``gledac
       build`` (pending: gledac:build)
   * - 2
     - a trim read from the last extraction is missing in a clean
       checkout, and a silent Cp of zero gives 5 LSB of INL
     - high
     - the trim is a committed view with a ``[[rebuilt]]`` entry, and a
       missing or unreadable extraction is an error
     - not built yet (pending: gledac:lsb_parasitic_trim)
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
     - not built yet (pending: gledac:fault:bridge_one_unit_short)
   * - 5
     - a short bridge planted before the trim is trimmed away
     - high
     - the fault patch drops one bridge unit after the trim, and the
       trim may move C0 + Cx only as far as the Cp budget explains
     - ``gledac split -cp`` refuses a trim past 30 units
       (tests/split.test, split-5.*). The trim view and the fault are
       not built yet (pending: gledac:lsb_parasitic_trim,
       gledac:fault:bridge_one_unit_short)
   * - 6
     - a bridge cell's Metal5 beside an LSB cell couples to TOP past the
       bridge (0.4 to 0.5 LSB per edge)
     - medium
     - VSS dummies ring the bridge cells. ``cdac_abut`` draws the bridge
       unit inside a dummy ring, and DRC and LVS pass on it
     - ``cdac_abut`` in ``signoff run``. The ring rule check is not built
       yet (pending: gledac:rules:dummy_ring_and_shield)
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
       finger (doc/switch.rst). The sites measured here are 2.80 um by
       3.05 um. The areas of the sites, the switch cells and the routing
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
     - VSS TopMetal1 keeps at least 4.9 um from LTOP. ``cdac_abut``
       measures 0.097 fF/um for an LTOP edge beside dummies at 1.65 um,
       close to the plan's 0.082 fF/um, so the dummies beside LTOP must
       change (doc/cells.rst)
     - ``gledac split -cp`` takes the trim range of 30 units
       (tests/split.test, split-5.2, split-5.3). The tiler is not built
       yet (pending: gledac:build, gledac:lsb_parasitic_trim)
   * - 13
     - eq. (19) counts one side, so a check against it on cdac12 is off
       by 1.7 to 3.4 times
     - medium
     - e_cr2 is per side, and the hand value comes from a charge model
       of the array as wired (583.84 C R^2 per side at px = 39)
     - tests/split.test (split-4.1 holds the model to eq. (19) per side
       and for both sides, split-4.2). The energy bench is not written,
       and switching_energy is a stretch row that signoff prints as not
       measured

Second set of cases
-------------------

Both cases hold for the plan. Neither part is built yet, so the rule is
written into doc/cells.rst, and the array's rows in signoff/pending
(gledac:build, gledac:lsb_parasitic_trim and
cdac12:spec:inl_max) stay open until the tiled array is judged with them.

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
     - not built yet
   * - 2
     - TopMetal2 routing or fill over the LTOP sheet adds Cp after sign-off
       (a 20 um VSS strap over 120 um adds about 14 units)
     - high
     - no-fill and no-routing regions up to TopMetal2 over both sheets,
       required by the layout rule check and stated in the datasheet
     - not built yet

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
     - the plan's pitch of about 2.6 um leaves out the pulled TopMetal1
       landings (TM1.b) and the Via4 tab (0.81 um from the MIM)
     - medium
     - the pitch is 2.80 um by 3.05 um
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
       (0.306 fF inside a sheet, 0.182 fF at a corner)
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

Bottom-plate switch
===================

Every capacitor of ``cdac12`` has one switch on each side, 28 in all.
The switch ``cdac_swN`` connects the bottom plates of its capacitor to
VCM, REF or VSS, as merged-capacitor switching requires. It consists of
one decoder (``cdac_swdec``) and N fingers (``cdac_swfinger``) in
parallel, all driven by the same four gate nets. ``cells/switch_netlist.tcl
N FILE`` writes the schematic of a cell with N fingers.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - S
     - input
     - low holds BOT at VCM, high connects BOT as D selects
   * - D
     - input
     - decision, low selects REF and high selects VSS. It must not change
       while S is high
   * - BOT
     - inout
     - bottom plates of the capacitor
   * - REF
     - supply
     - high reference (vdd in the testbench)
   * - VCM
     - supply
     - common-mode level (vdd/2 in the testbench)
   * - VDD
     - supply
     - supply of the decoder and bulk of the PMOS devices
   * - VSS
     - supply
     - low reference, supply of the decoder and bulk of the NMOS devices

Operation
---------

A finger holds four devices of 1 um by 0.13 um. An NMOS connects BOT to
VSS (gate GNV), a transmission gate of one NMOS and one PMOS connects
BOT to VCM (gates GNT and GPT), and a PMOS connects BOT to REF (gate
GPR). The decoder drives the four gate nets as follows.

.. list-table::
   :header-rows: 1

   * - S
     - D
     - BOT
     - GNV
     - GNT
     - GPT
     - GPR
   * - 0
     - 0 or 1
     - VCM
     - 0
     - 1
     - 0
     - 1
   * - 1
     - 0
     - REF
     - 0
     - 0
     - 1
     - 0
   * - 1
     - 1
     - VSS
     - 1
     - 0
     - 1
     - 1

GNV, GNT and GPR are each driven by a three-input NAND and an inverter
of four fingers, and GPR has one inverter more for its polarity. GPT is
driven from GNT by a further inverter of four fingers, so the NMOS of
the transmission gate turns on before its PMOS and turns off before
it.

The paths break before they make because every NAND takes the driven
gate nets of the opposite path as inputs. The REF and VSS paths take
GPT, so they can turn on only after the later device of the transmission
gate is off. The VCM gate takes GPR and the inverse of GNV, so it can
turn on only after the REF or VSS path is off. The feedback is taken
after the inverters, on the nets that carry the gate load of every
finger, so the interlock holds for any finger count.

In the layout the feedback is taken at the driver outputs in the
decoder. Each gate net runs over the fingers on a poly bus that is
contacted at every gate and strapped by Metal1 0.26 um wide (0.110 Ohm
per square in the kit's extraction rules). In ``cdac_sw109`` the strap
is about 56 um long and has about 24 Ohm against about 0.3 pF of gate
load, so the last finger lags the driver by a few ps. The dead times are
190 ps or more in ``cdac_sw109`` at every corner, so the lag is
negligible. The dead times of the extracted run and the measured lag
along the strap are given under Results.

The REF and VSS paths are not interlocked with each other. D must
therefore be stable from before S rises until after S falls.

Sizing
------

The load of a finger is 8 units at most. The VCM gate is the weakest
path, because each device of the transmission gate has only about vdd/2
of gate drive when BOT is near VCM. At ss, -40 C and 1.08 V it has
about 173 kOhm um, so a finger of 1 um devices has 173 kOhm. With 8
units of 2.37 fF (the MIM at the wcs corner) and 1.23 fF to VSS each,
the time constant of BOT is about 5.0 ns. It must stay below 8 ns at
ss_cold, which leaves a margin of 1.6 by hand. The testbench measures
5.9 ns for ``cdac_sw109`` on the schematic and on the extracted
netlist, a margin of 1.35.

A capacitor of U units per side gets ceil(U/8) fingers.

.. list-table::
   :header-rows: 1

   * - capacitor
     - units per side
     - fingers
     - units per finger
     - cell
   * - C2
     - 872
     - 109
     - 8.00
     - ``cdac_sw109``
   * - C3
     - 501
     - 63
     - 7.95
     - ``cdac_sw63``
   * - C4
     - 288
     - 36
     - 8.00
     - ``cdac_sw36``
   * - C5
     - 660
     - 83
     - 7.95
     - ``cdac_sw83``
   * - C6
     - 380
     - 48
     - 7.92
     - ``cdac_sw48``
   * - C7
     - 216
     - 27
     - 8.00
     - ``cdac_sw27``
   * - C8
     - 124
     - 16
     - 7.75
     - ``cdac_sw16``
   * - C9
     - 72
     - 9
     - 8.00
     - ``cdac_sw9``
   * - C10
     - 40
     - 5
     - 8.00
     - ``cdac_sw5``
   * - C11
     - 24
     - 3
     - 8.00
     - ``cdac_sw3``
   * - C12
     - 12
     - 2
     - 6.00
     - ``cdac_sw2``
   * - C13
     - 8
     - 1
     - 8.00
     - ``cdac_sw1``
   * - C14
     - 4
     - 1
     - 4.00
     - ``cdac_sw1``
   * - C15
     - 4
     - 1
     - 4.00
     - ``cdac_sw1``
   * - one side
     - 3205
     - 404
     -
     - 14 cells
   * - both sides
     - 6410
     - 808
     -
     - 28 cells

``cdac_sw109`` (C2, 100 Ohm of routing) and ``cdac_sw1`` (C13, 20 Ohm)
carry the full load of 8 units per finger, so the testbench measures
these two.

Layout
------

``make`` draws the cell with ``cells/switch.tcl`` through
``cells/draw.tcl``. The script paints every shape itself and uses no
cell of the kit. The cell is 12.2 um tall, which is four unit pitches of
3.05 um, and 30.41 + 0.51 (N - 1) um wide for N fingers.

.. list-table::
   :header-rows: 1

   * - cell
     - fingers
     - width
     - area
   * - ``cdac_sw1``
     - 1
     - 30.41 um
     - 371.0 um2
   * - ``cdac_sw109``
     - 109
     - 85.49 um
     - 1043.0 um2

VSS runs on Metal1 along the bottom edge over a continuous p-tap, and
VDD on Metal1 along the top edge over a continuous n-tap. The n-well
covers the cell above y = 4.5 um. Every N+ area lies within about 4 um
of the p-tap, well inside the 20 um of LU.b.

The fingers form four rows. From bottom to top they are the NMOS to
VSS, the NMOS of the transmission gate, the PMOS of the transmission
gate and the PMOS to REF. Each row is one diffusion strip with its gates
at a pitch of 0.51 um. The even contact columns are taken on Metal1 to
the source rail of their row (VSS, VCM, VCM and REF). The odd columns go
up through Via1 to one Metal2 sheet, which is BOT for all four rows. The
gates of a row hang from the poly bus of their gate net, which lies
beside the row.

The decoder lies to the left of the fingers. Its eleven gates share one
NMOS row (1.0 um) and one PMOS row (1.5 um), and their poly runs
vertically from one row to the other. Between the rows lie 13 Metal2
tracks, one per net, and the gates sit on slots of 0.4 um. Neighbouring
gates share their rail columns. The output tracks GNV, GNT, GPT and GPR
line up with the four bus straps and continue onto them through one
Via1 each.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - S, D
     - Metal2
     - their tracks in the decoder
   * - BOT
     - Metal2
     - the sheet over the fingers
   * - REF, VCM
     - Metal1
     - the source rails of the fingers
   * - VDD, VSS
     - Metal1
     - the rails along the top and bottom edges

The gate nets carry labels (GNV, GNT, GPT and GPR) on their straps next
to the decoder, so that a testbench can probe them in the extracted
netlist as well as in the schematic.

Hand estimate
-------------

The time constant of a finger is the resistance of its VCM gate times 8
units of the MIM and the 1.23 fF that each unit adds to VSS (0.73 fF
measured on the extracted unit cell and about 0.5 fF of routing). The
kit's corners scale ``cap_carea`` of ``cmim_core`` (1.5 fF/um2 at typ,
0.9 times that at bcs and 1.1 times at wcs) and leave its edge term at
40 aF/um, so the unit is 2.17 fF at typ, 1.97 fF at bcs and 2.37 fF at
wcs. The temperature coefficient of the MIM changes it by less than
0.05 percent at either extreme.

For ``cdac_sw109`` the routing resistance of 100 Ohm adds to the finger
resistance divided by 109. The resistance below is ``small_r_vcm`` of
the testbench, and the measured columns come from the schematic run
(Results).

.. list-table::
   :header-rows: 1

   * - corner
     - R per finger
     - load per finger
     - cdac_sw1 hand
     - cdac_sw1 measured
     - cdac_sw109 hand
     - cdac_sw109 measured
   * - tt
     - 7.27 kOhm
     - 27.2 fF
     - 0.198 ns
     - 0.229 ns
     - 0.494 ns
     - 0.504 ns
   * - ss_cold
     - 179 kOhm
     - 28.8 fF
     - 5.16 ns
     - 5.61 ns
     - 5.48 ns
     - 5.92 ns
   * - ff_hot
     - 2.29 kOhm
     - 25.6 fF
     - 0.059 ns
     - 0.068 ns
     - 0.338 ns
     - 0.339 ns

The measured column is the slower of the two VCM edges (from REF). The
hand estimate leaves out the junction and overlap capacitance of the
four devices at BOT, which the tt figures put at about 0.5 fF per unit.
At ss_cold the transmission gate has 179 kOhm with BOT 15 mV above VCM
and 145 kOhm with BOT 15 mV below it (from a copy of the testbench
with the hold at vdd/2 - 15 mV), so the edge from REF settles about 30
percent slower than the edge from VSS.

On the extracted netlists ``small_r_vcm`` changes by less than 0.5
percent and the slower VCM edge is up to 6 percent slower. In
``cdac_sw109`` most of the difference is the wiring of the VCM path,
which adds about 7 Ohm to the 100 Ohm of routing (Results).

Testbench
---------

``benches/switch.sp`` holds both measured cells. ``xsmall``
(``cdac_sw1``) drives 8 units through 20 Ohm, and ``xlarge``
(``cdac_sw109``) drives 872 units through 100 Ohm. The load is one
``cap_cmim`` of 1.15 um by 1.15 um with m equal to the units, its top
plate on a source at vdd/2, and a capacitor of 1.23 fF per unit from
the bottom plates (node ``plate_small`` or ``plate_large``) to VSS.
REF is vdd, VCM is vdd/2, and each cell has its own REF source. S and D
have edges of 50 ps. The transient runs for 140 ns with a step limit of
10 ps on one thread. A corner takes about 2.5 minutes on the schematic
netlists and 5 to 6 minutes on the extracted ones with wire resistance.
In a whole ``.ci/run`` of a fresh clone held to two cores (taskset),
the spec check with this testbench at three corners took 636 s, the
faults check 935 s and the whole run 26 minutes. The bench carries a
limit of 20 minutes a run.

.. list-table::
   :header-rows: 1

   * - time
     - event
     - figures
   * - 0 ns
     - S and D low, BOT at VCM
     -
   * - 5 ns
     - S rises with D low, BOT goes to REF
     - dead_rise_d0, tau_ref, q_ref_rise_d0
   * - 15 to 20 ns
     - BOT held at vdd - 15 mV
     - r_ref
   * - 25 ns
     - S falls, BOT goes to VCM
     - dead_fall_d0, tau_vcm_from_ref, q_ref_fall_d0
   * - 72 ns
     - D rises
     -
   * - 75 ns
     - S rises with D high, BOT goes to VSS
     - dead_rise_d1, tau_vss, q_ref_rise_d1
   * - 85 to 90 ns
     - BOT held at 15 mV
     - r_vss
   * - 95 ns
     - S falls, BOT goes to VCM
     - dead_fall_d1, tau_vcm_from_vss, q_ref_fall_d1
   * - 135 to 140 ns
     - BOT held at vdd/2 + 15 mV
     - r_vcm

Every figure is printed for both cells, with the prefix ``small_`` or
``large_``. The two summaries ``dead_min`` and ``tau_vcm_max`` cover
both cells and have no prefix.

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - measurement
   * - r_ref, r_vss, r_vcm
     - Ohm
     - an ideal switch holds BOT 15 mV off the settled level of the
       path, and the offset divided by the current of the holding source
       over the last 2 ns gives the on-resistance. The routing resistor
       carries no current then, so the figure is the switch alone
   * - tau_ref, tau_vss, tau_vcm_from_ref, tau_vcm_from_vss
     - ns
     - time from an error of 10 percent of the step (vdd/2) to one of
       1 percent on the bottom plates, divided by ln 10
   * - dead_rise_d0, dead_rise_d1, dead_fall_d0, dead_fall_d1
     - ps
     - time from the off-going gate net crossing vdd/2 to the on-coming
       one crossing vdd/2. The VCM gate counts as off when both GNT and
       GPT have crossed and as on when the first of them has. A positive
       figure means that the paths broke before they made
   * - q_ref_rise_d0, q_ref_fall_d0, q_ref_rise_d1, q_ref_fall_d1
     - fC
     - charge drawn from the REF source over 10 ns from the edge of S
   * - q_ref_unit
     - fC
     - q_ref_rise_d0 divided by the units of the load
   * - dead_min
     - ps
     - the least of the eight dead times of both cells
   * - tau_vcm_max
     - ns
     - the greatest of tau_vcm_from_ref and tau_vcm_from_vss of both
       cells

The spec rows ``switch_dead_time`` and ``switch_tau`` of
signoff/cdac12.toml judge the two summaries. If a crossing is not found,
its measurement fails, and signoff voids a run in which another line
uses a failed measurement. ngspice alone reads a failed measurement as 1
where it is the first argument of min or max, so each summary also adds
the sum of its inputs at zero weight. A sum with a failed term fails,
and the summary then fails too, in a run by hand as well.
tests/bench.test runs the two summary lines of the deck on planted
values, with the extreme in every position and with a failed input.

At tt a copy of the testbench with a step limit of 2 ps changes the dead
times by less than 1 ps and every other figure by less than 0.3 percent,
except ``small_tau_vss`` (2 percent, on a tail of 51 ps). The testbench
also prints the currents, voltages, spans and crossing intervals that
these figures are computed from (``*_i_*``, ``*_v_*``, ``*_span_*``,
``*_gap_*``, ``*_charge_*``).

Results
-------

The extracted figures come from ``signoff sim signoff/cdac12.toml
switch`` on the netlists that Magic extracts from the layouts with wire
resistance (``parasitics = "rc"``), run on 2026-12-24. The schematic
figures come from ``signoff sim signoff/cdac12.toml switch
--schematic``, run on the same day with the same testbench before the
two summaries were added. For that run the summaries below are the least
and the greatest of its printed figures.

.. list-table::
   :header-rows: 1

   * - corner
     - dead_min extracted
     - dead_min schematic
     - tau_vcm_max extracted
     - tau_vcm_max schematic
   * - tt
     - 171 ps
     - 143 ps
     - 0.526 ns
     - 0.504 ns
   * - ss_cold
     - 287 ps
     - 233 ps
     - 5.90 ns
     - 5.92 ns
   * - ff_hot
     - 133 ps
     - 116 ps
     - 0.359 ns
     - 0.339 ns

Every path switches and every dead time is positive at all three
corners in both runs. The least dead time is ``small_dead_rise_d1`` and
the greatest VCM time constant is ``large_tau_vcm_from_ref`` at every
corner. The slowest time constant of the extracted run is 5.90 ns
(``cdac_sw109`` at ss_cold), below the bound of 8 ns.

The extracted run differs most from the schematic run in three ways.

- The dead times are 15 to 85 ps longer. They grow by about the same
  amount in both cells, so the extra delay comes from the wiring of the
  decoder, which both cells share.
- The wiring adds about 7 Ohm to the REF and VCM paths of
  ``cdac_sw109`` and about 2 Ohm to its VSS path, so ``large_r_ref``
  and ``large_r_vss`` are 28 to 49 percent higher. The REF and VCM
  rails are Metal1 0.30 um wide and have about 20 Ohm over the 56 um of
  fingers, and a third of that applies when the current is spread along
  a rail that is fed at one end. Because the 100 Ohm of routing
  dominates, the time constants of ``cdac_sw109`` grow by 6.3 percent
  at most. Every resistance of ``cdac_sw1`` changes by less than 4
  percent.
- With D high, ``cdac_sw109`` draws 7.6 fC from REF when BOT falls to
  VSS and returns 7.5 fC when BOT rises again (tt). The extracted
  netlist has 12.7 fF of wiring capacitance between BOT and REF, and
  that times the step of vdd/2 is 7.6 fC. At ff_hot the leakage of the
  REF PMOS adds to it.

The charge drawn on the rising edge with D low exceeds the hand value
of the load (2.04 fC per unit at tt) by 0.38 to 0.49 fC per unit in the
extracted run and by about 0.46 fC per unit in the schematic run. The
difference is charged into the capacitance of the devices at BOT and
through the gate of the REF PMOS, and part of it returns to REF when
that PMOS turns off, so ``q_ref_fall_d0`` is negative. With D high the
REF path stays off, and in the schematic run the charge drawn is the
leakage of the REF PMOS over the 10 ns window. A copy of the testbench
at ff_hot reads 1.0 uA from REF for ``cdac_sw109`` with BOT at VCM and
1.6 uA with BOT at VSS.

tt (1.2 V, 27 C, MIM typ)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - cdac_sw1 extracted
     - cdac_sw1 schematic
     - cdac_sw109 extracted
     - cdac_sw109 schematic
   * - r_ref
     - Ohm
     - 1955
     - 1931
     - 24.7
     - 17.7
   * - r_vss
     - Ohm
     - 734
     - 708
     - 8.73
     - 6.50
   * - r_vcm
     - Ohm
     - 7282
     - 7270
     - 73.9
     - 66.7
   * - tau_ref
     - ns
     - 0.0629
     - 0.060
     - 0.371
     - 0.349
   * - tau_vss
     - ns
     - 0.0241
     - 0.022
     - 0.322
     - 0.315
   * - tau_vcm_from_ref
     - ns
     - 0.236
     - 0.229
     - 0.526
     - 0.504
   * - tau_vcm_from_vss
     - ns
     - 0.214
     - 0.208
     - 0.515
     - 0.494
   * - dead_rise_d0
     - ps
     - 192
     - 159
     - 283
     - 253
   * - dead_rise_d1
     - ps
     - 171
     - 143
     - 315
     - 286
   * - dead_fall_d0
     - ps
     - 182
     - 155
     - 316
     - 286
   * - dead_fall_d1
     - ps
     - 224
     - 183
     - 354
     - 310
   * - q_ref_rise_d0
     - fC
     - 20.3
     - 20.0
     - 2113
     - 2172
   * - q_ref_fall_d0
     - fC
     - -0.547
     - -0.82
     - -82.8
     - -131
   * - q_ref_rise_d1
     - fC
     - 0.0590
     - 0.0005
     - 7.62
     - 0.054
   * - q_ref_fall_d1
     - fC
     - -0.0584
     - 0.0018
     - -7.55
     - 0.027
   * - q_ref_unit
     - fC
     - 2.53
     - 2.50
     - 2.42
     - 2.49

ss_cold (1.08 V, -40 C, MIM wcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - cdac_sw1 extracted
     - cdac_sw1 schematic
     - cdac_sw109 extracted
     - cdac_sw109 schematic
   * - r_ref
     - Ohm
     - 2466
     - 2443
     - 29.5
     - 22.4
   * - r_vss
     - Ohm
     - 896
     - 869
     - 10.2
     - 7.98
   * - r_vcm
     - Ohm
     - 179500
     - 179400
     - 1654
     - 1646
   * - tau_ref
     - ns
     - 0.0835
     - 0.080
     - 0.408
     - 0.385
   * - tau_vss
     - ns
     - 0.0308
     - 0.029
     - 0.345
     - 0.338
   * - tau_vcm_from_ref
     - ns
     - 5.79
     - 5.61
     - 5.90
     - 5.92
   * - tau_vcm_from_vss
     - ns
     - 4.48
     - 4.33
     - 4.67
     - 4.68
   * - dead_rise_d0
     - ps
     - 321
     - 261
     - 468
     - 410
   * - dead_rise_d1
     - ps
     - 287
     - 233
     - 501
     - 443
   * - dead_fall_d0
     - ps
     - 305
     - 251
     - 511
     - 450
   * - dead_fall_d1
     - ps
     - 373
     - 296
     - 577
     - 492
   * - q_ref_rise_d0
     - fC
     - 19.1
     - 18.9
     - 2003
     - 2057
   * - q_ref_fall_d0
     - fC
     - -0.446
     - -0.70
     - -65.0
     - -100
   * - q_ref_rise_d1
     - fC
     - 0.0524
     - -0.0001
     - 6.82
     - -0.006
   * - q_ref_fall_d1
     - fC
     - -0.0510
     - -0.0017
     - -6.66
     - -0.009
   * - q_ref_unit
     - fC
     - 2.38
     - 2.36
     - 2.30
     - 2.36

ff_hot (1.32 V, 125 C, MIM bcs)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - unit
     - cdac_sw1 extracted
     - cdac_sw1 schematic
     - cdac_sw109 extracted
     - cdac_sw109 schematic
   * - r_ref
     - Ohm
     - 1545
     - 1521
     - 20.8
     - 14.0
   * - r_vss
     - Ohm
     - 788
     - 761
     - 9.22
     - 6.98
   * - r_vcm
     - Ohm
     - 2299
     - 2287
     - 27.8
     - 21.0
   * - tau_ref
     - ns
     - 0.0472
     - 0.045
     - 0.339
     - 0.319
   * - tau_vss
     - ns
     - 0.0243
     - 0.023
     - 0.305
     - 0.299
   * - tau_vcm_from_ref
     - ns
     - 0.0709
     - 0.068
     - 0.359
     - 0.339
   * - tau_vcm_from_vss
     - ns
     - 0.0674
     - 0.065
     - 0.357
     - 0.338
   * - dead_rise_d0
     - ps
     - 141
     - 121
     - 207
     - 192
   * - dead_rise_d1
     - ps
     - 133
     - 116
     - 245
     - 230
   * - dead_fall_d0
     - ps
     - 141
     - 124
     - 232
     - 214
   * - dead_fall_d1
     - ps
     - 169
     - 143
     - 260
     - 232
   * - q_ref_rise_d0
     - fC
     - 21.3
     - 21.4
     - 2218
     - 2283
   * - q_ref_fall_d0
     - fC
     - -0.573
     - -0.95
     - -94.0
     - -156
   * - q_ref_rise_d1
     - fC
     - 0.211
     - 0.15
     - 24.5
     - 16.3
   * - q_ref_fall_d1
     - fC
     - 0.0315
     - 0.10
     - 2.26
     - 10.4
   * - q_ref_unit
     - fC
     - 2.67
     - 2.67
     - 2.54
     - 2.62

Gate lines
~~~~~~~~~~

The extracted netlist puts all 109 gates of each gate net of
``cdac_sw109`` on one node, 2.1 Ohm from the labelled end of the strap,
so it does not resolve the delay along the strap. A copy of the
extracted deck at each corner split that node into a ladder of ten
sections. Each section holds the gates of 12 fingers (the last one
holds one) and the Metal1 resistance of its part of the strap, 23.8 Ohm
in all. The copy measured the lag from the label to the last finger and
the dead time of the worst pair of fingers, which is the off-going gate
at the last finger against the on-coming gate at the label.

.. list-table::
   :header-rows: 1

   * - corner
     - lag of the last finger
     - least dead time at the label
     - least dead time of the worst pair
   * - tt
     - 1.2 to 2.8 ps
     - 282.4 ps
     - 281.2 ps
   * - ss_cold
     - 1.2 to 1.9 ps
     - 468.3 ps
     - 467.1 ps
   * - ff_hot
     - 1.1 to 3.9 ps
     - 206.7 ps
     - 205.5 ps

The worst pair has at most 2.3 ps less dead time than the label, so
the interlock holds across every finger of ``cdac_sw109``.

Planted fault
-------------

``tests/faults/switch_no_interlock.patch`` gives the two NANDs of the REF
and VSS paths S as their third input in place of GPT, in the layout and
the schematic alike, so that these paths no longer wait for the
transmission gate to turn off. The faults check of ``signoff run``
applies it to a copy and expects the row switch_dead_time to fail. A
``signoff sim signoff/cdac12.toml switch`` on such a copy (extracted,
2026-12-24) gave the figures below.

.. list-table::
   :header-rows: 1

   * - corner
     - dead_min
     - least rising-edge dead time, ``cdac_sw1``
   * - tt
     - -90.9 ps
     - 15.6 ps
   * - ss_cold
     - -128.0 ps
     - 35.5 ps
   * - ff_hot
     - -62.6 ps
     - 20.8 ps

Without the interlock the small cell still breaks before it makes,
because its gate nets are lightly loaded, while ``cdac_sw109`` overlaps
by up to 128 ps. The feedback from the driven gate nets is what keeps
the order at the largest finger count.

Area
----

Each side of the array has 14 switch cells, 28 in all. With the finger
counts of the table in Sizing their widths add up to 624.6 um per side
(404 fingers and 14 decoders). At a height of 12.2 um this is 7,620 um2
per side and 15,240 um2 for both sides.

The plan left about 40,000 um2 for the switches and their routing. With
the measured capacitor pitch of 2.80 um by 3.05 um, the 8,834 sites take
about 75,400 um2 (doc/cells.rst), so only about 24,600 um2 of the
100,000 um2 remain. The switches leave about 9,400 um2 for routing the
bottom plates, the top plates and the control lines. This is tight.
``gledac noise`` estimates 96,930 um2 with a routing channel of 5 um
beside each row of switches and refuses an estimate past 100,000 um2
(doc/sizing.rst), and ``gledac build`` must check it again when it tiles
the array.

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

A finger holds four sg13_lv devices of 1 um by 0.13 um. An NMOS connects
BOT to VSS (gate GNV), a transmission gate of one NMOS and one PMOS
connects BOT to VCM (gates GNT and GPT), and a PMOS connects BOT to REF
(gate GPR). The decoder drives the four gate nets as follows.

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
contacted at every gate and strapped by Metal1 0.26 um wide. In
``cdac_sw109`` the strap is about 56 um long and has about 24 Ohm
against about 0.3 pF of gate load, so the last finger lags the driver
by a few ps, which is small against the dead times in doc/results.rst.

The REF and VSS paths are not interlocked with each other. D must
therefore be stable from before S rises until after S falls.

Sizing
------

The load of a finger is 8 units at most, and a capacitor of U units per
side gets ceil(U/8) fingers. The VCM gate is the weakest path, because
each device of the transmission gate has only about vdd/2 of gate drive
when BOT is near VCM, so it sets the finger count.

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

The VCM path returns the bottom plates to VCM at reset, so its time
constant sets the least sampling time; the steps of a conversion go from
VCM to REF or VSS through the other two paths. The row ``switch_tau``
of signoff/cdac12.toml holds this time constant below 8 ns at ss_cold.
By hand it is the resistance of the VCM gate of one finger times the
load of that finger. The bench's load is 8 units of the MIM (2.37 fF each at the wcs
corner) and 1.23 fF per unit to VSS (the extracted unit cell and about
0.5 fF of routing), 28.8 fF in all. The testbench measures 179 kOhm for
the VCM gate of one finger at ss_cold (``small_r_vcm`` with BOT 15 mV
above VCM, in the ``make test`` run at commit fce7941), which gives
about 5.2 ns. The hand estimate leaves out the junction and overlap
capacitance of the four devices at BOT. The same run measures 5.90 ns
for ``cdac_sw109`` on that load at ss_cold, the worst time constant of
all corners (doc/results.rst).

The 8 units and 1.23 fF per unit are the bench's load, not the drawn
array's. The bottom-plate wiring of the array, to VSS and to the
neighbouring bottom-plate lines, is several times the 0.5 fF per unit
of the bench, and with it the return to VCM at ss_cold is slower than
8 ns. ``switch_tau`` therefore holds for the bench's load alone and
fails for the array. No bench of the project measures the time
constant of the return to VCM on the extracted array.

Layout
------

``make`` draws the cell with ``cells/switch.tcl`` through
``cells/draw.tcl``. The script paints every shape itself and uses no
cell of the kit. The cell is 12.2 um tall, which is four site pitches of
3.05 um, and 30.41 + 0.51 (N - 1) um wide for N fingers. The area of
the 28 cells and their share of the array are given in doc/sizing.rst.

VSS runs on Metal1 along the bottom edge over a continuous p-tap, and
VDD on Metal1 along the top edge over a continuous n-tap. The n-well
covers the cell above y = 4.5 um. Every N+ area lies within about 4 um
of the p-tap, well inside the 20 um of LU.b.

The fingers form four rows. From bottom to top they are the NMOS to
VSS, the NMOS of the transmission gate, the PMOS of the transmission
gate and the PMOS to REF. Each row is one diffusion strip with its gates
at a pitch of 0.51 um. The even contact columns are taken on Metal1 to
the source rail of their row (VSS, VCM, VCM and REF), and the odd
columns go up through Via1 to one Metal2 sheet, which is BOT for all
four rows.

The decoder lies to the left of the fingers. Its eleven gates share one
NMOS row (1.0 um) and one PMOS row (1.5 um) and sit on slots of 0.4 um.
Neighbouring gates share their rail columns. Between the rows lie 13
Metal2 tracks, one per net. The output tracks GNV, GNT, GPT and GPR continue onto the
four bus straps, which carry labels of the same names so that a
testbench can probe them in the extracted netlist as well as in the
schematic.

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

Testbenches
-----------

Two decks measure the switches. Each prints one summary, which one row
of signoff/cdac12.toml judges.

.. list-table::
   :header-rows: 1

   * - deck
     - bench
     - cells
     - figures
     - row
   * - benches/switch.sp
     - switch
     - ``cdac_sw1`` and ``cdac_sw109`` with their loads
     - on-resistances, time constants, charge drawn from REF
     - ``switch_tau``
   * - benches/switch_dead.sp
     - switch_dead
     - ``cdac_sw1`` and ``cdac_sw109`` without their loads
     - dead times
     - ``switch_dead_time``

``benches/switch.sp`` measures the two cells that carry the full load
of 8 units per finger. ``xsmall`` (``cdac_sw1``) drives 8 units through
20 Ohm of routing, and ``xlarge`` (``cdac_sw109``) drives 872 units
through 100 Ohm. Each load is one ``cap_cmim`` with its top plate at
vdd/2 and 1.23 fF per unit from the bottom plates to VSS. REF is vdd and
VCM is vdd/2. S switches BOT from VCM to REF and back with D low, then
to VSS and back with D high, with edges of 50 ps. Between the edges an
ideal switch holds BOT 15 mV off the level of the path, and the current
of the holding source gives the on-resistance of the switch. The deck
prints every figure for both cells (prefix ``small_`` or ``large_``) and
the summary ``tau_vcm_max`` over both cells.

``benches/switch_dead.sp`` measures the dead times of ``cdac_sw1`` and
``cdac_sw109``. The small cell, whose gate nets are lightly loaded, has
the least dead time, and the large one the most load on its gate nets.
BOT is left without a load, because the dead times are set by the
decoder and by the gate load of the fingers, which lies inside the
cell. The capacitor would lengthen them by a few ps only, so the deck
errs on the safe side. S takes the same four edges as in benches/switch.sp, 2 ns
apart, and the transient runs for 8.5 ns with a time step of at most
20 ps. The planted fault below is judged by the row
``switch_dead_time``, so the faults check simulates this deck alone.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - unit
     - meaning
   * - dead_min
     - benches/switch_dead.sp
     - ps
     - the least of the eight dead times, four edges of each cell. A
       dead time runs from the
       off-going gate net crossing vdd/2 to the on-coming one crossing
       vdd/2, the VCM gate counting as off when both GNT and GPT have
       crossed and as on when the first of them has. A positive figure
       means that the paths broke before they made
   * - tau_vcm_max
     - benches/switch.sp
     - ns
     - the greatest time constant of BOT returning to VCM from REF or
       from VSS. A time constant is the time from an error of 10 percent
       of the step to one of 1 percent, divided by ln 10

ngspice reads a failed measurement as 1 where it is the first argument
of min or max, so each summary also adds the sum of its inputs at zero
weight. A summary therefore fails whenever one of its inputs fails, and
tests/bench.test checks this on planted values.

Planted fault
-------------

``tests/faults/switch_no_interlock.patch`` gives the NANDs of the REF and
VSS paths S as their third input in place of GPT, in the layout and the
schematic alike, so that these paths no longer wait for the transmission
gate to turn off. The faults check of ``signoff run`` applies it to a
copy and expects the row ``switch_dead_time`` to fail. In the ``make
test`` run at commit fce7941 the faulted ``cdac_sw109`` overlaps by
128 ps at ss_cold when S rises with D low (a dead_min of -128 ps), while
``cdac_sw1``, whose gate nets are lightly loaded, still breaks before it
makes.

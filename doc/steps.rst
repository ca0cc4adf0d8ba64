The steps bench
===============

The steps bench answers the accuracy rows of ``cdac12``: the largest
DNL and INL at 12 bits and the missing codes. It samples zero
differential input with every bottom plate at VCM, moves the bottom
plates of each capacitor C2 to C15 alone from VCM to its decision and
back, and measures the differential step at TOP. The steps become the
analog weights of the behavioural SAR loop (doc/sar.rst), which gives
DNL and INL by code density with an endpoint fit.

Netlist
-------

signoff runs ``tclsh benches/steps.tcl`` once for each corner and
mismatch sample with the netlist of ``cdac12`` that it extracted with
rc. The command keeps the capacitors of that netlist with a plate on
TOPP, TOPN, LTOPP or LTOPN (``gledac::steps::reduce``): every cap_cmim
stays a kit device, so the kit's corners and mismatch act on each one;
the resistors are collapsed, so each net is one node; the transistors
of the switches are dropped; and any net that is neither floating nor a
port of the bench is static and goes to VSS. Parallel wiring
capacitors between two nets are summed. From the extraction of the
array at commit 578f1e0 it keeps 8,188 of 8,524 cap_cmim and 45 summed
capacitors, and drops 95,485 resistors and 4,856 transistors. It then runs
benches/steps.sp on that subcircuit in the run folder with one ngspice
thread and ``option klu``. With ``-slots REPORT`` the command takes
the plate that the extraction books from each LTOP through the Metal5
slots to the Metal4 shield (the slot area of the report of
rules/array.py at 19.309 aF/um2) out of that LTOP's capacitance to VSS
before the run (``gledac::steps::take_slots``), and refuses a plate
larger than that capacitance.

The deck drives the bottom plates as the switch cells do for D = 1
(VSS on side P, REF on side N) and S with them; REF follows the supply
and VCM is half of it. Bench switches hold TOP and LTOP of both sides
at VCM until 3 ns. Each LTOP carries its external load of 10 fF, an
sg13_lv NMOS of 5.9 um by 0.13 um with drain and source on LTOP and
gate and bulk at VSS, which gives 10.04 fF at VCM at tt in an ac
analysis (junction areas of 0.29 um per um of width); the 11 um of the
plan gave 18.7 fF. Capacitor i moves at 5 (i - 1) ns and returns
2.5 ns later; its step is the mean of the differential TOP before and
after the move less its value during the move, in LSB of 2 vdd / 4096.
The transient has at most 50 ps steps over 75 ns, about 1,700 points.

The analog weights are the steps scaled so that they add up to p_2 to
p_15: the converter's full scale is that of its own array. The gain of
the array, the sum of the steps over that of the p_i, is printed
beside them. The ramp of the SAR loop has 256 points per code, which
resolves the width of a code to 0.004 LSB; DNL is also found from the
transition levels by bisection (``dnl_levels``), as the design review
asks where a code lies near 2 LSB wide.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - step_c02 .. step_c15
     - step of each capacitor at TOP in LSB
   * - gain
     - sum of the steps over p_2 + ... + p_15
   * - weight_err_max, weight_err_cap
     - largest difference of an analog weight from its p_i in percent,
       and its capacitor; row ``weights_vs_steps`` holds it within 2
       percent
   * - dnl_max, inl_max, missing_codes
     - the rows of the specification
   * - dnl_levels
     - DNL from the transition levels
   * - dnl_ok
     - 1 where dnl_max is at most 1 LSB, for the mismatch row

Checks of the bench
-------------------

Each figure below names its run.

The capacitors alone against the whole netlist: ``tclsh
benches/steps.tcl -whole`` runs benches/steps_whole.sp on the whole
extracted netlist, switches and resistances included, with 20 ns for
each capacitor so that its plates settle back at VCM. On the
extraction of ``make measure`` at commit 94bbd17 (trim 0), at tt, the
two give the same steps within 0.17 percent (C15, 0.0014 LSB); the
largest difference in LSB is 0.17 on C3 (430.78 against 430.61). The
SAR loop reads INL 7.88 and 7.81 LSB from them. The whole netlist took
5 min 6 s on one core; a run of the bench on the capacitors alone takes
9.7 s on one core, the reduction, the transient and the SAR loop with
256 points per code included.

The schematic against a hand calculation: tests/steps.test runs the
bench on the schematic netlist at tt (gledac build's netlist with the
capacitor cells, the kit's typical cap_cmim of 2.16775 fF, and the
committed trim of -13 units). The charge balance of the two floating
nodes of one side, with 1,675 units on TOP (C2 to C4 and the 14
spares), 1,815.6 on LTOP (the load counted as 4.63 units) and Cs = 608,
gives 838.2430 LSB for C2 and 0.96461 LSB for C15; the bench run by
hand on that netlist at commit 578f1e0 gives 838.2426 and 0.9647, and
the test holds them within 5e-4. The claimed weights hold within 0.29
percent there (C15). The schematic reads DNL 0.99 and INL 1.88 LSB with
no missing code: it has none of the layout's Cp, which the trim takes
out of Cx. C13 and C14 swapped give 100.6 percent on C14, and C9 drawn
twice its size 94.2 percent on C9, both past the limit of 2 percent.

The stand-in: signoff's extraction books 22.93 units of Cp through
the gaps of Metal5 that the trim leaves out (doc/array.rst), so the
bench is also run with ``-slots`` on the same extraction, with that
plate (54.85 fF a side) taken off LTOP. ``study/standin.sh`` runs
``make measure`` and then the bench with ``-slots`` at each corner
through ``signoff sim`` and study/standin.toml. The netlist that
``signoff sim`` extracts reduces to the same capacitors as the one of
``make measure`` (8,188 cap_cmim and 45 equal couplings). At commit
2b4a5a2 (signoff 1.6c, 2026-12-25) it gives:

.. list-table::
   :header-rows: 1

   * - corner
     - dnl_max
     - inl_max
     - missing_codes
     - weight_err_max
   * - tt
     - 0.039 LSB
     - 0.043 LSB
     - 0
     - 0.07 percent
   * - ss_cold
     - 0.074 LSB
     - 0.184 LSB
     - 0
     - 0.09 percent
   * - ff_hot
     - 0.172 LSB
     - 0.293 LSB
     - 0
     - 0.06 percent

Each corner meets the limits of 1 LSB of DNL, 2 LSB of INL and no
missing code. The first array, whose MSB capacitors differed by 0.146
percent per MIM, read DNL 0.97 to 1.0 LSB, INL 1.03, 0.94 and 1.23 LSB
and 2 missing codes at ff_hot on the same kind of netlist; its
difference came from the surroundings of the MSB units (doc/array.rst,
MSB block), which now agree within 0.0028 percent. The gain, the sum of
the steps over that of the p_i, reads 0.855 at tt, where signoff's
netlist of the first array read 0.932, because its nofill layers hid
part of TOP's capacitance to VSS: in the reductions of the first
array's extractions TOPP carried 169.2 fF to VSS with the nofill layers
and 575.2 fF without them, and it carries 579.7 fF now, most of it from
the bridge's Metal5 plates, which are on TOP. That capacitance scales
the range at TOP and not the weights.

Results
-------

``signoff run signoff/cdac12.toml`` at commit 2b4a5a2 (signoff 1.6c,
2026-12-25), on signoff's netlist, which keeps the plate through the
slots (signoff/pending, gledac:tool:slot_coupling):

.. list-table::
   :header-rows: 1

   * - corner
     - dnl_max
     - inl_max
     - missing_codes
     - weight_err_max
   * - tt
     - 0.988 LSB
     - 5.13 LSB
     - 0
     - 0.78 percent
   * - ss_cold
     - 0.992 LSB
     - 4.54 LSB
     - 0
     - 0.70 percent
   * - ff_hot
     - 0.988 LSB
     - 5.82 LSB
     - 0
     - 0.88 percent

The 22.93 units of Cp that the plate adds to each LTOP, and that no
trim compensates, lower the LSB weights against the MSB ones as a short
bridge does: the redundancy turns that into INL and into codes just
under 2 LSB wide, so dnl_max reads near 1 LSB. The stand-in above, on
the same extraction without the plate, meets every row. No code is missing at any corner. Of 20 mismatch samples at tt, 19
have dnl_max of at most 1 LSB (mc_dnl_yield 0.95, a stretch row).

The planted fault bridge_one_unit_short (one of the 152 bridge units
of each side without its four MIMs, in netlist and layout) reads INL
7.89 LSB at tt, 7.31 at ss_cold and 8.59 at ff_hot, and dnl_max 0.981,
0.984 and 0.981 LSB in the same run: the DNL entry does not catch it, as
the plan predicts, and the INL entry cannot yet, since inl_max fails
without the fault too.

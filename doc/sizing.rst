Sizing
======

``gledac split`` and ``gledac noise`` size the split array of ``cdac12``
from the closed forms of the thesis on SAR ADCs with digital redundancy
(sections 5.1 to 5.3) and from a charge model of the array as it is
wired. The figures below come from the commands shown, run on
2026-12-25 at the revision that holds this document.

Split array
-----------

``bin/gledac split -p "2048 872 501 288 165 95 54 31 18 10 6 3 2 1 1"
-msb 3 -k 4 -cx auto -cp 20`` prints the following.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - source
   * - C2 .. C15
     - 872 501 288 660 380 216 124 72 40 24 12 8 4 4 units
     - eq. (29)
   * - C0
     - 4 units (p0 = 1)
     - eq. (31), (33)
   * - px, Cx
     - 39, 156 units (the least px that fits is 37)
     - charge model
   * - Cs
     - 568.00 units, 142 bridge units
     - eq. (31)
   * - mu, rho, k_t
     - 0.981313, 0.926666, 3.674296
     - eq. (35)
   * - z0, OR
     - 0, 0
     - eq. (33), (40)
   * - px of eq. (45), px of eq. (44)
     - 185.44, 135.81
     - section 5.3
   * - highest and lowest LSB node, ideal decisions
     - 1.3614 V, -0.0414 V
     - charge model, R = 1.32 V
   * - highest and lowest LSB node, comparator errors
     - 1.3966 V, -0.0766 V
     - charge model, R = 1.32 V
   * - switching energy per side, both sides
     - 583.84, 1167.67 C R^2
     - charge model
   * - C0 + Cx trimmed for Cp = 20 units
     - 140 units (from 160)
     - Cs = (C_LSB + Cp) / (k - 1)

The charge model holds the top plates of both arrays at the input during
sampling with every bottom plate at VCM, then moves each bottom plate of
C_i to REF or VSS as the decision D_(i-1) asks, while C0 and Cx stay at
VCM. The two floating nodes of each side keep their charge. Comparator
errors of up to 65 percent of each q_i are followed along every decision
path that they allow, and a tie or an error at the edge of that band
may go either way.

The excursion is taken over every input of the full scale, not over a
sweep. The step of C_i at the comparator is p_i LSB, so a decision path
leaves a residue of the input less a whole number of LSB, and it is
taken exactly for the inputs of one interval. The LSB node rises with
the input along a path, so its extremes lie at the ends of these
intervals. Paths that reach the same residue over the same interval are
merged, keeping the highest and the lowest node. The excursion and the px
chosen from it therefore do not depend on a count of sampled inputs.

With Cx = 0 the LSB node rises to 1.4046 V with ideal decisions (1.128 R
above VCM, against the 1.061 R that eq. (34) gives at the end of
conversion) and to 1.4451 V with comparator errors, past the limit of
1.4 V. px = 36 leaves 1.40003 V and px = 37 leaves 1.39888 V, so px = 37
is the least that fits. px is then raised to 39, because Cs is a whole
number of bridge units of four MIMs only when p_LSB + px + p0 is a
multiple of k - 1. The worst path reaches its peak at comparison 9 for
an input of 0.8348 V, after the decisions 1 1 1 0 0 0 0 0. The command
prints ``VLSB_WITHIN_LIMITS = yes`` at px = 39, and at a px given by
``-cx`` that leaves the limits it prints ``no`` and a note with both
extremes.

The LSB side is ringed by Cx units, so Cx must also cover the ring's
sites and the trim range of 30 units. With ``-ring`` and ``-cx auto``,
px is the larger of the excursion's px and the px of the ring plus 30
units, raised again until Cs is whole bridge units. ``gledac build``
reports the ring of the drawn sheet (245 sites for ``cdac12``), and
``-ring 245`` gives px = 69, Cx = 276 units and Cs = 608 units, the
sizes of the array (doc/array.rst).

The charge model equals eq. (34) to 7e-16 V where Cx = 0. With Cx it
differs by up to 0.097 V, because eq. (34) scales the input by rho,
while in ``cdac12`` Cx samples the input on its top plate like every
other capacitor. The bound of eq. (45) (px > 185) is pessimistic, as the
thesis says of the binary case. For the binary 12-bit array of section
5.2.1 the command gives Cs = 292.57 units and px > 135.00 by eq. (45),
and the exact solve of eq. (44) gives px = 135.10 and Cs = 446.97 units,
near but not equal to the 447.0114 units of section 5.3.

The switching energy is the mean over a sweep of ``-points`` inputs
(4001 by default). For ``cdac12`` the figure per side moves by less
than 0.1 C R^2 from 101 inputs on (583.92 at 101 inputs, 583.84 at
4001), and 101 is the least count that the command takes. The energy
model gives 341.08 C R^2 per side on the non-split binary 12-bit array,
as eq. (19) does, and 682.17 for both sides. For
``cdac12`` it gives 583.84 per side. The model counts the charge of
the MIMs alone and leaves out the bottom-plate wiring of the drawn
array, which REF charges too, so the array draws more from REF than
the model gives. The specification's stretch row of 341 per side is
therefore not expected to be met.

Unit and area
-------------

``bin/gledac noise -vref 1.2 -ktc 0.3lsb`` prints the following. It
sizes the split of ``cdac12`` with ``-cx auto``, as ``gledac split``
does, and so takes px = 39. Another vector given with ``-p`` must come
with its own ``-msb`` and ``-k``.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - least C_t for 0.3 LSB of kT/C at 125 C
     - 0.356 pF, a unit of 0.189 fF at bcs (0.306 um square)
   * - matching bound for a DNL yield of 0.9
     - sigma of 1.025 percent per unit, 0.951 um2 (0.975 um square)
   * - kit bound (MIM.a, MIM.f)
     - 1.1402 um square
   * - unit
     - 1.15 um square, 2.1678 fF at typ, set by the kit bound
   * - sampled noise of the chosen unit at 125 C and bcs
     - 0.0887 LSB rms
   * - capacitance per side, C_t
     - 8.526 pF, 4.524 pF at typ
   * - sites
     - 7,866 active units, 8,834 sites of 6.7081 um2, 59,259 um2
   * - switches
     - 28 cells, 15,241 um2
   * - routing channels
     - 5 um beside each row of switches, 6,246 um2
   * - array estimate
     - 80,747 um2, against the limit of 100,000 um2
   * - comparator noise for trnoise
     - 81.8 uV rms (0.1396 LSB), a step of 1 ns

The matching bound takes the step error of every switched capacitor,
each unit with the kit's mismatch of 1 percent over the square root of
its area in um2, as adding up at the major transition to a DNL of
sqrt(2 S) sigma_unit LSB, S being the MSB units plus the LSB units over
k^2. The chosen unit gives a sigma of 0.52 LSB there. The estimate places
each of the MSB array, the LSB array with C0 and Cx, and the bridge
cells of each side on a near-square block with a dummy ring one site
wide, and takes the site and switch sizes measured on the drawn cells.
The estimate leaves out the wider steps where the top-plate net changes,
the keep-out between the MSB ring and the LTOP sheet and the Cx ring,
which ``gledac build`` counts in its floorplan. A channel of 20.5 um
would pass the limit, and the command refuses such an estimate.

The comparator noise leaves 0.75 q_i LSB of each comparison with q_i > 0
after the settling allowance of q_i / 4. The least of these is 0.75 LSB,
and Gaussian noise of 0.1396 LSB rms passes it in any of the 13
comparisons less than once per million conversions. The normal
quantiles of the matching bound and of the comparator noise come from
tcllib's ``math::special::invnorm``, a rational approximation good to
about 1e-9. The table of ``math::statistics::Inverse-cdf-normal`` ends
near z = 5.16, short of the 5.374 that the comparator noise needs.

Every option is refused outside its range (``gledac COMMAND -help``
lists them), as are NaN, Inf and lists of the wrong length, with a
one-line message that names the option, before any figure is printed.
``gledac weights`` prints its figures for an array with a negative OR or
q_i and then a note naming the codes never produced or the cycles, while
``split`` and ``noise`` refuse such an array.

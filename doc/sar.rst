Behavioural SAR loop
====================

``lib/gledac/sar.tcl`` converts an input with given analog weights, the
scale factors p of the array and per-cycle comparator offsets or
Gaussian noise, as the unified description of the thesis on SAR ADCs
with digital redundancy does (section 3.1). The benches hand it the
weights that they measure, and ``gledac sar`` runs it from the command
line.

Conversion
----------

Inputs are in LSB from the middle of the range, from -2^(N-1) to
2^(N-1). The first comparison is against 0, and each decision D_i moves
the estimate by the analog weight a_(i+1) of capacitor C_(i+1), up for
D_i = 1 and down for D_i = 0. A comparison decides 1 when the input is
above the estimate plus the offset of its cycle, so an input that equals
the estimate gives 0. The code is z = p_1 + sum (2 D_i - 1) p_(i+1) +
(D_M - 1), eq. (9), which equals z0 + sum D_i W_i of eq. (4) and (10).
With a_i = p_i the code is the input rounded down, an input on a
transition taking the lower code.

``sar::weights`` gives the analog weights of a split array from the
change of the top node for each capacitor (``split::gains``), scaled so
that C_2 weighs p_2; a bridge other than the sized one may be given.

Figures
-------

.. list-table::
   :header-rows: 1

   * - figure
     - how it is found
   * - DNL and INL by code density
     - a ramp over the whole range with a fixed count of points per
       code, each in the middle of its share; the width of a code is its
       count over the points per code
   * - DNL and INL by bisection
     - the range is sampled every 1/8 LSB, and each change of code is
       found by bisection to 1e-7 LSB; an interval whose ends differ is
       halved until each change stands alone, so a code that the
       transfer reaches more than once adds up all of its pieces
   * - DNL, INL
     - codes 1 to 2^N - 2 with an endpoint fit: their mean width is one
       LSB; the INL of a code is taken at its lower edge
   * - missing codes
     - codes among 1 to 2^N - 2 of zero width
   * - ENOB
     - a full-scale sine of amplitude 2^(N-1) - 0.5 LSB, 4096 samples
       and 2003 periods (coherent, 98 percent of Nyquist); SINAD from
       the power left after the fit at its own frequency, ENOB =
       (SINAD - 1.76) / 6.02

Code density and bisection differ where the transfer is not monotonic.
With the bridge of ``cdac12`` one bridge unit short (Cs of 564 in place
of 568 units at px = 39), bisection gives a DNL of 0.991 LSB and an INL
of 2.89 LSB, and code density gives a DNL of 1.002 LSB at 16 and 64
points per code and 0.994 at 256, as the design review found. One
single unit short gives 0.38 and 0.72 LSB.

Redundancy
----------

tests/sar.test checks the redundancy of ``cdac12`` one comparison at a
time. For each comparison i with q_i > 0, it finds every estimate that
the comparison meets over inputs in the middle of every code, and tries
two inputs for each: one just inside an offset of the comparison from
the estimate, and one just past the estimate on that side. An offset of
65 percent of q_i, of either sign, leaves every such input at its ideal
code. An offset of 110 percent of q_i gives a wrong code for at least
one of them in every comparison.

For the binary 12-bit split array of section 5.2.1 the thesis gives an
ENOB of 9.02 bits with random comparator errors, without their size.
With uniform errors of up to 4 LSB in every comparison the loop gives
9.32 bits, which tests/sar.test prints beside the thesis figure. The
redundant ``cdac12`` with uniform errors of up to half of each q_i, as
in section 3.2.1, gives the ideal code for every sample of the sine.

Command
-------

``gledac sar -n N -m M -p {..}`` runs a ramp with ``-points`` per code
(64 by default) and the sine, with ``-analog`` weights of C_2 to C_M in
the units of p, ``-offset`` of each of the M comparisons in LSB and
``-noise``, the rms of Gaussian noise added to every comparison, from a
generator seeded by ``-seed``. It prints dnl_max, inl_max,
missing_codes, enob, dnl_code and inl_code. The ramp of ``cdac12``
with 64 points per code takes 0.78 s, 45 times as long as the same ramp
in NumPy, with the histograms equal (``tclsh tests/sar_speed.tcl`` at
commit 5b0a0e7, 2026-12-25, on a machine that was running other jobs;
the ratio moved from 45 to 92 over three runs).

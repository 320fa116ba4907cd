Delay line tuning curves
========================

The tuning curves give the line delay, from tap 0 to tap 32, against VCTRL for each of the
eight load codes. The locked loop holds the line at one reference period T, so a code can lock
at a given frequency when its curve crosses T inside the VCTRL window (0.29 to 0.71 VDD). The
slope of the curve there is the delay gain that the loop sees. The curves below come from the
schematic at tt, slow and fast.

.. image:: plots/tuning_curves.png
   :alt: line delay against VCTRL for codes 0 to 7 at tt, slow and fast

The green band is the VCTRL window and the orange band is the reference range, 200 to 320 MHz
(T from 3.125 to 5 ns). The delay axis is logarithmic, so equal ratios look equal.

How the bench works
-------------------

``benches/tuning.sp`` runs the matrix with its bias generator. The reference comes from a
200 Ω source with 80 ps edges and no refbuf, and every one of the 33 taps carries the matrix
bench's tap load set. One transient runs through all 72 points: VCTRL at 1.0, 0.9, 0.8, 0.71,
0.6, 0.5, 0.4, 0.29 and 0.2 VDD for each code. VCTRL runs down for even codes and up for odd
ones, so a code change never comes with a VCTRL step.

The reference runs at 50 MHz (T = 20 ns), far slower than any line. This costs little, because
the time step is set by the edges running down the line and not by the idle time between them,
and the bias has more time to settle between edges. A hop of eight taps is at most about 3 ns,
well inside one period. Each launch edge is followed through taps 8, 16 and 24 to tap 32. A hop
longer than a period means the edge was lost, and such a point is recorded as missing and
printed without a number.

The line is clocked for three periods from rest, and for two after a code change, before an
edge is counted. After a VCTRL step we wait half a period at least and then follow launch edges
one after another until two in a row agree within 1 %. The last one is the point's delay. At
this period the line moves by about 0.1 to 0.3 of its remaining error from one edge to the
next, so the recorded delay is within about 0.4 % of the settled line. Most points needed two
edges, and none more than five.

``benches/tuning_post.py`` repeats the tracing on the written taps and fails when it disagrees
with the deck, when VCTRL or the code is not where the point says, or when a file or column is
missing. It prints ``delay_c3_v0600_ns`` for code 3 at VCTRL = 0.600 VDD, the slope between 0.4
and 0.6 VDD as ``gain_c3_ns_per_v``, and the overlap of each code with the next over the window
as ``overlap_c3_c4_pct``. The overlap is the longest line of the faster code over the shortest
line of the slower one, less one, as in the range bench.

Running it
----------

``make tuning`` runs the three corners and draws the figure. It is not part of CI. By hand::

   signoff sim benches/tuning.toml tuning --corner tt --out build/tuning_tt
   signoff sim benches/tuning.toml tuning --corner slow --out build/tuning_slow
   signoff sim benches/tuning.toml tuning --corner fast --out build/tuning_fast
   python3 doc/plots/tuning_curves.py build/tuning_tt build/tuning_slow build/tuning_fast

The plot script also prints the window span, gain and overlaps of every code, and the codes
that cover 200 and 320 MHz.

Results
-------

Every one of the 72 points traced at each corner, so no point is missing. The table gives each
code's line at the top and bottom of the VCTRL window, its gain, which is the slope between
0.4 and 0.6 VDD, and the slope ratio, the slope between 0.29 and 0.4 VDD over the slope
between 0.6 and 0.71 VDD (``slope_ratio_cK``).

.. list-table:: Line over the VCTRL window (0.71 to 0.29 VDD), gain near mid-window and slope ratio, schematic
   :header-rows: 1

   * - code
     - tt span (ns)
     - tt gain (ns/V)
     - tt ratio
     - slow span (ns)
     - slow gain (ns/V)
     - slow ratio
     - fast span (ns)
     - fast gain (ns/V)
     - fast ratio
   * - 0
     - 1.843 to 2.763
     - −1.66
     - 2.49
     - 2.369 to 3.338
     - −1.89
     - 2.55
     - 1.456 to 2.250
     - −1.44
     - 2.25
   * - 1
     - 2.260 to 3.396
     - −2.07
     - 2.66
     - 2.955 to 4.222
     - −2.48
     - 2.81
     - 1.745 to 2.699
     - −1.75
     - 2.26
   * - 2
     - 2.665 to 4.023
     - −2.59
     - 2.54
     - 3.545 to 5.064
     - −3.01
     - 2.59
     - 2.033 to 3.147
     - −2.02
     - 2.23
   * - 3
     - 3.076 to 4.652
     - −2.96
     - 2.50
     - 4.128 to 5.946
     - −3.61
     - 2.55
     - 2.324 to 3.600
     - −2.35
     - 2.19
   * - 4
     - 3.474 to 5.306
     - −3.34
     - 2.45
     - 4.734 to 6.809
     - −4.04
     - 2.56
     - 2.606 to 4.054
     - −2.66
     - 2.20
   * - 5
     - 3.890 to 5.952
     - −3.80
     - 2.51
     - 5.324 to 7.654
     - −4.53
     - 2.54
     - 2.896 to 4.528
     - −2.97
     - 2.25
   * - 6
     - 4.307 to 6.586
     - −4.25
     - 2.54
     - 5.903 to 8.502
     - −5.12
     - 2.36
     - 3.182 to 4.986
     - −3.29
     - 2.24
   * - 7
     - 4.724 to 7.207
     - −4.65
     - 2.50
     - 6.523 to 9.372
     - −5.59
     - 2.53
     - 3.471 to 5.451
     - −3.52
     - 2.21

.. list-table:: Codes that reach 320 and 200 MHz inside the window, and overlap of adjacent codes
   :header-rows: 1

   * - corner
     - codes at 320 MHz (3.125 ns)
     - codes at 200 MHz (5 ns)
     - overlap of adjacent codes
   * - tt
     - 1 to 3
     - 4 to 7
     - 22.3 to 39.4 %
   * - slow
     - 0 and 1
     - 2 to 4
     - 13.0 to 30.3 %
   * - fast
     - 2 to 5
     - 7 only
     - 28.9 to 43.7 %

Every corner covers both ends of the reference range with the column's estimated wiring in.
The tightest cases are the overlap of codes 0 and 1 at slow (13.0 %) and 200 MHz at fast,
where only code 7 reaches 5 ns (5.451 ns at 0.29 VDD).

The bias generator's current is linear in VCTRL, and the curves follow 1/I, so they are about
2.2 to 2.8 times steeper near the bottom of the window than near its top, against the aim of
two (doc/failures/tuning-slope-ratio.rst). The earlier curves were flat above 0.6 VDD, with a
ratio of about ten. The pump's current now follows the bias current, so the loop gain no
longer follows this slope.

Checks on the bench
-------------------

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - time step, 50 against 500 steps a period (fast, code 0 at 1.0 and 0.71 VDD, the deck
       cut to those two points)
     - 0.14 % and 0.21 %
   * - code 0 at 0.71 VDD against the range bench's f_hi (T close to the line)
     - tt −1.0 %, slow −0.3 %, fast −1.5 %
   * - code 7 at 0.29 VDD against the range bench's f_lo
     - tt −0.1 %, slow 0.0 %, fast −0.5 %

The range bench reads its fourth edge from rest with the reference close to the line, so part of
the difference is the line's dependence on the period and part is its early edge. At 20 ns the
line reads up to 1.5 % shorter than a line clocked at its own length. With reltol at 3e-3 instead
of the default, successive edges at fast scattered by 5 %, so the deck keeps the default.

What was run
------------

The figure and tables come from the schematic (no block is drawn yet), one ``make tuning``
run of the three corners on the cells of commit 0e0f26d (``build/tuning`` of that tree). The
corners are those of the specification (tt at 1.2 V and 25 °C, slow at 1.14 V and 125 °C,
fast at 1.26 V and −40 °C, passives as in the sign-off corners). Mismatch, the crossing
corners, the refbuf and the closed loop were not run here. The checks on the bench above
were made on the earlier cells and were not repeated.

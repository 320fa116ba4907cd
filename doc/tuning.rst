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

   signoff sim benches/tuning.toml tuning --corner tt --out /work/runs/tune_tt
   signoff sim benches/tuning.toml tuning --corner slow --out /work/runs/tune_slow
   signoff sim benches/tuning.toml tuning --corner fast --out /work/runs/tune_fast
   python3 doc/plots/tuning_curves.py /work/runs/tune_tt /work/runs/tune_slow /work/runs/tune_fast

The plot script also prints the window span, gain and overlaps of every code, and the codes
that cover 200 and 320 MHz.

Results
-------

Every one of the 72 points traced at each corner, so no point is missing. The table gives each
code's line at the top and bottom of the VCTRL window and its gain, which is the slope between
0.4 and 0.6 VDD.

.. list-table:: Line over the VCTRL window (0.71 to 0.29 VDD) and gain near mid-window, schematic
   :header-rows: 1

   * - code
     - tt span (ns)
     - tt gain (ns/V)
     - slow span (ns)
     - slow gain (ns/V)
     - fast span (ns)
     - fast gain (ns/V)
   * - 0
     - 2.152 to 4.358
     - −3.49
     - 2.907 to 4.924
     - −3.52
     - 1.611 to 3.461
     - −2.78
   * - 1
     - 2.424 to 4.822
     - −3.91
     - 3.339 to 5.627
     - −4.13
     - 1.794 to 3.829
     - −3.03
   * - 2
     - 2.705 to 5.294
     - −4.36
     - 3.744 to 6.303
     - −4.47
     - 1.970 to 4.161
     - −3.28
   * - 3
     - 2.960 to 5.846
     - −4.64
     - 4.146 to 6.947
     - −5.06
     - 2.146 to 4.466
     - −3.56
   * - 4
     - 3.213 to 6.276
     - −4.97
     - 4.556 to 7.574
     - −5.36
     - 2.301 to 4.787
     - −3.76
   * - 5
     - 3.478 to 6.771
     - −5.42
     - 4.967 to 8.259
     - −5.86
     - 2.475 to 5.127
     - −4.04
   * - 6
     - 3.755 to 7.289
     - −5.87
     - 5.345 to 8.894
     - −6.33
     - 2.637 to 5.442
     - −4.26
   * - 7
     - 4.001 to 7.771
     - −6.26
     - 5.781 to 9.569
     - −6.88
     - 2.819 to 5.795
     - −4.53

.. list-table:: Codes that reach 320 and 200 MHz inside the window, and overlap of adjacent codes
   :header-rows: 1

   * - corner
     - codes at 320 MHz (3.125 ns)
     - codes at 200 MHz (5 ns)
     - overlap of adjacent codes
   * - tt
     - 0 to 3
     - 2 to 7
     - 78.2 to 82.2 %
   * - slow
     - 0 only, at 0.55 VDD
     - 1 to 5
     - 47.5 to 54.5 %
   * - fast
     - 0 to 7
     - 5 to 7
     - 92.9 to 94.4 %

Every corner covers both ends of the reference range, and adjacent codes overlap by far more
than the 10 % that the specification asks for. The tightest case is 320 MHz at slow, where only
code 0 reaches 3.125 ns. It does so at 0.55 VDD, so there is still 0.16 VDD of window above it.

The curves are far from straight. Above about 0.6 VDD they flatten, and the slope between 0.6
and 0.71 VDD is only −0.6 to −1.4 ns/V. We have not traced the cause in this run. Between 0.29 and 0.4 VDD it is −8 to −16 ns/V. The delay gain that the loop
sees therefore changes by about ten times across the window, and a lock point near the top
(for example code 3 at 320 MHz at tt, at 0.60 VDD) has a much lower loop gain than one near
the bottom. The gains in the table are the mid-window figures only.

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

The figure and tables come from the schematic (no block is drawn yet), one run a corner with
the commands above, of the deck at commit 8401b2b (later changes to it are comments only). The corners are those of the specification
(tt at 1.2 V and 25 °C, slow at 1.14 V and 125 °C, fast at 1.26 V and −40 °C, passives as in
the sign-off corners). Each run took 72 to 80 CPU-minutes (4,318 s at slow, 4,645 s at fast and
4,763 s at tt), spent on about 180 periods at 24 to 27 s a period on a shared machine. Mismatch, the
crossing corners, the refbuf and the closed loop were not run here.

Matrix bench costs 8 to 9 CPU-minutes a run
===========================================

One matrix run at the slow corner and 250 MHz takes 8 to 9 CPU-minutes, and
the tap spacing and duty rows run it 21 times. With the bias generator's
wider VCTRL share, sample 1 searched for 9 readings and 142.8 ns of
simulated time, and ngspice used 503 s of CPU (200 steps a period).

Cause
-----

Nearly all of the cost is the simulated time. Every search reading needs a
settling wait and a period for its edge to run down the line, so the search
uses 30 to 36 periods. Within each period one of the 33 taps is always
switching, so the step is held by truncation error more than by its upper
limit.

Time step tried
---------------

We ran the same deck (slow corner, 250 MHz, seed 1, bias as above) at 100
steps a period instead of 200. The search took 8 readings and 126.6 ns, and
the run took about 7 minutes on the loaded machine, so the gain is small.
It also moved the result by more than the 0.3 ps we allow for the step.

.. list-table:: Sample 1, slow corner, 250 MHz, schematic
   :header-rows: 1

   * - steps a period
     - code
     - VCTRL (V)
     - worst spacing (ps)
     - rms spacing (ps)
     - duty (%)
     - largest change against 200
   * - 200
     - 1
     - 0.5224
     - 14.92
     - 6.15
     - 51.06 to 52.06
     - 
   * - 100
     - 1
     - 0.5230
     - 13.10
     - 6.01
     - 51.07 to 52.07
     - 2.08 ps of spacing, 0.04 % of duty

Fix
---

The search and the measurement are now two transients in one deck. The search
(code bits, the vlow check and the Newton steps on VCTRL) runs at 100 steps a
period and aims 5 ps long, because at that step the line reads 5 to 11 ps longer
than at 200. A second transient then starts from rest at the
code and VCTRL found, clocks the line for three periods at 200 steps a period and
the default reltol, and reads one edge. Only if that line is more than 10 ps off
T does it take a Newton step of its own. Its edges are the ones written, and the
post script scales the line to T. On the earlier run of sample 1 (slow, 250 MHz),
scaling launch edges whose lines were 0.3 to 12 ps off T moved no spacing by
more than 0.4 ps against the last edge, and two successive edges at one setting
differ by as much.

The Newton steps on VCTRL now start from the chosen code's vmid reading, with a
first slope of 1.5 per volt (1.1 to 1.9 seen over the corners), and the rule's
check at vlow is made on the lock point that they find. This drops the reading at
vlow and the long VCTRL step back from it. With nominal devices the runs took 6 to
7 readings at 250 MHz and 6 to 8 at 320 MHz, against 7 to 10 before.

The three buf_1 input stages on each tap are now one stage three times as wide,
which gave the same lines to 0.01 ps and takes 66 PSP instances out of the deck.

.. list-table:: Nominal devices, slow corner, 250 MHz, schematic, one run on a loaded machine
   :header-rows: 1

   * - deck
     - readings
     - simulated time
     - CPU time
     - worst spacing
     - rms spacing
   * - before
     - 9
     - 142.8 ns at T/200
     - 481 to 497 s
     - 3.11 ps
     - 0.65 ps
   * - search at T/100, final at T/200
     - 8
     - 107.0 ns at T/100, 18.5 ns at T/200
     - 277 s
     - 3.11 ps
     - 0.67 ps

In the CI run of commit 1910879 the 21 matrix runs took 78.2 minutes together
(5.1 minutes the longest), against 151.6 before. They took 6 to 8 readings, and
the written lines were −6.4 to +1.8 ps off T.

Other ideas were tried on the same run and dropped, because none saved time
or each cost accuracy:

* a Newton step on the parabola through the last three readings, and a shorter
  wait after small VCTRL steps (both still took eight readings or more),
* Gear integration in the search (329 s),
* 150 steps a period in the second transient (238 s, but single spacings moved
  by up to 0.61 ps against 200).

Note that ngspice's ``option`` command in the control section did not change
reltol or trtol between the two transients here: runs with reltol set to 1e-3,
5e-3 and 1e-2, or trtol to 15, for the search gave the same readings to the last
digit. The deck leaves both at their defaults. An earlier run with
``.options reltol=3e-3`` for the whole deck gave the same spacings to 0.01 ps
and saved no time.

Later
-----

In the CI run of commit 8d15fd9 the 21 matrix runs still took 82.1 minutes
(200 to 306 s each), the largest share of CI. We reran three of them by hand
from the decks that signoff wrote, with ngspice's ``rusage`` after each
transient, to see where the time goes.

.. list-table:: Landed deck by transient, schematic, one run each on this machine
   :header-rows: 1

   * - run
     - search at T/100
     - second transient at T/200
     - whole run
   * - slow, 250 MHz, sample 4
     - 178 s for 22.7 periods
     - 53 s for 4.75 periods
     - 251 s
   * - tt, 320 MHz, sample 1
     - 177 s for 22.7 periods
     - 53 s for 4.63 periods
     - 249 s
   * - fast, 250 MHz, sample 1
     - 270 s for 20.7 periods
     - 55 s for 4.63 periods
     - 337 s

The search took three quarters of every run. At fast a period of it costs as
much as a period at T/200, because the truncation error holds the step near
25 ps there and 994 of its 4684 time points were rejected. So the cost follows
the periods that the search runs, and most of those were spent waiting:

* A reading took the first edge to leave tap 0 a full period after a step.
  With the line close to one period long, the edge a period later usually
  left just before that time, so most readings waited almost two periods.
  The deck also looked for the edge only every T/8, so a step was often
  taken just after the next edge had left.
* The Newton steps took three or four readings of two edges each, because the
  last edge itself had to be within 5 ps, which means waiting out the lag.

Edges traced through the landed search showed that a code step had moved the
line to within 7 ps of its settled value by the first edge leaving tap 0 a
tenth to six tenths of a period later. After the step from vmid the
lag left about 0.5 of the error each period at slow and 0.35 to 0.4 at tt and
fast, so the fixed 0.42 read slow lines 5 ps short.

Fix
~~~

The search now:

* looks for the traced edge every T/32,
* reads a code step on the first edge that leaves tap 0 a quarter period
  after it,
* reads the step from vmid on the next three edges, and extrapolates them
  with the ratio of their own two changes,
* reads every later VCTRL step on the next two edges, extrapolated with that
  ratio,
* stops as soon as a reading's extrapolated line is within 5 ps of the aim,
* does not read back a Newton step taken from the second VCTRL reading or a
  later one, when that reading was within 40 ps of the aim.

The code rule, the aim 5 ps long, the second transient and its 10 ps check
are unchanged. If its edge is more than 10 ps off T, the deck now takes a
Newton step and starts the second transient again from rest, instead of
stepping inside it, so the written edges always come three periods after
rest. Neither the post script nor its tests changed.

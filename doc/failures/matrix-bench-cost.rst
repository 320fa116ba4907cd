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

Result
~~~~~~

The search now runs 11.7 to 17.7 periods where it ran 18.7 to 25.7, and the
second transient is the same 4.6 to 4.8 periods. Hand reruns of the same
decks with ``rusage`` also count the Newton iterations, which do not depend on
the load of the machine.

.. list-table:: Hand reruns of the CI decks, schematic, this machine under load
   :header-rows: 1

   * - run
     - CPU before
     - CPU now
     - Newton iterations before
     - Newton iterations now
   * - slow, 250 MHz, sample 4
     - 251 s
     - 171 s
     - 16,122
     - 12,648 (−22 %)
   * - fast, 250 MHz, sample 1
     - 337 s
     - 230 s
     - 23,150
     - 16,966 (−27 %)
   * - tt, 320 MHz, sample 1
     - 249 s
     - 179 s
     - 16,531
     - not counted

The CPU seconds moved with the other work on the machine by up to a quarter
between reruns of one deck, so the iterations are the better measure. By them
the run is about a quarter cheaper, not the third that was aimed for. What is
left is the three code readings (8.7 periods at slow, 250 MHz, of which three
are the preconditioning from rest), two VCTRL readings of 3 to 4 periods
each, and the second transient. Every stop and resume of the transient while
the deck looks for the traced edge also costs about 13 iterations (fitted to
the runs above), so the polling is about a tenth of a run. Looking every T/32 instead of T/8
cost more than it saved (13,941 iterations for the same run) and moved the
T/100 readings by 2 ps, so the deck keeps T/8.

The figures hardly move, because only the point inside the search's 5 ps
window changes. In the run of every matrix row below (``signoff sim
signoff/birch_taps.toml matrix -j 3``, schematic, commit 0b843cc), against the
CI run of 8d15fd9, every run chose the same code, VCTRL moved by at most
1.7 mV, and the written lines stayed within 6.5 ps of T. Every duty cycle
stayed within 0.01 points and every spacing within 0.55 ps of its value
before. Sample 1 of each corner and frequency and sample 4 at slow and 250 MHz
moved no spacing by more than 0.39 ps. Only tt at 250 MHz, sample 3, moved one
spacing by more than 0.5 ps, with its line 3.7 ps shorter than before. The
worst spacing at slow, 250 MHz, sample 4 went from 20.16 to 20.08 ps, so the
tap spacing row is still missed by that one spacing.

.. list-table:: Every matrix run against the CI run of 8d15fd9, schematic, runs in brackets
   :header-rows: 1

   * - corner and frequency
     - search periods before
     - search periods now
     - readings before / now
     - line − T now (ps)
     - largest spacing change (ps)
     - largest duty change (points)
   * - tt, 250 MHz (3)
     - 18.7
     - 12.7 to 15.7
     - 6 / 5 to 6
     - −6.45 to −0.55
     - 0.55
     - 0.01
   * - tt, 320 MHz (3)
     - 22.7
     - 11.7 to 14.7
     - 7 / 5 to 6
     - −5.57 to −4.32
     - 0.19
     - 0.01
   * - slow, 250 MHz (6)
     - 19.7 to 23.7
     - 15.7
     - 6 to 7 / 6
     - −3.69 to 0.47
     - 0.33
     - 0.01
   * - slow, 320 MHz (3)
     - 25.7
     - 17.7
     - 8 / 7
     - 0.99 to 1.84
     - 0.17
     - 0.01
   * - fast, 250 MHz (3)
     - 20.7
     - 13.7
     - 7 / 6
     - −2.39 to −1.39
     - 0.39
     - 0.01
   * - fast, 320 MHz (3)
     - 18.7
     - 15.7
     - 6 / 6
     - −3.65 to 1.04
     - 0.29
     - 0.01

The wall clock of that run is no measure of the saving. It shared the 8 cores
with other loop runs (load average 5 to 7), and its 21 runs took 76.4 minutes
together against 82.1 in CI, with 73 minutes of user time for the whole
command.

Cost in the CI run of dba0eb3
-----------------------------

In the clean-clone CI run of commit dba0eb3 the 21 matrix runs took 53.0
minutes (84 to 224 s each), and with the phase generator and range benches
they took 73 of CI's 157.8 CPU-minutes. We looked for a cut that leaves every
printed figure where it was. None landed, and the deck is still that of
dba0eb3.

A hand rerun of the deck that signoff wrote for tt, 320 MHz, sample 2, with
ngspice's ``rusage`` after every reading, shows where a run goes when its
second transient needs no restart.

.. list-table:: tt, 320 MHz, sample 2, schematic, deck of dba0eb3
   :header-rows: 1

   * - part
     - simulated
     - iterations
   * - rest, then codes 4, 2 and 3 at vmid
     - 8.9 periods at T/100
     - 4,968
   * - two VCTRL readings
     - 6.8 periods at T/100
     - 4,097
   * - second transient
     - 4.76 periods at T/200
     - 3,990
   * - whole run
     - 
     - 13,055

Five runs restarted the second transient: slow, 320 MHz, every sample once,
and tt, 320 MHz, samples 1 and 3 twice. Those seven extra transients are
about a tenth of the bench's cost.

Tried and dropped
~~~~~~~~~~~~~~~~~

The first two attempts were run with ``signoff sim signoff/birch_taps.toml
matrix --corner C --samples 2 --at fref_mhz=F -j 2``, the last two in runs
of every matrix row (``signoff sim signoff/birch_taps.toml matrix -j 2``), all
on the schematic. Each was dropped because a figure moved or the search broke.

* A first slope of 0.9 per volt. Between vmid and the lock the line's slope
  was 0.81 to 0.95 per volt in every CI run, so 1.5 undershoots. At tt,
  320 MHz, the search of sample 1 ran 14.7 periods instead of 16.7, but it
  still ran three second transients.
* The same first slope with every later step taken on the chord from the
  code's vmid reading instead of the secant. At tt, 320 MHz, sample 1 needed
  one second transient instead of three. At slow, 320 MHz, both samples swung
  between 0.30 and 0.44 V for 16 readings and failed. After the 168 mV step
  from vmid the first reading was extrapolated to a line about 190 ps longer
  than the CI runs put there, and the readings after it swung by as much.
* Waking the transient where the traced edge is due instead of every T/8,
  together with reading back a Newton step whose reading was 20 to 40 ps off
  (commit 8972df2). The stops of the tt, 320 MHz, sample 2 run fell from 117
  to 44 and its iterations from 13,055 to 12,030 (8 %). At slow, 250 MHz, five
  of six samples failed with a secant of the wrong sign, because a reading
  taken 7 mV after a step was still lengthening from the step before.
* Waking where the edge is due alone (commit 8217a0c, reverted in cd19cc9).
  The search readings moved by up to 5 ps, as any change of the search's time
  grid does. At slow, 250 MHz, sample 3 then put the code 1 lock at 0.371 V,
  below vlow (0.376 V), and took code 2. In CI its lock was 0.3764 V, 0.15 mV
  above vlow, and the second transient read that line 5.6 ps long, so code 1
  is long at vlow. Sample 4 also needed a second transient it had not needed
  before. The run was stopped there.

The code rule's check at vlow rests on the search's lock estimate, which
moves by a few millivolts with any change of the search. Slow, 250 MHz,
sample 3 lies within that of vlow, so a cheaper search must first make that
check a reading at vlow.

The rerun of every matrix, phase generator and range run on commit cd19cc9
(``signoff sim signoff/birch_taps.toml matrix phasegen range -j 2``,
schematic) printed the same figures and search readings as the CI run of
dba0eb3 in all 33 runs, to the last digit. It shared the machine with other
runs (load average 3 to 8). Its runs took 49.4, 13.2 and 9.5 minutes against
53.0, 13.4 and 6.3 in CI, and single runs of the same deck differed from CI by
up to 60 % (slow, 250 MHz, sample 1 took 164 s against 103 s). A cost change
smaller than that must be judged by iterations, as above, and not by seconds.

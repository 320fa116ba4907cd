Range bench cost 10 CPU-minutes a corner
========================================

The range bench ran each of its 16 points (every load code at 0.29 and 0.71
VDD) as a transient of its own. In the clean-clone CI run of commit 8d15fd9 it
took 611 s at tt, 598 s at slow and 636 s at fast, each run on a core of its
own, which is a sixth of CI's 200 core-minute budget.

Cause
-----

Nearly all of the cost is launch edges in flight. Every point paid for its own
operating point, three periods of preconditioning from rest and 1.6 periods of
reading, and a point whose period was off its line or whose edge was lost ran
again. The 16 points took about 90 launch edges a corner.

Fix
---

The deck now reads every point in one transient (schematic, all figures below
from it). The line starts from its operating point at 0.29 VDD and code 0,
clocks for three periods, and reads code 0. The codes then change while the
line runs, in the order 0, 1, 3, 7, 2, 6, 4, 5. VCTRL steps to 0.71 VDD while
the line rests for 15 ns, and the same codes follow after three more periods
from rest. The reference is stopped and restarted between edges, and each
launch is scheduled with a period 1.04 times the line expected. An edge counts
when the reference period before it is 1 to 1.15 times its line, as before.
Each edge is followed from tap 0 through taps 8, 16 and 24 to tap 32, and a
lost pulse still clocks the line from rest again with a period 1.6 times as
long.

The post script traces the counted edge again from the written taps, takes the
period from the reference, and fails when the line differs from the deck's by
over 0.1 %, when the period is off, when fewer than three periods ran since
rest, when VCTRL or a code bit moves while the edge runs, or when the edge is
the first one after a load was switched off.

How many edges a point needs
----------------------------

We ran an earlier form of the deck (top of the window first, codes counting
up) with three edges after every code change, at tt. The first edge after a
change that only switches loads on is within 0.2 % of the third. Where a load
is switched off, its floating plate starts at ground and the first edge runs
long, so the second edge is read there. That edge is within 0.25 % of the
third, which ran at a period 5 % shorter.

.. list-table:: First edge after a code change against the third, tt, schematic
   :header-rows: 1

   * - change
     - 0.71 VDD
     - 0.29 VDD
   * - 0 to 1, 2 to 3, 4 to 5, 6 to 7 (loads on)
     - −0.06 to +0.01 %
     - 0.00 to +0.15 %
   * - 1 to 2, 5 to 6 (c0 off)
     - +1.0 to +1.5 %
     - +0.9 to +1.1 %
   * - 3 to 4 (c0 and c1 off)
     - +3.5 %
     - +2.6 %

The order above switches a load off at two changes a side (7 to 2 and 6 to 4),
where counting up does so at three. A VCTRL step is slow to settle. Clocked at
4.5 ns straight after a step from 0.71 to 0.29 VDD, code 0 read 3.35, 3.87,
4.14, 4.26, 4.32, 4.35 and 4.36 ns on successive edges, so the bottom of the
window is read first, from the operating point. After a step up, code 0 at fast read
0.55 % longer on its fourth edge after 5 ns of rest than after 15 ns, and 15 ns
are kept.

Results
-------

.. list-table:: Range figures, per-point deck (before) against one transient (now), schematic
   :header-rows: 1

   * - corner
     - f_lo_mhz
     - f_hi_mhz
     - overlap_min_pct
     - CPU
   * - tt, before
     - 128.36
     - 460.50
     - 77.42
     - 611 s
   * - tt, now
     - 128.56
     - 459.53
     - 77.96
     - 261 s
   * - slow, before
     - 104.35
     - 342.89
     - 48.05
     - 598 s
   * - slow, now
     - 104.54
     - 341.31
     - 48.78
     - 235 s
   * - fast, before
     - 171.80
     - 613.80
     - 93.48
     - 636 s
   * - fast, now
     - 171.71
     - 612.47
     - 93.79
     - 268 s

The figures come from ``signoff sim signoff/birch_taps.toml range --corner tt``
(and slow, fast) on commit 7b950c2. Every band edge at 0.71 VDD is within
0.5 % of the per-point deck, and within 0.3 % except codes 0, 2 and 7 at slow.
f_lo is within 0.2 % at every corner. The band edges at 0.29 VDD are 0.2 %
higher to 0.9 % lower, the lowest for codes 1, 3 and 5, which are each read on
the first edge after a code change. Those edges set the overlaps, so the
smallest overlap grows by 0.3 to 0.8 points.

Part of this difference is the per-point deck itself, whose fourth edge from
rest had not settled at the bottom of the window. Started from rest with a
period 1.03 times its line, code 3 at tt read 5.846 ns on its fourth edge and
5.859 ns from the eighth on, and code 1 at fast read 3.850 ns on its fourth
edge and 3.867 ns on its eleventh. The rest depends on what the line ran
before, which at 0.29 VDD is remembered for several periods. Code 3 at tt,
clocked at 6.03 ns straight after six periods of code 2, read 5.856 to
5.860 ns from its first edge, while in the bench, after one edge of code 1 at
5.07 ns, it reads 5.890 ns. A longer period also shortens the line, by
0.2 to 0.3 % for a period 5 % longer at the bottom of the window (tt), and the
per-point deck read code 1 at the top at tt with a period 1.15 times its line.
The shifts lower the band edges at 0.29 VDD, and every row keeps its margin.

CPU is the user and system time of the ``signoff sim`` call, ngspice and the
post script together. The three corners ran at once on a machine with a load
of about 9 on 8 cores. A second run of each corner on commit 472b857, which
changes a comment only, gave the same figures in 251 s at tt, 224 s at slow
and 251 s at fast, with a load of 4 to 7. Each corner takes 26 launch edges,
which is the least this order allows, so tt and fast stay just over four
minutes. The fast corner costs the most per nanosecond of line, because its
edges are the steepest.

Lost edges in the CI run of dba0eb3
-----------------------------------

In the clean-clone CI run of commit dba0eb3 the range bench took 134 s at tt,
113 s at slow and 130 s at fast. At tt and slow the first edge of code 2 after
code 7 was lost at both window edges, and so was the first edge of code 0
after the rest at 0.71 VDD. Each loss clocks the line from rest again, and at
tt the three losses added about 20 ns to the run's 190 ns. The deck was not
changed. A longer first period after a change that switches a load off, and
a better first guess for code 0 at 0.71 VDD (its line was 1.48 times shorter
than at 0.29 VDD at tt, where the deck assumes 1.8), are the places to start.

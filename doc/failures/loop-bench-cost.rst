Loop bench at slow took most of its time-out
============================================

In the recorded clean-clone CI run (commit 78cc030) the loop bench took 27.4 of its
60 minutes at slow, and the three corners together about 68 wall-minutes, the largest
share of CI's 167 CPU-minutes. On a machine 2.3 to 2.7 times slower the slow corner did
not finish in 60 minutes, so lock_corners, static_error and model_agreement gave no value
and CI failed (R38 in the review table).

Cause
-----

Three choices added up, each on top of the 7 ps step limit that every closed-loop run
needs for the pump's charge a cycle.

* The settling run started with tap 32 early by T/16 (250 ps at 250 MHz) and was planned
  on the open-loop beta, which leaves out the bias lag that speeds the loop. At slow it
  ran 162 cycles, and its averaged slope was below 0.02 ps a cycle after 118 (``signoff
  sim signoff/birch_taps.toml loop --corner slow`` on commit 8582b0b).
* The two transistor runs went on until the model's slowest mode had left a tenth of the
  step, and again 1.6 times as long while more than 15 % was left, up to 40 cycles. At
  slow both ran 40 cycles, and each period of the whole DLL costs 25 to 35 CPU-seconds.
* The time constant was fitted from 80 % down to 10 % of the step, which is what needed
  the long runs.

Fix
---

The settling run now starts T/64 early, twice the lock tolerance, and is planned on the
model's slowest pole, so that the least-squares slope over its last 20 cycles is half the
0.02 ps a cycle it waits for. The transistor runs compare ten cycles, as the
specification's two-run form asks, or five past the cycle where the model's difference
first falls to 80 % of the step where that is later (11 at slow), and the model's time
constant is fitted over the same cycles of its own difference. The difference of the two
runs decays towards zero by construction, so a short fit needs no static error. The 7 ps
step limit stays.

The bench at 250 MHz on commit 1dcea31 (``signoff sim signoff/birch_taps.toml loop --corner
C``, schematic, on a machine shared with other simulations) took:

.. list-table::
   :header-rows: 1

   * - corner
     - settling cycles, before and after
     - transistor cycles, before and after
     - wall (min)
     - CPU (min)
   * - tt
     - 120, 80
     - 27, 10
     - 12.9
     - 19.9
   * - slow
     - 162, 108
     - 40, 11
     - 14.4
     - 22.3
   * - fast
     - 91, 59
     - 18, 10
     - 13.5
     - 21.2

The figures before are from commit 79b8d84, whose three corners took 101 CPU-minutes.
The bench also runs the pump alone seven times at the lock point for the seed estimate
(doc/loop_two_runs.rst), about 1.6 CPU-minutes a corner.

Each corner now finishes within 15 of its 60 minutes on a shared machine. The CPU time
has not fallen as far. The two transistor runs are two thirds of it (14 or 15 periods each
of the whole DLL at 7 ps steps, three of them with pump_en low before the ten or eleven
compared), and costed at the CI run's own figures the three corners come to about 56
CPU-minutes, and 63 as measured here. With
the other benches as that CI run recorded them (about 61 to 66 CPU-minutes), CI's total
would be about 117 to 122 CPU-minutes, at the edge of the 120 aimed at, so this is not yet
shown to be met. What is left to cut is the step limit, which the pump's charge a cycle
needs, and the three periods with pump_en low, which the line's first launches out of rest
need.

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

Cutting the CPU time further
----------------------------

The clean-clone CI run of commit dba0eb3 took 157.8 CPU-minutes, of which the loop
and model benches took about 89 (three corners each). We aimed to bring those two to
55 without moving any figure by more than its own numerical spread. No attempt got
there, and none landed. The benches are unchanged from commit 6e66ab4.

The loop bench is 90 % closed-loop runs at the 7 ps step limit: the two transistor
runs (440 to 460 CPU-seconds each a corner), the settling run (166 to 281) and the seven
in-phase pump runs (about 14 each). The model bench's large decks are the line points
(119 to 159), the release run (132 to 134) and the charge kicks (103 to 115). Each of
those sets a figure through its step, its length or its preconditioning, so every cut
below was judged by the figures it moved.

.. list-table:: Attempts, loop bench at 250 MHz, schematic
   :header-rows: 1

   * - attempt
     - run
     - CPU
     - figures
   * - T/200 step limit everywhere, and a step pacer (two isolated capacitors driven by a
       35 ps sine and cosine) that holds the step at 4 to 6 ps from 0.25 ns before to
       1.25 ns after each ph0 edge, on the settling, in-phase and transistor runs
     - ``loop --corner tt``
     - 1330 to 1199 s (transistor runs 442 and 445 to 372 and 367 s, settling 220 to
       210 s, in-phase runs 101 to 105 s)
     - moved: settling_tau_cycles 11.107 to 11.650, start_error_ps -62.48 to -61.54,
       tr_a_start_error_ps -15.36 to -13.56, tr_static_error_ps -11.19 to -10.17,
       tr_tau_cycles 9.973 to 9.885, model_error_pct 7.98 to 8.94
   * - two preconditioning periods in the transistor runs instead of three
     - run a's deck, four compared cycles, every corner
     - 6 % less
     - moved: the first error by -7.3, -14.2 and -7.6 ps at tt, slow and fast
   * - T/200 step limit, and the pacer running without a break from 0.25 ns before the
       first counted launch, so that only the preconditioning takes large steps
     - run a's deck, four compared cycles, every corner
     - 294.5 against 293.7 s at tt, run 40 minutes apart, with 16 % fewer time points
     - held: the first four errors within 0.07 ps
   * - reltol 2e-3 or 5e-4, chgtol 1e-16, abstol 1e-11, vntol 1e-5, bypass, gear
     - nominal in-phase run at tt
     - 12.7 to 16.5 s against 13.0 s
     - held within 0.0013 fC

The pacer passed the pump's own test. With the PFD and pump alone at tt, inputs 6, 9
and 12 ps apart, the net charge over ten cycles differed from 1 ps steps by 0.011, 0.009
and 0.002 fC, against 0.024, 0.024 and 0.007 fC with the 7 ps limit and up to 0.22 fC
with 20 ps. It failed on the line. Away from the ph0 edges the step grew to 15 to 20 ps,
and both the behavioural line of the settling run and the transistor line are
integrated differently at that step. The settling run's time constant moved by 5 %, and
the transistor runs started 1.8 ps from where they did, so the limit is not set by the
pump alone. The pump alone saved nothing with the pacer (35 to 45 s against 37 to 39 s for the
charge test run side by side), because each longer step needs more Newton iterations.
Where the pacer ran without a break from the first counted launch the figures held at
every corner, so the preconditioning itself can take large steps. That run kept a 6 ps
average step in the compared cycles, and its CPU time was not measured under the same
load as the 7 ps run it was compared with.

Two periods of preconditioning leave the launches out of rest unsettled, and the first
compared error moved by up to 14 ps, so three stay. Two cuts were judged from the CI
run's own records without a run. Reading the in-phase charge over cycles 2 to 4 would
move the slow corner's seed estimates by up to 0.6 ps, because the charge there still
falls by 0.01 fC a cycle (seed 2 gives 0.4542, 0.4437 and 0.4397 fC). A 600 ns release
record would save about 19 s a corner but move the slow corner's release_recovery_ns
from 343.0 to 339.0 and its settled charge from 0.1751 to 0.1761 fC. The model bench's
line points and charge kicks were not changed, since their lengths and steps set the
line table and the jitter estimate directly.

The pacer runs and the short transistor decks were run by hand from the CI run's decks
(copied headers, the worktree's cells), at most three ngspice processes at a time on a
machine shared with other simulations, so their CPU seconds carry up to a third of
spread from the load. The unchanged loop bench at tt took 1803 CPU-seconds there half an
hour after the pacer run, against 1331 in CI, with every figure the same to the last
digit. Against that run the pacer saved a third (transistor runs 611 to 370 s), so its
saving is understated above, but its moved figures rule it out whatever it saves.

What is left to try is the unbroken pacer on the transistor runs alone, measured side by
side with the 7 ps limit over the whole run at every corner, which at best saves the
three preconditioning periods' share (about a fifth of those runs). The settling run's
length is planned on the model's slowest pole and was left alone.

Both benches were run again on commit 6e66ab4, whose benches are those of dba0eb3 and of
this note's commit (``signoff sim signoff/birch_taps.toml loop --corner C --out
build/final_loop_C`` and the same for ``model``, schematic, one loop and one model bench
at a time beside other simulations). Every figure matched the CI run to the last printed
digit, static_error_ps, model_error_pct, the time constants, power_mw and the seed
estimates included. The CPU seconds below differ only by the machine's load.

.. list-table:: CPU seconds of the loop bench, CI run of dba0eb3 and rerun of 6e66ab4
   :header-rows: 1

   * - corner
     - total
     - transistor run a
     - transistor run b
     - settling run
     - wall of the rerun (min)
   * - tt
     - 1331, 1803
     - 442, 615
     - 445, 607
     - 220, 290
     - 19
   * - slow
     - 1399, 1669
     - 455, 530
     - 457, 533
     - 281, 339
     - 18
   * - fast
     - 1314, 1415
     - 458, 484
     - 453, 464
     - 166, 179
     - 15

.. list-table:: CPU seconds of the model bench, CI run of dba0eb3 and rerun of 6e66ab4
   :header-rows: 1

   * - corner
     - total
     - line points
     - release run
     - charge kicks
     - wall of the rerun (min)
   * - tt
     - 444, 587
     - 147, 183
     - 134, 179
     - 109, 144
     - 10
   * - slow
     - 418, 605
     - 119, 186
     - 133, 196
     - 103, 135
     - 11
   * - fast
     - 466, 550
     - 159, 186
     - 132, 161
     - 115, 130
     - 9

The two benches therefore still take about 89 CPU-minutes in CI, and CI's total stays
at about 158 against the 120 it must keep to.

On the landed pump
------------------

The clean-clone CI run of commit c412636 took 184.5 CPU-minutes, and the loop bench at
slow took 36.9 % of its 60-minute time-out. By the loop bench's own ``cpu_*_s`` figures
the two transistor runs were 2,898 CPU-seconds over the three corners, the settling runs
950, the in-phase pump runs about 400 and the line runs about 320. The matrix bench's 21
runs took about 56 minutes, the model bench 24, and the phase generator, pump and range
benches 16, 15 and 7. Nearly all of it is ngspice's device evaluation: a four-period
piece of transistor run a at tt (``rusage all``) spent 92 of 101 seconds loading the
matrix, over 2,340 time points at the 7 ps limit and 3.5 Newton iterations a point.

Tolerances on the whole DLL
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same four-period piece was run with reltol 2e-3, abstol 1e-10, vntol 1e-5, and the
last two together. The iterations fell from 8,222 to between 7,893 and 8,175 and the time
points stayed at 2,340, so no setting saves more than 4 %. The iterations a point are set
by the switching, not by the tolerances.

Time step of the closed-loop runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The transistor decks of that CI run were run again by hand at other step limits, all else
the same. The table gives the fitted τ of the difference over the bench's ten cycles, the
largest change of any cycle's difference and of run a's error from the 3.5 ps runs, and
power_mw.

.. list-table:: Transistor runs a and b at 250 MHz against their step limit, schematic
   :header-rows: 1

   * - corner
     - step limit
     - τ (cycles)
     - difference off the 3.5 ps run (ps)
     - run a's error off the 3.5 ps run (ps)
     - power_mw
   * - tt
     - 3.5 ps
     - 12.072
     - 0
     - 0
     - 4.9075
   * - tt
     - 7 ps
     - 11.870
     - 0.054
     - 0.159
     - 4.9080
   * - tt
     - 10 ps
     - 12.216
     - 0.076
     - 0.343
     - 4.9088
   * - tt
     - 14 ps
     - 10.221
     - 0.206
     - 0.769
     - 4.9101
   * - fast
     - 3.5 ps
     - 8.301
     - 0
     - 0
     - 6.6859
   * - fast
     - 7 ps
     - 8.355
     - 0.036
     - 0.146
     - 6.6871
   * - fast
     - 10 ps
     - 8.037
     - 0.112
     - 0.362
     - 6.6887

Doubling the step from 7 to 14 ps halves the time points (1,206 against 2,340 in the
four-period piece) and cuts the CPU time by 38 %, but 14 ps moved τ by 15 %. At 10 ps τ
was 1.2 % off at tt and 3.2 % off at fast, against 1.7 % and 0.7 % at 7 ps, so the fit of
a few cycles of a difference of under 8 ps has a numerical floor of about 2 %, and 10 ps
leaves it at fast. The transistor runs keep 7 ps.

The settling run of the same CI run at each corner was run again at 10 ps:

.. list-table:: Settling run at 250 MHz, 7 ps (CI run) and 10 ps (by hand), schematic
   :header-rows: 1

   * - corner
     - static_error_ps
     - settling_tau_cycles
     - end slope (ps a cycle)
     - locked_cycles
   * - tt
     - 2.039, 2.190
     - 13.341, 13.457
     - 0.0025, 0.0026
     - 103, 103
   * - slow
     - 0.278, 0.378
     - 19.291, 19.304
     - 0.0023, 0.0020
     - 136, 135
   * - fast
     - −3.528, −3.603
     - 9.556, 9.502
     - 0.0036, 0.0027
     - 76, 76

The static error moved by at most 0.15 ps and the time constant by 0.9 %, with 28 % fewer
time points (63,379 against about 88,000 at slow). The settling and in-phase runs now take
at most 10 ps a step, and the transistor runs 7 ps.

Wall time at slow
~~~~~~~~~~~~~~~~~

The slow corner's 22.1 minutes in that CI run were 1.5 for the line runs, 0.6 for the
block runs, 7.3 for the settling run, 1.4 for the in-phase runs and 11.3 for the two
transistor runs. The in-phase runs now run one after the other beside the two transistor
runs, in a third ngspice, and the settling run is planned a tenth longer than the model's
pole instead of a quarter. The ends of the settling runs at 1.25 had left 0.0023 to
0.0036 ps a cycle, six to nine times under the 0.02 ps a cycle that the bench waits for.
With these changes the loop bench at slow (``signoff sim signoff/birch_taps.toml loop
--corner slow`` on commit 983654c, beside up to six other simulations) took 14 minutes and
1,430 CPU-seconds against 1,679 in that CI run. Its settling run ran 132 cycles in 283
CPU-seconds and ended at 0.0053 ps a cycle, with static_error_ps 0.316 against 0.278,
model_error_pct 3.60 against 3.94, and the six seed estimates within 0.17 ps.

What is left
~~~~~~~~~~~~

These changes save a few CPU-minutes. They do not bring CI under 120 CPU-minutes. The
transistor runs alone, at the 7 ps that their time constant needs, are about 48
CPU-minutes over the three corners, the matrix bench's 21 locked runs about 56, and the
other runs about 95 (the benches' own CPU figures and wall times, which add up to a little
more than the total that CI measures). Every further cut that we found moves a figure beyond the floor
above, or drops a run that a row or the specification asks for.

Loop at slow kept part of its start step in the static error
============================================================

With eight loop-capacitor units the closed loop at slow settled so slowly that
56 cycles left about 17 ps of the T/16 start step in the mean of the last 20
errors. The open-loop figures at the 250 MHz lock point give the loop gain
directly, as beta = Icp K / C with K the line's delay gain:

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - Icp (uA)
     - K (ns/V)
     - C, 8 units (pF)
     - beta
     - bandwidth (MHz)
   * - slow
     - 1
     - 16.7
     - 3.85
     - 1.333
     - 0.048
     - 1.9
   * - tt
     - 3
     - 20.7
     - 4.40
     - 1.213
     - 0.075
     - 3.0
   * - fast
     - 7
     - 25.7
     - 4.20
     - 1.093
     - 0.099
     - 3.9

Cause
-----

The capacitor was sized for an 8 MHz loop before the delay gain was measured.
The line's relative gain (d ln L / dVCTRL) is only 1.1 to 1.35 per volt over
the lower two thirds of the window and falls to about 0.7 per volt at the top,
so every corner ran at a half or less of the planned bandwidth, and slow at a
quarter. At beta = 0.048 the start step needs about 95 cycles to fall to 1 %.

Fix
---

The loop capacitor now has five units (0.76 pF typical). That gives beta of
0.077, 0.12 and 0.16 at slow, tt and fast, about 3, 5 and 6 MHz at the lock
point. The relative gain at the bottom of the window is within 5 % of that at
the lock point (slow, code 1), so the steepest point stays under the 8 MHz aim.
The loop bench prints this open-loop beta before the closed loop and runs
enough cycles for the start step to fall to 1 % before the 20 averaged cycles,
between 60 and 100. At slow that is 78 cycles.

The closed loop then settled at both corners run so far (schematic,
``signoff sim signoff/birch_taps.toml loop --corner tt`` and ``--corner slow``):

.. list-table::
   :header-rows: 1

   * - corner
     - cycles
     - locked cycles
     - static error (ps)
     - fitted tau (cycles)
     - peak after the step (ps)
     - end of the slow tail (ps)
   * - tt
     - 60
     - 48
     - 9.50
     - 4.50
     - 15.7 (cycle 21)
     - 9.14
   * - slow
     - 78
     - 61
     - 9.86
     - 6.97
     - 13.3 (cycle 35)
     - 8.44

The response is not first order. The first correction shows in the line two
cycles late, since a VCTRL step takes that long to pass the bias generator
and the line, and the error then overshoots by 2 to 3 % of the step. A last
few picoseconds decay with a time constant of about 9 cycles at tt and 22 at
slow, so the mean of the last 20 cycles still holds 0.4 ps (tt) and 1.4 ps
(slow) above the end point of a fit to the last 35 cycles. The lag makes the
fitted time constant shorter than 1/beta would say (an apparent beta of 0.20
at tt and 0.13 at slow), and a first-order model with beta = Icp K / C will
not agree with these runs within 20 % unless it carries the lag.

The figures were read at 250 MHz only. The model bench's sweep over every code
and 200 to 320 MHz must still confirm the 12 MHz limit.

Later
-----

The statement above that the steepest point stays under 8 MHz held only at the 250 MHz lock
point. The model bench's scan over every code from 200 to 320 MHz later put the worst
bandwidth at 23.4 MHz (tt), 12.4 MHz (slow) and 34.2 MHz (fast), at low codes near the
bottom of the window (doc/failures/loop-bandwidth.rst). The self-biased pump replaced the
fixed pump current, and the settling run now runs until its averaged error moves by less
than 0.02 ps a cycle instead of a fixed number of cycles.

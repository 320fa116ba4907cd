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

None yet. The step stays at 200 a period. What is left is fewer simulated
periods, for example by starting the VCTRL search from the code and VCTRL
found at the same corner and frequency with no mismatch, which would skip
the code search and most of the Newton steps.

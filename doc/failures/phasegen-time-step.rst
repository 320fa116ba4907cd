Phase generator bench hid the DNL in its time step
==================================================

With `.tran 100p` the 64 DNL values scattered between -22 and +15 ps with no
pattern, and output edges came 20 to 35 ps late against a run with a 2 ps step.

Cause
-----

With ngspice's default trtol of 7 the solver crossed the output edge in steps
of 100 ps. A 2 ps step is accurate, but it takes six minutes for eight periods.

Fix
---

The deck sets trtol=1 and a 20 ps step limit. Every output edge then lies within
2 ps of the 2 ps run with an offset that changes by less than 0.3 ps from code
to code, so the DNL error is below 0.3 ps.

The runs were the phasegen deck cut to eight periods at tt, once with a 2 ps
step and once with each candidate setting.

Later
-----

With the lean multiplexer the deck uses ngspice's default trtol and a 30 ps
step limit, which needs about a quarter fewer iterations. Over the first 13
codes at tt its DNL lies within 0.4 ps of a run with trtol=1 and a 5 ps limit,
where trtol=1 and 20 ps gave 0.5 ps. The full 64 codes could not be run with a
5 ps limit: both trtol settings stopped at 248.6 ns, on the corner of a tap
source, with "timestep too small". A 2 ps limit stopped the same way at 17 ns.

Step limit and cost
-------------------

About 60 % of the deck's 11,272 time points sit at the 30 ps limit, so we
tried a longer limit to cut the bench's cost (13.4 CPU-minutes for its nine
runs in the clean-clone CI run of dba0eb3). We ran ``signoff sim
signoff/birch_taps.toml phasegen --corner tt --samples 2 -j 2`` on the
schematic with each setting and compared the 64 DNL values of each sample
against the deck as it stands.

.. list-table:: tt, samples 1 and 2, schematic, against the default trtol and 30 ps
   :header-rows: 1

   * - setting
     - time points
     - CPU for both runs
     - largest DNL change
     - rms DNL change
   * - default trtol, 30 ps (the deck)
     - 11,272
     - 160 s
     - 
     - 
   * - default trtol, 60 ps
     - 7,610
     - 141 s
     - 13.9 ps
     - 4.6 to 5.3 ps
   * - trtol=1, 60 ps
     - 12,092
     - 209 s
     - 6.3 ps
     - 2.4 to 2.6 ps

Neither setting was kept. Note that the two runs with trtol=1 and with the
deck's setting, both meant to resolve the edges, differ by up to 6.3 ps over
the 64 codes. The 0.4 ps agreement above was found on the first 13 codes
only, so the DNL figures may carry a larger time-step error than that. A run
of all 64 codes with a fine step would settle it, and it has not been made.

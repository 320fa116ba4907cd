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

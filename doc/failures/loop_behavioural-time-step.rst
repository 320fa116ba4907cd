Behavioural PFD stalls at 200 steps a cycle
============================================

The first behavioural loop (``benches/loop_behavioural.sp``) locked with a
static error of -12 to -14 ps and held it flat for 30 cycles, although its pump
and PFD are matched by construction. The same deck run with 2000 steps a cycle
settled smoothly towards -1 ps.

Cause
-----

The flip-flops, the pump switches and the cell comparators switched over a few
tens of millivolts, so each edge was over within one 20 ps time step. A B-source
is only evaluated at the time points, and ngspice's truncation-error control did
not shorten the step around these edges (lowering ``chgtol`` to 1e-18 C changed
the step count by less than 10 % and left the stall in place). The up and dn
flops then rose at the same time point whenever ph0 and ph32 were less than
about a step apart, and the pump saw no error inside that window.

Fix
---

Every switching function now turns over 0.3 to 0.9 V, the flip-flop outputs go
through a 50 ps RC, and the set window was widened to match, so that no edge
is shorter than three time steps. Run with ``benches/loop_behavioural.py`` at
200 and at 2000 steps a cycle, the static error is -3.2 and -2.6 ps, the
settling time constant 9.4 and 9.6 cycles, and both runs hold 39 locked cycles.

The transistor loop may meet the same limit on its fast internal nodes, so its
static error should be checked once at half the time step.

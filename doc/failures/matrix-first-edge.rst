Matrix line is up to 30 % long on its first edge
================================================

The first range bench measured the line from the first rising edge after the
DC point. At code 0 and 0.71 VDD (typical corner) that edge took 2.17 ns from
tap 0 to tap 32, while every later edge took 1.733 ns. The first tap pulse also
shrank on its way down the line. At a 1.75 ns period (typical) and at a 2.45 ns
period with a pulse of 0.6 periods (slow corner, code 0) it never reached tap
32, and the bench paired tap 0's first edge with tap 32's second or found no
second edge at all.

Cause
-----

A load capacitor whose switch is off has a floating bottom plate. At the DC
point it sits at ground, so the first fall of a node that rests high drives the
plate about 1 V below ground, where the switch's drain junction clamps it. For
that one edge the unused loads are in effect switched on. Afterwards the plate
swings between about -0.3 and 0.8 V and the loads settle to their steady value.
At code 7 every switch is on and the first edge is normal.

Fix
---

The design is unchanged, since a running line is always in the steady state.
The range bench starts every point with one pulse 0.9 periods wide that sets the
plate charge, and measures the second rising edge half a period later. The gap
must stay at half a period: with 0.3 periods (fast corner, code 1, 0.29 VDD) the
slow interpolator nodes of the launch had not settled, tap 0 rose 0.56 ns early
and the short low pulse was lost by tap 8. A line started from rest will lose
its first pulse somewhere past tap 16 at code 0, which the loop's start-up must
allow for.

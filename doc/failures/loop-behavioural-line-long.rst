Behavioural line ran 0.37 % longer than its fit
================================================

The first behavioural line of the settling run reused the ramp cell of
``benches/loop_behavioural.sp``. Fitted to the typical corner's code 4 line
and held at the VCTRL where the fit gives 3.750 ns, it ran 3.764 ns on every
launch edge. Its lock VCTRL would then have been 2.7 mV off the transistor
line's, which is 14 ps of line and nearly all of the transistor run's start
offset.

Cause
-----

The cell's discharge term, (1 - logic(in)) times the clamp on the ramp, was
still on while the input rose. The ramp left ground before the input reached
mid-supply, the discharge pulled it back, and it reached mid-supply late by a
fixed share of the input's edge time. Wider edges made it worse. With the
output tanh 0.15 V wide instead of 0.06 V the line ran 61 ps long, and
halving the time step changed this by under 2 ps, so the step was not the
cause.

Fix
---

The discharge now turns on only once the input is below a quarter of the
supply (``low()`` in the deck), and charging starts at a quarter, so the two
never overlap. For a symmetric input edge the ramp then crosses mid-supply
exactly one cell delay after the input does. The same check reads 3.7498 ns
at 200 steps a cycle and 3.74996 ns at 400. The bench runs the behavioural
line alone at the start and lock VCTRL before every settling run and fails
if it is more than 1 ps off the fit (``fit_check_ps``).

Loop bandwidth above 12 MHz at the bottom of the window
=======================================================

The model bench puts the loop's bandwidth at 23.4 MHz at tt, 12.4 MHz at slow and 34.2 MHz
at fast, against the 12 MHz limit (clean-clone CI run of fa5d0ac, schematic). The worst point
is always a low code locked near the ``under`` trip point at 200 to 260 MHz, where the line is
steepest. At 250 MHz on the searched code the loop is at β = 0.17 (tt), 0.11 (slow) and 0.31
(fast).

Cause
-----

The loop gain β = I_cp |dL/dV| / C follows the line's slope, and the slope changes about
fifteen times over the window (R23). The pump current is 25 % higher at fast than at tt and
the line steeper, so fast is worst. The bias lag and tap 0's own move with VCTRL add poles,
and the peaking they give raises the −3 dB frequency well above f_ref β/2π.

Attempts
--------

Each option below was run through the model on the parameter files that the model bench wrote
from the schematic at each corner in the clean-clone CI run of fa5d0ac, with
``python3 tools/bandwidth_options.py`` on the three ``model_parameters.json`` files of that
run's model bench folders. The figures are the worst bandwidth in MHz over every code that
locks inside the window from 200 to 320 MHz.

=============================================  ========  ========  ========
option                                         tt        slow      fast
=============================================  ========  ========  ========
as built                                       23.4      12.4      34.2
loop capacitor 1.5 times                       14.9      6.9       24.5
loop capacitor 2 times                         9.8       4.6       17.5
loop capacitor 2.5 times                       7.0       3.4       12.7
under trip 0.34 VDD, vlow 0.40 VDD             19.9      10.7      28.1
under trip 0.38 VDD, vlow 0.44 VDD             19.1      9.6       26.7
bias lag a third as long                       24.7      10.6      39.7
=============================================  ========  ========  ========

A loop capacitor 2.5 times as large still leaves fast at 12.7 MHz, and it takes the slow
corner's β at 250 MHz to 0.045 and the least β over the window to 0.005. The loop bench's
transistor step run at slow would then need about 60 cycles of the whole DLL (30 CPU-minutes)
to settle to a tenth of its step, which does not fit CI's 200 core-minutes. A higher
``under`` trip point removes only the very bottom of the window, because the line is still
steep at 0.4 VDD, and at fast it leaves references with no code inside the window. A faster
bias generator lowers slow a little and raises tt and fast.

Fix
---

Not made yet. The loop gain has to stop following the line's slope. The pump's reference
current can be taken from the bias generator so that it falls where the line is steep, or
held constant over corners, and the loop capacitor then sized for the remaining spread. Both
change the pump, whose match and charge rows would be run again. The bandwidth row stays in
``signoff/pending`` with these attempts.

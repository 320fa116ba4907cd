Loop bandwidth above 12 MHz at the bottom of the window
=======================================================

The model bench puts the loop's bandwidth at 19.3 MHz at tt, 11.2 MHz at slow and 28.7 MHz
at fast, against the 12 MHz limit. The worst point is always a low code locked near the
``under`` trip point at 200 to 210 MHz, where the line is steepest. At 250 MHz on the
searched code the loop is at β = 0.17 (tt), 0.12 (slow) and 0.29 (fast).

Cause
-----

The loop gain β = I_cp |dL/dV| / C follows the line's slope, and the slope changes about
fifteen times over the window (R23). The pump current is 25 % higher at fast than at tt and
the line steeper, so fast is worst. The bias lag adds a second pole, and the peaking it gives
raises the −3 dB frequency above f_ref β/2π (19.3 against about 12 MHz at tt's worst point).

Attempts
--------

Each option below was run through the model on the parameter files that the characterisation
wrote from the schematic at each corner (``tests/cases/model_{tt,slow,fast}.json``), with
``python3 tools/bandwidth_options.py tests/cases/model_tt.json tests/cases/model_slow.json
tests/cases/model_fast.json``. The figures are the worst bandwidth over every code that locks
inside the window from 200 to 320 MHz.

=============================================  ========  ========  ========
option                                         tt        slow      fast
=============================================  ========  ========  ========
as built                                       19.3      11.2      28.7
loop capacitor 1.5 times                       12.5      6.6       20.0
loop capacitor 2 times                         8.6       4.6       14.4
loop capacitor 2.5 times                       6.4       3.5       10.8
under trip 0.34 VDD, vlow 0.40 VDD             17.3      9.0       24.7
under trip 0.38 VDD, vlow 0.44 VDD             16.1      7.7       22.4
bias lag a third as long                       18.2      9.3       32.4
=============================================  ========  ========  ========

A loop capacitor 2.5 times as large meets the limit at every corner, but it takes the slow
corner's β at 250 MHz to 0.049 and the least β over the window to 0.004. The loop bench's
transistor step run at slow would then need about 60 cycles of the whole DLL (30 CPU-minutes)
to settle to a tenth of its step, which does not fit CI's 200 core-minutes. A higher
``under`` trip point removes only the very bottom of the window, because the line is still
steep at 0.4 VDD, and at fast it leaves references with no code inside the window. A faster
bias generator lowers tt and slow a little and raises fast.

Fix
---

Not made yet. The loop gain has to stop following the line's slope. The pump's reference
current can be taken from the bias generator so that it falls where the line is steep, or
held constant over corners, and the loop capacitor then sized for the remaining spread. Both
change the pump, whose match and charge rows would be run again. The bandwidth row stays in
``signoff/pending`` with these attempts.

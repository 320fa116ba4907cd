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

Fourth attempt: a self-biased loop
----------------------------------

The bias generator now turns VCTRL into current with a linear V-to-I (VCTRL across an rppd
resistor R_v, held there by an amplifier) plus a fixed share, and the pump's reference is a
copy of that current (1/21 of the P diode, and 1.75 times that in the sinks). The loop gain
is then about α (T − L_int)/(R_v C), and the bandwidth about α (1 − L_int/T)/(2π R_v C), so
it no longer follows the line's slope. This is the principle of "Low-jitter
process-independent DLL and PLL based on self-biased techniques", in its section on the
self-biased DLL. The loop capacitor stays at five units (0.76 pF typical).

The model bench on the new cells (schematic, ``signoff sim signoff/birch_taps.toml model
--corner tt,fast,slow``, run model2 of the bias and pump of this change) gives:

=============================================  ========  ========  ========
figure                                         tt        slow      fast
=============================================  ========  ========  ========
worst bandwidth (MHz)                          5.55      3.12      8.58
least β                                        0.056     0.039     0.079
largest β over least β                         2.30      2.03      2.14
largest peaking of the transfer (dB)           0.00      0.00      0.00
loop time constant over bias lag, least        7.2       10.1      5.6
=============================================  ========  ========  ========

With the later cells (scaled column with its wiring estimate) and the model charging the
whole VCTRL node, the model bench of the clean-clone CI run of 78cc030 gives a worst
bandwidth of 4.16, 2.46 and 6.32 MHz at tt, slow and fast, a least β of 0.051, 0.034 and
0.069, a largest β over least β of 2.08, 1.95 and 2.00, and peaking of 0.00 dB.

The bandwidth still moves by about two times over codes and references at one corner, and
by about 2.7 times from slow to fast. The part that does not scale with the current, L_int,
is about a third of the line at slow and less at fast, so (1 − L_int/T) moves with the
corner and the code, and R_v C moves by about 20 % on its own. Five units keep the fastest
point under 9 MHz with the bias at least five times faster than the loop.

Fix
---

The fourth attempt is the fix. The loop gain stopped following the line's slope once the
pump's reference became a copy of the bias generator's linear current, and the bandwidth row
is met at every corner. The pump's match and charge rows were run again on the new pump and
are met.

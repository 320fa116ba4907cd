Tuning curves still twice as steep at the bottom of the window
==============================================================

With the linear bias generator the aim was a tuning curve whose slope between 0.6 and
0.71 VDD is within two times of its slope between 0.29 and 0.4 VDD. The cells as built
reach about 2.5 at slow (code 0). The ratios below come from single line points of the
matrix with its tap loads and the bias generator, code 0 at slow, on the schematic (scratch
runs of the line deck of ``benches/tuning.sp`` at an 8 ns reference, 0.29, 0.4, 0.6 and
0.71 VDD), before the final code loads were chosen.

Cause
-----

A starved line follows 1/I, so with a current that is linear in VCTRL the slope falls as
1/I² towards the top of the window, and the cells add a part that does not scale with the
current (the switches, the string and the edges into the next stage), about a third of the
line at slow. The fixed share of the bias current sets how far the current moves over the
window. More fixed share flattens the slope ratio, but it also narrows each code's band, and
the bands at slow must still overlap by 10 % while code 7 reaches below 200 MHz at fast.

Attempts
--------

.. list-table:: Code 0 at slow, schematic, every device split into fingers of at most 5 um
   :header-rows: 1

   * - cells and bias
     - band, 0.29 over 0.71 VDD
     - slope ratio
   * - 3.5 times the old cells, fixed share 8 um, a small square-law share
     - 1.36
     - 2.15
   * - the same, square-law share twice as large
     - 1.39
     - 2.46
   * - the same, fixed share 10 um
     - 1.35
     - 2.24
   * - starves 5 times, diodes twice as wide, fixed share 8 um
     - 1.37
     - 2.39
   * - 3.5 times, fixed share 6 um, no square-law share, code loads 3.5 times
     - 1.37
     - 2.37
   * - 3.5 times, fixed share 5 um (as built)
     - 1.41
     - 2.53

A square-law share (an NMOS diode on vf) raised the current at the bottom of the window as
well at the slow corner, and made the ratio worse. Wider starves at the same current gave
about the same ratio.

Fix
---

None that keeps the range. The fixed share was set for the band that the range rows need
(the smallest overlap at slow is 12.5 %), and the slope ratio stays near 2.5. The loop's
bandwidth no longer depends on it, because the pump's current follows the bias current, and
the model bench's scan shows the bandwidth moving by about two times over codes and
references at one corner. ``make tuning`` prints ``slope_ratio_cK`` for every code and
corner (doc/tuning.rst).

Loop bench read the slow corner's line one period long
======================================================

At the slow corner the loop bench's open-loop runs gave lines of 7.5 to 9.8 ns
for codes 0 to 4 at 0.5 VDD, where the range bench puts code 0's whole band
between 99 and 414 MHz. The search then took code 0 and started the closed
loop at 0.92 V, above the window, and the loop did not lock in 54 cycles.

Cause
-----

The open-loop runs started the line from its DC point and paired the k-th
rising edge at tap 32 with the k-th at tap 0. The first launch edge out of rest
runs slow while it charges the floating plates of the unused loads, and its
pulse can die on the way down the line, so every later edge at tap 32 belongs
to the launch before and the pairing adds one period.

The case kept in ``tests/cases/slow_line_dying_first_pulse.txt`` shows it. At
the slow corner, code 1 and VCTRL forced to 0.376 V, the first pulse is 1.63 ns
wide at tap 0 and 0.54 ns at tap 24, and it never reaches tap 32. Counting
edges from rest reads 8.07 to 8.41 ns. Following each edge reads 4.54 ns for the
first launch that arrives and 4.40 ns from the fourth launch on.

Fix
---

Every open-loop and closed-loop run now rests the reference high and clocks
the line for three periods before it counts an edge, with VCTRL forced in the
open loop and pump_en low in the closed loop. Tap 32 is paired with tap 0 by
following one launch edge through taps 8, 16 and 24, taking at each tap the
first rising edge after the one before. A hop longer than one period (half a
period in the closed loop) ends the trace, because a swallowed pulse would
otherwise be paired with the next launch a period later. The range bench uses
the same rule.

With this the slow corner's search reads 5.65, 4.27 and 3.57 ns for codes 4, 2
and 1 at 0.57 V and picks code 1, as the range bench's bands say it should.

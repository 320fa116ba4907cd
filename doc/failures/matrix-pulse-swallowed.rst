Matrix bench paired edges of different launches at the slow corner
===================================================================

At the slow corner, with mismatch, the VCTRL search of the matrix bench did not
converge. At 250 MHz its readings jumped between 2.3 and 6.7 ns over 2 mV of
VCTRL at code 0. At 320 MHz, after the first fix below, they still jumped
between 2.5 and 5.6 ns, one period apart, and both samples stopped after
fourteen runs.

Cause
-----

The first launch edge out of rest charges the floating plates of the unused
loads and runs slow, by up to half a line (see the range bench's first-edge
note). A probe at the slow corner, 320 MHz and code 0 showed the first pulse
1.26 ns wide at tap 0 and 0.13 ns at tap 32. Where such a pulse dies, every later
edge at that tap is one launch behind, so counting rising edges from rest pairs
tap 0 with tap 32 of different launches. At code 4 the same corner does not pass
a 320 MHz pulse at all.

Fix
---

The reference rests high and its first pulse is 0.75 T wide, and the bench
measures the second launch edge. It no longer counts edges at tap 32. The deck
follows the launch edge from tap 0 to tap 32 four taps at a time, and the post
script follows the last edge back from tap 32, one tap at a time, taking at each
tap the last rise before the next tap's. A search run whose edge has not reached
tap 32 five periods after the start reads as far too slow. Both slow-corner
samples at 320 MHz then converged in six and seven runs.

Later
-----

The bench no longer starts its measurement from rest. The reference clocks
with 50 % duty from the start and no edge is counted in the first four
periods, so a first pulse that dies on the way only costs those periods.

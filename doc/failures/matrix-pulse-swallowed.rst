Matrix bench paired edges of different launches at the slow corner
===================================================================

At the slow corner and 250 MHz, with mismatch, the VCTRL search of the matrix
bench did not converge. Its readings jumped between 2.3 and 6.7 ns over 2 mV of
VCTRL at code 0, and both samples stopped after fourteen runs.

Cause
-----

The reference then rested low, so the first launch edge out of rest was a
falling tap edge, followed half a period later by the rising edge that was
measured. That first falling edge charges the floating plates of the unused
loads and runs slow (the same effect as in the range bench's first-edge note).
On a line of 1.7 T the rising edge caught up with it, the low pulse vanished
before tap 32, and the first rising edge at tap 32 belonged to the next launch.

Fix
---

The reference now rests high and its first pulse is 0.6 T wide, so the slow
first edge is a rising one with room to spare, and the bench measures the
second rising edge. Both slow-corner samples at 250 MHz then converged, in five
and six runs, although the cells had also been retuned in between.

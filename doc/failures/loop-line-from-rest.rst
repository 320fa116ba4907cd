Loop bench read the slow corner's line one period long
======================================================

At the slow corner the loop bench's open-loop runs gave lines of 7.5 to 9.8 ns
for codes 0 to 4 at 0.5 VDD, where the range bench puts code 0's whole band
between 99 and 414 MHz. The search then took code 0 and started the closed
loop at 0.92 V, above the window.

Cause
-----

The open-loop runs start the line from its DC point and pair the k-th rising
edge at tap 32 with the k-th at tap 0. The first launch edge out of rest runs
slow and can die on its way down the line (the matrix notes describe the
floating plates of the unused loads), so every later edge at tap 32 belongs to
the launch before, and the pairing adds one period.

Fix
---

Not made yet. The open-loop runs must follow one steady edge from tap 32 back
to tap 0 through intermediate taps, as the matrix bench does, instead of
counting edges from rest. Until then the loop bench's slow-corner figures are
not trusted, and lock_corners and static_error stay pending.

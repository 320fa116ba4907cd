Matrix bench: the final VCTRL steps on a stale slope
====================================================

In the clean-clone CI run of commit cf25811 the matrix bench gave no value at tt, 320 MHz,
samples 1 and 3: "VCTRL search did not converge in 16 edge readings", so duty_cycle had 2 of
18 runs without a value and ``signoff run`` ended in an error.

Cause
-----

The search's Newton steps take the secant through its last two readings. At sample 1 those
were at 0.396 and 0.411 V, and the first, read three edges after a step, was still leaning
towards the line before it (heading for 3.181 ns against 3.165 ns at the second). The secant
put the slope at about a third of the line's. The second transient, from rest at T/200, then
read 3.043 ns at 0.445 V, 87 ps short of T, and every correction after it took that slope:
0.362, 0.551, 0.24 and 0.72 V, the last two the ends of the range, until the count ran out.

Fix
---

The readings of the second transient come from rest, so once two of them lie 5 mV apart or
more, their secant replaces the slope. Run again (``signoff sim signoff/birch_taps.toml
matrix -j 8`` with the fix, schematic), every one of the 21 runs converged in 6 to 9 search
edges; tap_spacing read −13.43 to 12.89 ps at slow and duty_cycle 45.46 to 51.31 %, the lowest
at tt, 320 MHz, sample 3.

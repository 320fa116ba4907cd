Odd phase codes did not land midway
===================================

For two inputs 125 ps apart the interpolator's rising output came 28 ps (fast),
14 ps (tt) and 7 ps (slow) later than the midpoint of the two single-input
delays. That is an alternating DNL of the same size.

Cause
-----

The predrivers (0.3/0.6 um, 0.5 um long) gave ramps of 90 ps at tt, shorter than
the tap spacing. While the two inputs are apart, the late half's pull-down
fights the early half's pull-up, and with a 0.5/1 um pair the pull-up was the
weaker, so the late input set the crossing.

Fix
---

The predrivers are now 1 um long, which gives falling ramps of 250 ps at the
fast corner, and the pair's pull-up is five times its pull-down (0.8/4 um). The
error is now -0.1 ps (fast), -3 ps (tt) and -4 ps (slow).

The run was the interpolator alone between two kit sg13g2_buf_2 drivers, with
its inputs 0 and 125 ps apart, at the three corners.

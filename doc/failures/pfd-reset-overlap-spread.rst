PFD reset overlap spread over the corners
=========================================

The first PFD reset the two detector flops through a NAND of their Q outputs,
a kit delay cell and an AND with the arm signal. With in-phase inputs the pfd
bench measured an up/dn overlap of 0.52 ns at tt, 0.74 ns at slow and 0.38 ns
at fast. Without the delay cell it was 0.40, 0.57 and 0.29 ns, so no length of
gate delay could fit the 0.3 to 0.6 ns window at both ends.

Cause
-----

The overlap was set by the flops' own reset-to-Q path (about 0.26 ns at tt),
which changes by a factor of two between the fast and slow corners like every
other gate delay.

Fix
---

The outputs are now cut by ``kill``, an rppd and cap_cmim delayed copy of the
both-high signal, and the flops are reset from ``kill`` too, so that the slow
reset path no longer ends the pulse. The both-high detector is a NOR of our
own transistors with strong pull-ups so that the RC (28 um of 0.5 um rppd into
a 3.5 um MIM plate and three gate inputs) sets most of the delay. The pfd
bench now measures 0.41 ns at tt, 0.50 ns at slow and 0.33 ns at fast, and
0.33 to 0.56 ns at the four crossed corners.

PFD up pulse shorter than dn pulse
==================================

With in-phase inputs the PFD driving a pump into a source held at mid-supply
showed a net pump charge of -1.06 fC a cycle at tt. The up pulse, taken
between the crossings of up and upb, was 412 ps wide and the dn pulse 459 ps,
which is about 50 ps of static phase error at 21.7 uA.

Cause
-----

The arm flop is clocked from the buffered b input, so b's kit buffer drove one
more clock pin than a's and the up flop was clocked 36 ps late.

Fix
---

A twin of the arm flop, with the same D and reset, is clocked from the buffered
a input, so both buffers see the same load. The pulse widths then differed by
2 to 5 ps and the net charge was -0.14 to -0.17 fC a cycle at tt, slow and
fast, about 6 to 8 ps of static error. The rest is treated in the note on the
pump's random mismatch, where the larger pump sources raised it again.

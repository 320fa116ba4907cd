The even tree was 9 ps slow with pass-gate selects
==================================================

With the even-tree index computed by minimum pass gates (0.3/0.3 um) that
drove the tree selects directly, and the odd tree selected from the p pins
and their complements, the full phasegen bench at tt showed a DNL pattern
that repeated every four codes, from -5.4 to +6.2 ps. In the first three
codes tap 1 came 115.7 ps after tap 0 instead of 125 ps.

Cause
-----

The signal couples into the select lines through the gates of the closed
switches. A line fed through a pass gate has a high source resistance, so it
moves further during the edge and the switch it drives opens less. The even
tree was about 9 ps slower than the odd tree. With 1 um pass gates the gap fell
to 3 ps, so the tree delay depended on how each select line was driven,
including the pins.

Fix
---

Every select of a switch in the signal path, in both trees and the crossbar,
is now the output of a kit sg13g2_inv_1 inside mux32. The tap step of the same
run is 125.2 ps (tt), 124.9 ps (slow) and 125.2 ps (fast).

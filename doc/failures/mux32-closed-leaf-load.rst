Codes crossing a tap group were 7 ps early
==========================================

With per-tree group enables, the phase generator's DNL at tt was within 1.5 ps
except around codes 7, 15, 23 and so on, where it read about -7 ps and then
+6 ps. Those are the odd codes whose two taps lie in different groups of four.

Cause
-----

Each tree opened only the group it selected. At a crossing code, tap 4g+3 was
open in tree a and closed in tree b, and tap 4g+4 the other way round. The
tap's input pin of a closed kit sg13g2_nand2_1 sees no channel below it and no
swing on its output, so it loads the tap buffer less than an open one, and
both taps arrived early.

Fix
---

The group enables are shared by both trees: a group opens in both when either
tree selects it. Every tap in use now drives two open leaf gates at every
code, and the worst DNL at tt fell to -1.5 and +1.0 ps.

The run was the full phasegen bench at tt before and after the change.

Later
-----

The leaf gates and group enables were removed when the multiplexer was split
into an even and an odd tree (see "The multiplexer cost a third of the loop
deck"). A tap buffer now drives one pass gate, which is closed whenever the tap
is in use, so its load no longer depends on the code.

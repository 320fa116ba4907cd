Odd codes came 9 ps late with a shared tree output
==================================================

In the first even and odd tree design, each tree ended after four pass-gate
levels in one node that drove two inverters, one for the ma switch of the
crossbar and one for the mb switch. The full phasegen bench at tt gave a DNL
that alternated between about +8 and -9 ps. Runs of the first three codes put
the odd codes 8.6 ps (tt), 10.8 ps (slow) and 8.9 ps (fast) after the midpoint
of their neighbours.

Cause
-----

The tree output was slow, and both inverters on it switched at every code. In
code 1 the used ma inverter took 122 ps against 111 ps in code 0, while the
tree output itself moved by 1.6 ps. The only change between the two codes was
the load of the other inverter, whose crossbar switch was open in code 1. With
no load it switched early and its gate charge slowed the shared node while the
used inverter was still switching. An even code loads both inverters of one
tree and an odd code one inverter of each, so the delay followed the parity.

Fix
---

Each tree is restored, and the levels above the restoring inverters are built
twice, once for ma and once for mb, each copy with its own output gate. Both
copies take the same selects, so a restoring inverter always drives two closed
switches or none, and no slow node is shared. With the restore after level 3
and one copy of level 4 for each output, the odd-code error in the same
three-code runs fell to -2.0 ps (tt), -1.4 ps (slow) and -0.3 ps (fast).

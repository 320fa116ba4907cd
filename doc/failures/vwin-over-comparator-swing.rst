Over comparator never tripped at the slow corner
================================================

The first vwin had single-stage comparators, a five-transistor amplifier each
followed by a kit inverter. The vwin bench found the over trip at 0.794 of VDD
at tt instead of 0.74, and at the slow corner the over output never rose over
the whole sweep.

Cause
-----

The over comparator needs an NMOS input pair for its input level near 0.89 V,
so the pair's sources sit at about 0.6 V and the amplifier output cannot fall
below that. The kit inverter's threshold is close to the same level, and at
the slow corner the output never crossed it.

Fix
---

Each comparator now has a second common-source stage whose load is a copy of
the tail device, sized so that the stage balances when the inputs are equal,
and the kit inverter follows that stage. The trips are 0.2593 to 0.2599 and
0.7400 to 0.7407 of VDD at the three corners.

Pump match lost to device mismatch
==================================

The first pump used a quarter-size replica and 1 um long sources and sinks
(8 um2 NMOS, 16 um2 PMOS, replica devices a quarter of that). It matched
within 0.1 % at every corner without mismatch, but eight fixed-seed mismatch
samples of the cp bench at tt gave up/down mismatches from -13.8 % to +8.4 %
(sigma 6.5 %).

Cause
-----

The replica only cancels the systematic error. Any random difference between a
pump source or sink and its replica copy goes straight into the up/down match,
and the 2 um2 replica sink ran in weak inversion, where a 3 mV threshold
offset is several percent of current.

Fix
---

The replica is now a full copy of the pump, the sinks are 32 um by 16 um and
the sources 32 um by 3 um, both at 0.2 V overdrive or less so that they still
fit the window edges (a first 24 um by 4 um source lost its headroom at 0.71
of VDD and missed the match by 1.35 % at ss_bcs). The replica amplifier was
slowed (0.5 uA tails, 0.5 pF Miller capacitor) because the larger gates on vbp
had made the replica loop oscillate. Eight samples at tt now give -2.0 % to
+0.6 % (sigma 0.7 to 0.8 %). A sigma of 0.33 % would need the PMOS sources
several times larger as well, which was not done.

The larger sources also raised the net pump charge with in-phase PFD inputs
from about -0.14 to -0.34 fC a cycle (16 to 20 ps of static error). The PFD
now ends the up pulse about 15 ps later than dn, set by two narrowed driver
devices, which leaves -0.11 to +0.11 fC a cycle over the seven corners.

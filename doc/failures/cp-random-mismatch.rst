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
+0.6 % (sigma 0.7 to 0.8 %). A sigma of 0.33 % needs the PMOS sources several
times larger as well, which the next section does.

The larger sources also raised the net pump charge with in-phase PFD inputs
from about -0.14 to -0.34 fC a cycle (16 to 20 ps of static error). The PFD
now ends the up pulse about 15 ps later than dn, set by two narrowed driver
devices, which leaves -0.11 to +0.11 fC a cycle over the seven corners.

Sources enlarged
----------------

The cp bench takes the up current from one pump instance and the dn current
from another, so under mismatch it compares two pumps and overstates the
spread. The pump bench measures both on one instance. With the same pump, six
samples at tt gave -0.79 % to +0.50 % there.

The pump bench (VCTRL held at 0.29, 0.5 and 0.71 of VDD, switches driven by kit
inverters) gave -0.86 % to +0.54 % for the worst point of the window over six
fixed-seed samples at slow with the 32 um by 3 um sources. That meets the 1 %
row, but with little margin. To see where the spread comes from we ran twelve
samples at slow with mismatch on one device group at a time:

=====================================  ===================
device group with mismatch             sigma of mismatch
=====================================  ===================
PMOS source and its replica copy       0.30 to 0.31 %
NMOS sink, its copy and the reference  0.14 to 0.15 %
replica amplifier                      0.02 to 0.12 %
steering switches                      0.04 to 0.09 %
every pump device                      0.32 to 0.38 %
=====================================  ===================

The sources are now 64 um by 6 um (384 um2). W/L is unchanged, so the
overdrive and the headroom at 0.71 of VDD stay as they were. The same twelve
samples now give a sigma of 0.24 to 0.31 % (0.31 % at 0.29 of VDD, where the
amplifier adds most), and the bench's six slow samples give -0.58 % to
+0.38 %. Four times the area again would only take the sigma to about 0.22 %,
since the sinks and the amplifier then dominate.

The larger drains moved the net pump charge with in-phase PFD inputs from
-0.10 to -0.19 fC a cycle at tt (-9.4 ps of static error, -11.4 ps at slow).
xMupbp in the PFD was narrowed from 0.53 to 0.42 um, which leaves -0.015 fC at
tt, +0.016 fC at slow and +0.020 fC at fast (-0.7, +1.0 and +0.8 ps). The
spread of that charge over mismatch samples is much larger, and is treated in
the note on the PFD's random pulse widths.

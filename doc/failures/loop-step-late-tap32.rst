Transistor step run armed with tap 32 late
==========================================

At fast the loop bench's transistor run started with tap 32 15.6 ps late (towards zero error
from the settling run's −5.3 ps) and ran away before it settled: 4.6, 10.5, 11.8, 9.9 ps and
on down to −10.8 ps after twelve cycles, where the model of the same step stayed within
16 ps and settled in two cycles. The run then failed its time-constant fit.

Cause
-----

The arm flop releases the PFD just after a ph0 edge, so that its first edge is ph32. With
the line longer than T, the ph32 edge that comes first belongs to the launch before the
arming edge, and the PFD pairs it with the next ph0. It reads almost a whole period of dn,
which drains VCTRL by about 0.15 V. The model does the same (its first pulse was 3.98 ns of
dn). A cold start never arms with a long line, because the pump is released from the VDD
preset, where the line is shortest, and dll_ctrl never drops pump_en while it holds lock.

Fix
---

The transistor run always starts with tap 32 early by T/256, so the line is shorter than T
when the PFD is armed. With a static error inside its ±20 ps limit the first error stays
inside the lock tolerance of T/128.

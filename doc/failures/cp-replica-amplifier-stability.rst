Pump's replica amplifier oscillated under switching
===================================================

The first closed loop on transistors at the typical corner locked with a static
error of 1.8 ps, but after lock the error swung with a period of about six
reference cycles, and the swing grew from about 20 ps to 46 ps peak to peak over 30
cycles.

Cause
-----

The pump alone, with in-phase 0.4 ns up and dn pulses at 250 MHz into the loop
capacitor held at the lock point, showed the same growth on vbuf, vrep and vbp
(vbuf from 1 mV to 16 mV peak to peak in 200 ns). The replica amplifier's
Miller capacitor (7 um square, about 75 fF) left too little phase margin once
the steering switches kicked vbp and vrep every cycle, and the off-branch
buffer's 8 um capacitor was not enough to hold vbuf against the kicks.

Fix
---

With the Miller capacitor at 14 um square and the buffer's capacitor at 16 um
square, the same pump run held a steady 1.8 mV ripple on vbuf and 2.2 mV on
vrep from 20 to 200 ns, and the closed loop at the typical corner settled to a
flat 4.7 ps with 44 locked cycles. A larger Miller capacitor alone also stopped
the growth, but left 6 mV on vbuf.

The committed pump still has the 75 fF Miller capacitor, because the pump was
being rebuilt with larger devices for its random mismatch at the same time and
the change was lost in that rewrite. The fix has to go into the rebuilt pump
and be checked again with the pump-alone run and the closed loop.

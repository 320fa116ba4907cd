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

The pump rebuilt for random mismatch has a 0.5 pF Miller capacitor (18 um
square) and the buffer's capacitor at 16 um square. In the same pump-alone run,
driven by the PFD with in-phase inputs for 240 ns, vbuf kept a steady ripple of
1.6 mV (tt), 1.3 mV (slow) and 2.0 mV (fast) peak to peak, and vrep and vbp
about 0.5 mV, with no growth between 20 and 240 ns.

That run is now the pump_switching bench, whose rows hold the late ripple and
its growth (ripple over 200 to 240 ns against 32 to 72 ns). With the 64 um by
6 um sources and the retrimmed PFD it gives:

=======  ============  ===========  ============  ===========
corner   vbuf ripple   vbuf growth  vrep ripple   vrep growth
=======  ============  ===========  ============  ===========
tt       2.21 mV       1.00         0.12 mV       0.83
slow     1.95 mV       1.00         0.17 mV       0.81
fast     2.66 mV       1.00         0.12 mV       0.92
=======  ============  ===========  ============  ===========

The larger source gates sit on vbp, so vrep ripples about a quarter as much as
before, and vbuf a little more. The closed loop has not been rerun with this
pump here.

Pump charge after the release from the VDD preset
=================================================

While the VDD preset holds VCTRL at VDD, the pump's replica amplifier and the
vbuf follower are outside their input range, so vrep, vbp and vbuf sit far
from where they are with VCTRL in the window. The design review (finding R34)
found vrep 254 to 286 mV below VCTRL at VDD at slow. When the preset is
released and VCTRL comes down, vbp has to swing back through the Miller
capacitor, and until it has, the trim sources carry the wrong current. Each
in-phase comparison then puts charge on VCTRL that the pump's DC sweeps never
show. The model took its pump from those sweeps, so its cold starts left this
out.

The release run of the model bench (doc/model.rst, "Release from the VDD
preset") now measures it on the schematic. With VCTRL ramped to the lock
point (0.379 V, code 1) in 20 ns at slow, the first comparison is 2.4 fC
above the settled in-phase charge. From 35 to 170 ns after the release the
charge then runs 0.8 to 1.8 fC a cycle below it (60 to 140 ps of the pump's
current), overshoots to 1.2 fC above at 215 ns, and stays within 1 ps of the
settled value only 343 ns after the release. tt and fast come back in 231
and 227 ns. The runs are listed in doc/model.rst.

Cause
-----

With both inputs at VDD the amplifier can't hold vrep at VCTRL. After the
release the design review saw vrep 345 mV above VCTRL after the ramp, while
vbp slewed from 0.58 to 0.84 V and back. The replica loop is slow because of the
trim's small gm against its Miller capacitor and the sinks' gate settling on
ipump (doc/failures/cp-self-biased-follow.rst), so the swing back takes a few
hundred nanoseconds and overshoots on the way.

Fix
---

The model carries the release run's charge error a cycle against time since
the release, and adds it to each comparison after a release from the VDD
preset, so the cold-start rows now include the recovery. It moves the
worst cold starts by 0 ns at slow, +5 and +9 ns at tt and −20 and +12 ns at
fast (200 and 320 MHz), because the error sums to a few tens of fC, tens of
microvolts on VCTRL, while the loop brings VCTRL down from VDD for about a
microsecond.

The pump itself still has to keep vbp, vrep and vbuf near their in-window
state while the VDD preset is on. The release run measures whatever pump the
netlist holds, so its figures and the model's table follow such a change
without an edit.

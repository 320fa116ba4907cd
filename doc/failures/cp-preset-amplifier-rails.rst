Pump amplifiers at the rails during the VDD preset
==================================================

While the VDD preset (preset code 1) holds VCTRL at VDD, the replica cannot
reach VCTRL, so the replica amplifier and the vbuf buffer both ran to their
rails. In a check run at tt (pump, PFD with in-phase 250 MHz inputs, bias
generator and loop capacitor, VCTRL held at VDD by the preset for 100 ns, then
released and ramped to the lock point in 20 ns), vrep sat 221 mV and vbuf
306 mV below VCTRL during the preset, and after the ramp vrep was 480 mV above
VCTRL and vbp slewed from 0.58 to 1.10 V and back.

Cause
-----

Both amplifiers compare their output with VCTRL itself, which the preset puts
above the range that the replica and the buffer can follow.

Fix
---

Both amplifiers now take their reference from vsen, a pass-gate pair that
connects it to vctrl in normal operation and to vmid while sel1b is low. vrep,
vbp and vbuf then sit near their mid-window state during the preset (0.60,
0.62 and 0.60 V at tt). The pass gates carry no DC current, so they add no
offset.

This does not shorten the recovery after the release. The check run, kept
outside the project, reads the in-phase charge each cycle and gives the time
after the release until it stays within 1 ps (charge over the current at the
lock point) of its mean over the last 80 ns of the run, which ends 500 ns
after the release. Schematic
figures, nominal devices, lock points 0.495, 0.381 and 0.585 V:

=======  ==================  ===================  ======================
corner   cells of 8582b0b    cells of 9b806d0     settled charge (new)
=======  ==================  ===================  ======================
tt       232 ns              408 ns               -1.05 ps
slow     332 ns              424 ns               -0.21 ps
fast     224 ns              348 ns               -0.66 ps
=======  ==================  ===================  ======================

With the new cells the charge has still not settled to 1 ps at the end of the
run at tt and slow (its last 20 cycles spread over 1.2 and 2.0 ps), so their
times are lower bounds.

Two things set the recovery. At the release vsen returns to vctrl while the
ramp still holds vctrl above the window, so both amplifiers are driven to
the rails again for most of the 20 ns ramp (vrep 321 mV above VCTRL when the
ramp ends at tt). Then the replica loop settles in about 200 ns with a ring,
and while the replica's sources and sinks disagree their off-state current
flows into vbuf, which the folded-cascode buffer, with a quarter of the
reference in each tail, turns into a vbuf offset of up to 60 mV. The old
buffer had twice the transconductance and held vbuf within 20 mV of VCTRL
from 8 ns after the ramp.

The recovery is still open. Holding vsen at vmid until vctrl is back inside
the window would need vwin's over output inside the pump, which is not one
of its ports.

Status
------

The pump and PFD cells that this note describes are not the landed ones. With them the whole
DLL settled up to 40 % slower than the model at fast and model_agreement failed, so the design
keeps the pump and PFD of commit 8582b0b and the pump bench at 0.5 VDD (note "Whole DLL slower
than the model with the rebuilt pump"). The cells stay in the history at commit d49e6e1.

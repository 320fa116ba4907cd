Static error spread from random mismatch in the PFD and pump
============================================================

With nominal devices the pump bench's net charge with in-phase PFD inputs is
close to zero at every corner, and the loop settles where it is zero. With
mismatch it is not, and the charge over the mid-window current is a static
error of tap 32 against tap 0 that the closed loop keeps. The pump bench prints
it for every sample as charge_error_ps. All figures here are from the
schematic, at slow with the six fixed-seed samples of
``signoff sim signoff/birch_taps.toml pump --corner slow --samples 6 -j 2``.

What was seen
-------------

Before this change the six samples gave -0.81 to +0.75 fC a cycle, which is
-48 to +45 ps against the 20 ps static error limit. The up/down current
mismatch of the same samples accounts for only -3.0 to +2.0 ps of it.

Cause
-----

We split each sample by device group with a scratch copy of the kit's mismatch
libraries, outside the project, in which a device with ``mm_ok=0`` still draws
its random numbers. In the kit's own libraries it does not, so switching a
group off gives every later device another draw, and the parts of a sample did
not add up. With the copy they add up to within 0.05 fC. The split used the
transient of the pump bench alone.

======  ======  ===============  ==============  ========
sample  all     PFD kit cells    PFD own FETs    pump
======  ======  ===============  ==============  ========
1       25.9    9.3              14.6            3.7
2       -18.2   -12.3            1.4             -4.8
3       44.7    42.4             12.4            -8.1
4       -48.0   -48.8            -0.5            3.3
5       12.1    -13.4            4.4             23.1
6       -11.8   -11.6            2.8             -1.1
======  ======  ===============  ==============  ========

Figures are charge_error_ps in ps. Within the kit cells, samples 3 and 4 put
+33.7 and -27.5 ps on the two NOR2 gates (xUup0, xUdn0), +13.0 and -26.2 ps
on the flip-flops and under 2 ps on the input buffers. The NOR2 gates took the
RC-delayed kill signal straight from the resistor, so each gate's own threshold
on that slow edge set the end of its pulse.

The pump's large share is sample 5 (23.1 ps). In that sample the steering
switches give 29.6 ps (9.5 ps from xMup and xMdn, 21.1 ps from the off-side
copies), and the rest is under 5 ps each (vbuf buffer -4.2 ps, sources
-0.4 ps, replica 1.6 ps, replica amplifier 0.8 ps). With the up pair already
doubled, the dn pair alone gave 25.0 ps and the up pair -2.7 ps. At slow the
switches work close to saturation, so a threshold difference between the on
and off switch of a pair steps sp or sn at every change-over, and the large
source and sink drains put that step into VCTRL. The old dn pair was 1.2 um
wide.

Fix
---

The PFD keeps its ports, its function and the single sg13g2_buf_1 on each
input. The detector flip-flops are now our own set-only flops with a 6 um
clocked pull-down, and one shared buffer squares kill up before it reaches
both NOR2 gates and the reset gate. The kill resistor went from 15 to
13 kohm to hold the overlap under 0.6 ns with the buffer's delay, and xMupbp
went from 0.42 to 0.47 um to trim the nominal charge. In the pump the
steering switches and their replica copies are twice as wide (4.8 um up,
2.4 um dn), and the vbuf buffer's pairs and mirrors have four times their
area. The wider switches kick vbuf harder. With its 16 um capacitor the vbuf
ripple of the switching bench reached 5.12 mV at fast, against the 5 mV row,
so the capacitor is now 17 um square. The PFD has 158 PSP instances, against
180 with the kit flops.

Each attempt was run with the same six samples at slow.

========================================================  ================  ==============
attempt                                                   spread (ps)       note
========================================================  ================  ==============
before                                                    -47.8 to +44.7
own flops, shared kill buffer                             -17.8 to +23.3    overlap 0.62 ns
and 12 kohm kill, 2x up switches, 4x vbuf buffer area     -13.6 to +23.4
and 4x dn switches                                        -9.7 to +13.2     nominal 10 ps at fast
dn switches 2x, xMupbp 0.47 um, 13 kohm kill (kept)       -16.3 to +11.7
========================================================  ================  ==============

The 4x dn pair gave the narrowest spread, but it left +0.13 and +0.26 fC a
cycle with nominal devices at tt and fast, which the driver trim could not
take out. We kept the 2x pair instead.

The kept design adds the 17 um vbuf capacitor to the last attempt. Its figures
come from ``signoff sim signoff/birch_taps.toml pump -j 1``, which runs the
nominal rows at every corner and the samples at slow:

=====================  =======  =======  =======
figure                 tt       slow     fast
=====================  =======  =======  =======
net charge (fC)        -0.009   -0.069   +0.029
charge_error_ps        -0.42    -4.12    +1.11
overlap_ns             0.423    0.537    0.337
=====================  =======  =======  =======

The six samples at slow give +2.6, -16.4, -10.2, -12.6, +11.7 and -7.2 ps
(overlap 0.526 to 0.554 ns). The switching bench at tt and fast with the
17 um capacitor gives 3.93 and 4.61 mV of vbuf ripple. At slow it was run
with the 16 um capacitor only (3.82 mV).

The worst sample leaves 3.6 ps against the limit, so a project row now holds
charge_error_ps within 20 ps at slow with six samples. Note that the closed
loop adds the tap paths' own mismatch to this, and the loop bench has not been
rerun on these cells. The pfd bench of the crossing corners ran at ss_cold and
ff_wcs only (``signoff sim benches/crossings.toml pfd --corner ss_cold,ff_wcs``).
Both give dn as the first pulse after arming and no pulse with pump_en low, with
overlaps of 0.515 and 0.434 ns and 158 and 209 uW of PFD power.

Bench change
------------

With the new PFD the transient's operating point failed in one tt sample when
it followed the sweeps. With the wider switches the sweep with both switches on
then failed at its first point in the nominal slow run. The pump bench now runs
the transient first and puts a 1 Tohm shunt on every node. The net charge with
the shunt was the same to 0.1 aC.

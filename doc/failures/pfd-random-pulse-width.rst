Static error spread from random mismatch in the PFD and pump
============================================================

With nominal devices the pump bench's net charge with in-phase PFD inputs is
within 0.02 fC a cycle of zero at every corner. With mismatch it is not. Six
fixed-seed samples at slow, with the 32 um by 3 um pump sources, gave -0.84 to
+0.61 fC a cycle, which is -50 to +37 ps of static error at 16.8 uA. The
up/down current mismatch of the same samples accounts for only -4.4 to +2.9 ps
of it. With the 64 um by 6 um sources and the retrimmed up driver the same six
samples give -0.81 to +0.75 fC (-48 to +45 ps), against -3.0 to +2.0 ps from
the current mismatch.

Cause
-----

We reran the switched pump of the bench at slow (32 um by 3 um sources) with
five seeds and mismatch on one group at a time, recording where upb and dn
cross mid-supply:

=============================================  ================  ==================
group with mismatch                            charge sigma      edge timing sigma
=============================================  ================  ==================
kit cells in the PFD (flops, buffers, NOR2)    0.20 fC           11 to 17 ps
the PFD's own transistors (drivers, kill)      0.04 fC           3 to 5 ps
the pump                                       0.22 fC           under 0.2 ps
every device                                   0.38 fC           10 to 17 ps
=============================================  ================  ==================

The kit flip-flops and input buffers are minimum size, and their random delay
moves the start and end of each pulse by 15 ps or more. Most of that moves up
and dn together, but what is left of the width difference is still about 12 ps
rms. The pump's share comes mostly from one seed of five (0.53 fC), and its
source was not located. The vbuf buffer's offset adds only about 19 fF times
the offset (0.053 fC for 2.7 mV at tt), about 4 ps rms at slow.

Fix
---

Not fixed. The locked static error row holds nominal devices only, so it does
not see this spread, but a part would. The likely cures are detector and reset
flops of our own with larger devices, in place of sg13g2_dfrbp_1, and input
buffers sized for mismatch like the tap buffers. The pump bench prints the
charge (charge_fc) and its static error (charge_error_ps) for every sample, so
the spread can be followed without the closed loop.

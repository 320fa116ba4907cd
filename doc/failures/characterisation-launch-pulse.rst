Characterisation lost 2 ns pulses in the launch at vlow
=======================================================

The first characterisation runs clocked every line point at 250 MHz, as the
loop bench does, so each launch was a 2 ns pulse. At the slow corner and vlow
(0.376 V), codes 6 and 7 gave no tap-0 edge at all, neither for the wake-up
launch nor for the counted one, and at code 5 tap 0 rose 4.9 ns after its
reference edge. At tt, code 7 at 0.26 VDD lost its pulse the same way.

Cause
-----

The launch is starved from vcn and vcp like the line. At low VCTRL and the
heavy codes its delay grows past a period, and a pulse of half a period
shrinks in it until it dies before tap 0.

Fix
---

The characterisation clocks every point at vlow and below at 125 MHz, with
4 ns pulses, and all points then trace at tt, slow and fast. The design is
unchanged. Note that the loop at 200 MHz feeds 2.5 ns pulses into the same
launch, so a search that tries codes 6 or 7 at vlow at the slow corner may see
no edge. That case was not run in the closed loop.

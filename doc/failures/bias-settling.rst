Bias generator settled over ten periods
=======================================

With 600 fF of cap_cmim on each of vcn and vcp, a matrix started from its DC
point at code 3 and 250 MHz (typical corner) ran a line of 3.995 ns on its
second edge and 4.059 ns after fifteen periods. vcn rose 4 mV in the first
period and took about 14 ns to come back.

Cause
-----

When the cells start switching, the mean voltage of every node between a starve
device and its inverter moves, and the starve gates' overlap capacitance pushes
that charge into vcn and vcp. The bias then recovers with the time constant of
its decoupling and starve-gate capacitance over the diode transconductance. At
14 ns that is a pole at about 11 MHz, next to the 8 MHz loop bandwidth, and it
also made every bench that starts from rest read a short line.

Fix
---

The explicit decoupling was removed, since the 88 starve gates already hold
about 0.3 pF on vcn and 0.8 pF on vcp to their own rails, and the bias current
was raised by 1.6 times (93 uW at 250 MHz). The same run now settles within
0.1 % by the fourth period. A second edge still reads 0.5 to 1.4 % short, since
the kick itself is unchanged. The range bench accepts this and says so, because
the error is largest at the bottom of the window, where it raises f_lo and
lowers the overlap.

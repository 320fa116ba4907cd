Duty cycle fell along the line
==============================

With equal N and P starve ratios (1.25 times the bias diodes), the matrix locked
at 250 MHz showed a duty cycle that fell by 0.07 % a tap: 49.9 % at tap 0 and
47.9 % at tap 32 (typical corner, code 3), and 48.1 % to 45.8 % at the fast
corner (code 6), 0.8 % from the 45 % limit before any mismatch.

Cause
-----

The two inverters of a cell do not carry the same load. The output node also
has the tap buffer's input stage and the averaging resistors, so whatever
difference there is between the rising and falling drive of an inverter counts
more on the output than on the internal node, and a cell's rising delay came out
about 10 ps longer than its falling delay. The P side was the weaker one, since
the P switch in series with the starve device drops more of its gate drive.

Fix
---

The cell's P starve went to 1.29 times the bias P diode (3.1 um) and the N
starve to 1.2 times the N diode (0.96 um), with the switches scaled alike. The
same run now gives 51.4 % to 50.6 % at the typical corner and 49.3 % to 48.0 %
at the fast corner. A first attempt at 1.375 and 1.125 overshot to 53.8 % rising
to 55.1 % (typical), because it also moved the duty cycle that the launch hands
to column 0.

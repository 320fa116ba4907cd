Larger tap buffer input stage costs the top of the range at slow
================================================================

After the tap buffer's input stage went to N 1.6/0.3 and P 4.8/0.2, the
range bench at the slow corner read a line of 3.29 ns for code 0 at 0.71 VDD
(second edge from rest, schematic), so the band stops at 304 MHz against the
specification's 320 MHz. signoff voided that run because one of its retried
points had no second tap-32 edge, so the figure comes from the points the
run printed. At the fast corner the range rows are met (164 to 515 MHz,
70.6 % smallest overlap). The cells' starve and switch devices had already
been widened 1.35 times to make up for the extra load.

Cause
-----

The input stage adds about 1.4 um² of gate to every node. At code 0 every
switched load is off, so that gate is the largest share of a node's load,
and widening the cells did not win it back. From the earlier input stage
(N 1.2/0.3, P 2.8/0.2, cells as before) to this one, the matrix bench's
first readings at 0.5 VDD got 9 % shorter for code 4 and 2 % longer for
code 0 (slow corner, 250 MHz).

Fix
---

The tap spacing row needs the input stage's area, so the current at the
top of the window was raised instead, in the bias generator. Its VCTRL
device had run into triode there, which is written up under "Bias input
device ran out of headroom at the top of the window". With the wider VCTRL
device and the shorter degeneration resistor, code 0 at 0.71 VDD reads
2.91 ns at slow (343 MHz). This changes the delay gain, which the loop's
bandwidth rows then have to be checked against.

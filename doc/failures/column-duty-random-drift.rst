Duty cycle walks along the line in some mismatch samples
========================================================

With the larger tap buffer input stage, the matrix bench at the slow corner
and 250 MHz read duty cycles of 50.1 to 52.1 % in two samples, flat along
the line, while the third rose steadily from 51.8 % at tap 0 to 55.1 % at
tap 31. That is 0.1 % over the specification's 55 %.

Cause
-----

Not confirmed by a run of its own. A cell's duty error is the difference
between its two inverters' rise and fall delays. It cancels only when both
inverters see the same load, and the output node now carries the tap
buffer's 1.4 um² input stage, which the internal node does not. Mismatch
between a cell's N and P currents is then no longer cancelled, and since
every cell passes its pulse width on, the errors add up along the line. The
averaging string shares them across the four rows but not along the line.
The same imbalance with the old, lighter load shows up in the earlier note
on the duty cycle falling along the line.

Fix
---

None yet. Two ways we expect to work are a load on each cell's internal
node equal to the tap buffer's input stage, which costs line delay and
power, or a cell whose inverters are matched for the output load, for
example a wider second inverter.

Later
-----

The steady fall along the line that every sample shares was traced to the
first inverter's threshold on the slow output node and fixed there (note on
the duty cycle falling at the first inverter's threshold). With that fix the
matrix bench's samples read within 49.62 to 52.40 % at every corner and
frequency of the duty row, so what mismatch walk is left fits the row.

Second string left the tap buffer's output stage as the largest share
=====================================================================

The second averaging string across the tap buffers' first-stage outputs, with
the tap buffer as it was (output stage N 1.5/0.13, P 2.5/0.13), took the rms
spacing of seed 1 at slow and 250 MHz only from 6.17 to 5.26 ps. A pooled σ of
4.6 ps over the six samples needs about 0.75 of today's figure on every
sample.

Cause
-----

The string shares each first stage's threshold error with its neighbours,
but nothing after it is shared. It also loads every first-stage output, so
the output stage switches on a slower edge than before and its own threshold
mismatch counts for more time. A split of the doubled output stage's design
(slow, 250 MHz, seed 1, code 2, VCTRL 0.5943 V, hand deck) had 3.14 ps rms
from the output stage alone, against 2.22 ps from the input stage, 2.03 ps from
every cell device and 1.42 ps from all the rest, with 1.14 ps in each from
the line's own systematic error.

Sizes tried
-----------

Hand deck at slow and 250 MHz, code 2, VCTRL held at 0.5943 V (the lock point
of sample 1 on commit c412636), seven periods from rest, the last edge traced
back from tap 32 and scaled to T, every device with mismatch. The string's
links are rppd 0.5 um wide.

.. list-table:: Seed 1, schematic
   :header-rows: 1

   * - string link
     - output stage (N, P at 0.13 um)
     - rms spacing
     - worst spacing
     - supply at slow
   * - none (commit c412636)
     - 1.5, 2.5 um
     - 6.17 ps
     - −12.34 ps
     - 3.413 mW
   * - 11 um, about 5.7 kΩ
     - 1.5, 2.5 um
     - 5.26 ps
     - 11.99 ps
     - 3.604 mW
   * - 11 um
     - 3, 5 um
     - 4.37 ps
     - 9.23 ps
     - 3.743 mW
   * - 22 um
     - 3, 5 um
     - 4.70 ps
     - −9.03 ps
     - 3.698 mW
   * - 5.5 um
     - 3, 5 um
     - 4.20 ps
     - 10.00 ps
     - 3.848 mW
   * - 11 um
     - 4.5, 7.5 um
     - 4.24 ps
     - 8.81 ps
     - 3.898 mW

Over the six seeds at each seed's own lock point on commit c412636, the 11 um
link with the doubled stage gave 4.37, 3.70, 3.12, 3.36, 4.33 and 4.09 ps
(pooled 3.86 ps), and the 5.5 um link 4.20, 3.52, 3.11, 3.32, 4.14 and
3.86 ps (pooled 3.71 ps) for 0.11 mW more.

Fix
---

The output stage has twice its former area (N 3/0.13, P 5/0.13), and the
string's links are rppd 0.5/11 um like the matrix string's. A three times
larger stage gained 0.13 ps and cost 0.15 mW more at slow, because its gate
slows the string's edge as much as its area helps. The halved link gained
0.17 ps for 0.11 mW.

A first netlist kept the input and output stages as separate subcircuits in
the matrix. signoff includes a library cell's file only for an instance that
names the cell, so no deck held cells/tapbuf.spice and all six runs failed
with "unknown subckt". The tap buffer now keeps its name and brings its
first-stage output out as a port.

Matrix bench's VCTRL search read a line that was still moving
==============================================================

The matrix bench used to search VCTRL on short runs out of rest and then let
the last run settle, which left the line 48 to 55 ps (1.2 to 1.4 %) long at
the slow corner, and the post script scaled it to T. To end the search
within 1 ps of T instead, the bench now runs one transient for the whole
search, with the reference clocking from the start and every edge counted
only after four periods. Its first version stepped VCTRL between edges and
read one edge two periods after each step. At the slow corner (code 1, one
mismatch sample) the secant then went 0.454 V (116 ps long), 0.503 V (118 ps
short), 0.478 V (41 ps short), 0.464 V (26 ps long), and it had used seven
edges and ten minutes without getting within 20 ps.

Cause
-----

A VCTRL step takes several periods to pass the bias, since vcn and vcp carry
the gates of every starve device. Out of rest the line moved by 26, 10, 4
and 2 ps on successive edges, so about 0.42 of the remaining error is left
after each period. An edge read two periods after a step still carries a
good part of the previous line, and a secant through such readings has the
wrong slope.

Fix
---

During the VCTRL search the bench reads two edges in a row, one period after
each step, and takes the line they are heading for, the second reading plus
0.42/0.58 of the change between them. The search ends when the second
reading and that estimate are both within 1 ps of T, and the post script
fails on a line more than 1 ps from T. The code search still reads one edge
1.5 periods after each code step, since it only has to tell short from long.

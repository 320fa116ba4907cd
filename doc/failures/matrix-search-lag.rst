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

The line does not follow a VCTRL step at once. Out of rest it moved by 26,
10, 4 and 2 ps on successive edges, so about 0.42 of the remaining error is
left after each period. We have not separated how much of this is the bias,
whose vcn and vcp carry the gates of every starve device, and how much the
floating plates of the unused loads. An edge read two periods after a step still carries a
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

With that in place, three slow-corner samples of the final matrix still
crept towards T without reaching it. The first reading after the step from
vlow came out 30 ps long, so it was taken as the long side of a bracket whose
true answer lay outside it, and bisection then closed in on the wrong point
(0.5656 V, where the line is 3.99 ns). The search now takes plain Newton
steps from the latest reading, without a bracket, and keeps its slope unless
two readings are at least 5 mV apart, since closer readings give a slope
made mostly of their own lag. A step of more than 20 mV gets two periods of
settling instead of one.

Later
-----

The lag is not the same at every corner. Traced search edges after the step
from vmid left about 0.5 of the error each period at slow and 0.35 to 0.4 at
the typical and fast corners (sample 1, 250 MHz, and sample 4 at slow). At slow
the bias node vcp settled at 0.47 a period alongside, so most of the lag is the
bias generator's own. The first reading after that step now takes three edges
and extrapolates with the ratio of their own two changes, later readings take
two edges with that ratio, and a reading ends the search when its extrapolated
line alone is within 5 ps of the aim (see the note on the bench's cost).

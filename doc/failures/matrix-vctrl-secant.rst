Matrix bench's VCTRL secant crawled on a curved line
====================================================

At the typical corner and 250 MHz the matrix bench took five runs after its two
start points to bring code 3 within 0.5 % of T. Its line was 3.59 ns at 0.60 V
and 8.89 ns at 0.40 V, and false position on the line with the Illinois rule
kept stepping from the short side (0.584, 0.572, 0.553, 0.529 and 0.509 V).

Cause
-----

The line grows steeply towards the bottom of the VCTRL window, where the bias
generator's VCTRL share runs out, so a straight line through the two start
points lies far from the curve near T.

Fix
---

The search runs on T/line - 1, which follows the cell current and is much closer
to linear, and takes each secant step from the two latest runs, bisecting only
where a step would leave the bracket. The same case now takes three runs after
the start points (0.565, 0.546, 0.505 V).

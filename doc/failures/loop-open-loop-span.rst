Open-loop runs lost the long lines of the fit
=============================================

The first two-run loop bench stopped every open-loop run 1.6 periods after the
first counted reference edge. At the typical corner the search read codes 5
and 6 at 0.6 V as longer than the run, although they are 4.08 and 4.37 ns
long. The vlow point of the chosen code 4 (5.55 ns, with tap 0 2.6 ns after
its reference edge) needs 2.04 periods, so the fit would have lost it, and we
stopped the runs there.

Cause
-----

Tap 0 comes 1.6 to 3.2 ns after its reference edge (0.4 to 0.8 periods), and
this grows with the line, because the launch and the first column sit in
front of it. A line of 1.2 T then needs about 2 periods after the counted
reference edge before its edge reaches tap 32.

Fix
---

Search runs stop 2 periods after the counted reference edge, which still tells
a line of about 1.1 T from a longer one. The vlow and vmid points of the
chosen code run for 2.5 periods, enough for lines up to about 1.6 T. A search
point that read as too long is run again with the longer span only when the
fit needs it.

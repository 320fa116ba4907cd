Matrix bench could not hold the settled line at T
=================================================

The first matrix bench searched VCTRL on the first rising edge out of rest and
then ran a long transient at the VCTRL it found. At the typical corner, 250 MHz
and code 4, the search edge read 4.000 ns, but the same run settled at 4.055 ns
after fifteen periods, so every spacing carried 1.7 ps of the line's error. A
second version stepped VCTRL inside the running transient after each tap-32
edge. Its first step, from 0.60 to 0.40 V, read a line 441 ps short of T
instead of 730 ps long, the secant's slope came out with the wrong sign, and the
deck stopped.

Cause
-----

Two slow parts were mixed into every reading. The floating plates of the unused
loads start at ground and take five to ten periods to reach their running
charge, and the line grows by 1 to 3 % meanwhile. The bias generator then had
600 fF of decoupling on vcn and vcp and needed about 10 ns to follow a VCTRL
step (see the bias generator's own note). With the decoupling removed, steps
every other edge still overshot, and the line took sixteen periods to settle
within 1 ps of T, which made the run 5.6 minutes long.

Fix
---

VCTRL is searched on short runs, each measuring the second launch edge out of
rest, until the line is within 0.5 % of T. The last of these runs goes on until
the line moves by less than 2 ps from one edge to the next, and the post script
scales that edge to a line of exactly T. Checked once at the typical corner and
250 MHz: the scaled figures of a line settled 107 ps (2.7 %) long agree with those of a
run settled 1 ps from T within 0.94 ps at the worst tap (0.43 ps rms), and the
duty cycles within 0.11 %.

Later
-----

At the slow corner with mismatch the settled line still came out 48 to 55 ps
long, so the scaling carried 1.2 to 1.4 % of the line. The bench now runs the
whole search in one transient and ends within 1 ps of T (see the note on the
search reading a line that was still moving), and the post script scales by
no more than that.

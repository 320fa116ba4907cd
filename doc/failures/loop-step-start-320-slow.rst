Transistor step run at slow and 320 MHz starts outside T/128
============================================================

At slow and 320 MHz the loop bench's run b failed its count check: its first comparison
read −25.2 ps against the T/128 tolerance of 24.4 ps, and every later cycle was inside it
(``BIRCH_FREF_MHZ=320 signoff sim signoff/birch_taps.toml loop --corner slow``, run by
``make agreement`` on commit 1dcea31, schematic). Run a started at −19.0 ps. The rest of
the bench gave its figures: 107 locked cycles, a static error of −10.8 ps, and over 13
cycles τ of 22.11 cycles on transistors against 22.96 in the model (3.85 %).

Cause
-----

Runs a and b aim tap 32 early by T/1024 and 3T/1024 (3.1 and 9.2 ps at 320 MHz). The
line's first launches out of rest are short, and at slow they move the first error by
about 16 ps more, so run b starts at −25.2 ps. The tolerance shrinks with the period,
while the shift out of rest does not, so at 320 MHz it no longer fits inside T/128. The
same start was made on commit eff450b, where the bench failed first on the fit of the
step (doc/failures/loop-step-fit-short.rst), and the bench before had the same starts.

The same failure came back on the landed pump (``make agreement`` on commit 8bd09eb): run
b's first comparison read −25.3 ps, every later one was inside T/128, and over 13 cycles τ
was 25.01 cycles on transistors against 26.48 in the model (5.91 %).

Fix
---

The common part of the two runs' first errors, which the launches out of rest leave, grew
with the reference at tt and fast in ``make agreement`` on commit 8bd09eb (−4.1, −9.3 and
−16.6 ps at tt and −8.2, −10.7 and −13.2 ps at fast, at 200, 250 and 320 MHz), because
three periods are less time at 320 MHz. At slow it also depends on the code (−2.6, −17.7 and
−11.2 ps for codes 3, 1 and 0). The
transistor runs now rest with pump_en low for at least 12 ns, which is three periods at
250 MHz and below, as before, and four above. The starts still aim tap 32 early by T/1024
and 3T/1024, so it is early when the PFD is armed (doc/failures/loop-step-late-tap32.rst).
At slow and 320 MHz (``BIRCH_FREF_MHZ=320 signoff sim signoff/birch_taps.toml loop --corner
slow`` on commit 6e37e1a) the common start fell from −11.2 to −4.7 ps, run b began at
−19.1 ps against the 24.4 ps of T/128, and the bench passed, with τ of 25.40 cycles on
transistors against 26.48 in the model (4.25 %). The decks at 250 MHz are unchanged.

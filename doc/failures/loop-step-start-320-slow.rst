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

Fix
---

Not made yet. The starts could aim nearer zero where the tolerance is small, or the run
could give the line more periods with pump_en low before the count, and either must keep
tap 32 early when the PFD is armed (doc/failures/loop-step-late-tap32.rst). Until then the
loop bench fails at slow and 320 MHz, which CI does not run.

The same failure came back on the landed pump (``make agreement`` on commit 8bd09eb): run
b's first comparison read −25.3 ps, every later one was inside T/128, and over 13 cycles τ
was 25.01 cycles on transistors against 26.48 in the model (5.91 %).

Every tap's duty cycle followed the corner
==========================================

The matrix bench read tap 0 at 54.0 to 54.3 % at the slow corner against
50.2 % at the typical corner, and the slow samples went up to 59.3 %, so
about 160 ps of extra high time was common to every tap.

Cause
-----

Duty cycles printed along the path (slow corner, 250 MHz, code 1, VCTRL
0.46 V, no mismatch) placed it in the launch:

.. list-table::
   :header-rows: 1

   * - node
     - duty
   * - clk, early, late
     - 49.9 %, 50.0 %, 50.0 %
   * - iclk0 to iclk3
     - 53.1 to 54.5 %
   * - n0_1 (tap 0's node)
     - 54.1 %
   * - ph0
     - 54.4 %

The cells are pairs of inverters, so the difference between an inverter's
rise and fall delay cancels in every cell. The launch interpolator is one
starved inverting stage on a slow node with nothing to cancel it, and how
far its rise and fall differ moves with the corner.

Fix
---

Each interpolator input now passes a stage built like an iclk node (four
units, the same switched and fixed load), so the interpolator's asymmetry is
cancelled by an equal one of the opposite sign. An unstarved inverter at the
launch input keeps the line's polarity, so the taps still rest low and rise
on a falling reference edge. The same run then gave 50.6 % at iclk0 and
50.1 % at n0_1.

The launch's internal nodes e, early, r and late now rest at the opposite
level with the reference high, which nodesets written for the old launch
should follow.

Through the matrix bench with mismatch (schematic), iclk0 to iclk3 read
49.7 to 52.2 % and tap 0's node 49.8 to 51.8 % at the slow corner and
250 MHz (six samples), and 50.4 to 50.9 % and 50.4 % at the fast corner and
320 MHz (one sample). The taps themselves read 46.1 to 55.1 % and 47.9 to
51.3 % there. What is left is a walk along the line in some samples, which
has a note of its own.

Static error with the pump's seeds at the loop's lock point
===========================================================

The loop bench's estimate of the static error with the pump bench's six mismatch seeds
puts four of them past the −20 ps limit at slow and one at tt. On commit 1dcea31
(``signoff sim signoff/birch_taps.toml loop --corner C``, schematic, 250 MHz):

.. list-table:: static_error_seed*_est_ps, estimate from the settling run and the pump alone
   :header-rows: 1

   * - corner
     - settled
     - seed 1
     - seed 2
     - seed 3
     - seed 4
     - seed 5
     - seed 6
   * - tt
     - −6.78
     - −6.71
     - −23.73
     - 5.07
     - 3.65
     - −16.16
     - −17.12
   * - slow
     - −17.90
     - −18.97
     - −39.36
     - −5.49
     - −10.49
     - −35.74
     - −28.85
   * - fast
     - −5.97
     - −5.85
     - −18.55
     - 1.48
     - 4.23
     - −8.59
     - −14.00

The static_error row is judged on nominal devices and is met at every corner, and the
pump bench's charge row with mismatch holds VCTRL at 0.5 VDD, so neither sees this.

Cause
-----

At slow the loop locks at 0.385 V, near the bottom of the window. There the pump's
in-phase charge is +0.163 fC a cycle nominal and 0.002 to 0.442 fC over the seeds. Over
the pump's 13 µA that moves the static error by +12.4 to −21.5 ps from the settled
−17.9 ps. The pump's off-side
buffer has little headroom at the bottom of the window, so its offset moves with the
seeds (R33 in the review table). At 0.5 VDD the same seeds give −0.24 to +0.31 fC, within
the pump bench's limit (``signoff sim signoff/birch_taps.toml pump --corner slow --samples 6``
on commit 8582b0b).

Fix
---

The fix belongs to the pump (a vbuf follower with loop gain down to 0.29 VDD at slow,
R33) and is not made here. The loop bench prints the estimate beside the static error at
every corner, so a pump that fixes it shows it here. Until then the estimate says that
chips of the population can miss the static error limit at slow.

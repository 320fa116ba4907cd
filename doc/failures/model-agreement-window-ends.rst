Model's settling 72 and 83 % off at the ends of the reference window
====================================================================

The model bench's figures cover 200 to 320 MHz, but the model was held to the transistors at
250 MHz alone. Run at tt at the two ends of the window, the loop bench fitted the whole DLL's
step with τ = 8.71 cycles at 200 MHz (code 7) against 2.43 for the model, and with 2.40
against 4.40 at 320 MHz (code 1). At 250 MHz (code 4) they agreed within 4.1 %. These are
schematic and model figures from commit 3b5bbb3 (the loop bench at tt with ``BIRCH_FREF_MHZ`` at 200, 250
and 320).

What was ruled out
------------------

The line, the bias lag and the tap-0 share were checked against the transistor runs' own
waveforms and were not the cause.

* The model's line gain at its lock point is within 3 % of the bench's own fitted line there
  (7.75 against 7.55 ns/V at 200 MHz, 6.18 against 6.01 at 250 and 5.02 against 4.91 at 320).
  The separable fill from codes 0 and 7 plays no part, because the loop bench's line runs
  never hold both codes.
* Fed the VCTRL waveform of each transistor run, the model's line with its lag, and its tap 0
  with its share, give the measured line and tap-0 delays of every cycle within 2 to 3 %,
  once the warm-up below is added.

Cause
-----

Two things made the two runs differ, and neither depends on the model's loop itself.

The transistor run arms the PFD after three periods of clocking from rest, and its line is
still warming up then. Traced open loop from the run's own start VCTRL, at its own time step,
the line and tap 0 grew over the first launches as listed below. The PFD sees
e[n] = L[n] + D0[n] − D0[n+1] − T, so this is a disturbance of 6 to 9 ps against a step of
17 to 26 ps, in the direction of the correction. The model had no such growth, so it stalled
for a cycle where the transistors moved by 5 ps, and at 320 MHz, where the growth is largest,
it settled at half the speed.

.. list-table:: Open-loop growth over the first launches after the transistor run's start, tt, schematic
   :header-rows: 1

   * - reference, code
     - line (ps), launches 1 to 4
     - tap 0 (ps), launches 1 to 4
   * - 200 MHz, 7
     - 1.9, 2.6, 2.8, 2.9
     - 3.1, 4.1, 4.4, 4.5
   * - 250 MHz, 4
     - 2.6, 3.7, 4.1, 4.2
     - 2.9, 4.1, 4.6, 4.8
   * - 320 MHz, 1
     - 3.5, 5.2, 5.9, 6.2
     - 3.0, 4.5, 5.3, 5.7

(The loop bench at tt at 200, 250 and 320 MHz, recorded with commit 90be248.)

At 200 MHz the transistor run was too short. Its twelve cycles came from the model's fast
modes, and the whole DLL overshoots 13 cycles after the step and returns over the next 15.
The fit of e_s + A rⁿ to the twelve errors put e_s at 11.6 ps, where the run later settled
near 0.3 ps, and that gave the 8.71 cycles. The same run over 30 cycles gives 3.94 cycles
(a longer run of the same bench, recorded with commit 90be248). At 250 and 320 MHz runs of
12 and 30 cycles agree within 3 %.

Fix
---

The loop bench now runs its line deck open loop from the transistor run's start VCTRL, with
the same three periods of clocking and the same time step, over as many launches as the
transistor run has, and gives that warm-up to the model's step (``Loop.warm_up``). A
transistor run whose last error is still more than a tenth of its step from its own static
error runs again 1.6 times as long, up to 40 cycles, and the bench prints the share left.
The warm-up run costs about two CPU-minutes, and a slow step costs one more transistor run.

We also gave the model the whole DLL's VCTRL node, 0.885 pF against the loop capacitor's
0.758 pF (recorded with commit 90be248), because the transistor run's VCTRL moved by 0.94 to
1.09 of I_cp e / 0.885 pF per comparison at 250 and 320 MHz. With it the model settled 7 to
27 % slower than the transistors at 250 MHz (tt, slow and fast) and at 320 MHz, and the
model_agreement row failed at slow (26.6 %, the loop bench at every corner, recorded with commit e58ce70). The line
also follows the pump's transient dips, which the model does not have, so the model keeps
the loop capacitor alone (see the model note, section Benches).

``make agreement`` on commit b93ede8 (schematic and model,
tt) gives the following.

.. list-table::
   :header-rows: 1

   * - reference, code
     - τ transistors, model (cycles), before
     - model_error_pct before
     - τ transistors, model (cycles), after
     - model_error_pct after
   * - 200 MHz, 7
     - 8.71, 2.43
     - 72.1
     - 4.15, 2.29
     - 44.8
   * - 250 MHz, 4
     - 3.62, 3.48
     - 4.1
     - 3.62, 3.00
     - 17.3
   * - 320 MHz, 1
     - 2.40, 4.40
     - 83.5
     - 2.40, 2.38
     - 0.9

The agreement at 250 MHz was partly luck before. Without the warm-up the model stalled in the
first cycle and then caught up through its lag, and that cancelled on the fitted τ. 200 MHz
still misses 20 %, because the pump's charge there depends on the comparisons before (see the
model note, section Agreement over the reference window). A step run that starts after the
line and the pump have run for several periods would take the start-up effects out of the
comparison, but that changes the transistor run and was not tried.

Later
-----

On the self-biased loop the transistor run starts its pump where the settling run left it,
and the model then agreed better without the warm-up than with it (at fast 6.8 % against
66 %), so the loop bench no longer runs the warm-up deck and the model has no warm-up. The
rule that runs a step again longer stays. The agreement on the present cells is in the
model note: 1.2 % at 200 MHz, 12.6 % at 250 MHz and 27.7 % at 320 MHz at tt, so 320 MHz
now misses the 20 %.

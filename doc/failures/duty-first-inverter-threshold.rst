Duty cycle fell along the line at the first inverter's threshold
================================================================

With the second averaging string and the larger tap buffer output stage in
place, every tap's duty cycle still fell along the line, by 0.13 points a tap
at tt and 320 MHz (49.84 % at tap 0, 45.74 % at tap 31) and by 0.09 points a
tap at slow and 250 MHz, before any mismatch. The CI run of commit c412636,
on the cells without the string, read 45.46 % at worst (tt, 320 MHz,
sample 3), so a fixed seed's mismatch walk was all that stood between the
duty_cycle row and its limit.

Cause
-----

We saved row 0's internal node m and output node n of every other column in
a hand deck (tt, 320 MHz, code 2, VCTRL held at 0.606 V, no mismatch, seven
periods from rest). m is inverted, so its high time is the input's low time
plus whatever its inverter adds.

.. list-table:: Duty cycle along row 0, tt, 320 MHz, schematic
   :header-rows: 1

   * - column
     - m (first inverter's output)
     - n (second inverter's output)
   * - 1
     - 50.10 %
     - 49.96 %
   * - 3
     - 51.05 %
     - 48.99 %
   * - 5
     - 52.11 %
     - 47.90 %
   * - 7
     - 53.25 %
     - 46.75 %
   * - 9
     - 54.36 %
     - 45.71 %

Nearly all of the 0.53 points lost in each column are lost in the first
inverter, and the second passes the pulse on almost unchanged. Both
inverters of a cell are the same, but their inputs are not. The first
switches on the output node of the column before, which carries the tap
buffer's 1.44 um² input stage and two string resistors and slews slowly. The
second switches on m, which is light and fast. The cell's switching threshold
sits above mid-supply, so on a slow input a rising edge is seen late and a
falling edge early, and m's high time grows by twice the threshold offset
over the input's slew. The second inverter's opposite error is as large in
volts but much smaller in time, because m is fast. So every cell shortens the
pulse by the difference, and the error adds up along the line. The earlier
note on the fall put it down to the weaker P side, and more P current through
the bias generator helped because it lowers the same threshold.

Sizes tried
-----------

All runs are the hand deck above with the second string and the doubled
output stage, VCTRL held at 0.606 V, so a variant that moves the line's speed
also moves its operating point. The widths of the named devices were scaled
in all four rows of every column, and the launch was left alone.

.. list-table:: Nominal duty cycle, tt, 320 MHz, code 2, schematic
   :header-rows: 1

   * - change
     - line − T
     - tap 0
     - tap 31
   * - none
     - −4.5 ps
     - 49.84 %
     - 45.74 %
   * - first inverter 0.7 times (starves and switches)
     - +377 ps
     - 49.53 %
     - 44.29 %
   * - first 0.8, second 1.25 times
     - −18.5 ps
     - 49.59 %
     - 45.04 %
   * - first 1.3 times
     - −162 ps
     - 49.93 %
     - 46.05 %
   * - second 1.3 times
     - −301 ps
     - 49.77 %
     - 45.89 %
   * - second 0.77 times
     - +414 ps
     - 50.15 %
     - 46.58 %
   * - both N switches 1.4 times
     - −4.7 ps
     - 50.23 %
     - 47.04 %
   * - both N switches 2 times
     - +80.5 ps
     - 50.72 %
     - 48.64 %
   * - both P switches 0.75 times
     - −72.6 ps
     - 50.10 %
     - 46.51 %
   * - first N switch 1.2 times
     - −61.9 ps
     - 50.68 %
     - 49.82 %
   * - first N switch 1.4 times
     - −99.1 ps
     - 51.37 %
     - 53.11 %
   * - first P switch 0.8 times
     - −88.6 ps
     - 50.85 %
     - 50.66 %
   * - first P switch 0.7 times
     - −131 ps
     - 51.49 %
     - 53.82 %

Scaling a whole inverter moves its speed more than its threshold and does
little. The same threshold change in both inverters (both N switches wider,
both P switches narrower) helps only as far as it brings both thresholds
nearer mid-supply, and both N switches at twice their width still left 2
points of fall and cost 0.33 mW. A threshold change in the first inverter
alone cancels the fall, and goes past it with a larger step.

The first P switch 0.8 times its width left the line flat at tt, but at slow
and 250 MHz (code 2, 0.5943 V) the duty rose along the line from 50.90 to
52.40 %. The fall at 1.0 and the rise at 0.8 put the flat point near 0.81 at
tt and 0.87 at slow, so the P switch of the first inverter is now 0.84 of the
second's (3.5 um against 4.15 um).

Fix
---

The first inverter's P switch is 3.5 um, the second's stays 4.15 um, and
nothing else in the column changed. The devices keep their order, so every
mismatch sample keeps its draws. The narrower P switch takes 0.65 um of gate
off every matrix node, which makes the line about 2 % faster at a given VCTRL
and saves about 0.05 mW at tt and 320 MHz. Its comment in the column states
that the second inverter's P switch still has to pass the starve current at
the top of the window at slow, which the range bench checks.

.. list-table:: Nominal duty cycle with the fix, hand deck near each lock point, schematic
   :header-rows: 1

   * - corner, frequency, code
     - VCTRL
     - line − T
     - duty over the 32 taps
   * - slow, 250 MHz, 1
     - 0.380 V
     - −114 ps
     - 50.11 to 50.46 %
   * - slow, 250 MHz, 2
     - 0.575 V
     - −36 ps
     - 50.64 to 51.01 %
   * - tt, 320 MHz, 2
     - 0.590 V
     - −32 ps
     - 49.42 to 50.62 %
   * - fast, 250 MHz, 6
     - 0.556 V
     - +27 ps
     - 50.29 to 51.24 %
   * - fast, 320 MHz, 4
     - 0.600 V
     - +37 ps
     - 49.80 to 51.11 %

The matrix bench's figures with mismatch are in the spacing split document.

Why not a set-reset tap buffer
------------------------------

A tap buffer set by tap k and reset by tap k + 16 would give 50 % whatever the
line does, and we did not take it. Its rising edge, the one the tap spacing
row and the PFD judge, would pass a latch instead of one inverter after the
string, and each added stage there adds mismatch that nothing averages. Every
falling edge would carry the reset path's own mismatch, which the ADC's
sampling drivers see if they sample on that edge. Taps 16 to 31 and tap 32
have no partner inside the line, so they would take taps 0 to 16 of the next
launch, and tap 16 would reset both tap 0 and tap 32, so its load would
differ from its neighbours' unless every tap got a dummy input. While the
loop acquires, the line can be near two periods long, and then the set and
reset of a tap arrive together, which the harmonic-lock check, the mux and
the PFD would all see. The cure here leaves the taps as they were and removes
the error where it is made.

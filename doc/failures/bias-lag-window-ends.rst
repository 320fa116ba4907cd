Bias lag slowest at the bottom of the window
============================================

The model took its bias lag from 30 mV steps about vmid alone. Read about 0.3 and 0.7 VDD
as well, the lag is longest at the bottom of the window at every corner, where the P half
of the amplifier works alone and the V-to-I current is least. The model bench on commit
f2315a5 prints the lag about each point.

.. list-table:: Bias lag (ns) from steps about each point, model bench, commit f2315a5, schematic
   :header-rows: 1

   * - corner
     - 0.3 VDD
     - vmid
     - 0.7 VDD
     - loop_to_bias_lag_min
   * - tt
     - 5.11
     - 3.68
     - 4.31
     - 7.13
   * - slow
     - 7.68
     - 5.41
     - 6.39
     - 7.30
   * - fast
     - 3.55
     - 2.79
     - 2.99
     - 5.79

On the cell of commit 8582b0b the lag about vmid was 3.87 ns at slow (the same bench), so
the present cell is also about 1.4 times slower there.

Cause
-----

The longer V-to-I device and its copy (doc/failures/bias-noise-jitter.rst) carry about
240 µm² of gate on g against 105 µm² before, and g is the amplifier's dominant pole. At the
bottom of the window the amplifier's gm is the PMOS half's alone.

Consequence
-----------

The model's loop bandwidth rises with the lag it is given, because the lag adds phase inside
the loop. The worst bandwidth is now 4.37, 2.84 and 7.75 MHz at tt, slow and fast, against
4.16, 2.46 and 6.32 MHz in the CI run of 78cc030. With a lag of zero the runs' own parameter
files give 3.81, 2.48 and 6.53 MHz (the model bench's bandwidth scan run on them by hand), so the line and pump moved the worst point by a few per
cent and the lag did the rest. The bandwidth row (12 MHz) and the lag margin (at least five)
are met at every corner, the least margin 5.79 at fast.

Without the 0.3 pF capacitor on g and with both fixed tails doubled, a hand run of the bias
bench's deck gave lags about 25 % shorter, at 3 % more bias noise and 30 µW more. That cell
was not taken, because slow's jitter estimate would then sit at about 3.0 ps.

Power
-----

The bias bench prints the bias generator's supply power with VCTRL held at 0.3 and 0.7 VDD.
On the present cell it is 651 and 1194 µW at tt, 508 and 935 µW at slow and 840 and
1525 µW at fast (``signoff sim signoff/birch_taps.toml bias``, commit f2315a5). The same
deck on the cell of commit 8582b0b gave 591 and 1093 µW at tt, 464 and 853 µW at slow and
776 and 1400 µW at fast, so the bias generator takes 8 to 10 % more, 43 to 125 µW.
Most of it is R_v's doubled current.

Bias lag slowest at the bottom of the window
============================================

The model took its bias lag from 30 mV steps about vmid alone. Read about 0.3 and 0.7 VDD
as well, the lag is longest at the bottom of the window at every corner, where the PMOS
half of the amplifier works alone and the V-to-I current is least. The model bench prints
the lag about each point, and the model takes the slowest.

.. list-table:: Bias lag (ns) from steps about each point, model bench, commit e2a1ae4, schematic
   :header-rows: 1

   * - corner
     - 0.3 VDD
     - vmid
     - 0.7 VDD
     - loop_to_bias_lag_min
   * - tt
     - 4.15
     - 3.52
     - 3.44
     - 9.25
   * - slow
     - 5.93
     - 4.68
     - 4.92
     - 9.76
   * - fast
     - 3.07
     - 2.84
     - 2.57
     - 7.00

Cause
-----

The quieter V-to-I device and its copy (doc/failures/bias-noise-jitter.rst) carry about
240 µm² of gate on g against 105 µm² before, and g is the amplifier's dominant pole. With
the 0.3 pF capacitor from g to the supply kept (commit f2315a5), the lag about 0.3 VDD was
5.11, 7.68 and 3.55 ns at tt, slow and fast. The matrix bench's VCTRL search extrapolates
each reading to the line it is heading for with a one-pole ratio, and with that bias it
stopped at tt, 320 MHz, in two of three mismatch samples with "the line does not shorten as
VCTRL rises" (``signoff sim signoff/birch_taps.toml matrix --corner tt --samples 3``), so
the duty row had no value there.

Fix
---

The capacitor came out, since the gates on g already make it the dominant pole, and both
fixed tails carry twice the reference current. The lags are those in the table, and the
worst overshoot of the bias bench stays under 3 %. The failing matrix run of sample 1 at
tt, 320 MHz, run by hand with this cell, found its lock point.

The model's loop bandwidth rises with the lag it is given, because the lag adds phase inside
the loop. The worst bandwidth is now 4.15, 2.75 and 7.41 MHz at tt, slow and fast, against
4.16, 2.46 and 6.32 MHz in the CI run of 78cc030. The lag accounts for part of it. With a
lag of zero, the parameter files of the model bench on commit f2315a5 give 3.81, 2.48 and
6.53 MHz (its bandwidth scan run on them by hand). The rest of the rise at fast, about 1 MHz
at code 2 and 295 MHz, was not traced to its source. The bandwidth row (12 MHz) and the lag
margin (at least five) are met at every corner.

Power
-----

The bias bench prints the bias generator's supply power with VCTRL held at 0.3 and 0.7 VDD.
On the present cell it is 679 and 1208 µW at tt, 529 and 946 µW at slow and 878 and
1545 µW at fast (``signoff sim signoff/birch_taps.toml bias``, commit e2a1ae4). The same
deck on the cell of commit 8582b0b gave 591 and 1093 µW at tt, 464 and 853 µW at slow and
776 and 1400 µW at fast, so the bias generator takes 10 to 15 % more, 64 to 144 µW. Most of
it is R_v's doubled current, and the faster tails add about 30 µW.

Status
------

The cell of commit e2a1ae4 that this note describes is not the landed bias generator. Its
added devices redraw the fixed mismatch samples of the matrix bench, and on those draws
tap_spacing and duty_cycle miss, so the design keeps the cell of commit 8582b0b (note on the
rows whose samples moved when the bias generator grew). The bias bench runs on that cell in CI.

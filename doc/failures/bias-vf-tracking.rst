Bias amplifier leaves vf a few mV from VCTRL at the window's ends
=================================================================

The bias bench reads vf − VCTRL once settled after each 30 mV step about 0.3 and 0.7 VDD,
and the aim is 2 mV. On the present cell vf is 1 to 4.5 mV from VCTRL, above it at 0.3 VDD
and below it at 0.7 VDD.

.. list-table:: vf − VCTRL (mV), bias bench, commit e2a1ae4, schematic
   :header-rows: 1

   * - corner
     - 0.3 VDD
     - 0.7 VDD
   * - tt
     - 2.5
     - −1.9 to −2.7
   * - slow
     - 2.4 to 2.6
     - −3.0 to −4.2
   * - fast
     - 2.9
     - −0.7 to −1.4
   * - ss_cold
     - 1.0 to 1.2
     - −2.8 to −3.2
   * - ff_hot_low
     - 4.3 to 4.5
     - −0.2 to −1.3

The tt, slow and fast figures are from ``signoff sim signoff/birch_taps.toml bias`` and the
crossings from ``signoff sim benches/crossings.toml bias``. At 0.7 VDD the error moves the
V-to-I current by under 0.7 %, and the bias generator's DC transfer and the range rows were
checked with it in place.

Cause
-----

The amplifier's DC gain is about 15 to 35 (hand runs with vf held), and g must move by about 80 mV over the window
as xmo's current grows 2.4 times. The error is zero where g sits at nd, the gate of the
amplifier's PMOS mirror, so it changes sign across the window.

Attempts
--------

1. The PMOS half folded into its own mirror pair at g (a PMOS and an NMOS output). The NMOS
   output's drain sat 0.3 V from its diode, which left 5 to 9 mV everywhere.
2. The PMOS half folded into nd and g, so every output on g has a partner on nd. vf came
   within 2.8 mV at tt and fast, 3.5 mV at slow and 5 mV at ff_hot_low. Loads and
   inputs 1 µm long raised the gain by a quarter at most and made the outputs overshoot by
   up to 44 %.
3. Tails that follow a 1/24 copy of xmo's current, so nd follows the g that xmo needs. With
   the mirror width chosen for the middle of the window, vf came within 2.4 mV at tt,
   3.2 mV at slow and 4 mV at ff_hot_low, and the longer V-to-I device of the noise fix (doc/failures/bias-noise-jitter.rst)
   brought 0.7 VDD to −3.9 and −5.6 mV at tt and slow. The faster amplifier of
   doc/failures/bias-lag-window-ends.rst, with twice the fixed tail current and a wider
   mirror, gave the figures above.

4. A copy of xmo four times as large for the tails (1/6 of its current) and a 5 µm mirror
   brought tt within 1.9 mV, but left slow at −2.7 mV and fast at 2.3 mV, for about 35 µW
   more. It was not taken.

All were hand runs of the bias bench's deck on copies of the cell, and the present cell is
the third with a faster amplifier. After these attempts the 2 mV aim is still missed, so no project row
holds vf to it and it stays open. A higher-gain amplifier (cascoded outputs at g, or a
second stage with its own compensation) is the next step.

Status
------

The cell of commit e2a1ae4 that this note describes is not the landed bias generator. Its
added devices redraw the fixed mismatch samples of the matrix bench, and on those draws
tap_spacing and duty_cycle miss, so the design keeps the cell of commit 8582b0b (note on the
rows whose samples moved when the bias generator grew). The bias bench runs on that cell in CI.

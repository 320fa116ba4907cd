Bias amplifier lost regulation at the bottom of the window
==========================================================

The bias bench steps VCTRL by 30 mV through 1 kΩ into the loop capacitor about
0.3 and 0.7 VDD, with the matrix's starve gates on vcn (0.95 pF) and vcp
(2.6 pF) and the pump on ipump. On the cell of commit 8582b0b it read the
figures below (the bench's deck run by hand on that cell, schematic). vf sat
well above VCTRL at the bottom of the window, and at fast vcn overshot by
7.7 %.

.. list-table:: Bias bench on the cell of commit 8582b0b, schematic
   :header-rows: 1

   * - corner
     - overshoot, worst (%)
     - vf − VCTRL at 0.3 VDD (mV)
     - vf − VCTRL at 0.7 VDD (mV)
   * - tt
     - 4.7
     - 10.4 to 12.9
     - 2.8 to 3.6
   * - slow
     - 2.2
     - 12.0 to 16.0
     - 3.8 to 4.5
   * - fast
     - 7.7
     - 15.8 to 23.2
     - 3.4 to 4.3
   * - ss_cold
     - 4.1
     - 3.8 to 4.7
     - −0.1 to 0.2
   * - ff_hot_low
     - 2.9
     - 64.9 to 83.9
     - 8.1 to 8.6

Cause
-----

The PMOS pair that serves the bottom of the window had one drain on g. g sits
one PMOS gate drive below the supply (0.75 to 0.82 V), while the pair's common
source sits only about 0.4 V above VCTRL, so near 0.3 VDD the input device on g
ran in triode and the amplifier's gain fell to a few. At ff_hot_low the PMOS
threshold is lowest and the loss was largest.

Fix
---

Both drains of the PMOS pair now sit on NMOS diodes. The VCTRL side is mirrored
into nd and the vf side into g, so each output device on g has a partner on nd
at the same drain voltage and the folded half adds no offset of its own. Two
mirrors of the same kind, one into g and one into a PMOS diode mirrored into g,
left 5 to 9 mV of offset, because the NMOS output on g and its diode sat
0.3 V apart. Input pairs 1 µm long (twice the area) put 0.3 pF more on vf, and
with vf's pole nearer the crossover the outputs overshot by 22 to 44 %, so the
inputs stayed at 0.5 µm.

On the present cell (commit e2a1ae4) the worst overshoot is 2.0, 1.5 and 2.9 % at tt, slow
and fast, and 1.3 and 2.5 % at ss_cold and ff_hot_low, under the 5 % that the bench's row
allows. vf is within 4.5 mV of VCTRL at both ends at every corner, against 84 mV before, but
not yet within 2 mV (doc/failures/bias-vf-tracking.rst).

Status
------

The cell of commit e2a1ae4 that this note describes is not the landed bias generator. Its
added devices redraw the fixed mismatch samples of the matrix bench, and on those draws
tap_spacing and duty_cycle miss, so the design keeps the cell of commit 8582b0b (note on the
rows whose samples moved when the bias generator grew). The bias bench runs on that cell in CI.

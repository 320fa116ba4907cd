vbuf following VCTRL too slowly
===============================

vbuf holds the off side of the steering switches at VCTRL, and it must follow VCTRL within
a few cycles, because every change-over moves the sources' charge times (VCTRL − vbuf) into
VCTRL. We aim at a 30 mV step settled within 1 mV in 50 ns at every corner and at both ends
of the window, with the offset within 1 mV from 0.29 to 0.71 VDD. The folded-cascode buffer
of commit d49e6e1 took 148 to 285 ns, and with it the whole DLL settled up to 40 % slower
than the model (note "Whole DLL slower than the model with the rebuilt pump").

The follow bench now steps VCTRL by 30 mV at 0.29 and 0.71 VDD as well as at 0.5 VDD, and
prints the slowest step of each node (``vbuf_step_ns``).

Cause
-----

The earlier note on vbuf's offset blamed the long tail on the fold and cascode gates
settling with ipump. That is not so: with the bias generator's input held apart from VCTRL,
so that ipump stays put, the buffer took 155 to 285 ns all the same. An AC run of the buffer
with its feedback broken at the gates of xMa1m and xMb1m (1 MH to vbuf, 1 F to an AC source,
the pump idle with both sources into vbuf) shows two causes:

- The unity gain on the 1.36 pF xCbuf was only 3.2 MHz at slow and 6.3 to 11.2 MHz at tt
  and fast, with 32 to 40 degrees of margin at fast. The fold, mirror and cascode devices,
  4 to 8 µm long for offset, put their capacitance on the fold nodes at a few microamps.
- The loop gain at 10 kHz was 17 to 31 dB. Between pulses the pump's source and sink conduct
  into vbuf, and their output resistance loads it. With the pump switched into a held VCTRL
  instead, the gain was 49 dB at tt and 36 dB at slow at 0.71 VDD. The part of a step that
  the low gain leaves is removed only as the replica amplifier retrims the up current, which
  takes 60 to 190 ns.

These are exploratory runs on copies of the cells of commit 801d516 at tt, slow and fast,
at 0.29, 0.5 and 0.71 VDD.

Attempts
--------

Each line changes the buffer of commit 801d516 as stated (tails in multiples of the
reference, devices as W by L). The figures are the slowest of the six steps and the largest
settled vbuf − VCTRL with the pump idle, each at tt, slow and fast, from the follow bench on
copies of the cells (exploratory, schematic). The lines with short inputs, folds and mirror have the inputs 1 µm long at
their old area, the folds 1 µm and the mirror 2 µm long at their old density, and the
cascodes 16 by 1 µm.

=====================================================  ================  ======================
change                                                 slowest step      largest offset
=====================================================  ================  ======================
none                                                   200, 279, 175 ns  −1.06, −1.38, −0.94 mV
cascodes 4 by 0.5 µm                                   163, 209, 112 ns  −3.58, −3.81, −3.17 mV
tails ×2, cascodes 8 by 1 µm                           128, 200, 84 ns   −3.64, −4.00, −3.22 mV
tails ×4, cascodes 16 by 1 µm                          102, 157, 66 ns   −4.98, −5.57, −4.52 mV
tails ×4, cascode gate branches ×4                     223, 254, 157 ns  −8.67, −9.32, −8.31 mV
tails ×4, cascodes 8 by 2 µm, fold 2 µm, mirror 4 µm   113, 171, 78 ns   −11.1, −11.2, −10.5 mV
tails ×4, all but the inputs at their old density      164, 262, 140 ns  −3.37, −3.93, −3.14 mV
tails ×8, cascodes 32 by 1 µm                          93, 148, 61 ns    −8.77, −9.14, −8.30 mV
tails ×4, short inputs, folds and mirror                40, 56, 28 ns     −3.21, −3.69, −2.86 mV
as above, mirror three times as wide (kept)            39, 56, 26 ns     −2.47, −3.59, −1.89 mV
short inputs, folds and mirror, tails ×8, 2.65 pF      29, 53, 23 ns     −4.92, −5.23, −4.49 mV
=====================================================  ================  ======================

With four times the tail current and 1 µm cascodes the unity gain at slow rose only from
2.5 to 3.2 MHz to 5.0 to 7.1 MHz, which we take to be the input pairs leaving weak inversion
at their old 2 µm length and the folds' capacitance. With the inputs 1 µm long at the same
area and the folds and mirror short it reached 11 to 50 MHz with 59 to 78 degrees of margin, and with the wider mirror 13 to 50 MHz with 56 to 77 degrees and a loop gain of 26 to 39 dB. The kept line is the landed buffer
(commit 1643e1c). The line with eight times the tails and 2.65 pF traded offset for speed
and would add about as much current again.

Remaining misses
----------------

The landed buffer does not meet the aims in full:

- At slow the steps at 0.29 VDD take 55 and 56 ns, over the 50 ns aim.
- The offset misses 1 mV in the middle and at the top of the window. With the pump
  switching and nominal devices the pump bench gives vbuf − VCTRL of −1.27 and −2.47 mV
  at tt, −1.59 and −3.38 mV at slow and −1.16 and −1.94 mV at fast, at 0.5 and 0.71 VDD.

The offset grows from the bottom of the window to the top by about 3 mV, so it follows
vbuf's own level, as finite output resistance does. Longer cascodes (2 µm) did not change it,
and a wider mirror moved the whole window by about 1.5 mV. The offset moves the pump's
nominal charge error at 0.5 and 0.71 VDD at slow to −8.6 and −5.0 ps (−5.7 and +3.6 ps
before), and every pump row and σ row stays met.

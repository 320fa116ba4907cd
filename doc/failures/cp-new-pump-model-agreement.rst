Whole DLL slower than the model with the rebuilt pump
=====================================================

The pump with the folded-cascode vbuf buffer, the up switches at 0.52 µm and the retrimmed
PFD drivers (commit d49e6e1) met every pump row, held vbuf within 1 mV of VCTRL over most of
the window and brought the charge error's σ at slow to 5.1, 4.8, 3.6 and 5.4 ps at 0.29,
0.33, 0.5 and 0.71 VDD. The loop bench's settled static error came to +1.14, −0.92 and
−4.45 ps at tt, slow and fast. But in the clean-clone CI run of commit 9691a55 (``CI=true
bash .ci/run``, schematic and model) the whole DLL settled after the phase step with τ of
15.27, 22.68 and 11.44 cycles against the model's 12.41, 19.04 and 8.17, so
model_agreement read 18.76, 16.05 and 28.63 % and failed at fast.

The loop bench on the earlier pump (commit 1dcea31, ``signoff sim signoff/birch_taps.toml
loop --corner fast``) gave 6.78 cycles against the model's 6.86 at the same code and
lock point.

Cause
-----

vbuf followed VCTRL too slowly. At every change-over the sources' nodes sp and sn move
from vbuf to VCTRL and back, so each cycle moves their charge times (VCTRL − vbuf) into
VCTRL. After a phase step vbuf lagged VCTRL, and that charge opposed the pump's own, so the
loop settled slower than the model, which takes the pump from its DC currents.

We checked it by running the loop bench at fast on a copy of commit 801d516 (the rebuilt
pump as in d49e6e1) in which vbuf was driven from vsen by an ideal follower through 10 Ω and
the buffer drove a dummy node. The transistor runs then gave τ of 8.79 cycles against the
model's 8.17 (7.09 %), with a static error of −5.99 ps (schematic, ``signoff sim
signoff/birch_taps.toml loop --corner fast`` on that copy, not committed). So the buffer
alone made the 28.63 %, and the slower up switches' incremental charge at small phase errors,
the other suspect, is not needed to explain it. A block bench of the charge against small
phase offsets was therefore not built.

Why the buffer was slow is in the note on vbuf's following speed. In short, the buffer's
unity gain was 3 to 11 MHz with 32 to 66 degrees of margin, because the 4 to 8 µm fold,
mirror and cascode devices loaded the fold nodes, and the pump's own source and sink, which
conduct into vbuf between pulses, held its loop gain to 17 to 31 dB.

Fix
---

The buffer's tails now carry the whole reference (a quarter before), the input pairs are
1 µm long at the same area, and the fold sources, fold mirror and cascodes are 1 to 2 µm
long (commit 1643e1c, described in ``cells/cp.spice``). xCbuf stays at 1.36 pF. The
buffer's unity gain is then 13 to 50 MHz with 56 to 77 degrees of margin, and vbuf follows a
30 mV step within 1 mV in 20 to 56 ns.

The figures below are schematic. The loop runs at tt and slow are ``signoff sim
signoff/birch_taps.toml loop --corner tt`` and ``--corner slow`` on commit 1643e1c. The
run at fast was made on a copy of commit 801d516 with the buffer's device lines of commit
1643e1c, the same circuit.

=======  ===============  ================  =============  =================  =======
corner   transistor τ     model τ           model error    static error       power
=======  ===============  ================  =============  =================  =======
tt       11.870 cycles    12.630 cycles     6.41 %         +2.04 ps           4.908 mW
slow     18.583 cycles    19.315 cycles     3.94 %         +0.28 ps           3.643 mW
fast     8.355 cycles     8.341 cycles      0.17 %         −3.53 ps           6.687 mW
=======  ===============  ================  =============  =================  =======

The settling run with its behavioural line still fits a slower τ than the model at fast
(9.56 against 8.34 cycles, 8.29 with the ideal follower), so the loop bench keeps planning
its first settling run a quarter longer than the model's pole.

The loop bench's power at tt is 4.908 mW, under the 5 mW stretch, against 4.843 mW in the
CI run of dba0eb3 on the earlier pump. The settled static error with the pump's six seeds,
which the loop bench estimates at its own lock point, reads −3.6 to +5.4, −8.1 to +7.5 and
−8.5 to −2.0 ps at tt, slow and fast. The model bench was run at fast only (see the charge
pump document), and the crossing corners were not run.

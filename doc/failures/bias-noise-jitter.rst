Linear bias generator raised the jitter estimate over 4 ps
==========================================================

The first clean-clone CI run of the self-biased loop (commit c9a7a25, schematic and model
estimate) gave 4.41 ps of added jitter at tap 28 at tt, against the specification's 4 ps,
with 3.94 ps at slow and 3.84 ps at fast. The bias generator's share was 4.15 ps at tt,
where the earlier bias generator gave 1.95 ps.

Cause
-----

The linear bias generator puts more devices between VCTRL and the starve gates: the
amplifier, the V-to-I device and its copy, the fixed share with its reference, and the N
diode that feeds the P side. The noise of everything up to the N diode reaches vcn and
vcp together, in the sense that moves every cell's current, and the jitter estimate adds
it as one VCTRL noise. A P diode carrying ten times the N current instead of 2.5 times cut
vcp's own low-frequency noise by 40 %, but left the estimate at 4.40 ps (model bench at tt
on commit 3b79ed5), so the P side was not the cause.

A ``.noise`` run of the bias generator alone (a deck made by hand, not a project bench), with the starve gates' load and the output
taken as the delay-weighted VCTRL noise that the estimate uses, split the noise by device
at tt and 0.5 VDD. At 10 MHz the total was 63 nV/√Hz referred to VCTRL, and the V-to-I
device xmo gave 45 nV/√Hz of it, its copy and the N diode 18 nV/√Hz each, the P diode and
the fixed share's reference 15 nV/√Hz each and R_v 13 nV/√Hz. The amplifier holds xmo's
current at vctrl/R_v, so xmo's own noise current comes back on g and reaches vcn times the
copy ratio. Referred to VCTRL it is that noise current times R_v.

Fix
---

The first step made the N diode, the V-to-I copy into it and the fixed share four times
as wide, at the same current density and finger widths, which gave 3.71 ps at tt with
3.41 ps from the bias generator (model bench at tt on commit 01a2ffd) and 3.67 ps with
3.41 ps in the CI run of 78cc030.

The second step goes after xmo. R_v is now two 12.5 kΩ resistors in parallel, so xmo
carries twice the current and the copy ratio into the N diode is 3 instead of 6, which
takes xmo's and R_v's share down by √2 at the same transfer. xmo and its copy are 1 µm
long instead of 0.5 µm, at a lower gm/I and four times the gate area, and xmo still
leaves vf within 4.2 mV of VCTRL at 0.7 VDD at slow. The VCTRL-referred noise from 4 to
125 MHz fell from 537 to 411 µV at tt, 564 to 428 µV at slow and 488 to 380 µV at fast
(the ``.noise`` run above, on the cells of commits 8582b0b and e2a1ae4).

The model bench (``signoff sim signoff/birch_taps.toml model``, commit e2a1ae4) now gives
2.86, 2.30 and 2.42 ps at tt, slow and fast, with 2.50, 1.78 and 2.15 ps from the bias
generator (doc/jitter.rst). The bias generator takes about a tenth more power than
before, and the longer devices made its lag longer (doc/failures/bias-lag-window-ends.rst).

Status
------

The cell of commit e2a1ae4 that this note describes is not the landed bias generator. Its
added devices redraw the fixed mismatch samples of the matrix bench, and on those draws
tap_spacing and duty_cycle miss, so the design keeps the cell of commit 8582b0b (note on the
rows whose samples moved when the bias generator grew). The bias bench runs on that cell in CI.

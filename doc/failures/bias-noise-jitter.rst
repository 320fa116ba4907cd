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
vcp's own low-frequency noise by 40 %, but left the estimate at 4.40 ps (run
``/work/runs/model4_tt``), so the P side was not the cause. The N diode was a single
2.1 um finger of minimum length, and its flicker noise with that of its feeds set the
common part.

Fix
---

The N diode, the V-to-I copy into it and the fixed share are four times as wide, at the
same current density and finger widths, so vcn and the cells' currents are unchanged
(within 1.5 mV at every corner) and the relative current noise of that path is four times
lower. The estimate at tt is now 3.71 ps, with 3.41 ps from the bias generator (run
``/work/runs/model5_tt``, commit 01a2ffd). It costs about 0.2 mA of bias current.

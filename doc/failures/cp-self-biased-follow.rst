Replica loop too slow for a reference that follows VCTRL
========================================================

The pump now takes its reference from the bias generator's ipump, so its
current moves with VCTRL (about 14 uA/V of reference at tt). With the old
replica amplifier left on the 64 um by 6 um sources and fed from ipump, a
30 mV step of VCTRL through 1 kohm into the loop capacitor left vrep 31 mV
behind, and it took 143 ns (tt), 141 ns (slow) and 130 ns (fast) to come back
within 1 mV of its settled offset. During a 2 mV/ns ramp vrep fell 96 mV
behind at tt. These are schematic figures from the exploratory follow runs in
/work/runs/pump_work (f_v1_tt, f_v1_slow, f_v1_fast).

Cause
-----

The replica loop's second pole is set by the sources' gate capacitance,
about 5 pF on vbp against 0.2 mS of source gm, so the loop cannot be faster
than a few tens of nanoseconds however the amplifier is sized. The sources
are that large for matching (R15), and a reference that moves makes vbp move
as well, through the same slow loop.

Fix
---

The main sources now take their gate from a PMOS diode fed by a copy of the
reference (vff), so they follow ipump without the amplifier. The amplifier
drives only a pair of trim sources (a fifth of the current) on vbp. Three
further changes were needed:

- With 0.15 pF of Miller capacitance against the trim's small gm, the
  right-half-plane zero sat inside the loop's band and vrep rang for about
  100 ns after a step. A 100 kohm resistor in series with the Miller
  capacitor moved it out.
- vrep is then held by little capacitance, and under switching it rippled
  1.09 mV at tt (run pump_try_sw_tt), over the 1 mV row. 0.1 pF from vrep to
  ground brought it to 0.4 mV.
- The trim was first 2.7 um by 1 um. The pump row with mismatch then read
  1.13 % in one of six samples at slow, so the trim is now 5.4 um by 2 um,
  which slows the loop again.

The follow bench (pump_follow, 30 mV steps and 100 mV ramps at 2 mV/ns, each
held 400 ns) now gives these schematic figures, from runs pump_follow_tt,
pump_follow_slow and pump_follow_fast:

=======  ================  ================  ==============  ==============
corner   vrep step, 1 mV   vbuf step, 1 mV   vrep ramp lag   vbuf ramp lag
=======  ================  ================  ==============  ==============
tt       88 ns             44 ns             49 mV           11 mV
slow     145 ns            77 ns             71 mV           18 mV
fast     61 ns             30 ns             32 mV           7 mV
=======  ================  ================  ==============  ==============

After a ramp vrep needs 180 to 310 ns to come within 1 mV, which sets
pump_follow.follow_ns. The aim of 20 ns is not met. A version with 2.7 um by
1 um trims and three times the amplifier current reached 30 to 48 ns after a
step and 8 to 25 mV of ramp lag, but it failed the match and saturation rows
(see the note on the pump at the high reference). The lag now comes from the
trim gates and from vff, which follows the reference about as slowly as the
sinks' gate does, so a faster follow needs either smaller main devices with
enough matching or a different split between the main and trim sources.

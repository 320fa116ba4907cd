Replica loop too slow for a reference that follows VCTRL
========================================================

The pump now takes its reference from the bias generator's ipump, so its
current moves with VCTRL (about 14 uA/V of reference at tt). With the old
replica amplifier left on the 64 um by 6 um sources and fed from ipump, a
30 mV step of VCTRL through 1 kohm into the loop capacitor left vrep 31 mV
behind, and it took 143 ns (tt), 141 ns (slow) and 130 ns (fast) to come back
within 1 mV of its settled offset. During a 2 mV/ns ramp vrep fell 96 mV
behind at tt. These are schematic figures from exploratory follow runs at tt, slow and
fast, recorded with commit 8895793.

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

After a ramp vrep needed 180 to 310 ns to come within 1 mV, so the aim of
20 ns was not met. A version with 2.7 um by 1 um trims and three times the
amplifier current reached 30 to 48 ns after a step and 8 to 25 mV of ramp
lag, but it failed the match and saturation rows (see the note on the pump
at the high reference).

Faster replica loop and feedforward
-----------------------------------

An AC run of the replica loop, broken at the amplifier's vrep inputs with
the pump off, gave a unity gain of 10.3 MHz at tt and 5.4 MHz at slow with
66 degrees of margin at tt (exploratory runs recorded with commit 799f09e). Simply scaling the amplifier up made the loop unstable,
because the mirror loads (0.4 um by 3 um at a fifth of a microamp) put poles
in the tens of MHz whatever their width. Three changes were kept:

- The amplifier's tails are now 1/10 of the reference, and its loads are
  1.5 um long instead of 3 um at the same width, so they keep the density of
  the trim and their poles move up. xRz is 78 kohm.
- The vff diode runs at about three times the reference, through a copy that
  is 2 um long so that it adds little load to ipump. vff then settles well
  before the sinks' gate, and the replica sees much less imbalance while the
  reference moves. The copy is sized so that vff sits within 7 mV of its
  old level at each corner, and the trim covers the rest.
- xCbuf is 18 um square (0.49 pF), which takes back the vbuf ripple that the
  faster replica loop added at fast.

Taking xCv down to 30 fF gave another 2 to 17 ns after a step, but vrep
then rippled 1.04 to 1.09 mV under switching (run follow_c1), so it stays
at 0.1 pF.

Run follow_final gives these schematic figures, with the earlier design's
from run follow_base beside them:

=======  ================  ================  ==============  ==============
corner   vrep step, 1 mV   vbuf step, 1 mV   vrep ramp lag   vbuf ramp lag
=======  ================  ================  ==============  ==============
tt       58 ns (88)        32 ns (44)        24 mV (49)      10 mV (11)
slow     83 ns (146)       50 ns (77)        39 mV (70)      17 mV (18)
fast     60 ns (61)        47 ns (30)        16 mV (31)      7 mV (7)
=======  ================  ================  ==============  ==============

Every pump row still passes at every corner in the same run. At slow with six
mismatch samples the worst mismatch is 0.59 % (0.60 % before), the charge
error runs from -13.0 to +18.4 ps (-12.7 to +18.6 ps), and the least current
is 10.68 uA as before. The vbuf ripple is 3.8, 3.3 and 4.4 mV at tt, slow and
fast (4.2, 3.7 and 4.9 mV), and the vrep ripple 0.51, 0.48 and 0.53 mV (0.46,
0.44 and 0.50 mV). The pump draws about 20 uA more at tt, most of it in the
vff diode.

The aim of 40 ns after a step and 15 mV of ramp lag is still not met, and
vbuf at fast is slower than before, because the larger xCbuf lets it ring
longer. Two things limit the follow:

- The sinks' gate is ipump itself, with about 1,000 um2 of gates on a diode
  that carries only the reference. It settles with a time constant of about
  60 ns at tt and 100 ns at slow, and both amplifiers' tails and the sinks
  move with it. The slow tail of vrep and the 1 to 2 mV drift of vbuf's
  offset after a step follow it.
- The trim's own pole on vrep sets the replica loop's second pole. The trim
  area is held by matching (R15), so more bandwidth needs either a smaller
  trim share or a stronger reference for the sinks' gate, whose current
  grows in proportion to the speed gained.

Forced two-period starts can't be made on the self-biased line
==============================================================

The model bench forces one start at each of 200 and 320 MHz onto a two-period line once it
has locked, to show that dll_ctrl sees the harmonic and starts again. On the new cells the
bench stopped with "code 5 has no two-period line" at tt (``signoff sim signoff/birch_taps.toml model --corner tt``,
recorded with commit 643421e).

Cause
-----

The bias generator keeps a fixed share of its current at any VCTRL, so the cells never
starve fully, and the longest line of a code is its line at VCTRL = 0. In the model, which
extends 1/D straight below its lowest measured point, the codes that these starts locked on
at 200 and 320 MHz are shorter than two periods there at every corner (runs ``model3``), so
the loop can't lock on two periods with those codes at all.

Fix
---

A harmonic start whose code has no two-period line anywhere in 0 to VDD is recorded as not
forced and runs on as a cold start. The model bench prints ``..._forced`` for each such
start and ``harmonic_forced``, the number that were forced, beside ``harmonic_locks``. In
every corner's run both forced starts were not made, so dll_ctrl's harmonic check is shown
only by the logic bench's forced_harmonic case, which runs on the earlier parameter file.

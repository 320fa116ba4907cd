Pump mismatch at the low window edge in the crossed corners
===========================================================

The first pump used one amplifier type for both the replica loop and the
off-branch buffer, a five-transistor stage with an NMOS input pair. The cp bench
met the 1 % match at tt, slow and fast, but at slow-cold (ss, 1.14 V, -40 C)
the match at 0.29 of VDD was -2.3 % and the off-state current 19 nA.

Cause
-----

At 0.33 V and -40 C the NMOS pair has no headroom left for its tail, so the
replica loop stopped holding the replica node at vctrl.

Fix
---

A PMOS-input stage now drives the same output in parallel with the NMOS one,
so one of them works at each end of the window. Two further runs shaped it.
At fast-hot (ff, 1.14 V, 125 C) the PMOS pair's sources sat only 50 mV above
vbp, the output device dropped out of saturation and the match at 0.29 was
1.04 %. The PMOS pair now runs at the current density of the pump's own PMOS
source, so that its source voltage tracks vbp. Its NMOS mirror is cascoded,
which removed a systematic offset of about 8 mV that had given 0.38 % at tt.

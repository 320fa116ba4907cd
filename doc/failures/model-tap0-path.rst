Model missed tap 0's own move with VCTRL
========================================

The first phase-domain model placed ph0 on the reference edge and let only the line follow
VCTRL. Held to the whole DLL's phase step in the loop bench, it settled with τ = 2.18 cycles
at fast against 1.63 on transistors (34 %), and with 6.70 against 8.34 at slow (19.6 %),
where the limit is 20 %. Scaling the bias lag did not help: over half to twice the lag the
model's τ at fast stayed between 2.0 and 2.2 cycles.

Cause
-----

Tap 0 comes after the launch's replica cell and the first columns, about half a period of
starved delay, so a correction of VCTRL moves ph0 as well as ph32. The PFD sees
e[n] = L[n] + D0[n] − D0[n+1] − T, and the D0 terms change the first cycles after a step. The
lag had also been read from large VCTRL steps, whose time constant depends on where they end
(4.6 ns down to 0.33 VDD and 2.3 ns up to 0.71 VDD at fast), where the loop moves VCTRL by
millivolts.

Fix
---

The model places each ph0 a share of the line after its reference edge, on the lagged VCTRL
of its moment, and its linearised loop carries the tap-0 delay as a third state. The share is
the slope of the tap-0 delay against the line delay over each bench's own line runs (0.49 to
0.57), and the lag comes from 30 mV steps about the lock point or vmid with the line at rest.
model_error_pct is now 4.1, 9.1 and 2.8 % at tt, slow and fast in the clean-clone CI run of
fa5d0ac (review finding R26).

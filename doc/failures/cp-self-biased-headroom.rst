Pump match and saturation at the high reference at slow
=======================================================

The pump rows are judged with the bias generator's input at both window
edges. With the sinks at 1.75 times the reference (28 um by 16 um, ipump
about 12 uA), the pump carries 21.3 uA at slow when the reference is at 0.71
VDD. The first self-biased pump (commit 7785808, the replica amplifier's
tails at three times their old size) read at slow, in the pump bench with
six mismatch samples: mismatch 0.34 % without mismatch and 1.12 % in sample
6, slope 5.07 % per 100 mV, and a charge error of 21.6 ps in sample 2.

Cause
-----

Three separate effects, each found with a DC sweep of the pump at slow with
the reference at 0.71 VDD (exploratory runs recorded with commit 8895793):

- The amplifier with three times the tail current held vrep 27 mV above
  vctrl at 0.81 V, and the up current, whose source is near triode there,
  read 0.38 % high. With the original tails (1/20 of the reference) vrep
  sat 7 mV above vctrl and the mismatch was 0.09 %.
- The sinks' overdrive at 21 uA left them near triode at 0.33 V, which gave
  the 5.07 % slope at the low edge of the window, in up and dn alike.
- The 2.7 um by 1 um trim sources added random mismatch in every sample.

Widening the reference and the sinks by 1.5 times (42 um by 16 um) fixed the
slope (2.4 % at slow) but raised the charge error of sample 2 to 25.2 ps,
because the wider sink puts more drain capacitance on sn, which the change-
over steps move into VCTRL.

Fix
---

The amplifier is back at its old sizes, the trims are 5.4 um by 2 um, and
the reference, its feedforward copy, the sinks and every tail it sets are
10 um long instead of 16 um at the same widths, which lowers the overdrive
by about a fifth without adding drain capacitance. Run pump_match_slow_l10
(six samples) gives a worst mismatch of -0.26 to +0.60 %, a slope of 2.2 to
2.8 % per 100 mV, currents from 10.7 to 21.7 uA, and a charge error of -12.7
to +18.6 ps, all on the schematic. Sample 4 reads 10.68 uA at the low edge,
so the lower current limit has little margin with mismatch in the bias
generator.

vbuf offset at the ends of the VCTRL window
===========================================

The off side of each steering pair sits on vbuf, which a unity-gain buffer
holds at VCTRL, so that sp and sn do not step when the pump changes over. At
slow the loop locks at code 1 near 0.381 V, and there the old buffer let vbuf
sit several millivolts above VCTRL. The pump bench, run with VCTRL and the
bias generator's input at 0.29, 0.33, 0.5 and 0.71 VDD, gave these schematic
figures at slow on the old buffer (exploratory run of the new pump bench on
the cells of commit 8582b0b, nominal devices):

=========  ===============  ===============
VCTRL      vbuf - VCTRL     charge error
=========  ===============  ===============
0.29 VDD   +9.6 mV          +23.4 ps
0.33 VDD   +7.2 mV          +14.1 ps
0.5 VDD    -0.2 mV          -5.1 ps
0.71 VDD   -29.5 mV         -64.2 ps
=========  ===============  ===============

The pump rows then held VCTRL at 0.5 VDD only, so none of them saw it.

Cause
-----

The old buffer was two five-transistor stages in parallel, an NMOS pair with
a PMOS mirror and a PMOS pair with a cascoded NMOS mirror. At the bottom of
the window the NMOS pair's tail had no headroom, and the cascoded mirror
needed about 0.5 V at its output, so neither half could pull vbuf down to
VCTRL. Across the rest of the window the offset was set by the difference in
drain voltage between the two sides of each half (the diode side sits at a
fixed level, the output side at vbuf), divided by a single stage's gain of a
few tens. A change-over with vbuf off VCTRL moves charge into VCTRL, about
2 ps of static error per millivolt at slow.

Fix
---

vbuf is now driven by a folded cascode with an NMOS and a PMOS input pair.
The fold nodes on both sides of each pair sit at the same voltage, held by
cascodes, so the drain-voltage difference no longer reaches the input. The
output swings to within two saturation voltages of either rail, which covers
0.29 to 0.71 VDD at every corner. The stage keeps its dominant pole on the
0.49 pF xCbuf. It was reached in four steps, each checked with DC sweeps of
the pump and bias generator alone (exploratory runs, nominal devices):

==============================================================  ==============================
step                                                            worst vbuf - VCTRL, 0.29 to 0.71 VDD
==============================================================  ==============================
first folded cascode, 0.5 um cascodes                           11.7 mV (slow), 42.5 mV (ff_hot_low)
cascode gate diodes 1 um by 3 um, so the cascodes saturate      4.9 mV (slow), 4.0 mV (ff_hot_low)
2 um and then 4 um long cascodes, 8 um long NMOS fold mirror    2.1 mV (slow), 2.5 mV (ff_hot_low)
PMOS fold sources on their own gate at a third of their density 1.3 mV (slow), 2.4 mV (ff_hot_low)
==============================================================  ==============================

Doubling both tails (half the reference each) made the top of the window
worse (3.7 mV at slow), because the fold sources then left saturation, so the
tails stay at a quarter of the reference. The remaining offset at 0.71 VDD
comes from the finite output resistance of the fold and cascode devices (the
fold nodes still differ by about 8 mV there), and at ff_hot_low near 0.29 VDD
from the off-state current that the sources and sinks put into vbuf, which
the replica amplifier (31 mV off VCTRL there) does not balance.

The buffer draws about 1.4 times the reference in all (two tails of a
quarter, two fold sources of 0.375 and three bias branches of an eighth),
against one reference before, which is about 5 uA more at tt.

The pump bench now prints vbuf - VCTRL and the in-phase charge at each of the
four points. On the cells of commit 9b806d0, nominal devices, it gives these
schematic figures (``signoff sim signoff/birch_taps.toml pump --corner
tt,slow,fast --samples 0`` and ``signoff sim benches/crossings.toml pump
--corner ss_cold,ff_hot_low --samples 0``):

==========  ==========  ==========  ==========  ==========
corner      0.29 VDD    0.33 VDD    0.5 VDD     0.71 VDD
==========  ==========  ==========  ==========  ==========
tt          -0.56 mV    -0.46 mV    -0.15 mV    -1.62 mV
slow        +0.09 mV    +0.13 mV    +0.38 mV    -1.48 mV
fast        -0.73 mV    -0.72 mV    -0.37 mV    -1.25 mV
ss_cold     -0.46 mV    -0.20 mV    +0.34 mV    -0.81 mV
ff_hot_low  +1.09 mV    +0.21 mV    -0.89 mV    -0.70 mV
==========  ==========  ==========  ==========  ==========

These are means over the last two cycles of switching, so they include the
ripple's own asymmetry. The aim of 1 mV is met from 0.29 to 0.5 VDD at every
corner except ff_hot_low at 0.29 VDD, and missed at 0.71 VDD at tt, slow and
fast by up to 0.62 mV. With mismatch the offset is larger than the aim at
every point (σ of 1.2 to 2.3 mV over the six seeds at slow), which the note on
the spread of the charge error treats.

The switching bench (``signoff sim signoff/birch_taps.toml pump_switching
--corner tt,slow,fast``, commit 9b806d0) gives a vbuf ripple of 2.84, 2.59 and
3.17 mV (3.8, 3.3 and 4.4 mV before) with a growth of 0.94 to 0.95, and vrep
0.48 to 0.52 mV with a growth of 0.94 to 0.99. The same deck run outside
signoff at ss_cold and ff_hot_low on the same cells gives 2.85 and 2.77 mV on
vbuf (growth 0.88 and 0.98) and 0.50 and 0.36 mV on vrep (0.88 and 0.98).

The follow bench shows the cost. vbuf now takes 225, 268 and 199 ns at tt,
slow and fast to come within 1 mV after a 30 mV step (32, 50 and 47 ns
before), and lags a 2 mV/ns ramp by 28, 43 and 18 mV (10, 17 and 7 mV), from
``signoff sim signoff/birch_taps.toml pump_follow --corner tt,slow,fast`` on
commit 9b806d0. The replica's figures did not change (57 to 83 ns, 17 to
40 mV). The small-signal time constant on xCbuf is about 13 ns, and the long
tail after a step is the buffer's offset drifting by a millivolt or two while
the fold and cascode gates, fed from the slowly settling ipump, come to rest.
A version with every buffer device twice as wide (half the reference in each
tail), run together with the longer up switches of the note on the spread of
the charge error, brought the step at tt only to 158 ns and the ramp lag to
25 mV, and it raised the offset at 0.71 VDD at slow to 3.3 mV, so it was not
kept (exploratory runs).

Bench change
------------

With the new buffer the pump bench's transient took steps of about 3 ps
throughout instead of 20 ps, four to five times the run time. Newton ran out
of its default ten iterations at a time point and cut the step. A looser
current tolerance (10 pA) restored the steps but made the operating point
fail at ss_cold and in two of the four in-phase runs at fast. The pump and
pump_switching benches now allow 40 iterations a time point, which restores
the 20 ps steps and converges at every corner tried.

Status
------

The long tail after a step is not the bias settling that the paragraph on the follow bench
gives. With ipump held still the buffer was as slow, and the cause was its low unity gain and
the pump's load on vbuf (note "vbuf following VCTRL too slowly"). The buffer landed with
commit 1643e1c has full-reference tails and short fold, mirror and cascode devices. It
follows within 56 ns, and its offset misses the 1 mV aim at 0.5 and 0.71 VDD (figures in the
charge pump document).

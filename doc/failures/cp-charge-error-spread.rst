Spread of the pump's charge error over the VCTRL window
=======================================================

The pump bench measures the net charge a cycle with in-phase PFD inputs at
0.29, 0.33, 0.5 and 0.71 VDD, each over the mean of the up and dn currents at
that point, and the pump_charge_error_slow row holds the worst of the four
within 20 ps for the six fixed seeds at slow. For the population we aimed at
a σ of at most 6.7 ps at every point, so that 3σ fits the same 20 ps. The aim
is not met, and no row holds it.

With nominal devices the charge error is close to zero near each corner's
lock point (commit 9b806d0, ``signoff sim signoff/birch_taps.toml pump
--corner tt,slow,fast --samples 0``, schematic):

=======  ==========  ==========  ==========  ==========  ==================
corner   0.29 VDD    0.33 VDD    0.5 VDD     0.71 VDD    at the lock point
=======  ==========  ==========  ==========  ==========  ==================
tt       +8.21 ps    +5.48 ps    -1.50 ps    +4.38 ps    about +2 ps
slow     +4.93 ps    +2.27 ps    -3.93 ps    +3.83 ps    about +2 ps
fast     +11.48 ps   +8.21 ps    -1.42 ps    +3.25 ps    about +1 ps
=======  ==========  ==========  ==========  ==========  ==================

The lock points are 0.495, 0.381 and 0.585 V, and the last column is
interpolated between the two points around each. The check run of the note on
the amplifiers during the VDD preset holds VCTRL at each lock point for
480 ns and settles at -1.05, -0.21 and -0.66 ps at tt, slow and fast, against
+4.15, +13.54 and +3.07 ps on the cells of commit 8582b0b. At ss_cold and ff_hot_low
the worst points read +7.79 and +13.77 ps, both at 0.29 VDD (``signoff sim
benches/crossings.toml pump --corner ss_cold,ff_hot_low --samples 0``). The
loop bench was not run on these cells, so the loop's settled static error is
not known here.

The six seeds at slow (``signoff sim signoff/birch_taps.toml pump --corner
slow --samples 6 -j 2``, commit 9b806d0) give:

==========  =========  =================  =============
VCTRL       σ          range              mean
==========  =========  =================  =============
0.29 VDD    10.4 ps    -7.5 to +18.6 ps   +8.5 ps
0.33 VDD    9.9 ps     -10.1 to +14.3 ps  +5.6 ps
0.5 VDD     3.9 ps     -4.8 to +5.7 ps    -1.4 ps
0.71 VDD    4.2 ps     +1.4 to +12.8 ps   +6.9 ps
==========  =========  =================  =============

σ is over the six samples with one degree of freedom taken. The row's worst
is 18.6 ps (sample 5, 0.29 VDD). Before the new vbuf buffer the same seeds
gave -13.1 to +18.4 ps at 0.5 VDD in the CI run of commit 78cc030 (σ about
10.5 ps), and a σ of 13.3 ps with VCTRL at the slow lock point, so the
buffer's larger input pairs took most of the spread out of the middle of the
window.

Cause
-----

The spread is largest at the bottom of the window. There the up switches
(PMOS, gate at 0 V, source at sp about 0.15 V above VCTRL) conduct in weak
inversion, so the drop across each one of the pair follows its threshold,
and the threshold difference between xMup and xMupoff steps sp at every
change-over. At 4.8 um by 0.13 um their threshold spread is about 2.8 mV
each, and the step moves the charge on sp's roughly 20 fF into VCTRL.

Attempts
--------

All three were run at slow with the same six seeds on copies of the cells
(exploratory runs of the pump bench, schematic).

======================================================  ==============================  =====================================
attempt                                                 σ at 0.29, 0.33, 0.5, 0.71 VDD  note
======================================================  ==============================  =====================================
folded-cascode vbuf buffer (kept, commit 9b806d0)       10.4, 9.9, 3.9, 4.2 ps          row met, worst 18.6 ps
and up switches and their replica at 9.6 um by 0.26 um  5.7, 5.3, 3.6, 4.6 ps           nominal -14.8, -15.5, -1.3, +13.1 ps
and every vbuf buffer device twice as wide              not run with seeds              nominal -14.4, -15.6, -2.2, +10.8 ps
======================================================  ==============================  =====================================

The longer up switches meet the σ aim at every point, but their larger gate
charge tilts the nominal error across the window by 28 ps, which the PFD's
driver trim cannot take out because that trim scales with the current. Sample
1 then reads -22.2 ps at 0.33 VDD and +22.3 ps at 0.71 VDD, and sample 4 +21.9
ps at 0.71 VDD, so the pump_charge_error_slow row, met today, would fail. The
0.13 um switches stay. A fix needs the up switches' area together with a way
to cancel their gate charge that does not scale with Icp, for example a
half-size dummy on sp driven in antiphase. The σ aim stays open.

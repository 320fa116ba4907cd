Spread of the pump's charge error over the VCTRL window
=======================================================

The pump bench measures the net charge a cycle with in-phase PFD inputs at
0.29, 0.33, 0.5 and 0.71 VDD, each over the mean of the up and dn currents at
that point, and the pump_charge_error_slow row holds the worst of the four
within 20 ps for the six fixed seeds at slow. For the population we aim at a σ
of at most 6.7 ps at every point, so that 3σ fits the same 20 ps, with the
nominal error within about 6 ps at every point at tt, slow and fast. Both are
now met. No row holds the σ, so it is checked against this note.

Cause
-----

At the bottom of the window the up switches (PMOS, gate at 0 V, source at sp
about 0.15 V above VCTRL) conduct in weak inversion, and so do the dn switches
at the top. A pair in weak inversion carries its current at a gate-source
voltage set by its own threshold, so the threshold difference between xMup and
xMupoff steps sp by the same amount at every change-over, and the step moves
the charge on sp's roughly 20 fF into VCTRL. At 4.8 um by 0.13 um the threshold
spread of each switch is about 2.8 mV, which gave a σ of 10.4 ps at 0.29 VDD.
Only more gate area lowers it.

Fix
---

The up switches and their replica are now 4.8 um by 0.52 um (four times the
area), and the PFD's up driver stages are about 2.3 times as wide to drive
them. A longer switch adds less to sp than a wider one and tilts the nominal
error less over the window. The remaining tilt and offset are taken out with
three of the PFD's driver trims (xMupp, xMupbp and xMdnbn, see the trims
below). The larger gates kick vbuf harder through xMupoff, so xCbuf grows from
0.49 to 1.36 pF (30 um by 30 um).

With nominal devices the charge error is (``signoff sim
signoff/birch_taps.toml pump --corner tt,slow,fast``, commit d49e6e1,
schematic):

=======  ==========  ==========  ==========  ==========
corner   0.29 VDD    0.33 VDD    0.5 VDD     0.71 VDD
=======  ==========  ==========  ==========  ==========
tt       -1.19 ps    -2.70 ps    -4.37 ps    +4.43 ps
slow     -2.10 ps    -4.29 ps    -5.66 ps    +3.62 ps
fast     +5.12 ps    +3.18 ps    -0.74 ps    +5.47 ps
=======  ==========  ==========  ==========  ==========

The six seeds at slow (``signoff sim signoff/birch_taps.toml pump --corner
slow --samples 6``, commit d49e6e1, schematic) give:

==========  ===============  ===============  =================  =============
VCTRL       σ before         σ now            range now          mean now
==========  ===============  ===============  =================  =============
0.29 VDD    10.4 ps          5.14 ps          -6.2 to +7.1 ps    +1.4 ps
0.33 VDD    9.9 ps           4.80 ps          -8.8 to +4.6 ps    -1.0 ps
0.5 VDD     3.9 ps           3.64 ps          -7.5 to +3.2 ps    -3.0 ps
0.71 VDD    4.2 ps           5.44 ps          +2.4 to +15.2 ps   +7.8 ps
==========  ===============  ===============  =================  =============

σ is over the six samples with one degree of freedom taken, and the column
before is from the cells of commit 9b806d0 with the same seeds. The row's
worst is 15.2 ps (sample 4, 0.71 VDD), against 18.6 ps before.

The other pump rows stay met on the same runs:

==================  ======================  ===================
figure              tt, slow, fast          six seeds at slow
==================  ======================  ===================
mismatch_pct        0.02, 0.15, 0.11 %      -0.30 to +0.59 %
icp_min_ua          14.7, 11.9, 19.2 uA     11.0 uA at least
icp_max_ua          27.7, 21.8, 35.8 uA     22.5 uA at most
slope_pct           2.10, 2.42, 2.18 %      2.61 % at most
==================  ======================  ===================

The switching bench (``signoff sim signoff/birch_taps.toml pump_switching
--corner tt,slow,fast``, commit d49e6e1) gives a vbuf ripple of 2.91, 2.55 and
3.58 mV with a growth of 0.98, 0.92 and 0.96, and vrep 0.55, 0.53 and 0.52 mV
with a growth of 0.99, 0.97 and 0.99. With xCbuf at 0.49 pF the long switches
gave 6.37 mV at tt and 5.68 mV at slow, and at 0.87 pF still 5.11 mV at fast.
The larger xCbuf slows vbuf's following of VCTRL steps and ramps, which the
follow bench prints. It was not run on these cells.

The larger up gates cost about 9 uW. The PFD's supply draws 157.5 uA on
average against 150.3 uA before (+7.3 uA at 1.2 V), and the pump's supply is
unchanged. These are from an exploratory run of the pump bench's transient at
0.5 VDD at tt, with each supply's mean current over 12.5 to 44.5 ns, on the
cells of commits 2a807bd and d49e6e1 (schematic).

The loop bench, the PFD bench and the corners ss_cold and ff_hot_low were not
run on these cells.

Attempts
--------

The runs below are exploratory runs of the pump bench on copies of the cells
(schematic), at slow with nominal devices unless a corner is given.

================================================  ==============================  ==========================================
change from the cells of commit 9b806d0           nominal at 0.29, 0.33, 0.5,     note
                                                  0.71 VDD
================================================  ==============================  ==========================================
up pair and replica 9.6 um by 0.26 um             -14.8, -15.5, -1.3, +13.1 ps    σ 5.7, 5.3, 3.6, 4.6 ps, samples to ±22 ps
and every vbuf buffer device twice as wide        -14.4, -15.6, -2.2, +10.8 ps    not run with seeds
as the first, and half-size dummies               -27.2, -26.5, -2.5, +10.1 ps    dummies only load the drivers
as above, and the dn pair 4.8 um by 0.26 um       -17.7, -15.0, +11.1, +15.4 ps
up pair 19.2 um by 0.13 um                        -29.4, -28.6, -3.7, -0.5 ps
up pair 9.6 um by 0.26 um, up drivers 2.3 times   -8.9, -11.7, -6.8, +8.8 ps      1.6 times: -7.9, -10.1, -3.6, +8.6 ps
up pair 4.8 um by 0.52 um, up drivers 2.3 times   -14.2, -17.2, -19.5, -9.9 ps    σ 4.3, 4.2, 3.7, 5.5 ps, kept
up pair 3.2 um by 0.78 um                         -0.3, -2.9, -5.5, -6.4 ps       match -1.24 %, slope 5.7 % per 100 mV
up pair 2.4 um by 1.04 um, tt                     +6.3, +3.8, -1.3, -3.4 ps       match -3.1 %, slope 11.3 % per 100 mV
dn pair 2.4 um by 0.52 um, dn drivers 2.3 times   +56.5, +44.9, +12.5, +9.2 ps    tt, on the kept up pair
================================================  ==============================  ==========================================

The half-size dummies (source and drain both on vctrl or vbuf, gate on the
opposite phase) cannot cancel anything in the net charge. In a settled cycle
every node returns to its voltage, and so does the charge that a device holds,
so a dummy with both ends on vctrl is only a capacitor from up to vctrl that
loads the driver. The net charge comes from where the sources' current, and
the charge on sp and sn, goes at each change-over (vctrl or vbuf), so the
timing of the drivers sets it. On the kept up pair at tt the dummies moved
the four points by -1.3, -1.0, +2.5 and +3.8 ps, all through that load.

Trims
-----

The driver trims were measured one at a time at tt on the kept up pair, with
xMupbp at 0.75 um. Each moves the charge error at the four points by:

==========================  ===================================
trim                        0.29, 0.33, 0.5, 0.71 VDD
==========================  ===================================
xMupbp 1.08 to 0.6 um       +20.8, +21.4, +24.5, +27.5 ps (slow)
xMupp 1.61 to 1.1 um        -4.8, -4.8, -6.0, -8.6 ps
xMupn 1.56 to 1.1 um        +4.3, +4.3, +4.5, +8.1 ps
xMdnn 0.5 to 0.4 um         -2.2, -1.8, -1.9, -1.8 ps
xMdnbn 0.5 to 0.4 um        +2.0, +2.5, +2.9, +2.6 ps
xMdnbp 1.35 to 1.0 um       -6.6, -6.0, -4.8, -4.2 ps
==========================  ===================================

The up trims act most at 0.71 VDD, where the up switches are strongly on and
turn on and off further from the rail on the gate ramps. A slower up rise
(xMupp at 1.1 um) takes the bump at 0.71 VDD down, and xMdnbn at 0.35 um then
moves the whole window up by about 4.5 ps. The error keeps a U shape of about
9 ps over the window at each corner, highest at the two edges where one pair
runs in weak inversion, and these trims cannot take that out.

The spread at 0.71 VDD is now the largest, and the six samples there sit
+4.2 ps above the nominal on average. At 0.71 VDD the dn pair, still 0.13 um
long, runs in weak inversion, so it is the likely cause, but the spread was
not split by device group.

The same six seeds at tt give the table below. The column before is from
``signoff sim signoff/birch_taps.toml pump --corner tt --samples 6`` on the
cells of commit 2a807bd, and the column now from the tt part of ``signoff sim
signoff/birch_taps.toml pump --corner tt,fast``, which runs the six samples
too, on commit d49e6e1 (both schematic).

==========  ===============  ===============  =================
VCTRL       σ before         σ now            range now
==========  ===============  ===============  =================
0.29 VDD    8.58 ps          4.01 ps          -3.5 to +5.5 ps
0.33 VDD    8.00 ps          3.52 ps          -5.2 to +2.7 ps
0.5 VDD     3.03 ps          3.37 ps          -8.1 to +1.8 ps
0.71 VDD    4.43 ps          5.99 ps          -1.3 to +15.6 ps
==========  ===============  ===============  =================

Before, one sample read +24.8 ps at 0.29 VDD at tt, and now the worst is
+15.6 ps at 0.71 VDD. The fast part of the same run gives a σ of 4.29, 3.58,
2.58 and 4.40 ps at the four points, with the worst sample at +14.8 ps
(0.71 VDD). Its up/dn mismatch reaches +0.92 % in sample 2, where no row
looks, and the same sample reads +0.73 % at tt on both the old and the new
cells, so the switches do not set it.

Status
------

These switches and driver trims are landed again with a faster vbuf buffer (commit 1643e1c),
which brought the whole DLL back into agreement with the model (note "Whole DLL slower than
the model with the rebuilt pump"). The buffer's larger tails and short devices move the σ at
slow to 6.26, 5.87, 3.16 and 4.52 ps at the four points, and its present figures are in the
charge pump document.

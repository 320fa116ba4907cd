Duty cycle centred by the bias generator's P-to-N ratio, not landed
===================================================================

Every tap's duty cycle falls along the line, because a cell's output node
carries more load than its internal node and the P side of each inverter is
the weaker (see the notes on the duty cycle falling along the line and on its
random walk). On commit d487480 the duty_cycle row (45 to 55 % at tt, slow and
fast, 250 and 320 MHz, three samples) is missed, and even the nominal sits
0.04 points inside it. We tried to move the whole population up at its cause,
the ratio of the cells' P starve current to their N starve current. That
ratio is set in the bias generator by xnc, which feeds the P diode xpd from
vcn. A wider xnc raises every P starve current and leaves the N currents
alone. The pump's reference xpc copies vcp, so it was narrowed by the same
factor to keep ipump where it was.

Two ratios were tried, each on the schematic with the cells of commit d487480
and only xnc and xpc changed. Neither is committed.

========  ========  =========  ==================
xnc       xpc       P current  P diode to N diode
========  ========  =========  ==================
5.25 µm   0.8 µm    as before  0.625
5.6 µm    0.75 µm   +6.7 %     0.667
5.8 µm    0.725 µm  +10.5 %    0.690
========  ========  =========  ==================

Nominal devices
---------------

``signoff sim signoff/birch_taps.toml matrix --corner tt,slow,fast --samples
0 --at fref_mhz=250,320``, schematic. Each entry gives the least and the
largest duty over the 32 taps and the load code the bench found. The least
is always at tap 31 and the largest at tap 0.

======  ====  ===================  ===================  ===================
corner  MHz   xnc 5.25 µm          xnc 5.6 µm           xnc 5.8 µm
======  ====  ===================  ===================  ===================
tt      250   46.27 to 50.06, 3    48.07 to 50.33, 4    48.82 to 50.45, 4
tt      320   45.04 to 49.76, 1    47.50 to 50.16, 2    48.49 to 50.35, 2
slow    250   46.95 to 49.96, 2    48.25 to 50.17, 2    48.97 to 50.29, 2
slow    320   46.42 to 49.61, 0    47.78 to 49.94, 1    no value
fast    250   47.16 to 50.47, 6    48.56 to 50.75, 6    49.34 to 50.83, 7
fast    320   46.02 to 50.27, 3    48.17 to 50.64, 4    49.09 to 50.82, 4
======  ====  ===================  ===================  ===================

The fall along the line at tt and 320 MHz goes from 0.15 to 0.086 % a tap
with 6.7 % more P current, and tap 0 stays within 0.5 points of 50 %, so the
ratio does act on the cause. Extrapolated linearly, a flat line would take
about 15 % more P current at tt and fast and about 20 % at slow.

With 5.8 µm the bench stopped at slow and 320 MHz with "the line does not
shorten as VCTRL rises". The faster line puts code 0's lock point below vlow
(0.33 VDD), so the search moves to code 1 and steps VCTRL from 0.354 V to
0.609 V. The two readings that follow are still settling from that step
(3.270 and 3.177 ns read), and their line estimates (3.149 and 3.161 ns at
0.609 and 0.616 V) give a slope of the wrong sign.

Mismatch samples
----------------

``signoff sim signoff/birch_taps.toml matrix --corner tt,slow,fast --samples
3 --at fref_mhz=250,320``, schematic, xnc 5.6 µm. The fast corner was run as
its own command with ``--corner fast``.

======  ====  ===============  ===============  ===============
corner  MHz   sample 1         sample 2         sample 3
======  ====  ===============  ===============  ===============
tt      250   48.53 to 50.56   47.18 to 49.66   47.76 to 50.58
tt      320   48.13 to 50.43   46.54 to 49.52   46.95 to 50.42
slow    250   48.82 to 50.48   47.47 to 49.60   48.07 to 50.47
slow    320   48.40 to 50.32   47.09 to 49.41   no value
fast    250   49.00 to 50.95   47.55 to 50.03   48.10 to 50.97
fast    320   48.68 to 50.87   47.15 to 49.97   47.59 to 50.84
======  ====  ===============  ===============  ===============

Every value read lies within 46.54 to 50.97 %, against 43.96 % at worst on
commit e2a1ae4, whose matrix cells are those of d487480 (tt, 320 MHz, sample
2, from the note on the moved mismatch draws). Slow, 320 MHz, sample 3 gave no value, for the same reason as the
nominal run with 5.8 µm: code 1, a step from 0.376 V to 0.631 V, and
estimates of 3.1591 and 3.1595 ns at 0.631 and 0.643 V. The row therefore has
no value at one of its 18 points. With 5.8 µm only tt was run (47.48 % at
worst, 320 MHz, sample 2) before that run was stopped.

Other rows
----------

``signoff sim signoff/birch_taps.toml matrix --corner slow --samples 6 --at
fref_mhz=250`` (tap_spacing), schematic:

==========  ======  ======  ======  ======  ======  ======
xnc         1       2       3       4       5       6
==========  ======  ======  ======  ======  ======  ======
5.25 µm     9.85    15.95   11.45   20.98   14.48   11.83
5.6 µm      11.56   16.00   14.39   18.84   16.16   11.67
5.8 µm      11.41   16.03   14.51   18.56   16.27   11.63
==========  ======  ======  ======  ======  ======  ======

These are the worst spacing errors in ps, against ±18 ps. Sample 4 misses on
commit d487480 as it stands, with one tap about 20 ps late (the tenth and
eleventh spacings read +20.98 and −18.23 ps). The larger P currents take it
to 18.84 and 18.56 ps, still outside. This miss is another effect of the
draws that moved with the bias generator, which the note on those draws did
not cover.

``signoff sim signoff/birch_taps.toml range --corner slow,fast``, schematic,
both cells:

=============  ==========  ==========
row            5.25 µm     5.6 µm
=============  ==========  ==========
range_low      184.67 MHz  190.63 MHz
range_high     416.03 MHz  425.36 MHz
code_overlap   12.38 %     10.54 %
=============  ==========  ==========

All three are met, but the faster line takes most of the overlap's margin.

ipump was compared with a DC sweep of VCTRL from 0.3 to 0.9 V on the bias
generator and the pump, the pump off as in the bias bench (a hand-run
ngspice deck on the schematic, not committed, at tt, slow and fast). With
5.6 µm and 0.75 µm it rose by 0.08 to 0.72 %, most at fast, since vcp sits 9
to 13 mV lower. ``signoff sim signoff/birch_taps.toml bias --corner
tt,slow,fast`` gave bias_overshoot 3.33 % at fast (at most 5), as on commit
d487480.

Status
------

The duty_cycle row stays missed on commit d487480, with two recorded
attempts. More P current centres the duty cycle as expected, but neither
ratio can land. The tap_spacing row misses at slow with six samples at both
ratios run, and with the P current raised the slow corner at 320 MHz locks on
code 1 near 0.57 VDD, where the matrix bench's search failed once in three
samples at 5.6 µm and at the nominal at 5.8 µm.

A ratio that keeps the line's speed would leave the lock codes and
code_overlap where they are, which needs the N current lowered as the P current rises
(the N diode or the cells' N starves) and not only xnc. The single late tap
at slow needs its own look, starting from the tap buffer's and the cells'
input stages.

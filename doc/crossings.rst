Block benches at the crossing corners
=====================================

CI runs the benches at tt, slow and fast, and those corners move process,
supply, temperature and the passives together. The
specified range (1.2 V ±5 %, -40 to 125 °C) also allows corners that cross
them, and a block can stop working at one of those while the three CI corners
pass. So each block's shortest bench was run once, outside CI, at four
crossing corners. These are the corners of ``benches/crossings.toml``:

==============  =======  ======  =========  ==================
corner          process  VDD     temp       rppd and MIM
==============  =======  ======  =========  ==================
ss_cold         ss       1.14 V  -40 °C     typical
ff_hot_low      ff       1.14 V  125 °C     typical
ss_bcs          ss       1.14 V  125 °C     bcs
ff_wcs          ff       1.26 V  -40 °C     wcs
==============  =======  ======  =========  ==================

Note that every figure below comes from the cells before the linear bias generator, the
self-biased pump and the larger column cells. The crossing runs were not made again on the
present cells, and they stand open until ``make crossings`` is run on them.

All figures are from the schematic, with nominal devices (no mismatch
samples), on the cells of commit 7c9d6c4. Each bench ran at all four corners
in one call, from the project's root::

    signoff sim benches/crossings.toml phasegen -j 2 --out /work/runs/cross_phasegen
    signoff sim benches/crossings.toml pump -j 1 --out /work/runs/cross_pump
    signoff sim benches/crossings.toml pfd -j 1 --out /work/runs/cross_pfd
    signoff sim benches/crossings.toml vwin -j 1 --out /work/runs/cross_vwin
    signoff sim benches/crossings.toml refdet -j 1 --out /work/runs/cross_refdet
    signoff sim benches/crossings.toml refbuf -j 1 --out /work/runs/cross_refbuf
    signoff sim benches/crossings.toml div8 -j 1 --out /work/runs/cross_div8

The range bench ran later, in the one-transient form it has had since commit
7b950c2. The run started on that commit (ff_wcs on 472b857, which changes a
comment only)::

    signoff sim benches/crossings.toml range -j 3 --out /work/runs/range_cross

``make crossings`` runs the same benches and keeps what they print in
``build/crossings``.

How the figures are judged
--------------------------

A figure with a row in ``signoff/birch_taps.toml`` (phasegen and pump) is
held to that row. The other blocks are held to their budgets and plan figures
in the birch-taps architecture (sections Blocks and Control logic) and the
design review. The power budgets there are given for 250 MHz at the typical corner,
and we hold the crossings to them as well. Where the plan gives a level or a
duty without a tolerance, we count it met within 0.01 of VDD or one point of
duty.

Every bench ran to the end and every post script gave its figures at every
corner. Every figure met its limit except the power of two blocks. The PFD
draws three to four times its budget at every crossing, and vwin is 9 % over
its budget at ff_wcs. Their notes ("PFD power over its budget at the crossing
corners" and "vwin power over its budget at ff_wcs") give the causes. No cell
was changed.

Phase generator
---------------

The DNL is the range over the 64 codes.

==========  ==========================  ===================  ======
corner      phasegen.dnl_ps             nonmonotonic_steps   result
==========  ==========================  ===================  ======
limit       ±25 ps                      0
ss_cold     -17.29 to +17.94 ps         0                    met
ff_hot_low  -1.09 to +1.55 ps           0                    met
ss_bcs      -4.19 to +4.53 ps           0                    met
ff_wcs      -2.05 to +1.79 ps           0                    met
==========  ==========================  ===================  ======

At ss_cold every odd code lands about 16 ps early, so the DNL alternates
between -16 and +16 ps. This is the interpolator's midpoint error (see the
note "Odd phase codes did not land midway"), and on the slow process it is
four times larger cold than hot. Note that the rows are held with three
mismatch samples, which were not run at the crossings. The CI run gave -17.0
to +17.0 ps at slow with its samples, so ss_cold with mismatch may come close
to the limit.

Charge pump
-----------

The currents are the least and most of up and dn at 0.29, 0.5 and 0.71 of VDD,
the mismatch is the worst of the three points, and the slope is the steepest
at the window edges.

==========  ==============  ==============  ==============  ================  ====================  ======
corner      mismatch_pct    icp_min_ua      icp_max_ua      slope_pct         charge_error_ps       result
==========  ==============  ==============  ==============  ================  ====================  ======
limit       ±1 %            ≥ 10 uA         ≤ 40 uA         ≤ 5 % per 100 mV  ±20 ps
ss_cold     -0.041 %        18.12 uA        18.54 uA        1.69              -2.71 ps              met
ff_hot_low  +0.302 %        19.28 uA        20.03 uA        2.66              +10.16 ps             met
ss_bcs      -0.062 %        19.23 uA        19.81 uA        3.37              -6.30 ps              met
ff_wcs      -0.013 %        20.99 uA        21.89 uA        1.68              +3.81 ps              met
==========  ==============  ==============  ==============  ================  ====================  ======

ff_hot_low is the weakest corner. Its net charge with in-phase PFD inputs is
+0.20 fC a cycle, and the pump's leakage with both switches off is 11 to
13 nA there, which is about a quarter of that charge. With nominal devices
the charge error takes half of the static error limit. The ±20 ps row on
charge_error_ps is held at slow with six mismatch samples. In the CI run those
samples moved it by -12 to +16 ps from the nominal -4.1 ps. No samples were
run at ff_hot_low, so we do not know whether it holds there with mismatch.

Phase detector
--------------

The reset overlap is the mean of the last five up and dn overlaps with
in-phase inputs. The crossing fractions are the level, over VDD, where each
output meets its complement. up and upb must cross low and dn and dnb high,
so that one switch of each steering pair in the pump conducts through every
transition.

==========  =============  ===============  ======================  ==============  ==============  ============  ======
corner      overlap        first pulse      pulses, pump_en low     up_cross_frac   dn_cross_frac   power         result
==========  =============  ===============  ======================  ==============  ==============  ============  ======
limit       0.3 to 0.6 ns  dn               0                       < 0.5           > 0.5           ≤ 50 uW
ss_cold     0.515 ns       dn               0                       0.309           0.695           157.9 uW      power missed
ff_hot_low  0.408 ns       dn               0                       0.316           0.705           174.9 uW      power missed
ss_bcs      0.429 ns       dn               0                       0.331           0.697           157.6 uW      power missed
ff_wcs      0.434 ns       dn               0                       0.315           0.717           208.6 uW      power missed
==========  =============  ===============  ======================  ==============  ==============  ============  ======

The overlap spread over the run is under 3.1 ps at every corner. The power is
that of the PFD's own supply at 250 MHz, without the pump.

VCTRL window comparators
------------------------

The window is 0.29 to 0.71 of VDD, and the comparators' 3σ offset is 7 mV. A
trip must lie outside the window by more than that offset, so that the loop
never settles on a comparator threshold. The presets vmid and vlow are held to
0.50 and 0.33 of VDD (design review, R13). Levels are fractions of VDD, and
the power is taken with VCTRL at mid-supply.

==========  ===============  ===============  ==========  ==========  ==========  ===============
corner      under trip       over trip        vmid        vlow        power       result
==========  ===============  ===============  ==========  ==========  ==========  ===============
limit       < 0.29 - 7 mV    > 0.71 + 7 mV    0.50        0.33        ≤ 50 uW
ss_cold     0.2594           0.7410           0.5012      0.3304      43.5 uW     met
ff_hot_low  0.2595           0.7392           0.5010      0.3302      44.8 uW     met
ss_bcs      0.2599           0.7401           0.5011      0.3303      46.9 uW     met
ff_wcs      0.2593           0.7407           0.5011      0.3303      54.6 uW     power missed
==========  ===============  ===============  ==========  ==========  ==========  ===============

Missing-reference detector
--------------------------

Two units run, one from a 25 MHz clk_div that stops low and one from
31.25 MHz that stops high. The rise is from the first clk_div edge to ref_ok
high, and the fall from the last edge to ref_ok low, each from the slower of
the two units. ref_ok must rise before the second clk_div edge (32 ns), never
drop while clk_div runs, and fall 120 to 200 ns after the last edge, which is
the detector's design window. The hold node of the 25 MHz unit must stay above
half of VDD between edges, so that the output inverter holds ref_ok high. The
power is that of the 31.25 MHz unit.

==========  ===========  ============  ========================  ===============  ============  ==========  ======
corner      rise         fall          drops while running       low at start     hold min      power       result
==========  ===========  ============  ========================  ===============  ============  ==========  ======
limit       < 32 ns      120-200 ns    0                         low              > 0.5         ≤ 10 uW
ss_cold     0.7 ns       169.6 ns      0                         low              0.848         5.93 uW     met
ff_hot_low  0.4 ns       174.8 ns      0                         low              0.856         6.57 uW     met
ss_bcs      0.6 ns       142.2 ns      0                         low              0.824         6.23 uW     met
ff_wcs      0.3 ns       198.4 ns      0                         low              0.873         7.51 uW     met
==========  ===========  ============  ========================  ===============  ============  ==========  ======

At ff_wcs the fall lands 1.6 ns inside the window, because rppd and MIM are
both at wcs there and give the hold node its largest RC.

Reference buffer
----------------

The bench runs at 200, 250 and 320 MHz. The delay and the edges of ``clk``
(10 to 90 %) were the same within 0.1 ps at the three frequencies, and the
duty is the range of ``clk`` over them. The buffer must keep the
reference's 50 % duty, because every tap inherits its error. The plan gives no
figure for its delay or edges, so those are recorded only.

==========  ====================  =================  ================  ===================  ======
corner      delay, rise and fall  clk edges          clk duty          power at 250 MHz     result
==========  ====================  =================  ================  ===================  ======
limit                                                50 %              ≤ 150 uW
ss_cold     133.8 and 131.1 ps    72.4 and 70.1 ps   49.91 to 49.95 %  25.1 uW              met
ff_hot_low  97.3 and 92.4 ps      57.5 and 58.7 ps   49.84 to 49.90 %  25.8 uW              met
ss_bcs      137.4 and 133.8 ps    82.9 and 80.2 ps   49.88 to 49.93 %  25.1 uW              met
ff_wcs      82.5 and 79.4 ps      44.1 and 42.4 ps   49.90 to 49.94 %  31.2 uW              met
==========  ====================  =================  ================  ===================  ======

The deck prints its ``.meas`` lines once for each frequency, so the figures
were read from each corner's ngspice log.

Divide-by-8
-----------

The divider is held in reset for 20 ns and then clocked at 250 MHz through
refbuf. Its period must be exactly eight reference periods (32 ns), and
clk_div must stay low in reset (held to 0.01 of VDD). The first rise comes one
reference edge after the release, because the ripple counter's first edge
takes all three flops high.

==========  ==================  ============  ==========  =============  =============  ======
corner      clk_div in reset    first rise    period      duty           power          result
==========  ==================  ============  ==========  =============  =============  ======
limit       < 0.01 VDD                        32.000 ns   50 %           ≤ 50 uW
ss_cold     0.08 uV             22.15 ns      32.000 ns   49.87 %        20.5 uW        met
ff_hot_low  18 uV               21.75 ns      32.000 ns   49.96 %        22.8 uW        met
ss_bcs      0.70 uV             22.15 ns      32.000 ns   49.90 %        20.6 uW        met
ff_wcs      0.26 uV             21.62 ns      32.000 ns   49.95 %        26.4 uW        met
==========  ==================  ============  ==========  =============  =============  ======

The first rise is measured from t = 0, with the release at 20 ns and the
reference edge at 21 ns.

Delay line range
----------------

The rows are range_low (f_lo at most 200 MHz), range_high (f_hi at least
320 MHz) and code_overlap (at least 10 %). The figures are those of the
one-transient deck, and the column "before" gives what the earlier deck, which
ran every point from its own operating point, read at the same corner.

==========  ===============  ===============  ================  ======
corner      f_lo_mhz         f_hi_mhz         overlap_min_pct   result
            (before)         (before)         (before)
==========  ===============  ===============  ================  ======
ss_cold     81.61 (81.43)    353.39 (354.50)  114.05 (111.65)   met
ff_hot_low  176.85 (177.02)  483.22 (485.20)  36.35 (36.17)     met
ss_bcs      124.40 (124.50)  351.81 (352.45)  43.59 (43.76)     met
ff_wcs      140.33 (140.40)  584.03 (585.54)  103.85 (103.90)   met
==========  ===============  ===============  ================  ======

f_lo and f_hi moved by less than 0.5 %. The overlap grew most at ss_cold,
where the longest lines at 0.29 VDD, which set it, read longer in the running
line than on the fourth edge from rest (note "Range bench cost 10 CPU-minutes a
corner"). The four corners took 928 s of CPU together, in one call with three
runs at once.

The earlier deck's first run failed at ss_cold and ff_wcs, both at -40 °C. At
the bottom of the window the line there is 2.2 to 2.4 times as long as at the
top, and its retry, which grew the period 1.3 times on one more run, never
reached it, so no waveform was written for those points and the post script
failed. A lost edge now clocks the line from rest again with a period 1.6
times as long, up to three times (note "Range bench lost the bottom of the
window at -40 C"). ss_cold is the slowest corner of all: code 7 at 0.29 VDD is
12.3 ns.

Run times
---------

The runs shared the machine with other work, with up to three ngspice jobs of
these benches at once, and took 27 minutes from the first start to the last
end. CPU time is the user and system time of each call, ngspice and the post
scripts together.

=========  ============  ============
bench      wall          CPU
=========  ============  ============
phasegen   7 min 57 s    901 s
pump       2 min 52 s    166 s
pfd        13 min 52 s   815 s
vwin       11 s          8 s
refdet     3 min 44 s    176 s
refbuf     5 min 45 s    264 s
div8       9 min 8 s     465 s
sum        43 min 28 s   2,796 s
=========  ============  ============

Not run
-------

The matrix, pump_switching and loop benches are not in the crossing set and
were not run there.
No crossing run used mismatch samples, so the phasegen rows and
charge_error_ps, which CI holds with samples, are judged here on nominal
devices only. The PFD and vwin power misses are recorded and not fixed.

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

All figures are from the schematic, with nominal devices (no mismatch samples), on the
cells of commit 2fcb25f, which are those of the design today apart from comments. Each bench
ran at all four corners in one call, from the project's root, as ``make crossings`` runs it
(``signoff sim benches/crossings.toml BENCH -j 2``), and the closed loop ran at the two
crossings by ``make crossing-loop``. The phase generator, vwin, refdet, refbuf and div8
cells did not change since commit 7c9d6c4, and their runs gave the same figures as there
to the last digit printed. Both targets keep what the benches print in ``build/crossings``.

The pump, PFD, bias and closed-loop runs were made again on the landed pump of commit
1643e1c (folded-cascode vbuf with full-reference tails, 0.52 µm up switches), with
``signoff sim benches/crossings.toml pump``, ``pfd``, ``bias`` and ``loop --corner
ss_cold,ff_hot_low``. Its PFD is that of commit d49e6e1, and the PFD runs gave the same
figures as there to the last digit printed. The other cells differ from commit 2fcb25f
in comments only.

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
corner. Three figures miss at a crossing: the pump's up/down mismatch at
ff_hot_low (1.26 % against ±1 %), and the power of the PFD at every crossing and
of vwin at ff_wcs. The bias generator's vf and the pump's vbuf also stay off
their aims of 2 mV and 1 mV at some crossings. They are listed under Misses at
the end. No cell was changed for them.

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
at the window edges. The charge error is the in-phase net charge a cycle over
the current at 0.29, 0.33, 0.5 and 0.71 VDD, and the row takes the worst of
the four.

==========  ==============  ==============  ==============  ================  =============================  ======
corner      mismatch_pct    icp_min_ua      icp_max_ua      slope_pct         charge_error_ps at the four    result
==========  ==============  ==============  ==============  ================  =============================  ======
limit       ±1 %            ≥ 10 uA         ≤ 40 uA         ≤ 5 % per 100 mV  ±20 ps
ss_cold     -0.097 %        11.91 uA        23.53 uA        2.56              -4.9, -8.8, -12.8, +2.1 ps     met
ff_hot_low  +1.256 %        16.88 uA        27.97 uA        4.87              +5.6, +3.8, +1.1, +3.3 ps      mismatch missed
ss_bcs      +0.250 %        13.76 uA        25.25 uA        3.14              -7.4, -9.4, -10.4, -4.7 ps     met
ff_wcs      +0.160 %        16.53 uA        30.50 uA        2.29              +7.1, +4.5, +1.7, +4.8 ps      met
==========  ==============  ==============  ==============  ================  =============================  ======

vbuf − VCTRL at the four points is +0.81, +0.36, −0.59 and −1.95 mV at ss_cold,
−0.32, −0.92, −2.33 and −2.89 mV at ff_hot_low, +0.38, −0.03, −1.38 and −3.35 mV
at ss_bcs, and −0.18, −0.47, −1.26 and −1.98 mV at ff_wcs. It holds the 1 mV aim
at 0.29 and 0.33 VDD, where the loop locks at slow, and drifts negative towards the
top of the window, as it does at the CI corners. ff_hot_low is the weakest corner,
as it was on the earlier cells. Hot, at low supply and on the fast process, the
pump's leakage with both switches off is about 14 nA, the source's slope at 0.71
VDD is near the 5 % knee, and the up/down mismatch with the reference at the top
of the window reads 1.26 %. The faster buffer took the charge error there from
+19.0 ps to +5.6 ps at worst. No mismatch samples were run at the crossings.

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
ss_cold     0.483 ns       dn               0                       0.197           0.728           164.9 uW      power missed
ff_hot_low  0.373 ns       dn               0                       0.178           0.700           183.9 uW      power missed
ss_bcs      0.383 ns       dn               0                       0.200           0.692           165.5 uW      power missed
ff_wcs      0.412 ns       dn               0                       0.203           0.712           218.6 uW      power missed
==========  =============  ===============  ======================  ==============  ==============  ============  ======

The overlap spread over the run is under 3.1 ps at every corner. The PFD's drivers are
wider than on the cells before commit d49e6e1, which trim the pump's pulse ends, and draw 5 to 10 uW more. The power is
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
320 MHz) and code_overlap (at least 10 %). The cells carry the estimated wiring
on every column node.

==========  ===========  ===========  ===============  ======
corner      f_lo_mhz     f_hi_mhz     overlap_min_pct  result
==========  ===========  ===========  ===============  ======
ss_cold     112.87       434.51       22.90            met
ff_hot_low  162.62       555.98       12.33            met
ss_bcs      135.84       448.76       12.75            met
ff_wcs      143.97       598.80       25.66            met
==========  ===========  ===========  ===============  ======

Bias generator
--------------

The bias bench steps VCTRL by 30 mV up and down about 0.3 and 0.7 VDD through
1 kΩ into the loop capacitor, with the matrix's starve gates on vcn and vcp.
The figures are the worst over the eight steps: the overshoot of vcn, vcp and
ipump, vf − VCTRL once settled, and the time to settle within 1 % of the step.
The design review aims at 5 % and 2 mV.

==========  =============  ===============  ==========  ===================
corner      overshoot      vf − VCTRL       settling    result
==========  =============  ===============  ==========  ===================
ss_cold     2.89 %         4.7 mV           17.6 ns     vf missed
ff_hot_low  2.92 %         83.9 mV          30.6 ns     vf missed
ss_bcs      2.31 %         12.8 mV          27.0 ns     vf missed
ff_wcs      4.61 %         28.4 mV          26.2 ns     vf missed
==========  =============  ===============  ==========  ===================

vf sits above VCTRL at the bottom of the window, where the amplifier's PMOS
half loses its gain (note "Bias amplifier lost regulation at the bottom of the
window"). The cell that fixes it is not landed (note "Rows with mismatch samples
moved when the bias generator grew").

Closed loop
-----------

The loop bench at 250 MHz, as in CI: the settling run on a behavioural line
fitted to the corner's transistor line, then the whole DLL on transistors twice
from its lock, and the model against them.

==========  ====  ==============  ==============  ======================  ===========  ==========  ============  ======
corner      code  locked cycles   static error    seed estimate           power        τ tr/model  model error   result
==========  ====  ==============  ==============  ======================  ===========  ==========  ============  ======
limit             ≥ 20            ±20 ps                                               ≤ 20 %
ss_cold     2     118 of 127      +13.75 ps       +6.8 to +14.8 ps        3.99 mW      14.4/14.8   2.91 %        met
ff_hot_low  4     109 of 123      -8.56 ps        -14.1 to -7.1 ps        5.19 mW      14.3/14.0   1.85 %        met
==========  ====  ==============  ==============  ======================  ===========  ==========  ============  ======

The settled slopes were +0.0021 and +0.0026 ps a cycle. Both runs show the first
pump pulse as dn and a correction of the right sign. With the faster vbuf buffer
the whole DLL settles as the model says at both crossings (31.7 % at ff_hot_low
on the buffer of commit d49e6e1, note "Whole DLL slower than the model with the
rebuilt pump"). The static error at ss_cold lies outside the ±10 ps aimed at and
inside the ±20 ps limit, and its worst pump seed gives an estimate of +14.8 ps.

Run times
---------

The runs shared the machine with other work. Wall time of each call, from its
run folders' files, on commit 2fcb25f unless named:

=========  ============
bench      wall
=========  ============
phasegen   4 min 51 s
pump       5 min 50 s (commit 1643e1c)
pfd        6 min 54 s (commit 1643e1c)
vwin       4 s
refdet     1 min 12 s
refbuf     1 min 31 s
div8       2 min 44 s
bias       7 min 40 s (commit 1643e1c, one run at a time)
range      7 min 56 s
loop       17.9 and 17.6 min, two at once (commit 1643e1c)
=========  ============

Not run
-------

The matrix, pump_switching and pump_follow benches are not in the crossing set
and were not run there. No crossing run used mismatch samples, so the phasegen
rows and the pump's charge error, which CI holds with samples, are judged here
on nominal devices only.

Misses
------

=============================  ==========  ===========================================================
figure                         corner      state
=============================  ==========  ===========================================================
pump.mismatch_pct              ff_hot_low  1.26 % against ±1 %, not fixed
pump vbuf − VCTRL (aim 1 mV)   all four    up to −1.95, −2.89, −3.35 and −1.98 mV at 0.71 VDD, not fixed
PFD power                      all four    165 to 219 uW against its 50 uW budget, not fixed
vwin power                     ff_wcs      54.6 uW against 50 uW, not fixed
bias vf − VCTRL (aim 2 mV)     all four    4.7 to 83.9 mV, not fixed (R35)
=============================  ==========  ===========================================================

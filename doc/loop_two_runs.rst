The loop bench in two runs
==========================

Settling the whole DLL on transistors from a T/16 start took 36 to 41
CPU-minutes a corner, so the loop bench (``benches/loop.py``) uses the
specification's two-run form. The settling run replaces the delay line, from
ref_in through refbuf, bias, matrix and tap buffers to the taps, by a
behavioural line fitted to open-loop transistor runs at the same corner. The
PFD, pump, bias generator, loop capacitor and window comparators stay
transistors, so they set the settling run's static error as they do in the DLL.
The transistor runs then run the whole DLL deck for ten reference cycles or a
few more, started at the settling run's lock point, to show the right count and a
correction of the right sign, and to give the time constant that the model is
held to.

Other references
----------------

The bench runs at 250 MHz, which is what CI runs, unless ``BIRCH_FREF_MHZ``
names another reference in the window from 200 to 320 MHz. Every time in the
decks follows that period, so the same bench can be run by hand at either end
of the window, for example::

    BIRCH_FREF_MHZ=320 signoff sim signoff/birch_taps.toml loop --corner slow

A value that is not a number of MHz, or lies outside the window, fails the
bench. The model bench takes its lock point and jitter estimate at the same
reference. ``make agreement`` runs the bench at both ends of the window at
every corner (doc/model.rst). At slow and 320 MHz the bench gives every figure
but fails its count check, because run b's first comparison lies just outside
T/128 (doc/failures/loop-step-start-320-slow.rst).

Open-loop line runs
-------------------

Each open-loop run is the reference path, bias and matrix on transistors, with
VCTRL forced and every tap loaded as in the DLL (the ADC driver, and the mux,
sampler and PFD inputs as one input stage of a kit buf_1, three times as wide,
with 7.5 fF for the second stages). The reference rests high and clocks the line for three periods
before an edge is counted, and tap 32 is paired with tap 0 by following the
first counted launch edge through taps 8, 16 and 24.

The code is chosen by the search rule of the control logic: bit by bit, the
largest code whose line is still shorter than T at 0.5 VDD, and one code up if
that code is still short at 0.33 VDD. A search run stops 2 periods after the
counted reference edge, and a line that has not reached tap 32 by then counts
as long. Every point is run once, and the search's run at 0.5 VDD of the chosen
code is also the fit's, so a corner takes five line runs at 250 MHz.

A fit point must have a length. When one has not reached tap 32 by the end of
its run, we run it again on a span 1.6 times as long, twice at most, as the
range bench does, and the bench fails if the line is still longer than it
shows.

The fit
-------

The behavioural line takes 1/D as a parabola in VCTRL through three points of
the chosen code: vlow, vmid, and the point where a straight line in 1/D
through those two reaches T. The third point matters, because 1/D is curved.
At tt the straight line put T at 0.495 V, where the transistor line is
3.986 ns, 14 ps short. The fit also gives the start point (tap 32 T/64 early),
the tap-0 delay after the reference edge and the tap edge's 20 to 80 % time.

The table is from the loop bench on commit 1dcea31 (``signoff sim
signoff/birch_taps.toml loop --corner C``, schematic, 250 MHz).

.. list-table:: Fits of the loop bench's runs (line in ns at VCTRL in V)
   :header-rows: 1

   * - corner
     - code
     - vlow point
     - vmid point
     - lock estimate
     - start (V)
     - gain at start (ns/V)
     - tap 0 after the reference (ns)
     - tap edge, 20 to 80 % (ps)
   * - tt
     - 3
     - 4.4126 at 0.396
     - 3.6377 at 0.600
     - 3.9858 at 0.495
     - 0.5078
     - −3.64
     - 2.559
     - 115
   * - slow
     - 1
     - 4.0190 at 0.376
     - 3.4128 at 0.570
     - 3.9972 at 0.381
     - 0.3960
     - −3.97
     - 2.580
     - 157
   * - fast
     - 6
     - 4.7208 at 0.416
     - 3.8450 at 0.630
     - 3.9952 at 0.585
     - 0.6020
     - −3.40
     - 2.558
     - 86

Behavioural line
----------------

The line is eight ramp cells of D/8 each, and tap 0 comes after four fixed
cells that make up its delay after the reference edge. Taps 8, 16, 24 and 32
are every second cell's output, so the edges are traced as in the transistor
runs. A cell's ramp charges from the moment its input passes mid-supply at a
rate set by the fitted D at the present VCTRL, and the cell switches when the
ramp reaches mid-supply, so the line follows VCTRL while an edge is in flight.
Each traced tap is driven through 100 Ω with the measured edge time.

Before each settling run the bench runs this line alone at the start and lock
VCTRL and fails if it is more than 1 ps off the fit (``fit_check_ps``). Where
the taps' edges are slow, as at slow (157 ps), the ramp cells run about 0.03 %
long, so a line more than 1 ps off has its rate trimmed once by the mean ratio
(``fit_trim``) and is checked again. Note that the behavioural line has none of the bias
generator's lag, which made the whole DLL's fitted beta higher than its
open-loop beta.

Settling run
------------

Taps 0 and 32 of the behavioural line drive the transistor PFD with the loads
they have in the DLL (mux and sampler inputs, the ADC driver and 30 fF of
route). The pump, loop capacitor, window comparators and the bias generator,
with the starve gates on its outputs (0.95 pF on vcn and 2.6 pF on vcp), load
VCTRL, and the bias generator sets the pump's reference as it does in the DLL.
The run starts with the chosen code's fitted line, VCTRL at the start point,
three periods with pump_en low, and pump_en rising half a period before the
first counted tap-0 edge.

The start point has tap 32 early by T/64 (62.5 ps at 250 MHz), twice the lock
tolerance of T/128, so the loop must still pull in to lock, and ``locked_cycles``
counts the trailing cycles within T/128 after it has. The earlier start of T/16
spent about 27 more cycles at slow on the same decay (the settling run of
``signoff sim signoff/birch_taps.toml loop --corner slow`` on commit 8582b0b,
read again cycle by cycle).

The run's length is planned on the model's slowest pole at the lock point
(``beta_model``, one minus that pole), which the bench has before the settling
run because it measures the blocks first. We take the decay by that beta from
the start error and run until a straight line through its last 20 cycles has
half of the 0.02 ps a cycle that the static error waits for, plus those 20
cycles (40 to 240 cycles). The bias lag makes the loop faster than the
open-loop beta says (0.058 against 0.049 at slow), and the open-loop beta had
planned 162 cycles at slow in that run, where the slope was met after 118. The settling
run is still slower than that pole at fast (a fitted τ of 9.56 cycles against 8.34), so the
first run is planned a tenth longer than the pole asks. A quarter longer had ended
0.0023 to 0.0036 ps a cycle at the three corners, six to nine times under the limit. The run
is taken with trap and at most 10 ps a step. The bench then fits a straight line to the
20 averaged errors and prints its slope (``static_error_slope_ps_per_cycle``).
A run whose slope is above 0.02 ps a cycle is run again 1.6 times as long,
twice at most, and the bench fails if it is still above.

The pump's charge a cycle comes from the edges of the PFD's pulses, and the
time step must resolve them. With 20 ps steps the PFD and pump alone moved a
charge off by up to 150 aC a cycle (8 ps of phase error) and not monotonic in
the phase error; with 7 ps steps they are within 0.04 fC in ten cycles of a
1 ps run, with the slope within 1 %. Every closed-loop run therefore holds a
step limit (doc/failures/loop-step-free-static-error.rst). On the landed pump
the settling run at 10 ps gave the static error of a 7 ps run within 0.15 ps
and its time constant within 0.9 % at tt, slow and fast, so the settling and
in-phase runs take at most 10 ps a step. The transistor runs keep 7 ps, because
at fast their time constant at 10 ps was 3.2 % from that of a 3.5 ps run,
against 0.7 % at 7 ps (doc/failures/loop-bench-cost.rst).

Transistor runs
---------------

The whole DLL deck runs twice from the settling run's lock, with VCTRL shifted
by the fitted gain so that tap 32 starts early by T/1024 in run a and by 3T/1024
in run b (3.9 and 11.7 ps at 250 MHz), whatever the static error. Tap 32 must
start early, because the line must be shorter than T when the PFD is armed,
which the arm flop expects (doc/failures/loop-step-late-tap32.rst), and 3T/1024
leaves room inside the lock tolerance of T/128 for the launches out of rest,
which move the first error by 15 ps at slow. The pump's internal nodes (the
replica and buffer amplifiers, the source and sink gates, ``PUMP_STATE``) start where the
settling run left them, because from their DC point they take of order 100 ns
to settle to switching, each moved by its own DC slope against VCTRL times the
run's VCTRL offset (``pump_state_slopes``, two operating points of the idle
pump 10 mV apart), so that the replica and buffer start where they would sit at
that VCTRL. The runs rest with pump_en low for at least 12 ns before the first
counted cycle, three periods at 250 MHz and below and four above, and the
arming follows the settling run's. The launches out of rest settle in time
rather than in cycles: after three periods the common start error at tt was
−4.1, −9.3 and −16.6 ps at 200, 250 and 320 MHz, and at slow and 320 MHz run b
began just outside T/128 (doc/failures/loop-step-start-320-slow.rst). Both runs end 0.3 periods after the last counted tap-0 edge, so
that VCTRL can be read a quarter period after the last comparison. The two runs
run at the same time, one ngspice each, and the seven in-phase pump runs below
run one after the other beside them in a third.

Both runs compare ten cycles, or more where the loop is slow. The bench runs
the model's answer to the same two starts first (below), finds the first cycle
at which its difference is at or below 80 % of its largest value, where the
fit starts, and runs five cycles past it (``step_cycles``, at most 40). The
transistors get there a cycle after the model at slow, so they keep four
cycles to fit. At 250 MHz that gives 10 cycles at tt and fast and 11 at slow.
At slow and 320 MHz ten cycles had left the transistors one cycle below 80 %,
and the bench had failed.

The step is the difference of the two runs, e_a[n] − e_b[n]: a step of T/512
(7.8 ps at 250 MHz) that decays towards zero, since both runs end at the same
lock. The static error, the launches out of rest and the settling of the pump's
own nodes are common to both runs and cancel, to first order. A single run had
to fit its own static error freely from a run too short to settle, and a step of
the reference's period ends the two runs at different VCTRLs, where the static
error differs (doc/failures/loop-step-free-static-error.rst). Because the
difference has a known end, a few cycles below 80 % are enough to fit its time
constant, where the runs had gone on to 18 to 40 cycles, until less than 15 %
of the step was left.

The runs show the right count when every launch edge of both reaches tap 32
within T/128 of one period after its tap-0 edge, and meets the next tap-0 edge
within T/128 at the PFD. They show the right sign when VCTRL of run a has risen
against run b's over the runs (tap 32 of run a starts the later, so its line is
the longer), and the difference of the last three cycles has moved from its
start towards zero. The bench exits non-zero if either fails.

Model agreement
---------------

Before the settling run the bench measures what the model needs at the
corner with the cheap block benches of the characterisation (pump currents over
the window, window levels, the PFD's reset overlap, the preset time constant
and the bias lag with the line at rest) and takes the line from its own
open-loop runs, which hold the chosen code at vlow, vmid and the lock point.
The model then runs the same two starts from its own lock point, whose static
error is a fraction of a picosecond, so that tap 32 starts early by T/1024 and
3T/1024 as in the transistor runs, and takes their difference
(``model_difference`` in ``benches/loop.py``).

``model_error_pct`` is 100 |τ_model/τ_transistor − 1|. Each τ is fitted to
ln|d[n]| of the difference d over the cycles that the transistor runs compare,
from the first cycle at or below 80 % of its largest value to the last one
before it falls under 10 % (at 250 MHz it never does that soon), so neither rests on a fitted
static error and both see the same part of the decay. The bias lag makes the
first cycles after the step slower than the tail, so a fit over a longer model
run would not compare like with like. The bench also prints the model's τ over
its whole decay to 10 % (``model_tau_whole_cycles``).

Which run gives which figure
----------------------------

.. list-table::
   :header-rows: 1

   * - run
     - figures
   * - open loop
     - ``code``, ``line_c*_*mv_ns``, ``fit_point_*_ns``, ``fit_rate_v*``,
       ``vctrl_start_v``, ``line_gain_ns_per_v``, ``tap0_phase_ns``,
       ``tap_rise_ps``, ``fit_check_ps``, ``beta_open``, ``bandwidth_open_mhz``
   * - model, before the settling run
     - ``beta_model``
   * - settling
     - ``locked_cycles``, ``static_error_ps``, ``static_error_slope_ps_per_cycle``,
       ``first_pulse_dn``, ``start_error_ps``, ``cycles``, ``vctrl_lock_v``,
       ``settling_tau_cycles``, ``beta_fit``, ``bandwidth_fit_mhz``
   * - settling and pump alone (estimate)
     - ``inphase_icp_ua``, ``inphase_nominal_fc``, ``inphase_seed*_fc``,
       ``static_error_seed*_est_ps``, ``static_error_seed_est_min_ps``,
       ``static_error_seed_est_max_ps``, ``static_error_seed_est_spread_ps``
   * - transistor
     - ``power_mw``, ``up_pulse_ns``, ``dn_pulse_ns``, ``reset_overlap_ns``,
       ``pump_up_ua``, ``pump_dn_ua``, ``pump_mismatch_pct`` (run a, at its
       mean VCTRL), and every ``tr_*`` figure (``tr_a_*`` and ``tr_b_*`` of
       each run, the rest of both)
   * - model
     - ``model_vctrl_lock_v``, ``model_step_ps``, ``model_tau_cycles``,
       ``model_tau_whole_cycles``, ``model_error_pct`` (against ``tr_tau_cycles``)

The bench prints a comment line naming the run above each group.
``locked_cycles`` must come from the settling run, since the rows ask for the
loop to reach lock from a phase error and the transistor runs start in lock.
``power_mw`` comes from transistor run a, over its last eight cycles, because
only the transistor runs have every block.

Static error
------------

``static_error_ps`` is the settling run's mean error over its last 20 cycles,
read once those cycles move by less than 0.02 ps a cycle. In the schematic the
static error is set by the pump's up and down mismatch over the reset overlap,
the PFD's own asymmetry and the charge the pump switches inject, and all of
these are transistors in the settling run. Only that run settles from a
start outside lock.

The transistor runs give their own static error, ``tr_static_error_ps``: the
part of both runs that their offsets don't explain, e_a − o_a (e_a − e_b)/(o_a − o_b)
for offsets o_a and o_b, averaged over the last three cycles. The bench prints
the slope of that part over the last five cycles beside it, because ten or
eleven cycles from the start do not settle, and compares it with ``static_error_ps`` within
5 ps (a quarter of the ±20 ps limit), printing ``tr_static_error_agrees``. The
settling run's taps 0 and 32 are ideal drivers with the measured edge time,
where the whole DLL has its tap buffers and the ph0 and ph32 paths, so the
settling run does not see their asymmetry (R25 in the review table).

The pump's seed spread at the lock point
----------------------------------------

The static_error row is judged on the nominal devices. Random mismatch in the
PFD and the pump's steering moves the charge the pump leaves a cycle with tap 32
on time, and the loop then settles where an error cancels it. The bench runs
the pump bench's in-phase charge at the settled lock VCTRL: both PFD inputs from
one source through 200 Ω with 80 ps edges, the pump, its bias generator with
its input at that VCTRL, the loop capacitor, and VCTRL held by a source through
an ammeter, read over the fourth and fifth cycles. It runs it once on the
nominal devices and once with each of the six mismatch seeds of the pump
bench's samples, and prints for each seed

   static_error_seed_est = static_error − (Q_seed − Q_nominal)/I_cp,

with I_cp the mean of the up and dn currents at that VCTRL
(``inphase_icp_ua``), and the least, the greatest and the spread of the six.
These are estimates from two runs, not a settled loop with mismatch.

signoff draws a sample by swapping the kit's sections for their ``_mismatch``
twins (MOS, resistors, capacitors and HBT, not the diodes) and setting
``.option seed=N`` for sample N, and ngspice draws each device's mismatch as it
instantiates it. The in-phase deck (``inphase_pump_netlist`` in
``benches/deck.py``) therefore places the pump bench's static part, idle, ahead
of its switched part, with every instance in the pump bench's order, and a test
holds that order to ``benches/pump.sp``. Run once at 0.5 VDD with the pump
bench's 20 ps step at slow, the deck gave the pump bench's charges to the last
digit (−0.0888, −0.2422, 0.3080 and 0.2350 fC nominal and for seeds 1, 2 and 6,
against ``signoff sim signoff/birch_taps.toml pump --corner slow --samples 6``
on commit 8582b0b). In the bench the in-phase runs take at most 10 ps a step, as
the settling run does. At slow the seven charges were within 0.002 fC of those of 7 ps
steps (the loop bench at slow on commit 983654c against the CI run of c412636).

Cost
----

The bench prints the CPU time of every ngspice run (``cpu_*_s``) and their sum
(``cpu_total_s``). The table is from the runs of the results below, on a
machine shared with other simulations.

.. list-table:: CPU seconds of each ngspice run, 250 MHz, commit 1dcea31
   :header-rows: 1

   * - run
     - tt
     - slow
     - fast
   * - five open-loop line runs
     - 83
     - 69
     - 123
   * - block benches for the model (pump window, loop capacitor, VCTRL node, PFD, presets, rest lag) and the behavioural line alone
     - 28
     - 32
     - 33
   * - settling run (cycles)
     - 212 (80)
     - 266 (108)
     - 156 (59)
   * - pump alone in phase, nominal and six seeds, and the pump's operating points
     - 98
     - 112
     - 94
   * - transistor run a (cycles compared)
     - 382 (10)
     - 428 (11)
     - 425 (10)
   * - transistor run b
     - 390
     - 429
     - 439
   * - every run (``cpu_total_s``)
     - 1193
     - 1336
     - 1271
   * - wall time of the bench (min)
     - 12.9
     - 14.4
     - 13.5
   * - CPU time of the bench with signoff's own (min)
     - 19.9
     - 22.3
     - 21.2

Each transistor run simulates 14 or 15 periods of the whole DLL, three with
pump_en low and ten or eleven compared, at 27 to 31 CPU-seconds a period, and
that is two thirds of the bench. The same runs before took 18 to 40 cycles
each, and the settling run 91 to 162 cycles. The line runs' times show how much
the shared machine's load moves these figures: the same five runs took 69 s at
slow and 123 s at fast. Costed at what a period took in the CI run of the bench
before (about 26 CPU-seconds of the whole DLL and 2.4 of the settling run, from
its totals), the new lengths come to about 18 CPU-minutes a corner and 56 for
the three, against 101 on commit 79b8d84.

Results
-------

Every figure is from the schematic, and the model's from the phase-domain
model, from the loop bench on commit 1dcea31 (``signoff sim
signoff/birch_taps.toml loop --corner C`` at tt, slow and fast, 250 MHz). The
lock_typical, lock_corners, static_error, power and model_agreement rows were
met at every corner, and power_stretch at tt. The figures before are those of
commit 79b8d84, from the same command.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - code
     - 3
     - 1
     - 6
   * - locked_cycles of cycles (settling), before
     - 93 of 120
     - 113 of 162
     - 72 of 91
   * - locked_cycles of cycles (settling)
     - 70 of 80
     - 87 of 108
     - 52 of 59
   * - static_error_ps, static_error_slope_ps_per_cycle (settling), before
     - −6.68, 0.0018
     - −17.81, 0.0015
     - −5.84, 0.0019
   * - static_error_ps, static_error_slope_ps_per_cycle (settling)
     - −6.78, 0.0103
     - −17.90, 0.0070
     - −5.97, 0.0160
   * - static_error_seed_est_min_ps, static_error_seed_est_max_ps (estimate)
     - −23.73, 5.07
     - −39.36, −5.49
     - −18.55, 4.23
   * - beta_model, beta_fit, bandwidth_fit_mhz
     - 0.090, 0.086, 3.4
     - 0.060, 0.059, 2.4
     - 0.137, 0.122, 4.8
   * - tr_cycles, tr_count_ok, tr_correction_ok
     - 10, 1, 1
     - 11, 1, 1
     - 10, 1, 1
   * - tr_a_start_error_ps, tr_b_start_error_ps
     - −15.36, −23.12
     - −21.22, −28.78
     - −12.25, −20.02
   * - tr_static_error_ps, tr_common_end_slope_ps_per_cycle
     - −11.19, 0.288
     - −23.72, 0.073
     - −8.21, 0.454
   * - tap0_share, bias_lag_ns, vctrl_capacitance_pf (model parameters)
     - 0.607, 3.14, 0.894
     - 0.588, 4.40, 0.973
     - 0.623, 2.56, 0.815
   * - tr_tau_cycles, model_tau_cycles, before
     - 9.33, 10.66
     - 14.94, 16.66
     - 6.30, 6.81
   * - tr_tau_cycles, model_tau_cycles (the cycles compared)
     - 9.97, 10.77
     - 16.32, 16.74
     - 6.78, 6.86
   * - model_error_pct, before
     - 14.25
     - 11.51
     - 8.11
   * - model_error_pct
     - 7.98
     - 2.56
     - 1.25
   * - power_mw (transistor), before
     - 4.82
     - 3.58
     - 6.59
   * - power_mw (transistor)
     - 4.84
     - 3.60
     - 6.59
   * - reset_overlap_ns, pump_mismatch_pct (transistor)
     - 0.430, 0.010
     - 0.546, 0.046
     - 0.341, 0.014

The static error and the power moved by 0.2 ps and 0.02 mW at most. The model
now agrees within 1.3 to 8 %, where it agreed within 8 to 14 %, because both
time constants are fitted over the same cycles. The model's own τ hardly
depends on the window (``model_tau_whole_cycles`` 10.66, 16.66 and 6.81), while
the transistors' read 0.5 to 1.4 cycles longer over ten or eleven cycles than
over the earlier 18 to 40. The transistor runs' own static error is read from
runs whose common part still moves by 0.07 to 0.45 ps a cycle at their end, so
it is not a settled figure. At slow it lies 5.8 ps beyond the settling run's,
outside the 5 ps that ``tr_static_error_agrees`` asks for (it was 3.2 ps from
runs of 40 cycles) and outside ±20 ps (R25). Run b at slow starts 2.5 ps inside
the T/128 tolerance.

The seed estimates put four of the six seeds past −20 ps at slow and one at tt.
The pump's in-phase charge at the slow lock point moves by up to 0.28 fC a
cycle with the seeds, 21 ps over its 13 µA, on top of a nominal static error of
−17.9 ps (doc/failures/loop-static-error-seeds.rst).

On the landed pump
------------------

The pump with the faster vbuf buffer (commit 1643e1c) was run by the clean-clone
CI run named in the README (``signoff run signoff/birch_taps.toml``, schematic,
250 MHz). Every loop row was met at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - code, settling cycles, locked_cycles
     - 3, 113, 103
     - 1, 150, 136
     - 6, 84, 76
   * - static_error_ps, settled slope (ps a cycle)
     - +2.04, +0.0025
     - +0.28, +0.0023
     - −3.53, +0.0036
   * - static_error_seed_est_min_ps, static_error_seed_est_max_ps (estimate)
     - −3.55, +5.35
     - −8.14, +7.49
     - −8.50, −2.02
   * - tr_cycles, tr_a_start_error_ps, tr_b_start_error_ps
     - 10, −15.14, −22.88
     - 12, −21.67, −29.15
     - 10, −11.06, −18.84
   * - tr_static_error_ps, tr_common_end_slope_ps_per_cycle
     - −1.97, 0.224
     - −5.53, 0.092
     - −5.03, 0.243
   * - tr_tau_cycles, model_tau_cycles, model_error_pct
     - 11.87, 12.63, 6.41
     - 18.58, 19.32, 3.94
     - 8.36, 8.34, 0.17
   * - power_mw (transistor)
     - 4.91
     - 3.64
     - 6.69
   * - CPU seconds: settling run, transistor runs a and b, whole bench
     - 354, 492, 489, 1628
     - 471, 542, 533, 1799
     - 262, 510, 509, 1584

The seed estimates now lie within ±8.5 ps at every corner, where the earlier
pump reached −39.4 ps at slow. At slow the transistor runs' own static error
lies 5.8 ps from the settling run's, just outside the 5 ps that
``tr_static_error_agrees`` asks for, as on the earlier pump. The bench costs
more than on the earlier pump, 1,584 to 1,799 CPU-seconds a corner against 1,314
to 1,399, because the settling run is planned a quarter longer for the buffer's
own settling and the slower loop at slow compares twelve cycles.

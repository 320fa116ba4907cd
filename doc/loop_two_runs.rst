The loop bench in two runs
==========================

Settling the whole DLL on transistors from a T/16 start took 36 to 41
CPU-minutes a corner, so the loop bench (``benches/loop.py``) uses the
specification's two-run form. The settling run replaces the delay line, from
ref_in through refbuf, bias, matrix and tap buffers to the taps, by a
behavioural line fitted to open-loop transistor runs at the same corner. The
PFD, pump, bias generator, loop capacitor and window comparators stay
transistors, so they set the settling run's static error as they do in the DLL.
The transistor run then runs the whole DLL deck for a few tens of cycles,
started at the settling run's lock point, to show the right count and a
correction of the right sign.

Other references
----------------

The bench runs at 250 MHz, which is what CI runs, unless ``BIRCH_FREF_MHZ``
names another reference in the window from 200 to 320 MHz. Every time in the
decks follows that period, so the same bench can be run by hand at either end
of the window, for example::

    BIRCH_FREF_MHZ=320 signoff sim signoff/birch_taps.toml loop --corner slow

A value that is not a number of MHz, or lies outside the window, fails the
bench. The model bench takes its lock point and jitter estimate at the same
reference.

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
as long.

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
3.986 ns, 14 ps short. The fit also gives the start point (tap 32 T/16 early),
the tap-0 delay after the reference edge and the tap edge's 20 to 80 % time.

The table is from the loop bench on commit 79b8d84 (``signoff sim
signoff/birch_taps.toml loop --corner C``, schematic).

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
     - 0.5630
     - −3.17
     - 2.559
     - 115
   * - slow
     - 1
     - 4.0190 at 0.376
     - 3.4128 at 0.570
     - 3.9972 at 0.381
     - 0.4475
     - −3.34
     - 2.580
     - 157
   * - fast
     - 6
     - 4.7208 at 0.416
     - 3.8450 at 0.630
     - 3.9952 at 0.585
     - 0.6606
     - −3.01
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
VCTRL, and the bias generator sets the pump's reference as it does in the DLL. The run starts as the
whole-DLL run did: the chosen code's fitted line, VCTRL at the start point,
three periods with pump_en low, and pump_en rising half a period before the
first counted tap-0 edge. It runs, with trap and at most 7 ps a step, until the
start step's decay by the open-loop beta is slower than half of 0.02 ps a
cycle, plus 20 averaged cycles (40 to 240 cycles). The bench then fits a
straight line to the 20 averaged errors and prints its slope
(``static_error_slope_ps_per_cycle``). A run whose slope is above 0.02 ps a
cycle is run again 1.6 times as long, twice at most, and the bench fails if it
is still above.

The pump's charge a cycle comes from the edges of the PFD's pulses, and the
time step must resolve them. With 20 ps steps the PFD and pump alone moved a
charge off by up to 150 aC a cycle (8 ps of phase error) and not monotonic in
the phase error; with 7 ps steps they are within 0.04 fC in ten cycles of a
1 ps run, with the slope within 1 %. Both the settling run and the transistor
runs take at most 7 ps a step, about 2.3 times the CPU time of 20 ps
(doc/failures/loop-step-free-static-error.rst).

Transistor runs
---------------

The whole DLL deck runs twice from the settling run's lock, with VCTRL shifted
by the fitted gain so that tap 32 starts early by T/1024 in run a and by 3T/1024
in run b (3.9 and 11.7 ps at 250 MHz), whatever the static error. Tap 32 must
start early, because the line must be shorter than T when the PFD is armed,
which the arm flop expects (doc/failures/loop-step-late-tap32.rst), and 3T/1024
leaves room inside the lock tolerance of T/128 for the launches out of rest,
which move the first error by 15 ps at slow. The pump's internal nodes (the
replica and buffer amplifiers, the source and sink gates) start where the
settling run left them, because from their DC point they take of order 100 ns
to settle to switching, each moved by its own DC slope against VCTRL times the
run's VCTRL offset (``pump_state_slopes``, two operating points of the idle
pump 10 mV apart), so that the replica and buffer start where they would sit at
that VCTRL. The three periods with pump_en low and the arming are those of the
settling run. Both runs go on until the model's slowest mode at the lock point
has left a tenth of the step, plus two cycles, and end 0.3 periods after the
last counted tap-0 edge so that VCTRL can be read a quarter period after the
last comparison. The two runs run at the same time, one ngspice each.

The step is the difference of the two runs, e_a[n] − e_b[n]: a step of T/512
(7.8 ps at 250 MHz) that decays towards zero, since both runs end at the same
lock. The static error, the launches out of rest and the settling of the pump's
own nodes are common to both runs and cancel, to first order. A single run had
to fit its own static error freely from a run too short to settle, and a step of
the reference's period ends the two runs at different VCTRLs, where the static
error differs (doc/failures/loop-step-free-static-error.rst). When more than
15 % of the difference is left at the end, both runs are run again 1.6 times as
long, up to 40 cycles.

The runs show the right count when every launch edge of both reaches tap 32
within T/128 of one period after its tap-0 edge, and meets the next tap-0 edge
within T/128 at the PFD. They show the right sign when VCTRL of run a has risen
against run b's over the runs (tap 32 of run a starts the later, so its line is
the longer), and the difference of the last three cycles has moved from its
start towards zero. The bench exits non-zero if either fails.

Model agreement
---------------

Before the transistor runs the bench measures what the model needs at the
corner with the cheap block benches of the characterisation (pump currents over
the window, window levels, the PFD's reset overlap, the preset time constant
and the bias lag with the line at rest) and takes the line from its own
open-loop runs, which hold the chosen code at vlow, vmid and the lock point.
The model then runs the same two starts from its own lock point, whose static
error is a fraction of a picosecond, so that tap 32 starts early by T/1024 and
3T/1024 as in the transistor runs, and takes their difference
(``model_difference`` in ``benches/loop.py``).

``model_error_pct`` is 100 |τ_model/τ_transistor − 1|. Each τ is fitted to
ln|d[n]| of the difference d between 80 % and 10 % of its largest value, so
neither rests on a fitted static error.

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
   * - settling
     - ``locked_cycles``, ``static_error_ps``, ``first_pulse_dn``,
       ``start_error_ps``, ``cycles``, ``vctrl_lock_v``, ``settling_tau_cycles``,
       ``beta_fit``, ``bandwidth_fit_mhz``
   * - transistor
     - ``power_mw``, ``up_pulse_ns``, ``dn_pulse_ns``, ``reset_overlap_ns``,
       ``pump_up_ua``, ``pump_dn_ua``, ``pump_mismatch_pct`` (run a, at its
       mean VCTRL), and every ``tr_*`` figure (``tr_a_*`` and ``tr_b_*`` of
       each run, the rest of both)
   * - model
     - ``model_vctrl_lock_v``, ``model_step_ps``, ``model_tau_cycles``,
       ``model_error_pct`` (against ``tr_tau_cycles``)

The bench prints a comment line naming the run above each group.
``locked_cycles`` must come from the settling run, since the rows ask for a
settled start step of T/16 and the transistor run starts in lock. ``power_mw`` comes from the transistor
run, over its last eight cycles, because only that run has every block.

Static error
------------

``static_error_ps`` is the settling run's mean error over its last 20 cycles,
read once those cycles move by less than 0.02 ps a cycle. In the schematic the
static error is set by the pump's up and down mismatch over the reset overlap,
the PFD's own asymmetry and the charge the pump switches inject, and all of
these are transistors in the settling run. Only that run settles from a T/16
start.

The transistor runs give their own static error, ``tr_static_error_ps``: the
part of both runs that their offsets don't explain, e_a − o_a (e_a − e_b)/(o_a − o_b)
for offsets o_a and o_b, averaged over the last three cycles. The bench prints
the slope of that part over the last five cycles beside it, because a run of a
few tens of cycles need not have settled, and compares it with
``static_error_ps`` within 5 ps (a quarter of the ±20 ps limit), printing
``tr_static_error_agrees``. The settling run's taps 0 and 32 are ideal drivers
with the measured edge time, where the whole DLL has its tap buffers and the
ph0 and ph32 paths, so the settling run does not see their asymmetry (R25 in
the review table).

Results
-------

Every figure is from the schematic and the model, from the loop bench on commit 79b8d84
(``signoff sim signoff/birch_taps.toml loop --corner C`` at tt, slow and fast, 250 MHz). The
lock_typical, lock_corners, static_error, power and model_agreement rows were met at every
corner, and power_stretch at tt.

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
   * - locked_cycles of cycles (settling)
     - 93 of 120
     - 113 of 162
     - 72 of 91
   * - static_error_ps, static_error_slope_ps_per_cycle (settling)
     - −6.68, 0.0018
     - −17.81, 0.0015
     - −5.84, 0.0019
   * - beta_fit, bandwidth_fit_mhz (settling)
     - 0.085, 3.4
     - 0.058, 2.3
     - 0.118, 4.7
   * - tr_cycles, tr_count_ok, tr_correction_ok
     - 27, 1, 1
     - 40, 1, 1
     - 18, 1, 1
   * - tr_static_error_ps, tr_common_end_slope_ps_per_cycle
     - −8.27, 0.068
     - −20.99, 0.048
     - −6.84, 0.103
   * - tap0_share, bias_lag_ns, vctrl_capacitance_pf (model parameters)
     - 0.607, 3.14, 0.894
     - 0.588, 4.40, 0.973
     - 0.623, 2.56, 0.815
   * - tr_tau_cycles, model_tau_cycles
     - 9.33, 10.66
     - 14.94, 16.66
     - 6.30, 6.81
   * - model_error_pct
     - 14.25
     - 11.51
     - 8.11
   * - power_mw (transistor)
     - 4.82
     - 3.58
     - 6.59
   * - reset_overlap_ns, pump_mismatch_pct (transistor)
     - 0.430, 0.010
     - 0.544, 0.046
     - 0.341, 0.014
   * - cpu_total_s
     - 1991
     - 2584
     - 1501

The transistor runs' own static error is read from runs of 18 to 40 cycles whose common
part still moves by 0.05 to 0.1 ps a cycle at their end, so it is not a settled figure; at
slow it lies 3.2 ps beyond the settling run's and outside ±20 ps (R25). The three corners
took 101 CPU-minutes, most of it in the transistor runs with their 7 ps steps (about 26
CPU-seconds a period of the whole DLL at tt), and the slow corner 25 minutes of wall time
with the two transistor runs at once.

Phase-domain model
==================

The model in ``model/`` follows the DLL one reference cycle at a time. It is what the
cold-start, harmonic-lock, bandwidth and jitter rows are judged on, so it takes every number
from block benches run at the same corner in the same bench, and it is held to the
transistors on the settling of a phase step.

The loop
--------

Tap 0 (ph0) launches an edge every reference period T. The edge crosses the eight cells of a
row and reaches tap 32 a line delay L later, so the PFD sees the error
e[n] = t(ph32, launch n) − t(ph0, launch n+1) = L[n] − T. A late tap 32 (e > 0) lets ph0 set
``up`` first, and VCTRL rises, which shortens the line. An early tap 32 sets ``dn`` first.
Both outputs clear a reset overlap t_ov after the later edge, so each comparison moves

   C ΔV = I_up (e⁺ + t_ov) − I_dn (e⁻ + t_ov),

where e⁺ and e⁻ are the positive and negative parts of e. The loop settles where the net
charge is zero, at the static error e_s = −t_ov (I_up − I_dn)/I_dn. A pump 1 % strong on
``up`` with a 0.43 ns overlap gives −4.3 ps.

Tap 0 is not the reference. It comes after the launch's replica cell and the first
columns, about half a period of starved delay, so a change of VCTRL moves ph0 by a share s of
the line's move, and the error is e[n] = L[n] + D0[n] − D0[n+1] − T with D0 the tap-0 delay
after the reference edge. The model places each ph0 edge that share of the line after its
reference edge, on the lagged VCTRL of its moment.

The line does not follow VCTRL at once. The bias generator turns VCTRL into ``vcn`` and
``vcp`` through its own decoupling, and we model that as a first-order lag τ_b between VCTRL
and the control voltage the cells see. An edge crosses the cells one after another, and each
cell takes its delay from the lagged voltage at its moment, so an edge launched while the bias
is still moving sees a line part way between the old and the new.

Small signal, with K = dL/dV at the lock point, k = I_cp/C, a = exp(−T/τ_b), g the mean
of exp(−t/τ_b) over one period and h its mean over the last s of the period, the state
x = (VCTRL, lagged VCTRL, tap-0 delay) just after a comparison follows

   e[n+1] = K ((1 − g) V[n] + g W[n]) + D[n] − D[n+1] + d[n]
   D[n+1] = s K ((1 − h) V[n] + h W[n])
   V[n+1] = V[n] + k e[n+1]
   W[n+1] = (1 − a) V[n] + a W[n]

with d a disturbance of the line or of the reference. Without the lag this is the first-order
loop e[n+1] = (1 − β) e[n] with β = I_cp |K| / C. With it, the loop has a second pole, which
speeds the first cycles after a step and raises the bandwidth through peaking.

The bandwidth is the lowest offset frequency at which the share of a disturbance that the
loop corrects, T(z) = −c (zI − A)⁻¹ B on the unit circle, falls to 1/√2. For a small β
without lag that is f_ref β/2π.

Presets, samplers and the window
--------------------------------

A preset pulls VCTRL to VDD, vmid or vlow with the time constant of the pump's preset
switches on the loop capacitor. ``pump_en`` low holds the PFD in reset, and the arm flop
releases it after the next ph0 edge once ``pump_en`` is high, so its first edge is ph32.

The samplers take taps 4, 8 … 32 at each ph0 edge. Tap t rises t/32 of the line after its
launch and falls half a period later, and a sample within 5 ps of either edge reads at
random from a seeded generator. This is how taps 16 and 32 read in lock. The window
comparators compare VCTRL with their measured trip points.

Release from the VDD preset
---------------------------

While the VDD preset holds VCTRL at VDD, the pump's replica amplifier and its vbuf follower
sit outside their input range. Once the preset is released they need a few hundred
nanoseconds to come back, and until then the up current is not the dn current and every
comparison puts extra charge on VCTRL. The pump's DC sweeps can't show this, so the model
bench measures it on transistors in a release run, and the model adds it to the pump's
charge.

The release run holds the PFD with both inputs from one reference source (200 Ω, 80 ps
edges, at the bench's reference), the pump, the bias generator with the matrix's starve gates
as 0.95 pF on vcn and 2.6 pF on vcp, the window comparators and the loop capacitor. It starts
with the pump's own VDD preset on and pump_en low. A holding source behind an ammeter sits at
VDD as well, so it carries nothing until the preset is released four periods in. It then
ramps VCTRL in 20 ns to the lock point of the searched code on the model's line, and pump_en
rises a quarter period after the next reference edge. The first edge after that only arms the
PFD, so the charge a cycle is read from the following edge on, over each period from a
quarter period before its reference edge. The step is held at 20 ps, as in the pump bench.

The settled charge is the mean over the last 80 ns of a record 700 ns long. Every cycle there
must lie within the band of that mean, and the fitted slope must move it by less than half
the band over the span, or the bench fails. The band is 1 ps of the pump's mean current at
the lock point (12.8 aC at slow). ``release_recovery_ns`` is the time from the release to the
first cycle after which every cycle stays inside the band. The bench prints the charge of
every cycle, in fC and in ps of the pump's current, with the settled value, its slope and its
spread.

The parameter file keeps the charge error (a cycle's charge less the settled charge) against
the time since the release, up to one cycle past the recovery. The model notes the time of
every release from the VDD preset, and each comparison after it adds the table's error at its
own time since the release to (I_up − I_dn) t_ov. Before the first row (about 30 ns, the ramp
and the arming) it takes the first row, and after the last row nothing. The settled charge
is left out, since it is part of the pump's static charge and not of the release. The table
comes from one reference (250 MHz) and is applied by time, so at 200 and 320 MHz a
comparison takes the error interpolated at its own time.

At slow the lock point at 250 MHz is 0.379 V (code 1). The first comparison, 27 ns after
the release, is 2.4 fC above the settled charge. From 35 to 170 ns the charge runs 0.8 to
1.8 fC below it, it then overshoots to 1.2 fC above at 215 ns, and it stays within the band
from 343 ns on. Note that the run ramps VCTRL in 20 ns, while the loop itself takes about a
microsecond to bring VCTRL down from VDD, so in a cold start the replica recovers while VCTRL
is still on its way down, and the table is a harsher case than the loop sees. With the ramp stretched to 1 µs, the same run at slow
(``characterise.release_run`` with ``RELEASE_RAMP`` at 1 µs and the record 600 ns longer, run
outside signoff on the slow models with the cells of commit d704b33) is 0.2 fC below its
settled charge at the first comparison and inside the band 51 ns after the ramp ends.

The table below gives the schematic's release run and the model's cold starts that carry it,
from ``signoff sim signoff/birch_taps.toml model --corner CORNER`` on commit d704b33, one
corner at a time. The settled charge is given in ps of the pump's current, and the lock times
are the worst of four seeded starts.

.. list-table:: Release from the VDD preset (schematic) and cold starts (model), 250 MHz release run
   :header-rows: 1

   * - corner
     - code, lock point
     - settled charge (ps)
     - largest error (ps)
     - release_recovery_ns
     - lock_time_200_us
     - lock_time_320_us
   * - tt
     - 3, 0.497 V
     - 3.99
     - −107.4
     - 231
     - 1.319
     - 0.905
   * - slow
     - 1, 0.379 V
     - 13.64
     - +186.8
     - 343
     - 1.419
     - 1.028
   * - fast
     - 6, 0.584 V
     - 3.12
     - +83.5
     - 227
     - 1.239
     - 0.846

Over the last 80 ns the settled charge moves by at most 0.0006 fC per 100 ns (slow) and
spreads by at most 0.0005 fC, against a band of 12.8 to 26 aC. The largest error at slow is
the first comparison. The same starts run through ``tb.closed_loop.run_starts`` on each of
these runs' own parameter files with the table set to zero give 1.419 and 1.028 µs at slow and
1.259 and 0.834 µs at fast, the figures of the CI run of 78cc030, which had no table, and
1.314 and 0.896 µs at tt. The recovery therefore moves the worst cold starts by 0 ns at
slow, +5 and +9 ns at tt and −20 and +12 ns at fast, all well inside the 3 µs limit. The
release run costs 124 to 156 s of CPU time, about a third of the model bench's 386 to 538 s.

A line out of rest
------------------

A line that has rested with the reference high is short for its first launches. The line and
the path to tap 0 lengthen over three or four periods of clocking, more at low codes. On the
earlier cells at tt, traced open loop from the loop bench's step point, the line grew by
2.9 ps at code 7 (200 MHz), 4.2 ps at code 4 (250 MHz) and 6.2 ps at code 1 (320 MHz), and
tap 0 by 4.6 to 5.9 ps, most of it over the first two launches. The model leaves this out.
On the self-biased loop the transistor run starts its pump in the state the settling run
left it, and the model then agrees with it without the growth (12.7 % at tt and 6.8 % at
fast), while adding the growth as an extra delay of each launch put it 66 % off at fast.
A cold start comes from the VDD preset and runs for hundreds of cycles, so it does not need
it either.

Parameters
----------

``benches/characterise.py`` measures the blocks at the corner and writes one parameter file,
read by ``model.load_parameters``, which refuses a missing key, a wrong shape, a
non-number or a window out of order.

============================  ============================================================
parameter                     block bench
============================  ============================================================
line delay per code           the loop bench's line deck, tap 0 to tap 32 traced through
                              taps 8, 16 and 24, codes 0 and 7 over VCTRL and every code
                              at vmid and vlow
pump up and dn currents       cp with VCTRL held, over the window and beyond
loop capacitance              loopcap, 1 MHz AC
reset overlap                 pfd with in-phase inputs
window trip points, presets   vwin
preset time constant          cp presets on the loop capacitor
bias lag                      the line deck at rest, 30 mV VCTRL steps about vmid (model
                              bench) or the lock point (loop bench), vcn and vcp
tap-0 share                   tap-0 delay after the reference against the line delay, over
                              the line points of the same run
release charge error          the release run: PFD, pump, bias generator, window
                              comparators and loop capacitor released from the VDD preset
                              at the lock point, in-phase charge a cycle against time
============================  ============================================================

The model bench measures codes 0 and 7 at 0.26, vlow, vmid and 0.71 VDD and codes 1 to
6 at vmid. Where a code was not measured but codes 0 and 7 were, it takes their shape,
D_c(V) = D_0(V) + w_c (D_7(V) − D_0(V)) plus its own misfit, interpolated between its own
points. The loop bench gives the model only the line runs it made, which hold the chosen code
at vlow, vmid and the lock point, and that is all the model needs to follow that code.
1/D is interpolated in VCTRL with a monotone cubic and extrapolated straight.

Benches
-------

The ``model`` bench (``python3 benches/model_bench.py model``) runs the block benches, then prints
``bandwidth_max_mhz`` over every code that locks inside the window from 200 to 320 MHz in
5 MHz steps, the cold-start lock times at 200 and 320 MHz (the worst of four seeded starts,
to |e| ≤ T/128 held, with dll_ctrl in Icarus around the model), ``harmonic_locks`` over those
starts and one more at each frequency that is put on a two-period line once locked, and the
jitter estimate of doc/jitter.rst. Its block benches include the release run, so it prints
``release_recovery_ns`` beside the cold starts that carry the recovery. The loop bench runs
the release run as well, because every parameter file must hold the table, which costs about
two CPU-minutes at each corner.

The ``loop`` bench runs the same block benches and then the whole DLL on transistors twice,
from the settling run's lock with VCTRL offset so that tap 32 starts early by T/1024 and by
3T/1024, and prints
``model_error_pct``, the difference in the settling time constant between the model and the
transistors. Each τ is fitted to ln|d[n]| of the difference d of the two runs over the
cycles that the transistor runs compare, between 80 % of its largest value and the end or
10 %, whichever comes first. The runs compare ten cycles, or five past the cycle where the
model's difference first falls to 80 % where that is later (11 at slow). The static error, the launches out of rest and the pump's own
settling are common to both runs and cancel, so no fit rests on a static error fitted freely
from a run too short to settle (doc/failures/loop-step-free-static-error.rst). The
transistor runs start their pump's internal nodes (the replica and buffer amplifiers, the
source and sink gates) where the settling run left them. The model
runs the same two starts from its own lock point, whose static error is a fraction of a
picosecond, takes their difference and fits it over the same cycles.

The model charges the whole VCTRL node that the pump charges, from a 1 MHz AC run of the DLL
deck with pump_en low at mid-supply (``vctrl_capacitance_pf``): the loop capacitor and, beside
it, the pump's output, the bias generator's input, the window comparators and the preset
switches. On the self-biased cells that is 0.894 pF against the loop capacitor's 0.758 pF at
tt, 0.973 against 0.833 pF at slow and 0.815 against 0.683 pF at fast, and it moves by 3 %
over the window. The loop bench and the jitter estimate take the same figure. Until the
transistor step was read from two runs, the model charged the loop capacitor alone, because
against single runs whose static error was fitted freely the whole node made the model 7 to
27 % slower than the transistors. Against the difference of two runs it is the loop
capacitor alone that is wrong: at fast it made the model settle in 5.33 cycles where the
transistors took 6.89 (22.7 %), and the whole node gives the figures of the results table in
doc/loop_two_runs.rst.

Agreement over the reference window
-----------------------------------

The model's figures cover the whole window from 200 to 320 MHz, while CI holds it to the
transistors at 250 MHz only. ``make agreement`` runs the loop bench at 200, 250 and 320 MHz
at tt and at 200 and 320 MHz at slow and fast, two at a time (``AGREEMENT_JOBS``), and
prints each run's code, both time constants and ``model_error_pct``, or why the run gave
none. It fails if a run fails or reads above the 20 % that the model_agreement row sets at
250 MHz. Its runs go to ``build/agreement`` unless ``AGREEMENT_DIR`` names another folder,
and ``AGREEMENT_RUNS`` (for example ``"slow_320 fast_320"``) runs a part of it. Each run
takes 12 to 18 minutes of wall time with up to two ngspice runs at once, and 15 to 26 with
three runs of the bench at once.

Every run of this bench so far is in the table, schematic against the model, each
from ``signoff sim signoff/birch_taps.toml loop --corner C`` with ``BIRCH_FREF_MHZ`` set
to the reference (the 320 MHz runs by ``make agreement``). The transistor runs compare ten
cycles, or five past the model's 80 % point (doc/loop_two_runs.rst).

.. list-table:: Settling of a T/512 step, schematic (transistors) and model
   :header-rows: 1

   * - corner
     - reference (MHz)
     - commit
     - code
     - τ transistors (cycles)
     - τ model (cycles)
     - model_error_pct
   * - tt
     - 250
     - 1dcea31
     - 3
     - 9.97
     - 10.77
     - 7.98
   * - slow
     - 250
     - 1dcea31
     - 1
     - 16.32
     - 16.74
     - 2.56
   * - fast
     - 250
     - 1dcea31
     - 6
     - 6.78
     - 6.86
     - 1.25
   * - slow
     - 320
     - eff450b
     - 0
     - no value
     - no value
     - failed: ten cycles left one sample at or below 80 % of the step
       (doc/failures/loop-step-fit-short.rst)
   * - slow
     - 320
     - 1dcea31
     - 0
     - 22.11
     - 22.96
     - 3.85, but failed: run b's first comparison read −25.2 ps against the T/128 of
       24.4 ps (doc/failures/loop-step-start-320-slow.rst)
   * - fast
     - 320
     - 1dcea31
     - 3
     - 8.33
     - 9.56
     - 14.69
   * - tt
     - 200
     - 8bd09eb
     - 5
     - 9.105
     - 9.703
     - 6.57
   * - tt
     - 250
     - 8bd09eb
     - 3
     - 11.870
     - 12.630
     - 6.41
   * - tt
     - 320
     - 8bd09eb
     - 1
     - 15.762
     - 17.265
     - 9.53
   * - slow
     - 200
     - 8bd09eb
     - 3
     - 15.245
     - 15.822
     - 3.78
   * - slow
     - 320
     - 8bd09eb
     - 0
     - 25.005
     - 26.482
     - 5.91, but failed: run b's first comparison read −25.3 ps against the T/128 of
       24.4 ps (doc/failures/loop-step-start-320-slow.rst)
   * - fast
     - 200
     - 8bd09eb
     - 7
     - 5.987
     - 6.549
     - 9.39
   * - fast
     - 320
     - 8bd09eb
     - 3
     - 10.816
     - 11.412
     - 5.51
   * - tt
     - 320
     - 6e37e1a
     - 1
     - 15.491
     - 17.265
     - 11.45
   * - slow
     - 320
     - 6e37e1a
     - 0
     - 25.403
     - 26.482
     - 4.25
   * - fast
     - 320
     - 6e37e1a
     - 3
     - 10.752
     - 11.412
     - 6.14

The runs of commit 8bd09eb are on the landed pump (``make agreement AGREEMENT_JOBS=3``,
``signoff/birch_taps.toml``, all seven runs, 3.2 CPU-hours). Over the whole window
and every corner the model is within 3.8 to 9.5 % of the whole DLL, and it is slower than
the transistors in every run. The 250 MHz run at tt gave CI's figures to the last digit.
At slow and 320 MHz the bench again gave every figure but failed its count, because run
b's first comparison lies 0.9 ps outside T/128, as it did on commit 1dcea31. On commit
6e37e1a the transistor runs rest with pump_en low for at least 12 ns, four periods at 320 MHz
(doc/failures/loop-step-start-320-slow.rst), and the three 320 MHz runs were made again with
``BIRCH_FREF_MHZ=320 signoff sim signoff/birch_taps.toml loop --corner C``, one at a time.
All three passed, with run b's first comparison at −19.1, −19.1 and −15.3 ps at tt, slow and
fast against the 24.4 ps of T/128, and the model within 4.3 to 11.5 %. The decks at 200 and
250 MHz did not change. The earlier
runs, on the pump before the folded-cascode buffer, are kept above. At 250 MHz they were
within 1.3 to 8 %, and at fast and 320 MHz 14.69 %. The slow run at 200 MHz on commit
eff450b was stopped during its settling run when the bench changed.

Before the transistor runs were cut to ten cycles, ``make agreement`` at tt on commit
2b63f4b (whose circuits and benches are those of 79b8d84) gave 10.66, 14.25 and 18.05 % at
200, 250 and 320 MHz, each τ fitted from 80 % down to 10 % of runs of 21, 27 and 36 cycles.
With the earlier 20 ps step limit the same target had read 120 % at 200 MHz and 28 % at
320 MHz (doc/failures/loop-step-free-static-error.rst).

On the earlier cells (``make agreement`` on commit b93ede8, at tt) the same target gave
44.8 % at 200 MHz, 17.3 % at 250 MHz and 0.9 % at 320 MHz, with the open-loop warm-up in the
model (doc/failures/model-agreement-window-ends.rst).

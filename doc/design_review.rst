Design review
=============

The plan was reviewed before circuit work by reading and arithmetic, and a second set of
cases was raised against the plan later. Each finding keeps its identifier. The table gives
the failing case, how bad it is, what was done about it, and the test or run that covers it,
with the state of that coverage today. "Waits" means the part that covers it is not built
yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by, and status
   * - R1
     - The search ran with VCTRL at VDD and read a 0.96T line at 320 MHz as too fast, so it
       kept a code that cannot lock. Its target fraction did not match the band edges.
     - fatal
     - Samplers clocked from ph0. Search at vmid, then a check at the search's low preset,
       taking the next code up if still short (see R12 and R13 for the presets and tap 32).
     - dll_ctrl searches by this rule, and the model bench's cold starts at 200 and 320 MHz
       (four seeds each, dll_ctrl in Icarus around the model) lock at every corner, within
       the figures of the README. ``make sweep`` runs a cold start every 5 MHz from 200 to
       320 MHz at every corner (doc/sweep.rst). The loop bench picks its preset code with
       the same rule.
   * - R2
     - With the PFD released at t = 0, its first edge was ph0, it paired ph0(n) with
       ph32(n), read the line as 8D too long, and VCTRL ran to VDD.
     - fatal
     - The arm flop's reset is pump_en. The bench holds pump_en low while the line is
       clocked for three periods, and raises it half a period before the first counted ph0
       edge.
     - ``loop.first_pulse_dn`` printed by the loop bench (1 for dn). Covered at every corner
       the loop bench runs.
   * - R3
     - Fitting ln|e| down to 25 ps with a static error of 15 ps gives a time constant 18 to
       38 % off for an exact model.
     - serious
     - The fit takes ln|e[n] − e_s| between 80 % and 10 % of the step, with e_s the run's own
       static error.
     - Unit tests of ``settling_tau`` on synthetic decays with known τ and offsets of both
       signs (tests/test_measure.py), and of ``decay_fit``, which gives the transistor run
       its own e_s from its errors. The loop bench prints ``model_error_pct`` at every
       corner against the whole DLL's own phase step.
   * - R4
     - Locked at 250 MHz, the reference steps beyond the band. VCTRL pins at VDD but the
       pattern still looks locked, so lol never fires.
     - serious
     - vwin compares VCTRL with the window, and four cycles outside it set lol.
     - The vwin block bench prints its trip points. The logic bench's out_of_band_relock
       case steps the reference beyond the locked code's band: lol is set and the loop
       locks again after the step back (doc/control_logic.rst).
   * - R5
     - A stopped reference leaves locked high while dn drains VCTRL to ground.
     - serious
     - refdet, a retriggered one-shot on clk_div, drives ref_ok low, which resets the logic's
       sequencer and holds preset at VDD (see R30 for what it keeps).
     - The refdet block bench prints the time from the last edge to ref_ok low. The logic
       bench's reference_stop case stops the reference while locked: the VDD preset and
       pump_en and locked low follow ref_ok at once, and the loop locks again on its return.
   * - R6
     - The kit flip-flops give a 0.3 to 0.6 ns reset overlap. With 3 % pump mismatch the
       static error is 16 ps at slow from that term alone.
     - serious
     - Overlap budgeted at 0.3 to 0.6 ns, pump matched within 1 % at the lock point.
     - ``loop.reset_overlap_ns``, ``loop.pump_mismatch_pct`` (at the lock point) and the
       static_error row, printed by the loop bench at every corner it runs.
   * - R7
     - The first bench set would take 1 to 2.5 hours of CI.
     - serious
     - Eight samplers, input-stage dummies, fewer mismatch samples, a time budget per bench.
     - CI prints every bench's time. See the README for the last measured times.
   * - R8
     - With ten columns, column 0 was both input dummy and driver of taps 0 to 3, which
       gives 5.5 to 9.8 ps of systematic spacing error there.
     - serious
     - Eleven columns, tap t = N[t mod 4][t div 4 + 1].
     - ``matrix.spacing_err_ps`` at slow with mismatch (tap_spacing row).
   * - R9
     - A textbook PFD raises VCTRL when ph32 leads, which shortens the line further and runs
       the loop to VDD.
     - minor
     - ph32 leading asserts dn, which sinks current from VCTRL.
     - ``loop.first_pulse_dn`` with R2.
   * - R10
     - tap_en and phgen_en had nothing to act on, and gating tap buffers would stop ph0 and
       ph32 mid-cycle.
     - minor
     - mux32 and phinterp have en ports. Tap buffers are never gated.
     - The logic bench's registers_enables case: phase code and phgen_en reach their ports,
       a forced code skips the search, and dll_en low holds the preset.
   * - R11
     - 32 samplers and 31 full PFD dummies add about 0.5 mW.
     - minor
     - Eight samplers and input-stage dummies (one kit buffer each).
     - ``loop.power_mw`` at the typical corner (power row).
   * - R12
     - The search read tap 32 as either value, so it tested only taps 4 to 28 and accepted
       lines up to 8T/7 as shorter than T. At 250 MHz with 10 % overlap it keeps a code whose
       lock point lies below the window, and every restart repeats it.
     - serious
     - In the search, tap 28 high with tap 32 low is a line longer than T. Taps 16 and 32
       are read as either value only in the lock and loss-of-lock checks (doc/control_logic.rst).
     - The logic bench's search_tap32 case (a code 1.07 T at vmid is rejected) and the
       model sweep over 200 to 320 MHz (``make sweep``, doc/sweep.rst).
   * - R13
     - The search's low preset and the ``under`` trip point were one level (0.29 VDD). A code
       whose line is 1.003T there locks a few millivolts above the trip point, so a 10 mV
       offset holds ``under`` and the start ends in cal_fail.
     - serious
     - vwin gives the search its own low preset at 0.33 VDD, and its comparators trip at
       0.26 and 0.74 VDD, outside the band edges by more than three times their offset.
     - The vwin block bench prints the trip points and presets. The logic bench's
       search_low_preset case keeps a code 1.01 T at vlow and locks above ``under``, and code
       7 still short at vlow stays 7. The model bench's cold starts at every corner.
   * - R14
     - The first launch edge out of rest is slow and its pulse can die in the line, so
       pairing the k-th edge at tap 32 with the k-th at tap 0 added a period. At slow the
       loop bench read codes 1, 2 and 4 as 7.5 to 9.8 ns, chose code 0, and started the
       closed loop above the window.
     - fatal
     - Every open-loop, closed-loop, range and matrix run clocks the line for three or more
       periods before an edge is counted, and each launch edge is followed from tap 0
       through taps 8, 16 and 24 to tap 32 (``measure.traced_edges``). A hop longer than
       its bound drops that launch, so a swallowed pulse is never paired with the next one.
     - Unit tests on a recorded slow-corner line with a dying first pulse
       (tests/cases/slow_line_dying_first_pulse.txt) and on synthetic edges. The loop and
       matrix benches at slow. In the CI run of 1910879 the loop's settling run locked at
       slow (49 of 73 cycles), its ten transistor cycles each traced one period, and every
       matrix sample ended its search with the written line within 6.5 ps of T.
   * - R15
     - The pump's replica was a quarter of the pump, about 3.5 % sigma of up/down mismatch,
       which over a 0.5 ns reset overlap is up to 69 ps of static error at slow.
     - serious
     - The replica is a one-to-one copy of the pump. Sinks are 28 um by 10 um and the main
       sources 64 um by 6 um, with trim sources of 5.4 um by 2 um beside them, all in
       saturation at both window edges (doc/failures/cp-random-mismatch.rst,
       cp-self-biased-headroom.rst).
     - Project rows ``pump_match`` (every corner) and ``pump_match_slow`` (6 samples at slow),
       ±1 % at 0.29, 0.5 and 0.71 VDD with the pump's reference at both window edges. Met:
       −0.29 to +0.59 % at slow over six samples (``signoff sim`` of bench pump on the
       self-biased pump).
   * - R16
     - The stability fix of the pump's replica amplifier was lost, and the pump-alone
       switching run grew to 46 ps peak to peak of loop error.
     - serious
     - The replica amplifier drives only the trim sources, through a 0.15 pF Miller
       capacitor with 78 kohm in series, and vrep carries 0.1 pF to ground; vbuf carries
       0.49 pF (doc/failures/cp-self-biased-follow.rst).
     - Project rows on bench pump_switching (240 ns of in-phase switching): vbuf ripple
       ≤ 5 mV, vrep ripple ≤ 1 mV, and growth (late over early ripple) ≤ 1.2. Met at tt,
       slow and fast (vbuf 3.33 to 4.45 mV, vrep 0.48 to 0.53 mV, growth at most 1.00).
   * - R17
     - Worst tap spacing 22 to 37.5 ps at slow with mismatch, adjacent spacings correlated at
       about −0.5, so the error enters after the averaging string.
     - serious
     - Mismatch given to one device group at a time put 80 % of the spacing variance on the
       tap buffer's kit inv_1 input stage (doc/matrix_spacing_split.rst). The tap buffer now
       has its own input stage sized for threshold mismatch, also used as the dummy on
       unused nodes, and the cell's devices are wider.
     - tap_spacing at slow, 6 samples. Not met yet: the best run is in signoff/pending and
       the attempts are in doc/matrix_spacing_split.rst.
   * - R18
     - Tap 0 read 54 % at slow against 50.2 % at tt, so about 160 ps of high time was common
       to every tap.
     - serious
     - Duty printed along the path placed it in the launch interpolator, the one unpaired
       inverting stage (doc/failures/launch-duty-offset.rst). Each interpolator input now
       passes a matched stage, so the launch hands column 0 a 50 % clock. The k+16 tap buffer
       was not needed, so the architecture is unchanged.
     - duty_cycle at every corner, 250 and 320 MHz, 3 samples. Met in the CI run (47.9 to
       54.2 %, worst at slow). Seeds 4 to 6 at slow drift along the line by up to 3 points
       (doc/failures/column-duty-random-drift.rst), so the margin is thin.
   * - R19
     - About 2,800 PSP instances in the loop deck, 34 to 37 minutes a corner in CI, and 483
       minutes of runs in all. 56 cycles left 17 ps of the start step in static_error at slow.
     - serious
     - mux32 rebuilt as even and odd 16-to-1 trees (414 devices with phinterp, was 926). The
       loop bench runs until the start step has fallen to 1 % before its 20 averaged cycles
       (60 to 100 cycles), with five loop-capacitor units for a faster loop. Line searches
       reuse their points.
     - CI prints every bench's time and the CPU time of its signoff runs, and the loop bench
       prints the CPU time of each deck. The loop bench now uses the two-run form (a settling
       run on a fitted behavioural line, then ten cycles of the whole DLL on transistors,
       doc/loop_two_runs.rst), the matrix bench searches at T/100 and measures in a second
       transient at T/200, and the range, phase generator and pump decks use KLU. Met in the
       CI run of 1910879: 11 to 12 CPU-minutes a loop run, 178 minutes of user time for every
       signoff run together, and 24.5 minutes for the whole ``.ci/run`` on 8 cores. A second
       run gave 189 minutes, so the margin under 200 is thin.
   * - R20
     - With mismatch, the net pump charge with in-phase PFD inputs spreads from −0.81 to
       +0.75 fC a cycle at slow (6 samples), which is −48 to +45 ps of static error. The
       locked static_error row runs without mismatch and does not see it. The kit flip-flops
       and buffers of the PFD move each pulse edge by 11 to 17 ps, and the pump adds a share
       from one seed that is not located yet.
     - serious
     - The detector flops are our own set-only flops, one buffer squares the kill signal
       before both NOR2 gates, and the pump's steering switches are twice as wide
       (doc/failures/pfd-random-pulse-width.rst).
     - Project row ``pump_charge_error_slow`` (6 samples at slow, ±20 ps). Met in the CI run
       of d00d7a7: −16.4 to +11.7 ps.
   * - R21
     - The bias generator's larger VCTRL share, which brought the top of the range at slow
       back to 343 MHz, also steepened the line's gain near the top of the window. At fast
       the loop locks on code 7 and its settling fits beta 0.32, about 12.6 MHz of
       bandwidth, against the 12 MHz limit (slow 3.6 MHz, tt 6.5 MHz).
     - serious
     - Fixed by R28. Three earlier attempts (a larger loop capacitor, a narrower window, a
       faster bias) are in doc/failures/loop-bandwidth.rst with the fourth, the
       self-biased loop.
     - The bandwidth row (model bench, every code that locks inside the window from 200 to
       320 MHz), met at every corner (R28).
   * - R22
     - At the crossing corners the PFD draws 158 to 209 uW against its 50 uW share of the
       power plan, and it draws 180 uW at tt too. The window comparator draws 54.6 uW at
       ff_wcs against its 50 uW share.
     - minor
     - No cell change. The PFD's detector flops are wide because random mismatch sets the
       static error (R20), so the plan's PFD share moves to 0.2 mW. The loop's supply power
       is 3.05 mW at tt against the 7 mW limit. The window comparator's share is kept, and a
       longer divider that fits it was tried but not adopted because it slows the preset
       (doc/failures/crossing-vwin.rst).
     - doc/crossings.rst, from ``signoff sim benches/crossings.toml`` for each block bench.
       The power row (loop, tt) holds the whole.
   * - R23
     - The tuning curves flatten above about 0.6 VDD at every corner. Between 0.6 and
       0.71 VDD the line moves by 0.6 to 1.4 ns/V, against 8 to 16 ns/V between 0.29 and
       0.4 VDD, so the loop gain changes about ten times over the lock window and a loop
       that locks near its top settles slowly.
     - moderate
     - The bias generator's current is now linear in VCTRL up to the top of the window
       (R28), and the pump's current follows it, so the loop gain no longer follows the
       slope. The slope near the bottom is still about 2.5 times that near the top at slow
       (code 0), above the aim of 2, because a starved line follows 1/I and the fixed share
       that would flatten it would also narrow the bands that the range needs
       (doc/failures/tuning-slope-ratio.rst).
     - The tuning curves with ``slope_ratio_cK`` for every code (``make tuning``,
       doc/tuning.rst), and the bandwidth row with the least beta beside it (R28).
   * - R24
     - The settling run of the two-run loop bench drives a behavioural line that follows
       VCTRL at once, while the real line follows the bias generator's lag (about 0.42 of
       a step left after each period). Its fitted beta is lower than the whole DLL's
       (0.21 against 0.32 at fast), so the settling run understates the bandwidth.
     - moderate
     - The model carries the lag as a first-order time constant between VCTRL and the
       cells, read from vcn and vcp after VCTRL steps with the line at rest (6.5 ns at tt),
       and each edge sees the lagged voltage of its moment in each cell. The settling run
       keeps its lag-free line, because locked_cycles and static_error do not depend on the
       lag's shape. The transistor run now settles a phase step of the whole DLL, and the
       model is held to it.
     - ``model_error_pct`` from the loop bench at every corner (4.1, 9.1 and 2.8 % at tt,
       slow and fast in the clean-clone CI run of fa5d0ac).
   * - R25
     - The settling run's static error is not the whole DLL's. In the loop bench the
       transistor run's own static error, fitted to its step, is −0.4 ps at tt against
       6.5 ps from the settling run, and 1.2 ps at slow against 11.4 ps, more than the 5 ps
       the bench allows between them (fast: −8.4 against −5.3 ps).
     - moderate
     - Not fixed. The settling run drives the PFD from ideal tap drivers with the measured
       edge time, so it misses the asymmetry of the tap buffers and the ph0 and ph32 paths.
       Both runs now take at most 7 ps a step: with 20 ps steps the pump's charge a cycle
       carried up to 8 ps of integration error, which had moved both figures. On commit
       79b8d84 the transistor runs read −8.27, −20.99 and −6.84 ps at tt, slow and fast
       against the settling run's −6.68, −17.81 and −5.84 ps, 1.0 to 3.2 ps apart, but their
       common part still moves by 0.05 to 0.1 ps a cycle at their end, so they are not
       settled figures, and at slow theirs is outside ±20 ps. static_error stays the
       settling run's, because only that run settles (end slopes 0.0015 to 0.0019 ps a
       cycle). The settling run leaves 2.2 ps of margin to −20 ps at slow.
     - The loop bench prints both, with ``tr_static_error_agrees``, the transistor runs' end
       slope, and a comment line when they differ by more than 5 ps (doc/loop_two_runs.rst,
       doc/failures/loop-step-free-static-error.rst).
   * - R26
     - The model left out that tap 0 follows VCTRL too. Tap 0 comes after the launch's
       replica cell and the first columns, about half a period of starved delay, so a
       correction moves ph0 as well as ph32. Without it the model's step at fast settled with
       τ = 2.18 cycles against 1.63 on transistors (34 %), and at slow 6.70 against 8.34
       (19.6 %).
     - serious
     - The model places ph0 after the starved cells ahead of tap 0, a share of the line
       measured from the tap-0 phase against the line in each bench's own line runs, and it
       takes the bias lag from 30 mV steps about the lock point instead of the slowest
       large step (doc/model.rst, doc/failures/model-tap0-path.rst).
     - ``model_error_pct`` at every corner in the loop bench, and the model's tests of the
       linear loop against the simulation with and without the share.
   * - R27
     - The static error was read while the loop was still settling. At tt the settling run
       read 6.49 ps over cycles 33 to 52, and the same deck continued settled at 2.30 ps
       from cycle 120 on. The pump's replica amplifier let vrep fall 33 mV behind VCTRL
       during acquisition and took about 100 cycles to come back, so the balance point
       drifted.
     - serious
     - The settling run goes on until the start step's decay is slower than half of
       0.02 ps a cycle, fits a line to its 20 averaged errors, runs again 1.6 times as
       long while that slope is above 0.02 ps a cycle, and fails if it stays above. The
       pump's main sources follow the reference through a diode of their own, and the
       replica amplifier trims only a fifth of the up current, so vrep is back within 1 mV
       57, 82 and 58 ns after a 30 mV step at tt, slow and fast (it was 88 to 146 ns with
       the amplifier on the whole source). The transistor run starts the pump's internal
       nodes where the settling run left them.
     - ``static_error`` at every corner with ``static_error_slope_ps_per_cycle`` printed
       beside it (figures in the README), and the pump_follow bench's step and ramp
       figures (doc/failures/cp-self-biased-follow.rst). The 40 ns aim for the follow is
       not met.
   * - R28
     - The loop gain followed the bias generator's nonlinearity. The bandwidth was 34.2 MHz
       at fast (code 0, 260 MHz), 23.4 MHz at tt and 12.4 MHz at slow, against 12 MHz,
       with β moving 43 times over codes, references and corners.
     - serious
     - A linear, amplifier-regulated V-to-I in the bias generator (VCTRL across a 12.5 kΩ
       rppd, held by an amplifier with an NMOS and a PMOS input pair, through a PMOS that
       keeps 0.33 V at the top of the window at slow), a fixed share, and the pump's
       reference a copy of that current (the self-biased loop). The loop capacitor stays at
       five units. The bias follows VCTRL at least 5.6 times faster than the fastest loop.
     - The bandwidth row at every corner, met in the model bench of the clean-clone CI run
       of 78cc030 at 4.16 (tt), 2.46 (slow) and 6.32 MHz (fast), with the least β (0.051,
       0.034, 0.069), the largest over the least β (2.08, 1.95, 2.00) and the peaking (0.00 dB)
       printed beside it (doc/failures/loop-bandwidth.rst). The pump rows at both window
       edges of the reference, and model_agreement at every corner (14.25, 11.51 and 8.11 %).
   * - R29
     - The range had no headroom for the drawn column. Code 0 at 0.71 VDD at slow reached
       341.3 MHz, and each fF on every node cost about 0.17 ns, so about 1 fF of wiring a
       node was left.
     - fatal once extracted
     - The bias current is linear to the top of the window, every cell carries more
       current (starves 3.5 times and switches 2.5 times as wide), the code loads are 3.5
       times as large, and every m and out node of the column carries an estimated wiring
       capacitor (3 and 5 fF) from the column's floor plan (doc/column_floorplan.rst).
       Code 0 at 0.71 VDD at slow now reaches 416 MHz (2.40 ns, 0.77 of the 320 MHz
       period, against the aim of 0.7), and each fF on every node costs about 0.075 ns.
     - The range rows at every corner with the wiring estimate in (f_lo 107.2, 139.4 and
       184.6 MHz, f_hi 416.4, 534.0 and 674.6 MHz, smallest overlap 12.5, 22.0 and 28.1 %
       at slow, tt and fast), and ``make wiring``: the top of the range at slow holds
       320.7 MHz with 10 fF more on every node (doc/wiring_sensitivity.rst). The extracted
       column waits for its layout.
   * - R30
     - A stopped reference reset dll_ctrl whole, because ref_ok reached it through the
       block's one reset. dll_en returned to 1, phgen_en, phase_code and the forced code
       were dropped, and the sticky flags were cleared, so a DLL disabled by software
       started itself when the reference returned and nothing recorded the event.
     - serious
     - Fixed at commit 648a64f. rst_n alone resets the registers and the sticky flags.
       ref_ok is its own input and, with rst_n, clears a two-flop reset synchroniser that
       resets the sequencer at once (preset at VDD, pump_en and locked low) and releases
       it on the second clk edge. A sticky ref_lost bit at address 5, bit 0, records the
       drop and is cleared by writing one (doc/control_logic.rst).
     - The logic bench's reference_stop case (registers, lol and a forced code kept,
       ref_lost set and cleared) and reference_stop_disabled case (dll_en low kept, no start
       by itself), and the reset test with ref_ok dropped while rst_n is high. All are met
       in ``signoff sim signoff/birch_taps.toml logic --out build/logic_r30`` at commit
       648a64f (failures 0, cases 11, unknown_outputs 0). Three planted copies of the RTL
       in tests/test_logic_bench.py each fail reference_stop.
   * - R31
     - The tap spacing passes on luck: at slow over six seeds the pooled σ is 6.5 ps, so the
       worst of 192 spacings has a median of 18.9 ps against the ±18 ps limit. A larger
       tap-buffer input stage costs range (0.17 ns a fF at slow).
     - serious
     - A second rppd string (0.5/11 um links) ties the tap buffers' first-stage outputs on
       all 44 nodes, every unused node carries a whole tap buffer, and the output stage has
       twice its area (doc/matrix_spacing_split.rst and the note on the string and the output
       stage). On commit 646172c the six samples at slow and 250 MHz read 7.79 to 9.35 ps at
       worst, with a pooled σ of 3.83 ps, against 11.72 to 13.43 ps and 5.83 ps on c412636.
       The string and the output stage cost about 0.41 mW at tt, and the loop bench reads
       5.27 mW there, over the 5 mW stretch (doc/failures/power-stretch-second-string.rst).
     - tap_spacing at slow, six samples, met in the clean-clone CI run of 888bc7b with the
       same figures (worst 9.35 ps, inside the ±10 ps stretch too). The matrix bench prints
       each sample's own rms spacing, and the pooled σ is taken from the six in the spacing
       split document. The power stretch stays missed.
   * - R32
     - Smaller findings: duty at slow 0.8 points from its limit; the pump's charge error at
       slow has a σ of about 10.5 ps over six samples, ±31 ps at 3σ against the ±20 ps
       static error; phase_code and phgen_en reach the phase generator unretimed, so a code
       step can put a runt edge on phout; and statements in loopcap.spice, the
       loop-slow-settling note, R15, R16, the spacing split note, the two-run note and R25
       that were no longer true.
     - moderate
     - The statements in loopcap.spice, the loop-slow-settling note, R15, R16, the two-run
       note and R25 were written again from the self-biased loop's runs, and the spacing
       split note's duty remark on commit 646172c. The duty cycle fell along the line
       because the first inverter's threshold sits above mid-supply on the slow, loaded
       output node, and that inverter's P switch is now 3.5 um against the second's 4.15 um
       (doc/failures/duty-first-inverter-threshold.rst). The matrix bench reads 49.62 to
       52.40 % over every corner, frequency and sample of the duty row on that commit. The
       set-reset tap buffer was judged and not taken. A retimed phase generator (select
       latches that open while both selected taps rest low, and dll_ctrl moving the code one
       step a clk_div cycle) put no runt pulse or lost edge on phout at tt, slow and fast,
       where the unretimed one gave 4 and 3 runts at tt and slow, but it widened the DNL σ
       under mismatch 1.3 to 1.9 times, so it is not landed and the retiming stays open
       (doc/failures/phasegen-dnl-spread-retimed.rst). The pump's charge error now has σ of
       3.2 to 6.3 ps at four window points at slow (R33).
     - duty_cycle and pump charge_error rows in CI, met on the fixed seeds; the code-step
       runs of the retimed phase generator are on its own branch, outside CI.
   * - R33
     - At slow the loop locked at 0.381 V, 5 mV above vlow, where vbuf sat 5.5 to 8.9 mV
       above VCTRL because the buffer's NMOS half had no headroom. The pump's in-phase
       charge there gave +13.2 ps nominal and up to +34.7 ps over the six seeds, and the
       pump rows judged 0.5 VDD alone.
     - serious
     - Fixed except the offset aim. The pump has a folded-cascode vbuf buffer with both input
       pairs, full-reference tails and short fold devices, up switches at 0.52 µm and
       retrimmed PFD drivers (commit 1643e1c). It meets every pump row at four window points
       with σ of 6.26, 5.87, 3.16 and 4.52 ps at slow, and vbuf follows a 30 mV step within
       56 ns. vbuf − VCTRL is within 0.4 mV at 0.29 and 0.33 VDD but reaches −1.6 and −3.4 mV
       at 0.5 and 0.71 VDD at slow. An earlier buffer that took up to 285 ns made the whole
       DLL settle up to 40 % slower than the model (doc/failures/cp-new-pump-model-agreement.rst,
       doc/failures/cp-vbuf-follow-speed.rst, doc/charge_pump.rst).
     - The pump rows and the σ rows at slow with six samples, and the loop bench's
       static_error and static_error_seed*_est_ps at every corner (+2.04, +0.28 and −3.53 ps,
       seeds −3.6 to +5.4, −8.1 to +7.5 and −8.5 to −2.0 ps at tt, slow and fast), all met
       with these figures in the CI run named in the README. The crossings give +13.75 and
       −8.56 ps at ss_cold and ff_hot_low (doc/crossings.rst).
   * - R34
     - While the VDD preset held VCTRL, the replica amplifier and vbuf ran to their rails,
       and the in-phase charge took about 0.3 µs to recover after the release. The model's
       cold start left this out.
     - moderate
     - The model bench runs a release at every corner (pump, PFD in phase, bias generator
       and loop capacitor, VCTRL ramped from the VDD preset to the model's lock point in
       20 ns) and prints release_recovery_ns, and the model's cold starts add the release
       run's charge error a cycle after each release. The landed pump (R33) gives both
       amplifiers vmid as their reference while the preset holds VCTRL, so vrep, vbp and
       vbuf stay near their mid-window state (doc/failures/cp-preset-amplifier-rails.rst).
     - cold_start_200 and cold_start_320 at every corner, from a model that carries the
       recovery, met in the CI run, 1.28 to 1.46 µs at 200 MHz and 0.86 to 1.07 µs at
       320 MHz, with release_recovery_ns of 227, 263 and 227 at tt, slow and fast (343 at
       slow on the earlier pump).
   * - R35
     - A 30 mV VCTRL step made vcn overshoot 22 % at fast at 0.30 VDD, and vf sat 19 mV high
       there.
     - minor
     - A bias bench steps VCTRL by 30 mV about 0.3 and 0.7 VDD at every corner and prints
       the overshoot of vcn, vcp and ipump, vf − VCTRL and the settling, under a 5 %
       overshoot row, and the model takes its bias lag from steps at 0.3 and 0.7 VDD and
       vmid. vf is not fixed: a bias cell that held it within 4.5 mV was built, but its
       added devices redraw the matrix bench's fixed samples, on which tap_spacing and
       duty_cycle miss, so it is not landed (doc/failures/bias-mismatch-draws.rst).
     - bias_overshoot at every corner, met in the CI run with 4.24 % at fast, where the
       earlier pump as the bench's load gave 7.65 %, so the margin is small. The crossings
       give 2.3 to 4.6 % on the landed pump (doc/crossings.rst). vf − VCTRL stays 13 to
       23 mV at the CI corners and up to 84 mV at ff_hot_low, off its 2 mV aim.
   * - R36
     - The jitter estimate was 3.67 ps at tt against 4 ps, 3.41 ps of it from the bias
       generator.
     - serious for margin
     - The model bench prints the bias generator's share (jitter_source_bias_ps) at every
       corner. Not fixed: the quieter bias cell (half the V-to-I resistor at twice the
       current, at a lower gm/I) gave 2.86, 2.30 and 2.42 ps, but is held back with R35.
     - jitter at every corner, 3.63, 3.40 and 3.14 ps in the CI run at tt, slow and fast,
       with 3.37, 2.96 and 2.94 ps from the bias generator (doc/jitter.rst), so the 3 ps
       aim is not met.
   * - R37
     - Statements no longer true: the column's N starve ratio to the bias N diode, the
       jitter note's results and documents that named runs by folders of one machine.
     - minor
     - The column and launch comments give the ratios the widths give (0.54 and 0.86).
       doc/jitter.rst gives the CI run's figures. Documents name runs by command,
       configuration and commit.
     - Read again against the cells and the CI run named in the README.
   * - R38
     - The loop bench at slow needed 27.4 of its 60 minutes, and on a machine 2.5 times
       slower it ran out of time, so CI failed. CI took 167 CPU-minutes.
     - serious for landing
     - The settling run starts T/64 off lock and is planned on the model's slowest pole.
       The two transistor runs take ten cycles, or five past the model's 80 % point where
       that is later, and the model's τ is fitted over the same cycles of the same
       difference. The loop bench's model takes no release run. The settling and in-phase
       runs take 10 ps steps, which held the static error within 0.15 ps of 7 ps runs, and
       the in-phase runs run beside the transistor runs. The transistor runs keep 7 ps,
       because 10 ps moved their τ by 3.2 % at fast from a 3.5 ps run. Further cuts (a step
       pacer, fewer preconditioning periods, ngspice tolerances on the pump and on the whole
       DLL, matrix search changes, a longer phase generator step) moved figures beyond their
       noise or saved nothing, and none landed (doc/failures/loop-bench-cost.rst,
       doc/failures/matrix-bench-cost.rst).
     - The bench times and CPU total that CI prints. In the clean-clone CI run of 888bc7b
       the loop bench at slow took 29.4 % of its 60-minute time-out (36.9 % on c412636),
       but the model bench took 34.9 % of its 30 minutes, and CI took 163.9 CPU-minutes
       against 184.5, still over the 120 aimed at, so this stays open (README).
   * - R39
     - The phase generator's DNL over the 64 codes at tt moved by up to 6.3 ps between the
       deck's default trtol with a 30 ps step limit and trtol=1 with 60 ps, two settings
       that should both resolve the edges. The earlier check, within 0.4 ps, covered the
       first 13 codes only.
     - moderate
     - Not fixed. The deck keeps its setting, and a run of all 64 codes with a fine step is
       needed to say which figure is right. A 5 ps limit stopped with "timestep too small"
       at 248.6 ns (doc/failures/phasegen-time-step.rst).
     - phasegen_dnl at every corner with three samples in CI, whose largest value (17 ps
       at slow) stands within 6.3 ps of the ±25 ps limit; open.
   * - R40
     - With the second averaging string the loop at slow locks on code 2 at 0.563 V instead
       of code 1 near the bottom of the window. There the pump's in-phase charge sets a
       settling-run static error of +9.16 ps, at the edge of the ±10 ps aimed at, while the
       whole DLL's own static error from the transistor runs is −1.95 ps. The phase
       generator bench still feeds its taps with the 150 ps edges of the earlier tap buffer,
       where the present one gives 131 ps rising and 101 ps falling.
     - moderate
     - Not fixed. The 11 ps between the two static errors is more than the 5 ps that the
       bench's agreement check allows, which it prints (``tr_static_error_agrees``), and
       the settling run's ideal tap drivers leave out the tap buffers and the ph0 and ph32
       paths (R25). The phase generator's edge model is to be set from the present tap
       buffer.
     - static_error at every corner in the clean-clone CI run of 888bc7b (+9.16 ps at
       slow, seed estimates +1.8 to +10.2 ps); open.
   * - R41
     - At power-on, ref_ok low from time zero and clk_div stopped, rst_n left the sequencer's
       outputs and ref_lost X in Icarus.
     - minor
     - Each asynchronous clear is rst_n or ref_ok itself; outputs gated by ready
       (doc/failures/logic-power-on-reset.rst).
     - logic.unknown_outputs, with tb/power_on_test.sv: 0 in the CI run of 1e64d9f.
   * - R42
     - Drivers on the eight channel taps alone make those taps late; tap spacing then fails
       ±18 ps at slow.
     - moderate
     - The README states that every tap carries the benches' driver, with dummies where no
       channel is.
     - Documents only; the benches load every tap equally.

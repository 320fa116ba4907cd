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
     - The model bench's cold starts at 200 and 320 MHz at every corner, and a model sweep
       over 200 to 320 MHz. Waits for the logic and the model. The loop bench already picks
       its preset code with this rule.
   * - R2
     - With the PFD released at t = 0, its first edge was ph0, it paired ph0(n) with
       ph32(n), read the line as 8D too long, and VCTRL ran to VDD.
     - fatal
     - The arm flop's reset is pump_en. The bench holds pump_en low at the DC point and
       raises it at 0.5 ns, before the first ph0 edge.
     - ``loop.first_pulse_dn`` printed by the loop bench (1 for dn). Covered at every corner
       the loop bench runs.
   * - R3
     - Fitting ln|e| down to 25 ps with a static error of 15 ps gives a time constant 18 to
       38 % off for an exact model.
     - serious
     - The fit takes ln|e[n] − e_s| between 80 % and 10 % of the step, with e_s the run's own
       static error.
     - Unit tests of ``settling_tau`` on synthetic decays with known τ and offsets of both
       signs (tests/test_measure.py). ``model_error_pct`` itself waits for the model.
   * - R4
     - Locked at 250 MHz, the reference steps beyond the band. VCTRL pins at VDD but the
       pattern still looks locked, so lol never fires.
     - serious
     - vwin compares VCTRL with the window, and four cycles outside it set lol.
     - The vwin block bench prints its trip points. The logic bench's reference-step case
       waits for the logic.
   * - R5
     - A stopped reference leaves locked high while dn drains VCTRL to ground.
     - serious
     - refdet, a retriggered one-shot on clk_div, drives ref_ok low, which resets the logic
       and holds preset at VDD.
     - The refdet block bench prints the time from the last edge to ref_ok low. The logic
       bench's reference-stop case waits for the logic.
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
     - The en ports are built. The logic bench's register and enable case waits for the
       logic.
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
     - The logic bench and the model's sweep over 200 to 320 MHz. Waits for the logic.
   * - R13
     - The search's low preset and the ``under`` trip point were one level (0.29 VDD). A code
       whose line is 1.003T there locks a few millivolts above the trip point, so a 10 mV
       offset holds ``under`` and the start ends in cal_fail.
     - serious
     - vwin gives the search its own low preset at 0.33 VDD, and its comparators trip at
       0.26 and 0.74 VDD, outside the band edges by more than three times their offset.
     - The vwin block bench prints the trip points and presets. The loop bench's code choice
       uses 0.33 VDD. The cold-start cases wait for the logic and the model.

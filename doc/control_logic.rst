Control logic
=============

``dll_ctrl`` (``rtl/dll_ctrl.sv``) runs on clk_div, the reference divided by 8 (25 to 40 MHz).
It starts the loop, picks the load code, releases the charge pump and then watches the loop
for lock, loss of lock and harmonic lock. Every failure sends it back to the VDD preset, so the
loop starts again by itself once the cause has gone. A small register block gives software the
enables, the code, the phase generator's code and the status.

Ports
-----

=============================================  =======  ==============================================
port                                           dir      meaning
=============================================  =======  ==============================================
clk, rst_n                                     in       clk_div, and reset (ANDed with ref_ok outside)
tap_q[7:0], under, over                        in       asynchronous, two-flop synchronised
code[2:0], preset[1:0], pump_en                out      preset: 0 released, 1 VDD, 2 vmid, 3 vlow
phase_code[5:0], phgen_en                      out      to mux32 and phinterp
locked, lol, harmonic_err, cal_fail            out      status
reg_we, reg_addr[2:0], reg_wdata[7:0],         in, out  register port on clk_div
reg_rdata[7:0]
=============================================  =======  ==============================================

Bit k−1 of tap_q is the sampler on tap 4k, clocked by ph0. rst_n is asserted asynchronously.
It sets preset to VDD and drops pump_en at once, without a clock edge, because a stopped
reference also stops clk_div. Every output comes from a flop, apart from reg_rdata, which is
a plain read multiplexer.

Cold start
----------

The sequencer steps through the states below. The state number can be read in the status
register.

=====  ========  =========  =======  =====================================================
state  name      preset     pump_en  what happens
=====  ========  =========  =======  =====================================================
0      preset    VDD        0        waits PRESET_CYCLES, then starts the search
1      search    vmid       0        tries bits 2, 1 and 0 of the code, one step each
2      low       vlow       0        one step on the chosen code
3      release   VDD        0        waits RELEASE_CYCLES and checks the chosen code
4      acquire   released   1        counts towards lock, for at most ACQUIRE_CYCLES
5      locked    released   1        watches for loss of lock and harmonic lock
=====  ========  =========  =======  =====================================================

In the search each step drives a trial code, waits STEP_CYCLES and then reads the synchronised
pattern. It keeps the trial bit when the line reads shorter than T, so after three steps the
code is the largest one whose line is shorter than T at vmid, or code 0 when none is. The low
step drives that code with VCTRL preset to vlow. If the line still reads shorter than T there,
the code goes one up, except that code 7 stays 7. In the release state VCTRL goes back to VDD.
If the chosen code still reads longer than T even at VDD, no code has a lock point in the
window, so the search has found no code. The logic then sets cal_fail and starts again from
the preset. Otherwise pump_en rises, the PFD's arm flop lets the next ph0 edge pass, so the
first edge the PFD compares is ph32, and the loop pulls the line up from below T.

For example, at 250 MHz (T = 4 ns) with the tt characterisation the search tries code 4, whose
line is 3.76 ns at vmid and is kept, then code 6 (4.36 ns) and code 5 (4.07 ns), which are
both rejected. Code 4 spans 5.51 ns at vlow, so it stays, and the loop locks at 0.555 V.

The waits are parameters in cycles of clk_div:

==============  =====  ===================================================================
parameter       value  reason
==============  =====  ===================================================================
PRESET_CYCLES   4      0.16 µs at 200 MHz, many preset time constants
STEP_CYCLES     5      the synchroniser takes two, which leaves three (24 reference
                       cycles, 75 ns at 320 MHz) for the preset and the bias to settle
RELEASE_CYCLES  4      VCTRL back at VDD and the last pattern read from there
LOCK_CYCLES     16     128 reference cycles, many loop time constants
LOSS_CYCLES     4      consecutive bad cycles before lol
ACQUIRE_CYCLES  64     limit from pump release to lock
==============  =====  ===================================================================

A step's decision uses the pattern that the samplers took three clk_div cycles after the code
or preset changed. The tt characterisation that the logic bench uses
(``tests/cases/model_tt.json``, from the schematic) gives a preset time constant of 8.7 ns and
a bias lag of 6.5 ns. After 72 ns, the shortest case at 320 MHz, the line has then moved to
within about 0.1 % of the VCTRL step, which is far less than one code's step in line length.

The whole sequence before pump release is 28 cycles, 1.12 µs at 200 MHz and 0.70 µs at
320 MHz. The plan's budget is 2.1 µs to lock at 200 MHz against the 3 µs limit.

Reading the sampler pattern
---------------------------

Tap t is high when its last rising edge came within half a period. For a line of length L
near one period T, tap t is high when t > 16T/L, so a line a little shorter than T shows taps
4 to 12 low and 20 to 32 high. A line of two periods or more shows two or more rising
boundaries. The logic reads the pattern in three ways:

==========  ============================================  ===========================
reading     rule                                          used by
==========  ============================================  ===========================
shorter     no falling boundary from tap 4 to tap 32      search, low and release
one period  taps 4 to 12 low, taps 20 to 28 high          lock and loss of lock
harmonic    two or more rising boundaries                 acquire and locked
==========  ============================================  ===========================

Tap 32 tells the two sides of T apart. With T < L < 8T/7 its last edge has not arrived yet,
so it reads low while tap 28 still reads high. The search therefore reads tap 32 as a real
sample, and tap 28 high with tap 32 low is a line longer than T. Only the lock and loss-of-lock
checks read taps 16 and 32 as either value, because they sit on an edge once the loop is
locked. If the search also ignored tap 32, it would accept lines up to 8T/7 as shorter than
T. At vmid it would keep a code up to 14 % too long, and at the low step it would take a code
up whose lock point lies below the window (for example at 250 MHz with 10 % band overlap, a
code spanning 4.48 ns at vlow). Every restart would repeat the choice.

vlow is the search's own low preset at 0.33 VDD, not the 0.29 VDD band edge. A code kept at
vlow then locks at or above 0.33 VDD, which leaves 0.07 VDD (84 mV) to the ``under``
comparator's trip point at 0.26 VDD. The window comparators trip at 0.26 and 0.74 VDD,
outside the 0.29 and 0.71 VDD band edges that the range rows use by more than three times
their offset, so a valid lock never sits on a trip point.

Lock, loss of lock and faults
-----------------------------

``locked`` is set once the pattern has read one period with ``under`` and ``over`` low for 16
cycles in a row, and it must happen within 64 cycles of pump release. In the locked state,
four cycles in a row with VCTRL outside the window or a pattern that no longer reads one
period set ``lol`` and restart from the preset. The window matters because a loop pinned at
a rail can still show a one-period pattern. Two or more rising boundaries, in the acquire or
the locked state, set ``harmonic_err`` and restart at once.

``cal_fail`` is set when the search finds no code or when no lock comes within 64 cycles, and
the sequencer then starts again from the preset. It never comes with ``locked``, and it clears
when a later attempt locks. ``lol`` and ``harmonic_err`` stay set until reset or a search
restart, so software can see that something happened even after the loop has locked again.

ref_ok low (a stopped reference) resets the whole block at once, registers included, holds
preset at VDD and drops pump_en. When the reference returns, ref_ok rises and a new cold start
begins.

Registers
---------

The register port is written on a rising clk edge with reg_we high, and reg_rdata follows
reg_addr without a clock. Addresses 5 to 7 read 0.

=======  =======  ====  =====  ========================================================
address  name     bits  reset  meaning
=======  =======  ====  =====  ========================================================
0        control  0     1      dll_en: low holds the preset at VDD with the pump off
                  1     0      phgen_en, to mux32 and phinterp
                  2     0      write 1 to restart from the preset and clear lol,
                               harmonic_err and cal_fail (reads 0)
1        code     2:0   0      load code in use (read only)
2        force    7     0      use the forced code, from the next restart, without a search
                  2:0   0      forced code
3        phase    5:0   0      phase_code, to mux32 and phinterp
4        status   0     0      locked
                  1     0      lol
                  2     0      harmonic_err
                  3     0      cal_fail
                  7:4   0      state number (table above)
=======  =======  ====  =====  ========================================================

A forced code still goes through the release check and the lock count, so a code that cannot
lock at the present reference ends in cal_fail.

Verification
------------

The testbench (``tb/``) closes dll_ctrl around the phase-domain model in cocotb on Icarus.
On every falling clk edge the harness runs the model for eight reference cycles with the code,
preset and pump_en that dll_ctrl drives, then drives tap_q, under and over from the model.
A lock time runs from the release of reset to the first reference cycle after which
\|e\| ≤ T/128 holds to the end of the run. The seed of a start sets VCTRL before reset, the
reference cycle within clk_div's period at which reset is released, and the samplers' random
reads at an edge. The VDD preset wipes out the first, so seeded lock times differ by eight
reference cycles at most, unless a sampler happens to read at random. The same harness serves
the model bench's cold starts through ``tb.closed_loop.run_starts``.

To put a running loop on a two-period line, the harness forces VCTRL to the level where the
present code's line is 2T − T/32 and holds pump_en low towards the model for two reference
cycles. Without the hold, the edges already in flight leave a gap in ph32 that the PFD reads
as a period of up, and the model pulls itself straight back to one period. A line of exactly
2T would put ph32 on the ph0 edge that arms the PFD, which then holds dn for a whole period.
From 2T − T/32 the model settles onto the two-period lock and stays there for as long as the
logic leaves it (checked at 200, 250 and 320 MHz with the harmonic and loss-of-lock checks
taken out of the RTL).

The logic bench (``benches/logic.py``, ``make logic``) reads the model parameters from
``tests/cases/model_tt.json`` and runs the cases below, then the reset test. It prints
``failures``, ``cases`` and ``unknown_outputs``, each case's figures, and every listed miss by
name. A case that fails stays in the count and the list.

======================  ===================================================================
case                    passes when
======================  ===================================================================
cold_start_200, _250,   locked rises, \|e\| ≤ T/128 held within 3 µs of reset release, one
_320                    period at the end
forced_harmonic         with the loop locked, VCTRL is forced to a two-period line, then
                        harmonic_err rises, the pump is dropped and the loop locks again on
                        one period
calibration_fails       at 100 MHz, below the range, cal_fail rises and locked never does.
                        Above the range, where even code 0 is longer than T at VDD, cal_fail
                        rises without the pump ever being released
out_of_band_relock      a step just beyond the locked code's band sets lol, and after the
                        step back the loop locks again
reference_stop          with the loop locked the reference stops and ref_ok falls 160 ns
                        later. Preset is then VDD and pump_en and locked are low at once,
                        and a new cold start locks when the reference returns
registers_enables       phase code and phgen_en reach their ports and read back, the status
                        matches the ports, a forced code is used without a search, dll_en
                        low holds the preset and dll_en high starts a cold start that locks
search_tap32            a reference at which one code's line is 1.07 T at vmid. The search
                        must reject that code and the loop must lock
search_low_preset       a reference at which the searched code is 1.01 T at vlow must keep
                        that code and lock above ``under``. Code 7 still short at vlow stays 7
======================  ===================================================================

The reset test (``tb/reset_test.sv``) runs in Icarus alone. It asserts reset before the first
clock edge with X on tap_q, under and over, keeps those inputs unknown for two cycles after
release, later asserts reset again in the middle of a cycle, and reads every register address
in each phase. It counts the outputs that ever held an X or Z bit.

Results
-------

The figures below come from the logic bench at commit d34d4d4, run as ``signoff sim
signoff/birch_taps.toml logic`` (31 s of CPU). They are from the
model with the tt parameters characterised on the schematic, with dll_ctrl in Icarus. Lock
times run from the release of reset, or from the event named.

==================  ======  ============================================================
case                result  figures
==================  ======  ============================================================
cold_start_200      pass    \|e\| held after 1.28 µs, locked at 1.91 µs, code 7, 0.550 V
cold_start_250      pass    \|e\| held after 1.06 µs, locked at 1.53 µs, code 4, 0.555 V
cold_start_320      pass    \|e\| held after 0.85 µs, locked at 1.24 µs, code 1, 0.540 V
forced_harmonic     pass    250 MHz, forced to 0.268 V, locked again 1.64 µs after the force
calibration_fails   pass    100 MHz, cal_fail at 7.39 µs, never locked. 538.6 MHz, cal_fail
                            at 0.43 µs, pump never released
out_of_band_relock  pass    step to 137.9 MHz, lol 0.40 µs later, \|e\| held 1.04 µs after
                            the step back
reference_stop      pass    VCTRL drained to 0 V before ref_ok fell, \|e\| held 1.06 µs
                            after the new release
registers_enables   pass    \|e\| held 1.06 µs after dll_en rose again
search_tap32        pass    284.6 MHz, code 4 is 1.07 T at vmid and rejected, code 3 kept,
                            \|e\| held after 0.97 µs
search_low_preset   pass    149.1 MHz, code 7 is 1.01 T at vlow and kept, locked at
                            0.401 V against the 0.312 V trip point. At 146.2 MHz code 7 is
                            still short at vlow and stays 7
==================  ======  ============================================================

The reset test found no unknown output in 74 checks of the ten outputs.

With the tt curves only code 7 can be the search's choice and still be just long enough at
vlow. Each code's line at vlow is 1.45 to 1.50 times its line at vmid, and adjacent codes are
only 7 to 13 % apart, so any lower code that the search keeps at vmid is far longer than T at
vlow. That is why search_low_preset runs below the 200 MHz range. The out-of-band step goes
down, because an upward step beyond code 4's band would leave a pattern that no longer reads
one period, and the case is meant to end on the window.

To see that the cases can fail, we also ran them on five copies of the RTL with one line
changed each, with the same parameters. A search that ignores tap 32 failed search_tap32
(code 4 kept at vmid). Taking out the harmonic check failed forced_harmonic (no
harmonic_err). Letting code 7 step up at vlow failed search_low_preset (code 0 at release).
Leaving ``under`` and ``over`` out of the lock test failed calibration_fails (locked at
100 MHz) and out_of_band_relock (no lol). Releasing the pump without the check at VDD failed
calibration_fails (the pump released at 538.6 MHz). Every other case passed on each copy.

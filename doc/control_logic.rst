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
clk                                            in       clk_div
rst_n                                          in       power-on or system reset, asynchronous
ref_ok                                         in       from refdet, low while the reference is missing
tap_q[7:0], under, over                        in       asynchronous, two-flop synchronised
code[2:0], preset[1:0], pump_en                out      preset: 0 released, 1 VDD, 2 vmid, 3 vlow
phase_code[5:0], phgen_en                      out      to mux32 and phinterp
locked, lol, harmonic_err, cal_fail            out      status
reg_we, reg_addr[2:0], reg_wdata[7:0],         in, out  register port on clk_div
reg_rdata[7:0]
=============================================  =======  ==============================================

Bit k−1 of tap_q is the sampler on tap 4k, clocked by ph0. Every output comes from a flop,
apart from reg_rdata, which is a plain read multiplexer.

Resets
------

The block has two reset domains. rst_n resets everything, and it is the only reset of the
registers and the sticky status flags. ref_ok resets the sequencer alone, so a stopped
reference does not lose what software has written or what the status has recorded.

=======================  ===============================================  ========================
reset                    clears                                           keeps
=======================  ===============================================  ========================
rst_n low                every flop: registers, sticky flags, ref_lost,   nothing
                         sequencer, input synchronisers
ref_ok low, rst_n high   the sequencer: state, counters and code,         registers, lol,
                         preset to VDD, pump_en and locked low. Sets      harmonic_err, cal_fail
                         ref_lost
=======================  ===============================================  ========================

Every flop's asynchronous clear is rst_n or ref_ok itself, never a gate of the two, so a clear
never waits for an edge that a gate did not pass on. Each of the two has its own two-flop
synchroniser on clk, and ready is high when both are. A low rst_n or ref_ok clears its pair at
once, and ready falls without a clock edge. This matters because a stopped reference also stops
clk_div. While ready is low, code, preset, pump_en, locked and the status register's state field
read their reset values at once (code 0, preset VDD, pump_en and locked low, state 0), and every
clk edge clears the sequencer's flops synchronously. rst_n also clears them asynchronously. The
release is synchronous: ready rises on the second clk edge after rst_n and ref_ok are both high,
and the sequencer runs from the next one. A cold start therefore begins two clk_div cycles
(50 to 80 ns) after rst_n is released. The sticky flags take no sequencer event while ready is
low.

While the reference returns, ref_ok may drop again for a moment. Every drop clears its
synchroniser, so the sequencer starts over with its two-edge release and then the full VDD
preset, and nothing is released from a partly settled state. A runt on rst_n that is too short
to reset every sequencer flop cleanly could leave the state in the preset with the pump still
enabled. The preset state therefore drives preset, pump_en and locked again on every cycle,
which puts such a case right within one clk_div cycle.

ref_lost is a flop on clk, reset by rst_n alone. It is set on the second clk edge after the
reference returns, because clk_div does not run while the reference is gone. It samples ready
through one more flop, since ready falls asynchronously and could
otherwise leave the status bit metastable. A drop counts only after the sequencer has run once
since power-on, so a reference that is not yet there at power-on does not set ref_lost.
Software clears it by writing one to it, and a drop in the same cycle as the clear wins.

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
both rejected. Code 4 spans 5.56 ns at vlow, so it stays, and the loop locks at 0.555 V.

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
320 MHz, plus the two cycles of the reset release. The plan's budget is 2.1 µs to lock at
200 MHz against the 3 µs limit.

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
when a later attempt locks. ``lol`` and ``harmonic_err`` stay set until rst_n or a restart
written by software, so software can see that something happened even after the loop has
locked again.

When the reference stops, refdet drops ref_ok 120 to 200 ns after the last edge. The
sequencer's outputs take their reset values at once (see Resets), which holds preset at VDD
with the pump off and drops locked, and ref_lost records the event. When the reference returns, the sequencer starts again from
the preset with the registers as software left them. With dll_en low it stays in the preset,
and with a forced code it takes that code without a search.

Registers
---------

The register port is written on a rising clk edge with reg_we high, and reg_rdata follows
reg_addr without a clock. The reset column gives the value after rst_n. ref_ok low sets
ref_lost and otherwise changes only what belongs to the sequencer, which is the code register
and the locked and state fields of the status register. ref_lost has an address of its own,
because the status register is full. Addresses 6 and 7 read 0, and so do the unused bits.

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
5        events   0     0      ref_lost: ref_ok fell since the last clear. Write 1 to
                               clear, and writing 0 leaves it as it is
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

========================  ===================================================================
case                      passes when
========================  ===================================================================
cold_start_200, _250,     locked rises, \|e\| ≤ T/128 held within 3 µs of reset release, one
_320                      period at the end
forced_harmonic           with the loop locked, VCTRL is forced to a two-period line, then
                          harmonic_err rises, the pump is dropped and the loop locks again on
                          one period
calibration_fails         at 100 MHz, below the range, cal_fail rises and locked never does.
                          Above the range, where even code 0 is longer than T at VDD, cal_fail
                          rises without the pump ever being released
out_of_band_relock        a step just beyond the locked code's band sets lol, and after the
                          step back the loop locks again
reference_stop            with the loop locked, a step beyond the band and back leaves lol set,
                          and software writes the phase code, phgen_en and a forced code. The
                          reference stops and ref_ok falls 160 ns later. Preset is then VDD
                          and pump_en and locked are low at once. The reference returns 1 µs
                          later and ref_ok rises before the second clk edge. Every written
                          register and the sticky flags read as before, ref_lost is set, and
                          the loop locks on the forced code without a search. Writing 0 to
                          ref_lost leaves it set, and writing 1 clears it
reference_stop_disabled   the same stop with dll_en written low before it. After the return
                          dll_en still reads 0, ref_lost is set, and for 3 µs preset stays at
                          VDD with pump_en and locked low. Setting dll_en then starts a cold
                          start that locks
registers_enables         phase code and phgen_en reach their ports and read back, the status
                          matches the ports, a forced code is used without a search, dll_en
                          low holds the preset and dll_en high starts a cold start that locks
search_tap32              a reference at which one code's line is 1.07 T at vmid. The search
                          must reject that code and the loop must lock
search_low_preset         a reference at which the searched code is 1.01 T at vlow must keep
                          that code and lock above ``under``. Code 7 still short at vlow stays 7
========================  ===================================================================

Two reset tests run in Icarus alone, and ``unknown_outputs`` is the sum of the outputs that
ever held an X or Z bit in each. Both read every register address in each phase.

- ``tb/reset_test.sv`` runs the clock throughout. It asserts rst_n before the first clock edge
  with X on ref_ok, tap_q, under and over, and releases rst_n while ref_ok is still low and the
  inputs are unknown. Later it drops ref_ok in the middle of a cycle with rst_n high and the
  inputs unknown, returns it with a 2 ns drop, clears ref_lost, and at the end asserts rst_n in
  the middle of a cycle.
- ``tb/power_on_test.sv`` is power-on as the top level gives it. refdet holds ref_ok low from
  time zero, and clk_div stands still until the reference arrives. rst_n is high at time zero
  and falls at 1 ns for 100 ns with the clock stopped, reading the registers without a clock.
  Then the clock starts, ref_ok rises after its first edge, and the inputs become known two
  cycles later.

Results
-------

The figures below come from the logic bench at commit 3ce8bb8, run from the project's root
as ``signoff sim signoff/birch_taps.toml logic --out build/logic_r41``. They are from the
model with the tt parameters characterised on the schematic, with dll_ctrl in Icarus. The
bench printed ``failures = 0``, ``cases = 11`` and ``unknown_outputs = 0``. Every case's
figures are the same as at commit 648a64f, before each asynchronous clear became rst_n or
ref_ok itself. Lock times run from the release of rst_n, or from the event named.

=======================  ======  =======================================================
case                     result  figures
=======================  ======  =======================================================
cold_start_200           pass    \|e\| held after 1.40 µs, locked at 1.99 µs, code 7,
                                 0.549 V
cold_start_250           pass    \|e\| held after 1.16 µs, locked at 1.60 µs, code 4,
                                 0.555 V
cold_start_320           pass    \|e\| held after 0.95 µs, locked at 1.27 µs, code 1,
                                 0.540 V
forced_harmonic          pass    250 MHz, forced to 0.263 V, locked again 1.64 µs after
                                 the force
calibration_fails        pass    100 MHz, cal_fail at 7.55 µs, never locked. 538.6 MHz,
                                 cal_fail at 0.46 µs, pump never released
out_of_band_relock       pass    step to 138.2 MHz, lol 0.40 µs later, \|e\| held
                                 1.08 µs after the step back
reference_stop           pass    VCTRL drained to 0 V before ref_ok fell and preset to
                                 1.2 V during the stop. Registers and lol kept, ref_lost
                                 set, forced code 4 taken without a search, \|e\| held
                                 0.52 µs after the return
reference_stop_disabled  pass    preset held at VDD for 3.07 µs after the return,
                                 \|e\| held 1.10 µs after dll_en rose
registers_enables        pass    \|e\| held 1.10 µs after dll_en rose again
search_tap32             pass    284.6 MHz, code 4 is 1.07 T at vmid and rejected, code 3
                                 kept, \|e\| held after 1.04 µs
search_low_preset        pass    146.8 MHz, code 7 is 1.01 T at vlow and kept, locked at
                                 0.401 V against the 0.312 V trip point. At 143.9 MHz
                                 code 7 is still short at vlow and stays 7
=======================  ======  =======================================================

The reset test found no unknown output in 117 checks of the ten outputs, and the power-on
test none in 70.

The cold starts lock two clk_div cycles later than at commit 8bd09eb, which had no reset
synchroniser (\|e\| held after 1.32, 1.10 and 0.90 µs, from ``python3 benches/logic.py``
with the same parameters). The differences of 80, 64 and 50 ns are the synchronised release.

With the tt curves only code 7 can be the search's choice and still be just long enough at
vlow. Each code's line at vlow is 1.45 to 1.50 times its line at vmid, and adjacent codes are
only 7 to 13 % apart, so any lower code that the search keeps at vmid is far longer than T at
vlow. That is why search_low_preset runs below the 200 MHz range. The out-of-band step goes
down, because an upward step beyond code 4's band would leave a pattern that no longer reads
one period, and the case is meant to end on the window.

To see that the cases can fail, we also ran all of them on eight copies of the RTL of commit
648a64f with one line or one reset changed each, with the same parameters. A search that
ignores tap 32 failed search_tap32 (code 4 kept at vmid). Taking out the harmonic check failed
forced_harmonic (no harmonic_err). Letting code 7 step up at vlow failed search_low_preset
(code 0 at release). Leaving ``under`` and ``over`` out of the lock test failed
calibration_fails (locked at 100 MHz), out_of_band_relock and reference_stop (no lol).
Releasing the pump without the check at VDD failed calibration_fails (the pump released at
538.6 MHz). Resetting the registers on ref_ok failed reference_stop (control, force and phase
read back reset) and reference_stop_disabled (dll_en set again and the loop started).
Resetting the sticky flags on ref_ok failed reference_stop (lol cleared). Resetting the
sequencer on rst_n alone failed reference_stop (preset released and pump_en and locked high
after ref_ok fell). Every other case passed on each copy. The last three copies are also
tests in ``tests/test_logic_bench.py``.

Control logic
=============

``dll_ctrl`` is not written yet. This page holds the rules it must follow, so that the
RTL, its cocotb bench and the model's search start from the same description. The loop
bench already picks its preset code with the search rule below.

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

Reading the sampler pattern
---------------------------

The eight samplers take taps 4, 8 ... 32 at a ph0 edge. For a line of length L near one
period T, tap t is high when t > 16T/L, so a line a little shorter than T shows taps 4 to 12
low and 20 to 32 high. Tap 32 tells the two sides of T apart. With T < L < 8T/7 its last
edge has not arrived yet, so it reads low while tap 28 still reads high.

The search therefore reads tap 32 as a real sample. A pattern with tap 28 high and tap 32
low is a line longer than T. Only the lock and loss-of-lock checks read taps 16 and 32 as
either value, because they sit on an edge once the loop is locked. If the search also
ignored tap 32, it would accept lines up to 8T/7 as shorter than T and pick a code whose
lock point lies below the window (for example at 250 MHz with 10 % band overlap, a code
spanning 4.48 ns at vlow), and every restart would repeat the choice.

Load-code search
----------------

The search runs with the pump released from its presets only at the end:

1. Preset VCTRL to vmid (0.50 VDD) and find, bit by bit from bit 2, the largest code whose
   line is still shorter than T, or code 0 if none is.
2. Preset VCTRL to vlow and take the next code up if the chosen code's line is still shorter
   than T there. Code 7 stays 7.
3. Preset VCTRL to VDD, raise pump_en, and let the arm flop release the PFD after the next
   ph0 edge.

vlow is the search's own low preset at 0.33 VDD, not the 0.29 VDD band edge. A code kept at
vlow then locks at or above 0.33 VDD, which leaves 0.07 VDD (84 mV) to the ``under``
comparator's trip point at 0.26 VDD. The window comparators trip at 0.26 and 0.74 VDD,
outside the 0.29 and 0.71 VDD band edges that the range rows use by more than three times
their offset, so a valid lock never sits on a trip point. The bands must overlap enough that
some code always locks between 0.33 VDD and the upper band edge. The range rows hold 10 %
over 0.29 to 0.71 VDD, and the model's sweep over 200 to 320 MHz will show the chosen code
and its lock point at every frequency once the model exists.

Lock, loss of lock and faults
-----------------------------

``locked`` is set once the pattern has been that of a one-period line (taps 4 to 12 low, 20
to 28 high) with ``under`` and ``over`` low for 16 cycles. Two or more rising boundaries
set ``harmonic_err`` and restart from preset. VCTRL outside the window, or a pattern that is
no longer a one-period line, for four cycles sets ``lol`` and restarts. ``ref_ok`` low
resets the logic at once, holds preset at VDD and drops pump_en. A search that finds no
code, or no lock within 64 cycles, sets ``cal_fail`` and never sets ``locked``.

Transistor step against the model on the self-biased loop
==========================================================

On the self-biased loop with the larger N diode (commit 01a2ffd) the loop bench's
model_agreement row failed at fast in a clean-clone CI run: the transistor run's time
constant read 8.56 cycles against the model's 5.32 (37.9 %). The same bench on the bias
generator before it had read 3.8 %. Run again at fast (``signoff sim
signoff/birch_taps.toml loop --corner fast`` on commit 131712e, schematic), it gave the
same 8.56 and 5.32 cycles. This note keeps the six attempts that followed and the cause
found at last: the closed-loop runs' 20 ps step limit left an integration error on the
pump's charge a cycle as large as the step itself. Every figure of attempts 1 to 6 below
was read from runs with that step limit.

Cause found first: a free static error
--------------------------------------

The run was a single T/512 step (7.8 ps) from the settling run's lock, and its time
constant was fitted towards a static error fitted freely from the same run. Its first
error was −20.5 ps, not the −13.5 ps of the step and the static error, because the
line's first launches out of rest are short, and that start decayed on its own time
scale under the step. Over 18 cycles the fit could not tell the two apart, so the time
constant it read moved by up to 60 % with small changes of the start (5.4 cycles on
commit c9a7a25, 8.6 on 01a2ffd, with the same loop figures).

Attempt 1: the difference of two runs, VCTRL offset
---------------------------------------------------

Two runs of the whole DLL from the same lock, with VCTRL moved so that tap 32 starts
early by 2T/1024 and 5T/1024 (the fast run) or by T/1024 and 3T/1024 (the others), and
the time constant fitted to the difference of their errors towards zero (commit 2b590d0
and its working tree). The model took the whole VCTRL node that
the pump charges, 0.815 pF at fast against the loop capacitor's 0.683 pF, from an AC run
of the DLL deck, because against the difference the loop capacitor alone left the model
23 % fast. Results, schematic and model, 250 MHz unless named:

.. list-table::
   :header-rows: 1

   * - run
     - τ transistors (cycles)
     - τ model (cycles)
     - model_error_pct
   * - fast
     - 6.89
     - 6.81
     - 1.2
   * - slow
     - 16.27
     - 16.66
     - 2.4
   * - tt
     - 13.46
     - 10.66
     - 20.8
   * - tt, 200 MHz
     - 3.69
     - 8.13
     - 120.5
   * - tt, 320 MHz
     - 11.46
     - 14.61
     - 27.6

At slow the second run with the first starts began 34.1 ps early, outside the lock
tolerance of T/128, because the launches out of rest add 15 ps there and the whole DLL's
static error lies 3 ps beyond the settling run's, so the starts were moved to T/1024 and
3T/1024.

Attempt 2: the difference of two runs, reference period stepped
---------------------------------------------------------------

Moving VCTRL left the pump's replica and buffer a step away from it, so their settling
came into the difference. The runs were started in the settling run's end state, VCTRL
and pump alike, with the reference's period changed so that tap 32 starts T/1024 and
3T/1024 early (commit 1de0f80):

.. list-table::
   :header-rows: 1

   * - run
     - τ transistors (cycles)
     - τ model (cycles)
     - model_error_pct
   * - fast
     - 8.72
     - 6.78
     - 22.2
   * - slow
     - 19.90
     - 15.28
     - 23.2
   * - tt
     - 17.22
     - 10.60
     - 38.5
   * - tt, 200 MHz
     - 3.58
     - 8.08
     - 125.7
   * - tt, 320 MHz
     - 16.08
     - 14.45
     - 10.1

The settling run,
with the behavioural line and the same pump, loop capacitor and bias input, settled in
16.6 cycles at slow, 11.2 at tt and 7.9 at fast, close to the model without its bias
lag and tap-0 share (17.2, 12.2 and 8.3 cycles). So the whole DLL settles 10 to 20 % more slowly than the
same loop on the behavioural line, where the model's bias lag and tap-0 share make it 10
to 15 % faster. At 200 MHz the difference of the two runs holds for four cycles and then
falls faster than any first-order decay, and the up and down pulse widths show the same
shape, so the loop there is not first order.

Attempt 3: what it is not
-------------------------

These were measured and ruled out, each on the schematic:

- The line and the bias generator have no slow tail of their own: an open-loop line
  (code 6, fast) moved tap 32 by 14 ps within two launches after a 4 mV step of VCTRL
  and then held within ±0.4 ps over 25 launches.
- The PFD and pump deliver their DC current per second of phase error: with inputs
  10 ps apart either way, 19.2, 12.5 and 25.7 µA at tt, slow and fast against 18.5,
  13.0 and 26.0 µA at DC.
- Lags of the pump's up and down currents (46 and 54 ns at tt, 67 and 82 ns at slow,
  38 ns both at fast, from a 10 mV step with the pump held on), put into the model, made
  it faster, not slower.
- A 10 mV step of VCTRL with the PFD's inputs in phase moves the pump's net charge for
  about ten cycles, 54 aC a millivolt in all at every corner, in the direction of the
  step: the model would again be faster with it.

One thing was seen and not explained: in the whole DLL the difference of the up and down
pulse widths between the two runs does not follow the difference of their errors read at
the taps. At slow it is 1.1 times that difference at the start and 0.81 times it from
cycle 20 on, at fast 0.6 times at the start and twice it at the end, while the PFD and
pump alone turn an input offset into 0.96 to 1.03 times the DC current. Read cycle by
cycle, the time from the PFD's dn output rising to its up output rising, less the error
read at the taps, holds within 1.5 ps in both runs at slow (30.3 to 31.7 ps), but at fast
it is 15.2 ps with tap 32 18 ps early and 18.7 ps with it 8 ps early, so at fast the
PFD's view of the error is not the taps' view less a constant. The next look is at the
PFD's inputs and outputs in the whole DLL against the PFD alone driven by the same edges.

Attempt 4: the PFD's inputs behind a buffer
-------------------------------------------

The PFD reads ph32 and ph0 through its own kit buffers, whose loads (the up, dn, arm and
twin flops' clocks) change with the detector's state, so the tap crossings could move with
the error. The same pair of runs at fast, re-using the settling state of attempt 2, was
run with the PFD's inputs fed differently (schematic, diagnostic decks):

.. list-table::
   :header-rows: 1

   * - PFD inputs
     - τ of the step (cycles)
   * - as drawn
     - 8.72
   * - the bias generator's input fed from VCTRL through an ideal buffer instead
     - 8.54
   * - through ideal voltage buffers from the taps
     - 5.47
   * - through one more kit buffer each
     - 6.29

With one more kit buffer in front of each PFD input, in the DLL and in the settling run,
the whole bench gave 3.93, 4.17 and 22.3 cycles at fast, tt and slow against the model's
6.78, 10.60 and 15.28 (73, 154 and 32 %). At fast and tt the difference of the two runs
now held for four or five cycles and then fell faster than first order, and at tt it
crossed zero and ended at −0.9 ps: the two runs, locked at references 7.8 ps apart, end
at VCTRLs 2 mV apart, where the whole DLL's static errors differ by 0.9 ps. With the
buffers inside the PFD cell, two of the pump bench's six samples at slow fell outside the
±20 ps charge error, because the added devices reshuffled the mismatch draws of all that
follow them (the spread of the six stayed at 11.8 ps). The buffers were taken out again.

Attempt 5: a VCTRL offset with the pump's nodes moved along
-----------------------------------------------------------

Back to two runs with VCTRL offset, which end at the same lock, but with every node of the
pump's saved state moved by its DC slope against VCTRL (two operating points of the idle
pump 10 mV apart: 1.0 for vrep, 0.97 for vbuf, 0.8 for the amplifier tails) times the run's
offset (commit 898a577 and the note commit after it). Results, schematic and model:

.. list-table::
   :header-rows: 1

   * - corner
     - τ transistors (cycles)
     - τ model (cycles)
     - model_error_pct
   * - fast
     - 7.40
     - 6.81
     - 8.1
   * - slow
     - 16.64
     - 16.66
     - 0.1
   * - tt
     - 14.08
     - 10.66
     - 24.3

At tt the difference of the runs decays by 0.95 to 0.96 a cycle over cycles 8 to 16 and by
0.92 a cycle before and after, as if a slow mode of 15 to 20 cycles rode on the step. The
same pair at tt, run again with the pump's nodes saved, shows where it is: between the two
runs VCTRL differs by 2.06 mV at the start and 0.10 mV after 40 cycles, but the pump's
reference ipump differs by 0.28 mV at the start and still 0.08 mV after 40 cycles, and
vff, which sets the sources, by 0.27 and 0.12 mV. The reference chain of the self-biased
pump (ipump on the gates of the sinks and of the 3:1 copy into vff, about 5 pF, and vff
on the sources, about 10 pF) follows VCTRL with a time constant of about 25 cycles, 2.5
times the loop's own, and the sinks and sources follow it through different poles. vrep
trails VCTRL by 0.2 to 0.3 mV through the whole run.

Attempt 6: a pump reference fast against the loop
--------------------------------------------------

An AC run of the bias generator and the idle pump (VCTRL swept, schematic) put ipump's
pole at 2.8 MHz and vff's answer at 2.3 MHz at tt, 1.9 and 1.6 MHz at slow: level with
the loop's bandwidth. The reference diode was made short (L = 2 µm) and run at five times
the current, and the source diode short (L = 1 µm) at twice the current, so that ipump
and vff followed VCTRL at 16 and 10.6 MHz at tt and 11 and 7.7 MHz at slow, the sinks'
and sources' currents within 3 % of before (commit 1fe5c95). The pump's rows held at
every corner (charge error at slow −13.8 to 17.7 ps) and power at tt rose from 4.83 to
4.91 mW. The loop bench at tt then read 18.83 cycles against the model's 10.83 (42.5 %),
worse than before.

Cause: integration error in the closed-loop runs
------------------------------------------------

Diagnostic pairs of the whole DLL at tt (the bench's two transistor decks cut to 16 to 30
cycles, with pump nodes and the PFD's buffered inputs saved) compared the VCTRL step a
cycle with the pump current times the difference of the two runs' errors over the VCTRL
node's capacitance:

- As drawn, the VCTRL step was 0.87 of that at the first cycle, 0.53 to 0.55 from cycle 9
  to 21 and 0.78 at cycle 36.
- With vbuf replaced by an ideal copy of VCTRL it went 0.91, 0.58, then up to 1.17.
- With ipump, vff and vbp held at their lock values as well, 0.92, 0.61, 1.10, 0.89.
- With the pump replaced by ideal currents switched by the PFD's outputs, VCTRL followed
  those currents to within 5 %, but the integral of up less dn, against the PFD's own
  buffered inputs, went from 1.52 to 0.70 and back to 0.84 over 28 cycles.

Each part alone was clean:

- The open-loop whole DLL (pump_en low, VCTRL stepped by 2 mV by a source) moved tap 32
  by 7.66 ps within two cycles and then held within 0.05 ps for 30 cycles.
- The VCTRL node, pump idle, is 0.89 to 0.95 pF from 100 kHz to 300 MHz (AC run of the
  DLL deck).
- The PFD and pump alone, VCTRL held, inputs −40 to +10 ps apart, with 1 ps steps: 18.0
  to 18.5 aC a ps of phase error a cycle, straight.

The same PFD and pump decks with the loop decks' step limit of 20 ps were not straight.
Net charge in ten cycles at tt against the input offset (ph32 late, ps):

.. list-table::
   :header-rows: 1

   * - step limit
     - −12
     - −11
     - −10
     - −9
     - −8
     - −7
     - −6
   * - 1 ps (reference)
     - 3.177
     - not run
     - not run
     - 2.629
     - not run
     - not run
     - 2.083
   * - 5 ps
     - 3.181
     - 2.998
     - 2.815
     - 2.633
     - 2.449
     - 2.260
     - 2.077
   * - 7 ps
     - 3.157
     - 2.967
     - 2.773
     - 2.594
     - 2.411
     - 2.229
     - 2.052
   * - 10 ps
     - 3.283
     - 3.116
     - 2.951
     - 2.748
     - 2.532
     - 2.346
     - 2.248
   * - 20 ps
     - 1.948
     - 1.371
     - 0.809
     - 0.771
     - 1.141
     - 1.392
     - 0.523
   * - 20 ps, reltol 1e-4
     - 3.220
     - 3.029
     - 2.856
     - 2.686
     - 2.477
     - 2.470
     - 2.312

(fC; trtol=1 and Gear integration did no better.) With 20 ps steps the charge a cycle was
off by up to 150 aC, 8 ps of phase error, and not even monotonic in the offset, so the
loop in the transistor runs followed the time grid as much as the circuit. The same error
explains what attempt 3 could not: the PFD's view of the error drifting away from the
taps' view. The pump bench's charge error, also read with 20 ps steps, moved by no more
than 0.8 ps with 5 ps steps (−13.77 to 17.78 ps at slow, −6.48 to 16.22 ps at tt, −4.30
to 15.75 ps at fast, against −13.83 to 17.68, −6.77 to 15.40 and −4.60 to 15.27), because
it integrates an idle pump with no PFD edge under way, and keeps its step.

Fix and result
--------------

The settling run and the two transistor runs take at most 7 ps a step (commit 79b8d84),
which costs about 2.3 times the CPU time of 20 ps; the two transistor runs run at once.
The pump reference of attempt 6 was taken out again (commit b1fbc22): with 5 ps steps it
read 9.61 cycles against 10.83 (12.6 %) and the reference as drawn 9.37 against 10.66
(13.7 %), so the faster reference bought nothing for its 0.08 mW. Loop bench with 7 ps
steps, schematic and model (``signoff sim signoff/birch_taps.toml loop --corner C`` on
commit 79b8d84):

.. list-table::
   :header-rows: 1

   * - corner
     - τ transistors (cycles)
     - τ model (cycles)
     - model_error_pct
     - static error, settling run (ps)
     - static error, transistor runs (ps)
   * - tt
     - 9.33
     - 10.66
     - 14.25
     - −6.68
     - −8.27
   * - slow
     - 14.94
     - 16.66
     - 11.51
     - −17.81
     - −20.99
   * - fast
     - 6.30
     - 6.81
     - 8.11
     - −5.84
     - −6.84


The row holds at every corner, and the self-biased loop goes into the submitted design.
The transistor runs' static error, read from runs that have not settled (their common
part still moves by 0.05 to 0.1 ps a cycle), lies 1.0 to 3.2 ps beyond the settling
run's, and at slow outside ±20 ps; the static_error row reads the settled settling run
(R25 in the review table). At 200 and 320 MHz at tt, see doc/model.rst.

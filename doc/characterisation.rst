Block characterisation for the phase-domain model
=================================================

The phase-domain model (``model/``) runs the DLL one reference cycle at a time
from a few block figures at one corner: the line's delay against VCTRL and
code, the pump currents, the capacitance of the VCTRL node, the PFD's reset overlap, the
window comparators' levels and two time constants. ``benches/characterise.py``
measures them on transistors and writes them to one JSON parameter file, which
``model.load_parameters`` reads. It takes the kit corner and the cells from
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, as the loop bench does, and it
shares nothing with the other benches, so the model bench runs it again at
every corner. ``characterise(run, corner)`` returns the file's contents, and
``line_points(run, points)`` gives the line at any list of (code, VCTRL)
points for the loop bench's own use.

What is measured
----------------

Every deck is written by the script and run by ngspice with one thread. The
values are those of the tt run of ``signoff sim benches/characterise.toml characterise
--corner tt`` recorded with commit c19be11 (schematic).

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - how
     - tt
   * - ``line.delay_ns``
     - ``line_points.sp``
     - tap 0 to tap 32 of one launch edge, followed through taps 8, 16 and 24,
       for codes 0 and 7 at 0.26, vlow, vmid and 0.71 VDD and for codes
       1 to 6 at vmid (the levels the window comparators give in the same run).
       The committed tt file (``tests/cases/model_tt.json``) was written before
       the set was cut and also holds 0.42 and 1.0 VDD and every code at vlow
     - code 4: 5.559 ns at vlow, 3.759 ns at vmid
   * - ``pump``
     - ``pump_window.sp``
     - DC sweep of VCTRL in 1 mV steps through a pump held at up and one held
       at dn, each with its own bias generator on the swept VCTRL for its
       reference, read at 14 points from 0.1 to 0.9 VDD
     - 20.68 µA up and dn at 0.42 VDD
   * - ``window``
     - ``pump_window.sp``
     - the same sweep through the window comparators: under falling and over
       rising through mid-supply, and the mean of vmid and vlow
     - 0.3115, 0.8885, 0.6013 and 0.3964 V
   * - ``vctrl_capacitance_pf``
     - ``vctrl_node.sp``
     - an AC run at 1 MHz of the whole DLL deck with pump_en low and VCTRL held at
       mid-supply, the node that the pump charges (``loopcap.sp`` prints the loop
       capacitor alone beside it, ``loop_capacitance_pf``)
     - 0.894 pF on the self-biased cells (the loop capacitor alone 0.758 pF)
   * - ``reset_overlap_ns``
     - ``pfd.sp``
     - mean of the last two intervals with up and dn both high, in five cycles
       of in-phase inputs from one source through 200 Ω, with the PFD armed at
       2.5 ns and driving a pump held at mid-supply
     - 0.4234 ns
   * - ``preset_tau_ns``
     - ``preset.sp``
     - time between 80 % and 10 % of the remaining step over ln 8, for a pump
       with its own loop capacitor and window comparators presetting VCTRL
       from 0 to vmid and from VDD to vlow, the slower of the two
     - 8.70 ns (8.26 ns to vlow)
   * - ``bias_lag_ns``
     - ``rest_lag.sp``
     - vcn and vcp after VCTRL steps of 30 mV about vmid on the line deck with
       the reference resting, read as ``preset_tau_ns`` is, the slower of the
       two. The large steps of the line run gave the slowest lag of the whole
       window (6.48 ns in the committed tt file), where the loop moves VCTRL
       by millivolts about its lock point
     - 
   * - ``tap0_share``
     - ``line_points.sp``
     - slope of tap 0's delay after its reference edge against the line delay,
       codes 0 and 7 over their points, the mean of the two. Tap 0 comes after
       the launch's replica cell and the first columns, so it moves with VCTRL
       too
     - 

The pump and window figures come from a single sweep, and the bias lag costs
seconds, because no edge runs.

The line run
------------

All line points come from one transient of the loop bench's line deck
(``line_netlist``: refbuf, bias, matrix, the merged tap loads and the ADC
drivers). The script replaces its reference by a PWL source and drives VCTRL
and the three code bits by PWL sources too, so the deck needs no ``.control``
loop. The points are grouped by VCTRL from 1.0 VDD down. The reference rests
high, then clocks the line for three periods at the first point. After that it
rests between points. A code change or VCTRL step comes only once the last
pulse has left the line (16 ns after its trailing edge), and the next launch
follows 1 ns after a code change or 40 ns after a VCTRL step, about six bias
time constants. The deck checks that the traced taps are low at every change.

Each point gets a wake-up launch and then the counted launch one period later,
as 2 ns pulses at 250 MHz like the loop bench. At vlow and below both come at
125 MHz with 4 ns pulses (see the note on the characterisation losing 2 ns
pulses in the launch). Launches and tap-0 edges are paired by count, because
at slow tap 0 comes up to 6 ns after its reference edge. Only counted launches
are followed to tap 32, and a trace whose longest hop is more than 1.5 times
its shortest is taken as lost, as it is when its pulse died. A lost point is
left empty in the file, and the run fails if codes 0 or 7 miss one. At each
VCTRL the codes go in the order that turns a load bit off the fewest times
over the run (for example 0, 1, 3, 2, 6, 4, 5, 7 at vmid), because a load
switched off while its node rests high keeps a floating plate that the next
fall drives below ground.

The time step is limited to 1 ns instead of the loop bench's T/50, because the
same run with 80 ps steps took 1.8 times as long, most of it in the rests. The
edges are still set by the truncation error with ``trtol=15``. Raising it to 30 saved
13 % and moved code 0 at 1.0 VDD by 0.8 %, so it stays at 15.

Why every point has a wake-up edge
----------------------------------

We first counted a single edge after each rest. The table compares the first
edge after a change with the second, one period later (tt, schematic,
two exploratory runs of the characterisation recorded with commit c19be11).

.. list-table:: First and second launch edge after a change, tt
   :header-rows: 1

   * - change
     - first (ns)
     - second (ns)
     - first against second
   * - code 7 to 4 at 0.6 V (two bits off)
     - 3.951
     - 3.759
     - +5.1 %
   * - code 4 to 0 at 0.6 V (one bit off)
     - 2.809
     - 2.540
     - +10.6 %
   * - code 0 to 4 at 0.72 V (bits on)
     - 3.366
     - 3.372
     - −0.2 %
   * - VCTRL 0.72 to 0.396 V at code 4, 40 ns settle
     - 5.429
     - 5.445
     - −0.3 %
   * - code 4 to 7 at 0.396 V (bits on)
     - 6.724
     - 6.706
     - +0.3 %

So a first edge is off by 5 to 11 % after a bit turns off and by 0.3 % or
less otherwise. A single edge after a rest also depends on the time step. The
same schedule run with a 1 ns and an 80 ps maximum step gave lone edges up to
2.9 % apart (code 5 at 0.396 V), while every edge that came one period after
another agreed within 0.11 %. That is why each point now has a wake-up edge.

Accuracy
--------

The line has no single true value to 1 %, because it depends on how it is
clocked. Clocked continuously at 250 MHz, the line at 0.396 V kept growing for
about ten periods (code 4 from 5.445 ns on the second edge to 5.581 ns on the
ninth, code 7 from 6.706 to 6.890 ns), while code 0 at 0.72 V held 2.272 ns from
the third edge on. At vlow the pair clocked at 125 MHz reads 0.2 % (code 0) to
1.6 % (code 7) longer than the same pair at 250 MHz (a tt run recorded with commit c19be11).
The characterised line is therefore a line after one period of clocking, and a
line that has run for many periods at vlow can be up to about 2 % longer.

.. list-table:: Characterised line against the loop bench's open-loop runs (fourth edge at 250 MHz), schematic
   :header-rows: 1

   * - corner, code
     - loop bench
     - characterisation
     - difference
   * - tt, 4
     - 5.5488 ns at 0.396 V, 3.7707 ns at 0.600 V
     - 5.5593 ns at 0.3964 V, 3.7589 ns at 0.6013 V
     - +0.2 % and −0.3 %
   * - slow, 1
     - 5.0884 ns at 0.376 V, 3.7631 ns at 0.570 V
     - 5.1171 ns at 0.3764 V, 3.7584 ns at 0.5710 V
     - +0.6 % and −0.1 %
   * - fast, 7
     - 5.0600 ns at 0.416 V, 3.3611 ns at 0.630 V
     - 5.0545 ns at 0.4164 V, 3.3408 ns at 0.6316 V
     - −0.1 % and −0.6 %

Our points lie 0.4 to 1.6 mV above the loop bench's, which shortens our line
by up to 0.2 %. Against the tuning curves, which follow lone edges at 50 MHz,
codes 0 and 7 at 0.5, 0.6, 0.71 and 1.0 VDD at tt agree within 1.2 %.

The separable form of the model, D_c = D_0 + w_c (D_7 − D_0), was checked in
two ways. On each run's own vmid and vlow points the worst residual is
0.39 % at tt, 0.12 % at slow and 0.56 % at fast. On the recorded tuning curves
(nine VCTRL points a code, see the tuning curves note), with w_c fitted at 0.29
and 0.5 VDD, the points nearest vlow and vmid, the worst residual over all nine points is 1.29 % at tt,
0.64 % at slow and 0.83 % at fast. With w_c fitted over all nine points it is
0.90, 0.54 and 0.57 %, close to that bench's own 0.4 % accuracy::

    python3 benches/characterise.py --tuning-check build/tuning/spec/tuning/tt/post.log

The bias lag was checked once against the line itself. A line at code 4,
clocked at 250 MHz throughout, saw VCTRL step from 0.72 to 0.504 V, and a
first-order fit to the line delays of the following 18 launches gave 6.18 ns
(the bias check at tt recorded with commit c19be11), against 6.48 ns from vcn and vcp in
the tt run. The check costs 196 to 216 CPU-seconds and is rerun by the command below, which
gave 6.179 ns on the cells of commit 3491f0c::

    signoff sim benches/characterise.toml bias_check --corner tt

Cost
----

.. list-table:: CPU seconds a deck, schematic, one ngspice thread on a shared machine
   :header-rows: 1

   * - deck
     - tt
     - slow
     - fast
   * - ``line_points.sp``
     - 633
     - 570
     - 719
   * - ``pump_window.sp``
     - 5.5
     - 4.9
     - 4.3
   * - ``pfd.sp``
     - 10.3
     - 11.5
     - 10.6
   * - ``preset.sp``
     - 4.3
     - 5.5
     - 5.3
   * - ``loopcap.sp``
     - 0.5
     - 0.4
     - 0.4
   * - total
     - 653
     - 592
     - 740

This is well over the four CPU-minutes a corner that CI can spare. The line
run takes 54 launches (three to precondition, 26 counted, 25 wake-ups), at
about 7.5 s each on this deck, and the 25 rests add about 2 s each. The runs
that clock vlow and 0.26 VDD at 125 MHz took 117 s (tt) and 156 s (fast) more
than the same runs at 250 MHz (``chars_tt2`` and ``chars_fast2``), though part
of that is load, since the machine ran eight to ten simulations at once.
Counting one edge a point would halve the run but leaves the 3 % scatter
above.

Running it
----------

The parameter files in ``tests/cases`` were written by::

    signoff sim benches/characterise.toml characterise --corner tt

which runs ``python3 benches/characterise.py --out tests/cases/model_{corner}.json``
with the corner's header and netlist. Without ``--out`` the file goes to the run
folder. Every figure is printed as ``name = value``, with the CPU time of each
deck.

What was run
------------

All figures come from the schematic (no block is drawn yet), at tt, slow and
fast with nominal devices, on the cells of commit 8e73f5a. The parameter files
come from that command at tt, slow and fast on commit 8e73f5a. The tt
and fast runs were made before only counted launches were traced, and reading
their waveforms again with the final script gives the same files.
Mismatch, the crossing corners and the closed loop on the model were not run
here. These figures, and the committed parameter files, come from the cells before the
linear bias generator and the self-biased pump. The model bench characterises the present
cells at every corner in CI, and its figures are in the README. The committed files were
kept as the logic bench's inputs, because the logic does not depend on the cells.

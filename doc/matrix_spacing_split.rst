Where the tap spacing error enters
==================================

The averaging string ties every pair of phase-adjacent matrix nodes, so a
delay error made inside a column is shared with its neighbours before it
reaches a tap. Anything between the string and the tap output is not shared.
That is the tap buffer, whose input stage decides when a slow node has
crossed its threshold. At the slow corner a node slews at about 1.8 mV/ps
through mid-supply, so every millivolt of threshold offset in that stage is
about half a picosecond of tap error, and it lands on one tap alone.

A second string now ties the tap buffers' first-stage outputs as well, and
shares most of that error too. The tap buffer's output stage, which follows
both strings, is the largest share left. The design and its figures are in
the last section, and the sections before it record how the tap buffer got
there.

The first matrix runs at the slow corner with mismatch showed exactly that
signature. Adjacent spacings were correlated at about -0.5, which is what
independent errors on each tap time give, and the random part of the
spacing was 12.3 ps rms against a systematic part of 3.3 ps (six samples of
the matrix bench, schematic, before the changes below).

How the split was run
---------------------

Each device group got its mismatch alone, with the PDK's ``mm_ok`` instance
parameter set to 0 on every other transistor. The kit inverter inside the
tap buffer cannot take ``mm_ok``, so the runs used a scratch copy of the
cells outside the project, with that inverter written out as its two kit
transistors (same sizes and junction areas). The runs were:

* slow corner (ss, 1.14 V, 125 °C, rppd and MIM at wcs), 250 MHz, code 1,
  VCTRL held at 0.46 V, where the line settles at 4.00 ns;
* ``mos_ss_mismatch`` for the transistors, and the resistor and capacitor
  sections without mismatch except in the run for those two;
* seven reference periods from rest, then the last edge followed back from
  tap 32, the spacings scaled to T, and the spacings of a run without any
  mismatch (worst 1.2 ps, rms 0.47 ps) subtracted;
* seed 1 for every group.

Note that the kit draws a random number only for a device whose ``mm_ok`` is
1, so each group sees its own draw rather than its share of one common
sample. The shares below are therefore estimates from 32 spacings each, good
to roughly a third of their value.

Result
------

.. list-table:: Spacing variance by device group, slow corner, seed 1
   :header-rows: 1

   * - group
     - devices
     - rms (ps)
     - variance (ps²)
     - share of the sum
   * - tap buffer input stage
     - kit inv_1 (N 0.74/0.13, P 1.12/0.13)
     - 11.21
     - 125.7
     - 80 %
   * - tap buffer output stage
     - N 1.5/0.13, P 2.5/0.13
     - 3.85
     - 14.8
     - 9 %
   * - cell N switches
     - 0.58/0.13
     - 3.16
     - 10.0
     - 6 %
   * - cell N starve devices
     - 0.96/0.26
     - 1.78
     - 3.2
     - 2 %
   * - cell P devices
     - starve 3.1/0.26, switch 1.23/0.13
     - 1.28
     - 1.6
     - 1 %
   * - rppd string and MIM loads
     - resistor and capacitor mismatch
     - 0.99
     - 1.0
     - 0.6 %
   * - load switches
     - 0.3 to 1.2/0.13
     - 0.28
     - 0.1
     - 
   * - launch
     - every launch device
     - 0.34
     - 0.1
     - 
   * - bias generator and reference buffer
     - 
     - 0.37
     - 0.1
     - 
   * - tap loads (kit cells, always with mismatch)
     - 
     - 0.32
     - 0.1
     - 
   * - all groups together
     - 
     - 14.06
     - 197.7
     - 

The groups add up to 157 ps² against 198 ps² for all of them together,
which is within the spread of single draws. The tap buffer is 89 % of the
sum, and its input stage alone 80 %. The cells are well averaged by the
string. Their largest part, the N switch, is an input threshold on a slow
node just like the tap buffer's, but its error is shared with the
neighbouring nodes.

Tap buffer candidates
---------------------

The input stage is a load on every matrix node, so its area costs line
delay and power. We tried a few stages in the same scratch deck, with the
tap buffer's mismatch alone (seed 1, code 1). A larger stage slows the line,
so each was run at a VCTRL that brings the line near T, and the table gives
the line each one settled at.

.. list-table:: Tap buffer variants, spacing from tap buffer mismatch alone
   :header-rows: 1

   * - variant
     - input stage (N, P)
     - later stages
     - VCTRL
     - line
     - rms (ps)
   * - kit inv_1 (before)
     - 0.74/0.13, 1.12/0.13
     - 1.5/0.13, 2.5/0.13
     - 0.46 V
     - 4.00 ns
     - 11.9 (two runs, input stage and the rest, added)
   * - four stages, weak input
     - 0.8/0.5, 1.0/0.25
     - 0.6/0.26 then inv_1 and the output stage
     - 0.55 V
     - 4.09 ns
     - 6.1
   * - four stages, larger input
     - 1.2/0.6, 1.6/0.3
     - 1.0/0.3 then inv_1 and the output stage
     - 0.62 V
     - 4.49 ns
     - 5.4
   * - four stages, small second stage
     - 1.0/0.4, 1.4/0.2
     - 0.4/0.13 then inv_1 and the output stage
     - 0.55 V
     - 4.25 ns
     - 6.1 (two runs, input stage and the rest, added)
   * - two stages, strong input
     - 1.6/0.3, 2.0/0.2
     - 1.5/0.13, 2.5/0.13
     - 0.55 V
     - 4.65 ns
     - 4.0

The weak input stages lost most of what they gained, because the stage
after them then switches on a slow edge of its own. Splitting the four-stage
variant by stage showed this: 4.3 ps rms from the input stage and 5.3 ps
from the rest. The strong two-stage buffer gave the lowest figure with the
fewest devices.

Its threshold sat low, though, and added about 1 % of duty cycle at every
corner (no mismatch, slow, typical and fast). A first fix kept the area and
weakened the N device (N 1.2/0.3, P 2.8/0.2). Through the matrix bench at
the slow corner that gave 7.1 and 7.2 ps rms of spacing in two samples, and
in the scratch deck, with the P at 3.6/0.2 and the cells' currents raised
1.23 times, its mismatch alone gave 5.1 ps rms against 3.3 ps for all cell
devices together (code 0, VCTRL 0.46 V, seed 1). So the N device went back to 1.6/0.3 and the P went up to 4.8/0.2
instead, which is the input stage now in the tap buffer (1.44 um² of gate).

The larger stage slows the line by about a quarter at code 0, so the starve
and switch devices of the column and the launch are 1.35 times their former
width, with their N/P ratios unchanged.

Matrix bench figures
--------------------

The matrix bench at the slow corner, 250 MHz, with the six fixed-seed
mismatch samples of the tap spacing row, schematic, with the bias generator
as it was before its VCTRL share was raised. Every sample settled on code 0,
and its VCTRL search ended within 1 ps of T.

.. list-table:: ``signoff sim signoff/birch_taps.toml matrix --corner slow --samples 6 --at fref_mhz=250``
   :header-rows: 1

   * - sample
     - VCTRL (V)
     - readings
     - line - T (ps)
     - worst spacing (ps)
     - rms spacing (ps)
     - duty (%)
   * - 1
     - 0.5629
     - 9
     - 0.24
     - 14.99
     - 6.34
     - 51.3 to 52.1
   * - 2
     - 0.5576
     - 11
     - -0.58
     - 14.56
     - 5.94
     - 50.1 to 51.3
   * - 3
     - 0.5640
     - 9
     - 0.67
     - 15.01
     - 6.72
     - 51.7 to 55.1
   * - 4
     - 0.5501
     - 10
     - -0.92
     - 17.97
     - 6.32
     - 50.5 to 52.5
   * - 5
     - 0.5529
     - 11
     - -0.24
     - 17.54
     - 7.36
     - 51.1 to 53.0
   * - 6
     - 0.5568
     - 12
     - -0.29
     - -18.36
     - 6.99
     - 46.1 to 50.1

One spacing of the 192 (sample 6) is 0.36 ps outside the specification's
18 ps, so the tap spacing row is still missed. Each run took 9.2 CPU-minutes
on this machine.

The bias generator's VCTRL device was then widened to 6.4 um and its
degeneration resistor shortened to 5 um, to bring the top of the range at
slow back over 320 MHz. The line now locks on code 1 at slow and 250 MHz.
The runs below used the deck that signoff wrote for sample 1 of that row,
run by hand with its seed set to the sample number (200 steps a period).

.. list-table:: Matrix bench at slow and 250 MHz with the raised VCTRL share, schematic
   :header-rows: 1

   * - sample
     - VCTRL (V)
     - readings
     - line - T (ps)
     - worst spacing (ps)
     - rms spacing (ps)
     - duty (%)
   * - 1
     - 0.5224
     - 9
     - -0.32
     - 14.92
     - 6.15
     - 51.06 to 52.06
   * - 2
     - 0.5187
     - 8
     - -0.93
     - -14.86
     - 5.49
     - 50.44 to 51.29
   * - 3
     - 0.5252
     - 9
     - -0.09
     - -15.23
     - 6.39
     - 51.20 to 54.15
   * - 4
     - 0.5141
     - 8
     - -0.99
     - 19.79
     - 6.43
     - 50.36 to 52.61
   * - 5
     - 0.5168
     - 8
     - -0.90
     - 17.33
     - 7.28
     - 50.84 to 53.04
   * - 6
     - 0.5193
     - 9
     - -0.41
     - -17.36
     - 6.69
     - 47.84 to 50.21

Sample 4 has one spacing of the 192 outside 18 ps, so the tap spacing row
is still missed. The duty cycle stays within 47.8 to 54.2 % in these runs, and
each of them took 445 to 503 CPU-seconds. The duty rows at every corner were
run later, on the cells with the second string (below).

Attempts on the tap spacing row
-------------------------------

All are matrix bench runs at the slow corner and 250 MHz, schematic.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - samples
     - worst spacing
     - rms spacing
   * - 1
     - none (kit inv_1 input stage), old bench with its line scaled to T
     - 6
     - 21.6 to 36.2 ps
     - 10.7 to 14.1 ps
   * - 2
     - input stage N 1.2/0.3, P 2.8/0.2, paired launch stage
     - 2
     - 17.0 and 17.6 ps
     - 7.1 and 7.2 ps
   * - 3
     - input stage N 1.6/0.3, P 4.8/0.2, cell and launch currents 1.35 times
     - 6
     - 14.6 to 18.4 ps
     - 5.9 to 7.4 ps
   * - 4
     - as 3, with the bias generator's VCTRL share raised for the range
     - 6
     - 14.9 to 19.8 ps
     - 5.5 to 7.3 ps

   * - 5
     - none, bench and cells of commit c412636 (the CI run's design)
     - 6
     - 11.72 to 13.43 ps
     - 4.78 to 6.52 ps
   * - 6
     - second string across the tap buffers' first stages, output stage doubled,
       the first inverter's P switch 3.5 um
     - 6
     - 7.79 to 9.35 ps
     - 3.04 to 4.37 ps

Attempt 4 left the tap buffer at 26 ps² and the cells at 11 ps² of spacing
variance in the scratch deck (input stage N 1.2/0.3 and P 3.6/0.2, cell
currents 1.23 times, code 0, VCTRL 0.46 V, seed 1). A larger input stage
would have cost line delay at every node, so attempt 6 shares the input
stage's error along the line instead.

Second averaging string
-----------------------

A second rppd string ties the first-stage outputs (``mid``) of every pair of
phase-adjacent nodes, through the same 0.5/11 um links as the matrix string
(about 5.7 kΩ at typical). It spans all 44 nodes of columns 0 to 10 and is
open at both ends, so, as with the matrix string, the taps in use sit one
dummy column or more from either end. The matrix string's first link goes on
to the launch's iclk3, which has no tap buffer, so the second string starts
at column 0. Every unused node now carries a whole tap buffer with its output
unloaded, because a bare input stage would leave the string's end nodes
lighter than the rest.

The string shares a first stage's threshold error with its neighbours, but it
also loads the first stage, so the output stage switches on a slower edge,
and nothing averages that stage's own error. The output stage has therefore
twice its former area (N 3/0.13, P 5/0.13). The input stage is unchanged,
since its gate is the load that every matrix node carries. The sizes tried
are in the note on the string and the output stage.

With the second string in place the duty cycle still fell along the line by
0.13 points a tap at tt and 320 MHz. Its cause is the first inverter's threshold on the
slow, loaded output node of the column before, and the first inverter's P
switch is now 3.5 um against the second's 4.15 um, which flattens the line at
every corner (see the note on the first inverter's threshold). That change
keeps every device in its place, so the mismatch draws are those of the
string alone.

In the matrix bench's deck the new devices come after the cells and the tap
buffers in use, so those keep their mismatch draws from commit c412636. The
dummies' input stages from the second one on, the string and the tap loads
draw afresh.

Split on the second string
~~~~~~~~~~~~~~~~~~~~~~~~~~

The split was run again on commit 646172c, in the same way as the first one
(hand deck from the matrix bench's netlist, PDK ``mm_ok`` set to 0 outside
each group, the kit inverter of the tap loads written out as its two
transistors), at the slow corner, 250 MHz, code 2 and VCTRL held at 0.5615 V,
the lock point of sample 1. The deck runs seven periods from rest, traces the
last edge back from tap 32 and scales it to T. Each group's spacings have the
spacings of the run without mismatch (1.07 ps rms, worst 3.91 ps) taken off
before their rms. With every device at its mismatch the deck gave 4.37 ps rms
and 9.37 ps worst, where the matrix bench gave 4.37 and 9.35 ps for sample 1.
The run without mismatch has its largest spacing errors on taps 0 to 7, next
to the launch, and the same deck on commit c412636 (code 2, 0.59 V) gave
1.61 ps rms and 6.04 ps worst there, so the second string also cuts a third off the
systematic part.

.. list-table:: Spacing variance by device group, slow corner, seed 1, second string
   :header-rows: 1

   * - group
     - devices
     - rms (ps)
     - variance (ps²)
     - share of the sum
   * - tap buffer output stage
     - N 3/0.13, P 5/0.13
     - 2.99
     - 8.9
     - 53 %
   * - tap buffer input stage
     - N 1.6/0.3, P 4.8/0.2
     - 1.70
     - 2.9
     - 17 %
   * - cell N switches
     - 1.95/0.13
     - 1.56
     - 2.4
     - 14 %
   * - cell P switches
     - 3.5/0.13 and 4.15/0.13
     - 0.89
     - 0.8
     - 5 %
   * - cell P starve devices
     - 14.7/0.26
     - 0.77
     - 0.6
     - 4 %
   * - second string
     - rppd 0.5/11
     - 0.76
     - 0.6
     - 3 %
   * - cell N starve devices
     - 4.55/0.26
     - 0.66
     - 0.4
     - 3 %
   * - matrix string and MIM loads
     - rppd and cap_cmim
     - 0.44
     - 0.2
     - 1 %
   * - tap loads
     - kit inv_4 and the buffer inputs
     - 0.30
     - 0.1
     - 
   * - load switches, launch, bias generator and reference buffer
     - 
     - 0.06 or less each
     - 
     - 
   * - all groups together
     - 
     - 4.22
     - 17.8
     - 

The groups add up to 16.9 ps² against 17.8 ps² for all of them together. The
string has taken the input stage down to 2.9 ps², and the output stage,
which nothing averages, is half of what is left. The next step would be that stage, at a cost in power (half as large
again as now gained 0.13 ps rms on seed 1 for 0.15 mW at slow), and then the
cells' N switches.

The ``mid`` nets carry no wiring estimate. With 3 fF on each of them the same
deck gave 4.41 ps rms and 9.57 ps worst on seed 1.

Matrix bench with the second string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both tables are ``signoff sim signoff/birch_taps.toml matrix --corner slow
--samples 6 --at fref_mhz=250 -j 2``, schematic, on this machine. The first
was run on commit c412636 as it stands, the second on commit 646172c.

.. list-table:: Slow, 250 MHz, six samples, before and after
   :header-rows: 1

   * - sample
     - code, VCTRL (V)
     - worst spacing (ps)
     - rms spacing (ps)
     - code, VCTRL (V)
     - worst spacing (ps)
     - rms spacing (ps)
   * - 
     - c412636
     - 
     - 
     - 646172c
     - 
     - 
   * - 1
     - 2, 0.5943
     - −12.35
     - 6.18
     - 2, 0.5615
     - 9.35
     - 4.37
   * - 2
     - 2, 0.5782
     - −12.92
     - 5.66
     - 2, 0.5473
     - −7.79
     - 3.65
   * - 3
     - 1, 0.3764
     - 11.72
     - 4.78
     - 2, 0.5647
     - −8.07
     - 3.04
   * - 4
     - 1, 0.3972
     - −13.43
     - 5.47
     - 2, 0.5868
     - 8.38
     - 3.40
   * - 5
     - 2, 0.5775
     - −12.96
     - 6.52
     - 2, 0.5430
     - −8.24
     - 4.31
   * - 6
     - 2, 0.5901
     - −13.15
     - 6.22
     - 2, 0.5551
     - −8.56
     - 4.05
   * - pooled
     - 
     - 
     - 5.83
     - 
     - 
     - 3.83

Every sample's line was within 8 ps of T before scaling. The narrower P
switch makes the line faster, so samples 3 and 4 now lock on code 2 well
above vlow, where they locked on code 1 within 21 mV of it.

Each sample is its own signoff run, and benches share no results and write
no cache, so no run can see the other five. The bench therefore prints each
sample's own rms of its 32 spacings (``spacing_rms_ps``), and the pooled σ
is the root mean square of the six, taken here. The spacings of one sample
add up to zero, because the line is scaled to T, so each rms is that
sample's σ about zero. It includes the line's systematic error, 1.07 ps rms
without mismatch, which leaves about 3.68 ps for the random part. With a
pooled σ of 3.83 ps the ±18 ps limit sits at 4.7σ, past the 3.9σ at which
all 32 spacings of 99.7 % of parts hold it. The ±10 ps stretch sits at 2.6σ,
so about three parts in four would hold it on all 32 spacings.

Duty cycle with the second string
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every run of the duty row was made on commit 646172c (``signoff sim
signoff/birch_taps.toml matrix --corner C --samples S --at fref_mhz=F -j J``,
schematic), slow at 250 MHz from the six samples above and every other point
from three. The table gives the least and the largest duty over the 32 taps
of each sample and the code that the bench found.

.. list-table:: Duty cycle, commit 646172c
   :header-rows: 1

   * - corner
     - MHz
     - sample 1
     - sample 2
     - sample 3
   * - tt
     - 250
     - 49.96 to 50.78, 3
     - 51.15 to 51.86, 4
     - 49.71 to 50.72, 3
   * - tt
     - 320
     - 49.76 to 50.64, 2
     - 50.49 to 51.62, 2
     - 49.62 to 50.70, 2
   * - slow
     - 250
     - 50.44 to 51.29, 2
     - 51.41 to 52.40, 2
     - 50.17 to 51.06, 2
   * - slow
     - 320
     - 50.24 to 51.00, 1
     - 51.10 to 52.03, 1
     - 50.08 to 50.87, 1
   * - fast
     - 250
     - 50.43 to 51.24, 6
     - 51.22 to 52.18, 6
     - 50.17 to 51.11, 6
   * - fast
     - 320
     - 50.17 to 51.15, 4
     - 50.88 to 52.04, 4
     - 49.98 to 51.10, 4

Every tap of every run lies within 49.62 to 52.40 %, at least 1.6 points
inside the 46 to 54 % aimed at and 2.6 points inside the specification's
limits. On commit c412636 the CI run read 45.46 % at worst (tt, 320 MHz,
sample 3) and the slow runs above 46.04 %. Samples 4 to 6 at slow and
250 MHz read 50.07 to 52.27 %. The spacing at the other points, which no row
judges, stayed within 10.41 ps (fast, 250 MHz, sample 1), with each sample's
rms between 2.53 and 4.35 ps.

Range and power
~~~~~~~~~~~~~~~

The narrower P switch takes gate off every matrix node and the second string
adds none, so the line is a little faster and its fixed load a little
smaller. ``signoff sim signoff/birch_taps.toml range --corner C`` on commit
646172c, schematic:

.. list-table:: Range rows, commit 646172c against the CI run of c412636
   :header-rows: 1

   * - row
     - corner
     - 646172c
     - c412636
   * - range_high (at least 320 MHz)
     - slow
     - 431.67 MHz
     - 416.88 MHz
   * - code_overlap (at least 10 %)
     - slow
     - 11.42 %
     - 12.39 %
   * - range_low (at most 200 MHz)
     - fast
     - 188.47 MHz
     - 185.6 MHz
   * - range_low
     - slow
     - 109.32 MHz
     - 
   * - code_overlap
     - fast
     - 26.82 %
     - 

All three rows hold. The overlap at slow has lost a point, since larger code
steps against the smaller fixed load narrow the bands' overlap.

The supply power was compared in the hand deck at tt, 250 MHz, code 3, without
mismatch, each design at its own lock point (line within 3 ps of T). The deck
counts the matrix, the bias generator, the reference buffer and the tap loads'
input stages, but not the ADC drivers on their own supply.

.. list-table:: Supply power, tt, 250 MHz, code 3, hand deck, schematic
   :header-rows: 1

   * - design
     - VCTRL
     - supply
     - step
   * - commit c412636
     - 0.4904 V
     - 4.083 mW
     - 
   * - with the second string
     - 0.4916 V
     - 4.347 mW
     - +0.264 mW
   * - and the doubled output stage
     - 0.4880 V
     - 4.496 mW
     - +0.149 mW
   * - and the first inverter's P switch at 3.5 um (646172c)
     - 0.4680 V
     - 4.452 mW
     - −0.044 mW

The string costs 0.264 mW at tt, about 6 µW for each of its 43 links. A link
twice as long saved only 0.045 mW at slow and cost 0.33 ps of rms spacing on
seed 1 (note on the string and the output stage), so most of the cost does
not flow through the links. We put it down to the crowbar current of the
first and output stages on their slower edges, which was not measured on its
own. The loop bench at tt on commit 646172c (``signoff sim
signoff/birch_taps.toml loop --corner tt``, schematic) read 5.2712 mW for
the whole DLL against 4.908 mW in the CI run of c412636, so the 5 mW stretch
is now missed, while the specification's 7 mW holds (note on the power
stretch).

Loop and model benches
~~~~~~~~~~~~~~~~~~~~~~

The loop and model benches were run once at each corner on commit 646172c
(``signoff sim signoff/birch_taps.toml loop --corner C`` and ``... model
--corner C``, schematic, 250 MHz), against the CI run of c412636 in the
two-run document. Every row of both benches is met.

.. list-table:: Loop bench, commit 646172c (c412636 in brackets)
   :header-rows: 1

   * - figure
     - tt
     - slow
     - fast
   * - code
     - 3 (3)
     - 2 (1)
     - 6 (6)
   * - locked cycles
     - 103 (103)
     - 141 (136)
     - 77 (76)
   * - static_error_ps
     - +0.73 (+2.04)
     - +9.27 (+0.28)
     - −3.49 (−3.53)
   * - seed estimates of the static error (ps)
     - −5.29 to +4.48
     - +1.83 to +10.30
     - −8.36 to −2.33
   * - tr_static_error_ps
     - −3.18 (−1.97)
     - −1.91 (−5.53)
     - −4.55 (−5.03)
   * - model_error_pct
     - 6.44 (6.41)
     - 10.58 (3.94)
     - 4.33 (0.17)
   * - power_mw
     - 5.27 (4.91)
     - 4.41 (3.64)
     - 7.20 (6.69)

The power row is judged at tt alone, as the specification states it there.
At slow the faster line now locks on code 2 at 0.563 V instead of code 1
near the bottom of the window, which moves the pump's balance point: the
static error went from +0.28 to +9.27 ps and the seed estimates up by
about 5 ps, still inside ±20 ps, and the model's settling time constant now
differs from the transistors' by 10.58 %, against 20 % allowed. We have not
looked further into either. Code 2 also switches more load, which we take
to be why the power at slow rose by 0.77 mW against 0.36 mW at tt.

The model bench's rows, bandwidth, cold starts at 200 and 320 MHz, harmonic
starts and jitter, are met at every corner: bandwidth 3.489, 2.28 and
5.198 MHz, cold start at 200 MHz 1.344, 1.454 and 1.289 µs, at 320 MHz 0.927,
1.035 and 0.856 µs, no harmonic lock, and jitter 3.6423, 2.906 and 3.2306 ps
(tt, slow, fast). The tap buffers' share of the jitter at tt is 0.18 ps. The
jitter bench's section uses the new tap buffer but carries no second string
(see the jitter document).

What was not run
~~~~~~~~~~~~~~~~

The whole CI, the phase generator bench (its taps are PWL sources through
1 kΩ, set for the former tap buffer's 150 ps edge at tt, where the new one
measures 131 ps rising and 101 ps falling from 10 to 90 %), the pump bench,
the bias bench, whose load holds the column's starve gates, which did not
change, ``make wiring``, ``make agreement`` and the crossing corners. The ``mid`` nets have no wiring estimate in the benches.

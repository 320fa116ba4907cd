Where the tap spacing error enters
==================================

The averaging string ties every pair of phase-adjacent matrix nodes, so a
delay error made inside a column is shared with its neighbours before it
reaches a tap. Anything between the string and the tap output is not shared.
That is the tap buffer, whose input stage decides when a slow node has
crossed its threshold. At the slow corner a node slews at about 1.8 mV/ps
through mid-supply, so every millivolt of threshold offset in that stage is
about half a picosecond of tap error, and it lands on one tap alone.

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
is still missed. The duty cycle stays within 47.8 to 54.2 % in these runs. The
duty rows at 320 MHz and at the typical and fast corners have not been run
on these cells yet. Each of these runs took 445 to 503 CPU-seconds.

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

With the tap buffer at 26 ps² and the cells at 11 ps² of spacing variance in
the scratch deck (input stage N 1.2/0.3 and P 3.6/0.2, cell currents 1.23
times, code 0, VCTRL 0.46 V, seed 1), the next steps would be
a larger N device in the input stage and N switches of twice the area in the
cells, each with its cost in line delay that the range rows have to absorb.

PFD power over its budget at the crossing corners
=================================================

The pfd bench at the four crossing corners met every timing figure, but the
PFD drew 157.6 to 208.6 uW from its own supply at 250 MHz, against a budget of
0.05 mW. The figures are in "Block benches at the crossing corners".

Cause
-----

We ran the pfd bench by hand on a copy of the cell, outside the project, in
which each group of devices has its own 0 V source from vdd. The deck is the
bench's own, at ss_cold, ff_wcs and tt (tt, 1.2 V, 25 °C, typical passives),
and the power is the mean over 40 to 64 ns with in-phase inputs.

==================================================  =========  =========  =========
group                                               ss_cold    tt         ff_wcs
==================================================  =========  =========  =========
input buffers, arm flop and its twin                19.3 uW    21.7 uW    24.7 uW
detector flops                                      71.4 uW    81.0 uW    93.4 uW
both-high gate, kill RC and buffer, reset NOR       33.0 uW    38.8 uW    47.1 uW
output drivers, with their wires and switch gates   34.3 uW    38.7 uW    43.4 uW
total                                               157.9 uW   180.2 uW   208.6 uW
==================================================  =========  =========  =========

With in-phase inputs every node of the PFD toggles once a cycle, and the
totals come to about 0.5 pF switched a cycle at all three corners. The two
detector flops take 45 % of it. They have 6 um clocked devices, which were
chosen to cut the random pulse-width spread (see "Static error spread from
random mismatch in the PFD and pump"). The budget of 0.05 mW allows about
0.14 pF a cycle at tt, which the output drivers and the reset path alone
already exceed. So the budget is missed at tt too, and the crossings only move
it by -13 to +16 %.

Proposed fix
------------

We propose no change to the cell. Narrower detector devices would bring back
the static error spread that the wide ones removed, and the loop's measured
power (3.05 mW at tt in the CI run) leaves ample room under the 7 mW limit.
The plan's PFD budget should instead read 0.2 mW at the typical corner, with
the transistor total raised to match.

PFD runt pulses at slow process and high temperature
====================================================

With the output drivers skewed (up and upb crossing low, dn and dnb crossing
high) the pfd bench passed at tt, slow and fast, but a run at the crossed
corner ss, 1.14 V, 125 C with low-end resistors and capacitors (ss_bcs)
measured an overlap of 0.29 ns and a net pump charge of -3.9 fC a cycle. upb
fell only to 0.42 V and dnb only to 0.77 V during the pulse.

Cause
-----

The kit NOR2 that forms each output pulse drove an inverter and, through the
pass gate, the last driver stage. Its series PMOS pull-up was too weak for that
load in this corner, so the pulse had not reached full swing when kill cut it
0.35 ns later. Doubling the driver widths made it worse (0.32 V peaks).

Fix
---

The two NOR2 cells are the kit's double-strength version, and the drivers keep
their original widths. Every output now swings rail to rail at all seven
corners, and the kill resistor was shortened from 34 to 28 um to bring the
overlap back inside 0.3 to 0.6 ns.

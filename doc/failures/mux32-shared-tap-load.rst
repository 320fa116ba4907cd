Multiplexer delay depended on the code's parity
===============================================

In the first multiplexer the ma edge came 43 ps later for even codes than for
odd ones at tt, which showed as an alternating DNL of the phase generator.

Cause
-----

Each tap's input buffer drove the pass-gate trees of ma and mb directly. An
even code selects the same tap on both outputs, so that one buffer drove two
open paths, while an odd code gives each of its two buffers a single path.

Fix
---

Each tree has its own leaf gate (a kit sg13g2_nand2_1) for every tap, so a tap
buffer always sees the same two gate inputs whatever the code. The leaf gates
also take a group enable, which keeps the taps of unselected groups out of the
trees and saves their switching power.

The run that showed it was the phasegen deck cut to eight periods at tt, with
ma and mb saved beside ph0 and ph1.

Later
-----

The per-tree leaf gates were removed when the multiplexer was split into an
even and an odd tree (see "The multiplexer cost a third of the loop deck").
Each tap now reaches one tree only, so its buffer drives one switch at every
code, and the two outputs take their copies after the tree is restored.

The multiplexer cost a third of the loop deck
=============================================

The first mux32 held 912 transistors and phinterp 14, about a third of the
closed-loop deck. A phasegen run at tt took 13.6 CPU minutes on a loaded
machine, and every loop run paid for the same devices.

Cause
-----

Each output had its own 32-to-1 tree. Every tap fed a leaf gate in both trees,
and the leaf gates needed group enables with their own decoder, so only the 32
tap buffers and the pass gates did useful work.

Fix
---

Adjacent taps are always one even and one odd, so we split the taps instead of
the outputs. The even taps go through one 16-to-1 pass-gate tree and the odd
taps through another, and a tap buffer drives exactly one switch. Each tree is
restored after level 2 and ends in two copies of levels 3 and 4, one for ma and
one for mb, each with its own output gate. A crossbar of four switches then
routes the trees to two output buffers:

=========  ===========  ===========  ===========
p mod 4    ma           mb           even index
=========  ===========  ===========  ===========
0          even tree    even tree    p/4
1          even tree    odd tree     (p-1)/4
2          odd tree     odd tree     any
3          odd tree     even tree    (p+1)/4
=========  ===========  ===========  ===========

The odd tree always takes index p[5:2]. The even tree takes p[5:2] + p1, which
costs a 4-bit incrementer. For example, code 7 sends tap 3 (odd index 1) to ma
and tap 4 (even index 2) to mb.

mux32 now holds 400 transistors, kit cells counted by their transistors, and
phasegen 414.

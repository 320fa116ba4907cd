A step down across a multiple of four still left a runt
=======================================================

The first retimed phase generator latched the binary phase code and decoded it inside mux32.
With every tap toggling, the code-step bench found one runt at slow, a low pulse of 1202 ps
(38.5 % of T) and a period error of 422 ps, at the step 32 to 31, with the same disturbance at
0 to 63 short of a runt. tt and fast gave no runt (worst period errors 70.6 and 52.6 ps). The
runs were ``signoff sim signoff/birch_taps.toml phasegen_steps --corner C -j 1`` at commit
48e6c1c, on the schematic. The same bench with only the taps near the codes toggling, at commit
a735b82, gave no runt at any corner, because the taps that the glitch reached were at rest.

Cause
-----

At a step from code 4m + 4 down to 4m + 3, ma moves onto the odd tree while the odd tree moves
from index m + 1 to m. Its four select lines changed 457 to 570 ps after the latches opened,
113 ps apart, so for a moment the tree pointed at tap 1 (for 32 to 31), which is high while
taps 15 to 17 rest, and the crossbar had already connected it at 396 ps. ma rose about 480 ps
early. The even tree's carry chain also glitched on its upper selects for 220 to 430 ps
at 0 to 63 and 32 to 31, while mb used that tree, although its index did not change. A step up
across the same boundary only worked because the crossbar left the odd tree about 50 ps before
it moved.

No order of the latched bits avoids both: stepping up wants the crossbar to move first, and
stepping down wants the tree to move first.

Fix
---

dll_ctrl now drives the trees' indices and the crossbar decoded, and the latches sit after the
decode, so a line moves only when its value changes. At an even code the idle tree can wait
below the code as well as above it, and dll_ctrl moves it in a clk_div cycle of its own before
a step needs it, so every cycle moves either the crossbar between two low taps or a tree that
no output uses (Phase generator, Selecting the taps). The retiming costs four more latches, and
mux32 lost its decoder.

Status
------

The retimed phase generator of these runs is kept on the branch ``retime`` (commits a735b82
to abbe638, with its design note doc/phase_generator.rst and the code-step bench
``phasegen_steps``). It is not on the main line, because its DNL spread under mismatch
(doc/failures/phasegen-dnl-spread-retimed.rst) misses the ±25 ps limit at slow with a second
draw of samples, which the design without the retiming meets.

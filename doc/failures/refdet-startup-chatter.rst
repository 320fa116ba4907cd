ref_ok chattered on the first clk_div edges
===========================================

At slow-cold and fast-hot the refdet bench counted one and two falls of
ref_ok while clk_div was running, and at fast-hot ref_ok first rose 0.5 ns
after the first edge.

Cause
-----

The edge pulse (one kit delay cell, 0.37 to 0.42 ns) and a 4 um charging PMOS
filled the 0.49 pF hold node only to 0.36 to 0.62 V on the first edge. Where
that was just above the output inverter's threshold, ref_ok rose and then fell
again before the next edge.

Fix
---

The pulse now spans two delay cells (0.52 to 0.81 ns) and the charging PMOS is
8 um wide, so the first edge takes the hold node to 0.84 to 0.95 of VDD and
ref_ok rises once.

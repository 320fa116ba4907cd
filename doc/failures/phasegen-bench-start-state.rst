The phasegen bench lost code 0 on some mismatch samples
=======================================================

With the retiming added, the phasegen bench failed two of three mismatch samples at tt and one
of three at fast with "no output edge while code 0 is applied", from
``signoff sim signoff/birch_taps.toml phasegen --corner C -j 1`` at commit a735b82. Slow passed
all three, with DNL from −14.8 to 15.1 ps.

Cause
-----

The latches and the synchroniser's flops start from whatever the operating point gives them,
and mismatch changes that. The synchroniser needs two tap edges before the latches first open,
and code 0 was held for one period, so a sample that started with en latched low showed no
output edge for code 0.

Fix
---

The bench holds code 0 for two more periods (``lead``), and every later code and tap window
moves with it. The real circuit has the same start, and dll_ctrl's reset value of phgen_en
holds phout low once the first window has passed.

Status
------

The retimed phase generator of these runs is kept on the branch ``retime`` (commits a735b82
to abbe638, with its design note doc/phase_generator.rst and the code-step bench
``phasegen_steps``). It is not on the main line, because its DNL spread under mismatch
(doc/failures/phasegen-dnl-spread-retimed.rst) misses the ±25 ps limit at slow with a second
draw of samples, which the design without the retiming meets.

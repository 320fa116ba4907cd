Code steps and phgen_en put runts on phout
==========================================

With phase_code and phgen_en taken straight from the register outputs, the code-step bench
found runt pulses on phout at tt and at slow. The phase generator was that of commit 20040a4,
and the deck was the code-step bench of commit a735b82 (taps near the codes toggling, binary
code) with the load port taken out of the instance, run as
``signoff sim signoff/birch_taps.toml phasegen_steps --corner tt -j 1`` and the same at slow,
from a checkout of 20040a4 with the bench added. The figures are from the schematic.

======  ===========  ==========  ================  =====================
corner  runt_pulses  lost_edges  narrowest pulse   worst period error
======  ===========  ==========  ================  =====================
tt      4            0           13.0 % of T       2054 ps
slow    3            0           19.9 % of T       1661 ps
======  ===========  ==========  ================  =====================

At tt the step from 0 back to 63 left a high pulse of 1150 ps (0.37 T), phgen_en falling cut
one to 407 ps, and phgen_en rising gave a 604 ps high pulse and a 467 ps low one, an output
period of 0.34 T. The single-code steps at other phases of the taps passed, which is why an
unretimed design can look clean in a short run.

Cause
-----

A code step moves the select lines at the moment the register changes, whatever the taps are
doing. If the old and the new taps differ at that moment (between their edges, or for any
larger move), the multiplexer's output jumps from one to the other. A step that flips several
bits, such as 63 to 0 or 31 to 32, also passes through intermediate codes while the bits
arrive apart. phgen_en gated the interpolator's output at once, so it cut or started a pulse
wherever it landed, and the multiplexer's outputs were held high while disabled, so enabling
with the taps low started the output on a pulse that ended as soon as the interpolator saw
the low taps.

Fix
---

The trees' indices, the crossbar and phgen_en now pass through latches that open only while
both taps next to the code rest low, inside a window synchronised from clk_div that keeps them
away from the register's changes, and a disabled multiplexer holds its outputs low. dll_ctrl
moves the code one step at a time and moves an idle tree in a cycle of its own (Phase
generator, Selecting the taps, Code retiming and Load window). The bench, now with every tap
toggling, gives no runt and no lost edge at tt, slow and fast at commit 67debb7.

Status
------

The retimed phase generator of these runs is kept on the branch ``retime`` (commits a735b82
to abbe638, with its design note doc/phase_generator.rst and the code-step bench
``phasegen_steps``). It is not on the main line, because its DNL spread under mismatch
(doc/failures/phasegen-dnl-spread-retimed.rst) misses the ±25 ps limit at slow with a second
draw of samples, which the design without the retiming meets.

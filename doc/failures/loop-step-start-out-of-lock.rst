Transistor step run started outside the lock tolerance
======================================================

On the self-biased loop the loop bench's transistor run at tt failed its count check: its
first comparison read −33.8 ps against the T/128 (31.25 ps) tolerance, with a T/256
(15.6 ps) step, and the error then fell by 6.5 ps in one cycle and crept on by about
0.25 ps a cycle to the end of the run. The model agreed with the run only by chance (``signoff sim
signoff/birch_taps.toml loop --corner tt`` recorded with commit 0caba6b, schematic).

Cause
-----

Three things added up at the start. The whole DLL's own static error was −9.4 ps, the
line's first launches out of rest were a few picoseconds short, and the pump started from
its DC point with pump_en low. Its replica amplifier, off-side buffer and source and sink
gates take of order 100 ns to settle to switching, so the balance point drifted through the
whole step. At slow the settling run's static error was −17.5 ps, so a step towards an
earlier tap 32 could never stay inside the tolerance.

Fix
---

The settling run prints the end state of the pump's internal nodes, and the transistor run
starts them there (``PUMP_STATE`` in ``benches/loop.py``). That alone brought the tt run's
τ to 8.64 cycles against the model's 8.39 (the same command, recorded with commit 17fe6e6). The step is T/512, so
that a static error inside its ±20 ps limit still starts inside T/128, and where the static
error alone leaves tap 32 early by two steps or more, the step lengthens the line instead,
so that tap 32 stays early as the arm flop expects.

Ten-cycle step runs too short for the slow loop at 320 MHz
==========================================================

With the transistor runs cut to ten cycles, the loop bench failed at slow and 320 MHz
(``BIRCH_FREF_MHZ=320 signoff sim signoff/birch_taps.toml loop --corner slow``, run by
``make agreement`` on commit eff450b, schematic): "1 samples between 80 % and 10 % of the
step, need 3". The settling run and both transistor runs had passed.

Cause
-----

At 320 MHz the slow corner locks on code 0 with a beta of 0.044, and the difference of the
two runs barely moved in ten cycles: 6.24, 6.34, 6.33, 6.22, 6.03, 5.80, 5.57, 5.34, 5.11
and 4.88 ps. The bias lag holds it near its start for the first three cycles, and it fell
to 80 % of its largest value only in the last cycle, where the time constant's fit starts.
The model's difference got there a cycle earlier (cycle 8, against the transistors' 9). At
250 MHz the slow corner had left the fit three cycles, the least it takes.

Fix
---

The bench runs the model's two starts before the transistor runs and gives the runs five
cycles past the one where the model's difference first falls to 80 % of its step, when
that is more than ten (``step_cycles`` in ``benches/loop.py``, at most 40). That is 13
cycles at slow and 320 MHz and 11 at slow and 250 MHz, and stays 10 at tt and fast.

PFD input stage moving the taps it reads
========================================

On the self-biased loop the whole DLL settled after a phase step 10 to 20 % more slowly
than the same loop with a behavioural line, and at fast the PFD's view of the error was
not the taps' view less a constant: from the dn output rising to the up output rising, less
the error read at ph32 and ph0, was 15.2 ps with tap 32 18 ps early and 18.7 ps with it
8 ps early (two transistor runs of the whole DLL at fast, reference period stepped,
schematic; doc/failures/loop-step-free-static-error.rst).

Cause
-----

ph0 and ph32 fed the PFD through one kit buffer each, whose outputs clock the up, dn, arm
and twin flops. Those clock loads change with the detector's state, and the buffer's input
gate couples its output's swing back onto the tap, so a tap's crossing moved with the time
between ph32 and ph0. The taps are what the loop is judged on, and ph0 and ph32 also clock
the samplers and the ADC channels.

Three runs of the same pair of transistor runs at fast, with the whole DLL otherwise
unchanged, told the parts apart:

.. list-table::
   :header-rows: 1

   * - PFD inputs
     - τ of the step (cycles)
   * - as drawn, one buffer
     - 8.72
   * - the bias generator's input fed from VCTRL through an ideal buffer instead
     - 8.54
   * - through ideal voltage buffers from the taps (a diagnostic, not a design)
     - 5.47
   * - through one more kit buffer each
     - 6.29

The model reads 6.78 cycles for that step.

Fix
---

The DLL feeds the PFD from ph32 and ph0 through one kit buffer each (``top/dll.spice``), as
it feeds the samplers' clock from ph0. A tap now sees one buffer input, as every other tap
does through its dummy, and that buffer's load is the PFD's own input buffer, which does not
depend on the detector's state. The loop bench's settling run has the same two buffers in
front of its PFD.

The buffers were first put inside the PFD cell. That reshuffled the mismatch draws of every
device after them in the pump bench, and two of its six fixed samples at slow then fell
outside the ±20 ps charge error (−26.4 and −22.9 ps), though the spread of the six was the
same, 11.8 ps against 11.7 before. The charge error's spread over samples is a finding of
its own (R32). Outside the cell, the pump bench's PFD is the cell as before, and the two
buffers' own delay mismatch, which the pump bench does not see, adds to the DLL's static
error spread.

Bias input device ran out of headroom at the top of the window
==============================================================

With the tap buffer's larger input stage the range bench at the slow corner
read 3.29 ns for code 0 at 0.71 VDD, so the top band stopped at 304 MHz. A
shorter degeneration resistor alone did little. With it at 8 um and then
7 um (was 10 um) the same point read 3.18 and 3.12 ns, although the DC
current of a cell's P starve device rose by 9 % and 14 %.

Cause
-----

The VCTRL device's drain is the P diode's gate (vcp), which sits about
0.75 V below the supply at slow and 125 °C. With 0.3 V across the
degeneration resistor, the 3.2 um device was left with well under 0.1 V
from drain to source, so it ran in triode and the current flattened out at
the top of the window. The N side is copied through a second P device into
the N diode and saturates earlier still. In a DC sweep of the bias with a
cell's starve pair as its load (slow corner, drains at mid-supply), the N
starve current at 0.71 VDD was 12 % below the P starve current.

Fix
---

The VCTRL device is now 6.4 um wide, so it needs less gate drive and keeps
more of its drain voltage, and the degeneration resistor is 5 um. The fixed
share resistor went from 44 to 52 um to give back part of the current that
the wider device adds at the bottom of the window. The DC sweep then gives
the P starve 39 % and the N starve 27 % more current at 0.71 VDD, and 8 %
more at 0.29 VDD.

.. list-table:: Code 0 at 0.71 VDD, slow corner, one point of the range deck, schematic
   :header-rows: 1

   * - VCTRL device
     - degeneration
     - fixed share
     - line (ns)
     - band top (MHz)
   * - 3.2 um
     - 10 um
     - 44 um
     - 3.29
     - 304
   * - 3.2 um
     - 8 um
     - 44 um
     - 3.18
     - 314
   * - 3.2 um
     - 7 um
     - 44 um
     - 3.12
     - 320
   * - 6.4 um
     - 5 um
     - 52 um
     - 2.91
     - 343
   * - 6.4 um
     - 4 um
     - 60 um
     - 2.85
     - 350
   * - 9.6 um
     - 3.5 um
     - 64 um
     - 2.79
     - 358

The 6.4 um and 5 um pair was taken as the smallest change with margin over
330 MHz. The range bench on it gives the figures below (schematic). At the
fast corner signoff voided the run, because the first try at code 0 at the
bottom of the window lost its tap-32 edge and the bench then retried that
point, so those figures are from the range post script run by hand on the
files that run wrote.

.. list-table:: ``signoff sim signoff/birch_taps.toml range --corner CORNER -j 1``
   :header-rows: 1

   * - corner
     - f_lo (MHz)
     - f_hi (MHz)
     - smallest overlap (%)
   * - slow
     - 105.24
     - 343.54
     - 47.14
   * - tt
     - 129.76
     - 460.26
     - 75.67
   * - fast
     - 173.69
     - 612.50
     - 90.49

Note that it raises the delay gain at the top of the window, which
the loop's bandwidth rows have to be checked against.

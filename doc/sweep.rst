Cold starts over the reference range
====================================

``make sweep`` closes dll_ctrl (in Icarus, through cocotb) around the phase-domain model for a
cold start at every 5 MHz from 200 to 320 MHz, at tt, slow and fast. Each corner first runs the
model bench's block characterisation on the schematic, so the model takes that corner's line,
pump, window, presets, bias lag and tap-0 share. A start runs for 5 µs from the release of
reset with seed 1, and the table gives the code the search chose, VCTRL at the end and the
time after which \|e\| ≤ T/128 held to the end. A start fails when it is not locked at the end,
sets cal_fail, ends on more than one period or takes longer than 3 µs.

This covers review findings R1 (the search lands every lock inside the window) and R12 (the
search reads tap 32 in every band). The sweep is not part of CI.

Results
-------

The sweep below was run on commit fa5d0ac with ``make sweep`` (model parameters from the
schematic at each corner). The table was written from its run folders by
``python3 tools/sweep_table.py build/sweep/spec/sweep/tt build/sweep/spec/sweep/slow
build/sweep/spec/sweep/fast``.

.. list-table:: Code, lock VCTRL and lock time of each cold start (model, dll_ctrl in Icarus)
   :header-rows: 1

   * - MHz
     - tt
     - slow
     - fast
   * - 200
     - 7, 0.546 V, 1.28 µs
     - 3, 0.508 V, 1.37 µs
     - 7, 0.421 V, 1.23 µs
   * - 205
     - 7, 0.563 V, 1.27 µs
     - 3, 0.527 V, 1.38 µs
     - 7, 0.431 V, 1.20 µs
   * - 210
     - 7, 0.581 V, 1.26 µs
     - 3, 0.548 V, 1.39 µs
     - 7, 0.441 V, 1.18 µs
   * - 215
     - 6, 0.550 V, 1.20 µs
     - 2, 0.488 V, 1.27 µs
     - 7, 0.451 V, 1.15 µs
   * - 220
     - 6, 0.566 V, 1.19 µs
     - 2, 0.503 V, 1.26 µs
     - 7, 0.460 V, 1.13 µs
   * - 225
     - 6, 0.583 V, 1.19 µs
     - 2, 0.519 V, 1.26 µs
     - 7, 0.470 V, 1.11 µs
   * - 230
     - 5, 0.549 V, 1.13 µs
     - 2, 0.537 V, 1.27 µs
     - 7, 0.479 V, 1.07 µs
   * - 235
     - 5, 0.563 V, 1.13 µs
     - 2, 0.558 V, 1.28 µs
     - 7, 0.488 V, 1.05 µs
   * - 240
     - 5, 0.579 V, 1.12 µs
     - 1, 0.487 V, 1.15 µs
     - 7, 0.498 V, 1.03 µs
   * - 245
     - 5, 0.597 V, 1.12 µs
     - 1, 0.500 V, 1.15 µs
     - 7, 0.507 V, 1.02 µs
   * - 250
     - 4, 0.552 V, 1.06 µs
     - 1, 0.514 V, 1.15 µs
     - 7, 0.517 V, 1.00 µs
   * - 255
     - 4, 0.566 V, 1.05 µs
     - 1, 0.529 V, 1.16 µs
     - 7, 0.527 V, 0.98 µs
   * - 260
     - 4, 0.581 V, 1.05 µs
     - 1, 0.546 V, 1.17 µs
     - 7, 0.536 V, 0.95 µs
   * - 265
     - 4, 0.598 V, 1.05 µs
     - 1, 0.566 V, 1.18 µs
     - 7, 0.547 V, 0.94 µs
   * - 270
     - 3, 0.552 V, 0.99 µs
     - 0, 0.479 V, 1.04 µs
     - 7, 0.557 V, 0.93 µs
   * - 275
     - 3, 0.564 V, 0.99 µs
     - 0, 0.490 V, 1.03 µs
     - 7, 0.568 V, 0.92 µs
   * - 280
     - 3, 0.578 V, 0.99 µs
     - 0, 0.502 V, 1.03 µs
     - 7, 0.579 V, 0.91 µs
   * - 285
     - 3, 0.593 V, 0.98 µs
     - 0, 0.514 V, 1.04 µs
     - 7, 0.591 V, 0.91 µs
   * - 290
     - 2, 0.537 V, 0.92 µs
     - 0, 0.527 V, 1.04 µs
     - 7, 0.604 V, 0.90 µs
   * - 295
     - 2, 0.547 V, 0.92 µs
     - 0, 0.541 V, 1.05 µs
     - 7, 0.618 V, 0.89 µs
   * - 300
     - 2, 0.558 V, 0.91 µs
     - 0, 0.557 V, 1.06 µs
     - 6, 0.585 V, 0.86 µs
   * - 305
     - 2, 0.570 V, 0.91 µs
     - 0, 0.577 V, 1.06 µs
     - 6, 0.596 V, 0.86 µs
   * - 310
     - 2, 0.582 V, 0.91 µs
     - 0, 0.598 V, 1.07 µs
     - 6, 0.609 V, 0.85 µs
   * - 315
     - 2, 0.596 V, 0.91 µs
     - 0, 0.620 V, 1.08 µs
     - 6, 0.622 V, 0.85 µs
   * - 320
     - 1, 0.537 V, 0.85 µs
     - 0, 0.643 V, 1.09 µs
     - 5, 0.585 V, 0.81 µs

Failed starts: tt 0, slow 0, fast 0.

Every start locked on one period within 1.39 µs, against the 3 µs of the cold-start rows. The
search kept every lock inside the window and above vlow: VCTRL ended between 0.537 and
0.598 V at tt, 0.479 and 0.643 V at slow, and 0.421 and 0.622 V at fast. The sweep took 20 CPU-minutes (7 minutes on three
cores), most of it in the block characterisation at each corner.

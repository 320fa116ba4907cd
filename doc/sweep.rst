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

The sweep below was run on commit 79b8d84 (the self-biased loop) with ``make sweep`` (model parameters from the
schematic at each corner). The table was written from its run folders by
``python3 tools/sweep_table.py build/sweep/spec/sweep/tt build/sweep/spec/sweep/slow
build/sweep/spec/sweep/fast``.

Since then dll_ctrl releases its sequencer on the second clk_div edge after reset
(doc/control_logic.rst), which adds two clk_div cycles, 50 to 80 ns, to every cold start. The
sweep was not run again on that logic.

.. list-table:: Code, lock VCTRL and lock time of each cold start (model, dll_ctrl in Icarus)
   :header-rows: 1

   * - MHz
     - tt
     - slow
     - fast
   * - 200
     - 5, 0.507 V, 1.31 µs
     - 3, 0.504 V, 1.41 µs
     - 7, 0.447 V, 1.25 µs
   * - 205
     - 5, 0.532 V, 1.28 µs
     - 3, 0.534 V, 1.39 µs
     - 7, 0.472 V, 1.22 µs
   * - 210
     - 5, 0.558 V, 1.26 µs
     - 3, 0.567 V, 1.36 µs
     - 7, 0.495 V, 1.20 µs
   * - 215
     - 5, 0.585 V, 1.23 µs
     - 2, 0.411 V, 1.34 µs
     - 7, 0.518 V, 1.17 µs
   * - 220
     - 4, 0.492 V, 1.21 µs
     - 2, 0.436 V, 1.32 µs
     - 7, 0.541 V, 1.15 µs
   * - 225
     - 4, 0.514 V, 1.19 µs
     - 2, 0.461 V, 1.29 µs
     - 7, 0.564 V, 1.12 µs
   * - 230
     - 4, 0.537 V, 1.16 µs
     - 2, 0.486 V, 1.27 µs
     - 7, 0.587 V, 1.10 µs
   * - 235
     - 4, 0.560 V, 1.14 µs
     - 2, 0.512 V, 1.25 µs
     - 7, 0.611 V, 1.08 µs
   * - 240
     - 4, 0.584 V, 1.13 µs
     - 2, 0.538 V, 1.24 µs
     - 6, 0.542 V, 1.06 µs
   * - 245
     - 3, 0.477 V, 1.10 µs
     - 2, 0.567 V, 1.22 µs
     - 6, 0.563 V, 1.04 µs
   * - 250
     - 3, 0.497 V, 1.09 µs
     - 1, 0.379 V, 1.21 µs
     - 6, 0.584 V, 1.02 µs
   * - 255
     - 3, 0.516 V, 1.07 µs
     - 1, 0.400 V, 1.19 µs
     - 6, 0.606 V, 1.01 µs
   * - 260
     - 3, 0.536 V, 1.05 µs
     - 1, 0.421 V, 1.17 µs
     - 6, 0.629 V, 0.99 µs
   * - 265
     - 3, 0.556 V, 1.04 µs
     - 1, 0.442 V, 1.15 µs
     - 5, 0.548 V, 0.97 µs
   * - 270
     - 3, 0.577 V, 1.02 µs
     - 1, 0.463 V, 1.13 µs
     - 5, 0.567 V, 0.96 µs
   * - 275
     - 3, 0.599 V, 1.01 µs
     - 1, 0.484 V, 1.12 µs
     - 5, 0.586 V, 0.94 µs
   * - 280
     - 2, 0.468 V, 0.99 µs
     - 1, 0.506 V, 1.11 µs
     - 5, 0.606 V, 0.93 µs
   * - 285
     - 2, 0.485 V, 0.97 µs
     - 1, 0.528 V, 1.09 µs
     - 5, 0.627 V, 0.92 µs
   * - 290
     - 2, 0.501 V, 0.96 µs
     - 1, 0.551 V, 1.08 µs
     - 4, 0.532 V, 0.90 µs
   * - 295
     - 2, 0.518 V, 0.95 µs
     - 1, 0.576 V, 1.06 µs
     - 4, 0.549 V, 0.89 µs
   * - 300
     - 2, 0.534 V, 0.94 µs
     - 1, 0.601 V, 1.05 µs
     - 4, 0.566 V, 0.88 µs
   * - 305
     - 2, 0.551 V, 0.93 µs
     - 1, 0.627 V, 1.03 µs
     - 4, 0.583 V, 0.86 µs
   * - 310
     - 2, 0.569 V, 0.92 µs
     - 1, 0.654 V, 1.02 µs
     - 4, 0.601 V, 0.85 µs
   * - 315
     - 2, 0.588 V, 0.91 µs
     - 0, 0.388 V, 1.04 µs
     - 4, 0.619 V, 0.84 µs
   * - 320
     - 1, 0.440 V, 0.89 µs
     - 0, 0.405 V, 1.02 µs
     - 3, 0.514 V, 0.83 µs

Failed starts: tt 0, slow 0, fast 0.

Every start locked on one period within 1.41 µs, against the 3 µs of the cold-start rows. The
search kept every lock inside the window and above vlow: VCTRL ended between 0.440 and
0.599 V at tt (vlow 0.396 V), 0.379 and 0.654 V at slow (vlow 0.376 V) and 0.447 and 0.629 V at
fast (vlow 0.416 V). The lowest, code 0 at 315 MHz at slow, is 3 mV above vlow. The sweep took
about 5 minutes on three cores, most of it in the block characterisation at each corner.

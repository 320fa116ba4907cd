Range against wiring
====================

The column's schematic carries an estimated wiring capacitor on every m and out node (3 and
5 fF, see ``doc/column_floorplan.rst``). A drawn column can come out heavier than that, so
the range bench was run at the slow corner with 2, 5 and 10 fF more on every one of those
nodes. The top of the range is the figure at risk, because every fF slows code 0 at the
top of the window, where the line must still reach 320 MHz.

``make wiring`` makes the copies of the cells with the extra capacitors
(``tools/wiring_copy.py``) and runs ``benches/wiring.toml``, which is the range bench at slow
on those copies. It is not part of CI.

.. list-table:: Range at slow with more wiring on every column node, schematic
   :header-rows: 1

   * - extra a node
     - f_lo (MHz)
     - f_hi (MHz)
     - smallest overlap (%)
   * - 0 (the estimate)
     - 107.2
     - 416.4
     - 12.5
   * - 2 fF
     - 104.9
     - 392.0
     - 14.3
   * - 5 fF
     - 101.6
     - 362.3
     - 16.4
   * - 10 fF
     - 96.6
     - 320.7
     - 19.2

Each fF on every node costs about 0.075 ns of code 0's line at 0.71 VDD (2.401 ns with the
estimate, 2.551 ns with 2 fF more and 2.760 ns with 5 fF more). The top of the range holds
320 MHz with up to 10 fF more than the estimate on every node, so the drawn column has that
much margin on the schematic. The extraction will also slow the devices' own nodes, which
this table does not cover. The smallest overlap grows with the wiring, because the code
loads become a smaller share of each node.

The rows with the estimate come from ``signoff sim signoff/birch_taps.toml range --corner slow``
and the others from ``make wiring``, both on the schematic of the same cells.

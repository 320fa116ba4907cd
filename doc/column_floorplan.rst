Matrix column floor plan and wiring estimate
============================================

The column is drawn as four rows, one cell each, stacked in the order of the averaging
string. A cell places its two inverters side by side, each with its P starve and switch
above the inverter output and its N switch and starve below it, and the three code
capacitors of each inverter output run underneath in a strip as wide as the cell. The
vcn, vcp and code lines run vertically through the column in metal 2, and the averaging
resistors of the string sit at the right edge, next to the column's outputs.

The schematic carries an estimated wiring capacitor on each of the cell's two signal nodes
(``cwm`` and ``cwo`` in ``cells/column.spice``). The extraction of the drawn column will
replace them.

.. list-table:: Wiring estimate for one cell of the column
   :header-rows: 1

   * - node
     - route
     - length
     - estimate
   * - m (first inverter output)
     - drains of the first inverter, gates of the second, three code capacitor plates
     - about 15 um in metal 1 and 2
     - 3 fF
   * - out (second inverter output)
     - drains of the second inverter, three code capacitor plates, the next column's
       gates, the two string resistors and the tap buffer input
     - about 30 um in metal 1 and 2
     - 5 fF

The estimate uses about 0.17 fF/um for a minimum metal 1 or metal 2 line over the
substrate with its neighbours, plus the vias. We take the larger side of every route
because each fF on every node costs about 0.075 ns of line at slow (code 0 at 0.71 VDD), so a low estimate would
show up as a range loss once the column is extracted. The sensitivity of the range to
more wiring than this is in ``doc/wiring_sensitivity.rst``.

vwin power over its budget at ff_wcs
====================================

The vwin bench at the four crossing corners put both trips and both presets
where they belong, but at ff_wcs the block drew 54.6 uW with VCTRL at
mid-supply, against a budget of 0.05 mW. The other crossings gave 43.5 to
46.9 uW. The figures are in "Block benches at the crossing corners".

Cause
-----

We ran the vwin deck by hand on a copy of the cell, outside the project, with
a 0 V source in series with the divider.

==============  =========  =========
part            tt         ff_wcs
==============  =========  =========
divider         45.0 uW    45.5 uW
comparators     4.7 uW     9.0 uW
total           49.7 uW    54.6 uW
==============  =========  =========

The 32 kohm divider alone takes 90 % of the budget, which leaves the block
only 0.3 uW of margin at tt. The comparator tails and their second-stage
copies are biased by a fixed gate voltage from vmid, so their current nearly
doubles at the fast process, cold, on the high supply.

Proposed fix
------------

Make every divider resistor 10 % longer, which keeps the ratios, and make the
four tail devices (xMut, xMugl, xMot, xMogl) twice as long. In the same trial
this gave 43.4 uW at tt and 46.2 uW at ff_wcs, with the trips and presets
unchanged to 0.0001 of VDD.

The change was not applied. The longer divider raises the source resistance
of vmid and vlow by 10 %, and that slows the pump's preset. The lower tail
current also changes the comparators' offset, which was sized at 1 uA of tail
for a 3σ offset under 7 mV. Before the change goes in, the comparators need a
mismatch run, and the preset needs a run with the pump.

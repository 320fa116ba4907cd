Matrix search lost an edge that crossed at the start of its reading
===================================================================

A matrix run at the slow corner and 250 MHz (nominal devices, schematic) stopped with
"lost the edge at tap 0" in the final transient of its search. The reading starts at a
time ``ready``, and the deck first looks for a rising sample of tap 0 after ``ready`` and
then asks ``meas`` for the crossing after it. Here tap 0 crossed mid-supply between the last
time point before ``ready`` and the first one after it. The sample test saw a rise, but the
crossing lay before ``ready``, so ``meas`` found none.

Cause
-----

The test took the rising sample's own time, not the time of the point before it. An edge
can straddle ``ready`` in any reading. It showed up once the final transient began to read
a single edge three periods after its start.

Fix
---

A rise now counts only when the point before it is already after ``ready`` (in the matrix
and range decks), so ``meas`` always finds the crossing that the test saw. An edge that
straddles ``ready`` is skipped and the next launch edge is read.

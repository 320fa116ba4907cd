Supply power over the 5 mW stretch with the second string
=========================================================

The loop bench at tt on commit 646172c read 5.2712 mW for the whole DLL,
where the CI run of commit c412636 read 4.908 mW. The power row (at most
7 mW) holds, and the 5 mW stretch is missed.

Cause
-----

The second averaging string and the doubled tap buffer output stage. In the
matrix bench's hand deck at tt, 250 MHz and code 3, each design at its own
lock point without mismatch, the string added 0.264 mW, the larger output
stage 0.149 mW, and the narrower P switch of the column's first inverter took
0.044 mW off (spacing split document, range and power). The deck leaves out
the pump, the PFD and the logic, and its 0.369 mW in all matches the loop
bench's 0.363 mW.

Fix
---

None landed. The string and the output stage are what take the pooled σ of
the tap spacing from 5.83 to 3.83 ps at slow. A string link twice as long
saved only 0.045 mW at slow, and the output stage at its former size left
5.26 ps rms on seed 1 against 4.37 ps. Even the string with the former
output stage would leave the DLL at about 5.13 mW (4.908 + 0.264 − 0.044), so
trading back some of the spacing margin cannot meet the stretch. That needs
savings elsewhere in the DLL, which this work did not look for.

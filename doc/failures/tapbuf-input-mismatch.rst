Tap spacing set by the tap buffer's input stage
===============================================

At the slow corner with mismatch the matrix bench read a worst spacing of
21.6 to 36.2 ps over six samples, against the specification's 18 ps, with
10.7 to 14.1 ps rms. Adjacent spacings were correlated at about -0.5, so the
error was independent from tap to tap.

Cause
-----

The tap buffer's input stage was a kit inv_1. It sits after the averaging
string, on a node that slews at about 1.8 mV/ps through mid-supply, and its
threshold and drive mismatch moved each tap on its own. With mismatch given
to one device group at a time, that stage alone gave 11.2 ps rms of spacing
error, 80 % of the variance of all groups added, and the buffer's output
stage another 9 % (see the spacing split document).

Fix
---

The input stage is now a stage of its own, ``tapbuf_input``, of sg13_lv
devices with about six times the inv_1 area and a drive close to it (N
1.6/0.3, P 4.8/0.2). The unused nodes carry the same stage as their dummy.
Weaker four-stage buffers of similar input area did worse, because the
second stage then switched on a slow edge and added its own mismatch.

The new stage loads every node with about 1.4 um² of gate, which made the
line about a quarter slower at code 0. The starve and switch devices of the
column and the launch went up to 1.35 times their width to make up for it,
and at the slow corner and 250 MHz the lock still moved from code 1 to
code 0.

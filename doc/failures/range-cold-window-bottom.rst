Range bench lost the bottom of the window at -40 C
==================================================

At the crossing corners ss_cold and ff_wcs (both -40 °C, schematic) the range bench wrote
no waveform for any code at 0.29 VDD, and its post script failed on the missing files.

Cause
-----

The period of the point at the bottom of the window is guessed from the top of the window
(1.6 times its line for code 0, then the ratio measured on the code before). At -40 °C the
line at 0.29 VDD is 2.2 to 2.4 times as long as at 0.71 VDD (code 0 at ff_wcs: 1.71 and
3.96 ns). The traced edge then needs a hop longer than the period and is dropped, and the
bench ran a point at most twice, growing the period 1.3 times, which never reached the line.

Fix
---

A point whose edge is not traced runs again with a period 1.6 times as long, three runs at
most. Both corners then gave every point (``signoff sim benches/crossings.toml range
--corner ff_wcs,ss_cold``). The third run is also open to a point whose period was more
than 15 % off its line, and in the CI run of commit 1910879 code 0 took it at every corner
(f_hi and f_lo moved by under 0.1 % against the runs before).

Later
-----

The bench now reads all 16 points in one transient (note "Range bench cost 10
CPU-minutes a corner"). The rule is kept there: a pulse lost after the three
periods of preconditioning clocks the line from rest again with a period 1.6
times as long, and a point that loses its edge three times stops the run.

Charge pump
===========

The pump (``cells/cp.spice``) takes its reference ipump from the bias generator, so its
current follows VCTRL and the loop stays self-biased. The sink is 1.75 times the reference,
and the main PMOS sources follow the reference through a diode of their own. A replica of
the whole pump, held at VCTRL by an amplifier that trims a fifth of the up current, matches
up to dn. Each steering pair sends the current to VCTRL while its PFD pulse is high and to
vbuf otherwise. vbuf is held at VCTRL by a buffer, so the sources' nodes sp and sn stay at
their operating point while the pump is off.

vbuf must follow VCTRL closely and fast. At every change-over sp and sn move from vbuf to
VCTRL and back, which moves their charge times (VCTRL − vbuf) into VCTRL. A static offset
then shifts the loop's balance point (about 2 ps of static error per millivolt at slow), and
a lag opposes the pump's charge after a phase step, which slows the loop below the model.
The buffer is a folded cascode with an NMOS and a PMOS input pair, so one pair works at
each end of the window. Its tails carry the whole reference, and its fold, mirror and
cascode devices are short so that its unity gain on the 1.36 pF xCbuf reaches 13 to 50 MHz.
The up switches are 4.8 by 0.52 µm for the spread of the charge error, and the PFD's up and
dn drivers are trimmed for its nominal value over the window.

Figures
-------

The pump bench holds VCTRL at 0.29, 0.33, 0.5 and 0.71 VDD, with the bias generator's input
at the same level, and reads the net charge a cycle with in-phase PFD inputs over the mean
of the up and dn currents at that point. The table gives that charge error and vbuf − VCTRL
with nominal devices.

=======  ==================================  ==================================
corner   charge error at 0.29, 0.33,         vbuf − VCTRL at 0.29, 0.33,
         0.5, 0.71 VDD                       0.5, 0.71 VDD
=======  ==================================  ==================================
tt       −1.39, −3.37, −6.20, +1.63 ps       +0.04, −0.27, −1.27, −2.47 mV
slow     −3.06, −5.69, −8.55, −4.95 ps       +0.11, −0.28, −1.59, −3.38 mV
fast     +5.20, +2.95, −1.84, +4.44 ps       −0.11, −0.39, −1.16, −1.94 mV
=======  ==================================  ==================================

The six mismatch samples at slow give:

==========  =======  ==================  ==========  =========================
VCTRL       σ        range               mean        vbuf − VCTRL range
==========  =======  ==================  ==========  =========================
0.29 VDD    6.26 ps  −10.7 to +6.2 ps    +0.2 ps     −1.03 to +2.30 mV
0.33 VDD    5.87 ps  −13.4 to +1.8 ps    −2.7 ps     −1.42 to +1.84 mV
0.5 VDD     3.16 ps  −10.3 to −1.3 ps    −6.4 ps     −2.57 to +0.31 mV
0.71 VDD    4.52 ps  −9.2 to +4.3 ps     −1.8 ps     −4.21 to −1.30 mV
==========  =======  ==================  ==========  =========================

σ is over the six samples with one degree of freedom taken, and the σ rows hold it to
6.7 ps. The other rows of the same runs are:

==================  ======================  ===================
figure              tt, slow, fast          six seeds at slow
==================  ======================  ===================
mismatch_pct        0.03, 0.15, 0.12 %      −0.30 to +0.59 %
icp_min_ua          14.7, 11.9, 19.2 µA     11.0 µA at least
icp_max_ua          27.7, 21.8, 35.8 µA     22.5 µA at most
slope_pct           2.10, 2.42, 2.18 %      2.61 % at most
==================  ======================  ===================

The switching bench gives a vbuf ripple of 2.89, 2.51 and 3.58 mV at tt, slow and fast with
a growth of 1.00, and vrep 0.46, 0.45 and 0.43 mV with a growth of 0.98, 0.95 and 0.98.
The follow bench gives the time for vbuf to come within 1 mV of its settled level after a
30 mV step:

=======  ==============  ==============  ==============  ======================
corner   at 0.5 VDD      at 0.29 VDD     at 0.71 VDD     2 mV/ns ramp lag
=======  ==============  ==============  ==============  ======================
tt       29 ns           37 to 39 ns     29 to 31 ns     13 mV
slow     44 ns           55 to 56 ns     27 to 29 ns     21 mV
fast     20 to 21 ns     26 ns           21 ns           8 mV
=======  ==============  ==============  ==============  ======================

The buffer misses its 1 mV aim for the offset in the middle and at the top of the window,
and its 50 ns aim for the follow at 0.29 VDD at slow (note "vbuf following VCTRL too
slowly").

What was run
------------

Every figure is from the schematic. The pump figures come from ``signoff sim
signoff/birch_taps.toml pump --corner tt,slow,fast``, which runs six samples at each corner,
the switching figures from ``... pump_switching --corner tt,slow,fast`` and the follow
figures from ``... pump_follow --corner tt,slow,fast``. These three were run on a copy of
commit 801d516 with the buffer's device lines of commit 1643e1c, which is the same circuit.
On commit 1643e1c itself, ``... pump --corner slow --samples 6`` and ``... pump_follow
--corner tt,slow,fast`` gave the same figures to the last digit, and every pump row and σ row
is met there.
One of the six samples at fast (sample 5) failed its transient operating point there. No row
runs samples at fast, but the failure is not explained yet. The crossing corners were not run
on these cells.

The model bench at fast on commit 1643e1c (``signoff sim signoff/birch_taps.toml model
--corner fast``) meets its rows with these cells: bandwidth 5.22 MHz, cold starts of 1.28
and 0.86 µs at 200 and 320 MHz, no harmonic lock, jitter 3.14 ps and a release recovery of
227 ns. It was not run at tt or slow.

The loop bench's runs with this pump at tt, slow and fast, and its model agreement, are in
the note "Whole DLL slower than the model with the rebuilt pump".

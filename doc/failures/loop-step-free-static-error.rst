Transistor step fitted against a free static error
===================================================

On the self-biased loop with the larger N diode (commit 01a2ffd) the loop bench's
model_agreement row failed at fast in the clean-clone CI run: the transistor run's
time constant read 8.56 cycles against the model's 5.32 (37.9 %). The same bench on the
bias generator before it had read 3.8 %. Run again at fast (``signoff sim
signoff/birch_taps.toml loop --corner fast`` on commit 131712e, schematic), it gave the
same 8.56 and 5.32 cycles.

Cause
-----

The run was a single T/512 step (7.8 ps) from the settling run's lock, and its time
constant was fitted towards a static error fitted freely from the same run. Its first
error was −20.5 ps, not the −13.5 ps of the step and the static error, because the
line's first launches out of rest are short, and that start decayed on its own time
scale under the step. Over 18 cycles the fit could not tell the two apart, and the free
static error took up the difference, so the time constant it read moved by up to 60 %
with small changes of the start (5.4 cycles on commit c9a7a25, 8.6 on 01a2ffd, with the
same loop figures).

Two runs of the same whole DLL from the same lock, with tap 32 early by T/512 and by
3T/512 (``signoff sim`` at fast on the working tree, schematic), showed what was under
it. Their difference, which holds the step alone, decays by 0.83 to 0.87 a cycle and
reads 6.89 cycles, and the model's difference read 5.33 cycles (22.7 %). The model
charged the loop capacitor alone, 0.683 pF at fast, where the pump charges the whole
VCTRL node, 0.815 pF with the pump's output, the bias generator's input, the window
comparators and the preset switches. With the whole node the model reads 6.6 to 6.9
cycles. An open-loop run of the line through a 4 mV step of VCTRL (code 6, fast) moved
tap 32 by 14 ps within two launches and then held, so the line and the bias generator
have no slow tail of their own.

Fix
---

The loop bench runs the whole DLL twice from the same lock, with tap 32 early by
T/1024 and by 3T/1024, and fits the time constant to the difference of their errors
towards zero. The static error, the launches out of rest and the pump's own settling
cancel to first order. The model runs the same two starts and takes their difference.
The model, the loop bench and the jitter estimate take the whole VCTRL node's
capacitance from an AC run of the DLL deck (``vctrl_capacitance_pf``).

The first starts, 2T/1024 and 5T/1024, left the second run at slow 34.1 ps early at its
first comparison, outside the lock tolerance of T/128 (31.25 ps), because the launches
out of rest add 15 ps there and the whole DLL's static error lies 3 ps beyond the
settling run's; that run failed its count check. The starts were moved to T/1024 and
3T/1024. The second run costs one more transistor run at every corner, and the runs
are sized for a tenth of the step left by the model, not a twentieth, now that the model
follows the transistors.

Whole DLL slower than the model with the rebuilt pump
=====================================================

The pump with the folded-cascode vbuf buffer, the up switches at 0.52 µm and the retrimmed
PFD drivers (commit d49e6e1) met every pump row, held vbuf within 1 mV of VCTRL over most of
the window and brought the charge error's σ at slow to 5.1, 4.8, 3.6 and 5.4 ps at 0.29,
0.33, 0.5 and 0.71 VDD. The loop bench's settled static error came to +1.14, −0.92 and
−4.45 ps at tt, slow and fast. But in the clean-clone CI run of commit 9691a55 (``CI=true
bash .ci/run``, schematic and model) the whole DLL settled after the phase step with τ of
15.27, 22.68 and 11.44 cycles against the model's 12.41, 19.04 and 8.17, so
model_agreement read 18.76, 16.05 and 28.63 % and failed at fast.

The loop bench on the earlier pump (commit 1dcea31, ``signoff sim signoff/birch_taps.toml
loop --corner fast``) gave 6.78 cycles against the model's 6.86 at the same code and
lock point.

Cause
-----

Not found. Two effects were read from the two fast runs:

- The VCTRL node grew from 0.815 to 0.931 pF with the longer up switches, which the model
  takes, and which slows it from 6.86 to 8.17 cycles.
- The settling run's fitted β fell from 0.122 to 0.096, the open-loop β, while the model with
  its bias lag gives 0.116. The whole DLL then settled slower still.

The vbuf buffer follows a 30 mV VCTRL step in 170 to 280 ns and lags a 2 mV/ns ramp by 33 to
70 mV (``signoff sim signoff/birch_taps.toml pump_follow``), where the earlier buffer took 32
to 50 ns. Whether that lag, or a smaller incremental charge a cycle of the slower up
switches at small phase errors, slows the loop was not run.

Fix
---

None landed. The pump and PFD went back to the cells of commit 8582b0b (commit 97146be), with
the pump bench at 0.5 VDD, so R33 and the charge error's σ stay open. Next are a faster vbuf
buffer (larger tails, since it slews on a quarter of the reference into 1.36 pF) and a block
bench of the pump's charge against small phase offsets, which the model can take.

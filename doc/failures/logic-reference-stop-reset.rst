A stopped reference reset the logic's registers
===============================================

dll_ctrl had one reset, and ref_ok reached it together with rst_n. When the reference stopped,
dll_en went back to 1, phgen_en, phase_code and the forced code to 0, and lol, harmonic_err
and cal_fail were cleared. A DLL that software had disabled started by itself when the
reference returned, the calibration channel lost its phase, and no status bit recorded the
stop. The reference_stop case did not see it, because it drove rst_n low for the stop and
read no register afterwards.

Cause
-----

The registers and the sticky flags sat in the same reset domain as the sequencer, although
only the sequencer has to start again after a stop.

Fix
---

ref_ok is now an input of its own (commit 648a64f). rst_n alone resets the registers and the
sticky flags. rst_n and ref_ok clear a two-flop reset synchroniser that resets the sequencer at
once and releases it on the second clk edge, and a sticky ref_lost bit at address 5 records the
stop until software writes one to it. The reference_stop case now writes the registers before
the stop and reads them back after it, and reference_stop_disabled stops the reference with
dll_en low. Both pass in ``signoff sim signoff/birch_taps.toml logic --out build/logic_r30`` at
commit 648a64f (doc/control_logic.rst).

The power-on reset left the sequencer unknown in Icarus
=======================================================

At power-on the top level holds ref_ok low from time zero, because refdet waits for the first
clk_div edge, and clk_div stands still until the reference arrives. With rst_n falling at 1 ns
and the clock stopped, dll_ctrl's code, preset, pump_en and locked read X throughout the
reset. Once the reference started, the sequencer left X through its default branch, and
ref_lost read X until software cleared it. The reset test did not see it: it started rst_n
and ref_ok at X, so its clear had an edge, and its clock ran from time zero.

Cause
-----

The synchroniser pair that reset the sequencer was cleared by arm_n = rst_n & ref_ok. With
ref_ok low from time zero, arm_n was already 0, so rst_n's fall gave it no edge, and the pair,
the sequencer and, through ref_seen and ref_gone, ref_lost stayed X. The kit's flop clears on
the level, so the silicon would have been reset. The RTL did not model that.

Fix
---

Every asynchronous clear is now rst_n or ref_ok itself. Each has its own two-flop pair, and
ready is the AND of the two pairs' outputs. The sequencer is cleared asynchronously by rst_n
and synchronously on every clk edge while ready is low. code, preset, pump_en, locked and the
status state field read their reset values at once while ready is low, so a stopped reference
still takes effect without a clock. A clear through both inputs in one event list is not
accepted by Yosys's read_slang ("condition cannot be matched to any signal from the event
list", and "multiple asynchronous loads unsupported" for an if/else-if on the two), so that
form was not used.

A second Icarus test, ``tb/power_on_test.sv``, gives the power-on case and counts into
``logic.unknown_outputs``. Before the fix it read 5 unknown outputs (code, preset, pump_en,
locked and reg_rdata), and after it 0. The eleven cases of the logic bench printed the same
figures before and after, and the model bench's 30 starts at tt, slow and fast
(``tests/cases/model_*.json``) gave results identical in every field.

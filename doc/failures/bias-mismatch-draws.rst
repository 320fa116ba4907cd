Pump charge error left ±20 ps at one seed after the bias generator grew
=======================================================================

With the present bias generator (commit f2315a5) the pump bench at slow with its six
mismatch samples (``signoff sim signoff/birch_taps.toml pump --corner slow --samples 6``)
read the in-phase charge error as −8.7, −4.6, −14.6, −22.6, 3.9 and 13.0 ps, so the
pump_charge_error_slow row (±20 ps) is missed at sample 4. The same command on the cells of
commit 8582b0b gave −13.1, 18.4, −8.1, −5.1, −4.7 and 13.2 ps. The nominal figure is the
same on both, −5.25 ps, and so are the pump's currents to a few nA.

Cause
-----

The bias generator has nine more devices than before, and in the pump deck its first
instance comes ahead of the PFD and the switching pump. A fixed seed gives every device its
mismatch draws in netlist order, so each sample's PFD and pump now take other draws. The
spread is the same population, 12.7 and 12.8 ps of σ over the six seeds, which R32 and
R33 already put at about ±31 ps at 3σ. The fixed seeds passed before by chance, and now one
of them does not.

Fix
---

None in the bias generator. A bias cell padded to its old device count would only move the
draws back, so the row stays missed until the pump's in-phase charge error is brought
inside ±20 ps for the population (R33).

Preset assist dropped
=====================

The divider in vwin sets vmid and vlow through an 8 to 10 kohm source, so a
preset from VDD to vmid into 2.4 pF took 110 to 140 ns to come within 1 % of
VDD in the cp bench. Two kinds of assist were tried in the pump, each a small
comparator that enabled an NMOS pull-down while vctrl was above the target.

Cause
-----

The charge that flows through the preset switch lifts vmid itself by up to
0.45 V, so a comparator against vmid lets go far too early. With a 20 kohm
resistor in series with the switch the assist worked at tt (29 ns), but at
slow-cold its PMOS pair had no headroom at 0.57 V and the output stayed at
-10 mV for the rest of the phase, and a version that sensed half of vctrl
through a resistive divider loaded vctrl against the 8 kohm source and pulled
it 130 mV low.

Fix
---

The assist was removed. The vwin divider was lowered from 40 to 32 kohm, which
keeps the block near its power budget, and the cp bench now reports the preset
time into the planned 1.2 pF loop capacitor as well as into 2.4 pF.

Tree paths moved by 10 ps with mismatch
=======================================

The first lean multiplexer restored each tree after level 3, and its output
gates drove ma and mb through the crossbar switches. On the nominal models its
DNL stayed within 2.5 ps at tt, but with mismatch the phasegen bench gave
-20.1 to +17.0 ps at tt and -23.5 to +20.4 ps at slow (3 samples each). We
added an output buffer behind the crossbar, and short runs of codes 0 to 4 with
six other seeds at tt still gave a standard deviation of 7 to 10 ps for each of
the four steps, where the first multiplexer gave 2 to 4 ps.

Cause
-----

The tap buffer and three switch levels charged the junctions and the route of
levels 2 and 3, so the restoring inverter saw a 450 ps ramp. At minimum length
the kit's mismatch includes a 2 nm spread of the channel length, so every
switch and inverter in that path differs by a few percent in current, and the
inverter's threshold spread is read on the slow ramp. Runs with the mismatch
removed from the tap buffers or from the switches each lowered the spread, and
removing it from the interpolator did not.

Fix
---

Each tree is now restored after level 2, where the ramp is much shorter. The
crossbar drives only a kit sg13g2_buf_2 for each output, shared by both trees,
so the drive of the output gates no longer sets the delay of the ma and mb
route. The same short runs give 3 to 6 ps. We did not measure the buffers on
their own.

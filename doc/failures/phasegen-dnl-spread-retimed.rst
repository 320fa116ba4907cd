The retimed phase generator has a wider DNL spread under mismatch
=================================================================

Both retimed versions give a DNL spread under mismatch about 1.3 to 1.9 times that of the
phase generator before the retiming, although the nominal DNL is the same to 0.1 ps. At slow
the second draw of samples misses the ±25 ps limit. All runs are
``signoff sim signoff/birch_taps.toml phasegen --corner C -j 1`` (three samples), on the
schematic, with ``--seed 2`` where the table says so.

==========================================  ======  ======================  ========
version                                     corner  DNL                     σ
==========================================  ======  ======================  ========
20040a4, before the retiming                tt      −12.47 to 10.46 ps      4.2 ps
20040a4                                     slow 2  −14.90 to 18.55 ps      7.6 ps
48e6c1c, binary code latched                slow 2  −25.28 to 25.80 ps      10.2 ps
67debb7, decoded selects latched            tt      −16.64 to 18.14 ps      7.9 ps
67debb7                                     slow    −23.29 to 24.75 ps      11.2 ps
67debb7                                     slow 2  −25.43 to 27.41 ps      11.9 ps
67debb7                                     fast    −11.00 to 14.56 ps      5.8 ps
67debb7 with NAND output gates              slow    −24.54 to 22.17 ps      8.9 ps
67debb7 with NAND output gates              slow 2  −19.94 to 21.55 ps      10.3 ps
==========================================  ======  ======================  ========

"slow 2" is slow with ``--seed 2``. The last two rows are a scratch copy of 67debb7 with the
four NOR output gates put back to the NAND gates of 20040a4 (en still latched high in this
bench), which is not a working design because a disabled multiplexer then holds its outputs
high.

Cause
-----

Not fully found. The NOR gates that hold a disabled multiplexer low account for part of it:
their two series PMOS devices make the rising output, the edge the bench measures, switch
lower on the slow pass-gate node zea, where a threshold offset costs more time. With NANDs
σ fell from 11.2 to 8.9 ps and from 11.9 to 10.3 ps, still above the 7.6 ps of 20040a4. The
rest may come from the rest NAND and its dummy, which load the four tree outputs, or from
the different order in which the samples' draws fall on the devices, which three samples
cannot separate.

Fix
---

None landed. The next steps are a larger NOR (or a NAND with en taken in the taps' high rest
instead) at the tree outputs, rest_n taken from a buffered copy of the tree outputs, and six
or more samples a corner so that a spread of 8 against 11 ps can be told apart.

Status
------

The retimed phase generator of these runs is kept on the branch ``retime`` (commits a735b82
to abbe638, with its design note doc/phase_generator.rst and the code-step bench
``phasegen_steps``). It is not on the main line, because its DNL spread under mismatch
(doc/failures/phasegen-dnl-spread-retimed.rst) misses the ±25 ps limit at slow with a second
draw of samples, which the design without the retiming meets.

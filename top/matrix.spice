* Delay matrix: launch, eleven columns and the tap buffers
.subckt matrix clk vcn vcp c0 c1 c2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 vdd vss

* launch
xlaunch clk vcn vcp c0 c1 c2 iclk0 iclk1 iclk2 iclk3 vdd vss launch

* control wires along the launch and eleven columns, about 300 um each
cwvcn vcn vss 60f
cwvcp vcp vss 60f
cwc0 c0 vss 60f
cwc1 c1 vss 60f
cwc2 c2 vss 60f

* launch to column 0, about 20 um each
cwiclk0 iclk0 vss 4f
cwiclk1 iclk1 vss 4f
cwiclk2 iclk2 vss 4f
cwiclk3 iclk3 vss 4f

* columns, with column 0 as the input dummy and column 10 as the output dummy
xcol0 iclk0 iclk1 iclk2 iclk3 n0_0 n1_0 n2_0 n3_0 vcn vcp c0 c1 c2 vdd vss column
xcol1 n0_0 n1_0 n2_0 n3_0 n0_1 n1_1 n2_1 n3_1 vcn vcp c0 c1 c2 vdd vss column
xcol2 n0_1 n1_1 n2_1 n3_1 n0_2 n1_2 n2_2 n3_2 vcn vcp c0 c1 c2 vdd vss column
xcol3 n0_2 n1_2 n2_2 n3_2 n0_3 n1_3 n2_3 n3_3 vcn vcp c0 c1 c2 vdd vss column
xcol4 n0_3 n1_3 n2_3 n3_3 n0_4 n1_4 n2_4 n3_4 vcn vcp c0 c1 c2 vdd vss column
xcol5 n0_4 n1_4 n2_4 n3_4 n0_5 n1_5 n2_5 n3_5 vcn vcp c0 c1 c2 vdd vss column
xcol6 n0_5 n1_5 n2_5 n3_5 n0_6 n1_6 n2_6 n3_6 vcn vcp c0 c1 c2 vdd vss column
xcol7 n0_6 n1_6 n2_6 n3_6 n0_7 n1_7 n2_7 n3_7 vcn vcp c0 c1 c2 vdd vss column
xcol8 n0_7 n1_7 n2_7 n3_7 n0_8 n1_8 n2_8 n3_8 vcn vcp c0 c1 c2 vdd vss column
xcol9 n0_8 n1_8 n2_8 n3_8 n0_9 n1_9 n2_9 n3_9 vcn vcp c0 c1 c2 vdd vss column
xcol10 n0_9 n1_9 n2_9 n3_9 n0_10 n1_10 n2_10 n3_10 vcn vcp c0 c1 c2 vdd vss column

* tap buffers on taps 0 to 32
xtap0 n0_1 ph0 mid0_1 vdd vss tapbuf
xtap1 n1_1 ph1 mid1_1 vdd vss tapbuf
xtap2 n2_1 ph2 mid2_1 vdd vss tapbuf
xtap3 n3_1 ph3 mid3_1 vdd vss tapbuf
xtap4 n0_2 ph4 mid0_2 vdd vss tapbuf
xtap5 n1_2 ph5 mid1_2 vdd vss tapbuf
xtap6 n2_2 ph6 mid2_2 vdd vss tapbuf
xtap7 n3_2 ph7 mid3_2 vdd vss tapbuf
xtap8 n0_3 ph8 mid0_3 vdd vss tapbuf
xtap9 n1_3 ph9 mid1_3 vdd vss tapbuf
xtap10 n2_3 ph10 mid2_3 vdd vss tapbuf
xtap11 n3_3 ph11 mid3_3 vdd vss tapbuf
xtap12 n0_4 ph12 mid0_4 vdd vss tapbuf
xtap13 n1_4 ph13 mid1_4 vdd vss tapbuf
xtap14 n2_4 ph14 mid2_4 vdd vss tapbuf
xtap15 n3_4 ph15 mid3_4 vdd vss tapbuf
xtap16 n0_5 ph16 mid0_5 vdd vss tapbuf
xtap17 n1_5 ph17 mid1_5 vdd vss tapbuf
xtap18 n2_5 ph18 mid2_5 vdd vss tapbuf
xtap19 n3_5 ph19 mid3_5 vdd vss tapbuf
xtap20 n0_6 ph20 mid0_6 vdd vss tapbuf
xtap21 n1_6 ph21 mid1_6 vdd vss tapbuf
xtap22 n2_6 ph22 mid2_6 vdd vss tapbuf
xtap23 n3_6 ph23 mid3_6 vdd vss tapbuf
xtap24 n0_7 ph24 mid0_7 vdd vss tapbuf
xtap25 n1_7 ph25 mid1_7 vdd vss tapbuf
xtap26 n2_7 ph26 mid2_7 vdd vss tapbuf
xtap27 n3_7 ph27 mid3_7 vdd vss tapbuf
xtap28 n0_8 ph28 mid0_8 vdd vss tapbuf
xtap29 n1_8 ph29 mid1_8 vdd vss tapbuf
xtap30 n2_8 ph30 mid2_8 vdd vss tapbuf
xtap31 n3_8 ph31 mid3_8 vdd vss tapbuf
xtap32 n0_9 ph32 mid0_9 vdd vss tapbuf

* unused nodes carry a whole tap buffer, so that every node of both strings sees the same load
xdummy0_0 n0_0 dummy0_0 mid0_0 vdd vss tapbuf
xdummy1_0 n1_0 dummy1_0 mid1_0 vdd vss tapbuf
xdummy2_0 n2_0 dummy2_0 mid2_0 vdd vss tapbuf
xdummy3_0 n3_0 dummy3_0 mid3_0 vdd vss tapbuf
xdummy1_9 n1_9 dummy1_9 mid1_9 vdd vss tapbuf
xdummy2_9 n2_9 dummy2_9 mid2_9 vdd vss tapbuf
xdummy3_9 n3_9 dummy3_9 mid3_9 vdd vss tapbuf
xdummy0_10 n0_10 dummy0_10 mid0_10 vdd vss tapbuf
xdummy1_10 n1_10 dummy1_10 mid1_10 vdd vss tapbuf
xdummy2_10 n2_10 dummy2_10 mid2_10 vdd vss tapbuf
xdummy3_10 n3_10 dummy3_10 mid3_10 vdd vss tapbuf

* tap routes to the users, 30 fF each
cwph0 ph0 vss 30f
cwph1 ph1 vss 30f
cwph2 ph2 vss 30f
cwph3 ph3 vss 30f
cwph4 ph4 vss 30f
cwph5 ph5 vss 30f
cwph6 ph6 vss 30f
cwph7 ph7 vss 30f
cwph8 ph8 vss 30f
cwph9 ph9 vss 30f
cwph10 ph10 vss 30f
cwph11 ph11 vss 30f
cwph12 ph12 vss 30f
cwph13 ph13 vss 30f
cwph14 ph14 vss 30f
cwph15 ph15 vss 30f
cwph16 ph16 vss 30f
cwph17 ph17 vss 30f
cwph18 ph18 vss 30f
cwph19 ph19 vss 30f
cwph20 ph20 vss 30f
cwph21 ph21 vss 30f
cwph22 ph22 vss 30f
cwph23 ph23 vss 30f
cwph24 ph24 vss 30f
cwph25 ph25 vss 30f
cwph26 ph26 vss 30f
cwph27 ph27 vss 30f
cwph28 ph28 vss 30f
cwph29 ph29 vss 30f
cwph30 ph30 vss 30f
cwph31 ph31 vss 30f
cwph32 ph32 vss 30f

* second averaging string, across the tap buffers' first-stage outputs
* It shares each first stage's threshold error with its neighbours. Like the matrix string it
* spans the dummy columns and is open at both ends, but it starts at column 0, since iclk3 has
* no tap buffer. It costs about 0.26 mW at tt and 250 MHz, and links twice as long saved
* little of that.
* The mid nets carry no wiring estimate yet. 3 fF on each moved the rms spacing at slow by
* 0.04 ps on one seed.
xrt0_0 mid0_0 mid1_0 vss rppd w=0.5u l=11u
xrt1_0 mid1_0 mid2_0 vss rppd w=0.5u l=11u
xrt2_0 mid2_0 mid3_0 vss rppd w=0.5u l=11u
xrt3_0 mid3_0 mid0_1 vss rppd w=0.5u l=11u
xrt0_1 mid0_1 mid1_1 vss rppd w=0.5u l=11u
xrt1_1 mid1_1 mid2_1 vss rppd w=0.5u l=11u
xrt2_1 mid2_1 mid3_1 vss rppd w=0.5u l=11u
xrt3_1 mid3_1 mid0_2 vss rppd w=0.5u l=11u
xrt0_2 mid0_2 mid1_2 vss rppd w=0.5u l=11u
xrt1_2 mid1_2 mid2_2 vss rppd w=0.5u l=11u
xrt2_2 mid2_2 mid3_2 vss rppd w=0.5u l=11u
xrt3_2 mid3_2 mid0_3 vss rppd w=0.5u l=11u
xrt0_3 mid0_3 mid1_3 vss rppd w=0.5u l=11u
xrt1_3 mid1_3 mid2_3 vss rppd w=0.5u l=11u
xrt2_3 mid2_3 mid3_3 vss rppd w=0.5u l=11u
xrt3_3 mid3_3 mid0_4 vss rppd w=0.5u l=11u
xrt0_4 mid0_4 mid1_4 vss rppd w=0.5u l=11u
xrt1_4 mid1_4 mid2_4 vss rppd w=0.5u l=11u
xrt2_4 mid2_4 mid3_4 vss rppd w=0.5u l=11u
xrt3_4 mid3_4 mid0_5 vss rppd w=0.5u l=11u
xrt0_5 mid0_5 mid1_5 vss rppd w=0.5u l=11u
xrt1_5 mid1_5 mid2_5 vss rppd w=0.5u l=11u
xrt2_5 mid2_5 mid3_5 vss rppd w=0.5u l=11u
xrt3_5 mid3_5 mid0_6 vss rppd w=0.5u l=11u
xrt0_6 mid0_6 mid1_6 vss rppd w=0.5u l=11u
xrt1_6 mid1_6 mid2_6 vss rppd w=0.5u l=11u
xrt2_6 mid2_6 mid3_6 vss rppd w=0.5u l=11u
xrt3_6 mid3_6 mid0_7 vss rppd w=0.5u l=11u
xrt0_7 mid0_7 mid1_7 vss rppd w=0.5u l=11u
xrt1_7 mid1_7 mid2_7 vss rppd w=0.5u l=11u
xrt2_7 mid2_7 mid3_7 vss rppd w=0.5u l=11u
xrt3_7 mid3_7 mid0_8 vss rppd w=0.5u l=11u
xrt0_8 mid0_8 mid1_8 vss rppd w=0.5u l=11u
xrt1_8 mid1_8 mid2_8 vss rppd w=0.5u l=11u
xrt2_8 mid2_8 mid3_8 vss rppd w=0.5u l=11u
xrt3_8 mid3_8 mid0_9 vss rppd w=0.5u l=11u
xrt0_9 mid0_9 mid1_9 vss rppd w=0.5u l=11u
xrt1_9 mid1_9 mid2_9 vss rppd w=0.5u l=11u
xrt2_9 mid2_9 mid3_9 vss rppd w=0.5u l=11u
xrt3_9 mid3_9 mid0_10 vss rppd w=0.5u l=11u
xrt0_10 mid0_10 mid1_10 vss rppd w=0.5u l=11u
xrt1_10 mid1_10 mid2_10 vss rppd w=0.5u l=11u
xrt2_10 mid2_10 mid3_10 vss rppd w=0.5u l=11u
.ends matrix

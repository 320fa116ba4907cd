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
xtap0 n0_1 ph0 vdd vss tapbuf
xtap1 n1_1 ph1 vdd vss tapbuf
xtap2 n2_1 ph2 vdd vss tapbuf
xtap3 n3_1 ph3 vdd vss tapbuf
xtap4 n0_2 ph4 vdd vss tapbuf
xtap5 n1_2 ph5 vdd vss tapbuf
xtap6 n2_2 ph6 vdd vss tapbuf
xtap7 n3_2 ph7 vdd vss tapbuf
xtap8 n0_3 ph8 vdd vss tapbuf
xtap9 n1_3 ph9 vdd vss tapbuf
xtap10 n2_3 ph10 vdd vss tapbuf
xtap11 n3_3 ph11 vdd vss tapbuf
xtap12 n0_4 ph12 vdd vss tapbuf
xtap13 n1_4 ph13 vdd vss tapbuf
xtap14 n2_4 ph14 vdd vss tapbuf
xtap15 n3_4 ph15 vdd vss tapbuf
xtap16 n0_5 ph16 vdd vss tapbuf
xtap17 n1_5 ph17 vdd vss tapbuf
xtap18 n2_5 ph18 vdd vss tapbuf
xtap19 n3_5 ph19 vdd vss tapbuf
xtap20 n0_6 ph20 vdd vss tapbuf
xtap21 n1_6 ph21 vdd vss tapbuf
xtap22 n2_6 ph22 vdd vss tapbuf
xtap23 n3_6 ph23 vdd vss tapbuf
xtap24 n0_7 ph24 vdd vss tapbuf
xtap25 n1_7 ph25 vdd vss tapbuf
xtap26 n2_7 ph26 vdd vss tapbuf
xtap27 n3_7 ph27 vdd vss tapbuf
xtap28 n0_8 ph28 vdd vss tapbuf
xtap29 n1_8 ph29 vdd vss tapbuf
xtap30 n2_8 ph30 vdd vss tapbuf
xtap31 n3_8 ph31 vdd vss tapbuf
xtap32 n0_9 ph32 vdd vss tapbuf

* unused nodes carry the tap buffer's input stage alone
xdummy0_0 n0_0 dummy0_0 vdd vss tapbuf_input
xdummy1_0 n1_0 dummy1_0 vdd vss tapbuf_input
xdummy2_0 n2_0 dummy2_0 vdd vss tapbuf_input
xdummy3_0 n3_0 dummy3_0 vdd vss tapbuf_input
xdummy1_9 n1_9 dummy1_9 vdd vss tapbuf_input
xdummy2_9 n2_9 dummy2_9 vdd vss tapbuf_input
xdummy3_9 n3_9 dummy3_9 vdd vss tapbuf_input
xdummy0_10 n0_10 dummy0_10 vdd vss tapbuf_input
xdummy1_10 n1_10 dummy1_10 vdd vss tapbuf_input
xdummy2_10 n2_10 dummy2_10 vdd vss tapbuf_input
xdummy3_10 n3_10 dummy3_10 vdd vss tapbuf_input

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
.ends matrix

* phase generator: tap multiplexer and interpolator
.subckt phasegen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ p0 p1 p2 p3 p4 p5 en out vdd vss
xmux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ p0 p1 p2 p3 p4 p5 en ma mb vdd vss mux32
xinterp ma mb en out vdd vss phinterp

* estimated routes from the multiplexer to the interpolator, about 50 um each
cwma ma vss 10f
cwmb mb vss 10f
.ends phasegen

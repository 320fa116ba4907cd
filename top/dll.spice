* birch-taps DLL: refbuf, delay matrix, loop, samplers, phase generator
.subckt dll ref_in rst_n pump_en preset0 preset1 c0 c1 c2 p0 p1 p2 p3 p4 p5 phgen_en
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16
+ ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32
+ phout q0 q1 q2 q3 q4 q5 q6 q7 under over clk_div ref_ok vctrl vdd vss

* reference path
xrefbuf ref_in clk clk_ref vdd vss refbuf
xdiv8 clk_ref rst_n clk_div vdd vss div8
xrefdet clk_div ref_ok vdd vss refdet

* delay matrix
xbias vctrl vcn vcp ipump vdd vss bias
xmatrix clk vcn vcp c0 c1 c2
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16
+ ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 ph32 vdd vss matrix

* loop
xpfd ph32 ph0 pump_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd vss cp
xloopcap vctrl vdd vss loopcap
xvwin vctrl under over vmid vlow vdd vss vwin

* samplers on the ADC taps, clocked from ph0 through one buffer
xsclk sclk ph0 vdd vss sg13g2_buf_1
xsampler0 ph4 sclk q0 vdd vss sampler
xsampler1 ph8 sclk q1 vdd vss sampler
xsampler2 ph12 sclk q2 vdd vss sampler
xsampler3 ph16 sclk q3 vdd vss sampler
xsampler4 ph20 sclk q4 vdd vss sampler
xsampler5 ph24 sclk q5 vdd vss sampler
xsampler6 ph28 sclk q6 vdd vss sampler
xsampler7 ph32 sclk q7 vdd vss sampler

* phase generator
xphasegen ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16
+ ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 p0 p1 p2 p3 p4 p5 phgen_en phout vdd vss phasegen

* input-stage dummies
* Every tap in use sees one mux, one sampler and one PFD input stage, real or dummy,
* so the 33 taps carry exactly the same load.
xdmux32 dmux32 ph32 vdd vss sg13g2_buf_1
xdsamp1 dsamp1 ph1 vdd vss sg13g2_buf_1
xdsamp2 dsamp2 ph2 vdd vss sg13g2_buf_1
xdsamp3 dsamp3 ph3 vdd vss sg13g2_buf_1
xdsamp5 dsamp5 ph5 vdd vss sg13g2_buf_1
xdsamp6 dsamp6 ph6 vdd vss sg13g2_buf_1
xdsamp7 dsamp7 ph7 vdd vss sg13g2_buf_1
xdsamp9 dsamp9 ph9 vdd vss sg13g2_buf_1
xdsamp10 dsamp10 ph10 vdd vss sg13g2_buf_1
xdsamp11 dsamp11 ph11 vdd vss sg13g2_buf_1
xdsamp13 dsamp13 ph13 vdd vss sg13g2_buf_1
xdsamp14 dsamp14 ph14 vdd vss sg13g2_buf_1
xdsamp15 dsamp15 ph15 vdd vss sg13g2_buf_1
xdsamp17 dsamp17 ph17 vdd vss sg13g2_buf_1
xdsamp18 dsamp18 ph18 vdd vss sg13g2_buf_1
xdsamp19 dsamp19 ph19 vdd vss sg13g2_buf_1
xdsamp21 dsamp21 ph21 vdd vss sg13g2_buf_1
xdsamp22 dsamp22 ph22 vdd vss sg13g2_buf_1
xdsamp23 dsamp23 ph23 vdd vss sg13g2_buf_1
xdsamp25 dsamp25 ph25 vdd vss sg13g2_buf_1
xdsamp26 dsamp26 ph26 vdd vss sg13g2_buf_1
xdsamp27 dsamp27 ph27 vdd vss sg13g2_buf_1
xdsamp29 dsamp29 ph29 vdd vss sg13g2_buf_1
xdsamp30 dsamp30 ph30 vdd vss sg13g2_buf_1
xdsamp31 dsamp31 ph31 vdd vss sg13g2_buf_1
xdpfd1 dpfd1 ph1 vdd vss sg13g2_buf_1
xdpfd2 dpfd2 ph2 vdd vss sg13g2_buf_1
xdpfd3 dpfd3 ph3 vdd vss sg13g2_buf_1
xdpfd4 dpfd4 ph4 vdd vss sg13g2_buf_1
xdpfd5 dpfd5 ph5 vdd vss sg13g2_buf_1
xdpfd6 dpfd6 ph6 vdd vss sg13g2_buf_1
xdpfd7 dpfd7 ph7 vdd vss sg13g2_buf_1
xdpfd8 dpfd8 ph8 vdd vss sg13g2_buf_1
xdpfd9 dpfd9 ph9 vdd vss sg13g2_buf_1
xdpfd10 dpfd10 ph10 vdd vss sg13g2_buf_1
xdpfd11 dpfd11 ph11 vdd vss sg13g2_buf_1
xdpfd12 dpfd12 ph12 vdd vss sg13g2_buf_1
xdpfd13 dpfd13 ph13 vdd vss sg13g2_buf_1
xdpfd14 dpfd14 ph14 vdd vss sg13g2_buf_1
xdpfd15 dpfd15 ph15 vdd vss sg13g2_buf_1
xdpfd16 dpfd16 ph16 vdd vss sg13g2_buf_1
xdpfd17 dpfd17 ph17 vdd vss sg13g2_buf_1
xdpfd18 dpfd18 ph18 vdd vss sg13g2_buf_1
xdpfd19 dpfd19 ph19 vdd vss sg13g2_buf_1
xdpfd20 dpfd20 ph20 vdd vss sg13g2_buf_1
xdpfd21 dpfd21 ph21 vdd vss sg13g2_buf_1
xdpfd22 dpfd22 ph22 vdd vss sg13g2_buf_1
xdpfd23 dpfd23 ph23 vdd vss sg13g2_buf_1
xdpfd24 dpfd24 ph24 vdd vss sg13g2_buf_1
xdpfd25 dpfd25 ph25 vdd vss sg13g2_buf_1
xdpfd26 dpfd26 ph26 vdd vss sg13g2_buf_1
xdpfd27 dpfd27 ph27 vdd vss sg13g2_buf_1
xdpfd28 dpfd28 ph28 vdd vss sg13g2_buf_1
xdpfd29 dpfd29 ph29 vdd vss sg13g2_buf_1
xdpfd30 dpfd30 ph30 vdd vss sg13g2_buf_1
xdpfd31 dpfd31 ph31 vdd vss sg13g2_buf_1

* estimated wire loads
cw_clk clk vss 20f $ refbuf to launch
cw_clk_ref clk_ref vss 10f $ refbuf to div8
cw_clk_div clk_div vss 15f $ div8 to refdet and logic
cw_sclk sclk vss 40f $ sampler clock across the matrix
cw_vctrl vctrl vss 30f $ pump, loop capacitor, bias and vwin
cw_up up vss 5f
cw_upb upb vss 5f
cw_dn dn vss 5f
cw_dnb dnb vss 5f
cw_vmid vmid vss 10f $ vwin to pump
cw_vlow vlow vss 10f $ vwin to pump
cw_under under vss 15f $ to logic
cw_over over vss 15f $ to logic
cw_ref_ok ref_ok vss 15f $ to logic
cw_q0 q0 vss 15f $ to logic
cw_q1 q1 vss 15f
cw_q2 q2 vss 15f
cw_q3 q3 vss 15f
cw_q4 q4 vss 15f
cw_q5 q5 vss 15f
cw_q6 q6 vss 15f
cw_q7 q7 vss 15f
.ends dll

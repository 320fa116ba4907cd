* phase generator: DNL and monotonicity over the 64 codes at 250 MHz
.include top/phasegen.spice

* Each code is held for `hold` periods and its last output edge is measured. Holding two
* periods moves no DNL value by more than 0.2 ps, so one period is enough.
* The code steps `switch` after the launching tap edge. That is after the output edge, which
* the post script requires within half a period, and well before the next launch.
.param period=4n
.param hold=1
.param first=1n
.param switch=2.4n
.param code_step={hold*period+period/64}

* tap source: a kit sg13g2_inv_2 driving a full tap load gives 164 ps rising and 118 ps falling
* (10 to 90 %) at tt. A 125 ps ramp through 1 kohm into this load gives 150 ps both ways.
.param tap_r=1k
.param tap_ramp={period/32}

vdd vdd 0 {vdd}
vss vss 0 0
vadc vdd_adc 0 {vdd}

* taps T/32 apart, each loaded with 30 fF of route and 16 fF for its other three consumers
* Tap t reaches the output only in codes 2t-1 to 2t+1, so it toggles for six codes around them
* and rests low otherwise, which saves most of the run's time steps. ph0 is the reference and
* toggles throughout.
vph0 src0 0 pulse(0 {vdd} {first+0*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {64*hold+4})
rph0 src0 ph0 {tap_r}
cph0 ph0 0 46f
vph1 src1 0 pulse(0 {vdd} {first+1*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph1 src1 ph1 {tap_r}
cph1 ph1 0 46f
vph2 src2 0 pulse(0 {vdd} {first+2*hold*period+2*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph2 src2 ph2 {tap_r}
cph2 ph2 0 46f
vph3 src3 0 pulse(0 {vdd} {first+4*hold*period+3*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph3 src3 ph3 {tap_r}
cph3 ph3 0 46f
vph4 src4 0 pulse(0 {vdd} {first+6*hold*period+4*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph4 src4 ph4 {tap_r}
cph4 ph4 0 46f
vph5 src5 0 pulse(0 {vdd} {first+8*hold*period+5*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph5 src5 ph5 {tap_r}
cph5 ph5 0 46f
vph6 src6 0 pulse(0 {vdd} {first+10*hold*period+6*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph6 src6 ph6 {tap_r}
cph6 ph6 0 46f
vph7 src7 0 pulse(0 {vdd} {first+12*hold*period+7*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph7 src7 ph7 {tap_r}
cph7 ph7 0 46f
vph8 src8 0 pulse(0 {vdd} {first+14*hold*period+8*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph8 src8 ph8 {tap_r}
cph8 ph8 0 46f
vph9 src9 0 pulse(0 {vdd} {first+16*hold*period+9*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph9 src9 ph9 {tap_r}
cph9 ph9 0 46f
vph10 src10 0 pulse(0 {vdd} {first+18*hold*period+10*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph10 src10 ph10 {tap_r}
cph10 ph10 0 46f
vph11 src11 0 pulse(0 {vdd} {first+20*hold*period+11*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph11 src11 ph11 {tap_r}
cph11 ph11 0 46f
vph12 src12 0 pulse(0 {vdd} {first+22*hold*period+12*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph12 src12 ph12 {tap_r}
cph12 ph12 0 46f
vph13 src13 0 pulse(0 {vdd} {first+24*hold*period+13*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph13 src13 ph13 {tap_r}
cph13 ph13 0 46f
vph14 src14 0 pulse(0 {vdd} {first+26*hold*period+14*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph14 src14 ph14 {tap_r}
cph14 ph14 0 46f
vph15 src15 0 pulse(0 {vdd} {first+28*hold*period+15*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph15 src15 ph15 {tap_r}
cph15 ph15 0 46f
vph16 src16 0 pulse(0 {vdd} {first+30*hold*period+16*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph16 src16 ph16 {tap_r}
cph16 ph16 0 46f
vph17 src17 0 pulse(0 {vdd} {first+32*hold*period+17*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph17 src17 ph17 {tap_r}
cph17 ph17 0 46f
vph18 src18 0 pulse(0 {vdd} {first+34*hold*period+18*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph18 src18 ph18 {tap_r}
cph18 ph18 0 46f
vph19 src19 0 pulse(0 {vdd} {first+36*hold*period+19*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph19 src19 ph19 {tap_r}
cph19 ph19 0 46f
vph20 src20 0 pulse(0 {vdd} {first+38*hold*period+20*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph20 src20 ph20 {tap_r}
cph20 ph20 0 46f
vph21 src21 0 pulse(0 {vdd} {first+40*hold*period+21*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph21 src21 ph21 {tap_r}
cph21 ph21 0 46f
vph22 src22 0 pulse(0 {vdd} {first+42*hold*period+22*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph22 src22 ph22 {tap_r}
cph22 ph22 0 46f
vph23 src23 0 pulse(0 {vdd} {first+44*hold*period+23*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph23 src23 ph23 {tap_r}
cph23 ph23 0 46f
vph24 src24 0 pulse(0 {vdd} {first+46*hold*period+24*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph24 src24 ph24 {tap_r}
cph24 ph24 0 46f
vph25 src25 0 pulse(0 {vdd} {first+48*hold*period+25*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph25 src25 ph25 {tap_r}
cph25 ph25 0 46f
vph26 src26 0 pulse(0 {vdd} {first+50*hold*period+26*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph26 src26 ph26 {tap_r}
cph26 ph26 0 46f
vph27 src27 0 pulse(0 {vdd} {first+52*hold*period+27*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph27 src27 ph27 {tap_r}
cph27 ph27 0 46f
vph28 src28 0 pulse(0 {vdd} {first+54*hold*period+28*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph28 src28 ph28 {tap_r}
cph28 ph28 0 46f
vph29 src29 0 pulse(0 {vdd} {first+56*hold*period+29*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph29 src29 ph29 {tap_r}
cph29 ph29 0 46f
vph30 src30 0 pulse(0 {vdd} {first+58*hold*period+30*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph30 src30 ph30 {tap_r}
cph30 ph30 0 46f
vph31 src31 0 pulse(0 {vdd} {first+60*hold*period+31*period/32} {tap_ramp} {tap_ramp} {period/2-tap_ramp} {period} {6*hold})
rph31 src31 ph31 {tap_r}
cph31 ph31 0 46f

* phase code, one step a code_step, just after the last output edge of each code
vp0 psrc0 0 pulse(0 {vdd} {first+switch+hold*period+0*code_step} 100p 100p {1*code_step-100p} {2*code_step})
rp0 psrc0 p0 1k
vp1 psrc1 0 pulse(0 {vdd} {first+switch+hold*period+1*code_step} 100p 100p {2*code_step-100p} {4*code_step})
rp1 psrc1 p1 1k
vp2 psrc2 0 pulse(0 {vdd} {first+switch+hold*period+3*code_step} 100p 100p {4*code_step-100p} {8*code_step})
rp2 psrc2 p2 1k
vp3 psrc3 0 pulse(0 {vdd} {first+switch+hold*period+7*code_step} 100p 100p {8*code_step-100p} {16*code_step})
rp3 psrc3 p3 1k
vp4 psrc4 0 pulse(0 {vdd} {first+switch+hold*period+15*code_step} 100p 100p {16*code_step-100p} {32*code_step})
rp4 psrc4 p4 1k
vp5 psrc5 0 pulse(0 {vdd} {first+switch+hold*period+31*code_step} 100p 100p {32*code_step-100p} {64*code_step})
rp5 psrc5 p5 1k
ven en 0 {vdd}

xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ p0 p1 p2 p3 p4 p5 en out vdd vss phasegen

* reference channel sampling-switch driver and its route
xadc adc out vdd_adc 0 sg13g2_inv_4
cadc adc 0 100f
cwout out 0 30f

* With the default trtol and a 30 ps step limit the DNL of the first 13 codes lay within
* 0.4 ps of a 5 ps-step run on an earlier multiplexer, at about three quarters of the cost
* of trtol=1 and 20 ps.
.options method=trap klu
.tran 20p {first+switch+64*code_step+500p} 0 30p

.control
set num_threads=1
save out ph0 p0
run
set wr_singlescale
set wr_vecnames
wrdata phasegen.txt v(ph0) v(p0) v(out)
.endc
.end

* reference buffer: delay, duty and supply current at 200, 250 and 320 MHz
.param freq=250meg
.param ramp=100p

vref vdd_ref 0 {vdd}
vdiv vdd_div 0 {vdd}

* reference behind 200 ohm, 80 ps from 10 to 90 %
vin src 0 pulse(0 {vdd} 1n {ramp} {ramp} {0.5/freq-ramp} {1/freq})
rin src ref_in 200
cwin ref_in 0 20f

xdut ref_in clk clk_ref vdd_ref 0 refbuf

* loads: the launch input with its route, and the divider
cwclk clk 0 30f
cwref clk_ref 0 10f
xdiv clk_ref vdd_div clk_div vdd_div 0 div8

.tran 10p {1n+12/freq}
.meas tran delay_rise trig v(ref_in) val='vdd/2' rise=8 targ v(clk) val='vdd/2' rise=8
.meas tran delay_fall trig v(ref_in) val='vdd/2' fall=8 targ v(clk) val='vdd/2' fall=8
.meas tran clk_high trig v(clk) val='vdd/2' rise=8 targ v(clk) val='vdd/2' fall=8
.meas tran ref_high trig v(clk_ref) val='vdd/2' rise=8 targ v(clk_ref) val='vdd/2' fall=8
.meas tran in_high trig v(ref_in) val='vdd/2' rise=8 targ v(ref_in) val='vdd/2' fall=8
.meas tran clk_rise trig v(clk) val='0.1*vdd' rise=8 targ v(clk) val='0.9*vdd' rise=8
.meas tran clk_fall trig v(clk) val='0.9*vdd' fall=8 targ v(clk) val='0.1*vdd' fall=8
.meas tran iref avg i(vref) from='1n+4/freq' to='1n+12/freq'
.meas tran idiv avg i(vdiv) from='1n+4/freq' to='1n+12/freq'

.control
set num_threads=1
foreach f 200meg 250meg 320meg
alterparam freq=$f
reset
run
echo "fref = $f"
end
.endc
.end

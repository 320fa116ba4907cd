* divide-by-8: reset, period and duty at 250 MHz
.param freq=250meg
.param ramp=100p
.param release=20n

vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

vin src 0 pulse(0 {vdd} 1n {ramp} {ramp} {0.5/freq-ramp} {1/freq})
rin src ref_in 200
xref ref_in clk clk_ref vdd 0 refbuf
cwclk clk 0 30f
cwref clk_ref 0 10f

* reset from a logic output with a real edge
vrst rst_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rrst rst_src rst_n 1k

xdut clk_ref rst_n clk_div vdd_div 0 div8
cwdiv clk_div 0 20f

.tran 10p {release+40/freq}
.meas tran held_max max v(clk_div) from=2n to='release'
.meas tran first_rise when v(clk_div)='vdd/2' rise=1
.meas tran period_div trig v(clk_div) val='vdd/2' rise=2 targ v(clk_div) val='vdd/2' rise=3
.meas tran high_div trig v(clk_div) val='vdd/2' rise=2 targ v(clk_div) val='vdd/2' fall=2
.meas tran idiv avg i(vdiv) from='release+8/freq' to='release+40/freq'

.control
set num_threads=1
run
.endc
.end

* charge pump switched by the PFD at the lock point for 240 ns: ripple on vbuf and vrep
.option method=trap klu

* 40 Newton iterations a time point, as in the pump bench, for the same reason
.option itl4=40

Vdd vdd 0 {vdd}
Vddpfd vddpfd 0 {vdd}
xwin vctrl under over vmid vlow vdd 0 vwin

* in-phase 250 MHz inputs through 200 ohm with 80 ps edges, pump_en rising at 2.5 ns
Vclk clk 0 pulse(0 {vdd} 1.96n 80p 80p 1.92n 4n)
Ra clk a 200
Rb clk b 200
Ven en 0 pwl(0 0 2.5n 0 2.58n {vdd})
xpfd a b en up upb dn dnb vddpfd 0 pfd

* pump into the loop capacitor, held at the lock point through an ammeter
Vhold hold 0 {0.5*vdd}
Vcharge hold vctrl 0
xsw up upb dn dnb 0 0 vmid vlow vctrl ipump vdd 0 cp
xcap vctrl vdd 0 loopcap

* reference from a bias generator whose input is held at the lock point as well
xbias hold vcn vcp ipump vdd 0 bias
cstarve_n vcn 0 0.3p
cstarve_p vcp vdd 0.8p

* wires from the PFD to the pump and along VCTRL
cwup up 0 10f
cwupb upb 0 10f
cwdn dn 0 10f
cwdnb dnb 0 10f
cwvctrl vctrl 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* same fixed 20 ps step as the pump bench, for the same reason
tran 20p 242n 0 20p
wrdata pump_switching.txt v(up) v(dn) v(xsw.vbuf) v(xsw.vrep) v(xsw.vbp) i(vcharge)
.endc
.end

* bias generator: 30 mV steps of VCTRL at both ends of the window with the matrix's starve gates as load
.option method=trap

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
xwin vctrl under over vmid vlow vdd 0 vwin

* VCTRL through 1 kohm into the loop capacitor
* 30 mV steps up and down about 0.3 VDD, then about 0.7 VDD. Each level is held 300 ns, so
* every figure is read once settled, and the move between the two points has 400 ns.
Vsrc src 0 pwl(0 {0.3*vdd-0.015} 300n {0.3*vdd-0.015} 300.1n {0.3*vdd+0.015}
+ 600n {0.3*vdd+0.015} 600.1n {0.3*vdd-0.015} 900n {0.3*vdd-0.015} 901n {0.7*vdd-0.015}
+ 1300n {0.7*vdd-0.015} 1300.1n {0.7*vdd+0.015} 1600n {0.7*vdd+0.015} 1600.1n {0.7*vdd-0.015} 1900n {0.7*vdd-0.015})
Rsrc src vctrl 1k
xcap vctrl vdd 0 loopcap
cwvctrl vctrl 0 30f

* bias generator on its own supply, with the starve gates of the whole matrix
xbias vctrl vcn vcp ipump vddb 0 bias
cstarve_n vcn 0 0.95p
cstarve_p vcp vddb 2.6p

* pump off, both sources on vbuf, as between PFD pulses; the meter reads its reference current
Vmeter ipump ipcp 0
Vhi hi 0 {vdd}
xcp 0 hi 0 hi 0 0 vmid vlow vctrl ipcp vdd 0 cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.05n 1900n 0 0.05n
wrdata bias.txt v(vctrl) v(xbias.vf) v(vcn) v(vcp) i(vmeter) i(vddb)
.endc
.end

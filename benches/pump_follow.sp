* charge pump: replica and vbuf following VCTRL steps and ramps with the bias generator's reference
.option method=trap

Vdd vdd 0 {vdd}
xwin vctrl under over vmid vlow vdd 0 vwin

* VCTRL through 1 kohm into the loop capacitor
* 30 mV steps up and down about the lock point, then 100 mV ramps up and down at 2 mV/ns, the
* rate of acquisition. Each level is held 400 ns, so the figures are read once settled. At slow
* the replica took over 150 ns to settle after a ramp.
Vsrc src 0 pwl(0 {0.5*vdd} 100n {0.5*vdd} 100.1n {0.5*vdd+0.03} 500n {0.5*vdd+0.03}
+ 500.1n {0.5*vdd} 900n {0.5*vdd} 950n {0.5*vdd+0.1} 1350n {0.5*vdd+0.1} 1400n {0.5*vdd} 1800n {0.5*vdd})
Rsrc src vctrl 1k
xcap vctrl vdd 0 loopcap
cwvctrl vctrl 0 30f

* bias generator on VCTRL, with the starve gates' load, feeding the pump's reference
xbias vctrl vcn vcp ipump vdd 0 bias
cstarve_n vcn 0 0.3p
cstarve_p vcp vdd 0.8p

* pump off, both sources on vbuf, as between PFD pulses
Vhi hi 0 {vdd}
xcp 0 hi 0 hi 0 0 vmid vlow vctrl ipump vdd 0 cp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 1800n 0 0.1n
wrdata pump_follow.txt v(vctrl) v(xcp.vrep) v(xcp.vbuf) v(ipump)
.endc
.end

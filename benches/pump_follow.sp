* charge pump: replica and vbuf following VCTRL steps and ramps with the bias generator's reference
.option method=trap

Vdd vdd 0 {vdd}
xwin vctrl under over vmid vlow vdd 0 vwin

* VCTRL through 1 kohm into the loop capacitor
* 30 mV steps up and down about the lock point, then 100 mV ramps up and down at 2 mV/ns, the
* rate of acquisition. VCTRL then moves to 0.29 VDD for a step up and back, and to 0.71 VDD for
* a step down and back. Each level is held 400 ns, so the figures are read once settled. At slow
* the replica took over 150 ns to settle after a ramp, so the moves between window points are
* held 450 ns before their first step.
Vsrc src 0 pwl(0 {0.5*vdd} 100n {0.5*vdd} 100.1n {0.5*vdd+0.03} 500n {0.5*vdd+0.03}
+ 500.1n {0.5*vdd} 900n {0.5*vdd} 950n {0.5*vdd+0.1} 1350n {0.5*vdd+0.1} 1400n {0.5*vdd} 1800n {0.5*vdd}
+ 1950n {0.29*vdd} 2400n {0.29*vdd} 2400.1n {0.29*vdd+0.03} 2800n {0.29*vdd+0.03} 2800.1n {0.29*vdd}
+ 3200n {0.29*vdd} 3450n {0.71*vdd} 3900n {0.71*vdd} 3900.1n {0.71*vdd-0.03} 4300n {0.71*vdd-0.03}
+ 4300.1n {0.71*vdd} 4700n {0.71*vdd})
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
tran 0.1n 4700n 0 0.1n
wrdata pump_follow.txt v(vctrl) v(xcp.vrep) v(xcp.vbuf) v(ipump)
.endc
.end

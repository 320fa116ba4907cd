* charge pump: up and down currents over the VCTRL window, presets into the loop capacitor
.option method=trap

Vdd vdd 0 {vdd}
xwin vctrl5 under over vmid vlow vdd 0 vwin

* pumps held in one state each, vctrl forced through ammeters
* Up and dn come from different instances, so with mismatch the match is taken from the pump bench.
Vs s 0 0
Vm1 s c1 0
Vm2 s c2 0
Vm3 s c3 0
Vm4 s c4 0
Vhi hi 0 {vdd}
Vdd4 vdd4 0 {vdd}
* up alone, dn alone, both, neither
x1 hi 0 0 hi 0 0 vmid vlow c1 ip1 vdd 0 cp
x2 0 hi hi 0 0 0 vmid vlow c2 ip2 vdd 0 cp
x3 hi 0 hi 0 0 0 vmid vlow c3 ip3 vdd 0 cp
x4 0 hi 0 hi 0 0 vmid vlow c4 ip4 vdd4 0 cp

* each pump's reference from its own bias generator, input held at the lock point
Vlock lock 0 {0.5*vdd}
xb1 lock vcn1 vcp1 ip1 vdd 0 bias
xb2 lock vcn2 vcp2 ip2 vdd 0 bias
xb3 lock vcn3 vcp3 ip3 vdd 0 bias
xb4 lock vcn4 vcp4 ip4 vdd 0 bias

* preset sequence VDD, vmid, vlow, VDD, released, into one loop capacitor (1.2 pF) and into two
Vp0 p0 0 pwl(0 {vdd} 150n {vdd} 150.08n 0 350n 0 350.08n {vdd} 750n {vdd} 750.08n 0)
Vp1 p1 0 pwl(0 0 150n 0 150.08n {vdd} 550n {vdd} 550.08n 0)
x5 0 hi 0 hi p0 p1 vmid vlow vctrl5 ip5 vdd 0 cp
xb5 vctrl5 vcn5 vcp5 ip5 vdd 0 bias
xcap5 vctrl5 vdd 0 loopcap
xwin6 vctrl6 under6 over6 vmid6 vlow6 vdd 0 vwin
x6 0 hi 0 hi p0 p1 vmid6 vlow6 vctrl6 ip6 vdd 0 cp
xb6 vctrl6 vcn6 vcp6 ip6 vdd 0 bias
xcap6a vctrl6 vdd 0 loopcap
xcap6b vctrl6 vdd 0 loopcap
* vctrl route to bias, pump and window comparators
cwvctrl5 vctrl5 0 30f
cwvctrl6 vctrl6 0 30f

.control
set wr_singlescale
set wr_vecnames
dc Vs 0 1.26 0.01
wrdata cp_dc.txt i(vm1) i(vm2) i(vm3) i(vm4) v(vmid) v(vlow) i(vdd4)
tran 0.2n 950n
wrdata cp_tran.txt v(vctrl5) v(vctrl6) v(vmid) v(vlow)
.endc
.end

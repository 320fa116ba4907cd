* window comparators: trip points, preset levels and supply current
.option method=trap

Vdd vdd 0 {vdd}
Vctrl vctrl 0 {0.5*vdd}
x1 vctrl under over vmid vlow vdd 0 vwin
* logic inputs of the two synchronisers
cwunder under 0 5f
cwover over 0 5f

.control
set wr_singlescale
set wr_vecnames
dc Vctrl 0 1.26 0.5m
wrdata vwin_dc.txt v(under) v(over) v(vmid) v(vlow) i(vdd)
.endc
.end

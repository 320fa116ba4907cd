* loop capacitor, MIM from vctrl to vss
.subckt loopcap vctrl vdd vss

* 5 units of 10 um by 10 um, about 0.15 pF each and 0.76 pF in all
* The count follows the measured delay gain, so change the count and keep the unit. Five give
* about 3, 5 and 6 MHz of loop bandwidth at the 250 MHz lock point at slow, tt and fast.
xC1 vctrl vss cap_cmim w=10u l=10u
xC2 vctrl vss cap_cmim w=10u l=10u
xC3 vctrl vss cap_cmim w=10u l=10u
xC4 vctrl vss cap_cmim w=10u l=10u
xC5 vctrl vss cap_cmim w=10u l=10u
.ends loopcap

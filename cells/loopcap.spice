* loop capacitor, MIM from vctrl to vss
.subckt loopcap vctrl vdd vss

* 8 units of 10 um by 10 um, about 0.15 pF each and 1.2 pF in all
* The count follows the measured delay gain, so change the count and keep the unit.
xC1 vctrl vss cap_cmim w=10u l=10u
xC2 vctrl vss cap_cmim w=10u l=10u
xC3 vctrl vss cap_cmim w=10u l=10u
xC4 vctrl vss cap_cmim w=10u l=10u
xC5 vctrl vss cap_cmim w=10u l=10u
xC6 vctrl vss cap_cmim w=10u l=10u
xC7 vctrl vss cap_cmim w=10u l=10u
xC8 vctrl vss cap_cmim w=10u l=10u
.ends loopcap

* loop capacitor, 8 MIM units of 10 um x 10 um (about 0.15 pF each, 1.2 pF in all)
.subckt loopcap vctrl vdd vss
* unit count is set from the measured delay gain; keep the unit and change the count
xC1 vctrl vss cap_cmim w=10u l=10u
xC2 vctrl vss cap_cmim w=10u l=10u
xC3 vctrl vss cap_cmim w=10u l=10u
xC4 vctrl vss cap_cmim w=10u l=10u
xC5 vctrl vss cap_cmim w=10u l=10u
xC6 vctrl vss cap_cmim w=10u l=10u
xC7 vctrl vss cap_cmim w=10u l=10u
xC8 vctrl vss cap_cmim w=10u l=10u
.ends loopcap

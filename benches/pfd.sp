* phase detector: reset overlap, first pulse after arming, quiet while pump_en is low
.option method=trap

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}
Vddcp vddcp 0 {vdd}
Vctrl1 vctrl1 0 {0.5*vdd}
Vctrl2 vctrl2 0 {0.5*vdd}

* 250 MHz taps through 200 ohm with 80 ps edges
Vb sb 0 pulse(0 {vdd} 1.96n 80p 80p 1.92n 4n)
Va sa 0 pulse(0 {vdd} 1.71n 80p 80p 1.92n 4n)
Rb1 sb b1 200
Ra1 sb a1 200
Rb2 sb b2 200
Ra2 sa a2 200

* pump_en: first unit in phase, enabled at 10.5 ns; second unit with a 250 ps ahead,
* enabled from 10.5 ns to 40.5 ns
Ven1 en1 0 pwl(0 0 10.5n 0 10.58n {vdd})
Ven2 en2 0 pwl(0 0 10.5n 0 10.58n {vdd} 40.5n {vdd} 40.58n 0)

x1 a1 b1 en1 up1 upb1 dn1 dnb1 vdd1 0 pfd
x2 a2 b2 en2 up2 upb2 dn2 dnb2 vdd2 0 pfd

* each unit drives a pump's switches
xcp1 up1 upb1 dn1 dnb1 0 0 vctrl1 vctrl1 vctrl1 ip1 vddcp 0 cp
xcp2 up2 upb2 dn2 dnb2 0 0 vctrl2 vctrl2 vctrl2 ip2 vddcp 0 cp
xb1 vctrl1 vcn1 vcp1 ip1 vddcp 0 bias
xb2 vctrl2 vcn2 vcp2 ip2 vddcp 0 bias
cwup1 up1 0 10f
cwupb1 upb1 0 10f
cwdn1 dn1 0 10f
cwdnb1 dnb1 0 10f
cwup2 up2 0 10f
cwupb2 upb2 0 10f
cwdn2 dn2 0 10f
cwdnb2 dnb2 0 10f

.control
set wr_singlescale
set wr_vecnames
tran 5p 64n
wrdata pfd_tran.txt v(up1) v(upb1) v(dn1) v(dnb1) v(up2) v(dn2) i(vdd1) i(vctrl1)
.endc
.end

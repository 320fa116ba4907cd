* 32-to-2 tap multiplexer for the phase generator
.subckt mux32 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15
+ ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ p0 p1 p2 p3 p4 p5 en ma mb vdd vss

* tap inputs, one kit buffer per tap as on every tap consumer
xin0 t0 ph0 vdd vss sg13g2_buf_1
xin1 t1 ph1 vdd vss sg13g2_buf_1
xin2 t2 ph2 vdd vss sg13g2_buf_1
xin3 t3 ph3 vdd vss sg13g2_buf_1
xin4 t4 ph4 vdd vss sg13g2_buf_1
xin5 t5 ph5 vdd vss sg13g2_buf_1
xin6 t6 ph6 vdd vss sg13g2_buf_1
xin7 t7 ph7 vdd vss sg13g2_buf_1
xin8 t8 ph8 vdd vss sg13g2_buf_1
xin9 t9 ph9 vdd vss sg13g2_buf_1
xin10 t10 ph10 vdd vss sg13g2_buf_1
xin11 t11 ph11 vdd vss sg13g2_buf_1
xin12 t12 ph12 vdd vss sg13g2_buf_1
xin13 t13 ph13 vdd vss sg13g2_buf_1
xin14 t14 ph14 vdd vss sg13g2_buf_1
xin15 t15 ph15 vdd vss sg13g2_buf_1
xin16 t16 ph16 vdd vss sg13g2_buf_1
xin17 t17 ph17 vdd vss sg13g2_buf_1
xin18 t18 ph18 vdd vss sg13g2_buf_1
xin19 t19 ph19 vdd vss sg13g2_buf_1
xin20 t20 ph20 vdd vss sg13g2_buf_1
xin21 t21 ph21 vdd vss sg13g2_buf_1
xin22 t22 ph22 vdd vss sg13g2_buf_1
xin23 t23 ph23 vdd vss sg13g2_buf_1
xin24 t24 ph24 vdd vss sg13g2_buf_1
xin25 t25 ph25 vdd vss sg13g2_buf_1
xin26 t26 ph26 vdd vss sg13g2_buf_1
xin27 t27 ph27 vdd vss sg13g2_buf_1
xin28 t28 ph28 vdd vss sg13g2_buf_1
xin29 t29 ph29 vdd vss sg13g2_buf_1
xin30 t30 ph30 vdd vss sg13g2_buf_1
xin31 t31 ph31 vdd vss sg13g2_buf_1

* mb index, (p5..p1) + p0 mod 32
xsum0 b0 p1 p0 vdd vss sg13g2_xor2_1
xcarry1 c1 p1 p0 vdd vss sg13g2_and2_1
xsum1 b1 p2 c1 vdd vss sg13g2_xor2_1
xcarry2 c2 p2 c1 vdd vss sg13g2_and2_1
xsum2 b2 p3 c2 vdd vss sg13g2_xor2_1
xcarry3 c3 p3 c2 vdd vss sg13g2_and2_1
xsum3 b3 p4 c3 vdd vss sg13g2_xor2_1
xcarry4 c4 p4 c3 vdd vss sg13g2_and2_1
xsum4 b4 p5 c4 vdd vss sg13g2_xor2_1

* select complements
xenb enb en vdd vss sg13g2_inv_1
xacomp0 a0b p1 vdd vss sg13g2_inv_1
xacomp1 a1b p2 vdd vss sg13g2_inv_1
xacomp2 a2b p3 vdd vss sg13g2_inv_1
xacomp3 a3b p4 vdd vss sg13g2_inv_1
xacomp4 a4b p5 vdd vss sg13g2_inv_1
xbcomp0 b0b b0 vdd vss sg13g2_inv_1
xbcomp1 b1b b1 vdd vss sg13g2_inv_1
xbcomp2 b2b b2 vdd vss sg13g2_inv_1
xbcomp3 b3b b3 vdd vss sg13g2_inv_1
xbcomp4 b4b b4 vdd vss sg13g2_inv_1

* group enables, four taps a group, shared by both trees
* A group opens in both trees when either tree selects it. A closed leaf gate loads its tap
* buffer less than an open one, which would move the codes that cross a group boundary by 7 ps.
xhita0 hita0 a4b a3b a2b vdd vss sg13g2_nand3_1
xhitb0 hitb0 b4b b3b b2b vdd vss sg13g2_nand3_1
xgroup0 g0 hita0 hitb0 enb vdd vss sg13g2_a21oi_1
xhita1 hita1 a4b a3b p3 vdd vss sg13g2_nand3_1
xhitb1 hitb1 b4b b3b b2 vdd vss sg13g2_nand3_1
xgroup1 g1 hita1 hitb1 enb vdd vss sg13g2_a21oi_1
xhita2 hita2 a4b p4 a2b vdd vss sg13g2_nand3_1
xhitb2 hitb2 b4b b3 b2b vdd vss sg13g2_nand3_1
xgroup2 g2 hita2 hitb2 enb vdd vss sg13g2_a21oi_1
xhita3 hita3 a4b p4 p3 vdd vss sg13g2_nand3_1
xhitb3 hitb3 b4b b3 b2 vdd vss sg13g2_nand3_1
xgroup3 g3 hita3 hitb3 enb vdd vss sg13g2_a21oi_1
xhita4 hita4 p5 a3b a2b vdd vss sg13g2_nand3_1
xhitb4 hitb4 b4 b3b b2b vdd vss sg13g2_nand3_1
xgroup4 g4 hita4 hitb4 enb vdd vss sg13g2_a21oi_1
xhita5 hita5 p5 a3b p3 vdd vss sg13g2_nand3_1
xhitb5 hitb5 b4 b3b b2 vdd vss sg13g2_nand3_1
xgroup5 g5 hita5 hitb5 enb vdd vss sg13g2_a21oi_1
xhita6 hita6 p5 p4 a2b vdd vss sg13g2_nand3_1
xhitb6 hitb6 b4 b3 b2b vdd vss sg13g2_nand3_1
xgroup6 g6 hita6 hitb6 enb vdd vss sg13g2_a21oi_1
xhita7 hita7 p5 p4 p3 vdd vss sg13g2_nand3_1
xhitb7 hitb7 b4 b3 b2 vdd vss sg13g2_nand3_1
xgroup7 g7 hita7 hitb7 enb vdd vss sg13g2_a21oi_1

* tree a: leaf gates
* The tap always enters pin A, so every path sees the same stack position.
xleafa0 na0 t0 g0 vdd vss sg13g2_nand2_1
xleafa1 na1 t1 g0 vdd vss sg13g2_nand2_1
xleafa2 na2 t2 g0 vdd vss sg13g2_nand2_1
xleafa3 na3 t3 g0 vdd vss sg13g2_nand2_1
xleafa4 na4 t4 g1 vdd vss sg13g2_nand2_1
xleafa5 na5 t5 g1 vdd vss sg13g2_nand2_1
xleafa6 na6 t6 g1 vdd vss sg13g2_nand2_1
xleafa7 na7 t7 g1 vdd vss sg13g2_nand2_1
xleafa8 na8 t8 g2 vdd vss sg13g2_nand2_1
xleafa9 na9 t9 g2 vdd vss sg13g2_nand2_1
xleafa10 na10 t10 g2 vdd vss sg13g2_nand2_1
xleafa11 na11 t11 g2 vdd vss sg13g2_nand2_1
xleafa12 na12 t12 g3 vdd vss sg13g2_nand2_1
xleafa13 na13 t13 g3 vdd vss sg13g2_nand2_1
xleafa14 na14 t14 g3 vdd vss sg13g2_nand2_1
xleafa15 na15 t15 g3 vdd vss sg13g2_nand2_1
xleafa16 na16 t16 g4 vdd vss sg13g2_nand2_1
xleafa17 na17 t17 g4 vdd vss sg13g2_nand2_1
xleafa18 na18 t18 g4 vdd vss sg13g2_nand2_1
xleafa19 na19 t19 g4 vdd vss sg13g2_nand2_1
xleafa20 na20 t20 g5 vdd vss sg13g2_nand2_1
xleafa21 na21 t21 g5 vdd vss sg13g2_nand2_1
xleafa22 na22 t22 g5 vdd vss sg13g2_nand2_1
xleafa23 na23 t23 g5 vdd vss sg13g2_nand2_1
xleafa24 na24 t24 g6 vdd vss sg13g2_nand2_1
xleafa25 na25 t25 g6 vdd vss sg13g2_nand2_1
xleafa26 na26 t26 g6 vdd vss sg13g2_nand2_1
xleafa27 na27 t27 g6 vdd vss sg13g2_nand2_1
xleafa28 na28 t28 g7 vdd vss sg13g2_nand2_1
xleafa29 na29 t29 g7 vdd vss sg13g2_nand2_1
xleafa30 na30 t30 g7 vdd vss sg13g2_nand2_1
xleafa31 na31 t31 g7 vdd vss sg13g2_nand2_1

* pass gates 0.5/0.8 um, about 3 kohm each way

* tree a: level 1, bit 0
xnua0l ua0 a0b na0 vss sg13_lv_nmos w=0.5u l=0.13u
xpua0l ua0 p1 na0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua0h ua0 p1 na1 vss sg13_lv_nmos w=0.5u l=0.13u
xpua0h ua0 a0b na1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua1l ua1 a0b na2 vss sg13_lv_nmos w=0.5u l=0.13u
xpua1l ua1 p1 na2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua1h ua1 p1 na3 vss sg13_lv_nmos w=0.5u l=0.13u
xpua1h ua1 a0b na3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua2l ua2 a0b na4 vss sg13_lv_nmos w=0.5u l=0.13u
xpua2l ua2 p1 na4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua2h ua2 p1 na5 vss sg13_lv_nmos w=0.5u l=0.13u
xpua2h ua2 a0b na5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua3l ua3 a0b na6 vss sg13_lv_nmos w=0.5u l=0.13u
xpua3l ua3 p1 na6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua3h ua3 p1 na7 vss sg13_lv_nmos w=0.5u l=0.13u
xpua3h ua3 a0b na7 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua4l ua4 a0b na8 vss sg13_lv_nmos w=0.5u l=0.13u
xpua4l ua4 p1 na8 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua4h ua4 p1 na9 vss sg13_lv_nmos w=0.5u l=0.13u
xpua4h ua4 a0b na9 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua5l ua5 a0b na10 vss sg13_lv_nmos w=0.5u l=0.13u
xpua5l ua5 p1 na10 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua5h ua5 p1 na11 vss sg13_lv_nmos w=0.5u l=0.13u
xpua5h ua5 a0b na11 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua6l ua6 a0b na12 vss sg13_lv_nmos w=0.5u l=0.13u
xpua6l ua6 p1 na12 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua6h ua6 p1 na13 vss sg13_lv_nmos w=0.5u l=0.13u
xpua6h ua6 a0b na13 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua7l ua7 a0b na14 vss sg13_lv_nmos w=0.5u l=0.13u
xpua7l ua7 p1 na14 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua7h ua7 p1 na15 vss sg13_lv_nmos w=0.5u l=0.13u
xpua7h ua7 a0b na15 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua8l ua8 a0b na16 vss sg13_lv_nmos w=0.5u l=0.13u
xpua8l ua8 p1 na16 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua8h ua8 p1 na17 vss sg13_lv_nmos w=0.5u l=0.13u
xpua8h ua8 a0b na17 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua9l ua9 a0b na18 vss sg13_lv_nmos w=0.5u l=0.13u
xpua9l ua9 p1 na18 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua9h ua9 p1 na19 vss sg13_lv_nmos w=0.5u l=0.13u
xpua9h ua9 a0b na19 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua10l ua10 a0b na20 vss sg13_lv_nmos w=0.5u l=0.13u
xpua10l ua10 p1 na20 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua10h ua10 p1 na21 vss sg13_lv_nmos w=0.5u l=0.13u
xpua10h ua10 a0b na21 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua11l ua11 a0b na22 vss sg13_lv_nmos w=0.5u l=0.13u
xpua11l ua11 p1 na22 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua11h ua11 p1 na23 vss sg13_lv_nmos w=0.5u l=0.13u
xpua11h ua11 a0b na23 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua12l ua12 a0b na24 vss sg13_lv_nmos w=0.5u l=0.13u
xpua12l ua12 p1 na24 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua12h ua12 p1 na25 vss sg13_lv_nmos w=0.5u l=0.13u
xpua12h ua12 a0b na25 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua13l ua13 a0b na26 vss sg13_lv_nmos w=0.5u l=0.13u
xpua13l ua13 p1 na26 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua13h ua13 p1 na27 vss sg13_lv_nmos w=0.5u l=0.13u
xpua13h ua13 a0b na27 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua14l ua14 a0b na28 vss sg13_lv_nmos w=0.5u l=0.13u
xpua14l ua14 p1 na28 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua14h ua14 p1 na29 vss sg13_lv_nmos w=0.5u l=0.13u
xpua14h ua14 a0b na29 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua15l ua15 a0b na30 vss sg13_lv_nmos w=0.5u l=0.13u
xpua15l ua15 p1 na30 vdd sg13_lv_pmos w=0.8u l=0.13u
xnua15h ua15 p1 na31 vss sg13_lv_nmos w=0.5u l=0.13u
xpua15h ua15 a0b na31 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree a: level 2, bit 1
xnva0l va0 a1b ua0 vss sg13_lv_nmos w=0.5u l=0.13u
xpva0l va0 p2 ua0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva0h va0 p2 ua1 vss sg13_lv_nmos w=0.5u l=0.13u
xpva0h va0 a1b ua1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva1l va1 a1b ua2 vss sg13_lv_nmos w=0.5u l=0.13u
xpva1l va1 p2 ua2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva1h va1 p2 ua3 vss sg13_lv_nmos w=0.5u l=0.13u
xpva1h va1 a1b ua3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva2l va2 a1b ua4 vss sg13_lv_nmos w=0.5u l=0.13u
xpva2l va2 p2 ua4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva2h va2 p2 ua5 vss sg13_lv_nmos w=0.5u l=0.13u
xpva2h va2 a1b ua5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva3l va3 a1b ua6 vss sg13_lv_nmos w=0.5u l=0.13u
xpva3l va3 p2 ua6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva3h va3 p2 ua7 vss sg13_lv_nmos w=0.5u l=0.13u
xpva3h va3 a1b ua7 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva4l va4 a1b ua8 vss sg13_lv_nmos w=0.5u l=0.13u
xpva4l va4 p2 ua8 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva4h va4 p2 ua9 vss sg13_lv_nmos w=0.5u l=0.13u
xpva4h va4 a1b ua9 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva5l va5 a1b ua10 vss sg13_lv_nmos w=0.5u l=0.13u
xpva5l va5 p2 ua10 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva5h va5 p2 ua11 vss sg13_lv_nmos w=0.5u l=0.13u
xpva5h va5 a1b ua11 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva6l va6 a1b ua12 vss sg13_lv_nmos w=0.5u l=0.13u
xpva6l va6 p2 ua12 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva6h va6 p2 ua13 vss sg13_lv_nmos w=0.5u l=0.13u
xpva6h va6 a1b ua13 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva7l va7 a1b ua14 vss sg13_lv_nmos w=0.5u l=0.13u
xpva7l va7 p2 ua14 vdd sg13_lv_pmos w=0.8u l=0.13u
xnva7h va7 p2 ua15 vss sg13_lv_nmos w=0.5u l=0.13u
xpva7h va7 a1b ua15 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree a: restore after two pass gates
xrestorea0 ra0 va0 vdd vss sg13g2_inv_1
xrestorea1 ra1 va1 vdd vss sg13g2_inv_1
xrestorea2 ra2 va2 vdd vss sg13g2_inv_1
xrestorea3 ra3 va3 vdd vss sg13g2_inv_1
xrestorea4 ra4 va4 vdd vss sg13g2_inv_1
xrestorea5 ra5 va5 vdd vss sg13g2_inv_1
xrestorea6 ra6 va6 vdd vss sg13g2_inv_1
xrestorea7 ra7 va7 vdd vss sg13g2_inv_1

* tree a: level 3, bit 2
xnxa0l xa0 a2b ra0 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa0l xa0 p3 ra0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa0h xa0 p3 ra1 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa0h xa0 a2b ra1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa1l xa1 a2b ra2 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa1l xa1 p3 ra2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa1h xa1 p3 ra3 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa1h xa1 a2b ra3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa2l xa2 a2b ra4 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa2l xa2 p3 ra4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa2h xa2 p3 ra5 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa2h xa2 a2b ra5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa3l xa3 a2b ra6 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa3l xa3 p3 ra6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxa3h xa3 p3 ra7 vss sg13_lv_nmos w=0.5u l=0.13u
xpxa3h xa3 a2b ra7 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree a: level 4, bit 3
xnya0l ya0 a3b xa0 vss sg13_lv_nmos w=0.5u l=0.13u
xpya0l ya0 p4 xa0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnya0h ya0 p4 xa1 vss sg13_lv_nmos w=0.5u l=0.13u
xpya0h ya0 a3b xa1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnya1l ya1 a3b xa2 vss sg13_lv_nmos w=0.5u l=0.13u
xpya1l ya1 p4 xa2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnya1h ya1 p4 xa3 vss sg13_lv_nmos w=0.5u l=0.13u
xpya1h ya1 a3b xa3 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree a: level 5, bit 4
xnza0l za0 a4b ya0 vss sg13_lv_nmos w=0.5u l=0.13u
xpza0l za0 p5 ya0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnza0h za0 p5 ya1 vss sg13_lv_nmos w=0.5u l=0.13u
xpza0h za0 a4b ya1 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree a: output driver, 10 fF of route and the interpolator
xouta1 oa za0 vdd vss sg13g2_inv_1
xouta2 ma oa vdd vss sg13g2_inv_2

* tree b: leaf gates
* The tap always enters pin A, so every path sees the same stack position.
xleafb0 nb0 t0 g0 vdd vss sg13g2_nand2_1
xleafb1 nb1 t1 g0 vdd vss sg13g2_nand2_1
xleafb2 nb2 t2 g0 vdd vss sg13g2_nand2_1
xleafb3 nb3 t3 g0 vdd vss sg13g2_nand2_1
xleafb4 nb4 t4 g1 vdd vss sg13g2_nand2_1
xleafb5 nb5 t5 g1 vdd vss sg13g2_nand2_1
xleafb6 nb6 t6 g1 vdd vss sg13g2_nand2_1
xleafb7 nb7 t7 g1 vdd vss sg13g2_nand2_1
xleafb8 nb8 t8 g2 vdd vss sg13g2_nand2_1
xleafb9 nb9 t9 g2 vdd vss sg13g2_nand2_1
xleafb10 nb10 t10 g2 vdd vss sg13g2_nand2_1
xleafb11 nb11 t11 g2 vdd vss sg13g2_nand2_1
xleafb12 nb12 t12 g3 vdd vss sg13g2_nand2_1
xleafb13 nb13 t13 g3 vdd vss sg13g2_nand2_1
xleafb14 nb14 t14 g3 vdd vss sg13g2_nand2_1
xleafb15 nb15 t15 g3 vdd vss sg13g2_nand2_1
xleafb16 nb16 t16 g4 vdd vss sg13g2_nand2_1
xleafb17 nb17 t17 g4 vdd vss sg13g2_nand2_1
xleafb18 nb18 t18 g4 vdd vss sg13g2_nand2_1
xleafb19 nb19 t19 g4 vdd vss sg13g2_nand2_1
xleafb20 nb20 t20 g5 vdd vss sg13g2_nand2_1
xleafb21 nb21 t21 g5 vdd vss sg13g2_nand2_1
xleafb22 nb22 t22 g5 vdd vss sg13g2_nand2_1
xleafb23 nb23 t23 g5 vdd vss sg13g2_nand2_1
xleafb24 nb24 t24 g6 vdd vss sg13g2_nand2_1
xleafb25 nb25 t25 g6 vdd vss sg13g2_nand2_1
xleafb26 nb26 t26 g6 vdd vss sg13g2_nand2_1
xleafb27 nb27 t27 g6 vdd vss sg13g2_nand2_1
xleafb28 nb28 t28 g7 vdd vss sg13g2_nand2_1
xleafb29 nb29 t29 g7 vdd vss sg13g2_nand2_1
xleafb30 nb30 t30 g7 vdd vss sg13g2_nand2_1
xleafb31 nb31 t31 g7 vdd vss sg13g2_nand2_1

* tree b: level 1, bit 0
xnub0l ub0 b0b nb0 vss sg13_lv_nmos w=0.5u l=0.13u
xpub0l ub0 b0 nb0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub0h ub0 b0 nb1 vss sg13_lv_nmos w=0.5u l=0.13u
xpub0h ub0 b0b nb1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub1l ub1 b0b nb2 vss sg13_lv_nmos w=0.5u l=0.13u
xpub1l ub1 b0 nb2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub1h ub1 b0 nb3 vss sg13_lv_nmos w=0.5u l=0.13u
xpub1h ub1 b0b nb3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub2l ub2 b0b nb4 vss sg13_lv_nmos w=0.5u l=0.13u
xpub2l ub2 b0 nb4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub2h ub2 b0 nb5 vss sg13_lv_nmos w=0.5u l=0.13u
xpub2h ub2 b0b nb5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub3l ub3 b0b nb6 vss sg13_lv_nmos w=0.5u l=0.13u
xpub3l ub3 b0 nb6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub3h ub3 b0 nb7 vss sg13_lv_nmos w=0.5u l=0.13u
xpub3h ub3 b0b nb7 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub4l ub4 b0b nb8 vss sg13_lv_nmos w=0.5u l=0.13u
xpub4l ub4 b0 nb8 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub4h ub4 b0 nb9 vss sg13_lv_nmos w=0.5u l=0.13u
xpub4h ub4 b0b nb9 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub5l ub5 b0b nb10 vss sg13_lv_nmos w=0.5u l=0.13u
xpub5l ub5 b0 nb10 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub5h ub5 b0 nb11 vss sg13_lv_nmos w=0.5u l=0.13u
xpub5h ub5 b0b nb11 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub6l ub6 b0b nb12 vss sg13_lv_nmos w=0.5u l=0.13u
xpub6l ub6 b0 nb12 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub6h ub6 b0 nb13 vss sg13_lv_nmos w=0.5u l=0.13u
xpub6h ub6 b0b nb13 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub7l ub7 b0b nb14 vss sg13_lv_nmos w=0.5u l=0.13u
xpub7l ub7 b0 nb14 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub7h ub7 b0 nb15 vss sg13_lv_nmos w=0.5u l=0.13u
xpub7h ub7 b0b nb15 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub8l ub8 b0b nb16 vss sg13_lv_nmos w=0.5u l=0.13u
xpub8l ub8 b0 nb16 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub8h ub8 b0 nb17 vss sg13_lv_nmos w=0.5u l=0.13u
xpub8h ub8 b0b nb17 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub9l ub9 b0b nb18 vss sg13_lv_nmos w=0.5u l=0.13u
xpub9l ub9 b0 nb18 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub9h ub9 b0 nb19 vss sg13_lv_nmos w=0.5u l=0.13u
xpub9h ub9 b0b nb19 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub10l ub10 b0b nb20 vss sg13_lv_nmos w=0.5u l=0.13u
xpub10l ub10 b0 nb20 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub10h ub10 b0 nb21 vss sg13_lv_nmos w=0.5u l=0.13u
xpub10h ub10 b0b nb21 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub11l ub11 b0b nb22 vss sg13_lv_nmos w=0.5u l=0.13u
xpub11l ub11 b0 nb22 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub11h ub11 b0 nb23 vss sg13_lv_nmos w=0.5u l=0.13u
xpub11h ub11 b0b nb23 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub12l ub12 b0b nb24 vss sg13_lv_nmos w=0.5u l=0.13u
xpub12l ub12 b0 nb24 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub12h ub12 b0 nb25 vss sg13_lv_nmos w=0.5u l=0.13u
xpub12h ub12 b0b nb25 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub13l ub13 b0b nb26 vss sg13_lv_nmos w=0.5u l=0.13u
xpub13l ub13 b0 nb26 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub13h ub13 b0 nb27 vss sg13_lv_nmos w=0.5u l=0.13u
xpub13h ub13 b0b nb27 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub14l ub14 b0b nb28 vss sg13_lv_nmos w=0.5u l=0.13u
xpub14l ub14 b0 nb28 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub14h ub14 b0 nb29 vss sg13_lv_nmos w=0.5u l=0.13u
xpub14h ub14 b0b nb29 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub15l ub15 b0b nb30 vss sg13_lv_nmos w=0.5u l=0.13u
xpub15l ub15 b0 nb30 vdd sg13_lv_pmos w=0.8u l=0.13u
xnub15h ub15 b0 nb31 vss sg13_lv_nmos w=0.5u l=0.13u
xpub15h ub15 b0b nb31 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree b: level 2, bit 1
xnvb0l vb0 b1b ub0 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb0l vb0 b1 ub0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb0h vb0 b1 ub1 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb0h vb0 b1b ub1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb1l vb1 b1b ub2 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb1l vb1 b1 ub2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb1h vb1 b1 ub3 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb1h vb1 b1b ub3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb2l vb2 b1b ub4 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb2l vb2 b1 ub4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb2h vb2 b1 ub5 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb2h vb2 b1b ub5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb3l vb3 b1b ub6 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb3l vb3 b1 ub6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb3h vb3 b1 ub7 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb3h vb3 b1b ub7 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb4l vb4 b1b ub8 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb4l vb4 b1 ub8 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb4h vb4 b1 ub9 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb4h vb4 b1b ub9 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb5l vb5 b1b ub10 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb5l vb5 b1 ub10 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb5h vb5 b1 ub11 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb5h vb5 b1b ub11 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb6l vb6 b1b ub12 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb6l vb6 b1 ub12 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb6h vb6 b1 ub13 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb6h vb6 b1b ub13 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb7l vb7 b1b ub14 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb7l vb7 b1 ub14 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvb7h vb7 b1 ub15 vss sg13_lv_nmos w=0.5u l=0.13u
xpvb7h vb7 b1b ub15 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree b: restore after two pass gates
xrestoreb0 rb0 vb0 vdd vss sg13g2_inv_1
xrestoreb1 rb1 vb1 vdd vss sg13g2_inv_1
xrestoreb2 rb2 vb2 vdd vss sg13g2_inv_1
xrestoreb3 rb3 vb3 vdd vss sg13g2_inv_1
xrestoreb4 rb4 vb4 vdd vss sg13g2_inv_1
xrestoreb5 rb5 vb5 vdd vss sg13g2_inv_1
xrestoreb6 rb6 vb6 vdd vss sg13g2_inv_1
xrestoreb7 rb7 vb7 vdd vss sg13g2_inv_1

* tree b: level 3, bit 2
xnxb0l xb0 b2b rb0 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb0l xb0 b2 rb0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb0h xb0 b2 rb1 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb0h xb0 b2b rb1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb1l xb1 b2b rb2 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb1l xb1 b2 rb2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb1h xb1 b2 rb3 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb1h xb1 b2b rb3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb2l xb2 b2b rb4 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb2l xb2 b2 rb4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb2h xb2 b2 rb5 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb2h xb2 b2b rb5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb3l xb3 b2b rb6 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb3l xb3 b2 rb6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxb3h xb3 b2 rb7 vss sg13_lv_nmos w=0.5u l=0.13u
xpxb3h xb3 b2b rb7 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree b: level 4, bit 3
xnyb0l yb0 b3b xb0 vss sg13_lv_nmos w=0.5u l=0.13u
xpyb0l yb0 b3 xb0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnyb0h yb0 b3 xb1 vss sg13_lv_nmos w=0.5u l=0.13u
xpyb0h yb0 b3b xb1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnyb1l yb1 b3b xb2 vss sg13_lv_nmos w=0.5u l=0.13u
xpyb1l yb1 b3 xb2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnyb1h yb1 b3 xb3 vss sg13_lv_nmos w=0.5u l=0.13u
xpyb1h yb1 b3b xb3 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree b: level 5, bit 4
xnzb0l zb0 b4b yb0 vss sg13_lv_nmos w=0.5u l=0.13u
xpzb0l zb0 b4 yb0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzb0h zb0 b4 yb1 vss sg13_lv_nmos w=0.5u l=0.13u
xpzb0h zb0 b4b yb1 vdd sg13_lv_pmos w=0.8u l=0.13u

* tree b: output driver, 10 fF of route and the interpolator
xoutb1 ob zb0 vdd vss sg13g2_inv_1
xoutb2 mb ob vdd vss sg13g2_inv_2

.ends mux32

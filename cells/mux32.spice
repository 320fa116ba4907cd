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

* code complements
xcomp0 p0b p0 vdd vss sg13g2_inv_1
xcomp1 p1b p1 vdd vss sg13g2_inv_1
xcomp2 p2b p2 vdd vss sg13g2_inv_1
xcomp3 p3b p3 vdd vss sg13g2_inv_1
xcomp4 p4b p4 vdd vss sg13g2_inv_1
xcomp5 p5b p5 vdd vss sg13g2_inv_1

* even tree index, p[5:2] + p1
xne0l e0x p1b p2 vss sg13_lv_nmos w=0.3u l=0.13u ; static sum, minimum size
xpe0l e0x p1 p2 vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum size, full swing with the N
xne0h e0x p1 p2b vss sg13_lv_nmos w=0.3u l=0.13u
xpe0h e0x p1b p2b vdd sg13_lv_pmos w=0.3u l=0.13u
xcarry1 c1b p2 p1 vdd vss sg13g2_nand2_1
xcarry1c c1 c1b vdd vss sg13g2_inv_1
xne1l e1x c1b p3 vss sg13_lv_nmos w=0.3u l=0.13u
xpe1l e1x c1 p3 vdd sg13_lv_pmos w=0.3u l=0.13u
xne1h e1x c1 p3b vss sg13_lv_nmos w=0.3u l=0.13u
xpe1h e1x c1b p3b vdd sg13_lv_pmos w=0.3u l=0.13u
xcarry2 c2b p3 c1 vdd vss sg13g2_nand2_1
xcarry2c c2 c2b vdd vss sg13g2_inv_1
xne2l e2x c2b p4 vss sg13_lv_nmos w=0.3u l=0.13u
xpe2l e2x c2 p4 vdd sg13_lv_pmos w=0.3u l=0.13u
xne2h e2x c2 p4b vss sg13_lv_nmos w=0.3u l=0.13u
xpe2h e2x c2b p4b vdd sg13_lv_pmos w=0.3u l=0.13u
xcarry3 c3b p4 c2 vdd vss sg13g2_nand2_1
xcarry3c c3 c3b vdd vss sg13g2_inv_1
xne3l e3x c3b p5 vss sg13_lv_nmos w=0.3u l=0.13u
xpe3l e3x c3 p5 vdd sg13_lv_pmos w=0.3u l=0.13u
xne3h e3x c3 p5b vss sg13_lv_nmos w=0.3u l=0.13u
xpe3h e3x c3b p5b vdd sg13_lv_pmos w=0.3u l=0.13u

* mb source, odd tree when p1 xor p0
xnoddl sbx p1b p0 vss sg13_lv_nmos w=0.3u l=0.13u
xpoddl sbx p1 p0 vdd sg13_lv_pmos w=0.3u l=0.13u
xnoddh sbx p1 p0b vss sg13_lv_nmos w=0.3u l=0.13u
xpoddh sbx p1b p0b vdd sg13_lv_pmos w=0.3u l=0.13u

* select drivers
* Every select of a switch in the signal path comes from a kit inverter. The edges couple into
* these lines through the switch gates, and a line fed from a pin or a pass gate moved its tree
* by up to 9 ps against the other one.
xselect0b e0b e0x vdd vss sg13g2_inv_1
xselect0 e0 e0b vdd vss sg13g2_inv_1
xselect1b e1b e1x vdd vss sg13g2_inv_1
xselect1 e1 e1b vdd vss sg13g2_inv_1
xselect2b e2b e2x vdd vss sg13g2_inv_1
xselect2 e2 e2b vdd vss sg13g2_inv_1
xselect3b e3b e3x vdd vss sg13g2_inv_1
xselect3 e3 e3b vdd vss sg13g2_inv_1
xselect2o q0 p2b vdd vss sg13g2_inv_1
xselect3o q1 p3b vdd vss sg13g2_inv_1
xselect4o q2 p4b vdd vss sg13g2_inv_1
xselect5o q3 p5b vdd vss sg13g2_inv_1
xselecta p1t p1b vdd vss sg13g2_inv_1
xselectbb sbb sbx vdd vss sg13g2_inv_1
xselectb sb sbb vdd vss sg13g2_inv_1

* even tree, level 1 on bit 0 of its index
* The even taps go to one 16-to-1 tree and the odd taps to another, so a tap drives one
* switch whatever the code. Adjacent taps are always one even and one odd.
xnue0l ue0 e0b t0 vss sg13_lv_nmos w=0.5u l=0.13u ; tree switch, 0.5/0.8 um gives about 3 kohm both ways
xpue0l ue0 e0 t0 vdd sg13_lv_pmos w=0.8u l=0.13u ; P wider for the same resistance as the N
xnue0h ue0 e0 t2 vss sg13_lv_nmos w=0.5u l=0.13u
xpue0h ue0 e0b t2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue1l ue1 e0b t4 vss sg13_lv_nmos w=0.5u l=0.13u
xpue1l ue1 e0 t4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue1h ue1 e0 t6 vss sg13_lv_nmos w=0.5u l=0.13u
xpue1h ue1 e0b t6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue2l ue2 e0b t8 vss sg13_lv_nmos w=0.5u l=0.13u
xpue2l ue2 e0 t8 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue2h ue2 e0 t10 vss sg13_lv_nmos w=0.5u l=0.13u
xpue2h ue2 e0b t10 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue3l ue3 e0b t12 vss sg13_lv_nmos w=0.5u l=0.13u
xpue3l ue3 e0 t12 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue3h ue3 e0 t14 vss sg13_lv_nmos w=0.5u l=0.13u
xpue3h ue3 e0b t14 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue4l ue4 e0b t16 vss sg13_lv_nmos w=0.5u l=0.13u
xpue4l ue4 e0 t16 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue4h ue4 e0 t18 vss sg13_lv_nmos w=0.5u l=0.13u
xpue4h ue4 e0b t18 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue5l ue5 e0b t20 vss sg13_lv_nmos w=0.5u l=0.13u
xpue5l ue5 e0 t20 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue5h ue5 e0 t22 vss sg13_lv_nmos w=0.5u l=0.13u
xpue5h ue5 e0b t22 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue6l ue6 e0b t24 vss sg13_lv_nmos w=0.5u l=0.13u
xpue6l ue6 e0 t24 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue6h ue6 e0 t26 vss sg13_lv_nmos w=0.5u l=0.13u
xpue6h ue6 e0b t26 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue7l ue7 e0b t28 vss sg13_lv_nmos w=0.5u l=0.13u
xpue7l ue7 e0 t28 vdd sg13_lv_pmos w=0.8u l=0.13u
xnue7h ue7 e0 t30 vss sg13_lv_nmos w=0.5u l=0.13u
xpue7h ue7 e0b t30 vdd sg13_lv_pmos w=0.8u l=0.13u
* even tree, level 2, sized as level 1
xnve0l ve0 e1b ue0 vss sg13_lv_nmos w=0.5u l=0.13u
xpve0l ve0 e1 ue0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve0h ve0 e1 ue1 vss sg13_lv_nmos w=0.5u l=0.13u
xpve0h ve0 e1b ue1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve1l ve1 e1b ue2 vss sg13_lv_nmos w=0.5u l=0.13u
xpve1l ve1 e1 ue2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve1h ve1 e1 ue3 vss sg13_lv_nmos w=0.5u l=0.13u
xpve1h ve1 e1b ue3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve2l ve2 e1b ue4 vss sg13_lv_nmos w=0.5u l=0.13u
xpve2l ve2 e1 ue4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve2h ve2 e1 ue5 vss sg13_lv_nmos w=0.5u l=0.13u
xpve2h ve2 e1b ue5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve3l ve3 e1b ue6 vss sg13_lv_nmos w=0.5u l=0.13u
xpve3l ve3 e1 ue6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnve3h ve3 e1 ue7 vss sg13_lv_nmos w=0.5u l=0.13u
xpve3h ve3 e1b ue7 vdd sg13_lv_pmos w=0.8u l=0.13u
* Restore after two levels. Three levels of switches and their route gave 450 ps ramps,
* and the mismatch of the switches and the restoring inverter moved a path by 10 ps.
xrestoree0 re0 ve0 vdd vss sg13g2_inv_1
xrestoree1 re1 ve1 vdd vss sg13g2_inv_1
xrestoree2 re2 ve2 vdd vss sg13g2_inv_1
xrestoree3 re3 ve3 vdd vss sg13g2_inv_1

* even tree, levels 3 and 4 for ma
* Each output has its own copy of the upper levels and its own gate, so the idle copy's
* load never reaches the used one. With one tree output shared by both gates, odd codes
* came 9 ps late.
xnxea0l xea0 e2b re0 vss sg13_lv_nmos w=0.5u l=0.13u
xpxea0l xea0 e2 re0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxea0h xea0 e2 re1 vss sg13_lv_nmos w=0.5u l=0.13u
xpxea0h xea0 e2b re1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxea1l xea1 e2b re2 vss sg13_lv_nmos w=0.5u l=0.13u
xpxea1l xea1 e2 re2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxea1h xea1 e2 re3 vss sg13_lv_nmos w=0.5u l=0.13u
xpxea1h xea1 e2b re3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzeal zea e3b xea0 vss sg13_lv_nmos w=0.5u l=0.13u
xpzeal zea e3 xea0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzeah zea e3 xea1 vss sg13_lv_nmos w=0.5u l=0.13u
xpzeah zea e3b xea1 vdd sg13_lv_pmos w=0.8u l=0.13u
xgateea sea zea en vdd vss sg13g2_nand2_1

* even tree, levels 3 and 4 for mb
xnxeb0l xeb0 e2b re0 vss sg13_lv_nmos w=0.5u l=0.13u
xpxeb0l xeb0 e2 re0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxeb0h xeb0 e2 re1 vss sg13_lv_nmos w=0.5u l=0.13u
xpxeb0h xeb0 e2b re1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxeb1l xeb1 e2b re2 vss sg13_lv_nmos w=0.5u l=0.13u
xpxeb1l xeb1 e2 re2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxeb1h xeb1 e2 re3 vss sg13_lv_nmos w=0.5u l=0.13u
xpxeb1h xeb1 e2b re3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzebl zeb e3b xeb0 vss sg13_lv_nmos w=0.5u l=0.13u
xpzebl zeb e3 xeb0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzebh zeb e3 xeb1 vss sg13_lv_nmos w=0.5u l=0.13u
xpzebh zeb e3b xeb1 vdd sg13_lv_pmos w=0.8u l=0.13u
xgateeb seb zeb en vdd vss sg13g2_nand2_1

* odd tree, level 1 on bit 0 of its index
xnuo0l uo0 p2b t1 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo0l uo0 q0 t1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo0h uo0 q0 t3 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo0h uo0 p2b t3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo1l uo1 p2b t5 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo1l uo1 q0 t5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo1h uo1 q0 t7 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo1h uo1 p2b t7 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo2l uo2 p2b t9 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo2l uo2 q0 t9 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo2h uo2 q0 t11 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo2h uo2 p2b t11 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo3l uo3 p2b t13 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo3l uo3 q0 t13 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo3h uo3 q0 t15 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo3h uo3 p2b t15 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo4l uo4 p2b t17 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo4l uo4 q0 t17 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo4h uo4 q0 t19 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo4h uo4 p2b t19 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo5l uo5 p2b t21 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo5l uo5 q0 t21 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo5h uo5 q0 t23 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo5h uo5 p2b t23 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo6l uo6 p2b t25 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo6l uo6 q0 t25 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo6h uo6 q0 t27 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo6h uo6 p2b t27 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo7l uo7 p2b t29 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo7l uo7 q0 t29 vdd sg13_lv_pmos w=0.8u l=0.13u
xnuo7h uo7 q0 t31 vss sg13_lv_nmos w=0.5u l=0.13u
xpuo7h uo7 p2b t31 vdd sg13_lv_pmos w=0.8u l=0.13u
* odd tree, level 2
xnvo0l vo0 p3b uo0 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo0l vo0 q1 uo0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo0h vo0 q1 uo1 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo0h vo0 p3b uo1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo1l vo1 p3b uo2 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo1l vo1 q1 uo2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo1h vo1 q1 uo3 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo1h vo1 p3b uo3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo2l vo2 p3b uo4 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo2l vo2 q1 uo4 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo2h vo2 q1 uo5 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo2h vo2 p3b uo5 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo3l vo3 p3b uo6 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo3l vo3 q1 uo6 vdd sg13_lv_pmos w=0.8u l=0.13u
xnvo3h vo3 q1 uo7 vss sg13_lv_nmos w=0.5u l=0.13u
xpvo3h vo3 p3b uo7 vdd sg13_lv_pmos w=0.8u l=0.13u
xrestoreo0 ro0 vo0 vdd vss sg13g2_inv_1
xrestoreo1 ro1 vo1 vdd vss sg13g2_inv_1
xrestoreo2 ro2 vo2 vdd vss sg13g2_inv_1
xrestoreo3 ro3 vo3 vdd vss sg13g2_inv_1

* odd tree, levels 3 and 4 for ma
xnxoa0l xoa0 p4b ro0 vss sg13_lv_nmos w=0.5u l=0.13u
xpxoa0l xoa0 q2 ro0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxoa0h xoa0 q2 ro1 vss sg13_lv_nmos w=0.5u l=0.13u
xpxoa0h xoa0 p4b ro1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxoa1l xoa1 p4b ro2 vss sg13_lv_nmos w=0.5u l=0.13u
xpxoa1l xoa1 q2 ro2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxoa1h xoa1 q2 ro3 vss sg13_lv_nmos w=0.5u l=0.13u
xpxoa1h xoa1 p4b ro3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzoal zoa p5b xoa0 vss sg13_lv_nmos w=0.5u l=0.13u
xpzoal zoa q3 xoa0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzoah zoa q3 xoa1 vss sg13_lv_nmos w=0.5u l=0.13u
xpzoah zoa p5b xoa1 vdd sg13_lv_pmos w=0.8u l=0.13u
xgateoa soa zoa en vdd vss sg13g2_nand2_1

* odd tree, levels 3 and 4 for mb
xnxob0l xob0 p4b ro0 vss sg13_lv_nmos w=0.5u l=0.13u
xpxob0l xob0 q2 ro0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxob0h xob0 q2 ro1 vss sg13_lv_nmos w=0.5u l=0.13u
xpxob0h xob0 p4b ro1 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxob1l xob1 p4b ro2 vss sg13_lv_nmos w=0.5u l=0.13u
xpxob1l xob1 q2 ro2 vdd sg13_lv_pmos w=0.8u l=0.13u
xnxob1h xob1 q2 ro3 vss sg13_lv_nmos w=0.5u l=0.13u
xpxob1h xob1 p4b ro3 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzobl zob p5b xob0 vss sg13_lv_nmos w=0.5u l=0.13u
xpzobl zob q3 xob0 vdd sg13_lv_pmos w=0.8u l=0.13u
xnzobh zob q3 xob1 vss sg13_lv_nmos w=0.5u l=0.13u
xpzobh zob p5b xob1 vdd sg13_lv_pmos w=0.8u l=0.13u
xgateob sob zob en vdd vss sg13g2_nand2_1

* crossbar, ma from the even tree when p1 is low, mb from it when p1 equals p0
xnea na p1b sea vss sg13_lv_nmos w=0.5u l=0.13u ; output switch, sized as the tree switches
xpea na p1t sea vdd sg13_lv_pmos w=0.8u l=0.13u ; P wider for the same resistance as the N
xnoa na p1t soa vss sg13_lv_nmos w=0.5u l=0.13u
xpoa na p1b soa vdd sg13_lv_pmos w=0.8u l=0.13u
xneb nb sbb seb vss sg13_lv_nmos w=0.5u l=0.13u
xpeb nb sb seb vdd sg13_lv_pmos w=0.8u l=0.13u
xnob nb sb sob vss sg13_lv_nmos w=0.5u l=0.13u
xpob nb sbb sob vdd sg13_lv_pmos w=0.8u l=0.13u

* output buffers
* The crossbar sees only these inputs. When the gates drove the route and the interpolator
* through the switches, their drive mismatch moved each tree's path by several ps.
xbufa ma na vdd vss sg13g2_buf_2
xbufb mb nb vdd vss sg13g2_buf_2

* estimated wire loads
* Tree levels 2 and 3 and the selects span the tap inputs.
cwve0 ve0 vss 2f
cwve1 ve1 vss 2f
cwve2 ve2 vss 2f
cwve3 ve3 vss 2f
cwxea0 xea0 vss 4f
cwxea1 xea1 vss 4f
cwxeb0 xeb0 vss 4f
cwxeb1 xeb1 vss 4f
cwvo0 vo0 vss 2f
cwvo1 vo1 vss 2f
cwvo2 vo2 vss 2f
cwvo3 vo3 vss 2f
cwxoa0 xoa0 vss 4f
cwxoa1 xoa1 vss 4f
cwxob0 xob0 vss 4f
cwxob1 xob1 vss 4f
cwe0 e0 vss 5f
cwe0b e0b vss 5f
cwe1 e1 vss 5f
cwe1b e1b vss 5f
cwe2 e2 vss 5f
cwe2b e2b vss 5f
cwe3 e3 vss 5f
cwe3b e3b vss 5f
cwq0 q0 vss 5f
cwp2b p2b vss 5f
cwq1 q1 vss 5f
cwp3b p3b vss 5f
cwq2 q2 vss 5f
cwp4b p4b vss 5f
cwq3 q3 vss 5f
cwp5b p5b vss 5f
.ends mux32

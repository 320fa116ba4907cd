* missing-reference detector: ref_ok at power-up, while clk_div runs and after it stops
.option method=trap

Vdd1 vdd1 0 {vdd}
Vdd2 vdd2 0 {vdd}

* clk_div at 25 MHz stopping low, and at 31.25 MHz stopping high, 80 ps edges behind 200 ohm
Vc1 s1 0 pwl(0 0 100.000n 0 100.080n {vdd} 120.000n {vdd} 120.080n 0 140.000n 0 140.080n {vdd} 160.000n {vdd}
+ 160.080n 0 180.000n 0 180.080n {vdd} 200.000n {vdd} 200.080n 0 220.000n 0 220.080n {vdd} 240.000n {vdd}
+ 240.080n 0 260.000n 0 260.080n {vdd} 280.000n {vdd} 280.080n 0 300.000n 0 300.080n {vdd} 320.000n {vdd}
+ 320.080n 0 340.000n 0 340.080n {vdd} 360.000n {vdd} 360.080n 0 380.000n 0 380.080n {vdd} 400.000n {vdd}
+ 400.080n 0 420.000n 0 420.080n {vdd} 440.000n {vdd} 440.080n 0 460.000n 0 460.080n {vdd} 480.000n {vdd}
+ 480.080n 0 500.000n 0 500.080n {vdd} 520.000n {vdd} 520.080n 0 540.000n 0 540.080n {vdd} 560.000n {vdd}
+ 560.080n 0 580.000n 0 580.080n {vdd} 600.000n {vdd} 600.080n 0 620.000n 0 620.080n {vdd} 640.000n {vdd}
+ 640.080n 0 660.000n 0 660.080n {vdd} 680.000n {vdd} 680.080n 0 700.000n 0 700.080n {vdd} 720.000n {vdd}
+ 720.080n 0 740.000n 0 740.080n {vdd} 760.000n {vdd} 760.080n 0 780.000n 0 780.080n {vdd} 800.000n {vdd}
+ 800.080n 0 820.000n 0 820.080n {vdd} 840.000n {vdd} 840.080n 0 860.000n 0 860.080n {vdd} 880.000n {vdd}
+ 880.080n 0 900.000n 0 900.080n {vdd} 920.000n {vdd} 920.080n 0 940.000n 0 940.080n {vdd} 960.000n {vdd}
+ 960.080n 0 980.000n 0 980.080n {vdd} 1000.000n {vdd} 1000.080n 0 1020.000n 0 1020.080n {vdd} 1040.000n {vdd}
+ 1040.080n 0 1060.000n 0 1060.080n {vdd} 1080.000n {vdd} 1080.080n 0)
Vc2 s2 0 pwl(0 0 100.000n 0 100.080n {vdd} 116.000n {vdd} 116.080n 0 132.000n 0 132.080n {vdd} 148.000n {vdd}
+ 148.080n 0 164.000n 0 164.080n {vdd} 180.000n {vdd} 180.080n 0 196.000n 0 196.080n {vdd} 212.000n {vdd}
+ 212.080n 0 228.000n 0 228.080n {vdd} 244.000n {vdd} 244.080n 0 260.000n 0 260.080n {vdd} 276.000n {vdd}
+ 276.080n 0 292.000n 0 292.080n {vdd} 308.000n {vdd} 308.080n 0 324.000n 0 324.080n {vdd} 340.000n {vdd}
+ 340.080n 0 356.000n 0 356.080n {vdd} 372.000n {vdd} 372.080n 0 388.000n 0 388.080n {vdd} 404.000n {vdd}
+ 404.080n 0 420.000n 0 420.080n {vdd} 436.000n {vdd} 436.080n 0 452.000n 0 452.080n {vdd} 468.000n {vdd}
+ 468.080n 0 484.000n 0 484.080n {vdd} 500.000n {vdd} 500.080n 0 516.000n 0 516.080n {vdd} 532.000n {vdd}
+ 532.080n 0 548.000n 0 548.080n {vdd} 564.000n {vdd} 564.080n 0 580.000n 0 580.080n {vdd} 596.000n {vdd}
+ 596.080n 0 612.000n 0 612.080n {vdd} 628.000n {vdd} 628.080n 0 644.000n 0 644.080n {vdd} 660.000n {vdd}
+ 660.080n 0 676.000n 0 676.080n {vdd} 692.000n {vdd} 692.080n 0 708.000n 0 708.080n {vdd} 724.000n {vdd}
+ 724.080n 0 740.000n 0 740.080n {vdd} 756.000n {vdd} 756.080n 0 772.000n 0 772.080n {vdd} 788.000n {vdd}
+ 788.080n 0 804.000n 0 804.080n {vdd} 820.000n {vdd} 820.080n 0 836.000n 0 836.080n {vdd} 852.000n {vdd}
+ 852.080n 0 868.000n 0 868.080n {vdd} 884.000n {vdd} 884.080n 0 900.000n 0 900.080n {vdd} 916.000n {vdd}
+ 916.080n 0 932.000n 0 932.080n {vdd} 948.000n {vdd} 948.080n 0 964.000n 0 964.080n {vdd} 980.000n {vdd}
+ 980.080n 0 996.000n 0 996.080n {vdd} 1012.000n {vdd} 1012.080n 0 1028.000n 0 1028.080n {vdd} 1044.000n {vdd}
+ 1044.080n 0 1060.000n 0 1060.080n {vdd} 1076.000n {vdd} 1076.080n 0 1092.000n 0 1092.080n {vdd})
Rc1 s1 clk1 200
Rc2 s2 clk2 200

x1 clk1 ok1 vdd1 0 refdet
x2 clk2 ok2 vdd2 0 refdet
* reset input of the control logic
cwok1 ok1 0 5f
cwok2 ok2 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 50p 1.6u
wrdata refdet_tran.txt v(clk1) v(ok1) v(clk2) v(ok2) i(vdd2) v(x1.hold)
.endc
.end

* missing-reference detector, an rppd and MIM one-shot retriggered by clk_div rising edges
.subckt refdet clk_div ref_ok vdd vss

* edge pulse, low for about two delay cells after each rising edge
xUdly1 cd1 clk_div vdd vss sg13g2_dlygate4sd3_1
xUdly2 cd cd1 vdd vss sg13g2_dlygate4sd3_1
xUdlyb cdb cd vdd vss sg13g2_inv_1
xUpulse pulseb clk_div cdb vdd vss sg13g2_nand2_1

* hold node
* Each edge tops it up and the resistor drains it with a time constant of about 230 ns, so
* ref_ok falls 120 to 200 ns after the last edge and stays up between edges at 25 MHz.
* At power-up the node rests at ground, so ref_ok starts low. A single edge must fill the node,
* or ref_ok chatters while the first few edges arrive.
xMchg hold pulseb vdd vdd sg13_lv_pmos w=8u l=0.13u $ charges 0.5 pF to near VDD within one pulse
xChold hold vss cap_cmim w=18u l=18u $ 0.49 pF
xRd1 hold rd1 vss rppd w=0.5u l=225u $ four of 117 kohm, 470 kohm in all
xRd2 rd1 rd2 vss rppd w=0.5u l=225u
xRd3 rd2 rd3 vss rppd w=0.5u l=225u
xRd4 rd3 vss vss rppd w=0.5u l=225u

* output
xUs1 holdb hold vdd vss sg13g2_inv_1
xUs2 ref_ok holdb vdd vss sg13g2_inv_1
.ends refdet

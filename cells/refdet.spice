* missing-reference detector, rppd and MIM one-shot retriggered by clk_div rising edges
.subckt refdet clk_div ref_ok vdd vss

* rising-edge pulse, low for about one delay cell
xUdly cd clk_div vdd vss sg13g2_dlygate4sd3_1
xUdlyb cdb cd vdd vss sg13g2_inv_1
xUpulse pulseb clk_div cdb vdd vss sg13g2_nand2_1

* hold node, recharged on every edge and drained by the resistor (tau about 250 ns)
xMchg hold pulseb vdd vdd sg13_lv_pmos w=4u l=0.13u
xChold hold vss cap_cmim w=18u l=18u
xRd1 hold rd1 vss rppd w=0.5u l=225u
xRd2 rd1 rd2 vss rppd w=0.5u l=225u
xRd3 rd2 rd3 vss rppd w=0.5u l=225u
xRd4 rd3 vss vss rppd w=0.5u l=225u

* output
xUs1 holdb hold vdd vss sg13g2_inv_1
xUs2 ref_ok holdb vdd vss sg13g2_inv_1
.ends refdet

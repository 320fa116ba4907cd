* tap sampler for the load-code search
.subckt sampler d clk q vdd vss
xin dbuf d vdd vss sg13g2_buf_1
xtie reset_n vdd vss sg13g2_tiehi
xflop q qn clk dbuf reset_n vdd vss sg13g2_dfrbp_1
.ends sampler

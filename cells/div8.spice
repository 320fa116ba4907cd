* divide-by-8 ripple counter for the logic clock
.subckt div8 clk rst_n clk_div vdd vss
xff0 q0 q0n clk q0n rst_n vdd vss sg13g2_dfrbp_1
xff1 q1 q1n q0 q1n rst_n vdd vss sg13g2_dfrbp_1
xff2 clk_div q2n q1 q2n rst_n vdd vss sg13g2_dfrbp_1
.ends div8

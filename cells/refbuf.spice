* reference input buffer
.subckt refbuf in clk clk_ref vdd vss

* input stage
* P/N of 2.4 puts the threshold at mid-supply, so the reference keeps its 50 % duty.
xn1 a in vss vss sg13_lv_nmos w=1u l=0.13u
xp1 a in vdd vdd sg13_lv_pmos w=2.4u l=0.13u

* launch clock, about 40 fF with its route, 60 ps edges at tt
xn2 clk a vss vss sg13_lv_nmos w=2.4u l=0.13u
xp2 clk a vdd vdd sg13_lv_pmos w=5.6u l=0.13u

* divider clock, one flop clock pin and its route
xn3 clk_ref a vss vss sg13_lv_nmos w=0.4u l=0.13u
xp3 clk_ref a vdd vdd sg13_lv_pmos w=0.9u l=0.13u
.ends refbuf

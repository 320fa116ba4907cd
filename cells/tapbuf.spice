* Tap buffer
.subckt tapbuf in out vdd vss
xin mid in vdd vss sg13g2_inv_1 ; kit inv_1, the same cell that loads every unused node
xn out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives three buffer inputs, the ADC driver and the route
xp out mid vdd vdd sg13_lv_pmos w=2.5u l=0.13u ; matches the N pull-down
.ends tapbuf

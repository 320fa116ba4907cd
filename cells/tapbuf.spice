* Tap buffer, and its input stage on its own for the unused nodes

* The input stage follows the averaging string, so its mismatch reaches the tap unaveraged.
* It is sized for area at a drive close to a kit inv_1, because a weak stage leaves the
* output stage switching on a slow edge, where that stage's own mismatch takes over.
.subckt tapbuf_input in out vdd vss
xn out in vss vss sg13_lv_nmos w=1.6u l=0.3u ; 0.48 um2 for about 5.6 mV of threshold sigma, l over twice minimum to keep the length spread small
xp out in vdd vdd sg13_lv_pmos w=4.8u l=0.2u ; 0.96 um2, P/N set for a threshold at mid-supply on a slow node
.ends tapbuf_input

.subckt tapbuf in out vdd vss
xin in mid vdd vss tapbuf_input
xn out mid vss vss sg13_lv_nmos w=1.5u l=0.13u ; drives three buffer inputs, the ADC driver and the route
xp out mid vdd vdd sg13_lv_pmos w=2.5u l=0.13u ; matches the N pull-down
.ends tapbuf

* Tap buffer, and its input stage on its own

* The input stage follows the matrix string, so its mismatch reaches the tap unless the second
* string, across the input stages' outputs, shares it with the neighbouring taps. It is sized
* for area at a drive close to a kit inv_1, because a weak stage leaves the output stage
* switching on a slow edge.
.subckt tapbuf_input in out vdd vss
xn out in vss vss sg13_lv_nmos w=1.6u l=0.3u ; 0.48 um2 for about 5.6 mV of threshold sigma, l over twice minimum to keep the length spread small
xp out in vdd vdd sg13_lv_pmos w=4.8u l=0.2u ; 0.96 um2, P/N set for a threshold at mid-supply on a slow node
.ends tapbuf_input

* mid is brought out for the second string. Nothing averages the output stage's own error, and
* the string slows its input edge, so the stage has twice the area of the first version
* (N 1.5, P 2.5 um). Three times that area gained only 0.13 ps rms of spacing more at slow,
* for 0.15 mW, because its gate slows the string's edge as much as its area helps.
.subckt tapbuf in out mid vdd vss
xin in mid vdd vss tapbuf_input
xn out mid vss vss sg13_lv_nmos w=3u l=0.13u ; drives three buffer inputs, the ADC driver and the route
xp out mid vdd vdd sg13_lv_pmos w=5u l=0.13u ; matches the N pull-down
.ends tapbuf

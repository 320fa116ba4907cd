* Bias generator: VCTRL to matched N and P starve gates, and the pump's reference current
.subckt bias vctrl vcn vcp ipump vdd vss

* tail reference, about 9 uA
xrr vdd nb vss rppd w=0.5u l=135u
xnb nb nb vss vss sg13_lv_nmos w=4u l=4u
xnpb pb nb vss vss sg13_lv_nmos w=4u l=4u
xppb pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* V-to-I
* The amplifier holds vf at vctrl, so xmo carries vctrl/R_v whatever its own drive. It is a
* PMOS so that the whole of vctrl can sit across xrv: its drain at vctrl still leaves 0.33 V
* at 0.71 VDD at slow, where an NMOS under the P diode would be in triode.
xmo vf g vdd vdd sg13_lv_pmos w=30u l=0.5u ng=6 ; 0.2 V overdrive at 57 uA at slow, so saturated at the top of the window
xrv vf vss vss rppd w=1u l=48u ; R_v, 12.5 kohm
xcc g vdd cap_cmim w=14u l=14u ; dominant pole at g, 0.3 pF. A Miller capacitor to vf rang at fast and made the copies overshoot.

* amplifier, NMOS pair for the top of the window
xnt nt nb vss vss sg13_lv_nmos w=4u l=4u
xn1 g vctrl nt vss sg13_lv_nmos w=4u l=0.5u
xn2 nd vf nt vss sg13_lv_nmos w=4u l=0.5u
xnl1 nd nd vdd vdd sg13_lv_pmos w=2u l=0.5u
xnl2 g nd vdd vdd sg13_lv_pmos w=2u l=0.5u

* amplifier, PMOS pair for the bottom of the window
xpt pt pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xp1 g vctrl pt vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp2 pd vf pt vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpl1 pd pd vss vss sg13_lv_nmos w=1u l=0.5u
xpl2 g pd vss vss sg13_lv_nmos w=1u l=0.5u

* N diode, 6 times the V-to-I current and the fixed share
* The fixed share keeps the cells running at the bottom of the window and sets how far the
* current moves over it, about 1.8 times at slow. The N diode is four times the cells'
* ratio would need, because its noise and that of its feeds reach both vcn and vcp together
* and set most of the jitter estimate; at a quarter of this size they gave 4.1 ps at tt.
xmc vcn g vdd vdd sg13_lv_pmos w=180u l=0.5u ng=36
xfix vcn pb vdd vdd sg13_lv_pmos w=60u l=2u ng=16 ; fixed share, about 70 uA
xnd vcn vcn vss vss sg13_lv_nmos w=8.4u l=0.26u ng=4

* P diode, 0.625 of the N diode's current
* The P starves load vcp with about 2.5 pF, and the larger diode current keeps its pole fast
* enough for the bias to follow VCTRL well inside the loop's bandwidth.
xnc vcp vcn vss vss sg13_lv_nmos w=5.25u l=0.26u ng=2
xpd vcp vcp vdd vdd sg13_lv_pmos w=17u l=0.26u ng=4

* pump reference, 1/21 of the P diode
xpc ipump vcp vdd vdd sg13_lv_pmos w=0.8u l=0.26u
.ends bias

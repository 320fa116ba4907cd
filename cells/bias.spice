* Bias generator: VCTRL to matched N and P starve gates, and the pump's reference current
.subckt bias vctrl vcn vcp ipump vdd vss

* tail reference, about 9 uA
xrr vdd nb vss rppd w=0.5u l=135u
xnb nb nb vss vss sg13_lv_nmos w=4u l=4u
xnpb pb nb vss vss sg13_lv_nmos w=4u l=4u
xppb pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* V-to-I
* The amplifier holds vf at vctrl, so xmo carries vctrl/R_v whatever its own drive. It is a
* PMOS so that the whole of vctrl can sit across R_v. Its channel noise reaches vcn times the
* copy ratio, so R_v is half the earlier 12.5 kohm at twice the current, and xmo runs at a
* lower gm/I on twice the length, which still leaves it saturated at 0.71 VDD at slow.
xmo vf g vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; 5 um fingers as before
xrv1 vf vss vss rppd w=1u l=48u ; R_v, two in parallel, 6.25 kohm
xrv2 vf vss vss rppd w=1u l=48u

* The gates of xmo and its copy hold about 1.4 pF on g, which makes it the dominant pole. The
* 0.3 pF capacitor that was there before came out, because the matrix bench's VCTRL search
* could not read a bias that slow. A Miller capacitor to vf rang at fast.

* tails that follow the V-to-I current
* A 1/24 copy of xmo adds to both tails, so the current in the nd mirror grows with xmo's and
* nd stays near the g that xmo needs over the window, which keeps vf within a few mV.
xmk vk g vdd vdd sg13_lv_pmos w=2.5u l=1u
xnk vk vk vss vss sg13_lv_nmos w=2u l=1u
xntk nt vk vss vss sg13_lv_nmos w=2u l=1u
xnpk pk vk vss vss sg13_lv_nmos w=2u l=1u
xppk pk pk vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xptk pt pk vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* amplifier, NMOS pair for the top of the window
xnt nt nb vss vss sg13_lv_nmos w=8u l=4u ng=2 ; twice the reference, for the amplifier's speed
xn1 g vctrl nt vss sg13_lv_nmos w=1u l=0.5u ; narrow, so nt sits low enough for xn2 at 0.71 VDD
xn2 nd vf nt vss sg13_lv_nmos w=1u l=0.5u
xnl1 nd nd vdd vdd sg13_lv_pmos w=5u l=0.5u
xnl2 g nd vdd vdd sg13_lv_pmos w=5u l=0.5u

* amplifier, PMOS pair for the bottom of the window
* Its drains sit on NMOS diodes, because g is too high for a PMOS drain near 0.3 VDD. The
* vctrl side is mirrored into nd and the vf side into g, so every output device at g has a
* partner at nd with the same drain voltage and the pair adds no offset of its own.
xpt pt pb vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xp1 pa vctrl pt vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp2 pd vf pt vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpa1 pa pa vss vss sg13_lv_nmos w=1u l=0.5u
xpa2 nd pa vss vss sg13_lv_nmos w=1u l=0.5u
xpl1 pd pd vss vss sg13_lv_nmos w=1u l=0.5u
xpl2 g pd vss vss sg13_lv_nmos w=1u l=0.5u

* N diode, 3 times the V-to-I current and the fixed share
* The fixed share keeps the cells running at the bottom of the window and sets how far the
* current moves over it, about 1.8 times at slow. The N diode is four times the cells'
* ratio would need, because its noise and that of its feeds reach both vcn and vcp together.
xmc vcn g vdd vdd sg13_lv_pmos w=180u l=1u ng=36 ; xmo's length, for the copy ratio
xfix vcn pb vdd vdd sg13_lv_pmos w=64u l=2u ng=16 ; fixed share, about 75 uA, trimmed so that vcn keeps its transfer
xnd vcn vcn vss vss sg13_lv_nmos w=8.4u l=0.26u ng=4

* P diode, 0.625 of the N diode's current
* The P starves load vcp with about 2.5 pF, and the larger diode current keeps its pole fast
* enough for the bias to follow VCTRL well inside the loop's bandwidth.
xnc vcp vcn vss vss sg13_lv_nmos w=5.25u l=0.26u ng=2
xpd vcp vcp vdd vdd sg13_lv_pmos w=17u l=0.26u ng=4

* pump reference, 1/21 of the P diode
xpc ipump vcp vdd vdd sg13_lv_pmos w=0.8u l=0.26u
.ends bias

* two-input phase interpolator with output gate
.subckt phinterp ma mb en out vdd vss

* slow predrivers
* Their falling ramps last 250 ps at the fast corner, twice the tap spacing, so both halves
* of the pair conduct together and odd codes land midway.
xnpa sa ma vss vss sg13_lv_nmos w=0.3u l=1u
xppa sa ma vdd vdd sg13_lv_pmos w=1.2u l=1u
xnpb sb mb vss vss sg13_lv_nmos w=0.3u l=1u
xppb sb mb vdd vdd sg13_lv_pmos w=1.2u l=1u

* interpolating pair on the shared node
* The pull-up is five times the pull-down because the two halves fight while the inputs
* are apart, and a balanced fight puts the rising output at the midpoint.
xnia mid sa vss vss sg13_lv_nmos w=0.8u l=0.13u
xpia mid sa vdd vdd sg13_lv_pmos w=4u l=0.13u
xnib mid sb vss vss sg13_lv_nmos w=0.8u l=0.13u
xpib mid sb vdd vdd sg13_lv_pmos w=4u l=0.13u

* enable gate and output driver
xgate outb mid en vdd vss sg13g2_nand2_1
xdrv out outb vdd vss sg13g2_inv_2
.ends phinterp

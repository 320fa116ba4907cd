* Bias generator: VCTRL to matched N and P starve gates
.subckt bias vctrl vcn vcp vdd vss

* input, a fixed share plus a degenerated VCTRL share
xnin vcp vctrl sin vss sg13_lv_nmos w=3.2u l=0.26u ; degenerated, so the VCTRL share grows almost linearly above 0.45 V
xrs sin vss vss rppd w=0.5u l=10u ; sets the VCTRL share and so the delay gain
xr0 vcp vss vss rppd w=0.5u l=44u ; fixed share, keeps the cells running at the bottom of the window

* P diode and N mirror
xpd vcp vcp vdd vdd sg13_lv_pmos w=2.4u l=0.26u ; a cell's 4.2 um P starve carries 1.75 times this current
xpm vcn vcp vdd vdd sg13_lv_pmos w=2.4u l=0.26u ; copies the P current into the N diode
xnd vcn vcn vss vss sg13_lv_nmos w=0.8u l=0.26u ; a cell's 1.3 um N starve carries 1.63 times this current
.ends bias

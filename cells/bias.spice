* Bias generator: VCTRL to matched N and P starve gates
.subckt bias vctrl vcn vcp vdd vss

* input, a fixed share plus a degenerated VCTRL share
xnin vcp vctrl sin vss sg13_lv_nmos w=6.4u l=0.26u ; wide for a low gate drive, so it stays out of triode under the P diode at the top of the window at slow
xrs sin vss vss rppd w=0.5u l=5u ; sets the VCTRL share and so the delay gain, short enough for code 0 to pass 330 MHz at slow
xr0 vcp vss vss rppd w=0.5u l=52u ; fixed share, keeps the cells running at the bottom of the window, trimmed back as the VCTRL share grew there

* P diode and N mirror
xpd vcp vcp vdd vdd sg13_lv_pmos w=2.4u l=0.26u ; a cell's 4.2 um P starve carries 1.75 times this current
xpm vcn vcp vdd vdd sg13_lv_pmos w=2.4u l=0.26u ; copies the P current into the N diode
xnd vcn vcn vss vss sg13_lv_nmos w=0.8u l=0.26u ; a cell's 1.3 um N starve carries 1.63 times this current
.ends bias

* VCTRL window comparators and the vmid and vlow preset levels
.subckt vwin vctrl under over vmid vlow vdd vss

* divider, 40 kohm in all: taps at 0.26, 0.33, 0.50 and 0.74 of vdd
xR1 tlo vss vss rppd w=1u l=40u
xR2 vlow tlo vss rppd w=1u l=10.8u
xR3 vmid vlow vss rppd w=1u l=26.2u
xR4 thi vmid vss rppd w=1u l=37u
xR5 vdd thi vss rppd w=1u l=40u

* under, PMOS pair for the low input level, tail biased from vmid
xMut ut vmid vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xMup uo vctrl ut vdd sg13_lv_pmos w=4u l=2u
xMum ud tlo ut vdd sg13_lv_pmos w=4u l=2u
xMuld ud ud vss vss sg13_lv_nmos w=1u l=2u
xMulo uo ud vss vss sg13_lv_nmos w=1u l=2u
xMug ug uo vss vss sg13_lv_nmos w=2u l=2u
xMugl ug vmid vdd vdd sg13_lv_pmos w=0.6u l=1.5u
xUu under ug vdd vss sg13g2_inv_1

* over, NMOS pair for the high input level
xMot ot vmid vss vss sg13_lv_nmos w=0.3u l=6u
xMop od vctrl ot vss sg13_lv_nmos w=4u l=2u
xMom oo thi ot vss sg13_lv_nmos w=4u l=2u
xMold od od vdd vdd sg13_lv_pmos w=1u l=2u
xMolo oo od vdd vdd sg13_lv_pmos w=1u l=2u
xMog og oo vdd vdd sg13_lv_pmos w=2u l=2u
xMogl og vmid vss vss sg13_lv_nmos w=0.3u l=6u
xUo over og vdd vss sg13g2_inv_1
.ends vwin

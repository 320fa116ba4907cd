* VCTRL window comparators and the vmid and vlow preset levels
.subckt vwin vctrl under over vmid vlow vdd vss

* divider, 32 kohm in all, taps at 0.26, 0.33, 0.50 and 0.74 of vdd
* The trips sit 0.03 of vdd outside the 0.29 and 0.71 band edges, so that the loop can never
* settle on a comparator threshold. vmid and vlow drive the pump's preset switches, and their
* 7 to 8 kohm source sets the preset time.
xR1 tlo vss vss rppd w=1u l=32u $ 0.26
xR2 vlow tlo vss rppd w=1u l=8.6u $ 0.07
xR3 vmid vlow vss rppd w=1u l=21u $ 0.17
xR4 thi vmid vss rppd w=1u l=29.6u $ 0.24
xR5 vdd thi vss rppd w=1u l=32u $ 0.26

* under, PMOS pair for the input level near 0.3 V
* Input offset is about 2 mV rms from the 8 um2 pair and its mirror, so 3 sigma stays under 7 mV.
xMut ut vmid vdd vdd sg13_lv_pmos w=0.6u l=1.5u $ about 1 uA with 0.6 V from vmid
xMup uo vctrl ut vdd sg13_lv_pmos w=4u l=2u $ area for offset
xMum ud tlo ut vdd sg13_lv_pmos w=4u l=2u $ matches xMup
xMuld ud ud vss vss sg13_lv_nmos w=1u l=2u $ mirror load
xMulo uo ud vss vss sg13_lv_nmos w=1u l=2u $ matches xMuld
xMug ug uo vss vss sg13_lv_nmos w=2u l=2u $ twice xMuld, balances against xMugl at the trip
xMugl ug vmid vdd vdd sg13_lv_pmos w=0.6u l=1.5u $ copy of the tail
xUu under ug vdd vss sg13g2_inv_1

* over, NMOS pair for the input level near 0.9 V
* The second stage is needed because this pair's sources sit near 0.6 V, where the first
* stage's output alone cannot reach the inverter threshold.
xMot ot vmid vss vss sg13_lv_nmos w=0.3u l=6u $ about 1 uA with 0.6 V from vmid
xMop od vctrl ot vss sg13_lv_nmos w=4u l=2u $ area for offset
xMom oo thi ot vss sg13_lv_nmos w=4u l=2u $ matches xMop
xMold od od vdd vdd sg13_lv_pmos w=1u l=2u $ mirror load
xMolo oo od vdd vdd sg13_lv_pmos w=1u l=2u $ matches xMold
xMog og oo vdd vdd sg13_lv_pmos w=2u l=2u $ twice xMold, balances against xMogl at the trip
xMogl og vmid vss vss sg13_lv_nmos w=0.3u l=6u $ copy of the tail
xUo over og vdd vss sg13g2_inv_1
.ends vwin

* phase-frequency detector, armed by the first ph0 edge after pump_en rises
.subckt pfd a b pump_en up upb dn dnb vdd vss

* tap loads
xUa abuf a vdd vss sg13g2_buf_1
xUb bbuf b vdd vss sg13g2_buf_1
xUtie one vdd vss sg13g2_tiehi

* arm flop, and its twin on abuf so that both detector clocks carry the same load
xFarm arm armn bbuf one pump_en vdd vss sg13g2_dfrbp_1
xFtwin twin twinn abuf one pump_en vdd vss sg13g2_dfrbp_1

* detector flops, dn when a leads
xFup qup qupn bbuf one rstb vdd vss sg13g2_dfrbp_1
xFdn qdn qdnn abuf one rstb vdd vss sg13g2_dfrbp_1

* Both outputs are cut by kill, an RC-delayed copy of both, and the flops are reset from kill
* as well. The overlap then comes mostly from the RC and not from the flops' slow reset path,
* which changes twofold between the corners.
xMbp1 bp qupn vdd vdd sg13_lv_pmos w=2u l=0.13u
xMbp2 both qdnn bp vdd sg13_lv_pmos w=2u l=0.13u
xMbn1 both qupn vss vss sg13_lv_nmos w=0.5u l=0.13u
xMbn2 both qdnn vss vss sg13_lv_nmos w=0.5u l=0.13u
xRkill both kill vss rppd w=0.5u l=31u
xCkill kill vss cap_cmim w=3.5u l=3.5u
xUrst rstb kill armn vdd vss sg13g2_nor2_1

* up drivers. The pass gate stands in for one inverter so that up and upb switch together.
* The last stages are skewed so that up and upb cross low and dn and dnb cross high, which keeps
* one switch of each steering pair on through every transition.
xUup0 upr qupn kill vdd vss sg13g2_nor2_1
xUup1 upi upr vdd vss sg13g2_inv_1
xMtgun upt vdd upr vss sg13_lv_nmos w=1u l=0.13u
xMtgup upt vss upr vdd sg13_lv_pmos w=1u l=0.13u
xMupp up upi vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xMupn up upi vss vss sg13_lv_nmos w=0.9u l=0.13u
xMupbp upb upt vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xMupbn upb upt vss vss sg13_lv_nmos w=0.9u l=0.13u

* dn drivers
xUdn0 dnr qdnn kill vdd vss sg13g2_nor2_1
xUdn1 dni dnr vdd vss sg13g2_inv_1
xMtgdn dnt vdd dnr vss sg13_lv_nmos w=1u l=0.13u
xMtgdp dnt vss dnr vdd sg13_lv_pmos w=1u l=0.13u
xMdnp dn dni vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xMdnn dn dni vss vss sg13_lv_nmos w=0.5u l=0.13u
xMdnbp dnb dnt vdd vdd sg13_lv_pmos w=1.35u l=0.13u
xMdnbn dnb dnt vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pfd

* phase-frequency detector of kit flip-flops, armed by the first ph0 edge after pump_en rises
.subckt pfd a b pump_en up upb dn dnb vdd vss

* tap loads
xUa abuf a vdd vss sg13g2_buf_1
xUb bbuf b vdd vss sg13g2_buf_1
xUtie one vdd vss sg13g2_tiehi

* arm flop
* Its twin on abuf does nothing but give both input buffers the same load. Without it the up
* flop was clocked 36 ps after the dn flop.
xFarm arm armn bbuf one pump_en vdd vss sg13g2_dfrbp_1
xFtwin twin twinn abuf one pump_en vdd vss sg13g2_dfrbp_1

* detector flops, dn when a leads
xFup qup qupn bbuf one rstb vdd vss sg13g2_dfrbp_1
xFdn qdn qdnn abuf one rstb vdd vss sg13g2_dfrbp_1

* reset
* kill is an RC-delayed copy of both-high. It ends both output pulses and resets the flops,
* so the overlap is set mostly by the RC and not by the flops' own reset path, whose delay
* doubles from the fast to the slow corner.
xMbp1 bp qupn vdd vdd sg13_lv_pmos w=2u l=0.13u $ strong pull-up, so the RC sets the delay
xMbp2 both qdnn bp vdd sg13_lv_pmos w=2u l=0.13u $ as xMbp1
xMbn1 both qupn vss vss sg13_lv_nmos w=0.5u l=0.13u $ release only, speed not needed
xMbn2 both qdnn vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xMbn1
xRkill both kill vss rppd w=0.5u l=28u $ 15 kohm, sets the 0.3 to 0.6 ns overlap
xCkill kill vss cap_cmim w=3.5u l=3.5u $ 19 fF, small for power
xUrst rstb kill armn vdd vss sg13g2_nor2_1

* up drivers
* The pass gate stands in for one inverter so that up and upb switch together. The last stages
* are skewed so that up and upb cross low and dn and dnb cross high, which keeps one switch of
* each steering pair in the pump on through every transition.
* xMupbp is narrow so that the up switch opens late (upb crosses mid-supply about 64 ps after dn
* at tt, against 44 ps at 0.53 um). This cancels the net dn charge of about 0.2 fC a cycle that
* the pump's large sources otherwise leave behind when they change over, and it scales with gate
* delay as that charge scales with Icp.
xUup0 upr qupn kill vdd vss sg13g2_nor2_2
xUup1 upi upr vdd vss sg13g2_inv_1
xMtgun upt vdd upr vss sg13_lv_nmos w=1u l=0.13u $ matches the delay of xUup1
xMtgup upt vss upr vdd sg13_lv_pmos w=1u l=0.13u $ as xMtgun
xMupp up upi vdd vdd sg13_lv_pmos w=0.7u l=0.13u $ slow rise, crossing low
xMupn up upi vss vss sg13_lv_nmos w=0.68u l=0.13u $ fall, trimmed for the pulse end
xMupbp upb upt vdd vdd sg13_lv_pmos w=0.42u l=0.13u $ slow rise, trimmed for the pulse end
xMupbn upb upt vss vss sg13_lv_nmos w=0.9u l=0.13u $ fast fall, crossing low

* dn drivers
xUdn0 dnr qdnn kill vdd vss sg13g2_nor2_2
xUdn1 dni dnr vdd vss sg13g2_inv_1
xMtgdn dnt vdd dnr vss sg13_lv_nmos w=1u l=0.13u $ matches the delay of xUdn1
xMtgdp dnt vss dnr vdd sg13_lv_pmos w=1u l=0.13u $ as xMtgdn
xMdnp dn dni vdd vdd sg13_lv_pmos w=1.35u l=0.13u $ fast rise, crossing high
xMdnn dn dni vss vss sg13_lv_nmos w=0.5u l=0.13u $ slow fall
xMdnbp dnb dnt vdd vdd sg13_lv_pmos w=1.35u l=0.13u $ as xMdnp
xMdnbn dnb dnt vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xMdnn
.ends pfd

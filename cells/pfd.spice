* phase-frequency detector, armed by the first ph0 edge after pump_en rises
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

* up detector, clocked by bbuf
* A set-only flip-flop of our own in place of the kit flop, with wide devices so that its clock
* to output delay matches that of the dn detector. The master is clocked one inverter after the
* slave, so it cannot set while the slave is still open on a falling clock.
xMupcbn upclkb bbuf vss vss sg13_lv_nmos w=1u l=0.13u $ near the kit flop's clock load on bbuf
xMupcbp upclkb bbuf vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xMupcbn
xMupckn upclk upclkb vss vss sg13_lv_nmos w=2u l=0.13u $ drives the slave's clock gate
xMupckp upclk upclkb vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xMupckn
xMupcdn upclkd upclk vss vss sg13_lv_nmos w=0.5u l=0.13u $ master clock, timing not critical
xMupcdp upclkd upclk vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ as xMupcdn
xMupmr upmb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u $ reset clears the master
xMupms1 upmb upclkd upms vss sg13_lv_nmos w=1u l=0.13u $ master loads a one while the clock is low
xMupms2 upms rstb vss vss sg13_lv_nmos w=1u l=0.13u $ no fight with xMupmr
xMupmin upm upmb vss vss sg13_lv_nmos w=1u l=0.13u $ master output
xMupmip upm upmb vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xMupmin
xMupmkn upmb upm vss vss sg13_lv_nmos w=0.2u l=1u $ weak keeper
xMupmkp upmb upm vdd vdd sg13_lv_pmos w=0.2u l=1u $ weak keeper
xMupsr qupn rstb vdd vdd sg13_lv_pmos w=2u l=0.13u $ reset, sets how soon the kill RC is released
xMups1 qupn upclk ups1 vss sg13_lv_nmos w=6u l=0.13u $ clocked device on top, wide for matching
xMups2 ups1 upm ups2 vss sg13_lv_nmos w=6u l=0.13u $ already on at the clock edge
xMups3 ups2 rstb vss vss sg13_lv_nmos w=6u l=0.13u $ no fight with xMupsr
xMupkin qup qupn vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper inverter
xMupkip qup qupn vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ as xMupkin
xMupkn qupn qup vss vss sg13_lv_nmos w=0.2u l=1u $ weak keeper
xMupkp qupn qup vdd vdd sg13_lv_pmos w=0.2u l=1u $ weak keeper

* dn detector, a copy of the up detector clocked by abuf (ph32)
xMdncbn dnclkb abuf vss vss sg13_lv_nmos w=1u l=0.13u $ as xMupcbn
xMdncbp dnclkb abuf vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xMupcbp
xMdnckn dnclk dnclkb vss vss sg13_lv_nmos w=2u l=0.13u $ as xMupckn
xMdnckp dnclk dnclkb vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xMupckp
xMdncdn dnclkd dnclk vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xMupcdn
xMdncdp dnclkd dnclk vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ as xMupcdp
xMdnmr dnmb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u $ as xMupmr
xMdnms1 dnmb dnclkd dnms vss sg13_lv_nmos w=1u l=0.13u $ as xMupms1
xMdnms2 dnms rstb vss vss sg13_lv_nmos w=1u l=0.13u $ as xMupms2
xMdnmin dnm dnmb vss vss sg13_lv_nmos w=1u l=0.13u $ as xMupmin
xMdnmip dnm dnmb vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as xMupmip
xMdnmkn dnmb dnm vss vss sg13_lv_nmos w=0.2u l=1u $ as xMupmkn
xMdnmkp dnmb dnm vdd vdd sg13_lv_pmos w=0.2u l=1u $ as xMupmkp
xMdnsr qdnn rstb vdd vdd sg13_lv_pmos w=2u l=0.13u $ as xMupsr
xMdns1 qdnn dnclk dns1 vss sg13_lv_nmos w=6u l=0.13u $ as xMups1
xMdns2 dns1 dnm dns2 vss sg13_lv_nmos w=6u l=0.13u $ as xMups2
xMdns3 dns2 rstb vss vss sg13_lv_nmos w=6u l=0.13u $ as xMups3
xMdnkin qdn qdnn vss vss sg13_lv_nmos w=0.3u l=0.13u $ as xMupkin
xMdnkip qdn qdnn vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ as xMupkip
xMdnkn qdnn qdn vss vss sg13_lv_nmos w=0.2u l=1u $ as xMupkn
xMdnkp qdnn qdn vdd vdd sg13_lv_pmos w=0.2u l=1u $ as xMupkp

* reset
* kill is an RC-delayed copy of both-high. It ends both output pulses and resets the flops,
* so the overlap is set mostly by the RC and not by the flops' own reset path, whose delay
* doubles from the fast to the slow corner.
xMbp1 bp qupn vdd vdd sg13_lv_pmos w=2u l=0.13u $ strong pull-up, so the RC sets the delay
xMbp2 both qdnn bp vdd sg13_lv_pmos w=2u l=0.13u $ as xMbp1
xMbn1 both qupn vss vss sg13_lv_nmos w=0.5u l=0.13u $ release only, speed not needed
xMbn2 both qdnn vss vss sg13_lv_nmos w=0.5u l=0.13u $ as xMbn1
xRkill both kill vss rppd w=0.5u l=24u $ 13 kohm, sets the 0.3 to 0.6 ns overlap
xCkill kill vss cap_cmim w=3.5u l=3.5u $ 19 fF, small for power

* One buffer squares kill up for both NOR gates. Fed straight from the slow RC, each gate's own
* threshold set the end of its pulse, and in one sample at slow that alone moved the static error
* by 34 ps.
xMkbn1 killb kill vss vss sg13_lv_nmos w=1.5u l=0.13u $ near the old gate load on the RC
xMkbp1 killb kill vdd vdd sg13_lv_pmos w=2.2u l=0.13u $ as xMkbn1
xMkbn2 killf killb vss vss sg13_lv_nmos w=2u l=0.13u $ drives both NOR gates and xUrst
xMkbp2 killf killb vdd vdd sg13_lv_pmos w=3u l=0.13u $ as xMkbn2
xUrst rstb killf armn vdd vss sg13g2_nor2_1

* up drivers
* The pass gate stands in for one inverter so that up and upb switch together. The last stages
* are skewed so that up and upb cross low and dn and dnb cross high, which keeps one switch of
* each steering pair in the pump on through every transition.
* The up stages drive the long up switches of the pump, with four times the gate area of the
* earlier 0.13 um ones, so they are about 2.3 times as wide as they were for those.
* xMupbp is narrow so that the up switch opens late. This cancels the net dn charge that the pump's
* large sources otherwise leave behind when they change over, and it scales with gate delay as
* that charge scales with Icp. A slower up rise (xMupp) takes about twice as much charge out at
* 0.71 VDD as at 0.29 VDD, which flattens the error over the window, and xMdnbn then moves it by
* the same amount everywhere. See the note on the spread of the charge error for the figures.
xUup0 upr qupn killf vdd vss sg13g2_nor2_2
xUup1 upi upr vdd vss sg13g2_inv_1
xMtgun upt vdd upr vss sg13_lv_nmos w=1u l=0.13u $ matches the delay of xUup1
xMtgup upt vss upr vdd sg13_lv_pmos w=1u l=0.13u $ as xMtgun
xMupp up upi vdd vdd sg13_lv_pmos w=1.1u l=0.13u $ slow rise, crossing low, trimmed for the tilt
xMupn up upi vss vss sg13_lv_nmos w=1.56u l=0.13u $ fall, trimmed for the pulse end
xMupbp upb upt vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ slow rise, trimmed for the pulse end
xMupbn upb upt vss vss sg13_lv_nmos w=2.07u l=0.13u $ fast fall, crossing low

* dn drivers
xUdn0 dnr qdnn killf vdd vss sg13g2_nor2_2
xUdn1 dni dnr vdd vss sg13g2_inv_1
xMtgdn dnt vdd dnr vss sg13_lv_nmos w=1u l=0.13u $ matches the delay of xUdn1
xMtgdp dnt vss dnr vdd sg13_lv_pmos w=1u l=0.13u $ as xMtgdn
xMdnp dn dni vdd vdd sg13_lv_pmos w=1.35u l=0.13u $ fast rise, crossing high
xMdnn dn dni vss vss sg13_lv_nmos w=0.5u l=0.13u $ slow fall
xMdnbp dnb dnt vdd vdd sg13_lv_pmos w=1.35u l=0.13u $ as xMdnp
xMdnbn dnb dnt vss vss sg13_lv_nmos w=0.35u l=0.13u $ slow fall, trimmed for the offset
.ends pfd

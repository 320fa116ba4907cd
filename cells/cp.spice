* charge pump with replica-matched up current, off-branch buffer and VCTRL preset switches
.subckt cp up upb dn dnb preset0 preset1 vmid vlow vctrl vdd vss

* reference current, about 10 uA
xRref vdd nref vss rppd w=0.5u l=160u
xMref nref nref vss vss sg13_lv_nmos w=4u l=1u ng=2
cwref nref vss 2f

* pump sources
xMsink sn nref vss vss sg13_lv_nmos w=8u l=1u ng=4
xMsrc sp vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=8

* steering switches
xMup vctrl upb sp vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
xMupoff vbuf up sp vdd sg13_lv_pmos w=2.4u l=0.13u ng=4
xMdn vctrl dn sn vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xMdnoff vbuf dnb sn vss sg13_lv_nmos w=1.2u l=0.13u ng=4

* replica branch at a quarter of the pump current
xMrsrc rp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xMrup vrep vss rp vdd sg13_lv_pmos w=0.6u l=0.13u
xMrdn vrep vdd rn vss sg13_lv_nmos w=0.3u l=0.13u
xMrsink rn nref vss vss sg13_lv_nmos w=2u l=1u

* PMOS bias for the amplifiers' PMOS pairs
xMpbn pbias nref vss vss sg13_lv_nmos w=1u l=1u
xMpbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u

* replica amplifier, vrep against vctrl, output vbp
* An NMOS pair and a PMOS pair drive vbp in parallel so that the amplifier works over the whole
* window at every corner; at the window edges one of them is starved and drops out.
* The Miller capacitor across the replica source makes vbp the dominant pole.
xMa2t a2t nref vss vss sg13_lv_nmos w=1u l=1u
xMa2p a2d vrep a2t vss sg13_lv_nmos w=2u l=0.5u
xMa2m vbp vctrl a2t vss sg13_lv_nmos w=2u l=0.5u
xMa2ld a2d a2d vdd vdd sg13_lv_pmos w=1u l=1u
xMa2lo vbp a2d vdd vdd sg13_lv_pmos w=1u l=1u
xMb2t b2t pbias vdd vdd sg13_lv_pmos w=2u l=1u
xMb2p b2c vrep b2t vdd sg13_lv_pmos w=1u l=1u
xMb2m vbp vctrl b2t vdd sg13_lv_pmos w=1u l=1u
xMb2ld b2d b2d vss vss sg13_lv_nmos w=1u l=1u
xMb2lc b2c b2c b2d vss sg13_lv_nmos w=1u l=1u
xMb2lo b2o b2d vss vss sg13_lv_nmos w=1u l=1u
xMb2lk vbp b2c b2o vss sg13_lv_nmos w=1u l=1u
xCm vbp vrep cap_cmim w=14u l=14u

* unity-gain buffer holding the off branch at vctrl, built the same way
xMa1t a1t nref vss vss sg13_lv_nmos w=2u l=1u
xMa1p a1d vctrl a1t vss sg13_lv_nmos w=2u l=0.5u
xMa1m vbuf vbuf a1t vss sg13_lv_nmos w=2u l=0.5u
xMa1ld a1d a1d vdd vdd sg13_lv_pmos w=1u l=1u
xMa1lo vbuf a1d vdd vdd sg13_lv_pmos w=1u l=1u
xMb1t b1t pbias vdd vdd sg13_lv_pmos w=4u l=1u
xMb1p b1c vctrl b1t vdd sg13_lv_pmos w=4u l=0.5u
xMb1m vbuf vbuf b1t vdd sg13_lv_pmos w=4u l=0.5u
xMb1ld b1d b1d vss vss sg13_lv_nmos w=1u l=1u
xMb1lc b1c b1c b1d vss sg13_lv_nmos w=1u l=1u
xMb1lo b1o b1d vss vss sg13_lv_nmos w=1u l=1u
xMb1lk vbuf b1c b1o vss sg13_lv_nmos w=1u l=1u
xCbuf vbuf vss cap_cmim w=16u l=16u

* preset decode
xUsel1 sel1b preset1 preset0 vdd vss sg13g2_nand2b_1
xUsel2 sel2 preset0 preset1 vdd vss sg13g2_nor2b_1
xUsel2b sel2b sel2 vdd vss sg13g2_inv_1
xUsel3b sel3b preset0 preset1 vdd vss sg13g2_nand2_1
xUsel3 sel3 sel3b vdd vss sg13g2_inv_1
xUp1b p1b preset1 vdd vss sg13g2_inv_1

* preset switches, sized for 2 pF in well under 50 ns
xMpvdd vctrl sel1b vdd vdd sg13_lv_pmos w=4u l=0.2u
xMpmidn vctrl sel2 vmid vss sg13_lv_nmos w=2u l=0.2u
xMpmidp vctrl sel2b vmid vdd sg13_lv_pmos w=4u l=0.2u
xMplown vctrl sel3 vlow vss sg13_lv_nmos w=2u l=0.2u
xMplowp vctrl sel3b vlow vdd sg13_lv_pmos w=4u l=0.2u

* preset assist, powered only while preset1 is high (vmid or vlow)
* The divider behind vmid and vlow is too weak to pull 2 pF down in 50 ns, and the charge that
* flows through the switch also lifts vmid itself. The assist therefore compares half of vctrl
* with its own copy of the level (0.25 or 0.165 of vdd), sinks up to about 150 uA, and lets go
* about 10 mV above the level, set by the 5:4 input pair. The preset switch settles the rest.
* Presets to vmid and vlow always come from above, so the assist only sinks.
xMren ren p1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xRr1 ren r25 vss rppd w=0.5u l=288u
xRr2 r25 r165 vss rppd w=0.5u l=32.6u
xRr3 r165 vss vss rppd w=0.5u l=63.4u
xRs1 vctrl vhalf vss rppd w=0.5u l=38u
xRs2 vhalf sen vss rppd w=0.5u l=38u
xMsen sen preset1 vss vss sg13_lv_nmos w=2u l=0.13u
xMtm rtgt sel2 r25 vss sg13_lv_nmos w=0.5u l=0.13u
xMtl rtgt sel3 r165 vss sg13_lv_nmos w=0.5u l=0.13u
xMtoff rtgt p1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xMaen aen p1b vdd vdd sg13_lv_pmos w=1u l=0.13u
xMat at vbp aen vdd sg13_lv_pmos w=4u l=1u ng=2
xMactl ad vhalf at vdd sg13_lv_pmos w=2.5u l=0.5u
xMatgt ao rtgt at vdd sg13_lv_pmos w=2u l=0.5u
xMald ad ad vss vss sg13_lv_nmos w=1u l=1u
xMalo ao ad vss vss sg13_lv_nmos w=1u l=1u
xMaoff ao p1b vss vss sg13_lv_nmos w=0.3u l=0.13u
xMpd vctrl ao vss vss sg13_lv_nmos w=0.5u l=0.5u
.ends cp

* charge pump with replica-matched currents and the VCTRL preset switches
.subckt cp up upb dn dnb preset0 preset1 vmid vlow vctrl ipump vdd vss

* reference from the bias generator
* ipump follows VCTRL, about 7 uA at 0.29 VDD at slow to 20 uA at 0.71 VDD at fast, so every
* current below moves with it. The sinks are 1.75 times the reference, which keeps the pump
* between 10 and 40 uA over that range with about the same margin at both ends.
xMref ipump ipump vss vss sg13_lv_nmos w=16u l=10u ng=8 $ same L and finger as the sinks

* source feedforward
* The main sources take their gate from a diode fed by a copy of the reference, so they follow
* ipump without the replica amplifier. That amplifier then drives only the small trim sources,
* whose gates are fast enough for the loop to follow VCTRL during acquisition.
* The diode runs at three times the reference so that vff keeps up with the sinks' gate. Its copy
* is short to keep the load on ipump small, and its width is set so that the main sources carry
* the same current as with a long one-to-one copy. The trim covers the copy's corner spread.
xMnf vff ipump vss vss sg13_lv_nmos w=10.8u l=2u ng=3 $ about 3 times the reference
xMpd vff vff vdd vdd sg13_lv_pmos w=138u l=6u ng=28 $ main sources carry 0.46 times its current

* pump sink and sources
xMsink sn ipump vss vss sg13_lv_nmos w=28u l=10u ng=14 $ 280 um2 for matching
xMsrc sp vff vdd vdd sg13_lv_pmos w=64u l=6u ng=32 $ 384 um2 for matching, Vdsat below 0.2 V
xMtrim sp vbp vdd vdd sg13_lv_pmos w=5.4u l=2u ng=2 $ the remaining fifth, density of xMsrc

* steering switches
* The off side of each pair goes to vbuf, which is held at vctrl, so the sources stay at their
* operating point while the pump is off.
* Any step on sp or sn at a change-over moves charge into vctrl. Where a pair runs in weak
* inversion (the up pair at the bottom of the window, the dn pair at the top), the threshold
* mismatch between its two switches steps sp or sn by the same amount, so the switches need area.
* The up pair is long rather than wide, because 9.6 um by 0.26 um tilted the nominal error by
* 28 ps over the window, and 0.78 um left the source without headroom at 0.71 VDD at slow.
xMup vctrl upb sp vdd sg13_lv_pmos w=4.8u l=0.52u ng=4 $ 2.5 um2, gate drive trimmed in pfd
xMupoff vbuf up sp vdd sg13_lv_pmos w=4.8u l=0.52u ng=4 $ matches xMup
xMdn vctrl dn sn vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ wide, see above
xMdnoff vbuf dnb sn vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ matches xMdn

* replica branch, a full copy of the pump
xMrsrc rp vff vdd vdd sg13_lv_pmos w=64u l=6u ng=32 $ copy of xMsrc
xMrtrim rp vbp vdd vdd sg13_lv_pmos w=5.4u l=2u ng=2 $ copy of xMtrim
xMrup vrep vss rp vdd sg13_lv_pmos w=4.8u l=0.52u ng=4 $ copy of xMup, always on
xMrdn vrep vdd rn vss sg13_lv_nmos w=2.4u l=0.13u ng=8 $ copy of xMdn, always on
xMrsink rn ipump vss vss sg13_lv_nmos w=28u l=10u ng=14 $ copy of xMsink

* PMOS bias, a quarter of the reference
xMpbn pbias ipump vss vss sg13_lv_nmos w=4u l=10u
xMpbp pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u $ diode for the PMOS tails

* replica amplifier, vrep against vsen, output vbp
* An NMOS-input and a PMOS-input stage drive vbp in parallel, so one of them works at each end
* of the window. Both tails are 1/10 of the reference. Three times 1/20 gave the amplifier a
* systematic offset of 27 mV at 0.71 VDD at slow, so the mirror loads keep the density of
* xMtrim and a2d still sits near vbp. The loads are short, which keeps their poles well above
* the loop's unity gain. The trim sources' gm is small against the Miller capacitor, so xRz
* moves the right-half-plane zero out of the loop's band. Without it the replica loop rang for
* about 100 ns after a 30 mV step. Without xCv, vrep rippled 1.1 mV under switching at tt, and
* 30 fF still left 1.09 mV.
xMa2t a2t ipump vss vss sg13_lv_nmos w=1.6u l=10u
xMa2p a2d vrep a2t vss sg13_lv_nmos w=4u l=0.5u $ weak inversion for gain
xMa2m vbp vsen a2t vss sg13_lv_nmos w=4u l=0.5u $ matches xMa2p
xMa2ld a2d a2d vdd vdd sg13_lv_pmos w=0.4u l=1.5u $ density of xMtrim
xMa2lo vbp a2d vdd vdd sg13_lv_pmos w=0.4u l=1.5u $ matches xMa2ld
xMb2t b2t pbias vdd vdd sg13_lv_pmos w=0.8u l=1u
xMb2p b2c vrep b2t vdd sg13_lv_pmos w=0.4u l=1.5u $ density of xMtrim, so its source stays above vbp
xMb2m vbp vsen b2t vdd sg13_lv_pmos w=0.4u l=1.5u $ matches xMb2p
xMb2ld b2d b2d vss vss sg13_lv_nmos w=1u l=1u $ cascoded mirror, removes the offset from vbp
xMb2lc b2c b2c b2d vss sg13_lv_nmos w=1u l=1u $ cascode bias
xMb2lo b2o b2d vss vss sg13_lv_nmos w=1u l=1u $ matches xMb2ld
xMb2lk vbp b2c b2o vss sg13_lv_nmos w=1u l=1u $ matches xMb2lc
xRz vbp vz vss rppd w=0.5u l=150u $ 78 kohm
xCm vz vrep cap_cmim w=10u l=10u $ 0.15 pF Miller capacitor
xCv vrep vss cap_cmim w=8u l=8u $ 0.1 pF, holds vrep against the switching kicks

* off-branch buffer, vbuf follows vsen
* A folded cascode with an NMOS and a PMOS input pair, so that one pair works at each end of the
* window and the output swings to within two saturation voltages of either rail. Its pole sits on
* xCbuf, and between pulses the pump's own source and sink load vbuf, which holds the loop gain to
* 26 to 39 dB. Every tail carries the whole reference so that the unity gain reaches 13 to 50 MHz,
* and the fold, mirror and cascode devices are short, because with 4 to 8 um devices their
* capacitance on the fold nodes held the buffer to 3 to 11 MHz with as little as 32 degrees of
* margin.
* vbuf then follows a 30 mV step within 1 mV in 20 to 56 ns.
xMa1t a1t ipump vss vss sg13_lv_nmos w=16u l=10u ng=4 $ the reference
xMa1p a1d vsen a1t vss sg13_lv_nmos w=48u l=1u ng=8 $ weak inversion at the full tail, 48 um2 for offset
xMa1m a1o vbuf a1t vss sg13_lv_nmos w=48u l=1u ng=8 $ matches xMa1p
xMb1t b1t pbias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 $ the reference
xMb1p b1d vsen b1t vdd sg13_lv_pmos w=32u l=1u ng=8 $ weak inversion at the full tail, 32 um2 for offset
xMb1m b1o vbuf b1t vdd sg13_lv_pmos w=32u l=1u ng=8 $ matches xMb1p
xMa1ld a1d vpf vdd vdd sg13_lv_pmos w=36u l=1u ng=6 $ fold source, 1.5 times the tail, short for the fold pole
xMa1lo a1o vpf vdd vdd sg13_lv_pmos w=36u l=1u ng=6 $ matches xMa1ld
xMa1kd b1c vpc a1d vdd sg13_lv_pmos w=16u l=1u $ cascode, short for the fold pole
xMa1ko vbuf vpc a1o vdd sg13_lv_pmos w=16u l=1u $ matches xMa1kd
xMb1ld b1d b1c vss vss sg13_lv_nmos w=12u l=2u ng=3 $ fold mirror, wide so it stays saturated at 0.29 VDD
xMb1lo b1o b1c vss vss sg13_lv_nmos w=12u l=2u ng=3 $ matches xMb1ld
xMb1kd b1c vnc b1d vss sg13_lv_nmos w=16u l=1u $ cascode
xMb1ko vbuf vnc b1o vss sg13_lv_nmos w=16u l=1u $ matches xMb1kd

* fold source gate
* Its own diode at the fold's density, a third of pbias's, keeps the folds' overdrive low.
xMpfd vpf vpf vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xMpfs vpf ipump vss vss sg13_lv_nmos w=8u l=10u $ half the reference

* cascode gates, one saturation voltage above each fold device's
xMpcd vpc vpc vdd vdd sg13_lv_pmos w=1u l=3u $ narrow diode, its overdrive sets the fold's drain voltage
xMpcs vpc ipump vss vss sg13_lv_nmos w=2u l=10u $ an eighth of the reference
xMncd vnc vnc vss vss sg13_lv_nmos w=1u l=3u $ narrow diode, as xMpcd
xMncs vnc pbias vdd vdd sg13_lv_pmos w=1u l=1u $ an eighth of the reference
xCbuf vbuf vss cap_cmim w=30u l=30u $ 1.36 pF, holds vbuf against the kicks of the long up switches

* preset decode
xUsel1 sel1b preset1 preset0 vdd vss sg13g2_nand2b_1
xUsel2 sel2 preset0 preset1 vdd vss sg13g2_nor2b_1
xUsel2b sel2b sel2 vdd vss sg13g2_inv_1
xUsel3b sel3b preset0 preset1 vdd vss sg13g2_nand2_1
xUsel3 sel3 sel3b vdd vss sg13g2_inv_1

* amplifier reference
* While the VDD preset holds vctrl above the window, both amplifiers take vmid as their reference
* instead, so vrep, vbp and vbuf stay near their mid-window state and do not have to recover from
* the rails when the preset ends.
xUsel1i sel1 sel1b vdd vss sg13g2_inv_1
xMsenn vsen sel1b vctrl vss sg13_lv_nmos w=1u l=0.2u $ pass gate to vctrl, on outside the VDD preset
xMsenp vsen sel1 vctrl vdd sg13_lv_pmos w=2u l=0.2u $ as xMsenn
xMsmn vsen sel1 vmid vss sg13_lv_nmos w=1u l=0.2u $ pass gate to vmid, on during the VDD preset
xMsmp vsen sel1b vmid vdd sg13_lv_pmos w=2u l=0.2u $ as xMsmn

* preset switches
* Each has well under 1 kohm on, so the time to reach vmid or vlow is set by the divider in vwin.
* L is 0.2 um to keep the off leakage low at 125 C.
xMpvdd vctrl sel1b vdd vdd sg13_lv_pmos w=4u l=0.2u $ 2 pF to VDD in a few ns
xMpmidn vctrl sel2 vmid vss sg13_lv_nmos w=2u l=0.2u $ pass gate to vmid
xMpmidp vctrl sel2b vmid vdd sg13_lv_pmos w=4u l=0.2u $ pass gate to vmid
xMplown vctrl sel3 vlow vss sg13_lv_nmos w=2u l=0.2u $ pass gate to vlow
xMplowp vctrl sel3b vlow vdd sg13_lv_pmos w=4u l=0.2u $ pass gate to vlow
.ends cp

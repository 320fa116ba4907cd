* Delay matrix column: four starved cells with switched loads and averaging resistors
.subckt column in0 in1 in2 in3 out0 out1 out2 out3 vcn vcp c0 c1 c2 vdd vss

* The first inverter switches on the slow, loaded output node of the column before, and the
* second on the light internal node. With equal switches both thresholds sit above mid-supply,
* the slow input turns that into a shorter pulse at every cell, and the duty cycle fell by
* 0.13 points a tap at tt and 320 MHz. The first inverter's P switch is therefore narrower,
* which lowers its threshold until the two inverters' errors cancel at every corner.

* row 0, first inverter
xpsa0 psa0 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3 ; twice minimum length for flicker, wide for a low overdrive so that it stays in saturation at the top of the window, 0.86 of the bias P diode
xpia0 m0 in0 psa0 vdd sg13_lv_pmos w=3.5u l=0.13u ; P switch, 0.84 of the second inverter's, see above
xnia0 m0 in0 nsa0 vss sg13_lv_nmos w=1.95u l=0.13u ; N switch, the P switch's share of the N starve's current
xnsa0 nsa0 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u ; N starve, 0.54 of the bias N diode at the same length, matched in current to the P starve
xc0a0 m0 k0a0 cap_cmim w=1.14u l=4.55u ; code bit 0 load, 7.8 fF, minimum-width MIM, sized so that code 7 reaches below 200 MHz at fast
xs0a0 k0a0 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u ; switch RC under 20 ps, and bits 1 and 2 scale with their load; narrow for little off-state load at code 0
xc1a0 m0 k1a0 cap_cmim w=1.14u l=9.1u ; code bit 1 load, 15.6 fF
xs1a0 k1a0 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2a0 m0 k2a0 cap_cmim w=1.14u l=18.2u ; code bit 2 load, 31 fF
xs2a0 k2a0 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* row 0, second inverter, the same as the first but for its wider P switch
xpsb0 psb0 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpib0 out0 m0 psb0 vdd sg13_lv_pmos w=4.15u l=0.13u ; P switch, wide enough to leave the current to the starve device at 0.71 VDD at slow
xnib0 out0 m0 nsb0 vss sg13_lv_nmos w=1.95u l=0.13u
xnsb0 nsb0 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0b0 out0 k0b0 cap_cmim w=1.14u l=4.55u
xs0b0 k0b0 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1b0 out0 k1b0 cap_cmim w=1.14u l=9.1u
xs1b0 k1b0 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2b0 out0 k2b0 cap_cmim w=1.14u l=18.2u
xs2b0 k2b0 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* row 1, sized as row 0
xpsa1 psa1 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpia1 m1 in1 psa1 vdd sg13_lv_pmos w=3.5u l=0.13u
xnia1 m1 in1 nsa1 vss sg13_lv_nmos w=1.95u l=0.13u
xnsa1 nsa1 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0a1 m1 k0a1 cap_cmim w=1.14u l=4.55u
xs0a1 k0a1 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1a1 m1 k1a1 cap_cmim w=1.14u l=9.1u
xs1a1 k1a1 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2a1 m1 k2a1 cap_cmim w=1.14u l=18.2u
xs2a1 k2a1 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xpsb1 psb1 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpib1 out1 m1 psb1 vdd sg13_lv_pmos w=4.15u l=0.13u
xnib1 out1 m1 nsb1 vss sg13_lv_nmos w=1.95u l=0.13u
xnsb1 nsb1 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0b1 out1 k0b1 cap_cmim w=1.14u l=4.55u
xs0b1 k0b1 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1b1 out1 k1b1 cap_cmim w=1.14u l=9.1u
xs1b1 k1b1 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2b1 out1 k2b1 cap_cmim w=1.14u l=18.2u
xs2b1 k2b1 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* row 2, sized as row 0
xpsa2 psa2 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpia2 m2 in2 psa2 vdd sg13_lv_pmos w=3.5u l=0.13u
xnia2 m2 in2 nsa2 vss sg13_lv_nmos w=1.95u l=0.13u
xnsa2 nsa2 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0a2 m2 k0a2 cap_cmim w=1.14u l=4.55u
xs0a2 k0a2 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1a2 m2 k1a2 cap_cmim w=1.14u l=9.1u
xs1a2 k1a2 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2a2 m2 k2a2 cap_cmim w=1.14u l=18.2u
xs2a2 k2a2 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xpsb2 psb2 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpib2 out2 m2 psb2 vdd sg13_lv_pmos w=4.15u l=0.13u
xnib2 out2 m2 nsb2 vss sg13_lv_nmos w=1.95u l=0.13u
xnsb2 nsb2 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0b2 out2 k0b2 cap_cmim w=1.14u l=4.55u
xs0b2 k0b2 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1b2 out2 k1b2 cap_cmim w=1.14u l=9.1u
xs1b2 k1b2 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2b2 out2 k2b2 cap_cmim w=1.14u l=18.2u
xs2b2 k2b2 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* row 3, sized as row 0
xpsa3 psa3 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpia3 m3 in3 psa3 vdd sg13_lv_pmos w=3.5u l=0.13u
xnia3 m3 in3 nsa3 vss sg13_lv_nmos w=1.95u l=0.13u
xnsa3 nsa3 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0a3 m3 k0a3 cap_cmim w=1.14u l=4.55u
xs0a3 k0a3 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1a3 m3 k1a3 cap_cmim w=1.14u l=9.1u
xs1a3 k1a3 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2a3 m3 k2a3 cap_cmim w=1.14u l=18.2u
xs2a3 k2a3 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xpsb3 psb3 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpib3 out3 m3 psb3 vdd sg13_lv_pmos w=4.15u l=0.13u
xnib3 out3 m3 nsb3 vss sg13_lv_nmos w=1.95u l=0.13u
xnsb3 nsb3 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0b3 out3 k0b3 cap_cmim w=1.14u l=4.55u
xs0b3 k0b3 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1b3 out3 k1b3 cap_cmim w=1.14u l=9.1u
xs1b3 k1b3 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2b3 out3 k2b3 cap_cmim w=1.14u l=18.2u
xs2b3 k2b3 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* averaging string
xr01 out0 out1 vss rppd w=0.5u l=11u ; about 5.7k, pulls adjacent phases together
xr12 out1 out2 vss rppd w=0.5u l=11u
xr23 out2 out3 vss rppd w=0.5u l=11u
xr30 in3 out0 vss rppd w=0.5u l=11u
* estimated wiring, to be replaced by the extracted column
* The floor plan puts a cell's two inverters side by side with their loads below, so m runs
* about 15 um inside the cell, and out about 30 um to the next column, the string and the tap buffer.
cwm0 m0 vss 3f
cwm1 m1 vss 3f
cwm2 m2 vss 3f
cwm3 m3 vss 3f
cwo0 out0 vss 5f
cwo1 out1 vss 5f
cwo2 out2 vss 5f
cwo3 out3 vss 5f
.ends column

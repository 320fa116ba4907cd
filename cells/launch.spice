* Launch: entry and replica cells, and the quarter-cell interpolator
.subckt launch clk vcn vcp c0 c1 c2 iclk0 iclk1 iclk2 iclk3 vdd vss

* input inverter, so that the line keeps its polarity after the paired slow stages below
xnck clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u ; fast edges into one cell input, a quarter of the refbuf launch stage
xpck clkb clk vdd vdd sg13_lv_pmos w=1.4u l=0.13u ; P/N of 2.4 as in refbuf, threshold at mid-supply

* entry cell, gives the next stages a cell-like edge
xpse1 pse1 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3 ; P starve at twice minimum length for flicker, 0.86 of the bias P diode
xpie1 e clkb pse1 vdd sg13_lv_pmos w=4.15u l=0.13u ; P switch, wide enough to leave the current to the starve device
xnie1 e clkb nse1 vss sg13_lv_nmos w=1.95u l=0.13u ; N switch, weaker than the P switch as the N starve is
xnse1 nse1 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u ; N starve, 0.54 of the bias N diode, as in the column
xc0e1 e k0e1 cap_cmim w=1.14u l=4.55u ; code bit 0 load, 2.4 fF, minimum-width MIM
xs0e1 k0e1 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u ; switch RC under 10 ps, and bits 1 and 2 scale with their load
xc1e1 e k1e1 cap_cmim w=1.14u l=9.1u ; code bit 1 load, 4.7 fF
xs1e1 k1e1 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2e1 e k2e1 cap_cmim w=1.14u l=18.2u ; code bit 2 load, 9.4 fF
xs2e1 k2e1 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xpse2 pse2 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpie2 early e pse2 vdd sg13_lv_pmos w=4.15u l=0.13u
xnie2 early e nse2 vss sg13_lv_nmos w=1.95u l=0.13u
xnse2 nse2 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0e2 early k0e2 cap_cmim w=1.14u l=4.55u
xs0e2 k0e2 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1e2 early k1e2 cap_cmim w=1.14u l=9.1u
xs1e2 k1e2 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2e2 early k2e2 cap_cmim w=1.14u l=18.2u
xs2e2 k2e2 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* replica cell, one cell delay after the entry cell
xpsr1 psr1 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpir1 r early psr1 vdd sg13_lv_pmos w=4.15u l=0.13u
xnir1 r early nsr1 vss sg13_lv_nmos w=1.95u l=0.13u
xnsr1 nsr1 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0r1 r k0r1 cap_cmim w=1.14u l=4.55u
xs0r1 k0r1 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1r1 r k1r1 cap_cmim w=1.14u l=9.1u
xs1r1 k1r1 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2r1 r k2r1 cap_cmim w=1.14u l=18.2u
xs2r1 k2r1 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u
xpsr2 psr2 vcp vdd vdd sg13_lv_pmos w=14.7u l=0.26u ng=3
xpir2 late r psr2 vdd sg13_lv_pmos w=4.15u l=0.13u
xnir2 late r nsr2 vss sg13_lv_nmos w=1.95u l=0.13u
xnsr2 nsr2 vcn vss vss sg13_lv_nmos w=4.55u l=0.26u
xc0r2 late k0r2 cap_cmim w=1.14u l=4.55u
xs0r2 k0r2 c0 vss vss sg13_lv_nmos w=0.525u l=0.13u
xc1r2 late k1r2 cap_cmim w=1.14u l=9.1u
xs1r2 k1r2 c1 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc2r2 late k2r2 cap_cmim w=1.14u l=18.2u
xs2r2 k2r2 c2 vss vss sg13_lv_nmos w=2.1u l=0.13u

* The interpolator is an inverting slow stage, and its rise and fall delays differ by a
* corner-dependent amount. Each of its inputs first passes a stage built and loaded as an
* iclk node, so the two asymmetries cancel and the launch keeps the reference's duty cycle.
* early to eb, 4 units
xpsue0 psue0 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u ; quarter of a cell inverter, four units drive a node
xpiue0 eb early psue0 vdd sg13_lv_pmos w=1.05u l=0.13u
xniue0 eb early nsue0 vss sg13_lv_nmos w=0.5u l=0.13u
xnsue0 nsue0 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsue1 psue1 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiue1 eb early psue1 vdd sg13_lv_pmos w=1.05u l=0.13u
xniue1 eb early nsue1 vss sg13_lv_nmos w=0.5u l=0.13u
xnsue1 nsue1 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsue2 psue2 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiue2 eb early psue2 vdd sg13_lv_pmos w=1.05u l=0.13u
xniue2 eb early nsue2 vss sg13_lv_nmos w=0.5u l=0.13u
xnsue2 nsue2 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsue3 psue3 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiue3 eb early psue3 vdd sg13_lv_pmos w=1.05u l=0.13u
xniue3 eb early nsue3 vss sg13_lv_nmos w=0.5u l=0.13u
xnsue3 nsue3 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xc0eb eb k0eb cap_cmim w=1.14u l=9.1u ; twice the load of a cell node, so the node ramps for longer than the cell delay it splits
xs0eb k0eb c0 vss vss sg13_lv_nmos w=1.05u l=0.13u ; switch RC under 10 ps, and bits 1 and 2 scale with their load
xc1eb eb k1eb cap_cmim w=1.14u l=18.2u
xs1eb k1eb c1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xc2eb eb k2eb cap_cmim w=1.14u l=36.4u
xs2eb k2eb c2 vss vss sg13_lv_nmos w=4.2u l=0.13u
xcfeb eb vss cap_cmim w=1.14u l=4.5u ; fixed share of that slow-node load, 8.1 fF

* late to lb, 4 units
xpsul0 psul0 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiul0 lb late psul0 vdd sg13_lv_pmos w=1.05u l=0.13u
xniul0 lb late nsul0 vss sg13_lv_nmos w=0.5u l=0.13u
xnsul0 nsul0 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsul1 psul1 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiul1 lb late psul1 vdd sg13_lv_pmos w=1.05u l=0.13u
xniul1 lb late nsul1 vss sg13_lv_nmos w=0.5u l=0.13u
xnsul1 nsul1 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsul2 psul2 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiul2 lb late psul2 vdd sg13_lv_pmos w=1.05u l=0.13u
xniul2 lb late nsul2 vss sg13_lv_nmos w=0.5u l=0.13u
xnsul2 nsul2 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsul3 psul3 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiul3 lb late psul3 vdd sg13_lv_pmos w=1.05u l=0.13u
xniul3 lb late nsul3 vss sg13_lv_nmos w=0.5u l=0.13u
xnsul3 nsul3 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xc0lb lb k0lb cap_cmim w=1.14u l=9.1u
xs0lb k0lb c0 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc1lb lb k1lb cap_cmim w=1.14u l=18.2u
xs1lb k1lb c1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xc2lb lb k2lb cap_cmim w=1.14u l=36.4u
xs2lb k2lb c2 vss vss sg13_lv_nmos w=4.2u l=0.13u
xcflb lb vss cap_cmim w=1.14u l=4.5u

* iclk0: 4 units from eb
xpsu00 psu00 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu00 iclk0 eb psu00 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu00 iclk0 eb nsu00 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu00 nsu00 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu01 psu01 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu01 iclk0 eb psu01 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu01 iclk0 eb nsu01 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu01 nsu01 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu02 psu02 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu02 iclk0 eb psu02 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu02 iclk0 eb nsu02 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu02 nsu02 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu03 psu03 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu03 iclk0 eb psu03 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu03 iclk0 eb nsu03 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu03 nsu03 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xc0i0 iclk0 k0i0 cap_cmim w=1.14u l=9.1u
xs0i0 k0i0 c0 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc1i0 iclk0 k1i0 cap_cmim w=1.14u l=18.2u
xs1i0 k1i0 c1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xc2i0 iclk0 k2i0 cap_cmim w=1.14u l=36.4u
xs2i0 k2i0 c2 vss vss sg13_lv_nmos w=4.2u l=0.13u
xcfi0 iclk0 vss cap_cmim w=1.14u l=4.5u

* iclk1: 3 units from eb, 1 from lb
xpsu10 psu10 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu10 iclk1 eb psu10 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu10 iclk1 eb nsu10 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu10 nsu10 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu11 psu11 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu11 iclk1 eb psu11 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu11 iclk1 eb nsu11 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu11 nsu11 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu12 psu12 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu12 iclk1 eb psu12 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu12 iclk1 eb nsu12 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu12 nsu12 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu13 psu13 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu13 iclk1 lb psu13 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu13 iclk1 lb nsu13 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu13 nsu13 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xc0i1 iclk1 k0i1 cap_cmim w=1.14u l=9.1u
xs0i1 k0i1 c0 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc1i1 iclk1 k1i1 cap_cmim w=1.14u l=18.2u
xs1i1 k1i1 c1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xc2i1 iclk1 k2i1 cap_cmim w=1.14u l=36.4u
xs2i1 k2i1 c2 vss vss sg13_lv_nmos w=4.2u l=0.13u
xcfi1 iclk1 vss cap_cmim w=1.14u l=4.5u

* iclk2: 2 units from eb, 2 from lb
xpsu20 psu20 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu20 iclk2 eb psu20 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu20 iclk2 eb nsu20 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu20 nsu20 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu21 psu21 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu21 iclk2 eb psu21 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu21 iclk2 eb nsu21 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu21 nsu21 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu22 psu22 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu22 iclk2 lb psu22 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu22 iclk2 lb nsu22 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu22 nsu22 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu23 psu23 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu23 iclk2 lb psu23 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu23 iclk2 lb nsu23 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu23 nsu23 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xc0i2 iclk2 k0i2 cap_cmim w=1.14u l=9.1u
xs0i2 k0i2 c0 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc1i2 iclk2 k1i2 cap_cmim w=1.14u l=18.2u
xs1i2 k1i2 c1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xc2i2 iclk2 k2i2 cap_cmim w=1.14u l=36.4u
xs2i2 k2i2 c2 vss vss sg13_lv_nmos w=4.2u l=0.13u
xcfi2 iclk2 vss cap_cmim w=1.14u l=4.5u

* iclk3: 1 units from eb, 3 from lb
xpsu30 psu30 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu30 iclk3 eb psu30 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu30 iclk3 eb nsu30 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu30 nsu30 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu31 psu31 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu31 iclk3 lb psu31 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu31 iclk3 lb nsu31 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu31 nsu31 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu32 psu32 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu32 iclk3 lb psu32 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu32 iclk3 lb nsu32 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu32 nsu32 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xpsu33 psu33 vcp vdd vdd sg13_lv_pmos w=3.68u l=0.26u
xpiu33 iclk3 lb psu33 vdd sg13_lv_pmos w=1.05u l=0.13u
xniu33 iclk3 lb nsu33 vss sg13_lv_nmos w=0.5u l=0.13u
xnsu33 nsu33 vcn vss vss sg13_lv_nmos w=1.12u l=0.26u
xc0i3 iclk3 k0i3 cap_cmim w=1.14u l=9.1u
xs0i3 k0i3 c0 vss vss sg13_lv_nmos w=1.05u l=0.13u
xc1i3 iclk3 k1i3 cap_cmim w=1.14u l=18.2u
xs1i3 k1i3 c1 vss vss sg13_lv_nmos w=2.1u l=0.13u
xc2i3 iclk3 k2i3 cap_cmim w=1.14u l=36.4u
xs2i3 k2i3 c2 vss vss sg13_lv_nmos w=4.2u l=0.13u
xcfi3 iclk3 vss cap_cmim w=1.14u l=4.5u

* averaging string, as in the column
xr01 iclk0 iclk1 vss rppd w=0.5u l=11u
xr12 iclk1 iclk2 vss rppd w=0.5u l=11u
xr23 iclk2 iclk3 vss rppd w=0.5u l=11u
.ends launch

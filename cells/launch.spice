* Launch: entry and replica cells, and the quarter-cell interpolator
.subckt launch clk vcn vcp c0 c1 c2 iclk0 iclk1 iclk2 iclk3 vdd vss

* entry cell, gives the interpolator a cell-like edge
xpse1 pse1 vcp vdd vdd sg13_lv_pmos w=3.1u l=0.26u ; P starve at twice minimum length for flicker, 1.29 times the bias P diode
xpie1 e clk pse1 vdd sg13_lv_pmos w=1.23u l=0.13u ; P switch, wide enough to leave the current to the starve device
xnie1 e clk nse1 vss sg13_lv_nmos w=0.58u l=0.13u ; N switch, weaker than the P switch as the N starve is
xnse1 nse1 vcn vss vss sg13_lv_nmos w=0.96u l=0.26u ; N starve, 1.2 times the bias N diode, weaker than the P side so that the duty cycle holds along the line
xc0e1 e k0e1 cap_cmim w=1.14u l=1.3u ; code bit 0 load, 2.4 fF, minimum-width MIM
xs0e1 k0e1 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ; switch RC under 10 ps, and bits 1 and 2 scale with their load
xc1e1 e k1e1 cap_cmim w=1.14u l=2.6u ; code bit 1 load, 4.7 fF
xs1e1 k1e1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc2e1 e k2e1 cap_cmim w=1.14u l=5.2u ; code bit 2 load, 9.4 fF
xs2e1 k2e1 c2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xpse2 pse2 vcp vdd vdd sg13_lv_pmos w=3.1u l=0.26u
xpie2 early e pse2 vdd sg13_lv_pmos w=1.23u l=0.13u
xnie2 early e nse2 vss sg13_lv_nmos w=0.58u l=0.13u
xnse2 nse2 vcn vss vss sg13_lv_nmos w=0.96u l=0.26u
xc0e2 early k0e2 cap_cmim w=1.14u l=1.3u
xs0e2 k0e2 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1e2 early k1e2 cap_cmim w=1.14u l=2.6u
xs1e2 k1e2 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc2e2 early k2e2 cap_cmim w=1.14u l=5.2u
xs2e2 k2e2 c2 vss vss sg13_lv_nmos w=1.2u l=0.13u

* replica cell, one cell delay after the entry cell
xpsr1 psr1 vcp vdd vdd sg13_lv_pmos w=3.1u l=0.26u
xpir1 r early psr1 vdd sg13_lv_pmos w=1.23u l=0.13u
xnir1 r early nsr1 vss sg13_lv_nmos w=0.58u l=0.13u
xnsr1 nsr1 vcn vss vss sg13_lv_nmos w=0.96u l=0.26u
xc0r1 r k0r1 cap_cmim w=1.14u l=1.3u
xs0r1 k0r1 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1r1 r k1r1 cap_cmim w=1.14u l=2.6u
xs1r1 k1r1 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc2r1 r k2r1 cap_cmim w=1.14u l=5.2u
xs2r1 k2r1 c2 vss vss sg13_lv_nmos w=1.2u l=0.13u
xpsr2 psr2 vcp vdd vdd sg13_lv_pmos w=3.1u l=0.26u
xpir2 late r psr2 vdd sg13_lv_pmos w=1.23u l=0.13u
xnir2 late r nsr2 vss sg13_lv_nmos w=0.58u l=0.13u
xnsr2 nsr2 vcn vss vss sg13_lv_nmos w=0.96u l=0.26u
xc0r2 late k0r2 cap_cmim w=1.14u l=1.3u
xs0r2 k0r2 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xc1r2 late k1r2 cap_cmim w=1.14u l=2.6u
xs1r2 k1r2 c1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc2r2 late k2r2 cap_cmim w=1.14u l=5.2u
xs2r2 k2r2 c2 vss vss sg13_lv_nmos w=1.2u l=0.13u

* iclk0: 4 units from early
xpsu00 psu00 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u ; quarter of a cell inverter, four units drive a node
xpiu00 iclk0 early psu00 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu00 iclk0 early nsu00 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu00 nsu00 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu01 psu01 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu01 iclk0 early psu01 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu01 iclk0 early nsu01 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu01 nsu01 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu02 psu02 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu02 iclk0 early psu02 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu02 iclk0 early nsu02 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu02 nsu02 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu03 psu03 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu03 iclk0 early psu03 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu03 iclk0 early nsu03 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu03 nsu03 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xc0i0 iclk0 k0i0 cap_cmim w=1.14u l=2.6u ; twice the load of a cell node, so the node ramps for longer than the cell delay it splits
xs0i0 k0i0 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc1i0 iclk0 k1i0 cap_cmim w=1.14u l=5.2u
xs1i0 k1i0 c1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc2i0 iclk0 k2i0 cap_cmim w=1.14u l=10.4u
xs2i0 k2i0 c2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcf0 iclk0 vss cap_cmim w=1.14u l=4.5u ; fixed share of that slow-node load, 8.1 fF

* iclk1: 3 units from early, 1 unit from late
xpsu10 psu10 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu10 iclk1 early psu10 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu10 iclk1 early nsu10 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu10 nsu10 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu11 psu11 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu11 iclk1 early psu11 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu11 iclk1 early nsu11 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu11 nsu11 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu12 psu12 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu12 iclk1 early psu12 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu12 iclk1 early nsu12 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu12 nsu12 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu13 psu13 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu13 iclk1 late psu13 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu13 iclk1 late nsu13 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu13 nsu13 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xc0i1 iclk1 k0i1 cap_cmim w=1.14u l=2.6u
xs0i1 k0i1 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc1i1 iclk1 k1i1 cap_cmim w=1.14u l=5.2u
xs1i1 k1i1 c1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc2i1 iclk1 k2i1 cap_cmim w=1.14u l=10.4u
xs2i1 k2i1 c2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcf1 iclk1 vss cap_cmim w=1.14u l=4.5u

* iclk2: 2 units from early, 2 units from late
xpsu20 psu20 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu20 iclk2 early psu20 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu20 iclk2 early nsu20 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu20 nsu20 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu21 psu21 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu21 iclk2 early psu21 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu21 iclk2 early nsu21 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu21 nsu21 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu22 psu22 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu22 iclk2 late psu22 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu22 iclk2 late nsu22 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu22 nsu22 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu23 psu23 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu23 iclk2 late psu23 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu23 iclk2 late nsu23 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu23 nsu23 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xc0i2 iclk2 k0i2 cap_cmim w=1.14u l=2.6u
xs0i2 k0i2 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc1i2 iclk2 k1i2 cap_cmim w=1.14u l=5.2u
xs1i2 k1i2 c1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc2i2 iclk2 k2i2 cap_cmim w=1.14u l=10.4u
xs2i2 k2i2 c2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcf2 iclk2 vss cap_cmim w=1.14u l=4.5u

* iclk3: 1 unit from early, 3 units from late
xpsu30 psu30 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu30 iclk3 early psu30 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu30 iclk3 early nsu30 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu30 nsu30 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu31 psu31 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu31 iclk3 late psu31 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu31 iclk3 late nsu31 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu31 nsu31 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu32 psu32 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu32 iclk3 late psu32 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu32 iclk3 late nsu32 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu32 nsu32 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xpsu33 psu33 vcp vdd vdd sg13_lv_pmos w=0.78u l=0.26u
xpiu33 iclk3 late psu33 vdd sg13_lv_pmos w=0.31u l=0.13u
xniu33 iclk3 late nsu33 vss sg13_lv_nmos w=0.15u l=0.13u
xnsu33 nsu33 vcn vss vss sg13_lv_nmos w=0.24u l=0.26u
xc0i3 iclk3 k0i3 cap_cmim w=1.14u l=2.6u
xs0i3 k0i3 c0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xc1i3 iclk3 k1i3 cap_cmim w=1.14u l=5.2u
xs1i3 k1i3 c1 vss vss sg13_lv_nmos w=1.2u l=0.13u
xc2i3 iclk3 k2i3 cap_cmim w=1.14u l=10.4u
xs2i3 k2i3 c2 vss vss sg13_lv_nmos w=2.4u l=0.13u
xcf3 iclk3 vss cap_cmim w=1.14u l=4.5u

* averaging string, as in the column
xr01 iclk0 iclk1 vss rppd w=0.5u l=11u
xr12 iclk1 iclk2 vss rppd w=0.5u l=11u
xr23 iclk2 iclk3 vss rppd w=0.5u l=11u
.ends launch

* charge pump: up/down match over the VCTRL window at both reference edges, reset overlap and net charge over the window
.csparam vddc = {vdd}
.csparam vref29 = {0.29*vdd}
.csparam vref33 = {0.33*vdd}
.csparam vref50 = {0.5*vdd}
.csparam vref71 = {0.71*vdd}
.option method=trap klu

* A 1 Tohm shunt on every node lets the sweeps' operating points converge. Without it the sweep
* with both switches on failed at its first point in the nominal run at slow, and the net charge
* with it is the same to 0.1 aC.
.option rshunt=1e12

* With the folded-cascode vbuf buffer the transient took steps of about 3 ps throughout, because
* Newton ran out of iterations at the default limit of 10 and cut the step. 40 iterations restore
* the 20 ps steps. A looser current tolerance did the same, but the operating point then failed
* at ss_cold.
.option itl4=40

Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Vddbias vddbias 0 {vdd}
Vdrv vdrv 0 {vdd}

* static pump
* Kit inverters drive the steering switches, so the gates see real levels. The sources behind
* them are altered between sweeps to give up alone, dn alone, both and neither.
Vsweep vs 0 {0.5*vdd}
Vmeter vs vctrl_dc 0
Vselup selup 0 0
Vseldn seldn 0 0
xUupb upb_dc selup vdrv 0 sg13g2_inv_1
xUup up_dc upb_dc vdrv 0 sg13g2_inv_1
xUdnb dnb_dc seldn vdrv 0 sg13g2_inv_1
xUdn dn_dc dnb_dc vdrv 0 sg13g2_inv_1
xwin vctrl_dc under over vmid vlow vdd 0 vwin
xdc up_dc upb_dc dn_dc dnb_dc 0 0 vmid vlow vctrl_dc ipump_dc vddcp 0 cp
cwvctrl_dc vctrl_dc 0 30f

* The pump's reference comes from its own bias generator, whose input is held apart from the
* swept output, so each sweep sees one reference current. The sweeps run with the input at 0.5
* VDD for the lock-point current and at both window edges for the least and the most.
Vref ref_dc 0 {0.5*vdd}
xbias_dc ref_dc vcn_dc vcp_dc ipump_dc vddbias 0 bias
cstarve_n_dc vcn_dc 0 0.3p
cstarve_p_dc vcp_dc vddbias 0.8p

* switched pump
* Both PFD inputs come from one 250 MHz source through 200 ohm with 80 ps edges. pump_en
* rises at 2.5 ns, and VCTRL is held through an ammeter at each of 0.29, 0.33, 0.5 and 0.71 VDD
* in turn, with the bias generator's input at the same level.
Vclk clk 0 pulse(0 {vdd} 1.96n 80p 80p 1.92n 4n)
Ra clk a 200
Rb clk b 200
Ven en 0 pwl(0 0 2.5n 0 2.58n {vdd})
Vhold hold 0 {0.5*vdd}
Vcharge hold vctrl 0
Vddpfd vddpfd 0 {vdd}
xpfd a b en up upb dn dnb vddpfd 0 pfd
xsw up upb dn dnb 0 0 vmid vlow vctrl ipump vdd 0 cp
xcap vctrl vdd 0 loopcap
xbias hold vcn vcp ipump vdd 0 bias
cstarve_n vcn 0 0.3p
cstarve_p vcp vdd 0.8p

* wires from the PFD to the pump and along VCTRL
cwup up 0 10f
cwupb upb 0 10f
cwdn dn 0 10f
cwdnb dnb 0 10f
cwvctrl vctrl 0 30f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The step is held at 20 ps because a free step of 100 ps moved the net charge from
* -0.10 to +0.58 fC a cycle at tt.
* The transient runs ahead of the sweeps because its operating point failed to converge in
* one mismatch sample at tt when it followed them.
alter vhold dc = vref29
tran 20p 44.5n 0 20p
wrdata pump_tran_29.txt v(up) v(dn) v(xsw.vbuf) v(xsw.vrep) v(vctrl) i(vcharge)
alter vhold dc = vref33
tran 20p 44.5n 0 20p
wrdata pump_tran_33.txt v(up) v(dn) v(xsw.vbuf) v(xsw.vrep) v(vctrl) i(vcharge)
alter vhold dc = vref50
tran 20p 44.5n 0 20p
wrdata pump_tran_50.txt v(up) v(dn) v(xsw.vbuf) v(xsw.vrep) v(vctrl) i(vcharge)
alter vhold dc = vref71
tran 20p 44.5n 0 20p
wrdata pump_tran_71.txt v(up) v(dn) v(xsw.vbuf) v(xsw.vrep) v(vctrl) i(vcharge)

* up alone, dn alone, both and neither with the reference at each window edge, then up and dn
* alone with the reference at 0.5 and 0.33 VDD
alter vref dc = vref29
alter vselup dc = vddc
alter vseldn dc = 0
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_up_ref29.txt i(vmeter)
alter vselup dc = 0
alter vseldn dc = vddc
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_dn_ref29.txt i(vmeter)
alter vselup dc = vddc
alter vseldn dc = vddc
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_both_ref29.txt i(vmeter)
alter vselup dc = 0
alter vseldn dc = 0
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_off_ref29.txt i(vmeter)

alter vref dc = vref71
alter vselup dc = vddc
alter vseldn dc = 0
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_up_ref71.txt i(vmeter)
alter vselup dc = 0
alter vseldn dc = vddc
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_dn_ref71.txt i(vmeter)
alter vselup dc = vddc
alter vseldn dc = vddc
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_both_ref71.txt i(vmeter)
alter vselup dc = 0
alter vseldn dc = 0
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_off_ref71.txt i(vmeter)

alter vref dc = vref50
alter vselup dc = vddc
alter vseldn dc = 0
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_up_ref50.txt i(vmeter)
alter vselup dc = 0
alter vseldn dc = vddc
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_dn_ref50.txt i(vmeter)

alter vref dc = vref33
alter vselup dc = vddc
alter vseldn dc = 0
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_up_ref33.txt i(vmeter)
alter vselup dc = 0
alter vseldn dc = vddc
dc Vsweep 0.15 1.05 0.005
wrdata pump_dc_dn_ref33.txt i(vmeter)

.endc
.end

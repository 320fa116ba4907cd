birch-taps loop closed on behavioural blocks at 250 MHz

* Behavioural stand-ins only, so this deck uses no kit models and runs in plain
* ngspice. benches/loop_behavioural.py runs it and measures the waveforms.

.param period=4n
.param cell_d0=500p cell_gain=0.6n
.param icp=20u cloop=1p
.csparam steps_per_cycle=200
.csparam cycles=60

* open loop: line 4.012 ns at 0.6 V and 4.81 ns/V, so 0.655 V starts it T/16 short
.param vpreset=0.655

* Switching is kept slow (logic turns over 0.3 to 0.9 V) so that no edge is
* shorter than three time steps. Steeper edges move only at step boundaries and
* stalled the loop with a false 14 ps static error at 200 steps a cycle.
.func smooth(s) {s*s*(3-2*s)}
.func logic(x) {smooth(min(max((x-0.3)/0.6, 0), 1))}
.func cell_delay(v) {max(cell_d0 - cell_gain*(v-0.6), 50p)}

* delay cell
* A ramp on cx crosses mid-supply one cell delay after the input does.
.subckt delay_cell in out vctrl
bcharge 0 ramp i = 100f*0.6/cell_delay(v(vctrl))
+ *(logic(v(in))*tanh((1.2-v(ramp))/0.05) - (1-logic(v(in)))*tanh(v(ramp)/0.05))
cx ramp 0 100f
bout out 0 v = 0.6*(1+tanh((v(ramp)-0.6)/0.06))
.ends

* flip-flop with D high and active-high reset
* The clock sets the state only for about 150 ps after its rising edge, so a
* clock that is still high when reset ends does not set it again.
.subckt edge_flop clk rst q
rclk clk clk_late 1k
cclk clk_late 0 0.2p
bset 0 state i = 1m*logic(v(clk))*(1-logic(v(clk_late)))*(1-logic(v(rst)))*(1.2-v(state))
breset state 0 i = 1m*logic(v(rst))*v(state)
bhold 0 state i = 0.1m*(1.2*logic(v(state)) - v(state))
cstate state 0 50f
bq q_fast 0 v = 1.2*logic(v(state))
rq q_fast q 1k
cq q 0 50f
.ends

* 100 ps delay stage
.subckt delay_100p in out
r1 in mid 1k
c1 mid 0 0.144p
bout out 0 v = 1.2*logic(v(mid))
.ends

* reference and tap 0
vref ref_src 0 pulse(0 1.2 2n 80p 80p 1.92n {period})
rref ref_src ph0 200
cw0 ph0 0 30f

* delay line
x1 ph0 n1 vctrl delay_cell
x2 n1 n2 vctrl delay_cell
x3 n2 n3 vctrl delay_cell
x4 n3 n4 vctrl delay_cell
x5 n4 n5 vctrl delay_cell
x6 n5 n6 vctrl delay_cell
x7 n6 n7 vctrl delay_cell
x8 n7 ph32 vctrl delay_cell

* start sequence
vpreset_en preset 0 pwl(0 1.2 0.8n 1.2 0.9n 0)
vpump_en pump_en 0 pwl(0 0 1.0n 0 1.1n 1.2)
vpreset_level preset_level 0 {vpreset}
bpreset vctrl preset_level i = 1m*logic(v(preset))*(v(vctrl)-v(preset_level))

* arm flop
* Its output is held back 0.2 ns, so the up flop's set window from the arming
* ph0 edge has closed before the PFD leaves reset.
bpump_off pump_off 0 v = 1.2*(1-logic(v(pump_en)))
xarm ph0 pump_off arm edge_flop
rarm arm arm_late 1k
carm arm_late 0 0.3p

* phase detector, dn when ph32 leads ph0
xup ph0 rst up edge_flop
xdn ph32 rst dn edge_flop
bboth both 0 v = 1.2*logic(v(up))*logic(v(dn))
xr1 both r1 delay_100p
xr2 r1 r2 delay_100p
xr3 r2 r3 delay_100p
xr4 r3 both_late delay_100p
brst rst 0 v = 1.2*(1-(1-logic(v(both_late)))*logic(v(arm_late)))

* charge pump and loop capacitor
bpump_up 0 vctrl i = icp*logic(v(up))*tanh((1.2-v(vctrl))/0.05)
bpump_dn vctrl 0 i = icp*logic(v(dn))*tanh(v(vctrl)/0.05)
cloop vctrl 0 {cloop}

.options method=trap
.control
set num_threads=1
let step = 4n/steps_per_cycle
let stop = 2.5n + cycles*4n
tran $&step $&stop 0 $&step
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(ph0) v(n2) v(n4) v(n6) v(ph32) v(up) v(dn) v(vctrl)
.endc
.end
